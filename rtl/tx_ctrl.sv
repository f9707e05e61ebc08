// TX link controller

module tx_ctrl (
  input  logic        word_clk,
  input  logic        rst_n,
  input  logic [1:0]  req_pattern,
  input  logic [2:0]  req_rp,
  input  logic        req_toggle,
  output logic        ack_toggle,
  output logic [15:0] word,
  output logic        idle,
  output logic [2:0]  rp,
  input  logic [15:0] payload_word,
  output logic        tx_ready
);

  import link_pkg::*;

  logic        reset_n;
  logic [1:0]  request_pattern;
  logic [2:0]  request_rp;
  logic        request_toggle;
  logic [1:0]  startup;
  logic        served;
  logic        standing;
  logic        waiting;
  logic [1:0]  next_pattern;
  logic [2:0]  next_rp;
  logic        next_toggle;
  logic        switching;
  logic        opening;
  logic        closing;
  logic        acked;
  logic [1:0]  pattern;
  logic [15:0] prbs_bits;
  logic [15:0] framed_word;
  logic        session;
  logic        ending;

  reset_sync word_reset (
    .clk        (word_clk),
    .rst_n      (rst_n),
    .sync_rst_n (reset_n)
  );

  sideband #(.WIDTH(6)) request_sync (
    .clk      (word_clk),
    .rst_n    (reset_n),
    .async_in ({req_toggle, req_rp, req_pattern}),
    .sync_out ({request_toggle, request_rp, request_pattern})
  );

  prbs7 prbs_source (
    .clk   (word_clk),
    .rst_n (reset_n),
    .bits  (prbs_bits)
  );

  // A request waits while a payload session runs, until END goes out
  assign switching = waiting && (!session || ending);
  assign opening   = switching && next_pattern == PATTERN_PAYLOAD;
  assign closing   = switching && next_pattern != PATTERN_PAYLOAD;

  tx_framer framer (
    .clk          (word_clk),
    .rst_n        (reset_n),
    .start        (opening),
    .halt         (closing),
    .finish       (waiting),
    .payload_word (payload_word),
    .word         (framed_word),
    .tx_ready     (tx_ready),
    .session      (session),
    .ending       (ending)
  );

  // Take requests, switch patterns and echo the toggle of the pattern on the wire
  always_ff @(posedge word_clk or negedge reset_n) begin
    if (!reset_n) begin
      startup      <= 2'd0;
      served       <= 1'b0;
      standing     <= 1'b1;
      waiting      <= 1'b0;
      next_pattern <= PATTERN_IDLE;
      next_rp      <= RP_DEFAULT;
      next_toggle  <= 1'b0;
      acked        <= 1'b0;
      ack_toggle   <= 1'b0;
      pattern      <= PATTERN_IDLE;
      rp           <= RP_DEFAULT;
    end else begin
      ack_toggle <= acked;

      if (switching) begin
        pattern <= next_pattern;
        rp      <= next_rp;
        acked   <= next_toggle;
      end

      // Serve the standing request once the synchroniser has filled, then each change. The
      // standing request is served whatever the toggle reads, because a change that arrives
      // on the synchroniser's last fill cycle would otherwise match it and be missed.
      if (startup != 2'd3) begin
        startup <= startup + 2'd1;
      end else if (standing || request_toggle != served) begin
        standing     <= 1'b0;
        served       <= request_toggle;
        waiting      <= 1'b1;
        next_pattern <= request_pattern;
        next_rp      <= request_rp;
        next_toggle  <= request_toggle;
      end else if (switching) begin
        waiting <= 1'b0;
      end
    end
  end

  // Launch the word of the current pattern
  always_ff @(posedge word_clk or negedge reset_n) begin
    if (!reset_n) begin
      word <= '0;
      idle <= 1'b1;
    end else begin
      idle <= pattern == PATTERN_IDLE;
      case (pattern)
        PATTERN_PRBS7:   word <= prbs_bits;
        PATTERN_ALIGN:   word <= ALIGN_WORD;
        PATTERN_PAYLOAD: word <= framed_word;
        default:         word <= '0;
      endcase
    end
  end

endmodule

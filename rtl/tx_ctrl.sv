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
  output logic        payload_ready
);

  import link_pkg::*;

  localparam logic [3:0] ALIGN_LEAD = 4'd8;

  logic        reset_n;
  logic [1:0]  request_pattern;
  logic [2:0]  request_rp;
  logic        request_toggle;
  logic [1:0]  startup;
  logic        served;
  logic        ack_due;
  logic [1:0]  pattern;
  logic [3:0]  lead;
  logic        first;
  logic [15:0] prbs_bits;
  logic [15:0] keystream;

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

  assign payload_ready = pattern == PATTERN_PAYLOAD && lead == 4'd0;

  scrambler payload_scrambler (
    .clk       (word_clk),
    .rst_n     (reset_n),
    .seed      (payload_ready && first),
    .advance   (payload_ready),
    .keystream (keystream)
  );

  // Serve requests and count the alignment lead
  always_ff @(posedge word_clk or negedge reset_n) begin
    if (!reset_n) begin
      startup    <= 2'd0;
      served     <= 1'b0;
      ack_due    <= 1'b0;
      ack_toggle <= 1'b0;
      pattern    <= PATTERN_IDLE;
      rp         <= RP_DEFAULT;
      lead       <= 4'd0;
      first      <= 1'b0;
    end else begin
      ack_due <= 1'b0;
      if (ack_due)
        ack_toggle <= served;

      // Treat the standing request as new once the synchroniser has filled
      if (startup != 2'd3) begin
        startup <= startup + 2'd1;
        served  <= ~request_toggle;
      end else if (request_toggle != served) begin
        served  <= request_toggle;
        pattern <= request_pattern;
        rp      <= request_rp;
        lead    <= ALIGN_LEAD;
        first   <= 1'b1;
        ack_due <= 1'b1;
      end else if (pattern == PATTERN_PAYLOAD) begin
        if (lead != 4'd0)
          lead <= lead - 4'd1;
        else
          first <= 1'b0;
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
        PATTERN_PAYLOAD: word <= lead != 4'd0 ? ALIGN_WORD : payload_word ^ keystream;
        default:         word <= '0;
      endcase
    end
  end

endmodule

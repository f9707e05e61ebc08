// RX link controller and training sequencer

module rx_ctrl (
  input  logic        word_clk,
  input  logic        rst_n,
  input  logic [15:0] raw,
  input  logic [15:0] word,
  output logic [3:0]  slip,
  output logic        cal,
  output logic [5:0]  trim_a,
  output logic [5:0]  trim_b,
  output logic [5:0]  delay,
  output logic [4:0]  dc,
  output logic [1:0]  req_pattern,
  output logic [2:0]  req_rp,
  output logic        req_toggle,
  input  logic        ack_toggle,
  output logic [15:0] payload_word,
  output logic        payload_valid,
  input  logic [4:0]  reg_addr,
  input  logic        reg_write,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [3:0]  state,
  output logic [3:0]  cause,
  output logic        done,
  output logic        error
);

  import link_pkg::*;

  // Sequencer states
  localparam logic [3:0] STATE_RESET    = 4'd0;
  localparam logic [3:0] STATE_WAKE     = 4'd1;
  localparam logic [3:0] STATE_CAL      = 4'd2;
  localparam logic [3:0] STATE_SEARCH   = 4'd3;
  localparam logic [3:0] STATE_ALIGN    = 4'd4;
  localparam logic [3:0] STATE_CHECK    = 4'd5;
  localparam logic [3:0] STATE_DONE     = 4'd6;
  localparam logic [3:0] STATE_RECENTRE = 4'd7;
  localparam logic [3:0] STATE_ERROR    = 4'd8;

  // Error causes, one a wait
  localparam logic [3:0] CAUSE_NONE         = 4'd0;
  localparam logic [3:0] CAUSE_WAKE_ACK     = 4'd1;
  localparam logic [3:0] CAUSE_CAL          = 4'd2;
  localparam logic [3:0] CAUSE_SEARCH_ACK   = 4'd3;
  localparam logic [3:0] CAUSE_SEARCH       = 4'd4;
  localparam logic [3:0] CAUSE_ALIGN_ACK    = 4'd5;
  localparam logic [3:0] CAUSE_ALIGN        = 4'd6;
  localparam logic [3:0] CAUSE_CHECK_ACK    = 4'd7;
  localparam logic [3:0] CAUSE_CHECK        = 4'd8;
  localparam logic [3:0] CAUSE_PAYLOAD_ACK  = 4'd9;
  localparam logic [3:0] CAUSE_LEAD         = 4'd10;
  localparam logic [3:0] CAUSE_RECENTRE_ACK = 4'd11;
  localparam logic [3:0] CAUSE_RECENTRE     = 4'd12;
  localparam logic [3:0] CAUSE_DUTY         = 4'd13;

  // Register addresses
  localparam logic [4:0] REG_CONTROL   = 5'd0;
  localparam logic [4:0] REG_STATUS    = 5'd1;
  localparam logic [4:0] REG_ERRORS    = 5'd2;
  localparam logic [4:0] REG_TRIM_A    = 5'd3;
  localparam logic [4:0] REG_TRIM_B    = 5'd4;
  localparam logic [4:0] REG_DELAY     = 5'd5;
  localparam logic [4:0] REG_RP        = 5'd6;
  localparam logic [4:0] REG_WAKE      = 5'd7;
  localparam logic [4:0] REG_ACK       = 5'd8;
  localparam logic [4:0] REG_ALIGN     = 5'd9;
  localparam logic [4:0] REG_INTERVAL  = 5'd10;
  localparam logic [4:0] REG_WORDS     = 5'd11;
  localparam logic [4:0] REG_CHECK     = 5'd12;
  localparam logic [4:0] REG_MARGIN    = 5'd13;
  localparam logic [4:0] REG_SLIP      = 5'd14;
  localparam logic [4:0] REG_TRAINED   = 5'd15;
  localparam logic [4:0] REG_DUTY      = 5'd16;
  localparam logic [4:0] REG_DUTY_GAIN = 5'd17;

  // Fixed counts in word clocks. A word reaches the sequencer two word clocks after
  // des4to16 hands it over, and its error count one more, so the settling waits before a
  // vote and before an error count are that much longer. A slip found on the fourth
  // alignment word of a lead applies from the seventh, inside the TX's lead of eight.
  localparam logic [15:0] INPUT_WORDS   = 16'd2;
  localparam logic [15:0] ERROR_WORDS   = 16'd3;
  localparam logic [15:0] QUIET_WORDS   = 16'd16;
  localparam logic [15:0] WAKE_WORDS    = 16'd64;
  localparam logic [15:0] SHORT_WORDS   = 16'd16;
  localparam logic [15:0] TRIAL_WORDS   = 16'd4 + INPUT_WORDS;
  localparam logic [15:0] VOTE_WORDS    = 16'd4;
  localparam logic [15:0] PROBE_SETTLE  = 16'd4 + ERROR_WORDS;
  localparam logic [3:0]  ALIGN_REPEATS = 4'd4;
  localparam logic [2:0]  END_STEPS     = 3'd4;
  localparam logic [6:0]  MIN_RUN       = 7'd4;

  // Trim codes per half code of delay, in sixteenths: a delay step of 2.6 ps (the mean of
  // the corners' 2.34 to 2.87 ps) over a duty trim step of 1.0 ps
  localparam logic [7:0]  DUTY_GAIN     = 8'd21;

  // A 16-bit count with the carries into its upper three groups of four bits kept in
  // registers, each flag true when every bit below its group is a one. The count then steps
  // with four-bit carry chains. Synthesis maps a plain sixteen-bit increment to a chain of
  // half adders that takes most of the word clock at the slow corner.
  typedef struct packed {
    logic [2:0]  ones;
    logic [15:0] value;
  } count_t;

  localparam count_t COUNT_ZERO = '0;

  // Request engine steps
  localparam logic [1:0] REQUEST_IDLE   = 2'd0;
  localparam logic [1:0] REQUEST_HOLD   = 2'd1;
  localparam logic [1:0] REQUEST_WAIT   = 2'd2;
  localparam logic [1:0] REQUEST_SETTLE = 2'd3;

  // Probe engine steps
  localparam logic [1:0] PROBE_IDLE   = 2'd0;
  localparam logic [1:0] PROBE_WALK   = 2'd1;
  localparam logic [1:0] PROBE_WAIT   = 2'd2;
  localparam logic [1:0] PROBE_COUNT  = 2'd3;

  logic        reset_n;
  logic        ack_sync;

  // Registers
  logic        restart;
  logic        trim_a_override_enable;
  logic [5:0]  trim_a_override;
  logic        trim_b_override_enable;
  logic [5:0]  trim_b_override;
  logic        delay_override_enable;
  logic [5:0]  delay_override;
  logic [2:0]  rp_code;
  logic [15:0] wake_timeout;
  logic [15:0] ack_timeout;
  logic [15:0] align_timeout;
  logic [15:0] recentre_interval;
  logic [7:0]  search_words;
  logic [7:0]  probe_words;
  logic [15:0] check_words;
  logic [5:0]  search_margin;
  logic [7:0]  settle_words;
  logic [15:0] error_count;
  logic        duty_override_enable;
  logic [4:0]  duty_override;
  logic [7:0]  duty_gain;

  // Sequencer
  logic [3:0]  step;
  count_t      timer;
  logic [5:0]  cal_a;
  logic [5:0]  cal_b;
  logic [2:0]  bit_index;
  logic [5:0]  vote_a;
  logic [5:0]  vote_b;
  logic [5:0]  vote_a_next;
  logic [5:0]  vote_b_next;
  logic        keep_a;
  logic        keep_b;
  logic [5:0]  target;
  logic [4:0]  index;
  logic [4:0]  run_start;
  logic [5:0]  run_length;
  logic [5:0]  best_length;
  logic [6:0]  run_offset;
  logic [6:0]  best_offset;
  logic        run_nearer;
  logic [5:0]  low;
  logic [5:0]  high;
  logic [5:0]  operating;
  logic [5:0]  trained_delay;
  logic [5:0]  centre;
  logic [6:0]  run_codes;
  logic [2:0]  moves;
  logic        outward;
  logic        end_high;
  logic        at_outer_rail;
  logic        at_inner_rail;
  logic [5:0]  outer_code;
  logic [5:0]  inner_code;
  logic        request_go;
  logic        request_copy;
  logic [1:0]  request_next;
  logic        probe_go;
  logic [15:0] probe_length;
  logic [4:0]  run_start_a;
  logic [4:0]  run_start_b;
  logic        run_open_a;
  logic        run_open_b;
  logic [4:0]  best_start_a;
  logic [4:0]  best_start_b;
  logic [4:0]  best_end_a;
  logic [4:0]  best_end_b;
  logic        best_open_a;
  logic        best_open_b;
  logic [5:0]  low_a;
  logic [5:0]  high_a;
  logic [5:0]  low_b;
  logic [5:0]  high_b;
  logic        search_clean;
  logic        duty_start;

  // Engines
  logic [1:0]  request_step;
  count_t      request_timer;
  logic [16:0] request_limit;
  logic        request_ok;
  logic        request_fail;
  logic [1:0]  probe_step;
  count_t      probe_timer;
  logic [15:0] probe_sum;
  logic [2:0]  probe_ones;
  logic [15:0] probe_sum_next;
  logic        probe_done;
  logic        probe_clean;
  logic        probe_dirty_a;
  logic        probe_dirty_b;
  logic        probe_clean_a;
  logic        probe_clean_b;
  logic        duty_probe_go;
  logic [5:0]  duty_target;
  logic        duty_active;
  logic [4:0]  duty_trained;
  logic        duty_finished;
  logic        duty_failed;
  logic [5:0]  duty_low;
  logic [5:0]  duty_high;

  // Data path
  logic [15:0] raw_in;
  logic [15:0] word_in;
  logic [15:0] raw_prev;
  logic [15:0] word_late;
  logic [3:0]  hit_slip;
  logic [15:0] mismatch;
  logic [15:0] error_bits;
  logic        all_zero;
  logic [4:0]  word_errors;
  logic [15:0] side_mismatch;
  logic [15:0] side_bits;
  logic        zero_a;
  logic        zero_b;
  logic        errors_a;
  logic        errors_b;
  logic [3:0]  ones_a;
  logic [3:0]  ones_b;
  logic [15:0] hit;
  logic        any_hit;
  logic [3:0]  first_slip;
  logic [3:0]  run_slip;
  logic [3:0]  run_count;
  logic [3:0]  run_next;
  logic        run_locked;
  logic        align_found;
  logic        ack_seen;
  logic        ack_change;
  logic        take_slip;
  logic        framing_on;
  logic        seek;
  logic        asked;
  logic        pending;
  logic        started;
  logic        lost;
  logic        started_seen;
  logic        lost_seen;
  logic        turning;
  logic [7:0]  losses;
  logic        clear_losses;
  logic [5:0]  walk_target;
  logic        delay_reached;
  logic        margin_on;
  logic [6:0]  search_a;
  logic [6:0]  search_b;

  // Load a count with a value and its carry flags
  function automatic count_t count_of(input logic [15:0] value);
    return {{&value[11:0], &value[7:0], &value[3:0]}, value};
  endfunction

  // Step a count by one
  function automatic count_t count_up(input count_t count);
    return count_of({count.value[15:12] + 4'(count.ones[2]), count.value[11:8] + 4'(count.ones[1]),
                     count.value[7:4] + 4'(count.ones[0]), count.value[3:0] + 4'd1});
  endfunction

  // Add a word's errors to a sum and hold it at all ones. Only the low five bits take a
  // carry chain. Each group of bits above adds that chain's carry where a flag kept with
  // the sum shows that every bit between is a one.
  function automatic logic [15:0] add_errors(input logic [15:0] sum, input logic [2:0] ones,
                                             input logic [4:0] errors);
    logic [5:0] bottom;
    bottom = {1'b0, sum[4:0]} + {1'b0, errors};
    if (bottom[5] && ones[2])
      return 16'hffff;
    return {sum[15:13] + 3'(bottom[5] && ones[1]), sum[12:9] + 4'(bottom[5] && ones[0]),
            sum[8:5] + 4'(bottom[5]), bottom[4:0]};
  endfunction

  reset_sync word_reset (
    .clk        (word_clk),
    .rst_n      (rst_n),
    .sync_rst_n (reset_n)
  );

  sideband #(.WIDTH(1)) ack_sync_flops (
    .clk      (word_clk),
    .rst_n    (reset_n),
    .async_in (ack_toggle),
    .sync_out (ack_sync)
  );

  // Take register writes
  always_ff @(posedge word_clk or negedge reset_n) begin
    if (!reset_n) begin
      restart                <= 1'b0;
      clear_losses           <= 1'b0;
      trim_a_override_enable <= 1'b0;
      trim_a_override        <= 6'd32;
      trim_b_override_enable <= 1'b0;
      trim_b_override        <= 6'd32;
      delay_override_enable  <= 1'b0;
      delay_override         <= 6'd0;
      rp_code                <= RP_DEFAULT;
      wake_timeout           <= 16'd1024;
      ack_timeout            <= 16'd64;
      align_timeout          <= 16'd64;
      recentre_interval      <= 16'd0;
      search_words           <= 8'd16;
      probe_words            <= 8'd8;
      check_words            <= 16'd64;
      search_margin          <= 6'd10;
      settle_words           <= 8'd8;
      duty_override_enable   <= 1'b0;
      duty_override          <= 5'd16;
      duty_gain              <= DUTY_GAIN;
    end else begin
      restart      <= 1'b0;
      clear_losses <= 1'b0;
      if (reg_write) begin
        case (reg_addr)
          REG_CONTROL: begin
            restart      <= reg_wdata[0];
            clear_losses <= reg_wdata[1];
          end
          REG_TRIM_A: begin
            trim_a_override_enable <= reg_wdata[15];
            trim_a_override        <= reg_wdata[5:0];
          end
          REG_TRIM_B: begin
            trim_b_override_enable <= reg_wdata[15];
            trim_b_override        <= reg_wdata[5:0];
          end
          REG_DELAY: begin
            delay_override_enable <= reg_wdata[15];
            delay_override        <= reg_wdata[5:0];
          end
          REG_RP:       rp_code           <= reg_wdata[2:0];
          REG_WAKE:     wake_timeout      <= reg_wdata;
          REG_ACK:      ack_timeout       <= reg_wdata;
          REG_ALIGN:    align_timeout     <= reg_wdata;
          REG_INTERVAL: recentre_interval <= reg_wdata;
          REG_WORDS: begin
            search_words <= reg_wdata[7:0];
            probe_words  <= reg_wdata[15:8];
          end
          REG_CHECK:    check_words <= reg_wdata;
          REG_MARGIN: begin
            search_margin <= reg_wdata[5:0];
            settle_words  <= reg_wdata[15:8];
          end
          REG_DUTY: begin
            duty_override_enable <= reg_wdata[15];
            duty_override        <= reg_wdata[4:0];
          end
          REG_DUTY_GAIN: duty_gain <= reg_wdata[7:0];
          default: ;
        endcase
      end
    end
  end

  // Read registers
  always_comb begin
    case (reg_addr)
      REG_CONTROL:  reg_rdata = {8'd0, losses};
      REG_STATUS:   reg_rdata = {6'd0, error, done, cause, state};
      REG_ERRORS:   reg_rdata = error_count;
      REG_TRIM_A:   reg_rdata = {trim_a_override_enable, 9'd0, trim_a};
      REG_TRIM_B:   reg_rdata = {trim_b_override_enable, 9'd0, trim_b};
      REG_DELAY:    reg_rdata = {delay_override_enable, 1'b0, walk_target, 2'd0, delay};
      REG_RP:       reg_rdata = {13'd0, rp_code};
      REG_WAKE:     reg_rdata = wake_timeout;
      REG_ACK:      reg_rdata = ack_timeout;
      REG_ALIGN:    reg_rdata = align_timeout;
      REG_INTERVAL: reg_rdata = recentre_interval;
      REG_WORDS:    reg_rdata = {probe_words, search_words};
      REG_CHECK:    reg_rdata = check_words;
      REG_MARGIN:   reg_rdata = {settle_words, 2'd0, search_margin};
      REG_SLIP:     reg_rdata = {2'd0, trained_delay, 4'd0, slip};
      REG_TRAINED:  reg_rdata = {2'd0, cal_b, 2'd0, cal_a};
      REG_DUTY:     reg_rdata = {duty_override_enable, 2'd0, duty_trained, 3'd0, dc};
      REG_DUTY_GAIN: reg_rdata = {8'd0, duty_gain};
      default:      reg_rdata = 16'd0;
    endcase
  end

  // Take both gearbox outputs into the word clock domain before any logic
  always_ff @(posedge word_clk or negedge reset_n) begin
    if (!reset_n) begin
      raw_in   <= '0;
      word_in  <= '0;
      raw_prev <= '0;
    end else begin
      raw_in   <= raw;
      word_in  <= word;
      raw_prev <= raw_in;
    end
  end

  // Count PRBS7 errors, each bit against the bits six and seven before it. An
  // all-zero word counts as sixteen errors, because PRBS7 never holds seven zeros.
  assign mismatch = raw_in ^ {raw_in[9:0], raw_prev[15:10]} ^ {raw_in[8:0], raw_prev[15:9]};

  // Check each slicer's own bits, slicer A's odd and B's even, against the bits 12 and 14
  // before them. Every other bit of PRBS7 is PRBS7 again, so it obeys the square of the
  // polynomial (x^14 + x^12 + 1), and an error on one slicer never shows on the other's bits.
  // A slicer's eight bits all zero count as errors, which that check alone would pass.
  assign side_mismatch = raw_in ^ {raw_in[3:0], raw_prev[15:4]} ^ {raw_in[1:0], raw_prev[15:2]};

  align_detect #(.PATTERN(ALIGN_WORD)) detector (
    .raw      (raw_in),
    .raw_prev (raw_prev),
    .hit      (hit)
  );

  // Find the lowest slip that sees the alignment word
  always_comb begin
    hit_slip = 4'd0;
    for (int s = 15; s >= 0; s--)
      if (hit[s])
        hit_slip = 4'(s);
  end

  // Register what the sequencer reads of each word, and count the errors a word clock later
  always_ff @(posedge word_clk or negedge reset_n) begin
    if (!reset_n) begin
      error_bits   <= '0;
      all_zero     <= 1'b0;
      word_errors  <= 5'd0;
      side_bits    <= '0;
      zero_a       <= 1'b0;
      zero_b       <= 1'b0;
      errors_a     <= 1'b0;
      errors_b     <= 1'b0;
      ones_a       <= 4'd0;
      ones_b       <= 4'd0;
      any_hit      <= 1'b0;
      first_slip   <= 4'd0;
      word_late    <= '0;
    end else begin
      error_bits   <= mismatch;
      all_zero     <= raw_in == 16'd0;
      word_errors  <= all_zero ? 5'd16 : count_ones(error_bits);
      side_bits    <= side_mismatch;
      zero_a       <= (raw_in & 16'haaaa) == 16'd0;
      zero_b       <= (raw_in & 16'h5555) == 16'd0;
      errors_a     <= zero_a || (side_bits & 16'haaaa) != 16'd0;
      errors_b     <= zero_b || (side_bits & 16'h5555) != 16'd0;
      ones_a       <= 4'(count_ones({8'd0, raw_in[15], raw_in[13], raw_in[11], raw_in[9], raw_in[7], raw_in[5],
                                     raw_in[3], raw_in[1]}));
      ones_b       <= 4'(count_ones({8'd0, raw_in[14], raw_in[12], raw_in[10], raw_in[8], raw_in[6], raw_in[4],
                                     raw_in[2], raw_in[0]}));
      any_hit      <= |hit;
      first_slip   <= hit_slip;
      word_late    <= word_in;
    end
  end

  // Count alignment words at one slip
  assign run_next    = !any_hit ? 4'd0 :
                       (run_count != 4'd0 && first_slip == run_slip) ? run_count + 4'd1 : 4'd1;
  assign run_locked  = run_next >= ALIGN_REPEATS;
  assign align_found = state == STATE_ALIGN && step == 4'd2 && run_locked;

  // Note each change of the acknowledge, which the framer reads in a payload session
  always_ff @(posedge word_clk or negedge reset_n) begin
    if (!reset_n)
      ack_seen <= 1'b0;
    else
      ack_seen <= ack_sync;
  end

  assign ack_change = ack_sync != ack_seen;
  assign framing_on = state == STATE_DONE || state == STATE_RECENTRE;
  assign seek       = request_go && request_next == PATTERN_PAYLOAD;
  assign asked      = request_go && request_next != PATTERN_PAYLOAD;
  assign pending    = request_step != REQUEST_IDLE;

  rx_framer framer (
    .clk           (word_clk),
    .rst_n         (reset_n),
    .enable        (framing_on),
    .seek          (seek),
    .asked         (asked),
    .pending       (pending),
    .ack_change    (ack_change),
    .clear_losses  (clear_losses),
    .word          (word_late),
    .run_locked    (run_locked),
    .take_slip     (take_slip),
    .started       (started),
    .lost          (lost),
    .losses        (losses),
    .payload_word  (payload_word),
    .payload_valid (payload_valid)
  );

  // Track alignment runs and take the slip, in ALIGN and from a payload lead
  always_ff @(posedge word_clk or negedge reset_n) begin
    if (!reset_n) begin
      run_slip  <= 4'd0;
      run_count <= 4'd0;
      slip      <= 4'd0;
    end else begin
      run_slip  <= any_hit ? first_slip : run_slip;
      run_count <= run_locked ? ALIGN_REPEATS : run_next;
      if (align_found || take_slip)
        slip <= first_slip;
    end
  end

  assign walk_target   = delay_override_enable ? delay_override : duty_active ? duty_target : target;
  assign delay_reached = delay == walk_target;

  // Walk one code a word clock, because a jump can make the divider miss a count
  always_ff @(posedge word_clk or negedge reset_n) begin
    if (!reset_n)
      delay <= 6'd0;
    else if (delay < walk_target)
      delay <= delay + 6'd1;
    else if (delay > walk_target)
      delay <= delay - 6'd1;
  end

  // Offset both trims while probing so that the gap between eyes reads as errors
  assign margin_on = state == STATE_SEARCH || state == STATE_RECENTRE;
  assign search_a  = 7'(cal_a) + 7'(search_margin);
  assign search_b  = 7'(cal_b) + 7'(search_margin);

  // Drive the trims
  always_ff @(posedge word_clk or negedge reset_n) begin
    if (!reset_n) begin
      trim_a <= 6'd32;
      trim_b <= 6'd32;
    end else begin
      if (trim_a_override_enable)
        trim_a <= trim_a_override;
      else if (margin_on)
        trim_a <= search_a[6] ? 6'd63 : search_a[5:0];
      else
        trim_a <= cal_a;

      if (trim_b_override_enable)
        trim_b <= trim_b_override;
      else if (margin_on)
        trim_b <= search_b[6] ? 6'd63 : search_b[5:0];
      else
        trim_b <= cal_b;
    end
  end

  // Register the acknowledge's time-out, out of the timer's path. A request made in a
  // payload session is answered only after END, at the block's end, so it waits a block more.
  always_ff @(posedge word_clk or negedge reset_n) begin
    if (!reset_n)
      request_limit <= 17'd0;
    else if (state == STATE_WAKE)
      request_limit <= 17'(wake_timeout);
    else if (framing_on)
      request_limit <= 17'(ack_timeout) + 17'(BLOCK_WORDS);
    else
      request_limit <= 17'(ack_timeout);
  end

  // Send a request: hold the code one word clock before the toggle flips, wait
  // for the echo, then let the new pattern cross the gearboxes and the route
  always_ff @(posedge word_clk or negedge reset_n) begin
    if (!reset_n) begin
      request_step  <= REQUEST_IDLE;
      request_timer <= COUNT_ZERO;
      request_ok    <= 1'b0;
      request_fail  <= 1'b0;
      req_pattern   <= PATTERN_IDLE;
      req_rp        <= RP_DEFAULT;
      req_toggle    <= 1'b0;
    end else begin
      request_ok   <= 1'b0;
      request_fail <= 1'b0;
      if (restart) begin
        request_step <= REQUEST_IDLE;
      end else begin
        case (request_step)
          REQUEST_IDLE: begin
            if (request_copy) begin
              req_toggle <= ack_sync;
            end else if (request_go) begin
              req_pattern  <= request_next;
              req_rp       <= rp_code;
              request_step <= REQUEST_HOLD;
            end
          end
          REQUEST_HOLD: begin
            req_toggle    <= ~req_toggle;
            request_timer <= COUNT_ZERO;
            request_step  <= REQUEST_WAIT;
          end
          REQUEST_WAIT: begin
            if (ack_sync == req_toggle) begin
              request_timer <= COUNT_ZERO;
              request_step  <= REQUEST_SETTLE;
            end else if (17'(request_timer.value) >= request_limit) begin
              request_fail <= 1'b1;
              request_step <= REQUEST_IDLE;
            end else begin
              request_timer <= count_up(request_timer);
            end
          end
          default: begin
            if (request_timer.value >= 16'(settle_words)) begin
              request_ok   <= 1'b1;
              request_step <= REQUEST_IDLE;
            end else begin
              request_timer <= count_up(request_timer);
            end
          end
        endcase
      end
    end
  end

  assign probe_sum_next = add_errors(probe_sum, probe_ones, word_errors);

  // Probe a code: walk to it, settle, then count PRBS7 errors over the given words
  always_ff @(posedge word_clk or negedge reset_n) begin
    if (!reset_n) begin
      probe_step  <= PROBE_IDLE;
      probe_timer <= COUNT_ZERO;
      probe_sum   <= 16'd0;
      probe_ones  <= 3'd0;
      probe_done  <= 1'b0;
      probe_clean <= 1'b0;
      error_count <= 16'd0;
      probe_dirty_a <= 1'b0;
      probe_dirty_b <= 1'b0;
      probe_clean_a <= 1'b0;
      probe_clean_b <= 1'b0;
    end else begin
      probe_done <= 1'b0;
      if (restart) begin
        probe_step <= PROBE_IDLE;
      end else begin
        case (probe_step)
          PROBE_IDLE: begin
            if (probe_go || duty_probe_go)
              probe_step <= PROBE_WALK;
          end
          PROBE_WALK: begin
            if (delay_reached) begin
              probe_timer <= COUNT_ZERO;
              probe_step  <= PROBE_WAIT;
            end
          end
          PROBE_WAIT: begin
            if (probe_timer.value >= PROBE_SETTLE - 16'd1) begin
              probe_timer <= COUNT_ZERO;
              probe_sum   <= 16'd0;
              probe_ones  <= 3'd0;
              probe_dirty_a <= 1'b0;
              probe_dirty_b <= 1'b0;
              probe_step  <= PROBE_COUNT;
            end else begin
              probe_timer <= count_up(probe_timer);
            end
          end
          default: begin
            if (probe_timer.value >= probe_length) begin
              probe_done  <= 1'b1;
              probe_clean <= probe_sum == 16'd0;
              probe_clean_a <= !probe_dirty_a;
              probe_clean_b <= !probe_dirty_b;
              error_count <= probe_sum;
              probe_step  <= PROBE_IDLE;
            end else begin
              probe_timer <= count_up(probe_timer);
              probe_sum   <= probe_sum_next;
              probe_dirty_a <= probe_dirty_a || errors_a;
              probe_dirty_b <= probe_dirty_b || errors_b;
              probe_ones  <= {&probe_sum_next[15:5], &probe_sum_next[12:5], &probe_sum_next[8:5]};
            end
          end
        endcase
      end
    end
  end

  assign vote_a_next = vote_a + 6'(ones_a);
  assign vote_b_next = vote_b + 6'(ones_b);
  assign keep_a      = vote_a_next > 6'd16;
  assign keep_b      = vote_b_next > 6'd16;

  // Register how far the open run's centre lies from the middle of the table, in half
  // codes: the run covers even codes 2 * run_start to 2 * (run_start + run_length - 1), and
  // the middle is code 31.5. The value is ready long before the probe that ends the run.
  always_ff @(posedge word_clk or negedge reset_n) begin
    if (!reset_n) begin
      run_offset <= 7'd0;
    end else begin
      run_offset <= {run_start, 2'd0} + {run_length, 1'b0} >= 8'd65 ?
                    7'({run_start, 2'd0} + {run_length, 1'b0} - 8'd65) :
                    7'(8'd65 - {run_start, 2'd0} - {run_length, 1'b0});
    end
  end

  // Keep the run whose centre lies nearest the middle of the table, so that drift has the
  // most room both ways, and the longer of two as near
  assign run_nearer = run_offset < best_offset || (run_offset == best_offset && run_length > best_length);

  // Register the clean run's length and centre, each valid a word clock after low or high moves
  always_ff @(posedge word_clk or negedge reset_n) begin
    if (!reset_n) begin
      run_codes <= 7'd0;
      centre    <= 6'd0;
    end else begin
      run_codes <= 7'(high) - 7'(low) + 7'd1;
      centre    <= 6'((7'(low) + 7'(high)) >> 1);
    end
  end

  // Step one end of the run, outward being down for the low end
  assign outer_code    = end_high ? target + 6'd1 : target - 6'd1;
  assign inner_code    = end_high ? target - 6'd1 : target + 6'd1;
  assign at_outer_rail = end_high ? target == 6'd63 : target == 6'd0;
  assign at_inner_rail = end_high ? target == 6'd0 : target == 6'd63;

  assign search_clean = probe_clean_a && probe_clean_b;

  rx_duty duty (
    .clk             (word_clk),
    .rst_n           (reset_n),
    .restart         (restart),
    .start           (duty_start),
    .low_a           (low_a),
    .high_a          (high_a),
    .low_b           (low_b),
    .high_b          (high_b),
    .gain            (duty_gain),
    .override_enable (duty_override_enable),
    .override_code   (duty_override),
    .probe_done      (probe_done),
    .clean_a         (probe_clean_a),
    .clean_b         (probe_clean_b),
    .probe_go        (duty_probe_go),
    .probe_target    (duty_target),
    .active          (duty_active),
    .dc              (dc),
    .trained         (duty_trained),
    .run_low         (duty_low),
    .run_high        (duty_high),
    .finished        (duty_finished),
    .failed          (duty_failed)
  );

  // Keep done through re-centring bursts
  assign done  = state == STATE_DONE || state == STATE_RECENTRE;
  assign error = state == STATE_ERROR;

  // Step through training
  always_ff @(posedge word_clk or negedge reset_n) begin
    if (!reset_n) begin
      state         <= STATE_RESET;
      step          <= 4'd0;
      cause         <= CAUSE_NONE;
      timer         <= COUNT_ZERO;
      cal           <= 1'b0;
      cal_a         <= 6'd32;
      cal_b         <= 6'd32;
      bit_index     <= 3'd5;
      vote_a        <= 6'd0;
      vote_b        <= 6'd0;
      target        <= 6'd0;
      index         <= 5'd0;
      run_start     <= 5'd0;
      run_length    <= 6'd0;
      best_length   <= 6'd0;
      best_offset   <= 7'd0;
      low           <= 6'd0;
      high          <= 6'd0;
      operating     <= 6'd0;
      trained_delay <= 6'd0;
      moves         <= 3'd0;
      outward       <= 1'b0;
      end_high      <= 1'b0;
      request_go    <= 1'b0;
      request_copy  <= 1'b0;
      request_next  <= PATTERN_IDLE;
      probe_go      <= 1'b0;
      probe_length  <= 16'd0;
      turning       <= 1'b0;
      started_seen  <= 1'b0;
      lost_seen     <= 1'b0;
      run_start_a   <= 5'd0;
      run_start_b   <= 5'd0;
      run_open_a    <= 1'b0;
      run_open_b    <= 1'b0;
      best_start_a  <= 5'd0;
      best_start_b  <= 5'd0;
      best_end_a    <= 5'd0;
      best_end_b    <= 5'd0;
      best_open_a   <= 1'b0;
      best_open_b   <= 1'b0;
      low_a         <= 6'd0;
      high_a        <= 6'd0;
      low_b         <= 6'd0;
      high_b        <= 6'd0;
      duty_start    <= 1'b0;
    end else begin
      request_go   <= 1'b0;
      request_copy <= 1'b0;
      probe_go     <= 1'b0;
      duty_start   <= 1'b0;
      if (started)
        started_seen <= 1'b1;
      if (lost)
        lost_seen <= 1'b1;

      if (restart) begin
        state <= STATE_RESET;
        step  <= 4'd0;
        cause <= CAUSE_NONE;
        timer <= COUNT_ZERO;
        cal   <= 1'b0;
      end else begin
        case (state)

          // Let a stale acknowledge arrive, then adopt it as the toggle
          STATE_RESET: begin
            timer <= count_up(timer);
            if (timer.value >= QUIET_WORDS - 16'd1) begin
              request_copy <= 1'b1;
              timer        <= COUNT_ZERO;
              state        <= STATE_WAKE;
              step         <= 4'd0;
            end
          end

          STATE_WAKE: begin
            case (step)
              4'd0: begin
                request_next <= PATTERN_IDLE;
                request_go   <= 1'b1;
                step         <= 4'd1;
              end
              4'd1: begin
                if (request_ok) begin
                  timer <= COUNT_ZERO;
                  step  <= 4'd2;
                end else if (request_fail) begin
                  state <= STATE_ERROR;
                  cause <= CAUSE_WAKE_ACK;
                end
              end
              default: begin
                timer <= count_up(timer);
                if (timer.value >= WAKE_WORDS - 16'd1) begin
                  timer <= COUNT_ZERO;
                  cal   <= 1'b1;
                  state <= STATE_CAL;
                  step  <= 4'd0;
                end
              end
            endcase
          end

          // Approximate both trims bit by bit with the pair shorted
          STATE_CAL: begin
            case (step)
              4'd0: begin
                timer <= count_up(timer);
                if (timer.value >= SHORT_WORDS - 16'd1) begin
                  timer     <= COUNT_ZERO;
                  cal_a     <= 6'b100000;
                  cal_b     <= 6'b100000;
                  bit_index <= 3'd5;
                  step      <= 4'd1;
                end
              end
              4'd1: begin
                timer <= count_up(timer);
                if (timer.value >= TRIAL_WORDS - 16'd1) begin
                  timer  <= COUNT_ZERO;
                  vote_a <= 6'd0;
                  vote_b <= 6'd0;
                  step   <= 4'd2;
                end
              end
              4'd2: begin
                timer  <= count_up(timer);
                vote_a <= vote_a_next;
                vote_b <= vote_b_next;
                if (timer.value >= VOTE_WORDS - 16'd1) begin
                  timer <= COUNT_ZERO;

                  // Keep the bit while ones win, because the trip point is still below the input
                  if (!keep_a)
                    cal_a[bit_index] <= 1'b0;
                  if (!keep_b)
                    cal_b[bit_index] <= 1'b0;
                  if (bit_index == 3'd0) begin
                    step <= 4'd3;
                  end else begin
                    cal_a[bit_index - 3'd1] <= 1'b1;
                    cal_b[bit_index - 3'd1] <= 1'b1;
                    bit_index <= bit_index - 3'd1;
                    step      <= 4'd1;
                  end
                end
              end
              default: begin
                cal <= 1'b0;
                if (cal_a == 6'd0 || cal_a == 6'd63 || cal_b == 6'd0 || cal_b == 6'd63) begin
                  state <= STATE_ERROR;
                  cause <= CAUSE_CAL;
                end else begin
                  state <= STATE_SEARCH;
                  step  <= 4'd0;
                end
              end
            endcase
          end

          // Sweep the even codes and keep the clean run inside the table nearest its middle,
          // with the run of each slicer that holds it. Set the duty code from the two and
          // centre on the corrected run.
          STATE_SEARCH: begin
            case (step)
              4'd0: begin
                request_next <= PATTERN_PRBS7;
                request_go   <= 1'b1;
                index        <= 5'd0;
                run_length   <= 6'd0;
                best_length  <= 6'd0;
                run_open_a   <= 1'b0;
                run_open_b   <= 1'b0;
                best_open_a  <= 1'b0;
                best_open_b  <= 1'b0;
                step         <= 4'd1;
              end
              4'd1: begin
                if (request_ok) begin
                  target       <= 6'd0;
                  probe_length <= 16'(search_words);
                  probe_go     <= 1'b1;
                  step         <= 4'd2;
                end else if (request_fail) begin
                  state <= STATE_ERROR;
                  cause <= CAUSE_SEARCH_ACK;
                end
              end
              4'd2: begin
                if (probe_done) begin
                  // Follow each slicer's own run, and close the one that holds the kept run
                  if (probe_clean_a) begin
                    if (!run_open_a)
                      run_start_a <= index;
                    run_open_a <= 1'b1;
                  end else begin
                    run_open_a <= 1'b0;
                    if (best_open_a) begin
                      best_end_a  <= index - 5'd1;
                      best_open_a <= 1'b0;
                    end
                  end
                  if (probe_clean_b) begin
                    if (!run_open_b)
                      run_start_b <= index;
                    run_open_b <= 1'b1;
                  end else begin
                    run_open_b <= 1'b0;
                    if (best_open_b) begin
                      best_end_b  <= index - 5'd1;
                      best_open_b <= 1'b0;
                    end
                  end

                  if (search_clean) begin
                    if (run_length == 6'd0)
                      run_start <= index;
                    run_length <= run_length + 6'd1;
                  end else begin
                    if (run_length != 6'd0 && run_start != 5'd0 && (best_length == 6'd0 || run_nearer)) begin
                      best_length  <= run_length;
                      best_offset  <= run_offset;
                      best_start_a <= run_start_a;
                      best_start_b <= run_start_b;
                      best_end_a   <= index - 5'd1;
                      best_end_b   <= index - 5'd1;
                      best_open_a  <= probe_clean_a;
                      best_open_b  <= probe_clean_b;
                    end
                    run_length <= 6'd0;
                  end

                  // Drop a run still open at the last code, because it touches the end
                  if (index == 5'd31) begin
                    step <= 4'd3;
                  end else begin
                    index    <= index + 5'd1;
                    target   <= target + 6'd2;
                    probe_go <= 1'b1;
                  end
                end
              end
              4'd3: begin
                if (best_length == 6'd0) begin
                  state <= STATE_ERROR;
                  cause <= CAUSE_SEARCH;
                end else if (best_open_a || best_open_b || best_start_a == 5'd0 || best_start_b == 5'd0) begin
                  // A slicer's run that reaches an end of the table has no centre
                  state <= STATE_ERROR;
                  cause <= CAUSE_DUTY;
                end else begin
                  low_a      <= {best_start_a, 1'b0};
                  high_a     <= {best_end_a, 1'b0};
                  low_b      <= {best_start_b, 1'b0};
                  high_b     <= {best_end_b, 1'b0};
                  duty_start <= 1'b1;
                  step       <= 4'd4;
                end
              end
              4'd4: begin
                if (duty_failed) begin
                  state <= STATE_ERROR;
                  cause <= CAUSE_DUTY;
                end else if (duty_finished) begin
                  low  <= duty_low;
                  high <= duty_high;
                  step <= 4'd5;
                end
              end
              4'd5: begin
                step <= 4'd6;
              end
              4'd6: begin
                if (run_codes < MIN_RUN || high < low) begin
                  state <= STATE_ERROR;
                  cause <= CAUSE_SEARCH;
                end else begin
                  target        <= centre;
                  operating     <= centre;
                  trained_delay <= centre;
                  step          <= 4'd7;
                end
              end
              default: begin
                if (delay_reached) begin
                  state <= STATE_ALIGN;
                  step  <= 4'd0;
                end
              end
            endcase
          end

          STATE_ALIGN: begin
            case (step)
              4'd0: begin
                request_next <= PATTERN_ALIGN;
                request_go   <= 1'b1;
                step         <= 4'd1;
              end
              4'd1: begin
                if (request_ok) begin
                  timer <= COUNT_ZERO;
                  step  <= 4'd2;
                end else if (request_fail) begin
                  state <= STATE_ERROR;
                  cause <= CAUSE_ALIGN_ACK;
                end
              end
              default: begin
                timer <= count_up(timer);
                if (align_found) begin
                  state <= STATE_CHECK;
                  step  <= 4'd0;
                end else if (timer.value >= align_timeout) begin
                  state <= STATE_ERROR;
                  cause <= CAUSE_ALIGN;
                end
              end
            endcase
          end

          STATE_CHECK: begin
            case (step)
              4'd0: begin
                request_next <= PATTERN_PRBS7;
                request_go   <= 1'b1;
                step         <= 4'd1;
              end
              4'd1: begin
                if (request_ok) begin
                  probe_length <= check_words;
                  probe_go     <= 1'b1;
                  step         <= 4'd2;
                end else if (request_fail) begin
                  state <= STATE_ERROR;
                  cause <= CAUSE_CHECK_ACK;
                end
              end
              default: begin
                if (probe_done) begin
                  if (probe_clean) begin
                    state <= STATE_DONE;
                    step  <= 4'd0;
                  end else begin
                    state <= STATE_ERROR;
                    cause <= CAUSE_CHECK;
                  end
                end
              end
            endcase
          end

          // Run payload and start a re-centring burst at every interval. Payload is asked
          // for with the toggle left high, so that a TX die reset, which clears the
          // acknowledge, shows as a change; a request for PRBS7 turns a high toggle first.
          // A loss of framing asks again.
          STATE_DONE: begin
            case (step)
              4'd0: begin
                request_next <= req_toggle ? PATTERN_PRBS7 : PATTERN_PAYLOAD;
                turning      <= req_toggle;
                request_go   <= 1'b1;
                started_seen <= 1'b0;
                lost_seen    <= 1'b0;
                step         <= 4'd1;
              end
              4'd1: begin
                if (request_ok) begin
                  timer <= COUNT_ZERO;
                  step  <= turning || lost_seen ? 4'd0 : 4'd2;
                end else if (request_fail) begin
                  state <= STATE_ERROR;
                  cause <= CAUSE_PAYLOAD_ACK;
                end
              end
              4'd2: begin
                timer <= count_up(timer);
                if (lost_seen) begin
                  step <= 4'd0;
                end else if (started_seen) begin
                  timer <= count_of(16'd1);
                  step  <= 4'd3;
                end else if (timer.value >= align_timeout) begin
                  state <= STATE_ERROR;
                  cause <= CAUSE_LEAD;
                end
              end
              // Count from one, so that the interval is compared as it is written
              default: begin
                if (lost_seen) begin
                  timer <= COUNT_ZERO;
                  step  <= 4'd0;
                end else if (recentre_interval != 16'd0) begin
                  timer <= count_up(timer);
                  if (timer.value >= recentre_interval) begin
                    timer <= COUNT_ZERO;
                    state <= STATE_RECENTRE;
                    step  <= 4'd0;
                  end
                end
              end
            endcase
          end

          // Probe both ends of the clean run, then move one code toward its middle
          STATE_RECENTRE: begin
            case (step)
              4'd0: begin
                request_next <= PATTERN_PRBS7;
                request_go   <= 1'b1;
                step         <= 4'd1;
              end
              4'd1: begin
                if (request_ok) begin
                  end_high     <= 1'b0;
                  moves        <= 3'd0;
                  target       <= low;
                  probe_length <= 16'(probe_words);
                  probe_go     <= 1'b1;
                  step         <= 4'd2;
                end else if (request_fail) begin
                  state <= STATE_ERROR;
                  cause <= CAUSE_RECENTRE_ACK;
                end
              end
              4'd2: begin
                if (probe_done) begin
                  if (moves == 3'd0)
                    outward <= probe_clean;

                  if (probe_clean && (moves == 3'd0 || outward)) begin
                    // Step outward while clean, within the steps and the table
                    if (moves == END_STEPS || at_outer_rail) begin
                      step <= 4'd3;
                    end else begin
                      target   <= outer_code;
                      moves    <= moves + 3'd1;
                      probe_go <= 1'b1;
                    end
                  end else if (moves != 3'd0 && outward) begin
                    // End at the last clean code on the way out
                    target <= inner_code;
                    step   <= 4'd3;
                  end else if (!probe_clean) begin
                    // Step inward while erroring
                    if (moves == END_STEPS || at_inner_rail) begin
                      state <= STATE_ERROR;
                      cause <= CAUSE_RECENTRE;
                    end else begin
                      target   <= inner_code;
                      moves    <= moves + 3'd1;
                      probe_go <= 1'b1;
                    end
                  end else begin
                    step <= 4'd3;
                  end
                end
              end
              4'd3: begin
                if (end_high) begin
                  high <= target;
                  step <= 4'd4;
                end else begin
                  low          <= target;
                  end_high     <= 1'b1;
                  moves        <= 3'd0;
                  target       <= high;
                  probe_go     <= 1'b1;
                  step         <= 4'd2;
                end
              end
              4'd4: begin
                step <= 4'd5;
              end
              4'd5: begin
                if (centre > operating) begin
                  operating <= operating + 6'd1;
                  target    <= operating + 6'd1;
                end else if (centre < operating) begin
                  operating <= operating - 6'd1;
                  target    <= operating - 6'd1;
                end else begin
                  target <= operating;
                end
                step <= 4'd6;
              end
              default: begin
                if (delay_reached) begin
                  state <= STATE_DONE;
                  step  <= 4'd0;
                end
              end
            endcase
          end

          default: ;
        endcase
      end
    end
  end

endmodule

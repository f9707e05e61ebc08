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

  // Fixed counts in word clocks, each the latency that it covers (model at tt, ss and ff,
  // delay codes 2 to 54). A trim acts at the slicer, and the ones count of a vote holds only
  // decisions at the new trim from the third word clock after the trim changes. A change of
  // the delay or duty code reaches the PRBS7 error count in the third word clock after it,
  // and the fifth is the first that holds no bit sampled before it, because the checker
  // takes each word against the one before. The acknowledge synchroniser fills two word
  // clocks after the RX's reset, and a sideband wire can add one. A slip found on the
  // fourth alignment word of a lead applies from the seventh, inside the TX's lead of eight.
  localparam logic [15:0] QUIET_WORDS   = 16'd4;
  localparam logic [15:0] TRIAL_WORDS   = 16'd4;
  localparam logic [15:0] VOTE_WORDS    = 16'd4;
  localparam logic [15:0] PROBE_SETTLE  = 16'd4;

  // The wake lets the input stage's bias settle after the TX goes idle, about five of the
  // coupling's time constants at ss (5.8 ns)
  localparam logic [15:0] WAKE_WORDS    = 16'd32;

  // Shortest acknowledge time-out beyond a block for a request made in a payload session:
  // END follows the block's last payload word, and its acknowledge comes up to 10 word
  // clocks later
  localparam logic [15:0] ACK_FLOOR     = 16'd64;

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

  // Scan steps of the search
  localparam logic [1:0] SCAN_HUNT  = 2'd0;
  localparam logic [1:0] SCAN_OUTER = 2'd1;
  localparam logic [1:0] SCAN_INNER = 2'd2;

  // Even codes either side of the delay table's middle (31.5), as indices of the even codes
  localparam logic [4:0] MIDDLE_UP   = 5'd16;
  localparam logic [4:0] MIDDLE_DOWN = 5'd15;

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
  logic [15:0] probe_last;
  logic [1:0]  scan;
  logic        probe_up;
  logic [4:0]  up_next;
  logic [4:0]  down_next;
  logic        up_spent;
  logic        down_spent;
  logic        up_seen_a;
  logic        up_seen_b;
  logic        down_seen_a;
  logic        down_seen_b;
  logic [4:0]  up_first_a;
  logic [4:0]  up_first_b;
  logic [4:0]  down_first_a;
  logic [4:0]  down_first_b;
  logic [4:0]  up_last_a;
  logic [4:0]  up_last_b;
  logic [4:0]  down_last_a;
  logic [4:0]  down_last_b;
  logic        seed_up;
  logic [4:0]  inner_a;
  logic [4:0]  inner_b;
  logic        inner_known_a;
  logic        inner_known_b;
  logic [4:0]  outer_a;
  logic [4:0]  outer_b;
  logic        outer_known_a;
  logic        outer_known_b;
  logic        at_top;
  logic        at_bottom;
  logic        at_end;
  logic        up_spent_now;
  logic        down_spent_now;
  logic        wall_a;
  logic        wall_b;
  logic        bound_a;
  logic        bound_b;
  logic        scan_found;
  logic        seed_known_a;
  logic        seed_known_b;
  logic        scan_duty;
  logic        scan_next_up;
  logic [4:0]  scan_next;
  logic [1:0]  scan_mode;
  logic [5:0]  low_a;
  logic [5:0]  high_a;
  logic [5:0]  low_b;
  logic [5:0]  high_b;
  logic        search_clean;
  logic        search_failed;
  logic [4:0]  span_low_a;
  logic [4:0]  span_high_a;
  logic [4:0]  span_low_b;
  logic [4:0]  span_high_b;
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
  logic        align_near;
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
      settle_words           <= 8'd2;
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
      align_near   <= 1'b0;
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
      align_near   <= count_ones(word_in ^ ALIGN_WORD) <= 5'd3;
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
    .align_near    (align_near),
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
  // payload session is answered only after END, at the block's end, so it waits a block more,
  // and never less than ACK_FLOOR beyond it whatever the register holds.
  always_ff @(posedge word_clk or negedge reset_n) begin
    if (!reset_n)
      request_limit <= 17'd0;
    else if (state == STATE_WAKE)
      request_limit <= 17'(wake_timeout);
    else if (framing_on)
      request_limit <= 17'(ack_timeout < ACK_FLOOR ? ACK_FLOOR : ack_timeout) + 17'(BLOCK_WORDS);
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
      probe_last  <= 16'd0;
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
              probe_last  <= probe_length == 16'd0 ? 16'd0 : probe_length - 16'd1;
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
            // Decide on the last word as it is added
            if (probe_timer.value >= probe_last) begin
              probe_done  <= 1'b1;
              probe_clean <= probe_sum == 16'd0 && word_errors == 5'd0;
              probe_clean_a <= !probe_dirty_a && !errors_a;
              probe_clean_b <= !probe_dirty_b && !errors_b;
              error_count <= probe_sum_next;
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

  // Scan the even codes outward from the table's middle, alternating sides until both
  // slicers are clean at one code (the seed). Bound each slicer's run on the side of the
  // middle first, from the codes already probed or by probing on past them, then outward.
  // A run that reaches an end of the table is dropped, and the scan goes on beyond it.
  assign at_top         = probe_up && index == 5'd31;
  assign at_bottom      = !probe_up && index == 5'd0;
  assign at_end         = at_top || at_bottom;
  assign up_spent_now   = up_spent || at_top;
  assign down_spent_now = down_spent || at_bottom;
  assign wall_a         = !probe_clean_a;
  assign wall_b         = !probe_clean_b;
  assign seed_known_a   = up_seen_a || down_seen_a;
  assign seed_known_b   = up_seen_b || down_seen_b;
  assign bound_a        = (scan == SCAN_OUTER ? outer_known_a : inner_known_a) || wall_a;
  assign bound_b        = (scan == SCAN_OUTER ? outer_known_b : inner_known_b) || wall_b;

  always_comb begin
    scan_mode     = scan;
    scan_next_up  = probe_up;
    scan_found    = 1'b0;
    scan_duty     = 1'b0;
    search_failed = 1'b0;
    case (scan)
      SCAN_HUNT: begin
        if (search_clean && !at_end) begin
          if (seed_known_a && seed_known_b) begin
            scan_mode = SCAN_OUTER;
          end else if (probe_up ? !down_spent : !up_spent) begin
            scan_mode    = SCAN_INNER;
            scan_next_up = !probe_up;
          end else if (seed_known_a || seed_known_b) begin
            scan_duty = 1'b1;
          end
        end else begin
          scan_next_up  = probe_up ? down_spent_now : !up_spent_now;
          search_failed = up_spent_now && down_spent_now;
        end
      end
      SCAN_INNER: begin
        if (bound_a && bound_b) begin
          scan_mode    = SCAN_OUTER;
          scan_next_up = !probe_up;
        end else if (at_end) begin
          if (bound_a || bound_b) begin
            scan_duty = 1'b1;
          end else begin
            scan_mode     = SCAN_HUNT;
            scan_next_up  = !probe_up;
            search_failed = probe_up ? down_spent : up_spent;
          end
        end
      end
      default: begin
        if (bound_a && bound_b) begin
          scan_found = 1'b1;
        end else if (at_end) begin
          if (bound_a || bound_b) begin
            scan_duty = 1'b1;
          end else begin
            scan_mode     = SCAN_HUNT;
            scan_next_up  = !probe_up;
            search_failed = probe_up ? down_spent : up_spent;
          end
        end
      end
    endcase
  end

  // Each slicer's run between its bounds, in even codes
  assign span_low_a  = (seed_up ? inner_a : outer_a) + 5'd1;
  assign span_high_a = (seed_up ? outer_a : inner_a) - 5'd1;
  assign span_low_b  = (seed_up ? inner_b : outer_b) + 5'd1;
  assign span_high_b = (seed_up ? outer_b : inner_b) - 5'd1;

  assign scan_next = scan_next_up ? (probe_up ? index + 5'd1 : up_next) : (probe_up ? down_next : index - 5'd1);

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
    .high_first      (seed_up),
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
      index         <= MIDDLE_UP;
      scan          <= SCAN_HUNT;
      probe_up      <= 1'b1;
      up_next       <= MIDDLE_UP;
      down_next     <= MIDDLE_DOWN;
      up_spent      <= 1'b0;
      down_spent    <= 1'b0;
      up_seen_a     <= 1'b0;
      up_seen_b     <= 1'b0;
      down_seen_a   <= 1'b0;
      down_seen_b   <= 1'b0;
      up_first_a    <= 5'd0;
      up_first_b    <= 5'd0;
      down_first_a  <= 5'd0;
      down_first_b  <= 5'd0;
      up_last_a     <= 5'd0;
      up_last_b     <= 5'd0;
      down_last_a   <= 5'd0;
      down_last_b   <= 5'd0;
      seed_up       <= 1'b0;
      inner_a       <= 5'd0;
      inner_b       <= 5'd0;
      inner_known_a <= 1'b0;
      inner_known_b <= 1'b0;
      outer_a       <= 5'd0;
      outer_b       <= 5'd0;
      outer_known_a <= 1'b0;
      outer_known_b <= 1'b0;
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
                  timer  <= COUNT_ZERO;
                  cal    <= 1'b1;
                  target <= {MIDDLE_UP, 1'b0};
                  state  <= STATE_CAL;
                  step  <= 4'd0;
                end
              end
            endcase
          end

          // Approximate both trims bit by bit with the pair shorted. The short acts within
          // the input stage's own bandwidth, so the first trial's wait covers it.
          STATE_CAL: begin
            case (step)
              4'd0: begin
                timer     <= COUNT_ZERO;
                cal_a     <= 6'b100000;
                cal_b     <= 6'b100000;
                bit_index <= 3'd5;
                step      <= 4'd1;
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

          // Scan outward from the table's middle for the nearest clean run, with each
          // slicer's run that holds it. Set the duty code from the two and centre on the
          // corrected run.
          STATE_SEARCH: begin
            case (step)
              4'd0: begin
                request_next <= PATTERN_PRBS7;
                request_go   <= 1'b1;
                index        <= MIDDLE_UP;
                probe_up     <= 1'b1;
                scan         <= SCAN_HUNT;
                up_next      <= MIDDLE_UP;
                down_next    <= MIDDLE_DOWN;
                up_spent     <= 1'b0;
                down_spent   <= 1'b0;
                up_seen_a    <= 1'b0;
                up_seen_b    <= 1'b0;
                down_seen_a  <= 1'b0;
                down_seen_b  <= 1'b0;
                step         <= 4'd1;
              end
              4'd1: begin
                if (request_ok) begin
                  target       <= {MIDDLE_UP, 1'b0};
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
                  // Note where each slicer met errors on this side
                  if (probe_up) begin
                    up_next  <= index + 5'd1;
                    up_spent <= up_spent_now;
                    if (wall_a) begin
                      up_last_a <= index;
                      up_seen_a <= 1'b1;
                      if (!up_seen_a)
                        up_first_a <= index;
                    end
                    if (wall_b) begin
                      up_last_b <= index;
                      up_seen_b <= 1'b1;
                      if (!up_seen_b)
                        up_first_b <= index;
                    end
                  end else begin
                    down_next  <= index - 5'd1;
                    down_spent <= down_spent_now;
                    if (wall_a) begin
                      down_last_a <= index;
                      down_seen_a <= 1'b1;
                      if (!down_seen_a)
                        down_first_a <= index;
                    end
                    if (wall_b) begin
                      down_last_b <= index;
                      down_seen_b <= 1'b1;
                      if (!down_seen_b)
                        down_first_b <= index;
                    end
                  end

                  // Take the inner bounds known at the seed, and each bound as it is met
                  if (scan == SCAN_HUNT) begin
                    seed_up       <= probe_up;
                    inner_a       <= probe_up ? (up_seen_a ? up_last_a : down_first_a) :
                                                (down_seen_a ? down_last_a : up_first_a);
                    inner_b       <= probe_up ? (up_seen_b ? up_last_b : down_first_b) :
                                                (down_seen_b ? down_last_b : up_first_b);
                    inner_known_a <= seed_known_a;
                    inner_known_b <= seed_known_b;
                    outer_known_a <= 1'b0;
                    outer_known_b <= 1'b0;
                  end else if (scan == SCAN_OUTER) begin
                    if (wall_a && !outer_known_a) begin
                      outer_a       <= index;
                      outer_known_a <= 1'b1;
                    end
                    if (wall_b && !outer_known_b) begin
                      outer_b       <= index;
                      outer_known_b <= 1'b1;
                    end
                  end else begin
                    if (wall_a && !inner_known_a) begin
                      inner_a       <= index;
                      inner_known_a <= 1'b1;
                    end
                    if (wall_b && !inner_known_b) begin
                      inner_b       <= index;
                      inner_known_b <= 1'b1;
                    end
                  end

                  scan <= scan_mode;
                  if (scan_duty) begin
                    // A slicer's run that reaches an end of the table has no centre
                    state <= STATE_ERROR;
                    cause <= CAUSE_DUTY;
                  end else if (search_failed) begin
                    state <= STATE_ERROR;
                    cause <= CAUSE_SEARCH;
                  end else if (scan_found) begin
                    step <= 4'd3;
                  end else begin
                    index    <= scan_next;
                    probe_up <= scan_next_up;
                    target   <= {scan_next, 1'b0};
                    probe_go <= 1'b1;
                  end
                end
              end
              4'd3: begin
                low_a      <= {span_low_a, 1'b0};
                high_a     <= {span_high_a, 1'b0};
                low_b      <= {span_low_b, 1'b0};
                high_b     <= {span_high_b, 1'b0};
                low        <= {span_low_a > span_low_b ? span_low_a : span_low_b, 1'b0};
                high       <= {span_high_a < span_high_b ? span_high_a : span_high_b, 1'b0};
                duty_start <= 1'b1;
                step       <= 4'd4;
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

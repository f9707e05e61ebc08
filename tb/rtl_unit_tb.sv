// Link logic unit testbench

module rtl_unit_tb;

  // Time base: one unit is a sixteenth of a UI
  localparam int UI           = 16;
  localparam int CK4_HALF     = 2 * UI;
  localparam int WORD_PERIOD  = 16 * UI;
  localparam int LINE_SLOTS   = 4096;
  localparam int AMPLITUDE_UV = 100000;
  localparam int TRIM_LSB_UV  = 1400;
  localparam int KEY_WORDS    = 8192;
  localparam logic [15:0] ALIGN_WORD = link_pkg::ALIGN_WORD;

  localparam logic [3:0] STATE_RESET    = 4'd0;
  localparam logic [3:0] STATE_WAKE     = 4'd1;
  localparam logic [3:0] STATE_CAL      = 4'd2;
  localparam logic [3:0] STATE_SEARCH   = 4'd3;
  localparam logic [3:0] STATE_ALIGN    = 4'd4;
  localparam logic [3:0] STATE_CHECK    = 4'd5;
  localparam logic [3:0] STATE_DONE     = 4'd6;
  localparam logic [3:0] STATE_RECENTRE = 4'd7;
  localparam logic [3:0] STATE_ERROR    = 4'd8;

  localparam logic [3:0] CAUSE_WAKE_ACK   = 4'd1;
  localparam logic [3:0] CAUSE_CAL        = 4'd2;
  localparam logic [3:0] CAUSE_SEARCH_ACK = 4'd3;
  localparam logic [3:0] CAUSE_SEARCH     = 4'd4;
  localparam logic [3:0] CAUSE_ALIGN      = 4'd6;
  localparam logic [3:0] CAUSE_CHECK      = 4'd8;
  localparam logic [3:0] CAUSE_LEAD       = 4'd10;

  // Stand-in settings

  int latency_bits;
  int offset_a_uv;
  int offset_b_uv;
  int noise_uv;
  int eye_low;
  int eye_high;
  int eye_period;
  bit sideband_random;
  bit ack_cut;
  bit force_errors;
  bit zero_payload;
  bit check_payload;
  int seed;

  int failures;
  int case_failures;

  // Clocks and resets

  logic ck4;
  logic ck4r;
  logic tx_rst_n;
  logic rx_rst_n;
  int   tx_shift;
  int   rx_shift;

  initial begin
    ck4 = 1'b0;
    forever begin
      if (tx_shift != 0) begin
        #(tx_shift);
        tx_shift = 0;
      end
      #(CK4_HALF) ck4 = ~ck4;
    end
  end

  initial begin
    ck4r = 1'b0;
    forever begin
      if (rx_shift != 0) begin
        #(rx_shift);
        rx_shift = 0;
      end
      #(CK4_HALF) ck4r = ~ck4r;
    end
  end

  // Both dies

  logic        tx_word_clk;
  logic [15:0] tx_word;
  logic [3:0]  tx_d;
  logic        tx_idle;
  logic [2:0]  tx_rp;
  logic [15:0] tx_payload;
  logic        tx_ready;
  logic        tx_ack;
  logic [5:0]  request_at_tx;

  logic        rx_word_clk;
  logic [3:0]  rx_q;
  logic [3:0]  rx_slip;
  logic [15:0] rx_raw;
  logic [15:0] rx_word;
  logic        rx_cal;
  logic [5:0]  rx_trim_a;
  logic [5:0]  rx_trim_b;
  logic [5:0]  rx_delay;
  logic [4:0]  rx_dc;
  logic [1:0]  rx_req_pattern;
  logic [2:0]  rx_req_rp;
  logic        rx_req_toggle;
  logic        ack_at_rx;
  logic        ack_frozen;
  logic [15:0] rx_payload;
  logic        rx_payload_valid;
  logic [4:0]  reg_addr;
  logic        reg_write;
  logic [15:0] reg_wdata;
  logic [15:0] reg_rdata;
  logic [3:0]  rx_state;
  logic [3:0]  rx_cause;
  logic        rx_done;
  logic        rx_error;

  ser16to4 tx_gearbox (
    .ck4      (ck4),
    .rst_n    (tx_rst_n),
    .word     (tx_word),
    .word_clk (tx_word_clk),
    .d        (tx_d)
  );

  tx_ctrl tx (
    .word_clk      (tx_word_clk),
    .rst_n         (tx_rst_n),
    .req_pattern   (request_at_tx[1:0]),
    .req_rp        (request_at_tx[4:2]),
    .req_toggle    (request_at_tx[5]),
    .ack_toggle    (tx_ack),
    .word          (tx_word),
    .idle          (tx_idle),
    .rp            (tx_rp),
    .payload_word  (tx_payload),
    .tx_ready      (tx_ready)
  );

  des4to16 rx_gearbox (
    .ck4r     (ck4r),
    .rst_n    (rx_rst_n),
    .q        (rx_q),
    .slip     (rx_slip),
    .word_clk (rx_word_clk),
    .raw      (rx_raw),
    .word     (rx_word)
  );

  rx_ctrl rx (
    .word_clk      (rx_word_clk),
    .rst_n         (rx_rst_n),
    .raw           (rx_raw),
    .word          (rx_word),
    .slip          (rx_slip),
    .cal           (rx_cal),
    .trim_a        (rx_trim_a),
    .trim_b        (rx_trim_b),
    .delay         (rx_delay),
    .dc            (rx_dc),
    .req_pattern   (rx_req_pattern),
    .req_rp        (rx_req_rp),
    .req_toggle    (rx_req_toggle),
    .ack_toggle    (ack_cut ? ack_frozen : ack_at_rx),
    .payload_word  (rx_payload),
    .payload_valid (rx_payload_valid),
    .reg_addr      (reg_addr),
    .reg_write     (reg_write),
    .reg_wdata     (reg_wdata),
    .reg_rdata     (reg_rdata),
    .state         (rx_state),
    .cause         (rx_cause),
    .done          (rx_done),
    .error         (rx_error)
  );

  // Sideband wires

  // Delay each change by nothing or one word clock, so that each synchroniser
  // takes 2 or 3 clocks. Changes on one wire are always further apart than that.
  function automatic int sideband_delay();
    if (!sideband_random)
      return 0;
    return ($random(seed) & 1) ? WORD_PERIOD : 0;
  endfunction

  logic [5:0] request_bus;

  assign request_bus = {rx_req_toggle, rx_req_rp, rx_req_pattern};

  for (genvar g = 0; g < 6; g++) begin : request_wires
    int late;
    always @(request_bus[g]) begin
      late = sideband_delay();
      request_at_tx[g] <= #(late) request_bus[g];
    end
  end

  int ack_late;
  always @(tx_ack) begin
    ack_late = sideband_delay();
    ack_at_rx <= #(ack_late) tx_ack;
  end

  // Serial line

  int line [LINE_SLOTS];

  // Send d0 to d3 in that order from each rising edge of ck4, and zero in idle
  always @(posedge ck4) begin
    int slot;
    slot = int'($time / UI);
    for (int i = 0; i < 4; i++)
      line[(slot + i) % LINE_SLOTS] = tx_idle ? 0 : (tx_d[i] ? 1 : -1);
  end

  function automatic bit eye_clean(int code);
    if (eye_period == 0)
      return code >= eye_low && code <= eye_high;
    for (int k = -4; k <= 4; k++)
      if (code >= eye_low + k * eye_period && code <= eye_high + k * eye_period)
        return 1'b1;
    return 1'b0;
  endfunction

  // Each UI of extra clock delay samples one bit later
  function automatic int eye_index(int code);
    int centre;
    if (eye_period == 0)
      return 0;
    centre = (eye_low + eye_high) / 2;
    if (code >= centre)
      return (code - centre + eye_period / 2) / eye_period;
    return -((centre - code + eye_period / 2 - 1) / eye_period);
  endfunction

  function automatic int trim_threshold(bit slicer_a, int code);
    return (slicer_a ? offset_a_uv : offset_b_uv) + (code - 32) * TRIM_LSB_UV;
  endfunction

  function automatic logic decide(int value, bit slicer_a);
    int  threshold;
    int  input_uv;
    logic bit_out;
    threshold = trim_threshold(slicer_a, slicer_a ? int'(rx_trim_a) : int'(rx_trim_b));
    if (noise_uv != 0)
      threshold = threshold + ($random(seed) % (noise_uv + 1));
    input_uv = rx_cal ? 0 : value * AMPLITUDE_UV;
    bit_out = input_uv > threshold;
    if (!rx_cal && value != 0 && !eye_clean(int'(rx_delay)))
      bit_out = bit_out ^ ($random(seed) & 1);
    if (force_errors)
      bit_out = bit_out ^ ($random(seed) & 1);
    return bit_out;
  endfunction

  // Present the next four decisions half a cycle before the rising edge of ck4r.
  // Their order in time is q2, q0, q3, q1, with slicer B on q2 and q3.
  always @(negedge ck4r) begin
    int base;
    logic [3:0] bits;
    base = int'(($time + CK4_HALF) / UI) - latency_bits + eye_index(int'(rx_delay));
    for (int j = 0; j < 4; j++)
      bits[j] = decide(line[(base + j + LINE_SLOTS) % LINE_SLOTS], j[0]);
    rx_q = {bits[2], bits[0], bits[3], bits[1]};
  end

  // Payload source and check

  logic [15:0] key_word [KEY_WORDS];
  int          tx_taken = 0;
  int          rx_last = -1;
  bit          rx_may_skip = 1'b1;
  int          payload_checked;
  int          payload_errors;

  // Counting words are a bijection of the count of words taken, so that each delivered word
  // names its own place. 30599 is the inverse of 40503 modulo 2^16.
  function automatic int payload_index(logic [15:0] value);
    return int'(16'((value - 16'd12345) * 16'd30599));
  endfunction

  assign tx_payload = zero_payload ? 16'h0000 : 16'(tx_taken * 40503 + 12345);

  always @(posedge tx_word_clk)
    if (tx_rst_n && tx_ready)
      tx_taken <= tx_taken + 1;

  task automatic restart_payload_check();
    payload_checked = 0;
    payload_errors  = 0;
  endtask

  // Check each delivered word against the words taken: the next one in order, or after a
  // loss of framing or a reset a later one
  always @(negedge rx_rst_n)
    rx_may_skip = 1'b1;

  always @(posedge rx_word_clk) begin
    int index;
    if (rx.lost)
      rx_may_skip = 1'b1;
    if (rx_payload_valid) begin
      if (zero_payload) begin
        if (rx_payload !== 16'h0000)
          payload_errors += check_payload;
      end else begin
        index = payload_index(rx_payload);
        if (16'(index - rx_last) != 16'd1 && !(rx_may_skip && 16'(tx_taken - index) != 16'd0 &&
                                                16'(tx_taken - index) < 16'(tx_taken - rx_last)))
          payload_errors += check_payload;
        if (16'(index - rx_last) != 16'd1)
          rx_may_skip = 1'b0;
        rx_last = index;
      end
      payload_checked += check_payload;
    end
  end

  // Standing checks

  int  delay_prev;
  int  delay_jumps;
  int  word_clocks;

  always @(posedge rx_word_clk) begin
    word_clocks++;
    if (delay_prev >= 0 && (int'(rx_delay) - delay_prev > 1 || delay_prev - int'(rx_delay) > 1))
      delay_jumps++;
    delay_prev = int'(rx_delay);
  end

  // Helpers

  task automatic fail(string text);
    $display("    FAIL: %s", text);
    failures++;
    case_failures++;
  endtask

  task automatic begin_case(string name);
    $display("case %s", name);
    case_failures = 0;
  endtask

  task automatic end_case(string name);
    if (case_failures == 0)
      $display("  pass %s", name);
  endtask

  task automatic defaults();
    latency_bits    = 13;
    offset_a_uv     = 12000;
    offset_b_uv     = -9000;
    noise_uv        = 0;
    eye_low         = 21;
    eye_high        = 39;
    eye_period      = 26;
    sideband_random = 1'b1;
    ack_cut         = 1'b0;
    force_errors    = 1'b0;
    zero_payload    = 1'b0;
    check_payload   = 1'b0;
    reg_addr        = 5'd0;
    reg_write       = 1'b0;
    reg_wdata       = 16'd0;
  endtask

  task automatic rx_words(int count);
    repeat (count) @(posedge rx_word_clk);
  endtask

  task automatic write_reg(logic [4:0] address, logic [15:0] value);
    @(negedge rx_word_clk);
    reg_addr  = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge rx_word_clk);
    reg_write = 1'b0;
  endtask

  task automatic read_reg(logic [4:0] address, output logic [15:0] value);
    @(negedge rx_word_clk);
    reg_addr = address;
    #1 value = reg_rdata;
  endtask

  // Assert both resets and check that no output is unknown while they are held
  task automatic reset_both(int tx_extra);
    tx_rst_n = 1'b0;
    rx_rst_n = 1'b0;
    #(3 * WORD_PERIOD);
    check_known("reset");
    tx_shift = 1 + ($random(seed) & 63);
    rx_shift = 1 + ($random(seed) & 63);
    #(3 * WORD_PERIOD);
    delay_prev  = -1;
    delay_jumps = 0;
    rx_rst_n    = 1'b1;
    word_clocks = 0;
    #(tx_extra);
    tx_rst_n = 1'b1;
  endtask

  task automatic check_known(string when);
    // Reduce by XOR: Icarus misreads $isunknown of a concatenation
    if ((^{tx_word_clk, tx_d, tx_word, tx_idle, tx_rp, tx_ack, tx_ready}) === 1'bx)
      fail($sformatf("unknown TX output at %s: %b %b %h %b %b %b %b", when, tx_word_clk, tx_d, tx_word, tx_idle, tx_rp, tx_ack, tx_ready));
    if ((^{rx_word_clk, rx_raw, rx_word, rx_slip, rx_cal, rx_trim_a, rx_trim_b, rx_delay,
                    rx_req_pattern, rx_req_rp, rx_req_toggle, rx_payload, rx_payload_valid,
                    reg_rdata, rx_state, rx_cause, rx_done, rx_error}) === 1'bx)
      fail($sformatf("unknown RX output at %s: %b %h %h %h %b %h %h %h %b %b %b %h %b %h %h %h %b %b", when,
        rx_word_clk, rx_raw, rx_word, rx_slip, rx_cal, rx_trim_a, rx_trim_b, rx_delay,
                    rx_req_pattern, rx_req_rp, rx_req_toggle, rx_payload, rx_payload_valid,
                    reg_rdata, rx_state, rx_cause, rx_done, rx_error));
  endtask

  // Wait a bounded number of word clocks for a state
  task automatic wait_state(logic [3:0] wanted, int limit);
    int waited;
    waited = 0;
    while (rx_state != wanted && waited < limit) begin
      @(posedge rx_word_clk);
      waited++;
    end
    if (rx_state != wanted)
      fail($sformatf("state %0d not reached within %0d word clocks", wanted, limit));
  endtask

  // Wait for DONE or ERROR and return the word clocks since the RX left reset
  task automatic train(int limit, output int taken);
    while (word_clocks < limit && rx_state != STATE_DONE && rx_state != STATE_ERROR)
      @(posedge rx_word_clk);
    taken = word_clocks;
  endtask

  function automatic int expected_trim(bit slicer_a);
    int code;
    code = 0;
    for (int c = 0; c < 64; c++)
      if (trim_threshold(slicer_a, c) < 0)
        code = c;
    return code;
  endfunction

  task automatic expect_done(int limit, int centre, output int taken);
    train(limit, taken);
    if (rx_state != STATE_DONE)
      fail($sformatf("state %0d cause %0d after %0d word clocks", rx_state, rx_cause, taken));
    if (rx_trim_a != 6'(expected_trim(1'b1)) || rx_trim_b != 6'(expected_trim(1'b0)))
      fail($sformatf("trims %0d/%0d, expected %0d/%0d", rx_trim_a, rx_trim_b,
                     expected_trim(1'b1), expected_trim(1'b0)));
    if (centre >= 0 && int'(rx_delay) != centre)
      fail($sformatf("delay %0d, expected %0d", rx_delay, centre));
  endtask

  task automatic expect_error(int limit, logic [3:0] cause, output int taken);
    while (word_clocks < limit && rx_state != STATE_ERROR)
      @(posedge rx_word_clk);
    taken = word_clocks;
    if (rx_state != STATE_ERROR || rx_cause != cause)
      fail($sformatf("state %0d cause %0d, expected ERROR with cause %0d", rx_state, rx_cause, cause));
  endtask

  // Check descrambled payload over the given words of DONE
  task automatic expect_payload(int words, int minimum);
    restart_payload_check();
    check_payload = 1'b1;
    rx_words(words);
    check_payload = 1'b0;
    if (payload_errors != 0)
      fail($sformatf("%0d payload mismatches in %0d words", payload_errors, payload_checked));
    if (payload_checked < minimum)
      fail($sformatf("only %0d payload words checked", payload_checked));
  endtask

  task automatic expect_steps();
    if (delay_jumps != 0)
      fail($sformatf("delay moved more than one code in a word clock %0d times", delay_jumps));
  endtask

  // Reference sequences

  // Count ones by hand: Icarus miscounts $countones of an expression
  function automatic int ones(logic [15:0] value);
    int count;
    count = 0;
    for (int i = 0; i < 16; i++)
      count += int'(value[i]);
    return count;
  endfunction

  function automatic int rotation_distance(logic [15:0] value, int shift);
    logic [15:0] rotated;
    logic [15:0] difference;
    rotated    = (value >> shift) | (value << (16 - shift));
    difference = value ^ rotated;
    return ones(difference);
  endfunction

  function automatic int longest_run(logic [15:0] value);
    int best;
    int run;
    best = 1;
    run  = 1;
    for (int i = 1; i < 32; i++) begin
      run  = value[i % 16] == value[(i - 1) % 16] ? run + 1 : 1;
      best = run > best ? run : best;
    end
    return best > 16 ? 16 : best;
  endfunction

  logic [15:0] check_prbs_bits;
  logic [15:0] check_keystream;
  logic        check_clk;
  logic        check_rst_n;
  logic        check_restart;

  prbs7 check_prbs (
    .clk   (check_clk),
    .rst_n (check_rst_n),
    .bits  (check_prbs_bits)
  );

  scrambler check_scrambler (
    .clk       (check_clk),
    .rst_n     (check_rst_n),
    .restart   (check_restart),
    .advance   (1'b1),
    .keystream (check_keystream)
  );

  // Build the keystream of x^23 + x^18 + 1 from all ones, seed bits not sent
  task automatic build_keystream();
    bit stream [23 + 16 * KEY_WORDS];
    for (int n = 0; n < 23; n++)
      stream[n] = 1'b1;
    for (int n = 23; n < 23 + 16 * KEY_WORDS; n++)
      stream[n] = stream[n - 23] ^ stream[n - 18];
    for (int w = 0; w < KEY_WORDS; w++)
      for (int i = 0; i < 16; i++)
        key_word[w][i] = stream[23 + 16 * w + i];
  endtask

  task automatic case_sequences();
    bit prbs [7 + 16 * 64];
    logic [15:0] first_prbs;
    logic [15:0] second_prbs;
    int distance;
    logic [15:0] expected;
    begin_case("alignment word and reference sequences");

    distance = 16;
    for (int k = 1; k < 16; k++)
      distance = rotation_distance(ALIGN_WORD, k) < distance ? rotation_distance(ALIGN_WORD, k) : distance;
    if (ones(ALIGN_WORD) != 8)
      fail("alignment word does not hold eight ones");
    if (longest_run(ALIGN_WORD) > 4)
      fail($sformatf("alignment word has a run of %0d", longest_run(ALIGN_WORD)));
    if (distance < 4)
      fail($sformatf("alignment word is %0d bits from a rotation", distance));
    $display("  alignment word %04h: ones %0d, longest run %0d (cyclic), nearest rotation %0d bits",
             ALIGN_WORD, ones(ALIGN_WORD), longest_run(ALIGN_WORD), distance);

    for (int n = 0; n < 7; n++)
      prbs[n] = 1'b1;
    for (int n = 7; n < 7 + 16 * 64; n++)
      prbs[n] = prbs[n - 7] ^ prbs[n - 6];

    check_clk   = 1'b0;
    check_restart = 1'b0;
    check_rst_n = 1'b0;
    #1 check_rst_n = 1'b1;
    for (int w = 0; w < 64; w++) begin
      for (int i = 0; i < 16; i++)
        expected[i] = prbs[7 + 16 * w + i];
      #1;
      if (check_prbs_bits !== expected)
        fail($sformatf("PRBS7 word %0d is %04h, expected %04h", w, check_prbs_bits, expected));
      if (check_keystream !== key_word[w])
        fail($sformatf("keystream word %0d is %04h, expected %04h", w, check_keystream, key_word[w]));
      #1 check_clk = 1'b1;
      #1 check_clk = 1'b0;
    end
    for (int i = 0; i < 16; i++) begin
      first_prbs[i]  = prbs[7 + i];
      second_prbs[i] = prbs[23 + i];
    end
    $display("  first PRBS7 words %04h %04h, first keystream words %04h %04h (bit 0 first in time)",
             first_prbs, second_prbs, key_word[0], key_word[1]);
    end_case("alignment word and reference sequences");
  endtask

  // Cases

  int taken;
  int phase_start [16];

  // Record the word clock at which each state is first entered
  always @(posedge rx_word_clk)
    if (phase_start[rx_state] < 0)
      phase_start[rx_state] = word_clocks;

  task automatic case_cold();
    begin_case("training from cold");
    defaults();
    for (int s = 0; s < 16; s++)
      phase_start[s] = -1;
    reset_both(3 * WORD_PERIOD);
    expect_done(2000, 30, taken);
    $display("  DONE after %0d word clocks: wake %0d, cal %0d, search %0d, align %0d, check %0d",
             taken, phase_start[STATE_CAL] - phase_start[STATE_WAKE],
             phase_start[STATE_SEARCH] - phase_start[STATE_CAL],
             phase_start[STATE_ALIGN] - phase_start[STATE_SEARCH],
             phase_start[STATE_CHECK] - phase_start[STATE_ALIGN],
             phase_start[STATE_DONE] - phase_start[STATE_CHECK]);
    $display("  trims %0d/%0d, delay %0d, slip %0d, rp %0d", rx_trim_a, rx_trim_b, rx_delay, rx_slip, tx_rp);
    if (taken > 1200)
      fail("training took more than 1200 word clocks");
    expect_payload(300, 250);
    expect_steps();
    end_case("training from cold");
  endtask

  task automatic case_calibration();
    int codes [3] = '{52000, -50000, 40000};
    begin_case("offset calibration");
    for (int i = 0; i < 3; i++) begin
      defaults();
      offset_a_uv = codes[i] > 0 ? codes[i] : 3000;
      offset_b_uv = codes[i] < 0 ? codes[i] : -4000;
      if (i == 2)
        offset_b_uv = -codes[i];
      reset_both(0);
      if (i < 2) begin
        expect_error(600, CAUSE_CAL, taken);
        $display("  offsets %0d/%0d uV: ERROR with cause CAL after %0d word clocks, trims %0d/%0d",
                 offset_a_uv, offset_b_uv, taken, rx.cal_a, rx.cal_b);
        if (rx_cal)
          fail("cal still asserted in ERROR");
      end else begin
        expect_done(2000, 30, taken);
        $display("  offsets %0d/%0d uV: DONE, trims %0d/%0d", offset_a_uv, offset_b_uv, rx_trim_a, rx_trim_b);
      end
    end

    // Majority vote under noise
    defaults();
    noise_uv = 3000;
    reset_both(0);
    train(2000, taken);
    if (rx_state != STATE_DONE)
      fail($sformatf("noisy decisions: state %0d cause %0d", rx_state, rx_cause));
    if (int'(rx_trim_a) - expected_trim(1'b1) > 1 || expected_trim(1'b1) - int'(rx_trim_a) > 1 ||
        int'(rx_trim_b) - expected_trim(1'b0) > 1 || expected_trim(1'b0) - int'(rx_trim_b) > 1)
      fail($sformatf("noisy decisions: trims %0d/%0d", rx_trim_a, rx_trim_b));
    $display("  +-3 mV of noise: trims %0d/%0d against %0d/%0d", rx_trim_a, rx_trim_b,
             expected_trim(1'b1), expected_trim(1'b0));
    end_case("offset calibration");
  endtask

  task automatic case_table_ends();
    begin_case("eye at the ends of the delay table");
    defaults();
    eye_low  = 0;
    eye_high = 12;
    reset_both(0);
    expect_done(2000, 32, taken);
    expect_payload(200, 150);
    $display("  eyes from code 0 every 26: DONE at delay %0d, slip %0d", rx_delay, rx_slip);

    defaults();
    eye_low  = 50;
    eye_high = 63;
    reset_both(0);
    expect_done(2000, 30, taken);
    expect_payload(200, 150);
    $display("  eyes up to code 63 every 26: DONE at delay %0d, slip %0d", rx_delay, rx_slip);

    defaults();
    eye_low    = 0;
    eye_high   = 20;
    eye_period = 0;
    reset_both(0);
    expect_error(2000, CAUSE_SEARCH, taken);
    $display("  one eye touching code 0: ERROR with cause SEARCH");

    defaults();
    eye_low    = 40;
    eye_high   = 63;
    eye_period = 0;
    reset_both(0);
    expect_error(2000, CAUSE_SEARCH, taken);
    $display("  one eye touching code 63: ERROR with cause SEARCH");
    expect_steps();
    end_case("eye at the ends of the delay table");
  endtask

  task automatic case_latencies();
    int worst;
    begin_case("all 16 bit latencies, twice with other clock phases");
    worst = 0;
    for (int phase = 0; phase < 2; phase++) begin
      for (int lat = 8; lat < 24; lat++) begin
        defaults();
        latency_bits = lat;
        zero_payload = lat[0];
        reset_both(phase * 5 * WORD_PERIOD + lat * 7);
        expect_done(2000, 30, taken);
        worst = taken > worst ? taken : worst;
        expect_payload(120, 80);
        expect_steps();
        $display("  latency %0d bits, phase %0d, %s payload: slip %0d, %0d word clocks, %0d words compared",
                 lat, phase, zero_payload ? "all-zero" : "counting", rx_slip, taken, payload_checked);
      end
    end
    $display("  longest training %0d word clocks", worst);
    end_case("all 16 bit latencies, twice with other clock phases");
  endtask

  task automatic case_resets();
    logic [3:0] slip_before;
    logic [15:0] losses;
    logic [15:0] value_after_clear;
    int moved;
    begin_case("one die reset alone, dies leaving reset far apart");

    // TX reset alone in DONE, released at a random ck4 phase
    moved = 0;
    for (int i = 0; i < 4; i++) begin
      defaults();
      reset_both(0);
      expect_done(2000, 30, taken);
      expect_payload(60, 20);
      slip_before = rx_slip;
      tx_rst_n = 1'b0;

      // Six word clocks on the line, two for rx_ctrl's input registers, then the framer's
      // pipeline and the words it holds back
      rx_words(24);
      if (rx_payload_valid)
        fail("payload still valid with the TX in reset");
      restart_payload_check();
      check_payload = 1'b1;
      #(40 * WORD_PERIOD + ($random(seed) & 255));
      tx_rst_n = 1'b1;
      rx_words(200);
      check_payload = 1'b0;
      if (payload_errors != 0)
        fail($sformatf("%0d payload mismatches in %0d words", payload_errors, payload_checked));
      if (payload_checked < 150)
        fail($sformatf("only %0d payload words checked", payload_checked));
      if (rx_state != STATE_DONE)
        fail($sformatf("TX reset alone: state %0d", rx_state));
      if (rx_slip != slip_before)
        moved++;
      read_reg(5'd0, losses);
      if (losses[7:0] == 8'd0)
        fail("TX reset alone not counted as a loss of framing");
      write_reg(5'd0, 16'd2);
      read_reg(5'd0, value_after_clear);
      if (value_after_clear != 16'd0)
        fail($sformatf("loss of framing count reads %04h after its clear", value_after_clear));
      $display("  TX reset alone (%0d): slip %0d to %0d, %0d payload words compared after it, %0d losses of framing",
               i, slip_before, rx_slip, payload_checked, losses[7:0]);
    end
    if (moved == 0)
      fail("no TX reset moved the word boundary");

    // RX reset alone in DONE
    defaults();
    reset_both(0);
    expect_done(2000, 30, taken);
    rx_rst_n = 1'b0;
    #(10 * WORD_PERIOD);
    rx_rst_n = 1'b1;
    word_clocks = 0;
    rx_words(2);
    expect_done(2000, 30, taken);
    expect_payload(150, 100);
    $display("  RX reset alone: DONE again after %0d word clocks", taken);

    // TX released 900 word clocks after RX
    defaults();
    reset_both(900 * WORD_PERIOD);
    expect_done(3000, 30, taken);
    expect_payload(150, 100);
    $display("  TX 900 word clocks late: DONE after %0d word clocks", taken);

    // RX released 3000 word clocks after TX
    defaults();
    tx_rst_n = 1'b0;
    rx_rst_n = 1'b0;
    #(3 * WORD_PERIOD);
    tx_rst_n = 1'b1;
    #(3000 * WORD_PERIOD);
    delay_prev  = -1;
    rx_rst_n    = 1'b1;
    word_clocks = 0;
    rx_words(2);
    expect_done(2000, 30, taken);
    expect_payload(150, 100);
    $display("  RX 3000 word clocks late: DONE after %0d word clocks", taken);

    // Fixed sideband latency
    defaults();
    sideband_random = 1'b0;
    reset_both(0);
    expect_done(2000, 30, taken);
    expect_payload(150, 100);
    $display("  fixed two-clock sideband: DONE after %0d word clocks", taken);
    expect_steps();
    end_case("one die reset alone, dies leaving reset far apart");
  endtask

  task automatic case_timeouts();
    logic [3:0] late_states [4] = '{STATE_ALIGN, STATE_CHECK, STATE_DONE, STATE_RECENTRE};
    logic [3:0] late_causes [4] = '{4'd5, 4'd7, 4'd9, 4'd11};
    logic [3:0] awaited;
    begin_case("time-outs");

    // TX held in reset: no acknowledge in WAKE
    defaults();
    tx_rst_n = 1'b0;
    rx_rst_n = 1'b0;
    #(3 * WORD_PERIOD);
    rx_rst_n    = 1'b1;
    word_clocks = 0;
    rx_words(2);
    expect_error(1300, CAUSE_WAKE_ACK, taken);
    $display("  TX never out of reset: ERROR with cause WAKE after %0d word clocks", taken);

    // Acknowledge wire cut after WAKE
    defaults();
    reset_both(0);
    wait_state(STATE_CAL, 2000);
    ack_frozen = ack_at_rx;
    ack_cut    = 1'b1;
    expect_error(word_clocks + 200, CAUSE_SEARCH_ACK, taken);
    $display("  acknowledge lost after WAKE: ERROR with cause SEARCH_ACK");

    // Acknowledge wire cut as each later request goes out
    for (int i = 0; i < 4; i++) begin
      defaults();
      reset_both(0);
      rx_words(4);
      if (i == 3)
        write_reg(5'd10, 16'd200);
      awaited = late_states[i];

      // RECENTRE follows DONE, the lead and the interval
      wait_state(awaited, i == 3 ? 2500 : 2000);
      ack_frozen = ack_at_rx;
      ack_cut    = 1'b1;
      expect_error(word_clocks + 400, late_causes[i], taken);
      $display("  acknowledge lost in state %0d: ERROR with cause %0d", late_states[i], rx_cause);
    end

    // Errors from the start of DONE hide the alignment lead
    defaults();
    reset_both(0);
    wait_state(STATE_DONE, 2000);
    force_errors = 1'b1;
    expect_error(word_clocks + 200, CAUSE_LEAD, taken);
    $display("  bit errors from the start of DONE: ERROR with cause LEAD");

    // Errors throughout ALIGN
    defaults();
    reset_both(0);
    wait_state(STATE_ALIGN, 2000);
    force_errors = 1'b1;
    expect_error(word_clocks + 200, CAUSE_ALIGN, taken);
    $display("  bit errors in ALIGN: ERROR with cause ALIGN");

    // Errors throughout CHECK
    defaults();
    reset_both(0);
    wait_state(STATE_CHECK, 2000);
    force_errors = 1'b1;
    expect_error(word_clocks + 200, CAUSE_CHECK, taken);
    $display("  bit errors in CHECK: ERROR with cause CHECK, %0d errors counted", rx.error_count);

    // Restart through the control register
    force_errors = 1'b0;
    word_clocks  = 0;
    write_reg(5'd0, 16'd1);
    rx_words(2);
    expect_done(2000, 30, taken);
    $display("  restart bit: DONE again after %0d word clocks", taken);
    expect_steps();
    end_case("time-outs");
  endtask

  task automatic case_registers();
    logic [15:0] value;
    begin_case("registers and overrides");
    defaults();
    reset_both(0);
    read_reg(5'd0, value);
    if (value != 16'd0) fail($sformatf("loss of framing count reads %04h after reset", value));
    read_reg(5'd6, value);
    if (value != 16'd4) fail($sformatf("rp reads %04h after reset", value));
    read_reg(5'd7, value);
    if (value != 16'd1024) fail($sformatf("wake time-out reads %0d", value));
    read_reg(5'd8, value);
    if (value != 16'd64) fail($sformatf("acknowledge time-out reads %0d", value));
    read_reg(5'd11, value);
    if (value != 16'h0810) fail($sformatf("word counts read %04h", value));
    read_reg(5'd13, value);
    if (value != 16'h020a) fail($sformatf("margin and settle read %04h", value));

    // rp travels with every request
    write_reg(5'd6, 16'd6);
    expect_done(2000, 30, taken);
    if (tx_rp != 3'd6)
      fail($sformatf("TX rp %0d, expected 6", tx_rp));
    read_reg(5'd1, value);
    if (value != {6'd0, 1'b0, 1'b1, 4'd0, STATE_DONE})
      fail($sformatf("status reads %04h in DONE", value));
    read_reg(5'd15, value);
    if (value != {2'd0, 6'(expected_trim(1'b0)), 2'd0, 6'(expected_trim(1'b1))})
      fail($sformatf("trained trims read %04h", value));
    read_reg(5'd14, value);
    if (value[13:8] != 6'd30 || value[3:0] != rx_slip)
      fail($sformatf("slip register reads %04h", value));

    // Trim override and its release
    write_reg(5'd3, 16'h8014);
    rx_words(2);
    if (rx_trim_a != 6'd20) fail($sformatf("trim A override gives %0d", rx_trim_a));
    read_reg(5'd3, value);
    if (value != 16'h8014) fail($sformatf("trim A reads %04h", value));
    write_reg(5'd3, 16'h0000);
    rx_words(2);
    if (rx_trim_a != 6'(expected_trim(1'b1))) fail("trim A does not return after the override");

    // Delay override walks one code a word clock, there and back
    write_reg(5'd5, 16'h803c);
    rx_words(10);
    if (rx_delay == 6'd60 || rx_delay < 6'd38) fail($sformatf("delay %0d ten word clocks after the override", rx_delay));
    rx_words(40);
    if (rx_delay != 6'd60) fail($sformatf("delay override reached %0d", rx_delay));
    write_reg(5'd5, 16'h0000);
    rx_words(40);
    if (rx_delay != 6'd30) fail($sformatf("delay returned to %0d", rx_delay));
    expect_steps();
    $display("  defaults, rp 6 to the TX, overrides of trim A and delay");
    end_case("registers and overrides");
  endtask

  task automatic case_recentre();
    int expected [4] = '{31, 32, 33, 33};
    begin_case("re-centring");
    defaults();
    reset_both(0);
    expect_done(2000, 30, taken);
    write_reg(5'd10, 16'd400);
    eye_low  = 24;
    eye_high = 42;
    for (int burst = 0; burst < 4; burst++) begin
      wait_state(STATE_RECENTRE, 1000);
      taken = 0;
      while (rx_state == STATE_RECENTRE) begin
        @(posedge rx_word_clk);
        taken++;
      end
      if (rx_state != STATE_DONE)
        fail($sformatf("burst %0d ended in state %0d cause %0d", burst, rx_state, rx_cause));
      if (int'(rx_delay) != expected[burst])
        fail($sformatf("burst %0d left delay %0d, expected %0d", burst, rx_delay, expected[burst]));
      expect_payload(300, 250);
      $display("  burst %0d: %0d word clocks, delay %0d, run %0d..%0d, %0d payload words after it",
               burst, taken, rx_delay, rx.low, rx.high, payload_checked);
    end

    // A window that moved away entirely
    eye_low    = 50;
    eye_high   = 52;
    eye_period = 0;
    wait_state(STATE_RECENTRE, 1000);
    wait_state(STATE_ERROR, 1000);
    if (rx_state != STATE_ERROR || rx_cause != 4'd12)
      fail($sformatf("lost eye: state %0d cause %0d", rx_state, rx_cause));
    else
      $display("  eye moved beyond reach: ERROR with cause RECENTRE");
    expect_steps();
    end_case("re-centring");
  endtask

  // Reset held from time zero

  // Hold a second pair of dies in reset from time zero without an edge on rst_n,
  // as a reset test in Icarus does, and check that every output is known
  logic        held_rst_n = 1'b0;
  logic        held_tx_word_clk;
  logic [15:0] held_tx_word;
  logic [3:0]  held_d;
  logic        held_ack;
  logic        held_idle;
  logic [2:0]  held_rp;
  logic        held_ready;
  logic        held_rx_word_clk;
  logic [15:0] held_raw;
  logic [15:0] held_rx_word;
  logic [3:0]  held_slip;
  logic        held_cal;
  logic [5:0]  held_trim_a;
  logic [5:0]  held_trim_b;
  logic [5:0]  held_delay;
  logic [4:0]  held_dc;
  logic [1:0]  held_pattern;
  logic [2:0]  held_req_rp;
  logic        held_toggle;
  logic [15:0] held_payload;
  logic        held_valid;
  logic [15:0] held_rdata;
  logic [3:0]  held_state;
  logic [3:0]  held_cause;
  logic        held_done;
  logic        held_error;

  ser16to4 held_tx_gearbox (
    .ck4      (ck4),
    .rst_n    (held_rst_n),
    .word     (held_tx_word),
    .word_clk (held_tx_word_clk),
    .d        (held_d)
  );

  tx_ctrl held_tx (
    .word_clk      (held_tx_word_clk),
    .rst_n         (held_rst_n),
    .req_pattern   (held_pattern),
    .req_rp        (held_req_rp),
    .req_toggle    (held_toggle),
    .ack_toggle    (held_ack),
    .word          (held_tx_word),
    .idle          (held_idle),
    .rp            (held_rp),
    .payload_word  (16'h0000),
    .tx_ready      (held_ready)
  );

  des4to16 held_rx_gearbox (
    .ck4r     (ck4r),
    .rst_n    (held_rst_n),
    .q        (held_d),
    .slip     (held_slip),
    .word_clk (held_rx_word_clk),
    .raw      (held_raw),
    .word     (held_rx_word)
  );

  rx_ctrl held_rx (
    .word_clk      (held_rx_word_clk),
    .rst_n         (held_rst_n),
    .raw           (held_raw),
    .word          (held_rx_word),
    .slip          (held_slip),
    .cal           (held_cal),
    .trim_a        (held_trim_a),
    .trim_b        (held_trim_b),
    .delay         (held_delay),
    .dc            (held_dc),
    .req_pattern   (held_pattern),
    .req_rp        (held_req_rp),
    .req_toggle    (held_toggle),
    .ack_toggle    (held_ack),
    .payload_word  (held_payload),
    .payload_valid (held_valid),
    .reg_addr      (5'd1),
    .reg_write     (1'b0),
    .reg_wdata     (16'h0000),
    .reg_rdata     (held_rdata),
    .state         (held_state),
    .cause         (held_cause),
    .done          (held_done),
    .error         (held_error)
  );

  task automatic case_held_reset();
    logic [131:0] outputs;
    int unknown;
    begin_case("reset held from time zero");
    #(4 * WORD_PERIOD);
    outputs = {held_tx_word_clk, held_tx_word, held_d, held_ack, held_idle, held_rp, held_ready,
               held_rx_word_clk, held_raw, held_rx_word, held_slip, held_cal, held_trim_a, held_trim_b,
               held_delay, held_pattern, held_req_rp, held_toggle, held_payload, held_valid, held_rdata,
               held_state, held_cause, held_done, held_error};
    unknown = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        unknown++;
    if (unknown != 0)
      fail($sformatf("%0d output bits unknown", unknown));
    $display("  %0d output bits of both dies, %0d unknown", $bits(outputs), unknown);
    end_case("reset held from time zero");
  endtask

  // Run

  // Stop a hung case; a whole run lasts about 90,000 word clocks
  initial begin
    #(200_000 * WORD_PERIOD);
    $display("rtl_unit: watchdog expired, %0d failures so far", failures);
    $fatal(1, "rtl_unit hung");
  end

  initial begin
    failures = 0;
    seed     = 20261221;
    tx_shift = 0;
    rx_shift = 0;
    ack_frozen = 1'b0;
    defaults();
    tx_rst_n = 1'b1;
    rx_rst_n = 1'b1;
    #1;
    tx_rst_n = 1'b0;
    rx_rst_n = 1'b0;
    build_keystream();

    case_held_reset();
    case_sequences();
    case_cold();
    case_calibration();
    case_table_ends();
    case_registers();
    case_recentre();
    case_timeouts();
    case_resets();
    case_latencies();

    $display("rtl_unit: %0d failures", failures);
    if (failures != 0)
      $fatal(1, "rtl_unit failed");
    $finish;
  end

endmodule

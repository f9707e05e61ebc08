// Logic bench of both dies around the lane model
`timescale 1ps/1fs
module logic_tb;
  import model_params::*;

  localparam logic [3:0] STATE_RESET    = 4'd0;
  localparam logic [3:0] STATE_WAKE     = 4'd1;
  localparam logic [3:0] STATE_CAL      = 4'd2;
  localparam logic [3:0] STATE_SEARCH   = 4'd3;
  localparam logic [3:0] STATE_ALIGN    = 4'd4;
  localparam logic [3:0] STATE_CHECK    = 4'd5;
  localparam logic [3:0] STATE_DONE     = 4'd6;
  localparam logic [3:0] STATE_RECENTRE = 4'd7;
  localparam logic [3:0] STATE_ERROR    = 4'd8;

  localparam logic [3:0] CAUSE_WAKE_ACK = 4'd1;
  localparam logic [3:0] CAUSE_CAL      = 4'd2;

  localparam logic [3:0] REG_STATUS   = 4'd1;
  localparam logic [3:0] REG_INTERVAL = 4'd10;
  localparam logic [3:0] REG_SLIP     = 4'd14;

  localparam int SENT_WORDS = 32768;
  localparam int SEGMENTS   = 1024;
  localparam int TRAIN_LIMIT = 2000;

  // Set-up from the runner
  reg [8*256-1:0] parameter_file;
  reg [8*64-1:0]  case_argument;
  string case_kind, case_name;
  real    tx_clock_start_ps = 100.0;
  real    rx_clock_start_ps = 127.0;
  real    tx_reset_ps = 566.318;
  real    rx_reset_ps = 584.319;
  real    tx_logic_reset_ps = 2000.0;
  real    rx_logic_reset_ps = 2000.0;
  real    skew_ps = 0.0;
  integer latency_ui = 0;
  integer divider_phase = 0;
  integer limit = 0;

  // Bench controls
  logic        tck = 0, fck = 0;
  logic        rstb_tx = 1, rstb_rx = 1, rst_n_tx = 1, rst_n_rx = 1;
  real         data_delay_ps = 0.0;
  real         drift_ps = 0.0;
  logic        sync_random = 0, ack_cut = 0;
  logic [15:0] payload_in = 16'h0000;
  logic        payload_ready, payload_valid;
  logic [15:0] payload_out;
  logic [3:0]  reg_addr = 4'd0;
  logic        reg_write = 0;
  logic [15:0] reg_wdata = 16'h0000;
  logic [15:0] reg_rdata;
  bit          configured = 0;

  lane_system system (
    .tck(tck), .fck(fck), .rstb_tx(rstb_tx), .rstb_rx(rstb_rx), .rst_n_tx(rst_n_tx), .rst_n_rx(rst_n_rx),
    .data_delay_ps(data_delay_ps), .drift_ps(drift_ps), .sync_random(sync_random), .ack_cut(ack_cut),
    .payload_in(payload_in), .payload_ready(payload_ready), .payload_out(payload_out),
    .payload_valid(payload_valid), .reg_addr(reg_addr), .reg_write(reg_write), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata));

  // Verdict

  integer violations = 0;
  string  first_reason = "";

  task automatic violation(input string what);
    violations = violations + 1;
    if (violations <= 20)
      $display("logic_tb: assertion failed: %0s", what);
    if (first_reason == "")
      first_reason = what;
  endtask

  task automatic require(input bit ok, input string what);
    assert (ok) else violation(what);
  endtask

  task automatic finish_case();
    $display("logic_tb: case %0s: %0d assertion violations", case_name, violations);
    if (violations == 0)
      $display("logic_tb: case %0s passed", case_name);
    else
      $display("logic_tb: case %0s FAILED: %0s", case_name, first_reason);
    $finish;
  endtask

  // Bench clocks, rising source crossings at start + k * period
  initial begin
    wait (configured);
    #(tx_clock_start_ps - $realtime);
    forever begin tck = 1; #(clock_period_ps / 2); tck = 0; #(clock_period_ps / 2); end
  end

  initial begin
    wait (configured);
    #(rx_clock_start_ps + skew_ps - $realtime);
    forever begin fck = 1; #(clock_period_ps / 2); fck = 0; #(clock_period_ps / 2); end
  end

  // Stop a run at its limit in bench word periods
  initial begin
    wait (configured);
    #(limit * 16.0 * ui_ps);
    violation($sformatf("word-clock limit of %0d reached in state %0d", limit, system.state));
    finish_case();
  end

  // Count RX word clocks from the RX die's last reset release
  integer rx_words = 0;
  always @(posedge system.word_clk_rx) if (rst_n_rx) rx_words = rx_words + 1;

  // Delay code: at most one step a word clock (R3-6). The code's return to zero when the RX die
  // is reset is not a step: the bench holds the divider in reset through it (rstb_rx with rst_n_rx).
  integer last_delay = -1;
  integer delay_steps = 0;
  always @(posedge system.word_clk_rx) begin
    if (system.rx_control.reset_n !== 1'b1) begin
      last_delay = -1;
    end else begin
      if (last_delay >= 0) begin
        assert (int'(system.delay) - last_delay <= 1 && last_delay - int'(system.delay) <= 1)
        else violation($sformatf("delay code moved from %0d to %0d in one word clock (R3-6)",
                                 last_delay, system.delay));
        if (int'(system.delay) != last_delay)
          delay_steps = delay_steps + 1;
      end
      last_delay = int'(system.delay);
    end
  end

  // Search: a kept run touches neither end of the delay table. Index 0 is code 0 and
  // index 31 is code 62, the last even code, where a run still open is dropped.
  integer kept_start = -1;
  integer kept_length = 0;
  always @(posedge system.word_clk_rx) begin
    if (system.rx_control.reset_n === 1'b1 && system.rx_control.best_length != 0 &&
        (int'(system.rx_control.best_start) != kept_start || int'(system.rx_control.best_length) != kept_length)) begin
      kept_start = int'(system.rx_control.best_start);
      kept_length = int'(system.rx_control.best_length);
      assert (kept_start > 0 && kept_start + kept_length - 1 < 31)
      else violation($sformatf("the search kept a run of %0d even codes from index %0d, touching an end of the table",
                               kept_length, kept_start));
    end
  end

  // Follow the sequencer
  logic [3:0] last_state = STATE_RESET;
  integer state_entries [0:15];
  integer bursts = 0;
  integer burst_end [0:63];
  bit     check_passed = 0;
  initial for (int index = 0; index < 16; index++) state_entries[index] = 0;

  always @(posedge system.word_clk_rx) begin
    if (system.state != last_state) begin
      state_entries[system.state] = state_entries[system.state] + 1;
      if (last_state == STATE_CHECK && system.state == STATE_DONE)
        check_passed = 1;
      if (last_state == STATE_RECENTRE && system.state == STATE_DONE) begin
        if (bursts < 64)
          burst_end[bursts] = rx_words;
        bursts = bursts + 1;
      end
      if (last_state != STATE_RECENTRE && system.state != STATE_RECENTRE || system.state == STATE_ERROR)
        $display("logic_tb: word clock %0d: state %0d, cause %0d, delay %0d", rx_words, system.state,
                 system.cause, system.delay);
      last_state = system.state;
    end
  end

  // Record the search's probes by code
  bit probed [0:63];
  bit probe_clean [0:63];
  initial for (int code = 0; code < 64; code++) begin probed[code] = 0; probe_clean[code] = 0; end

  always @(posedge system.word_clk_rx)
    if (system.state == STATE_SEARCH && system.rx_control.step == 4'd2 && system.rx_control.probe_done) begin
      probed[system.delay] = 1;
      probe_clean[system.delay] = system.rx_control.probe_clean;
    end

  function automatic string search_map();
    string map;
    map = "";
    for (int code = 0; code < 64; code += 2)
      map = {map, !probed[code] ? "?" : probe_clean[code] ? "+" : "."};
    return map;
  endfunction

  // Payload source: a counter, or all-zero words
  bit          zero_payload = 0;
  logic [15:0] sent_word [0:SENT_WORDS-1];
  bit          sent_zero [0:SENT_WORDS-1];
  integer      sent_count = 0;
  integer      segment_start [0:SEGMENTS-1];
  integer      segments = 0;
  logic [15:0] counter = 16'h0000;

  // Record each word the TX takes, and where each keystream starts
  always @(posedge system.word_clk_tx) begin
    if (system.tx_control.payload_ready) begin
      if (system.tx_control.first) begin
        if (segments < SEGMENTS)
          segment_start[segments] = sent_count;
        segments = segments + 1;
      end
      if (sent_count < SENT_WORDS) begin
        sent_word[sent_count] = payload_in;
        sent_zero[sent_count] = zero_payload;
      end
      sent_count = sent_count + 1;
      counter = counter + 16'd1;
    end
    payload_in <= zero_payload ? 16'h0000 : counter;
  end

  // Compare the RX's payload with the words sent, word by word. A word slot is every word
  // clock of DONE that the descrambler advances, and its word shows one clock later. Each
  // keystream start is paired with the TX's latest one. A slot that is not valid is a word that
  // matched the alignment word and is skipped.
  bit     slot_pending = 0;
  integer slot_index = 0;
  bit     armed = 0;
  integer rx_position = 0;
  integer compared_counter = 0, compared_zero = 0, mismatches = 0, skipped = 0, seeds = 0;

  always @(posedge system.word_clk_rx) begin
    if (system.rx_control.reset_n !== 1'b1) begin
      slot_pending = 0;
      armed = 0;
    end else begin
      if (slot_pending) begin
        if (payload_valid && armed) begin
          if (slot_index >= sent_count || slot_index >= SENT_WORDS) begin
            violation($sformatf("payload word %0d arrived before it was sent", slot_index));
          end else begin
            assert (payload_out === sent_word[slot_index])
            else begin
              mismatches = mismatches + 1;
              violation($sformatf("payload word %0d is %04h, sent %04h", slot_index, payload_out,
                                  sent_word[slot_index]));
            end
            if (sent_zero[slot_index])
              compared_zero = compared_zero + 1;
            else
              compared_counter = compared_counter + 1;
          end
        end else if (!payload_valid) begin
          skipped = skipped + 1;
        end
      end else begin
        assert (!payload_valid) else violation("payload valid outside a descrambled word slot");
      end

      slot_pending = 0;
      if (system.state == STATE_DONE && !system.rx_control.run_locked && !system.rx_control.line_quiet
          && (system.rx_control.seed_now || system.rx_control.seeded)) begin
        if (system.rx_control.seed_now) begin
          seeds = seeds + 1;
          armed = segments > 0 && segments <= SEGMENTS;
          assert (segments > 0) else violation("the RX started a keystream before the TX sent payload");
          if (armed)
            rx_position = segment_start[segments - 1];
        end else begin
          rx_position = rx_position + 1;
        end
        slot_pending = 1;
        slot_index = rx_position;
      end
    end
  end

  // Longest run of one level on the line while the TX sends payload
  real    last_change_ps = 0.0;
  real    last_level = 0.0;
  bit     payload_at_change = 0;
  integer longest_run = 0;
  always @(system.tx_level) begin
    integer run;
    real    moment;
    if (system.tx_control.payload_ready) begin
      moment = $realtime;
      if (payload_at_change && last_level != 0.0) begin
        run = $rtoi((moment - last_change_ps) / ui_ps + 0.5);
        if (run > longest_run)
          longest_run = run;
      end
      last_change_ps = moment;
      last_level = system.tx_level;
    end
    payload_at_change = system.tx_control.payload_ready;
  end

  // Register access on the RX die, between word clock edges
  task automatic write_register(input logic [3:0] address, input logic [15:0] value);
    @(negedge system.word_clk_rx);
    reg_addr  = address;
    reg_wdata = value;
    reg_write = 1;
    @(negedge system.word_clk_rx);
    reg_write = 0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] value);
    @(negedge system.word_clk_rx);
    reg_addr = address;
    #1 value = reg_rdata;
  endtask

  // Resets

  // Release resets at absolute times, in time order; a negative time leaves that reset alone
  task automatic release_resets(input real tx_analog, input real rx_analog, input real tx_logic,
                                input real rx_logic);
    real moments [0:3];
    bit  released [0:3];
    integer next;
    moments[0] = tx_analog;
    moments[1] = rx_analog;
    moments[2] = tx_logic;
    moments[3] = rx_logic;
    for (int index = 0; index < 4; index++) released[index] = moments[index] < 0.0;
    forever begin
      next = -1;
      for (int index = 0; index < 4; index++)
        if (!released[index] && (next < 0 || moments[index] < moments[next]))
          next = index;
      if (next < 0)
        break;
      if (moments[next] > $realtime)
        #(moments[next] - $realtime);
      released[next] = 1;
      case (next)
        0: rstb_tx = 1;
        1: rstb_rx = 1;
        2: rst_n_tx = 1;
        default: begin
          rst_n_rx = 1;
          rx_words = 0;
        end
      endcase
    end
  endtask

  // The RX divider's reset moves with the forwarded clock's shift, so that it stays between the
  // divider's clock edges
  task automatic power_up();
    release_resets(tx_reset_ps, rx_reset_ps + skew_ps + divider_phase * clock_period_ps,
                   tx_logic_reset_ps, rx_logic_reset_ps);
  endtask

  // The next time at the same place between clock edges as the cold release, a whole number
  // of clock periods after now plus the given periods
  function automatic real on_grid(input real cold_release, input integer periods);
    integer whole;
    whole = $rtoi(($realtime - cold_release) / clock_period_ps) + 1 + periods;
    return cold_release + whole * clock_period_ps;
  endfunction

  // Reset one die in DONE and release it at another word-clock phase: the divider's reset
  // first, its logic's a few clock periods later
  task automatic reset_die(input bit transmitter, input integer hold_words, input integer periods);
    real analog_release, logic_release;
    if (transmitter) begin
      armed = 0;
      rstb_tx = 0;
      rst_n_tx = 0;
    end else begin
      rst_n_rx = 0;
      rstb_rx = 0;
    end
    #(hold_words * 16.0 * ui_ps);
    if (transmitter) begin
      analog_release = on_grid(tx_reset_ps, 0);
      logic_release = on_grid(tx_logic_reset_ps, 12 + periods);
      release_resets(analog_release, -1.0, logic_release, -1.0);
    end else begin
      analog_release = on_grid(rx_reset_ps, 0);
      logic_release = on_grid(rx_logic_reset_ps, 12 + periods);
      release_resets(-1.0, analog_release, -1.0, logic_release);
    end
  endtask

  // Training and payload

  // Wait for DONE or ERROR, at most the given word clocks from the RX die's release
  task automatic train(input integer most, output integer taken);
    while (!system.done && !system.error && rx_words < most)
      @(posedge system.word_clk_rx);
    taken = rx_words;
    $display("logic_tb: %0s after %0d word clocks: state %0d, cause %0d, trims %0d/%0d, delay %0d, slip %0d",
             system.done ? "DONE" : "stopped", taken, system.state, system.cause, system.trim_a,
             system.trim_b, system.delay, system.slip);
  endtask

  task automatic expect_done(input integer most);
    integer taken;
    train(most, taken);
    require(system.done && taken <= most,
            $sformatf("not DONE within %0d word clocks: state %0d, cause %0d after %0d", most, system.state,
                      system.cause, taken));
  endtask

  // Send payload of one kind until the given number of those words has been compared
  function automatic integer compared(input bit zeros);
    return zeros ? compared_zero : compared_counter;
  endfunction

  task automatic expect_payload(input integer words, input bit zeros);
    integer start, waited, earlier;
    string kind;
    kind = zeros ? "all-zero" : "counter";
    zero_payload = zeros;
    start = compared(zeros);
    earlier = mismatches;
    waited = 0;
    while (compared(zeros) - start < words && waited < 2 * words + 400) begin
      @(posedge system.word_clk_rx);
      waited = waited + 1;
    end
    require(compared(zeros) - start >= words,
            $sformatf("only %0d of %0d %0s payload words compared", compared(zeros) - start, words, kind));
    $display("logic_tb: %0d %0s payload words compared, %0d mismatches", compared(zeros) - start, kind,
             mismatches - earlier);
  endtask

  // Runs of one level must stay well inside the coupling's memory. The bound is the run over
  // which rx_afe's high pass (afe_highpass_ps) decays by a factor of ten, the held level at ss
  // (about 77 mV, R2-5) over the 8 mV residual offset. At ss (81 UI) that is 186 UI.
  task automatic check_runs();
    real bound;
    bound = afe_highpass_ps / ui_ps * $ln(10.0);
    $display("logic_tb: longest run of one level in payload %0d UI, bound %0.1f UI (afe_highpass_ps %0.1f)",
             longest_run, bound, afe_highpass_ps);
    if (sent_count > 0)
      require(longest_run > 0 && longest_run < bound,
              $sformatf("longest run of one level %0d UI against a bound of %0.1f UI", longest_run, bound));
  endtask

  task automatic expect_error(input integer most, input logic [3:0] cause, input string cause_name);
    integer taken;
    logic [15:0] status;
    train(most, taken);
    require(system.error && system.cause == cause,
            $sformatf("expected ERROR with the %0s cause, got state %0d cause %0d", cause_name, system.state,
                      system.cause));
    repeat (32) @(posedge system.word_clk_rx);
    read_register(REG_STATUS, status);
    require(status[9] && !status[8] && status[7:4] == cause && status[3:0] == STATE_ERROR,
            $sformatf("status register reads %04h in ERROR", status));
    require(!system.cal, "cal still asserted in ERROR");
    $display("logic_tb: ERROR with cause %0d (%0s) after %0d word clocks, held 32 more, status %04h",
             system.cause, cause_name, taken, status);
  endtask

  // Eye placement from the model's latencies: the data's crossing at the slicer input against
  // the sampling instant of a delay code, with the input stage's step taken at half its peak

  function automatic real step_half_ps();
    real peak;
    peak = 0.0;
    for (int n = 0; n < system.rx.afe.span; n++)
      if (system.rx.afe.step[n] > peak) peak = system.rx.afe.step[n];
    for (int n = 0; n < system.rx.afe.span; n++)
      if (system.rx.afe.step[n] >= peak / 2.0) return n;
    return 0.0;
  endfunction

  function automatic real skew_for_centre(input real code);
    real centre, sample, skew;
    centre = tx_clock_start_ps + tx_clk_rcv_ps + ser_mux2_ps + tx_drv_ps - 0.6931 * tx_drv_edge_ps
             + step_half_ps() + ui_ps / 2.0 + data_delay_ps;
    sample = rx_clock_start_ps + rx_clk_rcv_ps + delay_at(code) + slicer_aperture_ps;
    skew = centre - sample;
    skew = skew - ui_ps * $floor(skew / ui_ps + 0.5);
    return skew;
  endfunction

  // Cases

  task automatic case_cold();
    expect_done(TRAIN_LIMIT);
    $display("logic_tb: search over the even codes, clean as +: %0s", search_map());
    require(check_passed, "DONE without a passed CHECK");
    expect_payload(200, 0);
  endtask

  task automatic case_calibration(input real added_mv, input bit succeeds);
    $display("logic_tb: %0.2f mV added to both slicers' offsets (trim span %0.2f to %0.2f mV)", added_mv,
             trim_at(0.0), trim_at(63.0));
    if (succeeds) begin
      expect_done(TRAIN_LIMIT);
      require(system.trim_a != 0 && system.trim_a != 63 && system.trim_b != 0 && system.trim_b != 63,
              $sformatf("trims %0d/%0d at a rail", system.trim_a, system.trim_b));
      expect_payload(100, 0);
    end else begin
      expect_error(TRAIN_LIMIT, CAUSE_CAL, "calibration");
      $display("logic_tb: calibration trims %0d/%0d", system.rx_control.cal_a, system.rx_control.cal_b);
      if (system.error && system.cause == CAUSE_CAL)
        $display("logic_tb: calibration error caught");
    end
  endtask

  task automatic case_ends(input integer end_code);
    expect_done(TRAIN_LIMIT);
    $display("logic_tb: search over the even codes, clean as +: %0s", search_map());
    require(probed[end_code - end_code % 2] && probe_clean[end_code - end_code % 2],
            $sformatf("the eye does not reach code %0d", end_code - end_code % 2));
    require(check_passed, "DONE without a passed CHECK");
    require(system.delay > 2 && system.delay < 61,
            $sformatf("trained delay code %0d within two codes of an end", system.delay));
    $display("logic_tb: eye centred at code %0d by the skew, trained at code %0d", end_code, system.delay);
    expect_payload(100, 0);
  endtask

  task automatic case_latency();
    logic [15:0] slip_register;
    expect_done(TRAIN_LIMIT);
    require(check_passed, "DONE without a passed CHECK");
    read_register(REG_SLIP, slip_register);
    $display("logic_tb: extra data delay %0d UI, divider phase %0d: slip %0d, trained delay %0d", latency_ui,
             divider_phase, slip_register[3:0], slip_register[13:8]);
    expect_payload(64, 0);
    expect_payload(64, 1);
  endtask

  task automatic case_resets_tx_late();
    logic [15:0] slip_before;
    sync_random = 1;
    release_resets(tx_reset_ps + 1.0e6 + 3 * clock_period_ps, rx_reset_ps,
                   tx_logic_reset_ps + 1.0e6 + 7 * clock_period_ps, rx_logic_reset_ps);
    $display("logic_tb: TX die released 1000 word periods and 7 clock periods after the RX die");
    expect_done(TRAIN_LIMIT + 1000);
    expect_payload(100, 0);

    slip_before = system.slip;
    reset_die(1, 40, 5);
    $display("logic_tb: TX die reset alone for 40 word periods");
    expect_payload(150, 0);
    require(state_entries[STATE_ERROR] == 0 && system.done, "the RX left DONE after the TX die's reset");
    $display("logic_tb: slip %0d before the TX die's reset, %0d after it", slip_before, system.slip);
  endtask

  task automatic case_resets_tx_first();
    integer entries;
    sync_random = 1;
    release_resets(tx_reset_ps, rx_reset_ps + 0.5e6 + 5 * clock_period_ps, tx_logic_reset_ps,
                   rx_logic_reset_ps + 0.5e6 + 9 * clock_period_ps);
    $display("logic_tb: RX die released 500 word periods and 9 clock periods after the TX die");
    expect_done(TRAIN_LIMIT);
    expect_payload(100, 0);

    entries = state_entries[STATE_DONE];
    reset_die(0, 40, 3);
    $display("logic_tb: RX die reset alone for 40 word periods");
    wait (system.rx_control.reset_n);
    expect_done(TRAIN_LIMIT);
    require(state_entries[STATE_DONE] > entries, "the RX did not train again after its reset");
    expect_payload(150, 0);
  endtask

  task automatic case_no_ack();
    ack_cut = 1;
    power_up();
    expect_error(TRAIN_LIMIT, CAUSE_WAKE_ACK, "wake");
    require(state_entries[STATE_CAL] == 0, "calibration started without an acknowledge");
  endtask

  task automatic case_zeros();
    integer waited;
    expect_done(TRAIN_LIMIT);
    expect_payload(100, 1);
    write_register(REG_INTERVAL, 16'd150);
    waited = 0;
    while (bursts == 0 && waited < 1000) begin
      @(posedge system.word_clk_rx);
      waited = waited + 1;
    end
    require(bursts > 0, "no re-centring burst within 1000 word clocks");
    write_register(REG_INTERVAL, 16'd0);
    $display("logic_tb: re-centring burst done, delay %0d", system.delay);
    expect_payload(200, 1);
  endtask

  // Drift of the RX clock path after DONE, followed by re-centring. The drift rises by a fixed
  // step every word period up to its full value, then holds.
  task automatic case_drift(input real full_ps, input real slew_ps, input integer interval);
    integer trained, start, ramp, first_burst;
    real cycle;
    expect_done(TRAIN_LIMIT);
    trained = system.delay;
    expect_payload(64, 0);
    write_register(REG_INTERVAL, interval[15:0]);
    ramp = $rtoi(full_ps / slew_ps + 0.5);
    $display("logic_tb: drift of %0.1f ps at %0.4f ps a word clock over %0d word clocks", full_ps, slew_ps, ramp);
    $display("logic_tb: re-centring interval %0d word clocks, %0.2f ps of drift an interval", interval,
             slew_ps * interval);
    start = compared_counter;
    first_burst = bursts;
    for (int step = 1; step <= ramp; step++) begin
      #(16.0 * ui_ps);
      drift_ps = full_ps * step / ramp;
      if (step % 250 == 0)
        $display("logic_tb: drift %0.2f ps, delay %0d, %0d bursts, %0d words compared", drift_ps, system.delay,
                 bursts, compared_counter - start);
    end
    cycle = 1.0 * ramp;
    if (bursts - first_burst >= 2 && bursts <= 64)
      cycle = 1.0 * (burst_end[bursts - 1] - burst_end[first_burst]) / (bursts - 1 - first_burst);
    $display("logic_tb: %0d bursts during the ramp, one every %0.0f word clocks, %0.2f ps of drift between bursts",
             bursts - first_burst, cycle, slew_ps * cycle);
    require(slew_ps * interval <= 4.0 && slew_ps * cycle <= 4.0,
            $sformatf("%0.2f ps of drift between bursts", slew_ps * cycle));
    repeat (4 * interval) @(posedge system.word_clk_rx);
    $display("logic_tb: drift held at %0.2f ps: delay %0d (trained %0d), run %0d..%0d, %0d bursts", drift_ps,
             system.delay, trained, system.rx_control.low, system.rx_control.high, bursts);
    require(state_entries[STATE_ERROR] == 0, $sformatf("ERROR with cause %0d during the drift", system.cause));
    require(bursts >= ramp / (interval + 200), $sformatf("only %0d re-centring bursts", bursts));
    require(compared_counter - start >= ramp / 2, $sformatf("only %0d payload words compared during the drift",
                                                            compared_counter - start));
    expect_payload(100, 0);
  endtask

  // Run one case

  initial begin
    if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "logic_tb: give +params=FILE");
    if (!$value$plusargs("case=%s", case_argument)) $fatal(1, "logic_tb: give +case=NAME");
    case_kind = case_argument;
    void'($value$plusargs("tx_clock_start_ps=%f", tx_clock_start_ps));
    void'($value$plusargs("rx_clock_start_ps=%f", rx_clock_start_ps));
    void'($value$plusargs("tx_reset_ps=%f", tx_reset_ps));
    void'($value$plusargs("rx_reset_ps=%f", rx_reset_ps));
    void'($value$plusargs("tx_logic_reset_ps=%f", tx_logic_reset_ps));
    void'($value$plusargs("rx_logic_reset_ps=%f", rx_logic_reset_ps));
    void'($value$plusargs("latency_ui=%d", latency_ui));
    void'($value$plusargs("divider_phase=%d", divider_phase));
    load(parameter_file);
    case_name = case_kind;

    // Case set-up before time runs. Icarus cannot select on a string in a case statement.
    if (case_kind == "cal_high")
      for (int side = 0; side < 2; side++) slicer_offset_mv[side] += trim_at(63.0) + 15.0;
    else if (case_kind == "cal_low")
      for (int side = 0; side < 2; side++) slicer_offset_mv[side] += trim_at(0.0) - 15.0;
    else if (case_kind == "cal_inside")
      for (int side = 0; side < 2; side++) slicer_offset_mv[side] += trim_at(63.0) - 5.0;
    else if (case_kind == "latency") begin
      data_delay_ps = latency_ui * ui_ps;
      case_name = $sformatf("latency_ui%02d_phase%0d", latency_ui, divider_phase);
    end
    wait (system.rx_ready);
    if (case_kind == "ends_low")
      skew_ps = skew_for_centre(0.0);
    else if (case_kind == "ends_high")
      skew_ps = skew_for_centre(63.0);
    if (!$value$plusargs("limit=%d", limit)) begin
      if (case_kind == "resets_tx_late" || case_kind == "resets_tx_first" || case_kind == "drift")
        limit = 8000;
      else
        limit = 4000;
    end
    // Assert every reset with an edge before the clocks start. A reset held low from time zero
    // reaches no flop of a die whose divider is held too, and its unknown sideband outputs
    // would then stall the other die.
    #1;
    rstb_tx = 0;
    rstb_rx = 0;
    rst_n_tx = 0;
    rst_n_rx = 0;

    $display("logic_tb: case %0s, word-clock limit %0d, predicted eye centre at skew 0 near delay %0.1f ps",
             case_name, limit, delay_at(0.0) + skew_for_centre(0.0));
    if (skew_ps != 0.0)
      $display("logic_tb: forwarded clock shifted by %0.2f ps", skew_ps);
    configured = 1;

    if (case_kind == "cold") begin
      power_up();
      case_cold();
    end else if (case_kind == "cal_high") begin
      power_up();
      case_calibration(trim_at(63.0) + 15.0, 0);
    end else if (case_kind == "cal_low") begin
      power_up();
      case_calibration(trim_at(0.0) - 15.0, 0);
    end else if (case_kind == "cal_inside") begin
      power_up();
      case_calibration(trim_at(63.0) - 5.0, 1);
    end else if (case_kind == "ends_low") begin
      power_up();
      case_ends(0);
    end else if (case_kind == "ends_high") begin
      power_up();
      case_ends(63);
    end else if (case_kind == "latency") begin
      power_up();
      case_latency();
    end else if (case_kind == "resets_tx_late") begin
      case_resets_tx_late();
    end else if (case_kind == "resets_tx_first") begin
      case_resets_tx_first();
    end else if (case_kind == "no_ack") begin
      case_no_ack();
    end else if (case_kind == "zeros") begin
      power_up();
      case_zeros();
    end else if (case_kind == "drift") begin
      power_up();
      case_drift(25.0, 0.01, 160);
    end else begin
      $fatal(1, "logic_tb: no case %0s", case_kind);
    end
    check_runs();
    $display("logic_tb: %0d payload words compared (%0d counter, %0d all-zero), %0d skipped", compared_counter +
             compared_zero, compared_counter, compared_zero, skipped);
    $display("logic_tb: %0d keystream starts, %0d delay steps", seeds, delay_steps);
    finish_case();
  end

endmodule

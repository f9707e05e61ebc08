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
  localparam logic [3:0] CAUSE_SEARCH   = 4'd4;
  localparam logic [3:0] CAUSE_DUTY     = 4'd13;

  localparam logic [4:0] REG_CONTROL  = 5'd0;
  localparam logic [4:0] REG_STATUS   = 5'd1;
  localparam logic [4:0] REG_ACK      = 5'd8;
  localparam logic [4:0] REG_INTERVAL = 5'd10;
  localparam logic [4:0] REG_WORDS    = 5'd11;
  localparam logic [4:0] REG_SLIP     = 5'd14;
  localparam logic [4:0] REG_DUTY     = 5'd16;

  localparam int TAKEN_WORDS = 65536;
  localparam int TRAIN_LIMIT = 1200;
  localparam int MOST_BURSTS = 512;

  // Payload sources: a count of the words taken, all-zero words, words whose line word
  // (after scrambling) is a given word, and a given payload word
  localparam int KIND_COUNTER = 0;
  localparam int KIND_ZERO    = 1;
  localparam int KIND_LINE    = 2;
  localparam int KIND_INPUT   = 3;

  // Set-up from the runner
  reg [8*256-1:0] parameter_file;
  reg [8*64-1:0]  case_argument;
  reg [8*64-1:0]  name_argument;
  string case_kind, case_name;
  real    tx_clock_start_ps = 100.0;
  real    tx_reset_ps = 566.318;
  real    rx_reset_ps = 584.319;
  real    tx_logic_reset_ps = 2000.0;
  real    rx_logic_reset_ps = 2000.0;
  integer latency_ui = 0;
  integer divider_phase = 0;
  integer limit = 0;
  integer burst_first = 0;
  integer burst_count = 0;
  integer burst_step = 1;
  integer burst_low = 0;
  real    drift_full_ps = 48.0;
  real    drift_slew_ps = 0.009;
  real    duty_pct = 0.0;
  real    duty_step_ps = 1.0;
  real    end_skew_ps = 0.0;
  integer hold_words = 40;

  // Bench controls
  logic        tck = 0;
  logic        rstb_tx = 1, rstb_rx = 1, rst_n_tx = 1, rst_n_rx = 1;
  real         data_delay_ps = 0.0;
  real         drift_ps = 0.0;
  logic        sync_random = 0, ack_cut = 0;
  logic [15:0] payload_in = 16'h0000;
  logic        tx_ready, payload_valid;
  logic [15:0] payload_out;
  logic [4:0]  reg_addr = 5'd0;
  logic        reg_write = 0;
  logic [15:0] reg_wdata = 16'h0000;
  logic [15:0] reg_rdata;
  bit          configured = 0;

  lane_system system (
    .tck(tck), .rstb_tx(rstb_tx), .rstb_rx(rstb_rx), .rst_n_tx(rst_n_tx), .rst_n_rx(rst_n_rx),
    .data_delay_ps(data_delay_ps), .drift_ps(drift_ps), .sync_random(sync_random), .ack_cut(ack_cut),
    .payload_in(payload_in), .tx_ready(tx_ready), .payload_out(payload_out),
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

  // Bench clock, rising source crossings at start + k * period
  initial begin
    wait (configured);
    #(tx_clock_start_ps - $realtime);
    forever begin tck = 1; #(clock_period_ps / 2); tck = 0; #(clock_period_ps / 2); end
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

  // Search: a kept run touches neither end of the delay table, so it lies within codes 2 to
  // 60 of the even codes, and each slicer's own run holds it and touches neither end either.
  // The search hands the runs to the duty step as it keeps them.
  integer kept_runs = 0;
  always @(posedge system.word_clk_rx) begin
    if (system.rx_control.reset_n === 1'b1 && system.rx_control.duty_start) begin
      kept_runs = kept_runs + 1;
      assert (system.rx_control.low >= 2 && system.rx_control.high <= 60 && system.rx_control.low <= system.rx_control.high)
      else violation($sformatf("the search kept a run of codes %0d to %0d, touching an end of the table",
                               system.rx_control.low, system.rx_control.high));
      assert (system.rx_control.low_a >= 2 && system.rx_control.high_a <= 60 &&
              system.rx_control.low_b >= 2 && system.rx_control.high_b <= 60 &&
              system.rx_control.low_a <= system.rx_control.low && system.rx_control.high_a >= system.rx_control.high &&
              system.rx_control.low_b <= system.rx_control.low && system.rx_control.high_b >= system.rx_control.high)
      else violation($sformatf("slicer runs %0d to %0d (A) and %0d to %0d (B) around the kept run %0d to %0d",
                               system.rx_control.low_a, system.rx_control.high_a, system.rx_control.low_b,
                               system.rx_control.high_b, system.rx_control.low, system.rx_control.high));
    end
  end

  // Follow the sequencer, and in the drift case the sampling instant after each burst
  bit     tracking = 0;
  real    burst_error = 0.0;
  real    worst_error = 0.0;
  logic [3:0] last_state = STATE_RESET;
  integer state_entries [0:15];
  integer bursts = 0;
  integer burst_end [0:MOST_BURSTS-1];
  bit     check_passed = 0;
  initial for (int index = 0; index < 16; index++) state_entries[index] = 0;

  always @(posedge system.word_clk_rx) begin
    if (system.state != last_state) begin
      state_entries[system.state] = state_entries[system.state] + 1;
      if (last_state == STATE_CHECK && system.state == STATE_DONE)
        check_passed = 1;
      if (last_state == STATE_RECENTRE && system.state == STATE_DONE) begin
        if (bursts < MOST_BURSTS)
          burst_end[bursts] = rx_words;
        bursts = bursts + 1;
        if (tracking) begin
          burst_error = centre_error_ps(system.delay);
          if (burst_error > worst_error || -burst_error > worst_error)
            worst_error = burst_error < 0.0 ? -burst_error : burst_error;
        end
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

  // Payload source and the record of every word that the TX takes. A counter word holds the
  // number of words taken before it, so that each delivered one names its own place.
  integer      kind = KIND_COUNTER;
  logic [15:0] target_word = 16'h0000;
  integer      taken = 0;
  logic [15:0] taken_word [0:TAKEN_WORDS-1];
  bit          taken_first [0:TAKEN_WORDS-1];
  bit          session_opening = 0;
  bit          just_taken = 0;
  integer      just_kind = KIND_COUNTER;
  integer      tx_sessions = 0;
  integer      line_matches = 0;

  // TX behaviour around a request made in a payload session (R4-1): tx_ready stays high to
  // the block's last payload word, END goes out at the next header slot, and no word is
  // taken from END to the next SOP. The slot is the TX's when it takes the request.
  integer request_slots [0:MOST_BURSTS-1];
  integer requests = 0;
  integer request_taken = 0;
  integer request_expect = 0;
  bit     request_open = 0;
  bit     ended = 0;

  always @(posedge system.word_clk_tx) begin
    just_taken = 0;
    if (system.tx_control.reset_n !== 1'b1) begin
      request_open = 0;
      ended = 0;
    end else begin
      if (system.tx_control.framer.phase == system.tx_control.framer.PHASE_SOP) begin
        session_opening = 1;
        ended = 0;
        tx_sessions = tx_sessions + 1;
      end
      if (ended)
        require(!system.tx_control.tx_ready, "the TX took a word between END and SOP");
      if (system.tx_control.tx_ready) begin
        if (taken < TAKEN_WORDS) begin
          taken_word[taken] = payload_in;
          taken_first[taken] = session_opening;
        end
        session_opening = 0;
        just_taken = 1;
        just_kind = kind;
        taken = taken + 1;
      end
      if (!system.tx_control.waiting && system.tx_control.startup == 2'd3 &&
          (system.tx_control.standing || system.tx_control.request_toggle != system.tx_control.served) &&
          system.tx_control.framer.phase == system.tx_control.framer.PHASE_BLOCK) begin
        if (requests < MOST_BURSTS)
          request_slots[requests] = system.tx_control.framer.slot;
        requests = requests + 1;
        request_open = 1;
        request_taken = taken;
        request_expect = system.tx_control.framer.slot == 0 ? 255 : 255 - system.tx_control.framer.slot;
        $display("logic_tb: request taken by the TX at slot %0d of a block", system.tx_control.framer.slot);
      end
      if (system.tx_control.framer.ending) begin
        if (request_open)
          require(taken - request_taken == request_expect,
                  $sformatf("%0d words taken after the request, %0d expected", taken - request_taken, request_expect));
        request_open = 0;
        ended = 1;
      end
    end
  end

  // Set the next payload word once the edge has moved the TX keystream on, and check that
  // a word meant to appear on the line did
  always @(posedge system.word_clk_tx) begin
    #1;
    if (just_taken && just_kind == KIND_LINE) begin
      if (system.tx_control.word === target_word)
        line_matches = line_matches + 1;
      else
        violation($sformatf("line word %04h where %04h was meant", system.tx_control.word, target_word));
    end
    case (kind)
      KIND_ZERO:  payload_in = 16'h0000;
      KIND_LINE:  payload_in = target_word ^ system.tx_control.framer.keystream;
      KIND_INPUT: payload_in = target_word;
      default:    payload_in = 16'(taken);
    endcase
  end

  // Compare every delivered word with the words taken, one for one and in order. Words may
  // be skipped only once after each loss of framing or reset of the RX die, and delivery must
  // then resume at the first word of a later payload session.
  integer delivered = 0, position = 0, dropped = 0, jumps = 0, wrong = 0, rx_losses = 0, rx_starts = 0;
  integer jump_from = -1;
  bit     allow_jump = 0;

  task automatic check_word(input logic [15:0] value);
    integer found;
    if (position < taken && position < TAKEN_WORDS && value === taken_word[position]) begin
      position = position + 1;
      delivered = delivered + 1;
    end else begin
      found = -1;
      if (allow_jump)
        for (int index = position + 1; index < taken && index < TAKEN_WORDS && found < 0; index++)
          if (taken_first[index] && taken_word[index] === value)
            found = index;
      if (found >= 0) begin
        $display("logic_tb: delivery resumed at word %0d after a loss, %0d words taken and never delivered",
                 found, found - position);
        dropped = dropped + found - position;
        jump_from = position;
        position = found + 1;
        delivered = delivered + 1;
        jumps = jumps + 1;
        allow_jump = 0;
      end else begin
        wrong = wrong + 1;
        if (position >= taken)
          violation($sformatf("word %04h delivered before the TX took word %0d", value, position));
        else
          violation($sformatf("word %04h delivered where word %0d (%04h) was next", value, position,
                              taken_word[position]));
      end
    end
  endtask

  always @(posedge system.word_clk_rx) begin
    if (system.rx_control.reset_n !== 1'b1) begin
      allow_jump = 1;
    end else begin
      if (system.rx_control.lost) begin
        rx_losses = rx_losses + 1;
        allow_jump = 1;
        $display("logic_tb: word clock %0d: loss of framing", rx_words);
      end
      if (system.rx_control.started)
        rx_starts = rx_starts + 1;
      if (payload_valid)
        check_word(payload_out);
    end
  end

  // Words taken but not yet delivered must stay within the pipeline's depth
  task automatic check_tail(input string when);
    require(taken - position <= 48, $sformatf("%0d words taken but not delivered %0s", taken - position, when));
  endtask

  // A case without a loss of framing delivers every word that the TX took
  task automatic check_nothing_lost();
    logic [15:0] control;
    read_register(REG_CONTROL, control);
    $display("logic_tb: %0d words taken, %0d delivered, %0d dropped, %0d wrong, losses of framing %0d (register %0d)",
             taken, delivered, dropped, wrong, rx_losses, control[7:0]);
    require(rx_losses == 0 && control[7:0] == 8'd0, $sformatf("%0d losses of framing", rx_losses));
    require(dropped == 0, $sformatf("%0d words dropped", dropped));
    check_tail("at the end");
  endtask

  // Corrupt the TX word register for one word clock, from just after the edge that loads
  // it to just before the next
  logic [15:0] sop_mask = 16'h0000;
  logic [15:0] header_mask = 16'h0000;
  logic [15:0] end_mask = 16'h0000;
  logic [15:0] lead_mask = 16'h0000;
  integer      lead_word = 1;
  integer      corrupted = 0;
  integer      header_taken = -1;

  always @(posedge system.word_clk_tx) begin
    logic [15:0] mask;
    string       what;
    mask = 16'h0000;
    if (system.tx_control.reset_n === 1'b1) begin
      if (system.tx_control.framer.phase == system.tx_control.framer.PHASE_SOP && sop_mask != 0) begin
        mask = sop_mask;
        sop_mask = 16'h0000;
        what = "SOP";
      end else if (system.tx_control.framer.ending && end_mask != 0) begin
        mask = end_mask;
        end_mask = 16'h0000;
        what = "END";
      end else if ((system.tx_control.framer.phase == system.tx_control.framer.PHASE_BLOCK) && system.tx_control.framer.header &&
                   !system.tx_control.framer.finish && header_mask != 0) begin
        mask = header_mask;
        header_mask = 16'h0000;
        what = "CONTINUE";
      end else if (system.tx_control.framer.phase == system.tx_control.framer.PHASE_LEAD &&
                   int'(system.tx_control.framer.lead) == 8 - lead_word && lead_mask != 0) begin
        mask = lead_mask;
        lead_mask = 16'h0000;
        what = $sformatf("lead word %0d", lead_word);
      end
    end
    if (mask != 16'h0000) begin
      #1;
      if (what == "CONTINUE")
        header_taken = taken;
      $display("logic_tb: %0s sent as %04h (%0d bits in error)", what, system.tx_control.word ^ mask, $countones(mask));
      force system.tx_control.word = system.tx_control.word ^ mask;
      corrupted = corrupted + 1;
      #(16.0 * ui_ps - 2.0);
      release system.tx_control.word;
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
    if (system.tx_control.tx_ready) begin
      moment = $realtime;
      if (payload_at_change && last_level != 0.0) begin
        run = $rtoi((moment - last_change_ps) / ui_ps + 0.5);
        if (run > longest_run)
          longest_run = run;
      end
      last_change_ps = moment;
      last_level = system.tx_level;
    end
    payload_at_change = system.tx_control.tx_ready;
  end

  // Register access on the RX die, between word clock edges, once the die is out of reset
  task automatic write_register(input logic [4:0] address, input logic [15:0] value);
    wait (system.rx_control.reset_n === 1'b1);
    @(negedge system.word_clk_rx);
    reg_addr  = address;
    reg_wdata = value;
    reg_write = 1;
    @(negedge system.word_clk_rx);
    reg_write = 0;
  endtask

  task automatic read_register(input logic [4:0] address, output logic [15:0] value);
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

  task automatic power_up();
    release_resets(tx_reset_ps, rx_reset_ps + divider_phase * clock_period_ps,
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

  // Send counter or all-zero payload until the given number of words has been delivered
  task automatic expect_payload(input integer words, input bit zeros);
    integer start, waited, earlier;
    kind = zeros ? KIND_ZERO : KIND_COUNTER;
    start = delivered;
    earlier = wrong;
    waited = 0;
    while (delivered - start < words && waited < 2 * words + 800) begin
      @(posedge system.word_clk_rx);
      waited = waited + 1;
    end
    require(delivered - start >= words,
            $sformatf("only %0d of %0d payload words delivered", delivered - start, words));
    $display("logic_tb: %0d %0s payload words delivered, %0d wrong", delivered - start, zeros ? "all-zero" : "counter",
             wrong - earlier);
  endtask

  // Wait until a payload session runs: DONE with blocks under way
  task automatic wait_session(input integer most);
    integer waited;
    waited = 0;
    while (!(system.state == STATE_DONE && system.rx_control.step == 4'd3) && waited < most) begin
      @(posedge system.word_clk_rx);
      waited = waited + 1;
    end
    require(system.state == STATE_DONE && system.rx_control.step == 4'd3,
            $sformatf("no payload session within %0d word clocks: state %0d step %0d", most, system.state,
                      system.rx_control.step));
  endtask

  // The slot of a block for the given burst of a list: from burst_first in steps of
  // burst_step, kept at burst_low or above
  function automatic integer planned_slot(input integer index);
    return burst_low + (burst_first + index * burst_step) % (256 - burst_low);
  endfunction

  // Ask for a re-centring burst so that the TX takes the request at the given slot of a
  // block. The re-centring interval is written 1 at the moment that lands there and 0 again
  // once the burst has begun; the delay from the write to the TX is learnt as bursts go.
  integer burst_delay = 8;

  task automatic request_burst_at(input integer slot);
    integer waited, asked, reached, miss;
    wait_session(3000);
    waited = 0;
    forever begin
      @(negedge system.word_clk_rx);
      waited = waited + 1;
      if ((system.tx_control.framer.phase == system.tx_control.framer.PHASE_BLOCK) && waited > 2 &&
          (int'(system.tx_control.framer.slot) + burst_delay) % 256 == slot)
        break;
      if (waited > 1200) begin
        violation($sformatf("slot %0d of a block not reached", slot));
        return;
      end
    end
    asked = requests;
    write_register(REG_INTERVAL, 16'd1);
    waited = 0;
    while (system.state != STATE_RECENTRE && waited < 64) begin
      @(posedge system.word_clk_rx);
      waited = waited + 1;
    end
    write_register(REG_INTERVAL, 16'd0);
    waited = 0;
    while (requests == asked && waited < 64) begin
      @(posedge system.word_clk_tx);
      waited = waited + 1;
    end
    if (requests == asked) begin
      violation("the TX took no request for the burst in a payload session");
      return;
    end
    reached = request_slots[(requests - 1) % MOST_BURSTS];
    miss = (reached - slot + 384) % 256 - 128;
    burst_delay = burst_delay + miss;
    $display("logic_tb: burst asked for at slot %0d, taken at slot %0d", slot, reached);
    waited = 0;
    while (system.state != STATE_DONE && waited < 2000) begin
      @(posedge system.word_clk_rx);
      waited = waited + 1;
    end
    require(system.state == STATE_DONE, $sformatf("state %0d cause %0d after a burst", system.state, system.cause));
  endtask

  // Runs of one level must stay well inside the coupling's memory. The bound is the run over
  // which rx_afe's high pass (afe_highpass_ps) decays by a factor of ten, the held level at ss
  // (about 77 mV, R2-5) over the 8 mV residual offset. At ss (81 UI) that is 186 UI.
  task automatic check_runs();
    real bound;
    bound = afe_highpass_ps / ui_ps * $ln(10.0);
    $display("logic_tb: longest run of one level in payload %0d UI, bound %0.1f UI (afe_highpass_ps %0.1f)",
             longest_run, bound, afe_highpass_ps);
    if (taken > 0)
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
    sample = tx_clock_start_ps + tx_clk_rcv_ps + clock_lane_ps + rx_clk_rcv_ps + delay_at(code) + slicer_aperture_ps;
    skew = centre - sample;
    skew = skew - ui_ps * $floor(skew / ui_ps + 0.5);
    return skew;
  endfunction

  // Word clocks from a change of the acknowledge in a session to END, the most seen
  integer end_after_ack = 0;
  always @(posedge system.word_clk_rx)
    if (system.rx_control.reset_n === 1'b1 && system.rx_control.framer.end_taken &&
        system.rx_control.framer.end_due != 0 &&
        system.rx_control.framer.END_WAIT + 1 - system.rx_control.framer.end_due > end_after_ack)
      end_after_ack = system.rx_control.framer.END_WAIT + 1 - system.rx_control.framer.end_due;

  // Longest wait for an acknowledge
  integer ack_wait = 0;
  integer longest_ack_wait = 0;
  always @(posedge system.word_clk_rx) begin
    if (system.rx_control.reset_n === 1'b1 && system.rx_control.request_step == 2'd2) begin
      ack_wait = ack_wait + 1;
      if (ack_wait > longest_ack_wait)
        longest_ack_wait = ack_wait;
    end else begin
      ack_wait = 0;
    end
  end

  // The sampling instant of a delay code against the model eye's centre with the drift now
  // applied, in ps and within half a UI, positive when the instant is early
  function automatic real centre_error_ps(input integer code);
    real error;
    error = skew_for_centre(real'(code)) - drift_ps;
    return error - ui_ps * $floor(error / ui_ps + 0.5);
  endfunction

  // Cases

  // Training from cold, then a burst asked for at slot 1 of a block with every register at
  // its reset value but the re-centring interval (R4-3): the TX sends 254 more payload words
  // before END, so the acknowledge comes long after the 64 word clocks of the time-out register
  task automatic case_cold();
    logic [15:0] value;
    expect_done(TRAIN_LIMIT);
    $display("logic_tb: search over the even codes, clean as +: %0s", search_map());
    require(check_passed, "DONE without a passed CHECK");
    expect_payload(200, 0);

    read_register(REG_ACK, value);
    $display("logic_tb: acknowledge time-out register %0d, longest acknowledge so far %0d word clocks", value,
             longest_ack_wait);
    request_burst_at(1);
    require(requests == 1 && request_slots[0] == 1, "the burst was not taken by the TX at slot 1");
    expect_payload(300, 0);
    $display("logic_tb: longest acknowledge %0d word clocks", longest_ack_wait);
    require(longest_ack_wait > int'(value), "no acknowledge waited longer than the time-out register");
    require(state_entries[STATE_ERROR] == 0 && bursts == 1, $sformatf("%0d bursts, %0d ERROR entries", bursts,
                                                                      state_entries[STATE_ERROR]));
    check_nothing_lost();
  endtask

  task automatic case_calibration(input real added_mv, input bit succeeds);
    $display("logic_tb: %0.2f mV added to both slicers' offsets (trim span %0.2f to %0.2f mV)", added_mv,
             trim_at(0.0), trim_at(63.0));
    if (succeeds) begin
      expect_done(TRAIN_LIMIT);
      require(system.trim_a != 0 && system.trim_a != 63 && system.trim_b != 0 && system.trim_b != 63,
              $sformatf("trims %0d/%0d at a rail", system.trim_a, system.trim_b));
      expect_payload(100, 0);
      check_nothing_lost();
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
    // The scan stops at the run nearest the middle, so the eye at the end is checked on the model
    require(centre_error_ps(end_code) <= delay_at(1.0) - delay_at(0.0) && -centre_error_ps(end_code) <= delay_at(1.0) - delay_at(0.0),
            $sformatf("the model eye's centre lies %0.2f ps from code %0d", centre_error_ps(end_code), end_code));
    require(check_passed, "DONE without a passed CHECK");
    require(system.delay > 2 && system.delay < 61,
            $sformatf("trained delay code %0d within two codes of an end", system.delay));
    $display("logic_tb: eye centred at code %0d by the data delay, trained at code %0d", end_code, system.delay);
    expect_payload(100, 0);
    check_nothing_lost();
  endtask

  // One word latency and divider phase: all-zero payload up to a burst asked for at the given
  // slot, then counter payload. The search counts 4 words a code here and the duty override
  // skips the duty step, to save time. Alignment depends on neither, and the cold, calibration,
  // table-end and duty cases train with the reset values.
  task automatic case_latency();
    logic [15:0] slip_register;
    integer zeros;
    write_register(REG_WORDS, 16'h0804);
    write_register(REG_DUTY, 16'h8010);
    expect_done(TRAIN_LIMIT);
    require(check_passed, "DONE without a passed CHECK");
    read_register(REG_SLIP, slip_register);
    $display("logic_tb: extra data delay %0d UI, divider phase %0d: slip %0d, trained delay %0d", latency_ui,
             divider_phase, slip_register[3:0], slip_register[13:8]);
    kind = KIND_ZERO;
    if (burst_count == 0)
      expect_payload(64, 1);
    for (int index = 0; index < burst_count; index++)
      request_burst_at(planned_slot(index));
    zeros = delivered;
    expect_payload(48, 0);
    $display("logic_tb: %0d all-zero words delivered before the counter words", zeros);
    require(zeros >= 32, $sformatf("only %0d all-zero words delivered", zeros));
    check_nothing_lost();
  endtask

  // Bursts asked for at a list of slots, for a sweep outside the default set
  task automatic case_bursts();
    expect_done(TRAIN_LIMIT);
    expect_payload(64, 0);
    for (int index = 0; index < burst_count; index++) begin
      request_burst_at(planned_slot(index));
      if (index % 16 == 15)
        $display("logic_tb: %0d of %0d bursts done, %0d words delivered", index + 1, burst_count, delivered);
    end
    expect_payload(64, 0);
    require(state_entries[STATE_ERROR] == 0, $sformatf("ERROR with cause %0d", system.cause));
    check_nothing_lost();
  endtask

  // Wait at the TX for a given slot of a block in a payload session
  task automatic wait_tx_slot(input integer slot);
    integer waited;
    waited = 0;
    do begin
      @(posedge system.word_clk_tx);
      waited = waited + 1;
    end while (!((system.tx_control.framer.phase == system.tx_control.framer.PHASE_BLOCK) && int'(system.tx_control.framer.slot) == slot) && waited < 3000);
    require(waited < 3000, $sformatf("the TX never reached slot %0d", slot));
  endtask

  task automatic case_resets_tx_late();
    logic [15:0] slip_before, control;
    integer slots [0:2] = '{1, 128, 255};
    integer losses_before;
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

    // The TX die reset alone at given slots of a block: each is a counted loss of framing,
    // no wrong word is delivered, and payload resumes
    for (int index = 0; index < 3; index++) begin
      wait_session(3000);
      wait_tx_slot(slots[index]);
      losses_before = rx_losses;
      reset_die(1, 40, 6 + index);
      $display("logic_tb: TX die reset alone at slot %0d of a block for 40 word periods", slots[index]);
      expect_payload(150, 0);
      require(rx_losses > losses_before, $sformatf("the TX die's reset at slot %0d was not counted as a loss of framing",
                                                   slots[index]));
      require(state_entries[STATE_ERROR] == 0 && system.done, "the RX left DONE after the TX die's reset");
    end
    read_register(REG_CONTROL, control);
    $display("logic_tb: %0d losses of framing counted over four TX die resets (register %0d), %0d words dropped, %0d wrong",
             rx_losses, control[7:0], dropped, wrong);
    require(control[7:0] == 8'(rx_losses) && rx_losses >= 4, "loss of framing register disagrees with the losses seen");
    check_tail("at the end");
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
    check_tail("at the end");
  endtask

  task automatic case_no_ack();
    ack_cut = 1;
    power_up();
    expect_error(TRAIN_LIMIT, CAUSE_WAKE_ACK, "wake");
    require(state_entries[STATE_CAL] == 0, "calibration started without an acknowledge");
  endtask

  // Scrambled zeros before and after a burst, whose END goes out with two bits in error
  task automatic case_zeros();
    integer waited;
    expect_done(TRAIN_LIMIT);
    expect_payload(100, 1);
    end_mask = 16'h0810;
    write_register(REG_INTERVAL, 16'd150);
    waited = 0;
    while (bursts == 0 && waited < 1000) begin
      @(posedge system.word_clk_rx);
      waited = waited + 1;
    end
    require(bursts > 0, "no re-centring burst within 1000 word clocks");
    write_register(REG_INTERVAL, 16'd0);
    $display("logic_tb: re-centring burst done, delay %0d", system.delay);
    require(end_mask == 16'h0000, "END was not sent with bits in error");
    expect_payload(200, 1);
    check_nothing_lost();
  endtask

  // Payload whose line words, then whose payload words, equal the alignment word, SOP and
  // both headers at every payload slot of a block, one block each. This case and the next
  // count 4 words a search code, as the latency cases do.
  function automatic logic [15:0] framing_word(input integer index);
    case (index)
      0:       return link_pkg::ALIGN_WORD;
      1:       return link_pkg::SOP_WORD;
      2:       return link_pkg::CONTINUE_WORD;
      default: return link_pkg::END_WORD;
    endcase
  endfunction

  task automatic case_framing_words();
    write_register(REG_WORDS, 16'h0804);
    expect_done(TRAIN_LIMIT);
    expect_payload(64, 0);
    wait_session(3000);
    for (int block = 0; block < 9; block++) begin
      do @(posedge system.word_clk_tx);
      while (!((system.tx_control.framer.phase == system.tx_control.framer.PHASE_BLOCK) && system.tx_control.framer.header));
      if (block == 8) begin
        kind = KIND_COUNTER;
      end else begin
        kind = block < 4 ? KIND_LINE : KIND_INPUT;
        target_word = framing_word(block % 4);
        $display("logic_tb: block of %0s words %04h", block < 4 ? "line" : "payload", target_word);
      end
    end
    expect_payload(300, 0);
    $display("logic_tb: %0d line words equal to a framing word", line_matches);
    require(line_matches == 4 * 255, $sformatf("%0d line words equal to a framing word, %0d meant", line_matches,
                                               4 * 255));
    check_nothing_lost();
  endtask

  // Bit errors in SOP and in CONTINUE. One and two are taken; three in SOP and four in a
  // header are a counted loss of framing, after which payload resumes with no wrong word.
  task automatic wait_applied(input string what);
    integer waited;
    waited = 0;
    while ((sop_mask != 0 || header_mask != 0 || lead_mask != 0) && waited < 4000) begin
      @(posedge system.word_clk_rx);
      waited = waited + 1;
    end
    require(sop_mask == 0 && header_mask == 0 && lead_mask == 0, $sformatf("%0s never sent", what));
    repeat (24) @(posedge system.word_clk_rx);
  endtask

  task automatic expect_losses(input integer count, input string what);
    integer waited;
    waited = 0;
    while (rx_losses < count && waited < 2000) begin
      @(posedge system.word_clk_rx);
      waited = waited + 1;
    end
    repeat (8) @(posedge system.word_clk_rx);
    require(rx_losses == count, $sformatf("%0d losses of framing after %0s, %0d expected", rx_losses, what, count));
  endtask

  task automatic case_errors();
    integer starts;
    logic [15:0] control;
    write_register(REG_WORDS, 16'h0804);
    expect_done(TRAIN_LIMIT);
    wait_session(3000);
    require(rx_starts == 1 && rx_losses == 0, "SOP with one bit in error not taken");
    expect_payload(64, 0);

    header_mask = 16'h0002;
    wait_applied("CONTINUE with one bit in error");
    expect_losses(0, "CONTINUE with one bit in error");
    header_mask = 16'h0204;
    wait_applied("CONTINUE with two bits in error");
    expect_losses(0, "CONTINUE with two bits in error");

    starts = rx_starts;
    sop_mask = 16'h8001;
    header_mask = 16'h1248;
    wait_applied("CONTINUE with four bits in error");
    expect_losses(1, "CONTINUE with four bits in error");
    wait_session(3000);
    require(rx_starts == starts + 1 && rx_losses == 1, "SOP with two bits in error not taken");
    expect_payload(64, 0);

    sop_mask = 16'h0490;
    header_mask = 16'h4821;
    wait_applied("CONTINUE with four bits in error and SOP with three");
    expect_losses(3, "CONTINUE with four bits in error and SOP with three");
    wait_session(3000);
    expect_payload(200, 0);
    read_register(REG_CONTROL, control);
    $display("logic_tb: %0d words corrupted on the line, %0d losses of framing (register %0d), %0d sessions, %0d words dropped, %0d wrong",
             corrupted, rx_losses, control[7:0], rx_starts, dropped, wrong);
    require(control[7:0] == 8'd3, "loss of framing register does not read 3");
    require(corrupted == 7, $sformatf("%0d words corrupted, 7 meant", corrupted));
    check_tail("at the end");
  endtask

  // Drift of the RX clock path after DONE, followed by re-centring. The drift rises by a fixed
  // step every word period up to its full value, while bursts are asked for at a list of slots.
  // After every burst the sampling instant must lie within 6 ps of the model eye's centre, as
  // a trained one must.
  bit drifting = 0;

  task automatic case_drift();
    integer trained, ramp, first_burst, index, after;
    real cycle, trained_error;
    expect_done(TRAIN_LIMIT);
    trained = system.delay;
    trained_error = centre_error_ps(trained);
    expect_payload(64, 0);
    ramp = $rtoi((drift_full_ps < 0.0 ? -drift_full_ps : drift_full_ps) / drift_slew_ps + 0.5);
    $display("logic_tb: drift of %0.1f ps at %0.4f ps a word clock over %0d word clocks, trained delay %0d, %0.2f ps from the model eye's centre",
             drift_full_ps, drift_slew_ps, ramp, trained, trained_error);
    first_burst = bursts;
    drifting = 1;
    tracking = 1;
    fork
      begin
        for (int step = 1; step <= ramp; step++) begin
          #(16.0 * ui_ps);
          drift_ps = drift_full_ps * step / ramp;
          if (step % 1000 == 0)
            $display("logic_tb: drift %0.2f ps, delay %0d, run %0d..%0d, %0d bursts, %0d words delivered, worst %0.2f ps",
                     drift_ps, system.delay, system.rx_control.low, system.rx_control.high, bursts - first_burst,
                     delivered, worst_error);
        end
        drifting = 0;
      end
      begin
        index = 0;
        after = 0;
        while (drifting || after < 1) begin
          if (!drifting)
            after = after + 1;
          request_burst_at(planned_slot(index));
          index = index + 1;
        end
      end
    join
    tracking = 0;
    cycle = 1.0 * ramp;
    if (bursts - first_burst >= 2 && bursts <= MOST_BURSTS)
      cycle = 1.0 * (burst_end[bursts - 1] - burst_end[first_burst]) / (bursts - 1 - first_burst);
    $display("logic_tb: %0d bursts, one every %0.0f word clocks, %0.2f ps of drift between bursts",
             bursts - first_burst, cycle, drift_slew_ps * cycle);
    require(drift_slew_ps * cycle <= 4.0, $sformatf("%0.2f ps of drift between bursts", drift_slew_ps * cycle));
    $display("logic_tb: drift held at %0.2f ps: delay %0d (trained %0d), run %0d..%0d%0s", drift_ps, system.delay,
             trained, system.rx_control.low, system.rx_control.high,
             system.rx_control.low == 0 || system.rx_control.high == 63 ? ", cut by an end of the delay table" : "");
    $display("logic_tb: sampling instant against the model eye's centre: %0.2f ps trained, %0.2f ps at the end, %0.2f ps at worst after a burst",
             trained_error, centre_error_ps(system.delay), worst_error);
    require(worst_error <= 6.0, $sformatf("sampling instant %0.2f ps from the model eye's centre after a burst, 6 ps allowed",
                                          worst_error));
    require(state_entries[STATE_ERROR] == 0, $sformatf("ERROR with cause %0d during the drift", system.cause));
    expect_payload(48, 0);
    check_nothing_lost();
  endtask

  // Duty error of the RX clock, put into the model's duty table as a line through code 16's
  // measured offset plus the error, rising one trim step a code
  function automatic real duty_error_ps();
    return duty_pct / 100.0 * clock_period_ps;
  endfunction

  task automatic set_duty_table();
    real offset;
    offset = duty_offset_at(16.0) + duty_error_ps();
    duty_points = 2;
    duty_code[0] = 0.0;
    duty_offset_ps[0] = offset - 16.0 * duty_step_ps;
    duty_code[1] = 31.0;
    duty_offset_ps[1] = offset + 15.0 * duty_step_ps;
    $display("logic_tb: duty error %0.1f%% (%0.2f ps) at code 16, trim step %0.2f ps, so code %0.1f corrects it",
             duty_pct, duty_error_ps(), duty_step_ps, 16.0 - offset / duty_step_ps);
  endtask

  // Each slicer's sampling instant against the model eye's centre, in ps and within half a UI,
  // positive when early. Slicer A's moves with ck's rising edge and B's with ckb's, which the
  // duty code moves apart by half the change from code 16 each.
  function automatic real slicer_error_ps(input integer code, input integer duty, input bit side_b);
    real shift, error;
    shift = 0.5 * (duty_offset_at(real'(duty)) - duty_offset_at(16.0));
    error = centre_error_ps(code) + (side_b ? -duty_offset_at(16.0) - shift : shift);
    return error - ui_ps * $floor(error / ui_ps + 0.5);
  endfunction

  // Training corrects the duty to within one trim step and centres both slicers on the eye
  task automatic case_duty();
    real residual, error_a, error_b;
    logic [15:0] value;
    expect_done(TRAIN_LIMIT);
    $display("logic_tb: search over the even codes, clean as +: %0s", search_map());
    require(check_passed, "DONE without a passed CHECK");
    residual = duty_offset_at(real'(system.dc));
    error_a = slicer_error_ps(system.delay, system.dc, 0);
    error_b = slicer_error_ps(system.delay, system.dc, 1);
    $display("logic_tb: duty code %0d leaves ckb %0.2f ps from half a period; delay %0d samples %0.2f ps (A) and %0.2f ps (B) from the model eye's centre",
             system.dc, residual, system.delay, error_a, error_b);
    require(residual <= duty_step_ps && -residual <= duty_step_ps,
            $sformatf("duty code %0d leaves %0.2f ps, more than one trim step", system.dc, residual));
    require(error_a <= 6.0 && -error_a <= 6.0 && error_b <= 6.0 && -error_b <= 6.0,
            $sformatf("sampling instants %0.2f ps and %0.2f ps from the model eye's centre, 6 ps allowed", error_a,
                      error_b));
    read_register(REG_DUTY, value);
    require(value[4:0] == system.dc && value[12:8] == system.dc && !value[15],
            $sformatf("duty register reads %04h with duty code %0d", value, system.dc));
    expect_payload(100, 0);
    check_nothing_lost();
  endtask

  task automatic case_duty_range();
    expect_error(TRAIN_LIMIT, CAUSE_DUTY, "duty");
    $display("logic_tb: duty code %0d in ERROR", system.dc);
    require(system.dc == 5'd16, $sformatf("duty code %0d in ERROR, 16 expected", system.dc));
  endtask

  // The override holds the duty code through training, and the trained code returns when
  // it is released
  bit     holding = 0;
  integer held_wrong = 0;
  always @(posedge system.word_clk_rx)
    if (holding && system.dc !== 5'd20)
      held_wrong = held_wrong + 1;

  task automatic case_duty_override();
    logic [15:0] value;
    write_register(REG_DUTY, 16'h8014);
    repeat (2) @(posedge system.word_clk_rx);
    holding = 1;
    expect_done(TRAIN_LIMIT);
    holding = 0;
    require(held_wrong == 0, $sformatf("duty code left the override for %0d word clocks", held_wrong));
    read_register(REG_DUTY, value);
    $display("logic_tb: duty register %04h with the override", value);
    require(value == 16'h9014, $sformatf("duty register reads %04h with the override, 9014 expected", value));
    expect_payload(100, 0);
    write_register(REG_DUTY, 16'h0000);
    repeat (2) @(posedge system.word_clk_rx);
    read_register(REG_DUTY, value);
    $display("logic_tb: duty register %04h after the override", value);
    require(value == 16'h1010 && system.dc == 5'd16,
            $sformatf("duty register reads %04h after the override, 1010 expected", value));
    expect_payload(100, 0);
    check_nothing_lost();
  endtask

  // The TX die reset alone at slots 0 to 8 of a session's first block, held for the given
  // word clocks (R5-12). The acknowledge falls while the RX framer may still be in the lead:
  // each reset is a counted loss of framing, no wrong word is delivered, and payload resumes.
  // Each reset falls in the first block of the session that the last one's loss began.
  task automatic case_resets_first_block();
    integer losses_before, sessions;
    logic [15:0] control;
    sync_random = 1;
    expect_done(TRAIN_LIMIT);
    for (int slot = 0; slot <= 8; slot++) begin
      sessions = tx_sessions;
      for (int waited = 0; tx_sessions == sessions && waited < 3000; waited++)
        @(posedge system.word_clk_tx);
      require(tx_sessions > sessions, "no new payload session at the TX within 3000 word clocks");
      wait_tx_slot(slot);
      losses_before = rx_losses;
      reset_die(1, hold_words, slot);
      $display("logic_tb: TX die reset alone at slot %0d of a session's first block for %0d word periods", slot,
               hold_words);
      for (int waited = 0; rx_losses == losses_before && waited < 2000; waited++)
        @(posedge system.word_clk_rx);
      require(rx_losses > losses_before, $sformatf("the TX die's reset at slot %0d was not counted as a loss of framing",
                                                   slot));
      require(state_entries[STATE_ERROR] == 0 && system.done, "the RX left DONE after the TX die's reset");
    end
    expect_payload(150, 0);
    read_register(REG_CONTROL, control);
    $display("logic_tb: %0d losses of framing over 9 TX die resets (register %0d), %0d words dropped, %0d wrong",
             rx_losses, control[7:0], dropped, wrong);
    require(control[7:0] == 8'(rx_losses), "loss of framing register disagrees with the losses seen");
    check_tail("at the end");
  endtask

  // One bit in error in each lead word in turn, one session each (R5-12). A lead word with an
  // error before the alignment run locks only delays the lock, and one after it must not be
  // taken for SOP: every session starts, with no loss of framing.
  task automatic case_lead_errors();
    integer starts;
    write_register(REG_WORDS, 16'h0804);
    expect_done(TRAIN_LIMIT);
    expect_payload(64, 0);
    starts = rx_starts;
    for (int index = 1; index <= 8; index++) begin
      lead_word = index;
      lead_mask = 16'h0001 << (2 * index - 1);
      write_register(REG_INTERVAL, 16'd1);
      for (int waited = 0; system.state != STATE_RECENTRE && waited < 64; waited++)
        @(posedge system.word_clk_rx);
      write_register(REG_INTERVAL, 16'd0);
      wait_applied($sformatf("lead word %0d with one bit in error", index));
      wait_session(3000);
      expect_payload(32, 0);
      require(rx_losses == 0 && rx_starts == starts + index,
              $sformatf("lead word %0d with one bit in error: %0d losses, %0d sessions started", index, rx_losses,
                        rx_starts - starts));
    end
    $display("logic_tb: %0d lead words sent with one bit in error, %0d sessions started, %0d losses of framing",
             corrupted, rx_starts - starts, rx_losses);
    require(corrupted == 8, $sformatf("%0d words corrupted, 8 meant", corrupted));
    check_nothing_lost();
  endtask

  // A bad header after good words: the words held back before it are delivered, and only the
  // words after it are lost with the session (R5-12). Then the acknowledge time-out register
  // written as 0, below the floor that requests in a session keep, and a burst asked for at
  // slot 1 of a block, whose acknowledge comes a block later, with no time-out.
  task automatic case_header_release();
    logic [15:0] value;
    write_register(REG_WORDS, 16'h0804);
    expect_done(TRAIN_LIMIT);
    expect_payload(64, 0);
    header_mask = 16'h1248;
    wait_applied("CONTINUE with four bits in error");
    expect_losses(1, "CONTINUE with four bits in error");
    wait_session(3000);
    expect_payload(64, 0);
    $display("logic_tb: %0d words taken before the bad header, delivery resumed after word %0d", header_taken,
             jump_from - 1);
    require(header_taken > 0 && jump_from == header_taken,
            $sformatf("%0d words taken before the bad header, only %0d delivered", header_taken, jump_from));

    write_register(REG_ACK, 16'd0);
    read_register(REG_ACK, value);
    require(value == 16'd0, $sformatf("acknowledge time-out register reads %0d after a write of 0", value));
    request_burst_at(1);
    expect_payload(100, 0);
    $display("logic_tb: acknowledge time-out register %0d, longest acknowledge %0d word clocks", value,
             longest_ack_wait);
    require(longest_ack_wait > 256 && state_entries[STATE_ERROR] == 0 && bursts == 1,
            $sformatf("%0d bursts, longest acknowledge %0d, %0d ERROR entries", bursts, longest_ack_wait,
                      state_entries[STATE_ERROR]));
    check_tail("at the end");
  endtask

  // One eye cut by an end of a delay table shortened to 28 ps, with nothing clean beyond it:
  // the search keeps no run and ends in ERROR with the search cause. The model's eye reaches
  // further before its centre than after it, so the eye at the table's end is moved 4 ps out.
  task automatic set_short_table(input bit at_start);
    real base;
    base = delay_at(0.0);
    delay_points = 2;
    delay_code[0] = 0.0;
    delay_ps[0] = base;
    delay_code[1] = 63.0;
    delay_ps[1] = base + 28.0;
    end_skew_ps = skew_for_centre(at_start ? 0.0 : 63.0) - (at_start ? 0.0 : 4.0);
    data_delay_ps = -end_skew_ps - ui_ps * $floor(-end_skew_ps / ui_ps);
    $display("logic_tb: delay table of 28 ps, the eye's centre %0s", at_start ? "at code 0" : "4 ps past code 63");
  endtask

  task automatic case_search_cut();
    expect_error(TRAIN_LIMIT, CAUSE_SEARCH, "search");
    $display("logic_tb: search over the even codes, clean as +: %0s", search_map());
    require(kept_runs == 0, $sformatf("the search kept %0d runs", kept_runs));
  endtask

  // Run one case

  initial begin
    if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "logic_tb: give +params=FILE");
    if (!$value$plusargs("case=%s", case_argument)) $fatal(1, "logic_tb: give +case=NAME");
    case_kind = case_argument;
    case_name = case_kind;
    if ($value$plusargs("name=%s", name_argument))
      case_name = name_argument;
    void'($value$plusargs("tx_clock_start_ps=%f", tx_clock_start_ps));
    void'($value$plusargs("tx_reset_ps=%f", tx_reset_ps));
    void'($value$plusargs("rx_reset_ps=%f", rx_reset_ps));
    void'($value$plusargs("tx_logic_reset_ps=%f", tx_logic_reset_ps));
    void'($value$plusargs("rx_logic_reset_ps=%f", rx_logic_reset_ps));
    void'($value$plusargs("latency_ui=%d", latency_ui));
    void'($value$plusargs("divider_phase=%d", divider_phase));
    void'($value$plusargs("burst_first=%d", burst_first));
    void'($value$plusargs("burst_count=%d", burst_count));
    void'($value$plusargs("burst_step=%d", burst_step));
    void'($value$plusargs("burst_low=%d", burst_low));
    void'($value$plusargs("burst_delay=%d", burst_delay));
    void'($value$plusargs("drift_full_ps=%f", drift_full_ps));
    void'($value$plusargs("drift_slew_ps=%f", drift_slew_ps));
    void'($value$plusargs("duty_pct=%f", duty_pct));
    void'($value$plusargs("duty_step_ps=%f", duty_step_ps));
    void'($value$plusargs("hold_words=%d", hold_words));
    load(parameter_file);

    // Case set-up before time runs. Icarus cannot select on a string in a case statement.
    if (case_kind == "cal_high")
      for (int side = 0; side < 2; side++) slicer_offset_mv[side] += trim_at(63.0) + 15.0;
    else if (case_kind == "cal_low")
      for (int side = 0; side < 2; side++) slicer_offset_mv[side] += trim_at(0.0) - 15.0;
    else if (case_kind == "cal_inside")
      for (int side = 0; side < 2; side++) slicer_offset_mv[side] += trim_at(63.0) - 5.0;
    else if (case_kind == "latency" || case_kind == "bursts")
      data_delay_ps = latency_ui * ui_ps;
    else if (case_kind == "errors")
      sop_mask = 16'h0100;
    if (case_kind == "duty" || case_kind == "duty_range" || case_kind == "duty_override")
      set_duty_table();
    wait (system.rx_ready);
    // Delay the data so that the eye's centre falls on an end of the delay table. The forwarded
    // clock can't be shifted on its own, and a delay of the data by a UI less the skew does the same.
    if (case_kind == "search_start" || case_kind == "search_end")
      set_short_table(case_kind == "search_start");
    if (case_kind == "ends_low" || case_kind == "ends_high") begin
      end_skew_ps = skew_for_centre(case_kind == "ends_low" ? 0.0 : 63.0);
      data_delay_ps = -end_skew_ps - ui_ps * $floor(-end_skew_ps / ui_ps);
    end
    if (!$value$plusargs("limit=%d", limit)) begin
      if (case_kind == "drift")
        limit = 20000;
      else if (case_kind == "resets_tx_late" || case_kind == "resets_tx_first" || case_kind == "errors" ||
               case_kind == "resets_first_block" || case_kind == "lead_errors" || case_kind == "header_release")
        limit = 8000;
      else
        limit = 4000 + 600 * burst_count;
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
    if (data_delay_ps != 0.0)
      $display("logic_tb: data delayed by %0.2f ps", data_delay_ps);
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
    end else if (case_kind == "bursts") begin
      power_up();
      case_bursts();
    end else if (case_kind == "resets_tx_late") begin
      case_resets_tx_late();
    end else if (case_kind == "resets_tx_first") begin
      case_resets_tx_first();
    end else if (case_kind == "no_ack") begin
      case_no_ack();
    end else if (case_kind == "zeros") begin
      power_up();
      case_zeros();
    end else if (case_kind == "framing_words") begin
      power_up();
      case_framing_words();
    end else if (case_kind == "resets_first_block") begin
      power_up();
      case_resets_first_block();
    end else if (case_kind == "lead_errors") begin
      power_up();
      case_lead_errors();
    end else if (case_kind == "header_release") begin
      power_up();
      case_header_release();
    end else if (case_kind == "search_start" || case_kind == "search_end") begin
      power_up();
      case_search_cut();
    end else if (case_kind == "errors") begin
      power_up();
      case_errors();
    end else if (case_kind == "drift") begin
      power_up();
      case_drift();
    end else if (case_kind == "duty") begin
      power_up();
      case_duty();
    end else if (case_kind == "duty_range") begin
      power_up();
      case_duty_range();
    end else if (case_kind == "duty_override") begin
      power_up();
      case_duty_override();
    end else begin
      $fatal(1, "logic_tb: no case %0s", case_kind);
    end
    check_runs();
    $display("logic_tb: %0d payload words taken, %0d delivered one for one, %0d dropped after a loss, %0d wrong",
             taken, delivered, dropped, wrong);
    $display("logic_tb: %0d TX payload sessions, %0d RX session starts, %0d losses of framing, %0d delay steps",
             tx_sessions, rx_starts, rx_losses, delay_steps);
    if (end_after_ack > 0)
      $display("logic_tb: END came at most %0d word clocks after the acknowledge changed (%0d allowed)", end_after_ack,
               system.rx_control.framer.END_WAIT);
    finish_case();
  end

endmodule

// PRBS31 payload over the trained model
`timescale 1ps/1fs
module prbs31_tb;
  import model_params::*;

  localparam int MOST_WORDS = 131072;
  localparam int MOST_OFFSETS = 64;

  integer train_limit = 4000;
  integer words = 62500;
  integer progress_words = 6250;
  real    scan_reach_ps = 40.0;
  real    scan_step_ps = 2.5;
  integer scan_every = 32;
  integer recentre_interval = 10000;
  integer drain_words = 128;
  integer resume_limit = 4096;

  logic [15:0] payload_in;
  logic [4:0]  reg_addr = 5'd0;
  logic        reg_write = 0;
  logic [15:0] reg_wdata = 16'h0000;

  `include "lane_bench.svh"

  // Read the set-up
  integer sent_file, received_file, framing_file, offsets;
  initial begin
    read_setup("prbs31_tb");
    void'($value$plusargs("train_limit=%d", train_limit));
    void'($value$plusargs("words=%d", words));
    void'($value$plusargs("progress_words=%d", progress_words));
    void'($value$plusargs("scan_reach_ps=%f", scan_reach_ps));
    void'($value$plusargs("scan_step_ps=%f", scan_step_ps));
    void'($value$plusargs("scan_every=%d", scan_every));
    void'($value$plusargs("recentre_interval=%d", recentre_interval));
    void'($value$plusargs("drain_words=%d", drain_words));
    void'($value$plusargs("resume_limit=%d", resume_limit));
    offsets = 2 * $rtoi(scan_reach_ps / scan_step_ps + 0.5) + 1;
    if (words < 1 || words > MOST_WORDS) $fatal(1, "prbs31_tb: words must lie in 1 .. %0d", MOST_WORDS);
    if (progress_words < 1) $fatal(1, "prbs31_tb: progress_words must be positive");
    if (recentre_interval < 0 || recentre_interval > 65535) $fatal(1, "prbs31_tb: recentre_interval must fit 16 bits");
    if (drain_words < 1 || resume_limit < drain_words)
      $fatal(1, "prbs31_tb: drain_words must be positive and resume_limit at least as large");
    if (scan_step_ps <= 0.0 || scan_every < 1 || offsets > MOST_OFFSETS
        || (offsets / 2) * scan_step_ps != scan_reach_ps || slicer_aperture_ps + scan_reach_ps <= 0.0)
      $fatal(1, "prbs31_tb: the scan's reach must be a whole number of steps, at most %0d offsets",
             MOST_OFFSETS);
    sent_file = $fopen({prefix, ".sent"}, "w");
    received_file = $fopen({prefix, ".received"}, "w");
    framing_file = $fopen({prefix, ".framing"}, "w");
    if (sent_file == 0 || received_file == 0 || framing_file == 0)
      $fatal(1, "prbs31_tb: cannot write %0s.*", prefix);
    $fwrite(sent_file, "# index word_clock word\n");
    $fwrite(received_file, "# index word_clock word\n");
    $fwrite(framing_file, "# word_clock slot\n");
  end

  // Bench clock, rising source crossings at start + k * period
  initial begin
    #1;
    #(tx_clock_start_ps - 1.0);
    forever begin tck = 1; #(clock_period_ps / 2); tck = 0; #(clock_period_ps / 2); end
  end

  // Count word clocks of each die from its logic's reset release. The counts move after
  // the edge, so that every block on the same edge reads the same count.
  integer word_clocks = 0;
  integer tx_word_clocks = 0;
  always @(posedge system.word_clk_rx) if (rst_n_rx) word_clocks <= word_clocks + 1;
  always @(posedge system.word_clk_tx) if (rst_n_tx) tx_word_clocks <= tx_word_clocks + 1;

  // PRBS31 source, x^31 + x^28 + 1 from all ones, oldest bit in bit 0 of a word
  logic [30:0] history = '1;
  logic [46:0] stream;
  always_comb begin
    stream = {16'b0, history};
    for (int i = 31; i < 47; i++)
      stream[i] = stream[i - 31] ^ stream[i - 28];
  end
  assign payload_in = stream[46:31];

  // Record each word that the TX accepts, and the kind of every TX slot from the first lead
  // on: L lead, S SOP, H CONTINUE header, E END, P payload, - any other pattern
  logic [15:0] sent_word [0:MOST_WORDS-1];
  integer      sent = 0;
  integer      tx_sessions = 0;
  integer      end_words = 0;
  bit          framing = 0;
  bit          stopped = 0;
  always @(posedge system.word_clk_tx) if (!stopped && rst_n_tx) begin
    byte kind;
    if (system.tx_control.framer.phase == system.tx_control.framer.PHASE_LEAD)
      kind = "L";
    else if (system.tx_control.framer.phase == system.tx_control.framer.PHASE_SOP)
      kind = "S";
    else if (system.tx_control.tx_ready)
      kind = "P";
    else if (system.tx_control.framer.ending)
      kind = "E";
    else if (system.tx_control.framer.phase == system.tx_control.framer.PHASE_BLOCK)
      kind = "H";
    else
      kind = "-";
    if (kind == "S")
      tx_sessions = tx_sessions + 1;
    if (kind == "E")
      end_words = end_words + 1;
    if (kind == "L")
      framing = 1;
    if (framing)
      $fwrite(framing_file, "%0d %c\n", tx_word_clocks, kind);
    if (system.tx_control.tx_ready) begin
      if (sent < MOST_WORDS)
        sent_word[sent] = payload_in;
      $fwrite(sent_file, "%0d %0d %04h\n", sent, tx_word_clocks, payload_in);
      sent = sent + 1;
      history <= stream[46:16];
    end
  end

  // Record each word that the RX delivers. The bench reads the files and pairs the two
  // streams by content; the count here pairs the n-th delivered word with the n-th
  // accepted one only to show progress.
  integer delivered = 0, differing = 0, rx_sessions = 0, losses_seen = 0, bursts = 0;
  logic [3:0] last_state = 4'd0;
  bit     scanning = 0;
  always @(posedge system.word_clk_rx) if (!stopped && rst_n_rx) begin
    if (system.rx_control.started)
      rx_sessions = rx_sessions + 1;
    if (system.rx_control.lost) begin
      losses_seen = losses_seen + 1;
      $display("prbs31_tb: loss of framing at word clock %0d", word_clocks);
    end
    if (system.state == system.rx_control.STATE_RECENTRE && last_state != system.rx_control.STATE_RECENTRE) begin
      bursts = bursts + 1;
      $display("prbs31_tb: re-centring burst %0d at word clock %0d, delay code %0d, %0d words delivered",
               bursts, word_clocks, system.delay, delivered);
    end
    last_state = system.state;
    if (payload_valid) begin
      scanning = 1;
      $fwrite(received_file, "%0d %0d %04h\n", delivered, word_clocks, payload_out);
      if (delivered >= sent || delivered >= MOST_WORDS || payload_out !== sent_word[delivered])
        differing = differing + 1;
      delivered = delivered + 1;
      if (delivered % progress_words == 0)
        $display("prbs31_tb: %0d words delivered, %0d unlike the n-th word accepted, %0d bursts, word clock %0d",
                 delivered, differing, bursts, word_clocks);
    end
  end

  // Register access on the RX die, between word clock edges
  task automatic write_register(input logic [4:0] address, input logic [15:0] value);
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

  // Measure the noiseless slicer input at every nominal sampling instant (edge plus
  // aperture) while payload is compared, and scan it around every scan_every-th instant of
  // each slicer. Each decision is labelled by its noiseless side of the slicer's threshold
  // at the instant, and the instant and each offset keep their lowest one and highest zero
  // against that threshold.
  real    instant_one [0:1];
  real    instant_zero [0:1];
  real    lowest_one [0:1][0:MOST_OFFSETS-1];
  real    highest_zero [0:1][0:MOST_OFFSETS-1];
  integer ones [0:1];
  integer decisions [0:1];
  integer scanned [0:1];
  initial for (int side = 0; side < 2; side++) begin
    instant_one[side] = 1.0e9;
    instant_zero[side] = -1.0e9;
    ones[side] = 0;
    decisions[side] = 0;
    scanned[side] = 0;
    for (int index = 0; index < MOST_OFFSETS; index++) begin
      lowest_one[side][index] = 1.0e9;
      highest_zero[side][index] = -1.0e9;
    end
  end

  // follow each slicer's threshold (V) as its trim moves
  real threshold [0:1];
  always @(system.trim_a or loaded)
    if (loaded) threshold[0] = 1.0e-3 * (slicer_offset_mv[0] + trim_at(system.trim_a));
  always @(system.trim_b or loaded)
    if (loaded) threshold[1] = 1.0e-3 * (slicer_offset_mv[1] + trim_at(system.trim_b));

  task automatic measure(input integer side, input real instant);
    real value;
    bit  one;
    value = system.rx.afe.slicer_input(instant) - threshold[side];
    one = value > 0.0;
    if (one) begin
      ones[side] = ones[side] + 1;
      if (value < instant_one[side]) instant_one[side] = value;
    end else if (value > instant_zero[side]) begin
      instant_zero[side] = value;
    end
    if (decisions[side] % scan_every == 0) begin
      scanned[side] = scanned[side] + 1;
      for (int index = 0; index < offsets; index++) begin
        value = system.rx.afe.slicer_input(instant + (index - offsets / 2) * scan_step_ps) - threshold[side];
        if (one && value < lowest_one[side][index]) lowest_one[side][index] = value;
        if (!one && value > highest_zero[side][index]) highest_zero[side][index] = value;
      end
    end
    decisions[side] = decisions[side] + 1;
  endtask

  // Measure only in DONE at the calibrated trims. A re-centring burst probes the edges of
  // the eye with the trims offset and the delay code moved, which payload never sees.
  function automatic bit payload_eye();
    return scanning && system.state == system.rx_control.STATE_DONE && system.trim_a == system.rx_control.cal_a
           && system.trim_b == system.rx_control.cal_b;
  endfunction

  // wait until the last offset has passed, so that every sample lies in the past
  always @(posedge system.rx.ck) if (payload_eye()) begin
    #(slicer_aperture_ps + scan_reach_ps + 1.0);
    measure(0, $realtime - scan_reach_ps - 1.0);
  end

  always @(posedge system.rx.ckb) if (payload_eye()) begin
    #(slicer_aperture_ps + scan_reach_ps + 1.0);
    measure(1, $realtime - scan_reach_ps - 1.0);
  end

  // Train, set the re-centring interval, and run payload until the word count is delivered.
  // The words accepted by then are the run's. The run goes on until every one of them has
  // had time to arrive and the RX is back in a payload session, so that no burst is cut.
  integer      cut = 0;
  logic [15:0] loss_register = 16'hffff;
  logic [15:0] interval_register = 16'hffff;
  initial begin
    integer waited;
    wait (rst_n_rx);
    wait (system.done || system.error || word_clocks >= train_limit);
    $display("prbs31_tb: %0s after %0d word clocks, state %0d cause %0d", system.done ? "done" : "stopped",
             word_clocks, system.state, system.cause);
    $display("train_word_clocks = %0d", word_clocks);
    $display("train_done = %0d", system.done ? 1 : 0);
    $display("trim_a_code = %0d", system.trim_a);
    $display("trim_b_code = %0d", system.trim_b);
    $display("delay_code = %0d", system.delay);
    $display("slip = %0d", system.slip);
    $display("noise_mv = %0.4f", system.rx.noise_mv);
    $display("jitter_ps = %0.4f", system.rx.jitter_ps);
    $display("noise_seed = %0d", system.rx.noise_seed);
    if (system.done) begin
      write_register(system.rx_control.REG_INTERVAL, 16'(recentre_interval));
      read_register(system.rx_control.REG_INTERVAL, interval_register);
      $display("prbs31_tb: re-centring every %0d word clocks; sending PRBS31 payload until %0d words are delivered",
               interval_register, words);
      while (delivered < words && !system.error && word_clocks < train_limit + 2 * words + 1000)
        @(posedge system.word_clk_rx);
      cut = sent;
      $display("prbs31_tb: %0d words accepted by the TX when %0d were delivered, word clock %0d", cut, delivered,
               word_clocks);
      // step 3 of DONE counts the interval in a running session
      waited = 0;
      while (!system.error && waited < resume_limit
             && (waited < drain_words || !(system.state == system.rx_control.STATE_DONE
                                           && system.rx_control.step == 4'd3))) begin
        @(posedge system.word_clk_rx);
        waited = waited + 1;
      end
      read_register(system.rx_control.REG_CONTROL, loss_register);
    end
    @(negedge system.word_clk_rx);
    finish();
  end

  task automatic finish();
    stopped = 1;
    $fclose(sent_file);
    $fclose(received_file);
    $fclose(framing_file);
    $display("recentre_interval = %0d", interval_register);
    $display("words_accepted = %0d", sent);
    $display("words_cut = %0d", cut);
    $display("words_delivered = %0d", delivered);
    $display("bursts = %0d", bursts);
    $display("end_words = %0d", end_words);
    $display("tx_sessions = %0d", tx_sessions);
    $display("rx_sessions = %0d", rx_sessions);
    $display("losses_seen = %0d", losses_seen);
    $display("loss_register = %0d", loss_register[7:0]);
    $display("word_clocks = %0d", word_clocks);
    $display("tx_word_clocks = %0d", tx_word_clocks);
    $display("final_state = %0d", system.state);
    $display("final_step = %0d", system.rx_control.step);
    $display("final_delay = %0d", system.delay);
    $display("ui_ps = %0.4f", ui_ps);
    $display("threshold_a_mv = %0.4f", slicer_offset_mv[0] + trim_at(real'(system.trim_a)));
    $display("threshold_b_mv = %0.4f", slicer_offset_mv[1] + trim_at(real'(system.trim_b)));
    for (int side = 0; side < 2; side++) begin
      $display("decisions_%s = %0d", side == 0 ? "a" : "b", decisions[side]);
      $display("ones_%s = %0d", side == 0 ? "a" : "b", ones[side]);
      $display("scanned_%s = %0d", side == 0 ? "a" : "b", scanned[side]);
      $display("instant %s %0.6f %0.6f", side == 0 ? "a" : "b", 1.0e3 * instant_one[side],
               1.0e3 * instant_zero[side]);
      for (int index = 0; index < offsets; index++)
        $display("scan %s %0.3f %0.6f %0.6f", side == 0 ? "a" : "b", (index - offsets / 2) * scan_step_ps,
                 1.0e3 * lowest_one[side][index], 1.0e3 * highest_zero[side][index]);
    end
    $finish;
  endtask

endmodule

// PRBS31 payload over the trained model
`timescale 1ps/1fs
module prbs31_tb;
  import model_params::*;

  localparam int MOST_WORDS = 131072;
  localparam int MOST_OFFSETS = 64;

  reg [8*256-1:0] parameter_file, prefix;
  real    tx_clock_start_ps = 100.0;
  real    rx_clock_start_ps = 127.0;
  real    tx_reset_ps = 572.0;
  real    rx_reset_ps = 572.0;
  real    tx_logic_reset_ps = 2000.0;
  real    rx_logic_reset_ps = 2000.0;
  integer train_limit = 4000;
  integer words = 62500;
  integer progress_words = 6250;
  real    scan_reach_ps = 40.0;
  real    scan_step_ps = 2.5;
  integer scan_every = 32;

  logic tck = 0, fck = 0;
  logic rstb_tx = 0, rstb_rx = 0, rst_n_tx = 0, rst_n_rx = 0;
  logic [15:0] payload_in, payload_out, reg_rdata;
  logic tx_ready, payload_valid;

  lane_system system (
    .tck(tck), .fck(fck), .rstb_tx(rstb_tx), .rstb_rx(rstb_rx), .rst_n_tx(rst_n_tx), .rst_n_rx(rst_n_rx),
    .data_delay_ps(0.0), .drift_ps(0.0), .sync_random(1'b0), .ack_cut(1'b0),
    .payload_in(payload_in), .tx_ready(tx_ready), .payload_out(payload_out),
    .payload_valid(payload_valid), .reg_addr(4'd0), .reg_write(1'b0), .reg_wdata(16'h0000),
    .reg_rdata(reg_rdata));

  // Read the set-up
  integer sent_file, received_file, offsets;
  initial begin
    if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "prbs31_tb: give +params=FILE");
    if (!$value$plusargs("out=%s", prefix)) $fatal(1, "prbs31_tb: give +out=PREFIX");
    void'($value$plusargs("tx_clock_start_ps=%f", tx_clock_start_ps));
    void'($value$plusargs("rx_clock_start_ps=%f", rx_clock_start_ps));
    void'($value$plusargs("tx_reset_ps=%f", tx_reset_ps));
    void'($value$plusargs("rx_reset_ps=%f", rx_reset_ps));
    void'($value$plusargs("tx_logic_reset_ps=%f", tx_logic_reset_ps));
    void'($value$plusargs("rx_logic_reset_ps=%f", rx_logic_reset_ps));
    void'($value$plusargs("train_limit=%d", train_limit));
    void'($value$plusargs("words=%d", words));
    void'($value$plusargs("progress_words=%d", progress_words));
    void'($value$plusargs("scan_reach_ps=%f", scan_reach_ps));
    void'($value$plusargs("scan_step_ps=%f", scan_step_ps));
    void'($value$plusargs("scan_every=%d", scan_every));
    load(parameter_file);
    offsets = 2 * $rtoi(scan_reach_ps / scan_step_ps + 0.5) + 1;
    if (words < 1 || words > MOST_WORDS) $fatal(1, "prbs31_tb: words must lie in 1 .. %0d", MOST_WORDS);
    if (progress_words < 1) $fatal(1, "prbs31_tb: progress_words must be positive");
    if (scan_step_ps <= 0.0 || scan_every < 1 || offsets > MOST_OFFSETS
        || (offsets / 2) * scan_step_ps != scan_reach_ps || slicer_aperture_ps + scan_reach_ps <= 0.0)
      $fatal(1, "prbs31_tb: the scan's reach must be a whole number of steps, at most %0d offsets",
             MOST_OFFSETS);
    sent_file = $fopen({prefix, ".sent"}, "w");
    received_file = $fopen({prefix, ".received"}, "w");
    if (sent_file == 0 || received_file == 0) $fatal(1, "prbs31_tb: cannot write %0s.*", prefix);
    $fwrite(sent_file, "# index word\n");
    $fwrite(received_file, "# slot valid word\n");
  end

  // Bench clocks, rising source crossings at start + k * period
  initial begin
    #1;
    #(tx_clock_start_ps - 1.0);
    forever begin tck = 1; #(clock_period_ps / 2); tck = 0; #(clock_period_ps / 2); end
  end
  initial begin
    #1;
    #(rx_clock_start_ps - 1.0);
    forever begin fck = 1; #(clock_period_ps / 2); fck = 0; #(clock_period_ps / 2); end
  end

  // Resets
  initial begin #1; #(tx_reset_ps - 1.0) rstb_tx = 1; end
  initial begin #1; #(rx_reset_ps - 1.0) rstb_rx = 1; end
  initial begin #1; #(tx_logic_reset_ps - 1.0) rst_n_tx = 1; end
  initial begin #1; #(rx_logic_reset_ps - 1.0) rst_n_rx = 1; end

  // Count word clocks from the RX die's reset release
  integer word_clocks = 0;
  always @(posedge system.word_clk_rx) if (rst_n_rx) word_clocks = word_clocks + 1;

  // PRBS31 source, x^31 + x^28 + 1 from all ones, oldest bit in bit 0 of a word
  logic [30:0] history = '1;
  logic [46:0] stream;
  always_comb begin
    stream = {16'b0, history};
    for (int i = 31; i < 47; i++)
      stream[i] = stream[i - 31] ^ stream[i - 28];
  end
  assign payload_in = stream[46:31];

  // Record each word the TX takes and move the source on
  logic [15:0] sent_word [0:MOST_WORDS-1];
  integer      sent = 0;
  integer      segments = 0;
  bit          stopped = 0;
  always @(posedge system.word_clk_tx) if (!stopped) begin
    if (system.tx_control.framer.phase == system.tx_control.framer.PHASE_SOP)
      segments = segments + 1;
    if (system.tx_control.tx_ready) begin
      if (sent < MOST_WORDS) begin
        sent_word[sent] = payload_in;
        $fwrite(sent_file, "%0d %04h\n", sent, payload_in);
      end
      sent = sent + 1;
      history <= stream[46:16];
    end
  end

  // Pair each delivered word with the word sent at the same position. The framing delivers
  // every word that the TX took, in order, so the n-th valid word is the n-th word sent.
  integer slot = -1;
  integer compared = 0, bit_errors = 0, word_errors = 0, skipped = 0, seeds = 0, early = 0;
  bit     scanning = 0;
  always @(posedge system.word_clk_rx) if (!stopped) begin
    if (system.rx_control.started)
      seeds = seeds + 1;
    if (payload_valid && slot + 1 < MOST_WORDS) begin
      slot = slot + 1;
      scanning = 1;
      $fwrite(received_file, "%0d 1 %04h\n", slot, payload_out);
      if (slot >= sent) begin
        early = early + 1;
      end else begin
        compared = compared + 1;
        if (payload_out !== sent_word[slot]) begin
          word_errors = word_errors + 1;
          bit_errors = bit_errors + $countones(payload_out ^ sent_word[slot]);
          if (word_errors <= 10)
            $display("prbs31_tb: word %0d received %04h, sent %04h", slot, payload_out, sent_word[slot]);
        end
        if (compared % progress_words == 0)
          $display("prbs31_tb: %0d bits compared, %0d bit errors, %0d words skipped, word clock %0d",
                   16 * compared, bit_errors, skipped, word_clocks);
      end
    end
  end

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

  // wait until the last offset has passed, so that every sample lies in the past
  always @(posedge system.rx.ck) if (scanning) begin
    #(slicer_aperture_ps + scan_reach_ps + 1.0);
    measure(0, $realtime - scan_reach_ps - 1.0);
  end

  always @(posedge system.rx.ckb) if (scanning) begin
    #(slicer_aperture_ps + scan_reach_ps + 1.0);
    measure(1, $realtime - scan_reach_ps - 1.0);
  end

  // Train, then compare payload up to the word count
  initial begin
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
      $display("prbs31_tb: sending PRBS31 payload until %0d words are compared", words);
      while (compared < words && word_clocks < train_limit + 2 * words + 1000)
        @(posedge system.word_clk_rx);
      repeat (2) @(posedge system.word_clk_rx);
    end
    @(negedge system.word_clk_rx);
    finish();
  end

  task automatic finish();
    stopped = 1;
    $fclose(sent_file);
    $fclose(received_file);
    $display("words_sent = %0d", sent);
    $display("words_compared = %0d", compared);
    $display("bits_compared = %0d", 16 * compared);
    $display("bit_errors = %0d", bit_errors);
    $display("word_errors = %0d", word_errors);
    $display("words_skipped = %0d", skipped);
    $display("words_early = %0d", early);
    $display("keystream_starts = %0d", seeds);
    $display("payload_segments = %0d", segments);
    $display("word_clocks = %0d", word_clocks);
    $display("final_state = %0d", system.state);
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

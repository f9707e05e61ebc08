// Training from cold on the model
`timescale 1ps/1fs
module train_tb;
  import model_params::*;

  reg [8*256-1:0] parameter_file, eye_prefix;
  real  tx_clock_start_ps = 100.0;
  real  data_delay_ps = 0.0;
  real  tx_reset_ps = 572.0;
  real  rx_reset_ps = 572.0;
  real  tx_logic_reset_ps = 2000.0;
  real  rx_logic_reset_ps = 2000.0;
  integer limit = 4000;
  integer eye_bits = 320;

  logic tck = 0;
  logic rstb_tx = 0, rstb_rx = 0, rst_n_tx = 0, rst_n_rx = 0;
  logic [15:0] payload_in = 16'h0000, payload_out, reg_rdata;
  logic tx_ready, payload_valid;

  lane_system system (
    .tck(tck), .rstb_tx(rstb_tx), .rstb_rx(rstb_rx), .rst_n_tx(rst_n_tx), .rst_n_rx(rst_n_rx),
    .data_delay_ps(data_delay_ps), .drift_ps(0.0), .sync_random(1'b0), .ack_cut(1'b0),
    .payload_in(payload_in), .tx_ready(tx_ready), .payload_out(payload_out),
    .payload_valid(payload_valid), .reg_addr(5'd0), .reg_write(1'b0), .reg_wdata(16'h0000),
    .reg_rdata(reg_rdata));

  // read the set-up
  initial begin
    if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "train_tb: give +params=FILE");
    void'($value$plusargs("tx_clock_start_ps=%f", tx_clock_start_ps));
    void'($value$plusargs("data_delay_ps=%f", data_delay_ps));
    void'($value$plusargs("tx_reset_ps=%f", tx_reset_ps));
    void'($value$plusargs("rx_reset_ps=%f", rx_reset_ps));
    void'($value$plusargs("tx_logic_reset_ps=%f", tx_logic_reset_ps));
    void'($value$plusargs("rx_logic_reset_ps=%f", rx_logic_reset_ps));
    void'($value$plusargs("limit=%d", limit));
    if (!$value$plusargs("eye=%s", eye_prefix)) eye_prefix = 0;
    load(parameter_file);
  end

  // bench clock: rising source crossings at start + k * period
  initial begin
    #1;
    #(tx_clock_start_ps - 1.0);
    forever begin tck = 1; #(clock_period_ps / 2); tck = 0; #(clock_period_ps / 2); end
  end

  // resets
  initial begin #1; #(tx_reset_ps - 1.0) rstb_tx = 1; end
  initial begin #1; #(rx_reset_ps - 1.0) rstb_rx = 1; end
  initial begin #1; #(tx_logic_reset_ps - 1.0) rst_n_tx = 1; end
  initial begin #1; #(rx_logic_reset_ps - 1.0) rst_n_rx = 1; end

  // word phases: the index of the quarter-rate edge that starts a word, counted from the
  // first rising edge after the divider's reset
  integer ck4_edges = -1, ck4r_edges = -1, tx_word_edge = -1, rx_word_edge = -1;
  always @(posedge system.ck4) ck4_edges = ck4_edges + 1;
  always @(posedge system.ck4r) ck4r_edges = ck4r_edges + 1;
  always @(negedge system.word_clk_tx) if (rst_n_tx) tx_word_edge = ck4_edges;
  always @(negedge system.word_clk_rx) if (rst_n_rx) rx_word_edge = ck4r_edges;

  // count word clocks from the RX die's reset release
  integer word_clocks = 0;
  always @(posedge system.word_clk_rx) if (rst_n_rx) word_clocks = word_clocks + 1;

  // trace the sequencer a word clock a line when asked: state, codes, cal and PRBS7 errors,
  // each line numbered by its own count, and note the line on which the duty step starts
  reg [8*256-1:0] trace_file;
  integer trace = 0;
  integer trace_lines = 0;
  integer duty_line = -1;
  initial if ($value$plusargs("trace=%s", trace_file)) begin
    trace = $fopen(trace_file, "w");
    $fwrite(trace, "# word_clock state delay trim_a trim_b cal word_errors\n");
  end
  always @(posedge system.word_clk_rx)
    if (rst_n_rx) begin
      trace_lines = trace_lines + 1;
      if (duty_line < 0 && system.rx_control.duty_start)
        duty_line = trace_lines;
      if (trace != 0)
        $fwrite(trace, "%0d %0d %0d %0d %0d %0d %0d\n", trace_lines, system.state, system.delay, system.trim_a,
                system.trim_b, system.cal, system.rx_control.word_errors);
    end

  integer file;
  real first_change, start, stop, moment;

  initial begin
    wait (rst_n_rx);
    wait (system.done || system.error || word_clocks >= limit);
    $display("train_tb: %0s after %0d word clocks, state %0d cause %0d", system.done ? "done" : "stopped",
             word_clocks, system.state, system.cause);
    $display("train_word_clocks = %0d", word_clocks);
    $display("train_done = %0d", system.done ? 1 : 0);
    $display("trim_a_code = %0d", system.trim_a);
    $display("trim_b_code = %0d", system.trim_b);
    $display("delay_code = %0d", system.delay);
    $display("duty_code = %0d", system.dc);
    $display("rp_code = %0d", system.rp);
    $display("slip = %0d", system.slip);
    $display("tx_word_phase = %0d", tx_word_edge % 4);
    $display("rx_word_phase = %0d", rx_word_edge % 4);
    $display("cause = %0d", system.cause);
    if (duty_line >= 0)
      $display("train_tb: duty step from trace line %0d", duty_line);
    if (system.done && eye_prefix != 0) dump_eye();
    $finish;
  end

  // Record the slicer input on a 1 ps grid over eye_bits bits of payload, the bits the
  // driver sent over the same time, and the slicers' sampling instants.
  task automatic dump_eye();
    // Start once the TX has taken 18 payload words, so that the window holds scrambled
    // payload and no lead, SOP or header, from the same keystream word as before blocks
    for (int taken = 0; taken < 18; ) begin
      @(posedge system.word_clk_tx);
      if (system.tx_control.tx_ready)
        taken = taken + 1;
    end
    @(system.tx_level);
    first_change = $realtime;
    start = first_change + 4 * ui_ps;
    stop = start + eye_bits * ui_ps;
    file = $fopen({eye_prefix, ".bits"}, "w");
    $fwrite(file, "# start_ps %0.4f ui_ps %0.4f\n", start, ui_ps);
    fork
      begin
        for (int bit_index = 0; bit_index < eye_bits + 64; bit_index++) begin
          #(start + (bit_index + 0.5) * ui_ps - $realtime);
          $fwrite(file, "%0d\n", system.tx_level > 0.0 ? 1 : 0);
        end
        $fclose(file);
      end
      begin
        integer wave, instants;
        wave = $fopen({eye_prefix, ".wave"}, "w");
        instants = $fopen({eye_prefix, ".instants"}, "w");
        fork
          begin
            #(start + 60 * ui_ps - $realtime);
            for (moment = $realtime; moment < stop + 64 * ui_ps; moment = moment + 1.0) begin
              #(moment - $realtime);
              $fwrite(wave, "%0.3f %0.6g\n", $realtime, system.rx.afe.slicer_input($realtime));
            end
          end
          begin
            while ($realtime < stop + 60 * ui_ps) begin
              @(posedge system.rx.ck);
              $fwrite(instants, "%0.3f 0\n", $realtime + slicer_aperture_ps);
            end
          end
          begin
            while ($realtime < stop + 60 * ui_ps) begin
              @(posedge system.rx.ckb);
              $fwrite(instants, "%0.3f 1\n", $realtime + slicer_aperture_ps);
            end
          end
        join
        $fclose(wave);
        $fclose(instants);
      end
    join
  endtask

endmodule

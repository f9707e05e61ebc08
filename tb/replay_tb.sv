// Lane stimulus replayed on the model
`timescale 1ps/1fs
module replay_tb;
  import model_params::*;

  reg [8*256-1:0] parameter_file, stream_file, output_prefix;
  real tx_clock_start_ps, tx_reset_ps, rx_reset_ps, idle_release_ps, launch_ps;
  real delay_switch_ps, start_ps, stop_ps;
  integer words, file, count, rp_value, trim_a_value, trim_b_value, delay_value, duty_value;

  logic tck = 0, rx_clock, rstb_tx = 0, rstb_rx = 0, idle = 1;
  logic ck4, ck4r, wire_ready, pad_ready, ready;
  logic [3:0] d = 4'b0000, q;
  logic [5:0] delay_code = 6'd0;
  logic [3:0] streams [0:8191];
  real level;
  real wire_step [0:STEPS-1];
  real pad_step [0:STEPS-1];

  lane_tx_model tx (.ckin(tck), .rstb(rstb_tx), .d(d), .idle(idle), .rp(rp_value[2:0]), .ck4(ck4),
                    .level(level), .wire_step(wire_step), .wire_ready(wire_ready));
  route_model route (.near(wire_step), .near_ready(wire_ready), .far(pad_step), .far_ready(pad_ready));
  clock_lane_model clock_lane (.ck8(tx.ck8), .pad(rx_clock));
  lane_rx_model rx (.pad_step(pad_step), .pad_ready(pad_ready), .level(level), .ckin(rx_clock), .rstb(rstb_rx),
                    .cal(1'b0), .trim_a(trim_a_value[5:0]), .trim_b(trim_b_value[5:0]), .delay_code(delay_code),
                    .duty_code(duty_value[4:0]), .drift_ps(0.0), .q(q), .ck4r(ck4r), .ready(ready));

  // read the lane's timing, codes and four quarter-rate streams, one line a word period
  initial begin
    if (!$value$plusargs("params=%s", parameter_file) || !$value$plusargs("streams=%s", stream_file)
        || !$value$plusargs("out=%s", output_prefix))
      $fatal(1, "replay_tb: give +params, +streams and +out");
    load(parameter_file);
    file = $fopen(stream_file, "r");
    if (file == 0) $fatal(1, "replay_tb: cannot open %0s", stream_file);
    count = $fscanf(file, "%f %f %f %f %f %f %f %f\n", tx_clock_start_ps, tx_reset_ps, rx_reset_ps,
                    idle_release_ps, launch_ps, delay_switch_ps, start_ps, stop_ps);
    count = count + $fscanf(file, "%d %d %d %d %d %d\n", rp_value, trim_a_value, trim_b_value, delay_value,
                            duty_value, words);
    if (count != 14 || words > 8192) $fatal(1, "replay_tb: bad header in %0s", stream_file);
    for (int word = 0; word < words; word++)
      if ($fscanf(file, "%b\n", streams[word]) != 1) $fatal(1, "replay_tb: short stream file");
    $fclose(file);
  end

  // bench clock, resets, idle, the delay code and the streams at the lane's times
  initial begin
    #1;
    #(tx_clock_start_ps - 1.0);
    forever begin tck = 1; #(clock_period_ps / 2); tck = 0; #(clock_period_ps / 2); end
  end
  initial begin #1; #(tx_reset_ps - 1.0) rstb_tx = 1; end
  initial begin #1; #(rx_reset_ps - 1.0) rstb_rx = 1; end
  initial begin #1; #(idle_release_ps - 1.0) idle = 0; end
  initial begin #1; #(delay_switch_ps - 1.0) delay_code = delay_value[5:0]; end
  initial begin
    #1;
    for (int word = 0; word < words; word++) begin
      #(launch_ps + word * 4 * ui_ps - $realtime);
      d = streams[word];
    end
  end

  // the quarter-rate clocks' rising edges and the demux outputs at each ck4r rising edge
  integer edges_file;
  initial edges_file = 0;
  always @(posedge ck4) if (edges_file != 0) $fwrite(edges_file, "tx %0.3f\n", $realtime);
  always @(posedge ck4r) if (edges_file != 0) $fwrite(edges_file, "rx %0.3f %b\n", $realtime, q);

  // slicer input on a 1 ps grid over the window
  integer wave;
  initial begin
    #1;
    edges_file = $fopen({output_prefix, ".edges"}, "w");
    wait (ready);
    #(start_ps - $realtime);
    wave = $fopen({output_prefix, ".wave"}, "w");
    while ($realtime <= stop_ps) begin
      $fwrite(wave, "%0.3f %0.6g\n", $realtime, rx.afe.slicer_input($realtime));
      #1;
    end
    $fclose(wave);
    $fclose(edges_file);
    $finish;
  end

endmodule

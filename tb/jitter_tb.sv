// Jitter transfer of the forwarded clock on the model
`timescale 1ps/1fs
module jitter_tb;
  import model_params::*;

  localparam int MOST_TONES = 32;
  localparam real PI = 3.141592653589793;

  reg [8*256-1:0] tone_file;
  integer limit = 4000;
  real    amplitude_ps = 2.0;
  real    settle_ps = 2000.0;
  real    least_span_ps = 300000.0;

  logic [15:0] payload_in = 16'h0000;
  logic [4:0]  reg_addr = 5'd0;
  logic        reg_write = 0;
  logic [15:0] reg_wdata = 16'h0000;

  `include "lane_bench.svh"

  // Read the set-up and the tones, one frequency in Hz a line
  real    tone_hz [0:MOST_TONES-1];
  integer tones = 0;
  integer edges_file;
  initial begin
    integer file, count;
    real frequency;
    read_setup("jitter_tb");
    if (!$value$plusargs("tones=%s", tone_file)) $fatal(1, "jitter_tb: give +tones=FILE");
    void'($value$plusargs("limit=%d", limit));
    void'($value$plusargs("amplitude_ps=%f", amplitude_ps));
    void'($value$plusargs("settle_ps=%f", settle_ps));
    void'($value$plusargs("least_span_ps=%f", least_span_ps));
    if (amplitude_ps <= 0.0 || amplitude_ps > clock_period_ps / 8) $fatal(1, "jitter_tb: amplitude out of range");
    file = $fopen(tone_file, "r");
    if (file == 0) $fatal(1, "jitter_tb: cannot open %0s", tone_file);
    while (!$feof(file) && tones < MOST_TONES) begin
      count = $fscanf(file, "%f\n", frequency);
      if (count == 1) begin
        if (frequency <= 0.0) $fatal(1, "jitter_tb: a tone must have a positive frequency");
        tone_hz[tones] = frequency;
        tones = tones + 1;
      end else if (!$feof(file)) begin
        $fatal(1, "jitter_tb: unreadable line in %0s", tone_file);
      end
    end
    $fclose(file);
    if (tones == 0) $fatal(1, "jitter_tb: %0s holds no tone", tone_file);
    edges_file = $fopen({prefix, ".edges"}, "w");
    if (edges_file == 0) $fatal(1, "jitter_tb: cannot write %0s.edges", prefix);
    $fwrite(edges_file, "# tone index frequency_hz start_ps measure_ps stop_ps | edge kind time_ps\n");
  end

  // TX bench clock with a sinusoidal phase modulation: the k-th edge comes at its nominal
  // moment start + k T/2 plus a sin(2 pi f (t - tone_start)) while a tone is on. Each tone
  // spans whole periods, so the phase is continuous at both of its ends.
  real tone_start = 0.0;
  real tone_stop = -1.0;
  real tone_frequency = 0.0;

  function automatic real displacement(input real moment);
    if (moment < tone_start || moment >= tone_stop) return 0.0;
    return amplitude_ps * $sin(2.0 * PI * tone_frequency * 1.0e-12 * (moment - tone_start));
  endfunction

  initial begin
    integer edge_index;
    real nominal;
    edge_index = 0;
    wait (loaded);
    #1;
    forever begin
      nominal = tx_clock_start_ps + edge_index * clock_period_ps / 2;
      #(nominal + displacement(nominal) - $realtime);
      tck = (edge_index % 2 == 0);
      edge_index = edge_index + 1;
    end
  end

  // count word clocks from the RX die's reset release
  integer word_clocks = 0;
  always @(posedge system.word_clk_rx) if (rst_n_rx) word_clocks = word_clocks + 1;

  // Record every ck8 edge, each of which sends a bit, and every sampling instant
  bit recording = 0;
  always @(system.tx.ck8) if (recording) $fwrite(edges_file, "edge x %0.4f\n", $realtime);
  always @(posedge system.rx.ck) if (recording) $fwrite(edges_file, "edge a %0.4f\n", $realtime + slicer_aperture_ps);
  always @(posedge system.rx.ckb) if (recording) $fwrite(edges_file, "edge b %0.4f\n", $realtime + slicer_aperture_ps);

  // The first time at which the step response at the far pads (or at the slicer input, when
  // at_slicer is set) reaches half its peak, by linear interpolation
  function automatic real half_peak(input bit at_slicer);
    real peak, value, previous;
    peak = 0.0;
    for (int n = 0; n < STEPS; n++) begin
      value = at_slicer ? system.rx.afe.step[n] : system.route.far[n];
      if (value > peak) peak = value;
    end
    previous = 0.0;
    for (int n = 0; n < STEPS; n++) begin
      value = at_slicer ? system.rx.afe.step[n] : system.route.far[n];
      if (n > 0 && value >= peak / 2) return n - 1 + (peak / 2 - previous) / (value - previous);
      previous = value;
    end
    return -1.0;
  endfunction

  // Train with the clock clean, then send each tone in turn
  initial begin
    real span, reference, shift;
    integer periods;
    wait (rst_n_rx);
    wait (system.done || system.error || word_clocks >= limit);
    $display("jitter_tb: %0s after %0d word clocks, state %0d cause %0d", system.done ? "done" : "stopped",
             word_clocks, system.state, system.cause);
    $display("train_word_clocks = %0d", word_clocks);
    $display("train_done = %0d", system.done ? 1 : 0);
    $display("delay_code = %0d", system.delay);
    $display("clock_lane_ps = %0.4f", clock_lane_ps);
    $display("pad_latency_ps = %0.4f",
             ser_mux2_ps + tx_drv_ps - 0.6931 * tx_drv_edge_ps + half_peak(0));
    $display("data_latency_ps = %0.4f",
             ser_mux2_ps + tx_drv_ps - 0.6931 * tx_drv_edge_ps + half_peak(1));
    // ck rises on a rising ck8 edge and ckb on a falling one, each moved by the duty trim
    reference = duty_offset_at(16.0);
    shift = 0.5 * (duty_offset_at(real'(system.dc)) - reference);
    $display("duty_code = %0d", system.dc);
    $display("clock_latency_a_ps = %0.4f",
             clock_lane_ps + rx_clk_rcv_ps + delay_at(real'(system.delay)) - shift + slicer_aperture_ps);
    $display("clock_latency_b_ps = %0.4f",
             clock_lane_ps + rx_clk_rcv_ps + delay_at(real'(system.delay)) + reference + shift + slicer_aperture_ps);
    $display("amplitude_ps = %0.4f", amplitude_ps);
    if (system.done) begin
      recording = 1;
      for (int k = 0; k < tones; k++) begin
        periods = $rtoi(least_span_ps * tone_hz[k] * 1.0e-12 + 0.999999);
        span = periods / (tone_hz[k] * 1.0e-12);
        tone_frequency = tone_hz[k];
        tone_start = $realtime + 1.0;
        tone_stop = tone_start + span;
        $fwrite(edges_file, "tone %0d %0.6e %0.4f %0.4f %0.4f\n", k, tone_hz[k], tone_start, tone_start + settle_ps,
                tone_stop);
        $display("jitter_tb: tone %0d at %0.4g Hz, %0d periods from %0.1f ns", k, tone_hz[k], periods,
                 tone_start / 1000.0);
        #(span + settle_ps);
      end
      recording = 0;
    end
    $display("final_delay = %0d", system.delay);
    $display("final_duty = %0d", system.dc);
    $display("tones = %0d", tones);
    $fclose(edges_file);
    $finish;
  end

endmodule

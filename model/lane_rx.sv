// Receiver model
`timescale 1ps/1fs
module lane_rx_model (
  input  real        pad_step [0:model_params::STEPS-1],
  input  logic       pad_ready,
  input  real        level,
  input  logic       ckin,
  input  logic       rstb,
  input  logic       cal,
  input  logic [5:0] trim_a,
  input  logic [5:0] trim_b,
  input  logic [5:0] delay_code,
  input  logic [4:0] duty_code,
  input  real        drift_ps,
  output logic [3:0] q,
  output logic       ck4r,
  output logic       ready
);
  import model_params::*;

  logic ckr, ck, ckb, decision_a, decision_b;
  real  offset_a, offset_b, noise_a, noise_b;

  // Random noise and jitter, both off unless a plusarg sets them. Each slicer draws its own
  // Gaussian input-referred noise (mV rms) for every decision, and each sampling instant
  // its own Gaussian jitter (ps rms), from fixed seeds. $dist_normal returns an integer,
  // so each draw is taken in millionths of its rms.
  localparam int DRAW = 1000000;
  real    noise_mv = 0.0;
  real    jitter_ps = 0.0;
  integer noise_seed = 1;
  integer seed_noise_a, seed_noise_b, seed_jitter_a, seed_jitter_b;

  initial begin
    void'($value$plusargs("slicer_noise_mv=%f", noise_mv));
    void'($value$plusargs("jitter_ps=%f", jitter_ps));
    void'($value$plusargs("noise_seed=%d", noise_seed));
    if (noise_mv < 0.0 || jitter_ps < 0.0) $fatal(1, "model: noise and jitter must not be negative");
    seed_noise_a = noise_seed;
    seed_noise_b = noise_seed + 1000003;
    seed_jitter_a = noise_seed + 2000006;
    seed_jitter_b = noise_seed + 3000009;
  end

  // input stage
  rx_afe_model afe (.pad(pad_step), .pad_ready(pad_ready), .level(level), .cal(cal), .ready(ready));

  // forwarded clock and its delay
  clk_rcv_model #(.RECEIVER(1)) receiver (.in(ckin), .out(ckr));
  clk_dly_model delay (.in(ckr), .code(delay_code), .duty(duty_code), .drift_ps(drift_ps), .outp(ck), .outn(ckb));

  // half-rate slicers, A on ck and B on ckb
  slicer_model #(.SIDE(0)) slicer_a (.trim(trim_a), .q(decision_a));
  slicer_model #(.SIDE(1)) slicer_b (.trim(trim_b), .q(decision_b));

  // Sample the slicer input at each edge plus the aperture and any jitter. A negative sum
  // samples the recent past, which the input stage keeps. The decision still leaves the
  // latch a decision time after the edge.
  always @(posedge ck) begin
    offset_a = slicer_aperture_ps;
    if (jitter_ps > 0.0) offset_a += 1.0e-6 * jitter_ps * $dist_normal(seed_jitter_a, 0, DRAW);
    if (offset_a > 0) #(offset_a);
    noise_a = noise_mv > 0.0 ? 1.0e-9 * noise_mv * $dist_normal(seed_noise_a, 0, DRAW) : 0.0;
    slicer_a.decide(afe.slicer_input($realtime + (offset_a > 0 ? 0.0 : offset_a)) + noise_a,
                    offset_a > 0 ? offset_a : 0.0);
  end

  always @(posedge ckb) begin
    offset_b = slicer_aperture_ps;
    if (jitter_ps > 0.0) offset_b += 1.0e-6 * jitter_ps * $dist_normal(seed_jitter_b, 0, DRAW);
    if (offset_b > 0) #(offset_b);
    noise_b = noise_mv > 0.0 ? 1.0e-9 * noise_mv * $dist_normal(seed_noise_b, 0, DRAW) : 0.0;
    slicer_b.decide(afe.slicer_input($realtime + (offset_b > 0 ? 0.0 : offset_b)) + noise_b,
                    offset_b > 0 ? offset_b : 0.0);
  end

  // quarter-rate clock and demux
  div2_model #(.RECEIVER(1)) divider (.ckp(ck), .rstb(rstb), .q(ck4r));
  demux2_model demux_a (.d(decision_a), .ckp(ck4r), .q0(q[0]), .q1(q[1]));
  demux2_model demux_b (.d(decision_b), .ckp(ck4r), .q0(q[2]), .q1(q[3]));

endmodule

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
  input  real        drift_ps,
  output logic [3:0] q,
  output logic       ck4r,
  output logic       ready
);
  import model_params::*;

  logic ckr, ck, ckb, decision_a, decision_b;

  // input stage
  rx_afe_model afe (.pad(pad_step), .pad_ready(pad_ready), .level(level), .cal(cal), .ready(ready));

  // forwarded clock and its delay
  clk_rcv_model #(.RECEIVER(1)) receiver (.in(ckin), .out(ckr));
  clk_dly_model delay (.in(ckr), .code(delay_code), .drift_ps(drift_ps), .outp(ck), .outn(ckb));

  // half-rate slicers, A on ck and B on ckb
  slicer_model #(.SIDE(0)) slicer_a (.trim(trim_a), .q(decision_a));
  slicer_model #(.SIDE(1)) slicer_b (.trim(trim_b), .q(decision_b));

  // Sample the slicer input at each edge plus the aperture. A negative aperture samples
  // the recent past, which the input stage keeps.
  always @(posedge ck) begin
    if (slicer_aperture_ps > 0) #(slicer_aperture_ps);
    slicer_a.decide(afe.slicer_input($realtime + (slicer_aperture_ps > 0 ? 0.0 : slicer_aperture_ps)),
                    slicer_aperture_ps > 0 ? slicer_aperture_ps : 0.0);
  end

  always @(posedge ckb) begin
    if (slicer_aperture_ps > 0) #(slicer_aperture_ps);
    slicer_b.decide(afe.slicer_input($realtime + (slicer_aperture_ps > 0 ? 0.0 : slicer_aperture_ps)),
                    slicer_aperture_ps > 0 ? slicer_aperture_ps : 0.0);
  end

  // quarter-rate clock and demux
  div2_model #(.RECEIVER(1)) divider (.ckp(ck), .rstb(rstb), .q(ck4r));
  demux2_model demux_a (.d(decision_a), .ckp(ck4r), .q0(q[0]), .q1(q[1]));
  demux2_model demux_b (.d(decision_b), .ckp(ck4r), .q0(q[2]), .q1(q[3]));

endmodule

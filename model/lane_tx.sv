// Transmitter model
`timescale 1ps/1fs
module lane_tx_model (
  input  logic       ckin,
  input  logic       rstb,
  input  logic [3:0] d,
  input  logic       idle,
  input  logic [2:0] rp,
  output logic       ck4,
  output real        level,
  output real        wire_step [0:model_params::STEPS-1],
  output logic       wire_ready
);
  logic ck8, s0, s1, ser;
  real  drive_step [0:model_params::STEPS-1];
  logic drive_ready;

  // clock receiver and quarter-rate divider
  clk_rcv_model #(.RECEIVER(0)) receiver (.in(ckin), .out(ck8));
  div2_model #(.RECEIVER(0)) divider (.ckp(ck8), .rstb(rstb), .q(ck4));

  // 4:2:1 serialiser
  ser_mux2_model mux0 (.d0(d[0]), .d1(d[2]), .ckp(ck4), .q(s0));
  ser_mux2_model mux1 (.d0(d[1]), .d1(d[3]), .ckp(ck4), .q(s1));
  ser_mux2_model mux2 (.d0(s0), .d1(s1), .ckp(ck8), .q(ser));

  // capacitive-resistively driven wire
  tx_drv_model driver (.ser(ser), .idle(idle), .level(level), .step(drive_step), .step_ready(drive_ready));
  crdw_model crdw (.drive(drive_step), .drive_ready(drive_ready), .rp(rp),
                   .wire_step(wire_step), .wire_ready(wire_ready));

endmodule

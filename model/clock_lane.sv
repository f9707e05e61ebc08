// Forwarded clock lane model
`timescale 1ps/1fs
module clock_lane_model (
  input  logic ck8,
  output logic pad
);
  import model_params::*;

  // pass every edge of the TX clock to the RX clock pad after the lane's latency
  always @(ck8) pad <= #(clock_lane_ps) ck8;

endmodule

// Clock receiver model
`timescale 1ps/1fs
module clk_rcv_model #(parameter bit RECEIVER = 0) (
  input  logic in,
  output logic out
);
  import model_params::*;

  // pass every edge after the receiver's latency
  always @(in) out <= #(RECEIVER ? rx_clk_rcv_ps : tx_clk_rcv_ps) in;

endmodule

// Divide-by-two model
`timescale 1ps/1fs
module div2_model #(parameter bit RECEIVER = 0) (
  input  logic ckp,
  input  logic rstb,
  output logic q
);
  import model_params::*;

  int   edges;
  logic state;

  // Hold q low in reset. The reset is retimed through flops on ckp, so q first rises on
  // the rising edge that the block runs counted from the reset's release, then toggles
  // on every rising edge.
  always @(posedge ckp or negedge rstb)
    if (!rstb) begin
      edges = 0;
      state = 0;
      q <= 0;
    end else begin
      edges = edges + 1;
      if (edges >= (RECEIVER ? rx_div2_reset_edges : tx_div2_reset_edges)) begin
        state = !state;
        q <= #(RECEIVER ? rx_div2_ps : tx_div2_ps) state;
      end
    end

endmodule

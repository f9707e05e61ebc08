// Half-rate 2:1 serialiser model
`timescale 1ps/1fs
module ser_mux2_model (
  input  logic d0,
  input  logic d1,
  input  logic ckp,
  output logic q
);
  import model_params::*;

  logic held;

  // both inputs taken on the rising edge, d0 out while ckp is high and d1 while it is low
  always @(ckp)
    if (ckp) begin
      held = d1;
      q <= #(ser_mux2_ps) d0;
    end else begin
      q <= #(ser_mux2_ps) held;
    end

endmodule

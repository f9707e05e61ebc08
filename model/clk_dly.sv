// Switched-load clock delay model
`timescale 1ps/1fs
module clk_dly_model (
  input  logic       in,
  input  logic [5:0] code,
  input  real        drift_ps,
  output logic       outp,
  output logic       outn
);
  import model_params::*;

  real delay;

  // Each edge takes the delay of the code it meets, from the block runs' table by linear
  // interpolation, plus any drift the testbench applies. outn is the complement, its
  // rising edge offset by the measured duty error.
  always @(in) begin
    delay = delay_at(real'(code)) + drift_ps;
    outp <= #(delay) in;
    outn <= #(delay + (in ? -ckb_offset_ps : ckb_offset_ps)) !in;
  end

endmodule

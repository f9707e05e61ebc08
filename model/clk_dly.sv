// Switched-load clock delay model
`timescale 1ps/1fs
module clk_dly_model (
  input  logic       in,
  input  logic [5:0] code,
  input  logic [4:0] duty,
  input  real        drift_ps,
  output logic       outp,
  output logic       outn
);
  import model_params::*;

  real delay, reference, shift;

  // Each edge takes the delay of the code it meets, from the block runs' table by linear
  // interpolation, plus any drift the testbench applies. outn is the complement, its rising
  // edge offset from half a period by the duty table's value at the duty code. The duty trim
  // is an offset at the receiver's input, so it moves outp's rising edge and outn's rising
  // edge apart by half the change from code 16 each, and their mean stays where it was.
  always @(in) begin
    delay = delay_at(real'(code)) + drift_ps;
    reference = duty_offset_at(16.0);
    shift = 0.5 * (duty_offset_at(real'(duty)) - reference);
    outp <= #(in ? delay - shift : delay + shift) in;
    outn <= #(in ? delay - reference - shift : delay + reference + shift) !in;
  end

endmodule

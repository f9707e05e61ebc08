// 1:2 receive demux model
`timescale 1ps/1fs
module demux2_model (
  input  logic d,
  input  logic ckp,
  output logic q0,
  output logic q1
);
  import model_params::*;

  logic rise_bit, fall_bit;

  // take d a capture delay after each edge of ckp, and move both bits to the outputs
  // early in the low phase so that q0 and q1 change together
  always @(posedge ckp) begin
    #(demux_capture_ps) rise_bit = d;
  end

  always @(negedge ckp) begin
    #(demux_capture_ps) fall_bit = d;
    #(demux_output_ps - demux_capture_ps) begin
      q0 = rise_bit;
      q1 = fall_bit;
    end
  end

endmodule

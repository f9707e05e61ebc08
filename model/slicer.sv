// StrongARM slicer and SR latch model
`timescale 1ps/1fs
module slicer_model #(parameter int SIDE = 0) (
  input  logic [5:0] trim,
  output logic       q
);
  import model_params::*;

  real threshold;

  // q = 1 when v - offset - trim(code) > 0. The offset is the whole path's (rx_afe and
  // slicer, measured with cal asserted) and the trim table gives the shift of the trip
  // point, both at the slicer input. v is taken at the clock edge plus the aperture, and
  // the SR latch holds q from the decision time after the edge until the next decision.
  task automatic decide(input real v, input real since_edge_ps);
    threshold = 1.0e-3 * (slicer_offset_mv[SIDE] + trim_at(real'(trim)));
    q <= #(slicer_decision_ps - since_edge_ps) (v > threshold);
  endtask

endmodule

// Interposer route and pads model
`timescale 1ps/1fs
module route_model (
  input  real  near [0:model_params::STEPS-1],
  input  logic near_ready,
  output real  far [0:model_params::STEPS-1],
  output logic far_ready
);
  import model_params::*;

  real smooth [0:STEPS-1];
  real sum, weight;
  int  width, shift;

  // far(t) = sum over k of tap[k] near(t - k * step), the pulse response of the route with
  // both pads as an FIR whose taps lie route_step_ps apart, linear in between. The linear
  // pieces are applied once, as a triangle of half-width route_step_ps on the input.
  initial begin
    far_ready = 0;
    wait (near_ready);
    width = $rtoi(route_step_ps);
    if (width < 1 || route_step_ps != width) $fatal(1, "model: route taps must lie a whole number of ps apart");
    for (int n = 0; n < STEPS; n++) begin
      sum = 0.0;
      for (int u = 1 - width; u < width; u++) begin
        weight = 1.0 - (u < 0 ? -u : u) / route_step_ps;
        if (n - u >= 0 && n - u < STEPS) sum = sum + weight * near[n - u];
      end
      smooth[n] = sum;
    end
    for (int n = 0; n < STEPS; n++) begin
      sum = 0.0;
      for (int k = 0; k < route_taps && k * width <= n; k++) sum = sum + route_tap[k] * smooth[n - k * width];
      far[n] = sum;
    end
    far_ready = 1;
  end

endmodule

// Wire driver model
`timescale 1ps/1fs
module tx_drv_model (
  input  logic ser,
  input  logic idle,
  output real  level,
  output real  step [0:model_params::STEPS-1],
  output logic step_ready
);
  import model_params::*;

  // Level -1 or +1 with data and 0 in electrical idle, where both outputs are low. The
  // edge is first order, so the level changes ln 2 edge times ahead of the measured
  // zero crossing.
  always @(ser or idle)
    level <= #(tx_drv_ps - 0.6931 * tx_drv_edge_ps) idle ? 0.0 : (ser ? 1.0 : -1.0);

  // differential output for a unit change of level: amplitude * (1 - exp(-t / edge))
  initial begin
    step_ready = 0;
    wait (loaded);
    for (int n = 0; n < STEPS; n++) step[n] = tx_drv_amplitude_v * (1.0 - $exp(-n / tx_drv_edge_ps));
    step_ready = 1;
  end

endmodule

// Capacitive-resistively driven wire model
`timescale 1ps/1fs
module crdw_model (
  input  real  drive [0:model_params::STEPS-1],
  input  logic drive_ready,
  input  logic [2:0] rp,
  output real  wire_step [0:model_params::STEPS-1],
  output logic wire_ready
);
  import model_params::*;

  real decay, lowpass, previous;

  // Zero-pole pair W(s) = gain (1 + s zero) / (1 + s pole), written as the input's share
  // gain zero/pole plus a first-order low pass of the rest, stepped exactly at 1 ps with
  // the input taken at mid-step.
  initial begin
    wire_ready = 0;
    wait (drive_ready);
    decay = $exp(-1.0 / crdw_pole_ps);
    lowpass = 0.0;
    previous = 0.0;
    for (int n = 0; n < STEPS; n++) begin
      lowpass = decay * lowpass + (1.0 - decay) * 0.5 * (drive[n] + previous);
      previous = drive[n];
      wire_step[n] = crdw_gain * (crdw_zero_ps / crdw_pole_ps * drive[n]
                                  + (1.0 - crdw_zero_ps / crdw_pole_ps) * lowpass);
    end
    wire_ready = 1;
  end

  // the Rp code is a bring-up register; the fit holds for the code the block runs used
  always @(rp)
    if (loaded && rp !== rp_code[2:0])
      $warning("model: Rp code %0d differs from the fitted code %0d", rp, rp_code);

endmodule

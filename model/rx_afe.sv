// Receiver input stage model
`timescale 1ps/1fs
module rx_afe_model (
  input  real  pad [0:model_params::STEPS-1],
  input  logic pad_ready,
  input  real  level,
  input  logic cal,
  output logic ready
);
  import model_params::*;

  localparam int EVENTS = 64;

  real step [0:STEPS-1];
  real fast [0:STEPS-1];
  int  span;
  real decay_pole, decay_coupling, lowpass, coupling, previous, amplified;
  real tail_pole, tail_coupling, dc_gain, share_pole, share_coupling;

  real event_time [0:EVENTS-1];
  real event_change [0:EVENTS-1];
  int  newest = 0;
  real last_level = 0.0;
  real memory_pole = 0.0;
  real memory_coupling = 0.0;
  real memory_time = 0.0;

  // Output for a unit change of the driver's level: gain times a first-order low pass of
  // the pad voltage, through the coupling's first-order high pass
  // (y = x - lowpass(x), time constant afe_highpass_ps).
  initial begin
    ready = 0;
    for (int index = 0; index < EVENTS; index++) begin
      event_time[index] = -1.0e9;
      event_change[index] = 0.0;
    end
    wait (pad_ready);
    decay_pole = $exp(-1.0 / afe_pole_ps);
    decay_coupling = $exp(-1.0 / afe_highpass_ps);
    lowpass = 0.0;
    coupling = 0.0;
    previous = 0.0;
    for (int n = 0; n < STEPS; n++) begin
      lowpass = decay_pole * lowpass + (1.0 - decay_pole) * 0.5 * (pad[n] + previous);
      previous = pad[n];
      amplified = afe_gain * lowpass;
      coupling = decay_coupling * coupling + (1.0 - decay_coupling) * amplified;
      step[n] = amplified - coupling;
    end

    // Beyond the grid only the slow poles remain: the wire's (crdw_pole_ps) and the
    // coupling's. With K the chain's DC gain, the step response there is
    // K tau_h [(zero - pole) / (tau_h - pole) exp(-t / pole) / pole
    //          + (tau_h - zero) / (tau_h - pole) exp(-t / tau_h) / tau_h].
    dc_gain = tx_drv_amplitude_v * crdw_gain * route_dc_gain() * afe_gain;
    share_pole = afe_highpass_ps * (crdw_zero_ps - crdw_pole_ps) / (afe_highpass_ps - crdw_pole_ps);
    share_coupling = afe_highpass_ps * (afe_highpass_ps - crdw_zero_ps) / (afe_highpass_ps - crdw_pole_ps);
    tail_pole = dc_gain * share_pole / crdw_pole_ps;
    tail_coupling = dc_gain * share_coupling / afe_highpass_ps;

    // Let the coupling's term meet the step at the end of the grid, so that the route's
    // long taps leave no step between the two parts.
    tail_coupling = (step[STEPS-1] - tail_pole * $exp(-(STEPS - 1) / crdw_pole_ps))
                    / $exp(-(STEPS - 1) / afe_highpass_ps);

    // Keep the fast part, the step less its slow part, as far as it stays above 0.03% of
    // the swing, so that only the last few changes are summed at each sample.
    span = 2;
    for (int n = 0; n < STEPS; n++) begin
      fast[n] = step[n] - tail(n);
      if (fast[n] > 3.0e-4 * tx_drv_amplitude_v || fast[n] < -3.0e-4 * tx_drv_amplitude_v) span = n + 2;
    end
    if (span > STEPS) $fatal(1, "model: the step response has not settled within %0d ps", STEPS);
    $display("model: input stage step response settles within %0d ps", span);
    ready = 1;
  end

  // each route tap stands for a triangle of route_step_ps ps of the pulse response
  function automatic real route_dc_gain();
    route_dc_gain = 0.0;
    for (int k = 0; k < route_taps; k++) route_dc_gain = route_dc_gain + route_tap[k] * route_step_ps;
  endfunction

  // the slow part of the step response, at any age
  function automatic real tail(input real age);
    tail = tail_pole * $exp(-age / crdw_pole_ps) + tail_coupling * $exp(-age / afe_highpass_ps);
  endfunction

  // the fast part at any age, linear between grid points and zero beyond its span
  function automatic real fast_at(input real age);
    int n;
    if (age >= span - 1) fast_at = 0.0;
    else begin
      n = $rtoi(age);
      fast_at = fast[n] + (fast[n+1] - fast[n]) * (age - n);
    end
  endfunction

  // Record each change of the driver's level. The slow part of every change is kept in
  // two decaying memories, so that only changes within the grid are summed one by one.
  always @(level) begin
    newest = (newest + 1) % EVENTS;
    event_time[newest] = $realtime;
    event_change[newest] = level - last_level;
    last_level = level;
    age_memories($realtime);
    memory_pole = memory_pole + event_change[newest] * tail_pole;
    memory_coupling = memory_coupling + event_change[newest] * tail_coupling;
  end

  task automatic age_memories(input real t);
    memory_pole = memory_pole * $exp(-(t - memory_time) / crdw_pole_ps);
    memory_coupling = memory_coupling * $exp(-(t - memory_time) / afe_highpass_ps);
    memory_time = t;
  endtask

  // Input stage output at time t, which may lie a little before now:
  // v(t) = memories(t) + sum over recent changes of change * fast(t - t_change),
  // where a change recorded after t is taken back out of the memories.
  function automatic real vout(input real t);
    real sum, age;
    int index;
    sum = memory_pole * $exp(-(t - memory_time) / crdw_pole_ps)
        + memory_coupling * $exp(-(t - memory_time) / afe_highpass_ps);
    for (int back = 0; back < EVENTS; back++) begin
      index = (newest - back + EVENTS) % EVENTS;
      age = t - event_time[index];
      if (age >= span) break;
      if (age >= 0.0) sum = sum + event_change[index] * fast_at(age);
      else sum = sum - event_change[index] * tail(age);
    end
    vout = sum;
  endfunction

  // The calibration short holds the inputs together after the coupling capacitors, so the
  // output is zero while cal is asserted. The capacitors keep the pads' level at its
  // release, which the coupling memory takes up.
  function automatic real slicer_input(input real t);
    slicer_input = cal ? 0.0 : vout(t);
  endfunction

  always @(negedge cal) if (ready) begin
    age_memories($realtime);
    memory_coupling = memory_coupling - vout($realtime);
  end

endmodule

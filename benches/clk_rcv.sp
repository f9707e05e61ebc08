Clock receiver at 8 GHz
.param swing=0.3 fullswing=0 coldstart=0
.param vmid={vdd/2} vlo={fullswing ? 0 : vdd/2-swing/2} vhi={fullswing ? vdd : vdd/2+swing/2}
.param startp={coldstart ? vlo : vmid} startn={coldstart ? vhi : vmid}
.param stopped=0 mm1=0.01m mm2=2.11m mm3=-1.94m mm4=-6.3m

* supplies
Vck vddck 0 {vdd}
Vld vddld 0 {vdd}

* 8 GHz bench clock
* Edge k is the rising mean crossing at k*125 ps, 15 ps from 10 % to 90 %. The source
* sits at startp/startn for the operating point and then moves to the waveform.
Vrp rawp 0 pwl(0 {startp} 9.375p {vhi} 53.125p {vhi} 71.875p {vlo} 115.625p {vlo} 134.375p {vhi}) r=9.375p
Vrn rawn 0 pwl(0 {startn} 9.375p {vlo} 53.125p {vlo} 71.875p {vhi} 115.625p {vhi} 134.375p {vlo}) r=9.375p

* clock stop
* With stopped=1 both sides are held at their mean from 2 ns to 7 ns. Edges 16 and 56
* fall on the gate steps, so the stop splits one rising edge at its mean crossing.
Vgate gate 0 pwl(0 1 1.9995n 1 2.0005n 0 6.9995n 0 7.0005n 1)
Bcp cp 0 v = {vmid} + (v(rawp) - {vmid})*(1 - {stopped}*(1 - v(gate)))
Bcn cn 0 v = {vmid} + (v(rawn) - {vmid})*(1 - {stopped}*(1 - v(gate)))
Rcp cp inp 50
Rcn cn inn 50
Cpad_p inp 0 150f
Cpad_n inn 0 150f

* receiver
* Mismatch drawn from numpy default_rng(7), sigma 7.07 mV a device.
Xrcv inp inn ck8 ck8b vddck 0 clk_rcv mm_inp_n={mm1} mm_inp_p={mm2} mm_inn_n={mm3} mm_inn_p={mm4}

* initial state of the receiver
* Hold the outputs in the state that a low clock leaves while the operating point is found.
* The coupling hides the sources' level from the operating point and the hysteresis holds
* either state, so it has two stable solutions and an unstable one between them. Left free,
* Newton found none at ss with fast passives.
.ic v(ck8)=0 v(ck8b)={vdd}

* transmitter clock load: divider and 8 GHz multiplexer
* Static inputs are tied through 1 kohm, as from a logic output.
Rrst rstb vddld 1k
Rd0 d0 0 1k
Rd1 d1 vddld 1k
Xdiv ck8 ck8b rstb ck4 ck4b vddld 0 div2
Xmux d0 d1 ck8 ck8b dq vddld 0 ser_mux2
Cq4 ck4 0 1f
Cq4b ck4b 0 1f
Cdq dq 0 1.15f

.control
let cycles = 24
let duty = vector(cycles)
let delay = vector(cycles)
let skew = vector(cycles)

* cases: nominal, full swing, 0.2 V a side, start from a static differential level
let case = 1
while case <= 4
  if case eq 1
    set label = nominal
  end
  if case eq 2
    set label = fullswing
    alterparam fullswing=1
  end
  if case eq 3
    set label = small
    alterparam fullswing=0
    alterparam swing=0.2
  end
  if case eq 4
    set label = coldstart
    alterparam swing=0.3
    alterparam coldstart=1
  end
  reset
  save ck8 ck8b ck4 ck4b vddck vck#branch
  tran 0.5p 3.2n 0 0.5p
  let half = v(vddck)[0]/2

  * measure every cycle of ck8
  let k = 1
  while k < cycles
    let tbench = k*125p
    meas tran tr when v(ck8)=half rise=1 td=$&tbench
    meas tran tf when v(ck8)=half fall=1 td=$&tr
    meas tran tnext when v(ck8)=half rise=1 td=$&tf
    let tearly = tr - 30p
    meas tran tn when v(ck8b)=half fall=1 td=$&tearly
    let duty[k] = (tf - tr)/(tnext - tr)*100
    let delay[k] = (tr - tbench)*1e12
    let skew[k] = (tn - tr)*1e12
    let k = k + 1
  end

  * settled values from the last eight cycles
  let dutyend = 0
  let delayend = 0
  let skewend = 0
  let k = cycles - 9
  while k < cycles - 1
    let dutyend = dutyend + duty[k]/8
    let delayend = delayend + delay[k]/8
    let skewend = skewend + skew[k]/8
    let k = k + 1
  end
  let dutyerr = abs(dutyend - 50)

  * start-up: first cycle from which duty error and delay stay settled
  let valid = cycles - 1
  let k = cycles - 1
  let settled = 1
  while k >= 1
    if abs(duty[k] - 50) gt 2
      let settled = 0
    end
    if abs(delay[k] - delayend) gt 1.25
      let settled = 0
    end
    if settled eq 1
      let valid = k
    end
    let k = k - 1
  end

  * divider output: duty cycle and q/qb crossing skew
  meas tran qr when v(ck4)=half rise=1 td=2n
  meas tran qf when v(ck4)=half fall=1 td=$&qr
  meas tran qnext when v(ck4)=half rise=1 td=$&qf
  let tearly = qr - 30p
  meas tran qbf when v(ck4b)=half fall=1 td=$&tearly
  let qduty = (qf - qr)/(qnext - qr)*100
  let tck = qr - 60p
  meas tran ckr when v(ck8)=half rise=1 td=$&tck
  let qdelay = (qr - ckr)*1e12
  let qskew = (qbf - qr)*1e12

  meas tran ick avg i(vck) from=2n to=3n
  let power = -ick*v(vddck)[0]*1e3

  echo "clk_rcv: $label case done"
  echo "clk_rcv_duty_pct_$label = $&dutyend"
  echo "clk_rcv_duty_error_pct_$label = $&dutyerr"
  echo "clk_rcv_delay_ps_$label = $&delayend"
  echo "clk_rcv_skew_ps_$label = $&skewend"
  echo "clk_rcv_valid_from_cycle_$label = $&valid"
  echo "clk_rcv_power_mw_$label = $&power"
  echo "div2_duty_pct_$label = $&qduty"
  echo "div2_q_qb_skew_ps_$label = $&qskew"
  echo "div2_clk_to_q_ps_$label = $&qdelay"
  let case = case + 1
end

* stopped clock: 10 mV of either sign on the p-side input nmos alone
alterparam coldstart=0
alterparam stopped=1
alterparam mm2=0
alterparam mm3=0
alterparam mm4=0
foreach offset 10m -10m
  if $offset eq 10m
    set sign = pos
  else
    set sign = neg
  end
  alterparam mm1=$offset
  reset
  save ck8 ck8b ck4 vddck
  * Runs past 3.7 ns use 1 ps steps: with 0.5 ps the minimum step there is finer than
  * the spacing of double-precision time values, and the transient aborts.
  tran 1p 8.5n 0 1p
  let half = v(vddck)[0]/2
  echo "clk_rcv: stopped clock with $offset done"

  * levels during the stop
  meas tran stoplow min v(ck8) from=2.2n to=6.99n
  meas tran stophigh max v(ck8) from=2.2n to=6.99n
  echo "stop_ck8_min_v_$sign = $&stoplow"
  echo "stop_ck8_max_v_$sign = $&stophigh"

  * divider phase: ck4 rises must stay an even number of clock cycles apart
  meas tran qbefore when v(ck4)=half rise=1 td=1.6n
  meas tran qafter when v(ck4)=half rise=1 td=7n
  let cyclesapart = (qafter - qbefore)/125p
  let phasekept = (floor(cyclesapart + 0.5) % 2) eq 0
  echo "stop_ck4_rise_spacing_cycles_$sign = $&cyclesapart"
  echo "stop_div2_phase_kept_$sign = $&phasekept"
end
quit
.endc
.end

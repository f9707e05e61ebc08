Clock rail regulator with the forwarded clock path as its load
.param amplitude=43m vcm=0.39 rload=600

* clocked instance
* vdd steps by 10 mV at 6 ns. The regulator feeds clk_fwd and clk_dly at code 32 through Vload,
* which reads the load's current. clk_dly's output stage and the code bits are on vdd, as in the
* receiver.
Vdd vdd 0 PWL(0 {vdd} 6n {vdd} 6.02n {vdd+0.01})
Xldo vreg vreg vdd 0 clk_ldo
Vload vreg rail 0
Vsp srcp 0 SIN({vcm} {amplitude} 8e9 0 0 0)
Vsn srcn 0 SIN({vcm} {amplitude} 8e9 0 0 180)
Rpp srcp inp 50
Rpn srcn inn 50
Cpp inp 0 150f
Cpn inn 0 150f
Rd4 vdd d4 1k
Rc5 vdd c5 1k
Xrcv inp inn 0 0 0 0 d4 ckr ckrb rail 0 clk_fwd
Xdly ckr ckrb ck ckb 0 0 0 0 0 c5 rail vdd 0 clk_dly
Cck ck 0 4f
Cckb ckb 0 4f

* reference instance without the step
* Each edge is timed against this instance's. clk_dly's floating slots settle over tens of
* nanoseconds at ss with slow capacitors and move every edge of both instances alike.
Vddt vddt 0 {vdd}
Xldot vregt vregt vddt 0 clk_ldo
Rppt srcp inpt 50
Rpnt srcn innt 50
Cppt inpt 0 150f
Cpnt innt 0 150f
Rd4t vddt d4t 1k
Rc5t vddt c5t 1k
Xrcvt inpt innt 0 0 0 0 d4t ckrt ckrbt vregt 0 clk_fwd
Xdlyt ckrt ckrbt ckt ckbt 0 0 0 0 0 c5t vregt vddt 0 clk_dly
Ccktt ckt 0 4f
Cckbt ckbt 0 4f

* rejection and load-step instance, the load replaced by a resistor at its mean current
* The control section repeats the 0.5 mA step at DC on the current-limit instance.
Vdd1 vdd1 0 dc {vdd} ac 1
X1 vreg1 vreg1 vdd1 0 clk_ldo
Rl1 vreg1 0 {rload}
Istep vreg1 0 PULSE(0 0.5m 6n 50p 50p 20n 40n)

* loop-gain instance: a series source between the rail and the sense input opens the loop for ac
Vdd2 vdd2 0 {vdd}
X2 vreg2 sense2 vdd2 0 clk_ldo
Vinj sense2 vreg2 dc 0 ac 1
Rl2 vreg2 0 {rload}

* current-limit instance, its load swept at DC
Vdd3 vdd3 0 {vdd}
X3 vreg3 vreg3 vdd3 0 clk_ldo
Iload3 vreg3 0 dc 0

* clk_fwd's outputs start as a low clock leaves them, off the cross-coupled pairs' balance
.ic v(ckr)=0 v(ckrb)={0.85*vdd} v(ckrt)=0 v(ckrbt)={0.85*vdd}
.nodeset v(ckr)=0 v(ckrb)={0.85*vdd} v(ckrt)=0 v(ckrbt)={0.85*vdd}

.option klu

.control
* Figures live in the constant plot, made before the first analysis, and each is set from a
* measure in the plot that made it: a measure writes into its own plot.
let failed = 0
let period = 125e-12
let edges = 104
let tout = vector(104)
let supply = 0
let vrail = 0
let current = 0
let ripple = 0
let delay = 0
let before = 0
let after = 0
let excursion = 0
let base = 0
let dip = 0
let lowest = 0
let stepdc = 0
let quiescent = 0
let worst = 0
let fworst = 0
let p1m = 0
let p10m = 0
let p100m = 0
let p1g = 0
let p2g = 0
let gain = 0
let crossover = 0
let phase = 0
let ilimit = 0
let rl = 0

* clocked load, vdd step and load step
tran 2p 18n 0 2p
echo "clk_ldo: transient done"
let supply = v(vdd)[0]
let half = supply/2

* rail level, load current and ripple over 4 to 6 ns, once the clock path has settled
let m1 = -1
let m2 = -1
let m3 = -1
let m4 = -1
meas tran m1 avg v(rail) from=4n to=6n > /dev/null
meas tran m2 avg i(vload) from=4n to=6n > /dev/null
meas tran m3 max v(rail) from=4n to=6n > /dev/null
meas tran m4 min v(rail) from=4n to=6n > /dev/null
if m1 <= 0 | m2 <= 0 | m4 <= 0
  let failed = failed + 1
end
let vrail = m1
let current = m2
let ripple = m3 - m4

* delay from the pads to ck at one edge before the step, followed stage by stage so that no
* hop is longer than a period
let tpad = -1
let paddiff = v(inp) - v(inn)
let railhalf = m1/2
meas tran tpad when paddiff=0 rise=1 td=4.3n > /dev/null
if tpad < 0
  let failed = failed + 1
end
let t0 = tpad
foreach node ckr xdly.ya xdly.i4 xdly.i8 xdly.i12 xdly.i16 xdly.i20 xdly.i24 xdly.i28
  let t1 = -1
  meas tran t1 when v($node)=$&railhalf cross=1 td=$&t0 > /dev/null
  if t1 < 0
    let failed = failed + 1
  end
  let t0 = t1
end
let tck = -1
meas tran tck when v(ck)=$&half rise=1 td=$&t0 > /dev/null
if tck < 0
  let failed = failed + 1
end
let delay = tck - tpad

* ck's rising edges from there on, each against the same edge of the instance without the step
let t2 = -1
meas tran t2 when v(ckt)=$&half rise=1 td=$&t0 > /dev/null
if t2 < 0 | abs(t2 - tck) > period/4
  let failed = failed + 1
end
let tout[0] = tck - t2
let t1 = tck
let k = 1
while k < edges
  let t0 = t1 + period/4
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(ck)=$&half rise=1 td=$&t0 > /dev/null
  meas tran t2 when v(ckt)=$&half rise=1 td=$&t0 > /dev/null
  if t1 < 0 | t2 < 0
    let failed = failed + 1
    let t1 = t0 + period*3/4
    let t2 = t1
  end
  let tout[k] = t1 - t2
  let k = k + 1
end

* Edges 0 to 9 come before the step and edges 72 to 103 at least 7 ns after it.
let before = mean(tout[0,9])
let after = mean(tout[72,103])
let k = 10
while k < edges
  if abs(tout[k] - before) > abs(excursion)
    let excursion = tout[k] - before
  end
  let k = k + 1
end

* load step on the resistor instance
let m1 = -1
let m2 = 1
let m3 = 1
meas tran m1 avg v(vreg1) from=5n to=6n > /dev/null
meas tran m2 min v(vreg1) from=6n to=8n > /dev/null
meas tran m3 min v(vreg1) from=6n to=18n > /dev/null
if m1 < 0 | m2 >= m1 | m3 >= m1
  let failed = failed + 1
end
let base = m1
let dip = m2
let lowest = m3

* The clocked instances are switched off: its clock path sits on the balance of its
* cross-coupled pairs at DC, where the operating point fails at tt and ff.
let rl = vrail/current
alter rl1 = $&rl
alter rl2 = $&rl
alter @vdd[pwl] = [ 0 0 1n 0 ]
alter vddt dc = 0
op
let quiescent = -i(vdd1) - v(vreg1)/rl
ac dec 40 100k 10g
echo "clk_ldo: ac done"
let psrr = db(v(vreg1))
let tloop = -v(vreg2)/v(sense2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
let m1 = 1
let m2 = -1
let m3 = 1
let m4 = 1
let m5 = 1
let m6 = 1
let m7 = 1
let m8 = -1
let m9 = -1
let m10 = 1
let freq = real(frequency)
let k = 0
while k < length(freq)
  if freq[k] >= 1e6 & freq[k] <= 2e9 & (m2 < 0 | psrr[k] > m1)
    let m1 = psrr[k]
    let m2 = freq[k]
  end
  let k = k + 1
end
meas ac m3 find psrr at=1e6 > /dev/null
meas ac m4 find psrr at=1e7 > /dev/null
meas ac m5 find psrr at=1e8 > /dev/null
meas ac m6 find psrr at=1e9 > /dev/null
meas ac m7 find psrr at=2e9 > /dev/null
meas ac m8 find tdb at=1e5 > /dev/null
meas ac m9 when tdb=0 fall=1 > /dev/null
meas ac m10 find tph when tdb=0 fall=1 > /dev/null
if m1 >= 0 | m2 <= 0 | m3 >= 0 | m4 >= 0 | m5 >= 0 | m6 >= 0 | m7 >= 0 | m8 <= 0 | m9 <= 0 | m10 > 0
  let failed = failed + 1
end
let worst = m1
let fworst = m2
let p1m = m3
let p10m = m4
let p100m = m5
let p1g = m6
let p2g = m7
let gain = m8
let crossover = m9
let phase = m10

* current that the regulator gives within 10 mV of its level at the load's mean current, and
* the DC change that the load step makes there
dc iload3 0 20m 20u
let m1 = -1
let m2 = -1
let m3 = -1
let stepped = current + 0.5m
meas dc m1 find v(vreg3) at=$&current > /dev/null
meas dc m3 find v(vreg3) at=$&stepped > /dev/null
let level = m1 - 0.01
meas dc m2 when v(vreg3)=$&level fall=1 > /dev/null
if m1 <= 0 | m3 <= 0 | m2 <= current
  let failed = failed + 1
end
let ilimit = m2
let stepdc = m3 - m1

if failed > 0
  echo "error: $&failed measurements failed"
else
  let vreg_v = floor(vrail*1e4 + 0.5)/1e4
  let dropout_mv = floor((supply - vrail)*1e4 + 0.5)/10
  let load_ma = floor(current*1e5 + 0.5)/100
  let current_limit_ma = floor(ilimit*1e5 + 0.5)/100
  let load_reserve = floor(ilimit/current*100 + 0.5)/100
  let ripple_mv = floor(ripple*1e4 + 0.5)/10
  let quiescent_ua = floor(quiescent*1e7 + 0.5)/10
  let quiescent_uw = floor(quiescent*supply*1e7 + 0.5)/10
  let psrr_worst_db = floor(worst*100 + 0.5)/100
  let psrr_worst_mhz = floor(fworst/1e5 + 0.5)/10
  let psrr_1mhz_db = floor(p1m*100 + 0.5)/100
  let psrr_10mhz_db = floor(p10m*100 + 0.5)/100
  let psrr_100mhz_db = floor(p100m*100 + 0.5)/100
  let psrr_1ghz_db = floor(p1g*100 + 0.5)/100
  let psrr_2ghz_db = floor(p2g*100 + 0.5)/100
  let loop_gain_db = floor(gain*10 + 0.5)/10
  let crossover_mhz = floor(crossover/1e5 + 0.5)/10
  let phase_margin_deg = floor((180 + phase)*10 + 0.5)/10
  let load_step_dip_mv = floor((base - dip)*1e4 + 0.5)/10
  let load_step_dc_mv = floor(-stepdc*1e4 + 0.5)/10
  let load_step_overshoot_mv = floor((base + stepdc - lowest)*1e4 + 0.5)/10
  let delay_ps = floor(delay*1e14 + 0.5)/100
  let step_shift_ps = floor((after - before)*1e15 + 0.5)/1000
  let step_excursion_ps = floor(excursion*1e15 + 0.5)/1000
  echo "vreg_v = $&vreg_v"
  echo "dropout_mv = $&dropout_mv"
  echo "load_ma = $&load_ma"
  echo "current_limit_ma = $&current_limit_ma"
  echo "load_reserve = $&load_reserve"
  echo "ripple_mv = $&ripple_mv"
  echo "quiescent_ua = $&quiescent_ua"
  echo "quiescent_uw = $&quiescent_uw"
  echo "psrr_worst_db = $&psrr_worst_db"
  echo "psrr_worst_mhz = $&psrr_worst_mhz"
  echo "psrr_1mhz_db = $&psrr_1mhz_db"
  echo "psrr_10mhz_db = $&psrr_10mhz_db"
  echo "psrr_100mhz_db = $&psrr_100mhz_db"
  echo "psrr_1ghz_db = $&psrr_1ghz_db"
  echo "psrr_2ghz_db = $&psrr_2ghz_db"
  echo "loop_gain_db = $&loop_gain_db"
  echo "crossover_mhz = $&crossover_mhz"
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "load_step_dip_mv = $&load_step_dip_mv"
  echo "load_step_dc_mv = $&load_step_dc_mv"
  echo "load_step_overshoot_mv = $&load_step_overshoot_mv"
  echo "delay_ps = $&delay_ps"
  echo "step_shift_ps = $&step_shift_ps"
  echo "step_excursion_ps = $&step_excursion_ps"
  let k = 0
  while k < edges
    let d = tout[k]*1e15
    echo "ck edge $&k against the instance without the step: $&d fs"
    let k = k + 8
  end
end
.endc
.end

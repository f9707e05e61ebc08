rx_afe bench
.include benches/standin.sp

Vdd vdd 0 {vdd}
Vafe vafe 0 {vdd}
Vcal cal 0 0

* data into the pads
* PRBS7 (x^7 + x^6 + 1, seed all ones) at 16 Gb/s, 150 mVpp differential, 20 ps edges.
* The sources start from a zero differential, so that the coupling starts discharged.
Vdatap srcp 0 pwl(
+ 0.0p 0.3500 62.5p 0.3125 82.5p 0.3875 500.0p 0.3875 520.0p 0.3125 875.0p 0.3125 895.0p 0.3875
+ 937.5p 0.3875 957.5p 0.3125 1250.0p 0.3125 1270.0p 0.3875 1375.0p 0.3875 1395.0p 0.3125
+ 1625.0p 0.3125 1645.0p 0.3875 1687.5p 0.3875 1707.5p 0.3125 1750.0p 0.3125 1770.0p 0.3875
+ 1812.5p 0.3875 1832.5p 0.3125 2000.0p 0.3125 2020.0p 0.3875 2250.0p 0.3875 2270.0p 0.3125
+ 2375.0p 0.3125 2395.0p 0.3875 2437.5p 0.3875 2457.5p 0.3125 2625.0p 0.3125 2645.0p 0.3875
+ 2687.5p 0.3875 2707.5p 0.3125 2750.0p 0.3125 2770.0p 0.3875 2875.0p 0.3875 2895.0p 0.3125
+ 3000.0p 0.3125 3020.0p 0.3875 3187.5p 0.3875 3207.5p 0.3125 3250.0p 0.3125 3270.0p 0.3875
+ 3312.5p 0.3875 3332.5p 0.3125 3375.0p 0.3125 3395.0p 0.3875 3437.5p 0.3875 3457.5p 0.3125
+ 3562.5p 0.3125 3582.5p 0.3875 3875.0p 0.3875 3895.0p 0.3125 3937.5p 0.3125 3957.5p 0.3875
+ 4000.0p 0.3875 4020.0p 0.3125 4250.0p 0.3125 4270.0p 0.3875 4437.5p 0.3875 4457.5p 0.3125
+ 4625.0p 0.3125 4645.0p 0.3875 4687.5p 0.3875 4707.5p 0.3125 4812.5p 0.3125 4832.5p 0.3875
+ 4875.0p 0.3875 4895.0p 0.3125 5000.0p 0.3125 5020.0p 0.3875 5125.0p 0.3875 5145.0p 0.3125
+ 5187.5p 0.3125 5207.5p 0.3875 5312.5p 0.3875 5332.5p 0.3125 5375.0p 0.3125 5395.0p 0.3875
+ 5437.5p 0.3875 5457.5p 0.3125 5500.0p 0.3125 5520.0p 0.3875 5625.0p 0.3875 5645.0p 0.3125
+ 5687.5p 0.3125 5707.5p 0.3875 5937.5p 0.3875 5957.5p 0.3125 6000.0p 0.3125 6020.0p 0.3875
+ 6125.0p 0.3875 6145.0p 0.3125 6312.5p 0.3125 6332.5p 0.3875 6437.5p 0.3875 6457.5p 0.3125
+ 6500.0p 0.3125 6520.0p 0.3875 6562.5p 0.3875 6582.5p 0.3125 6687.5p 0.3125 6707.5p 0.3875
+ 6750.0p 0.3875 6770.0p 0.3125 6812.5p 0.3125 6832.5p 0.3875 7000.0p 0.3875 7020.0p 0.3125
+ 7062.5p 0.3125 7082.5p 0.3875 7250.0p 0.3875 7270.0p 0.3125 7375.0p 0.3125 7395.0p 0.3875
+ 7500.0p 0.3875 7520.0p 0.3125 7625.0p 0.3125 7645.0p 0.3875 7687.5p 0.3875 7707.5p 0.3125
+ 7750.0p 0.3125 7770.0p 0.3875 7812.5p 0.3875 7832.5p 0.3125 7875.0p 0.3125 7895.0p 0.3875
+ 7937.5p 0.3875 7957.5p 0.3125 8000.0p 0.3125
+ ) r=62.5p
Vdatan srcn 0 pwl(
+ 0.0p 0.3500 62.5p 0.3875 82.5p 0.3125 500.0p 0.3125 520.0p 0.3875 875.0p 0.3875 895.0p 0.3125
+ 937.5p 0.3125 957.5p 0.3875 1250.0p 0.3875 1270.0p 0.3125 1375.0p 0.3125 1395.0p 0.3875
+ 1625.0p 0.3875 1645.0p 0.3125 1687.5p 0.3125 1707.5p 0.3875 1750.0p 0.3875 1770.0p 0.3125
+ 1812.5p 0.3125 1832.5p 0.3875 2000.0p 0.3875 2020.0p 0.3125 2250.0p 0.3125 2270.0p 0.3875
+ 2375.0p 0.3875 2395.0p 0.3125 2437.5p 0.3125 2457.5p 0.3875 2625.0p 0.3875 2645.0p 0.3125
+ 2687.5p 0.3125 2707.5p 0.3875 2750.0p 0.3875 2770.0p 0.3125 2875.0p 0.3125 2895.0p 0.3875
+ 3000.0p 0.3875 3020.0p 0.3125 3187.5p 0.3125 3207.5p 0.3875 3250.0p 0.3875 3270.0p 0.3125
+ 3312.5p 0.3125 3332.5p 0.3875 3375.0p 0.3875 3395.0p 0.3125 3437.5p 0.3125 3457.5p 0.3875
+ 3562.5p 0.3875 3582.5p 0.3125 3875.0p 0.3125 3895.0p 0.3875 3937.5p 0.3875 3957.5p 0.3125
+ 4000.0p 0.3125 4020.0p 0.3875 4250.0p 0.3875 4270.0p 0.3125 4437.5p 0.3125 4457.5p 0.3875
+ 4625.0p 0.3875 4645.0p 0.3125 4687.5p 0.3125 4707.5p 0.3875 4812.5p 0.3875 4832.5p 0.3125
+ 4875.0p 0.3125 4895.0p 0.3875 5000.0p 0.3875 5020.0p 0.3125 5125.0p 0.3125 5145.0p 0.3875
+ 5187.5p 0.3875 5207.5p 0.3125 5312.5p 0.3125 5332.5p 0.3875 5375.0p 0.3875 5395.0p 0.3125
+ 5437.5p 0.3125 5457.5p 0.3875 5500.0p 0.3875 5520.0p 0.3125 5625.0p 0.3125 5645.0p 0.3875
+ 5687.5p 0.3875 5707.5p 0.3125 5937.5p 0.3125 5957.5p 0.3875 6000.0p 0.3875 6020.0p 0.3125
+ 6125.0p 0.3125 6145.0p 0.3875 6312.5p 0.3875 6332.5p 0.3125 6437.5p 0.3125 6457.5p 0.3875
+ 6500.0p 0.3875 6520.0p 0.3125 6562.5p 0.3125 6582.5p 0.3875 6687.5p 0.3875 6707.5p 0.3125
+ 6750.0p 0.3125 6770.0p 0.3875 6812.5p 0.3875 6832.5p 0.3125 7000.0p 0.3125 7020.0p 0.3875
+ 7062.5p 0.3875 7082.5p 0.3125 7250.0p 0.3125 7270.0p 0.3875 7375.0p 0.3875 7395.0p 0.3125
+ 7500.0p 0.3125 7520.0p 0.3875 7625.0p 0.3875 7645.0p 0.3125 7687.5p 0.3125 7707.5p 0.3875
+ 7750.0p 0.3875 7770.0p 0.3125 7812.5p 0.3125 7832.5p 0.3875 7875.0p 0.3875 7895.0p 0.3125
+ 7937.5p 0.3125 7957.5p 0.3875 8000.0p 0.3875
+ ) r=62.5p
Rsrcp srcp padp 100
Rsrcn srcn padn 100
Cpadp padp 0 150f
Cpadn padn 0 150f

* receiver front end under test
Xafe padp padn outp outn cal vafe 0 rx_afe

* both half-rate slicers as its load, sampling near the bit centres
Vck cksrc 0 pulse(0 {vdd} 110p 15p 15p 47.5p 125p)
Vckb ckbsrc 0 pulse(0 {vdd} 172.5p 15p 15p 47.5p 125p)
Rck cksrc ck 200
Rckb ckbsrc ckb 200
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 {vdd}
Xeven outp outn ck t0 t1 t2 t3 t4 t5 evenp evenn vdd 0 slicer
Xodd outp outn ckb t0 t1 t2 t3 t4 t5 oddp oddn vdd 0 slicer

* SR latch inputs
Xload_evenp evenp vdd 0 gate_load
Xload_evenn evenn vdd 0 gate_load
Xload_oddp oddp vdd 0 gate_load
Xload_oddn oddn vdd 0 gate_load

* differential step of 75 mV for the coupling time constant
Vstepp stepsrcp 0 pwl(0 0.35 1n 0.35 1.02n 0.3875)
Vstepn stepsrcn 0 pwl(0 0.35 1n 0.35 1.02n 0.3125)
Rstepp stepsrcp steppadp 100
Rstepn stepsrcn steppadn 100
Cstepp steppadp 0 150f
Cstepn steppadn 0 150f
Xstep steppadp steppadn stepp stepn cal vdd 0 rx_afe
Cstepoutp stepp 0 1f
Cstepoutn stepn 0 1f

* one PRBS7 period, then 160 UI of zeros
Vrunp runsrcp 0 pwl(
+ 0.0p 0.3500 62.5p 0.3500 82.5p 0.3875 500.0p 0.3875 520.0p 0.3125 875.0p 0.3125 895.0p 0.3875
+ 937.5p 0.3875 957.5p 0.3125 1250.0p 0.3125 1270.0p 0.3875 1375.0p 0.3875 1395.0p 0.3125
+ 1625.0p 0.3125 1645.0p 0.3875 1687.5p 0.3875 1707.5p 0.3125 1750.0p 0.3125 1770.0p 0.3875
+ 1812.5p 0.3875 1832.5p 0.3125 2000.0p 0.3125 2020.0p 0.3875 2250.0p 0.3875 2270.0p 0.3125
+ 2375.0p 0.3125 2395.0p 0.3875 2437.5p 0.3875 2457.5p 0.3125 2625.0p 0.3125 2645.0p 0.3875
+ 2687.5p 0.3875 2707.5p 0.3125 2750.0p 0.3125 2770.0p 0.3875 2875.0p 0.3875 2895.0p 0.3125
+ 3000.0p 0.3125 3020.0p 0.3875 3187.5p 0.3875 3207.5p 0.3125 3250.0p 0.3125 3270.0p 0.3875
+ 3312.5p 0.3875 3332.5p 0.3125 3375.0p 0.3125 3395.0p 0.3875 3437.5p 0.3875 3457.5p 0.3125
+ 3562.5p 0.3125 3582.5p 0.3875 3875.0p 0.3875 3895.0p 0.3125 3937.5p 0.3125 3957.5p 0.3875
+ 4000.0p 0.3875 4020.0p 0.3125 4250.0p 0.3125 4270.0p 0.3875 4437.5p 0.3875 4457.5p 0.3125
+ 4625.0p 0.3125 4645.0p 0.3875 4687.5p 0.3875 4707.5p 0.3125 4812.5p 0.3125 4832.5p 0.3875
+ 4875.0p 0.3875 4895.0p 0.3125 5000.0p 0.3125 5020.0p 0.3875 5125.0p 0.3875 5145.0p 0.3125
+ 5187.5p 0.3125 5207.5p 0.3875 5312.5p 0.3875 5332.5p 0.3125 5375.0p 0.3125 5395.0p 0.3875
+ 5437.5p 0.3875 5457.5p 0.3125 5500.0p 0.3125 5520.0p 0.3875 5625.0p 0.3875 5645.0p 0.3125
+ 5687.5p 0.3125 5707.5p 0.3875 5937.5p 0.3875 5957.5p 0.3125 6000.0p 0.3125 6020.0p 0.3875
+ 6125.0p 0.3875 6145.0p 0.3125 6312.5p 0.3125 6332.5p 0.3875 6437.5p 0.3875 6457.5p 0.3125
+ 6500.0p 0.3125 6520.0p 0.3875 6562.5p 0.3875 6582.5p 0.3125 6687.5p 0.3125 6707.5p 0.3875
+ 6750.0p 0.3875 6770.0p 0.3125 6812.5p 0.3125 6832.5p 0.3875 7000.0p 0.3875 7020.0p 0.3125
+ 7062.5p 0.3125 7082.5p 0.3875 7250.0p 0.3875 7270.0p 0.3125 7375.0p 0.3125 7395.0p 0.3875
+ 7500.0p 0.3875 7520.0p 0.3125 7625.0p 0.3125 7645.0p 0.3875 7687.5p 0.3875 7707.5p 0.3125
+ 7750.0p 0.3125 7770.0p 0.3875 7812.5p 0.3875 7832.5p 0.3125 7875.0p 0.3125 7895.0p 0.3875
+ 7937.5p 0.3875 7957.5p 0.3125 17937.5p 0.3125
+ )
Vrunn runsrcn 0 pwl(
+ 0.0p 0.3500 62.5p 0.3500 82.5p 0.3125 500.0p 0.3125 520.0p 0.3875 875.0p 0.3875 895.0p 0.3125
+ 937.5p 0.3125 957.5p 0.3875 1250.0p 0.3875 1270.0p 0.3125 1375.0p 0.3125 1395.0p 0.3875
+ 1625.0p 0.3875 1645.0p 0.3125 1687.5p 0.3125 1707.5p 0.3875 1750.0p 0.3875 1770.0p 0.3125
+ 1812.5p 0.3125 1832.5p 0.3875 2000.0p 0.3875 2020.0p 0.3125 2250.0p 0.3125 2270.0p 0.3875
+ 2375.0p 0.3875 2395.0p 0.3125 2437.5p 0.3125 2457.5p 0.3875 2625.0p 0.3875 2645.0p 0.3125
+ 2687.5p 0.3125 2707.5p 0.3875 2750.0p 0.3875 2770.0p 0.3125 2875.0p 0.3125 2895.0p 0.3875
+ 3000.0p 0.3875 3020.0p 0.3125 3187.5p 0.3125 3207.5p 0.3875 3250.0p 0.3875 3270.0p 0.3125
+ 3312.5p 0.3125 3332.5p 0.3875 3375.0p 0.3875 3395.0p 0.3125 3437.5p 0.3125 3457.5p 0.3875
+ 3562.5p 0.3875 3582.5p 0.3125 3875.0p 0.3125 3895.0p 0.3875 3937.5p 0.3875 3957.5p 0.3125
+ 4000.0p 0.3125 4020.0p 0.3875 4250.0p 0.3875 4270.0p 0.3125 4437.5p 0.3125 4457.5p 0.3875
+ 4625.0p 0.3875 4645.0p 0.3125 4687.5p 0.3125 4707.5p 0.3875 4812.5p 0.3875 4832.5p 0.3125
+ 4875.0p 0.3125 4895.0p 0.3875 5000.0p 0.3875 5020.0p 0.3125 5125.0p 0.3125 5145.0p 0.3875
+ 5187.5p 0.3875 5207.5p 0.3125 5312.5p 0.3125 5332.5p 0.3875 5375.0p 0.3875 5395.0p 0.3125
+ 5437.5p 0.3125 5457.5p 0.3875 5500.0p 0.3875 5520.0p 0.3125 5625.0p 0.3125 5645.0p 0.3875
+ 5687.5p 0.3875 5707.5p 0.3125 5937.5p 0.3125 5957.5p 0.3875 6000.0p 0.3875 6020.0p 0.3125
+ 6125.0p 0.3125 6145.0p 0.3875 6312.5p 0.3875 6332.5p 0.3125 6437.5p 0.3125 6457.5p 0.3875
+ 6500.0p 0.3875 6520.0p 0.3125 6562.5p 0.3125 6582.5p 0.3875 6687.5p 0.3875 6707.5p 0.3125
+ 6750.0p 0.3125 6770.0p 0.3875 6812.5p 0.3875 6832.5p 0.3125 7000.0p 0.3125 7020.0p 0.3875
+ 7062.5p 0.3875 7082.5p 0.3125 7250.0p 0.3125 7270.0p 0.3875 7375.0p 0.3875 7395.0p 0.3125
+ 7500.0p 0.3125 7520.0p 0.3875 7625.0p 0.3875 7645.0p 0.3125 7687.5p 0.3125 7707.5p 0.3875
+ 7750.0p 0.3875 7770.0p 0.3125 7812.5p 0.3125 7832.5p 0.3875 7875.0p 0.3875 7895.0p 0.3125
+ 7937.5p 0.3125 7957.5p 0.3875 17937.5p 0.3875
+ )
Rrunp runsrcp runpadp 100
Rrunn runsrcn runpadn 100
Crunp runpadp 0 150f
Crunn runpadn 0 150f
Xrun runpadp runpadn runp runn cal vdd 0 rx_afe
Crunoutp runp 0 1f
Crunoutn runn 0 1f

* calibration: one mismatch draw, normal and shorted, both fed the PRBS
Vcalon calon 0 {vdd}
Xnormal padp padn normalp normaln cal vdd 0 rx_afe mm_sinkp=7.07m mm_sinkn=-7.07m mm_sourcep=7.07m mm_sourcen=-7.07m
Xshorted padp padn shortedp shortedn calon vdd 0 rx_afe mm_sinkp=7.07m mm_sinkn=-7.07m mm_sourcep=7.07m mm_sourcen=-7.07m
Cnormalp normalp 0 1f
Cnormaln normaln 0 1f
Cshortedp shortedp 0 1f
Cshortedn shortedn 0 1f

.tran 0.5p 18.5n

.control
run
rusage totaltime
echo "rx_afe bench: transient done"

* level, common mode and supply over bits 64 to 191
let ui = 62.5e-12
let t0 = ui
let tstart = t0 + 64*ui
let tstop = t0 + 192*ui
let diff = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2
meas tran diffmax max diff from=$&tstart to=$&tstop
meas tran diffmin min diff from=$&tstart to=$&tstop
meas tran cmavg avg common from=$&tstart to=$&tstop
meas tran iafe avg i(Vafe) from=$&tstart to=$&tstop
meas tran vsupply avg v(vdd) from=$&tstart to=$&tstop
let out_swing_mv = (diffmax - diffmin)*1e3
let out_cm_mv = cmavg*1e3
let afe_power_uw = -iafe*vsupply*1e6
let afe_energy_fj_per_bit = -iafe*vsupply/16e9*1e15
echo "out_swing_mv = $&out_swing_mv"
echo "out_cm_mv = $&out_cm_mv"
echo "afe_power_uw = $&afe_power_uw"
echo "afe_energy_fj_per_bit = $&afe_energy_fj_per_bit"

* offset seen in calibration against the offset in operation, at the operating point
let normal = v(normalp) - v(normaln)
let shorted = v(shortedp) - v(shortedn)
meas tran normalavg find normal at=0
meas tran shortedavg find shorted at=0
meas tran shortedmax max shorted from=$&tstart to=$&tstop
meas tran shortedmin min shorted from=$&tstart to=$&tstop
let offset_normal_mv = normalavg*1e3
let offset_cal_mv = shortedavg*1e3
let cal_residual_swing_mv = (shortedmax - shortedmin)*1e3
echo "offset_normal_mv = $&offset_normal_mv"
echo "offset_cal_mv = $&offset_cal_mv"
echo "cal_residual_swing_mv = $&cal_residual_swing_mv"

* time constant and 7-UI droop from the step
let tstep = 1.01e-9
let ta = tstep + ui
let tb = ta + 7*ui
let tc = ta + 4e-9
let stepdiff = v(stepp) - v(stepn)
meas tran stepa find stepdiff at=$&ta
meas tran stepb find stepdiff at=$&tb
meas tran stepc find stepdiff at=$&tc
let tau_ns = 4/ln(stepa/stepc)
let tau_ui = tau_ns*1e-9/ui
let step_droop_7ui_pct = (1 - stepb/stepa)*100
let step_gain = stepa/0.075
set tauui = "$&tau_ui"
set stepgain = "$&step_gain"
echo "tau_ns = $&tau_ns"
echo "tau_ui = $&tau_ui"
echo "step_droop_7ui_pct = $&step_droop_7ui_pct"
echo "step_gain = $&step_gain"

* eye at the slicer inputs, data taken from the source at each bit centre
echo "rx_afe bench: sweeping the eye over 128 bits"
linearize v(outp) v(outn) v(srcp) v(srcn) v(runp) v(runn)
let ui = 62.5e-12
let t0 = ui
let dt = time[1] - time[0]
let d = v(outp) - v(outn)
let s = v(srcp) - v(srcn)
let perui = ui/dt
let first = 64
let count = 128
let pstep = 2
let phase = 0
let best = -1
let bestphase = 0
let openphases = 0
while phase < 1.5*perui
  let low1 = 1
  let high0 = -1
  let k = first
  while k < first + count
    let centre = floor((t0 + (k + 0.5)*ui)/dt + 0.5)
    let at = floor((t0 + k*ui)/dt + 0.5) + phase
    if s[centre] > 0
      if d[at] < low1
        let low1 = d[at]
      end
    else
      if d[at] > high0
        let high0 = d[at]
      end
    end
    let k = k + 1
  end
  let height = low1 - high0
  if height > 0
    let openphases = openphases + 1
  end
  if height > best
    let best = height
    let bestphase = phase
  end
  let phase = phase + pstep
end
let eye_height_mv = best*1e3
let eye_width_ui = openphases*pstep/perui
let eye_phase_ps = bestphase*dt*1e12
echo "eye_bits = $&count"
echo "eye_height_mv = $&eye_height_mv"
echo "eye_width_ui = $&eye_width_ui"
echo "eye_phase_ps = $&eye_phase_ps"

* long run of zeros, from bit 126 to bit 285
let r = v(runp) - v(runn)
let seventh = floor((t0 + 132*ui)/dt + 0.5) + bestphase
let last = floor((t0 + 285*ui)/dt + 0.5) + bestphase
let run_level_7ui_mv = r[seventh]*1e3
let run_level_160ui_mv = r[last]*1e3
let run_ratio = r[last]/r[seventh]
let run_expected_ratio = exp(-153/$tauui)
let run_level_7ui_pad_mv = run_level_7ui_mv/$stepgain
let run_level_160ui_pad_mv = run_level_160ui_mv/$stepgain
echo "run_level_7ui_mv = $&run_level_7ui_mv"
echo "run_level_160ui_mv = $&run_level_160ui_mv"
echo "run_ratio = $&run_ratio"
echo "run_expected_ratio = $&run_expected_ratio"
echo "run_level_7ui_pad_mv = $&run_level_7ui_pad_mv"
echo "run_level_160ui_pad_mv = $&run_level_160ui_pad_mv"
.endc
.end

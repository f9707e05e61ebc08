slicer bench
.include benches/standin.sp

.param vtest=0 code=32
.param msinkp=0 msinkn=0 msourcep=0 msourcen=0
.param minp=0 minn=0 mnlatchp=0 mnlatchn=0 mplatchp=0 mplatchn=0

Vdd vdd 0 {vdd}
Vslicer vslicer 0 {vdd}
Vcal cal 0 0

* pads
* The slicer sits behind rx_afe, so every trip point is the whole path's, referred to the pads.
* Each transient makes one decision: the pads step from zero to vtest 70 ps before the
* sampling edge, from an operating point with the coupling discharged.
Vsrcp srcp 0 pwl(0 0.35 100p 0.35 120p {0.35+vtest/2})
Vsrcn srcn 0 pwl(0 0.35 100p 0.35 120p {0.35-vtest/2})
Rsrcp srcp padp 100
Rsrcn srcn padn 100
Cpadp padp 0 150f
Cpadn padn 0 150f

Xafe padp padn outp outn cal vdd 0 rx_afe mm_sinkp={msinkp} mm_sinkn={msinkn}
+ mm_sourcep={msourcep} mm_sourcen={msourcen}

* clocks, both low at the operating point, the sampling edge crossing mid-supply at 190 ps
Vck cksrc 0 pulse(0 {vdd} 182.5p 15p 15p 47.5p 125p)
Vckb ckbsrc 0 pulse(0 {vdd} 120p 15p 15p 47.5p 125p)
Rck cksrc ck 200
Rckb ckbsrc ckb 200

* trim code, offset binary
Vt0 t0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
Vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vt4 t4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vt5 t5 0 {vdd*(floor(code/32) - 2*floor(code/64))}

* slicer under test and its partner on the other clock phase
Xdut outp outn ck t0 t1 t2 t3 t4 t5 decp decn vslicer 0 slicer mm_inp={minp} mm_inn={minn}
+ mm_nlatchp={mnlatchp} mm_nlatchn={mnlatchn} mm_platchp={mplatchp} mm_platchn={mplatchn}
Xpartner outp outn ckb t0 t1 t2 t3 t4 t5 partp partn vdd 0 slicer

* SR latch inputs
Xload_decp decp vdd 0 gate_load
Xload_decn decn vdd 0 gate_load
Xload_partp partp vdd 0 gate_load
Xload_partn partn vdd 0 gate_load

.control
* trip points at the ends and the middle of the trim
foreach code 0 31 32 33 63
  echo "slicer bench: bisecting code $code"
  alterparam code = $code
  set low = -0.2
  set high = 0.2
  repeat 13
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam vtest = $middle
    reset
    tran 0.5p 242p
    let last = length(time) - 1
    if v(decn)[last] < v(decp)[last]
      set high = $middle
    else
      set low = $middle
    end
  end
  let trip = ($low + $high)/2
  set trip = "$&trip"
  
  set trip$code = $trip
  alterparam vtest = $trip
  reset
  tran 0.5p 242p
  meas tran edgep find v(outp) at=190p
  meas tran edgen find v(outn) at=190p
  let local = edgep - edgen
  set local$code = "$&local"
end
alterparam code = 32

let trip_code0_mv = $trip0*1e3
let trip_code32_mv = $trip32*1e3
let trip_code63_mv = $trip63*1e3
let trim_up_mv = ($trip63 - $trip32)*1e3
let trim_down_mv = ($trip32 - $trip0)*1e3
let step_below_mid_mv = ($trip32 - $trip31)*1e3
let step_above_mid_mv = ($trip33 - $trip32)*1e3
let local_code0_mv = $local0*1e3
let local_code32_mv = $local32*1e3
let local_code63_mv = $local63*1e3
let local_trim_up_mv = ($local63 - $local32)*1e3
let local_trim_down_mv = ($local32 - $local0)*1e3
echo "trip_code0_mv = $&trip_code0_mv"
echo "trip_code32_mv = $&trip_code32_mv"
echo "trip_code63_mv = $&trip_code63_mv"
echo "trim_up_mv = $&trim_up_mv"
echo "trim_down_mv = $&trim_down_mv"
echo "step_below_mid_mv = $&step_below_mid_mv"
echo "step_above_mid_mv = $&step_above_mid_mv"
echo "local_code0_mv = $&local_code0_mv"
echo "local_code32_mv = $&local_code32_mv"
echo "local_code63_mv = $&local_code63_mv"
echo "local_trim_up_mv = $&local_trim_up_mv"
echo "local_trim_down_mv = $&local_trim_down_mv"

* path gain, from 10 mV above the code-32 trip point
let probe = $trip32 + 0.01
alterparam vtest = $&probe
reset
tran 0.5p 242p
meas tran edgep find v(outp) at=190p
meas tran edgen find v(outn) at=190p
let path_gain = (edgep - edgen - $local32)/0.01
set gain = "$&path_gain"
echo "path_gain = $&path_gain"

* regeneration with 10 mV beyond the trip point at the slicer input, clock load and energy
let probe = $trip32 + 0.01/$gain
alterparam vtest = $&probe
reset
tran 0.5p 320p
meas tran edgep find v(outp) at=190p
meas tran edgen find v(outn) at=190p
meas tran supply find v(vdd) at=0
let overdrive_mv = (edgep - edgen - $local32)*1e3
let vhalf = supply/2
let vtenth = supply/10
meas tran outp_next find v(decp) at=307p
meas tran outn_next find v(decn) at=307p
meas tran xp_next find v(xdut.xp) at=307p
meas tran xn_next find v(xdut.xn) at=307p
let precharge_out_short_mv = (supply - min(outp_next, outn_next))*1e3
let precharge_x_short_mv = (supply - min(xp_next, xn_next))*1e3
meas tran regen_half trig v(ck) val=$&vhalf rise=1 targ v(decn) val=$&vhalf fall=1
meas tran regen_full trig v(ck) val=$&vhalf rise=1 targ v(decn) val=$&vtenth fall=1
meas tran ckcharge integ i(Vck) from=170p to=240p
meas tran slicercharge integ i(Vslicer) from=185p to=310p
let regen_half_ps = regen_half*1e12
let regen_full_ps = regen_full*1e12
let ck_load_ff = -ckcharge/supply*1e15
let slicer_energy_fj = -slicercharge*supply*1e15
echo "overdrive_mv = $&overdrive_mv"
echo "regen_half_ps = $&regen_half_ps"
echo "regen_full_ps = $&regen_full_ps"
echo "precharge_out_short_mv = $&precharge_out_short_mv"
echo "precharge_x_short_mv = $&precharge_x_short_mv"
echo "ck_load_ff = $&ck_load_ff"
echo "slicer_energy_fj_per_decision = $&slicer_energy_fj"

* untrimmed offset over mismatch seeds, 7.07 mV on every device of every matched pair
set count = 0
set sum = 0
set sumsq = 0
set worst = 0
foreach seed 1 2 3 4 5
  setseed $seed
  foreach name msinkp msinkn msourcep msourcen minp minn mnlatchp mnlatchn mplatchp mplatchn
    let draw = sgauss(0)*7.07e-3
    alterparam $name = $&draw
  end
  echo "slicer bench: bisecting seed $seed"
  set low = -0.2
  set high = 0.2
  repeat 13
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam vtest = $middle
    reset
    tran 0.5p 242p
    let last = length(time) - 1
    if v(decn)[last] < v(decp)[last]
      set high = $middle
    else
      set low = $middle
    end
  end
  let trip = ($low + $high)/2
  set trip = "$&trip"
  
  let offset = ($trip - $trip32)*1e3
  echo "offset_mv_seed$seed = $&offset"
  let count = $count + 1
  let sum = $sum + offset
  let sumsq = $sumsq + offset*offset
  let worst = abs(offset)
  if worst < $worst
    let worst = $worst
  end
  set count = "$&count"
  set sum = "$&sum"
  set sumsq = "$&sumsq"
  set worst = "$&worst"
end
let offset_mean_mv = $sum/$count
let offset_sigma_mv = sqrt(($sumsq - $count*offset_mean_mv*offset_mean_mv)/($count - 1))
echo "offset_seeds = $count"
echo "offset_mean_mv = $&offset_mean_mv"
echo "offset_sigma_mv = $&offset_sigma_mv"
echo "offset_worst_mv = $worst"
.endc
.end

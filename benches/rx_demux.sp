rx decision path testbench
.include benches/standin.sp

* supplies, split so each block's energy can be read
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsr vdd_sr 0 {vdd}
Vdmx vdd_dmx 0 {vdd}
Vff vdd_ff 0 {vdd}

* 8 GHz clock pair from 15 ps source edges
Vck ck_src 0 pulse(0 {vdd} 100p 15p 15p 47.5p 125p)
Vckb ckb_src 0 pulse({vdd} 0 100p 15p 15p 47.5p 125p)
Rck ck_src ck_in 100
Rckb ckb_src ckb_in 100
Xck1 ck_in ck_mid vdd vss inverter_2fin
Xck2 ck_mid ck vdd vss inverter_4fin
Xckb1 ckb_in ckb_mid vdd vss inverter_2fin
Xckb2 ckb_mid ckb vdd vss inverter_4fin

* quarter-rate clock on ck, reset released after 400 ps
Vrst rst_src 0 pwl(0 0 400p 0 420p {vdd})
Rrst rst_src rstb 1k
Xdiv ck ckb rstb ck4r ck4rb vdd vss div2

* PRBS7, even bits to the ck side and odd bits to the ckb side
* Each stream changes in the middle of its StrongARM's precharge phase.
Vdina dina_src 0 pwl(
+ 0p {vdd} 579.25p {vdd} 589.25p 0 1329.25p 0 1339.25p {vdd} 1454.25p {vdd} 1464.25p 0 2079.25p 0
+ 2089.25p {vdd} 2329.25p {vdd} 2339.25p 0 2829.25p 0 2839.25p {vdd} 2954.25p {vdd} 2964.25p 0
+ 3079.25p 0 3089.25p {vdd} 3204.25p {vdd} 3214.25p 0 3579.25p 0 3589.25p {vdd} 4079.25p {vdd}
+ 4089.25p 0 4329.25p 0 4339.25p {vdd} 4454.25p {vdd} 4464.25p 0 4829.25p 0 4839.25p {vdd}
+ 4954.25p {vdd} 4964.25p 0 5079.25p 0 5089.25p {vdd} 5329.25p {vdd} 5339.25p 0 5579.25p 0
+ 5589.25p {vdd} 5954.25p {vdd} 5964.25p 0 6079.25p 0 6089.25p {vdd} 6204.25p {vdd} 6214.25p 0
+ 6329.25p 0 6339.25p {vdd} 6454.25p {vdd} 6464.25p 0 6704.25p 0 6714.25p {vdd} 7329.25p {vdd}
+ 7339.25p 0 7454.25p 0 7464.25p {vdd} 7579.25p {vdd} 7589.25p 0 8079.25p 0 8089.25p {vdd}
+ 8454.25p {vdd} 8464.25p 0 8829.25p 0 8839.25p {vdd} 8954.25p {vdd} 8964.25p 0 9204.25p 0
+ 9214.25p {vdd} 9329.25p {vdd} 9339.25p 0 9579.25p 0 9589.25p {vdd} 9829.25p {vdd} 9839.25p 0
+ 9954.25p 0 9964.25p {vdd} 10204.2p {vdd} 10214.2p 0 10329.2p 0 10339.2p {vdd} 10454.2p {vdd}
+ 10464.2p 0 10579.2p 0 10589.2p {vdd} 10829.2p {vdd} 10839.2p 0 10954.2p 0 10964.2p {vdd})
Vdinb dinb_src 0 pwl(
+ 0p {vdd} 516.75p {vdd} 526.75p 0 891.75p 0 901.75p {vdd} 1016.75p {vdd} 1026.75p 0 1266.75p 0
+ 1276.75p {vdd} 1391.75p {vdd} 1401.75p 0 1641.75p 0 1651.75p {vdd} 1891.75p {vdd} 1901.75p 0
+ 2016.75p 0 2026.75p {vdd} 2266.75p {vdd} 2276.75p 0 2391.75p 0 2401.75p {vdd} 2516.75p {vdd}
+ 2526.75p 0 2641.75p 0 2651.75p {vdd} 2891.75p {vdd} 2901.75p 0 3016.75p 0 3026.75p {vdd}
+ 3516.75p {vdd} 3526.75p 0 3641.75p 0 3651.75p {vdd} 3891.75p {vdd} 3901.75p 0 4266.75p 0
+ 4276.75p {vdd} 4516.75p {vdd} 4526.75p 0 4641.75p 0 4651.75p {vdd} 4766.75p {vdd} 4776.75p 0
+ 5016.75p 0 5026.75p {vdd} 5141.75p {vdd} 5151.75p 0 5266.75p 0 5276.75p {vdd} 5641.75p {vdd}
+ 5651.75p 0 5766.75p 0 5776.75p {vdd} 6141.75p {vdd} 6151.75p 0 6391.75p 0 6401.75p {vdd}
+ 6641.75p {vdd} 6651.75p 0 6891.75p 0 6901.75p {vdd} 7016.75p {vdd} 7026.75p 0 7141.75p 0
+ 7151.75p {vdd} 7266.75p {vdd} 7276.75p 0 7391.75p 0 7401.75p {vdd} 7516.75p {vdd} 7526.75p 0
+ 7641.75p 0 7651.75p {vdd} 8516.75p {vdd} 8526.75p 0 9266.75p 0 9276.75p {vdd} 9391.75p {vdd}
+ 9401.75p 0 10016.8p 0 10026.8p {vdd} 10266.8p {vdd} 10276.8p 0 10766.8p 0 10776.8p {vdd}
+ 10891.8p {vdd} 10901.8p 0 11016.8p 0 11026.8p {vdd} 11141.8p {vdd} 11151.8p 0)
Rdina dina_src dina 100
Rdinb dinb_src dinb 100

* StrongARM stand-ins, A as slow as the lane's StrongARM at 5 mV and B as fast as at 100 mV
Xda1 ck cka1 vdd vss inverter_2fin
Xda2 cka1 cka vdd vss inverter_2fin
Cda cka vss 0.3f
Xsa cka dina sa_p sa_n vdd vss strongarm
Rdb ckb ckbd 1.5k
Cdb ckbd vss 1.5f
Xsb ckbd dinb sb_p sb_n vdd vss strongarm

* decision path under test
Xsra sa_n sa_p da dab vdd_sr vss sr_latch
Xsrb sb_n sb_p db dbb vdd_sr vss sr_latch
Xdma da ck4r ck4rb q0a q1a vdd_dmx vss demux2
Xdmb db ck4r ck4rb q0b q1b vdd_dmx vss demux2

* flip-flop loads
* Each output drives the D input of a flip-flop: the 3-fin gate pair of the kit
* DFFHQNx1's input stage, clocked by nothing.
Xff0a q0a vdd_ff vss gate_load
Xff1a q1a vdd_ff vss gate_load
Xff0b q0b vdd_ff vss gate_load
Xff1b q1b vdd_ff vss gate_load

* Start from zero node voltages, because at ff the operating point of the div2
* and demux latches does not converge.
.tran 0.5p 11n uic

.control
save v(vdd) v(ck) v(ck4r) v(sa_n) v(sa_p) v(sb_n) v(sb_p) v(da) v(db) v(q0a) v(q1a) v(q0b) v(q1b) i(vsr) i(vdmx)
echo "rx_demux: transient, 11 ns"
run
linearize
let vmid = 0.5*v(vdd)[0]
define lower(x, y) 0.5*(x + y - abs(x - y))
define upper(x, y) 0.5*(x + y + abs(x - y))
let n = length(time)
let tt = time[1,n-1]
let dt = time[1] - time[0]
let tlo = 1.5n
let thi = time[n-1] - 0.3n

* list the PRBS7 bits
let nbits = 180
let bits = vector(nbits)
let r0 = 1
let r1 = 1
let r2 = 1
let r3 = 1
let r4 = 1
let r5 = 1
let r6 = 1
let i = 0
while i lt nbits
  let bits[i] = r6
  let fb = r6 + r5 - 2*r6*r5
  let r6 = r5
  let r5 = r4
  let r4 = r3
  let r3 = r2
  let r2 = r1
  let r1 = r0
  let r0 = fb
  let i = i + 1
end

* digitise the nodes and mark their transitions
let b0a = v(q0a) gt vmid
let b1a = v(q1a) gt vmid
let b0b = v(q0b) gt vmid
let b1b = v(q1b) gt vmid
let xout = (abs(b0a[1,n-1] - b0a[0,n-2]) + abs(b1a[1,n-1] - b1a[0,n-2]) + abs(b0b[1,n-1] - b0b[0,n-2]) + abs(b1b[1,n-1] - b1b[0,n-2])) gt 0
let bda = v(da) gt vmid
let bdb = v(db) gt vmid
let xda = abs(bda[1,n-1] - bda[0,n-2])
let xdb = abs(bdb[1,n-1] - bdb[0,n-2])
let bsn = v(sa_n) gt vmid
let bsp = v(sa_p) gt vmid
let fsn = bsn[0,n-2] * (1 - bsn[1,n-1])
let fsp = bsp[0,n-2] * (1 - bsp[1,n-1])
let rda = bda[1,n-1] * (1 - bda[0,n-2])
let fda = bda[0,n-2] * (1 - bda[1,n-1])
let bck = v(ck) gt vmid
let nck = mean(bck[1,n-1] * (1 - bck[0,n-2])) * (n-1)
let bck4 = v(ck4r) gt vmid
let nrise = mean(bck4[1,n-1] * (1 - bck4[0,n-2])) * (n-1)
let nedge = mean(abs(bck4[1,n-1] - bck4[0,n-2])) * (n-1)
meas tran tck0 when v(ck)=$&vmid rise=1 td=50p

* sample the four streams on every ck4r rising edge and time their transitions
* At the edge that follows ck edge r, q0b, q0a, q1b and q1a hold PRBS bits 2r-5 to 2r-2.
echo "rx_demux: checking the streams on $&nrise ck4r rising edges"
let errors = 0
let count = 0
let setup = 1
let hold = 1
let k = 1
while k le nrise
  meas tran tk when v(ck4r)=$&vmid rise=$&k
  if tk gt tlo
    if tk lt thi
      let idx = floor(tk/dt + 0.5)
      let r = floor((tk - tck0)/125p)
      let e0b = bits[2*r - 5]
      let e0a = bits[2*r - 4]
      let e1b = bits[2*r - 3]
      let e1a = bits[2*r - 2]
      let s1a = b1a[idx]
      let s1b = b1b[idx]
      let s0a = b0a[idx]
      let s0b = b0b[idx]
      let errors = errors + abs(s1a - e1a) + abs(s1b - e1b) + abs(s0a - e0a) + abs(s0b - e0b)
      let count = count + 4
      let before = xout * (tt lt tk)
      let after = xout * (tt gt tk)
      let last = vecmax(before * tt)
      let next = vecmin(after * tt + (1 - after))
      let setup = lower(setup, tk - last)
      let hold = lower(hold, next - tk)
    end
  end
  let k = k + 1
end

* time the demux inputs against every ck4r edge
* The A input must change before the demux samples, the B input after it.
echo "rx_demux: timing the demux inputs against $&nedge ck4r edges"
let lead = 1
let lag = 1
let k = 1
while k le nedge
  meas tran te when v(ck4r)=$&vmid cross=$&k
  if te gt tlo
    if te lt thi
      let lead = lower(lead, te - vecmax(xda * (tt lt te) * tt))
      let after = xdb * (tt gt te)
      let lag = lower(lag, vecmin(after * tt + (1 - after)) - te)
    end
  end
  let k = k + 1
end

* time the StrongARM stand-in and the SR latch on ck
echo "rx_demux: timing sr_latch on $&nck ck edges"
let slmin = 1
let slmax = 0
let dmin = 1
let dmax = 0
let cqrmin = 1
let cqrmax = 0
let cqfmin = 1
let cqfmax = 0
let j = 1
while j le nck
  meas tran tj when v(ck)=$&vmid rise=$&j
  if tj gt tlo
    if tj lt thi
      let w = (tt gt tj) * (tt lt tj + 125p)
      let tsn = vecmax(fsn * w * tt)
      let tsp = vecmax(fsp * w * tt)
      let tsl = tsn + tsp
      let slmin = lower(slmin, tsl - tj)
      let slmax = upper(slmax, tsl - tj)
      let trq = vecmax(rda * w * tt)
      let tfq = vecmax(fda * w * tt)
      if trq gt 0
        let tfrom = tsn - 1p
        meas tran ts when v(sa_n)=$&vmid fall=1 td=$&tfrom
        let tfrom = trq - 1p
        meas tran tq when v(da)=$&vmid rise=1 td=$&tfrom
        let cqrmin = lower(cqrmin, tq - ts)
        let cqrmax = upper(cqrmax, tq - ts)
        let dmin = lower(dmin, tq - tj)
        let dmax = upper(dmax, tq - tj)
      end
      if tfq gt 0
        let tfrom = tsp - 1p
        meas tran ts when v(sa_p)=$&vmid fall=1 td=$&tfrom
        let tfrom = tfq - 1p
        meas tran tq when v(da)=$&vmid fall=1 td=$&tfrom
        let cqfmin = lower(cqfmin, tq - ts)
        let cqfmax = upper(cqfmax, tq - ts)
        let dmin = lower(dmin, tq - tj)
        let dmax = upper(dmax, tq - tj)
      end
    end
  end
  let j = j + 1
end

* energy over whole ck4r cycles of the checked window
meas tran tfrom when v(ck4r)=$&vmid rise=4
let kto = nrise - 2
meas tran tto when v(ck4r)=$&vmid rise=$&kto
meas tran isr avg i(vsr) from=$&tfrom to=$&tto
meas tran idmx avg i(vdmx) from=$&tfrom to=$&tto
let esr = -isr*vmid*2/16e9/1e-15
let edmx = -idmx*vmid*2/16e9/1e-15

* report
let setup_ps = setup/1p
let hold_ps = hold/1p
let lead_ps = lead/1p
let lag_ps = lag/1p
let slmin_ps = slmin/1p
let slmax_ps = slmax/1p
let dmin_ps = dmin/1p
let dmax_ps = dmax/1p
let cqrmin_ps = cqrmin/1p
let cqrmax_ps = cqrmax/1p
let cqfmin_ps = cqfmin/1p
let cqfmax_ps = cqfmax/1p
echo "demux_errors = $&errors"
echo "demux_bits = $&count"
echo "demux_setup_ps = $&setup_ps"
echo "demux_hold_ps = $&hold_ps"
echo "d_a_lead_ps = $&lead_ps"
echo "d_b_lag_ps = $&lag_ps"
echo "standin_delay_min_ps = $&slmin_ps"
echo "standin_delay_max_ps = $&slmax_ps"
echo "sr_clk_to_q_rise_min_ps = $&cqrmin_ps"
echo "sr_clk_to_q_rise_max_ps = $&cqrmax_ps"
echo "sr_clk_to_q_fall_min_ps = $&cqfmin_ps"
echo "sr_clk_to_q_fall_max_ps = $&cqfmax_ps"
echo "d_delay_min_ps = $&dmin_ps"
echo "d_delay_max_ps = $&dmax_ps"
echo "sr_energy_fj_per_bit = $&esr"
echo "demux_energy_fj_per_bit = $&edmx"
.endc
.end

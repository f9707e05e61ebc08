Serialiser 4:2:1 at 16 Gb/s
.include benches/standin.sp
.param vmid={vdd/2} vlo={vdd/2-0.15} vhi={vdd/2+0.15}

* supplies
Vck vddck 0 {vdd}
Vser vddser 0 {vdd}
Vbuf vddbuf 0 {vdd}
Vclk vddclk 0 {vdd}

* 8 GHz bench clock
* Edge k is the rising mean crossing at k*125 ps. The source starts at its mean, so the
* operating point is the idle clock.
Vcp cp 0 pwl(0 {vmid} 9.375p {vhi} 53.125p {vhi} 71.875p {vlo} 115.625p {vlo} 134.375p {vhi}) r=9.375p
Vcn cn 0 pwl(0 {vmid} 9.375p {vlo} 53.125p {vlo} 71.875p {vhi} 115.625p {vhi} 134.375p {vlo}) r=9.375p
Rcp cp inp 50
Rcn cn inn 50
Cpad_p inp 0 150f
Cpad_n inn 0 150f

* reset, released between bench clock edges 3 and 4
* The divider sees it high at edge 4, so ck4 rises first at edge 6 and then at every
* even edge.
Vrst prst 0 pwl(0 0 420.625p 0 439.375p {vdd})

* quarter-rate streams
* Stream p carries PRBS7 (x^7+x^6+1, all-ones seed) bits 4i+p. Each stream changes
* 60 ps after every odd bench clock edge (250i+185 ps), halfway between the ck4 edges.
Vs0 ps0 0 pwl(0 {vdd} 425.625p {vdd} 444.375p 0 1175.625p 0 1194.375p {vdd} 1425.625p {vdd}
+ 1444.375p 0 1925.625p 0 1944.375p {vdd} 2175.625p {vdd} 2194.375p 0 2675.625p 0 2694.375p
+ {vdd} 3175.625p {vdd} 3194.375p 0 3425.625p 0 3444.375p {vdd} 3925.625p {vdd} 3944.375p 0
+ 4175.625p 0 4194.375p {vdd} 4425.625p {vdd} 4444.375p 0 4675.625p 0 4694.375p {vdd} 5175.625p
+ {vdd} 5194.375p 0 5425.625p 0 5444.375p {vdd})
Vs1 ps1 0 pwl(0 {vdd} 425.625p {vdd} 444.375p 0 675.625p 0 694.375p {vdd} 925.625p {vdd}
+ 944.375p 0 1425.625p 0 1444.375p {vdd} 1675.625p {vdd} 1694.375p 0 1925.625p 0 1944.375p
+ {vdd} 2675.625p {vdd} 2694.375p 0 2925.625p 0 2944.375p {vdd} 3675.625p {vdd} 3694.375p 0
+ 4175.625p 0 4194.375p {vdd} 4675.625p {vdd} 4694.375p 0 5175.625p 0 5194.375p {vdd} 5425.625p
+ {vdd} 5444.375p 0 5675.625p 0 5694.375p {vdd} 5925.625p {vdd} 5944.375p 0 6175.625p 0
+ 6194.375p {vdd})
Vs2 ps2 0 pwl(0 {vdd} 425.625p {vdd} 444.375p 0 1925.625p 0 1944.375p {vdd} 2175.625p {vdd}
+ 2194.375p 0 3425.625p 0 3444.375p {vdd} 3925.625p {vdd} 3944.375p 0 4925.625p 0 4944.375p
+ {vdd} 5175.625p {vdd} 5194.375p 0 5425.625p 0 5444.375p {vdd} 5675.625p {vdd} 5694.375p 0)
Vs3 ps3 0 pwl(0 {vdd} 175.625p {vdd} 194.375p 0 925.625p 0 944.375p {vdd} 1175.625p {vdd}
+ 1194.375p 0 1425.625p 0 1444.375p {vdd} 1925.625p {vdd} 1944.375p 0 2425.625p 0 2444.375p
+ {vdd} 3175.625p {vdd} 3194.375p 0 3425.625p 0 3444.375p {vdd} 3675.625p {vdd} 3694.375p 0
+ 3925.625p 0 3944.375p {vdd} 4175.625p {vdd} 4194.375p 0 4675.625p 0 4694.375p {vdd} 5925.625p
+ {vdd} 5944.375p 0 6175.625p 0 6194.375p {vdd})

* stimulus buffers
* A two-stage buffer with the kit BUFx2's fins (2, then 6) stands for the gearbox
* flip-flops. Each is driven through 50 ohm.
Xbr qrst rstb vddbuf 0 buffer
Xb0 qs0 s0 vddbuf 0 buffer
Xb1 qs1 s1 vddbuf 0 buffer
Xb2 qs2 s2 vddbuf 0 buffer
Xb3 qs3 s3 vddbuf 0 buffer
Rbr prst qrst 50
Rb0 ps0 qs0 50
Rb1 ps1 qs1 50
Rb2 ps2 qs2 50
Rb3 ps3 qs3 50

* clock path
* Mismatch drawn from numpy default_rng(7), sigma 7.07 mV a device.
Xrcv inp inn ck8 ck8b vddck 0 clk_rcv mm_inp_n=0.01m mm_inp_p=2.11m mm_inn_n=-1.94m mm_inn_p=-6.3m
Xdiv ck8 ck8b rstb ck4 ck4b vddck 0 div2

* serialiser
Xmxa s0 s2 ck4 ck4b e0 vddser 0 ser_mux2
Xmxb s1 s3 ck4 ck4b e1 vddser 0 ser_mux2
Xmxc e0 e1 ck8 ck8b dout vddser 0 ser_mux2

* forwarded clock's multiplexer, a further load on ck8
* Its inputs sit on its own supply's rails in place of lane_tx's tie cells.
Xmxk vddclk 0 ck8 ck8b kout vddclk 0 ser_mux2

* transmitter input stand-ins
Cdrv dout 0 1.15f
Ckdrv kout 0 1.15f

.control
save ck8 ck8b ck4 ck4b e0 e1 dout s0 s1 s2 s3 rstb inp inn vddck vddser vck#branch vser#branch
* Keep 1 ps steps: with 0.5 ps the minimum step after 3.7 ns is finer than the spacing
* of double-precision time values, and the transient aborts.
tran 1p 6.3n 0 1p
let half = v(vddck)[0]/2
echo "serialiser: transient done"

* find the stage-C clock edges and the output clock-to-q
* UI n starts at the stage-C clock edge that follows bench time 875 ps + n*62.5 ps.
* Bench edge 7 is the first stage-C edge after ck4 starts, and its UI carries bit 12
* of the PRBS, so the expected output is PRBS bits 12 to 91.
compose expect values 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1
let nbits = length(expect)
let edges = vector(nbits+1)
let trans = vector(nbits+1)
let phisum = 0
let phimin = 1
let phimax = -1
let nphi = 0
let n = 0
while n <= nbits
  let tbench = 875p + n*62.5p
  if n % 2 eq 0
    meas tran te when v(ck8)=half rise=1 td=$&tbench
  else
    meas tran te when v(ck8)=half fall=1 td=$&tbench
  end
  let edges[n] = te
  let trans[n] = -1
  * a bit with no later edge on the output leaves tq at -1
  let tq = -1
  meas tran tq when v(dout)=half cross=1 td=$&te
  let phi = tq - te
  if tq gt 0
    if phi lt 62.5p
      let trans[n] = tq
      let phisum = phisum + phi
      let nphi = nphi + 1
      if phi lt phimin
        let phimin = phi
      end
      if phi gt phimax
        let phimax = phi
      end
    end
  end
  let n = n + 1
end
let phimean = phisum/nphi
echo "serialiser: output edges found"

* sample every UI at its centre and compare
let errors = 0
let margin = 1
let n = 0
while n < nbits
  let ts = (edges[n] + edges[n+1])/2 + phimean
  meas tran vs find v(dout) at=$&ts
  let bit = vs gt half
  if bit ne expect[n]
    let errors = errors + 1
  end
  if trans[n] gt 0
    if ts - trans[n] lt margin
      let margin = ts - trans[n]
    end
  end
  if trans[n+1] gt 0
    if trans[n+1] - ts lt margin
      let margin = trans[n+1] - ts
    end
  end
  let n = n + 1
end
echo "serialiser: bits compared"

* stage C timing: stage A outputs against the 8 GHz edge that launched them
let launchmin = 1
let launchmax = -1
let k = 7
while k < 7 + nbits/2
  let tbench = k*125p
  meas tran te when v(ck8)=half rise=1 td=$&tbench
  let ta = -1
  let tb = -1
  meas tran ta when v(e0)=half cross=1 td=$&te
  meas tran tb when v(e1)=half cross=1 td=$&te
  foreach name ta tb
    let x = $name - te
    if $name gt 0
      if x lt 125p
        if x lt launchmin
          let launchmin = x
        end
        if x gt launchmax
          let launchmax = x
        end
      end
    end
  end
  let k = k + 1
end
echo "serialiser: stage C timing done"

* stage A sampling: stream edges against the 4 GHz rising edges
let setupmin = 1
let holdmin = 1
let j = 0
while j < 18
  let tbench = (6 + 2*j)*125p
  meas tran tr when v(ck4)=half rise=1 td=$&tbench
  let tp = tr - 250p
  foreach stream s0 s1 s2 s3
    meas tran tx when v($stream)=half cross=1 td=$&tp
    if tx lt tr
      if tr - tx lt setupmin
        let setupmin = tr - tx
      end
    end
    meas tran tx when v($stream)=half cross=1 td=$&tr
    if tx - tr lt holdmin
      let holdmin = tx - tr
    end
  end
  let j = j + 1
end
echo "serialiser: stage A timing done"

* supply power, 24 clock cycles
meas tran ick avg i(vck) from=2n to=5n
meas tran iser avg i(vser) from=2n to=5n
let pck = -ick*v(vddck)[0]
let pser = -iser*v(vddser)[0]

* report
echo "serialiser_errors = $&errors"
echo "serialiser_bits = $&nbits"
let x = phimin*1e12
echo "out_clk_to_q_min_ps = $&x"
let x = phimax*1e12
echo "out_clk_to_q_max_ps = $&x"
let x = margin*1e12
echo "out_sample_margin_ps = $&x"
let x = launchmin*1e12
echo "stage_c_hold_slack_ps = $&x"
let x = (125p - launchmax)*1e12
echo "stage_c_setup_slack_ps = $&x"
let x = setupmin*1e12
echo "stage_a_setup_slack_ps = $&x"
let x = holdmin*1e12
echo "stage_a_hold_slack_ps = $&x"
let x = pck*1e3
echo "clock_path_power_mw = $&x"
let x = pck/16e9*1e15
echo "clock_path_energy_fj_per_bit = $&x"
let x = pser*1e3
echo "serialiser_power_mw = $&x"
let x = pser/16e9*1e15
echo "serialiser_energy_fj_per_bit = $&x"
quit
.endc
.end

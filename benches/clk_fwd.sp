Forwarded clock receiver at 8 GHz with its duty trim
.param amplitude=43m vcm=0.39

* supplies
* Each receiver and its clk_dly run on a clock rail of their own, as in lane_rx. Receiver 1
* draws through Vrcv for the current figure.
Vdd vdd 0 {vdd}
Vone one_src 0 {vdd}
Rone one_src one 1k
Xldo0 vreg0 vreg0 vdd 0 clk_ldo
Xldo1 vreg1 vreg1 vdd 0 clk_ldo
Vrcv vrcv vreg1 0
Xldo2 vreg2 vreg2 vdd 0 clk_ldo
Xldo3 vreg3 vreg3 vdd 0 clk_ldo
Xldo4 vreg4 vreg4 vdd 0 clk_ldo
Xldo5 vreg5 vreg5 vdd 0 clk_ldo

* route stand-in at the RX pads
* 43 mV a side at the source leaves 40 mV at the pads, the low end of the route's clock at
* ss, on the TX bias's common mode. The sine starts at its mean, so the coupling starts settled.
Vsp srcp 0 SIN({vcm} {amplitude} 8e9 0 0 0)
Vsn srcn 0 SIN({vcm} {amplitude} 8e9 0 0 180)

* receivers
* Receivers 2 and 3 carry +21 mV and -21 mV on the p-side input nmos. Each receiver has its
* own pads and a clk_dly at code 32 with 4 fF on each output. Its trim code is the voltage
* of vcodeN, decoded into bits that reach d0..d4 through 1 kohm as from a register.
Rp1 srcp inp1 50
Rn1 srcn inn1 50
Cpp1 inp1 0 150f
Cpn1 inn1 0 150f
Vcode1 code1 0 16
Bc1b0 c1b0_src 0 V={vdd}*(floor((v(code1)+0.5)/1) - 2*floor((v(code1)+0.5)/2))
Rc1b0 c1b0_src c1b0 1k
Bc1b1 c1b1_src 0 V={vdd}*(floor((v(code1)+0.5)/2) - 2*floor((v(code1)+0.5)/4))
Rc1b1 c1b1_src c1b1 1k
Bc1b2 c1b2_src 0 V={vdd}*(floor((v(code1)+0.5)/4) - 2*floor((v(code1)+0.5)/8))
Rc1b2 c1b2_src c1b2 1k
Bc1b3 c1b3_src 0 V={vdd}*(floor((v(code1)+0.5)/8) - 2*floor((v(code1)+0.5)/16))
Rc1b3 c1b3_src c1b3 1k
Bc1b4 c1b4_src 0 V={vdd}*(floor((v(code1)+0.5)/16) - 2*floor((v(code1)+0.5)/32))
Rc1b4 c1b4_src c1b4 1k
X1 inp1 inn1 c1b0 c1b1 c1b2 c1b3 c1b4 op1 on1 vrcv 0 clk_fwd
Xd1 op1 on1 dp1 dn1 0 0 0 0 0 one vreg1 vdd 0 clk_dly
Cdp1 dp1 0 4f
Cdn1 dn1 0 4f

Rp2 srcp inp2 50
Rn2 srcn inn2 50
Cpp2 inp2 0 150f
Cpn2 inn2 0 150f
Vcode2 code2 0 16
Bc2b0 c2b0_src 0 V={vdd}*(floor((v(code2)+0.5)/1) - 2*floor((v(code2)+0.5)/2))
Rc2b0 c2b0_src c2b0 1k
Bc2b1 c2b1_src 0 V={vdd}*(floor((v(code2)+0.5)/2) - 2*floor((v(code2)+0.5)/4))
Rc2b1 c2b1_src c2b1 1k
Bc2b2 c2b2_src 0 V={vdd}*(floor((v(code2)+0.5)/4) - 2*floor((v(code2)+0.5)/8))
Rc2b2 c2b2_src c2b2 1k
Bc2b3 c2b3_src 0 V={vdd}*(floor((v(code2)+0.5)/8) - 2*floor((v(code2)+0.5)/16))
Rc2b3 c2b3_src c2b3 1k
Bc2b4 c2b4_src 0 V={vdd}*(floor((v(code2)+0.5)/16) - 2*floor((v(code2)+0.5)/32))
Rc2b4 c2b4_src c2b4 1k
X2 inp2 inn2 c2b0 c2b1 c2b2 c2b3 c2b4 op2 on2 vreg2 0 clk_fwd mm_inp_n=21m
Xd2 op2 on2 dp2 dn2 0 0 0 0 0 one vreg2 vdd 0 clk_dly
Cdp2 dp2 0 4f
Cdn2 dn2 0 4f

Rp3 srcp inp3 50
Rn3 srcn inn3 50
Cpp3 inp3 0 150f
Cpn3 inn3 0 150f
Vcode3 code3 0 16
Bc3b0 c3b0_src 0 V={vdd}*(floor((v(code3)+0.5)/1) - 2*floor((v(code3)+0.5)/2))
Rc3b0 c3b0_src c3b0 1k
Bc3b1 c3b1_src 0 V={vdd}*(floor((v(code3)+0.5)/2) - 2*floor((v(code3)+0.5)/4))
Rc3b1 c3b1_src c3b1 1k
Bc3b2 c3b2_src 0 V={vdd}*(floor((v(code3)+0.5)/4) - 2*floor((v(code3)+0.5)/8))
Rc3b2 c3b2_src c3b2 1k
Bc3b3 c3b3_src 0 V={vdd}*(floor((v(code3)+0.5)/8) - 2*floor((v(code3)+0.5)/16))
Rc3b3 c3b3_src c3b3 1k
Bc3b4 c3b4_src 0 V={vdd}*(floor((v(code3)+0.5)/16) - 2*floor((v(code3)+0.5)/32))
Rc3b4 c3b4_src c3b4 1k
X3 inp3 inn3 c3b0 c3b1 c3b2 c3b3 c3b4 op3 on3 vreg3 0 clk_fwd mm_inp_n=-21m
Xd3 op3 on3 dp3 dn3 0 0 0 0 0 one vreg3 vdd 0 clk_dly
Cdp3 dp3 0 4f
Cdn3 dn3 0 4f

Rp4 srcp inp4 50
Rn4 srcn inn4 50
Cpp4 inp4 0 150f
Cpn4 inn4 0 150f
Vcode4 code4 0 16
Bc4b0 c4b0_src 0 V={vdd}*(floor((v(code4)+0.5)/1) - 2*floor((v(code4)+0.5)/2))
Rc4b0 c4b0_src c4b0 1k
Bc4b1 c4b1_src 0 V={vdd}*(floor((v(code4)+0.5)/2) - 2*floor((v(code4)+0.5)/4))
Rc4b1 c4b1_src c4b1 1k
Bc4b2 c4b2_src 0 V={vdd}*(floor((v(code4)+0.5)/4) - 2*floor((v(code4)+0.5)/8))
Rc4b2 c4b2_src c4b2 1k
Bc4b3 c4b3_src 0 V={vdd}*(floor((v(code4)+0.5)/8) - 2*floor((v(code4)+0.5)/16))
Rc4b3 c4b3_src c4b3 1k
Bc4b4 c4b4_src 0 V={vdd}*(floor((v(code4)+0.5)/16) - 2*floor((v(code4)+0.5)/32))
Rc4b4 c4b4_src c4b4 1k
X4 inp4 inn4 c4b0 c4b1 c4b2 c4b3 c4b4 op4 on4 vreg4 0 clk_fwd
Xd4 op4 on4 dp4 dn4 0 0 0 0 0 one vreg4 vdd 0 clk_dly
Cdp4 dp4 0 4f
Cdn4 dn4 0 4f

Rp5 srcp inp5 50
Rn5 srcn inn5 50
Cpp5 inp5 0 150f
Cpn5 inn5 0 150f
Vcode5 code5 0 16
Bc5b0 c5b0_src 0 V={vdd}*(floor((v(code5)+0.5)/1) - 2*floor((v(code5)+0.5)/2))
Rc5b0 c5b0_src c5b0 1k
Bc5b1 c5b1_src 0 V={vdd}*(floor((v(code5)+0.5)/2) - 2*floor((v(code5)+0.5)/4))
Rc5b1 c5b1_src c5b1 1k
Bc5b2 c5b2_src 0 V={vdd}*(floor((v(code5)+0.5)/4) - 2*floor((v(code5)+0.5)/8))
Rc5b2 c5b2_src c5b2 1k
Bc5b3 c5b3_src 0 V={vdd}*(floor((v(code5)+0.5)/8) - 2*floor((v(code5)+0.5)/16))
Rc5b3 c5b3_src c5b3 1k
Bc5b4 c5b4_src 0 V={vdd}*(floor((v(code5)+0.5)/16) - 2*floor((v(code5)+0.5)/32))
Rc5b4 c5b4_src c5b4 1k
X5 inp5 inn5 c5b0 c5b1 c5b2 c5b3 c5b4 op5 on5 vreg5 0 clk_fwd
Xd5 op5 on5 dp5 dn5 0 0 0 0 0 one vreg5 vdd 0 clk_dly
Cdp5 dp5 0 4f
Cdn5 dn5 0 4f

* trim offset receiver
* Receiver 0 has no clock and no clk_dly. Its code steps every 87 ps through 0 to 10, 11 to 21
* and 22 to 31 in the three rounds, and tp - tn, which equals ap - an at DC, is read at the end
* of each step. Its inputs float on 1 Gohm, because with pads behind the coupling capacitors
* the trim nodes took 0.12 ns to follow each step. ap itself is kicked by the input stage's
* Miller charge when the code passes 16.
Vcm0 cm0 0 {vcm}
Rp0 cm0 inp0 1g
Rn0 cm0 inn0 1g
Vstair stair 0 PWL(
+ 0 0 87p 0 89p 1 174p 1 176p 2 261p 2 263p 3 348p 3
+ 350p 4 435p 4 437p 5 522p 5 524p 6 609p 6 611p 7 696p 7
+ 698p 8 783p 8 785p 9 870p 9 872p 10 )
Vbase0 base0 0 0
Bcode0 code0 0 V=v(stair)+v(base0)
Bc0b0 c0b0_src 0 V={vdd}*(floor((v(code0)+0.5)/1) - 2*floor((v(code0)+0.5)/2))
Rc0b0 c0b0_src c0b0 1k
Bc0b1 c0b1_src 0 V={vdd}*(floor((v(code0)+0.5)/2) - 2*floor((v(code0)+0.5)/4))
Rc0b1 c0b1_src c0b1 1k
Bc0b2 c0b2_src 0 V={vdd}*(floor((v(code0)+0.5)/4) - 2*floor((v(code0)+0.5)/8))
Rc0b2 c0b2_src c0b2 1k
Bc0b3 c0b3_src 0 V={vdd}*(floor((v(code0)+0.5)/8) - 2*floor((v(code0)+0.5)/16))
Rc0b3 c0b3_src c0b3 1k
Bc0b4 c0b4_src 0 V={vdd}*(floor((v(code0)+0.5)/16) - 2*floor((v(code0)+0.5)/32))
Rc0b4 c0b4_src c0b4 1k
X0 inp0 inn0 c0b0 c0b1 c0b2 c0b3 c0b4 op0 on0 vreg0 0 clk_fwd
Cop0 op0 0 4f
Con0 on0 0 4f

* initial state
* The pads start balanced, so the operating point would sit on the unstable balance of every
* cross-coupled pair. Hold the outputs as a low clock leaves them while it is found.
.ic v(op1)=0 v(on1)={0.85*vdd} v(op2)=0 v(on2)={0.85*vdd} v(op3)=0 v(on3)={0.85*vdd} v(op4)=0 v(on4)={0.85*vdd}
.ic v(op5)=0 v(on5)={0.85*vdd} v(op0)=0 v(on0)={0.85*vdd}
.nodeset v(op1)=0 v(on1)={0.85*vdd} v(op2)=0 v(on2)={0.85*vdd} v(op3)=0 v(on3)={0.85*vdd} v(op4)=0 v(on4)={0.85*vdd}
.nodeset v(op5)=0 v(on5)={0.85*vdd} v(op0)=0 v(on0)={0.85*vdd}
* The rails start at their level, which the operating point missed at tt without it.
.nodeset v(vreg0)={0.85*vdd} v(vreg1)={0.85*vdd} v(vreg2)={0.85*vdd} v(vreg3)={0.85*vdd}
.nodeset v(vreg4)={0.85*vdd} v(vreg5)={0.85*vdd}

* KLU, as in the clk_dly deck
.option klu

.control
* Vectors made before the first analysis live in the constant plot and survive every run.
let supply = 0
let half = 0
let tstart = 0.6n
let cycles = 2
let failed = 0
let k = 0
let c = 0
let n = 0
let t0 = 0
let tr = -1
let tf = -1
let tn = -1
let tfirst = 0
let tpad = -1
let high = 0
let latency = 0
let current = 0
let padswing = 0
let pmax = 0
let pmin = 0
let irc = 0
let duty = vector(5)
let codes = vector(5)
let nominal = vector(32)
let measured = vector(32)
let offsetduty = vector(6)
let offsetcode = vector(6)
let predicted = vector(2)
let slopeup = 0
let slopedown = 0
let d = 0
let e = 0
let v0 = 0
let offset = vector(32)

* three rounds of five receivers
* Receivers 1, 4 and 5 run codes 16, 0 and 31, then 15, 1 and 30, then 17, 8 and 24.
* Receivers 2 and 3 start at 16, go to the code that the first round's slopes predict, and
* end on its neighbour on the far side of 50 %.
let round = 1
while round <= 3
  if round eq 1
    let codes[0] = 16
    let codes[1] = 16
    let codes[2] = 16
    let codes[3] = 0
    let codes[4] = 31
  end
  if round eq 2
    let codes[0] = 15
    let codes[1] = predicted[0]
    let codes[2] = predicted[1]
    let codes[3] = 1
    let codes[4] = 30
  end
  if round eq 3
    let codes[0] = 17
    let k = 0
    while k < 2
      let c = predicted[k]
      if offsetduty[3*k + 1] gt 50
        let c = max(c - 1, 0)
      else
        let c = min(c + 1, 31)
      end
      let codes[k + 1] = c
      let k = k + 1
    end
    let codes[3] = 8
    let codes[4] = 24
  end
  let k = 1
  while k <= 5
    let c = codes[k - 1]
    alter vcode{$&k} dc = $&c
    let k = k + 1
  end
  let c = 11*(round - 1)
  alter vbase0 dc = $&c
  tran 2.5p 0.98n 0 2.5p
  let supply = v(vreg1)[0]
  let half = supply/2

  * trim offset of receiver 0 at the end of each 87 ps step
  let trim = v(x0.tp) - v(x0.tn)
  let n = 0
  while n < 11 & 11*(round - 1) + n < 32
    let t0 = n*87p + 71p
    let tr = t0 + 14p
    let v0 = -1
    meas tran v0 avg trim from=$&t0 to=$&tr > /dev/null
    if v0 eq -1
      let failed = failed + 1
    end
    let c = 11*(round - 1) + n
    let offset[c] = v0*1000
    let n = n + 1
  end

  * outp duty of each receiver over two cycles from tstart
  let k = 1
  while k <= 5
    let tr = -1
    meas tran tr when v(op{$&k})=$&half rise=1 td=$&tstart > /dev/null
    let tfirst = tr
    let high = 0
    let n = 0
    while n < cycles
      let tf = -1
      let tn = -1
      meas tran tf when v(op{$&k})=$&half fall=1 td=$&tr > /dev/null
      meas tran tn when v(op{$&k})=$&half rise=1 td=$&tf > /dev/null
      if tr < 0 | tf < 0 | tn < 0
        let failed = failed + 1
      end
      let high = high + tf - tr
      let tr = tn
      let n = n + 1
    end
    let duty[k - 1] = high/(tr - tfirst)*100

    * receiver 1 at code 16: latency from the pads, current and pad swing
    if round eq 1 & k eq 1
      let tlast = tr
      let paddiff = v(inp1) - v(inn1)
      let tearly = tfirst - 125p
      let tpad = -1
      meas tran tpad when paddiff=0 rise=1 td=$&tearly > /dev/null
      let irc = 0
      meas tran irc avg i(vrcv) from=$&tfirst to=$&tlast > /dev/null
      let pmax = 0
      let pmin = 0
      meas tran pmax max paddiff from=$&tfirst to=$&tlast > /dev/null
      meas tran pmin min paddiff from=$&tfirst to=$&tlast > /dev/null
      if tpad < 0 | irc eq 0 | pmax le 0 | pmin ge 0
        let failed = failed + 1
      end
      let latency = (tfirst - tpad)*1e12
      let current = -irc*1e6
      let padswing = (pmax - pmin)/4*1000
    end
    let k = k + 1
  end

  * file the duties
  let c = codes[0]
  let nominal[c] = duty[0]
  let measured[c] = 1
  let c = codes[3]
  let nominal[c] = duty[3]
  let measured[c] = 1
  let c = codes[4]
  let nominal[c] = duty[4]
  let measured[c] = 1
  let k = 0
  while k < 2
    let offsetduty[3*k + round - 1] = duty[k + 1]
    let offsetcode[3*k + round - 1] = codes[k + 1]
    let k = k + 1
  end
  echo "clk_fwd: round $&round done"

  * predict the code that centres each offset receiver from the slopes either side of 16
  if round eq 1
    let slopeup = (nominal[31] - nominal[16])/15
    let slopedown = (nominal[16] - nominal[0])/16
    let k = 0
    while k < 2
      let d = offsetduty[3*k]
      if d gt 50
        let c = 16 - (d - 50)/slopedown
      else
        let c = 16 + (50 - d)/slopeup
      end
      let predicted[k] = min(max(floor(c + 0.5), 0), 31)
      let k = k + 1
    end
  end
  let round = round + 1
end

* figures
if failed > 0
  echo "error: $&failed crossings or measures failed"
else
  * curve of the receivers without offset
  let c = 0
  let n = -1
  let monotonic = 1
  while c < 32
    if measured[c] eq 1
      let d = floor(nominal[c]*1000 + 0.5)/1000
      echo "code $&c: duty $&d % without offset"
      if n ge 0
        if nominal[c] le nominal[n]
          let monotonic = 0
        end
      end
      let n = c
    end
    let c = c + 1
  end
  let dcstep = offset[1,31] - offset[0,30]
  if vecmin(dcstep) le 0
    let monotonic = 0
  end
  let c = 0
  while c < 32
    let d = floor(offset[c]*1000 + 0.5)/1000
    echo "code $&c: trim offset $&d mV at DC"
    let c = c + 1
  end

  * code nearest 50 % without offset, and with each offset
  let best = 100
  let bestcode = -1
  let c = 0
  while c < 32
    if measured[c] eq 1 & abs(nominal[c] - 50) lt best
      let best = abs(nominal[c] - 50)
      let bestcode = c
    end
    let c = c + 1
  end
  let code_best_nominal = bestcode
  let duty_best_nominal_pct = floor(nominal[bestcode]*1000 + 0.5)/1000
  let k = 0
  while k < 2
    let best = 100
    let n = 0
    while n < 3
      let d = offsetduty[3*k + n]
      let c = offsetcode[3*k + n]
      echo "offset receiver $&k, code $&c: duty $&d %"
      if abs(d - 50) lt best
        let best = abs(d - 50)
        let bestcode = c
        let e = d
      end
      let n = n + 1
    end
    if k eq 0
      let code_best_pos = bestcode
      let duty_trimmed_pos_pct = floor(e*1000 + 0.5)/1000
    else
      let code_best_neg = bestcode
      let duty_trimmed_neg_pct = floor(e*1000 + 0.5)/1000
    end
    let k = k + 1
  end

  let duty_pct = floor(nominal[16]*1000 + 0.5)/1000
  let duty_error_pct = floor(abs(nominal[16] - 50)*1000 + 0.5)/1000
  let duty_pos_pct = floor(offsetduty[0]*1000 + 0.5)/1000
  let duty_neg_pct = floor(offsetduty[3]*1000 + 0.5)/1000
  let step = max(max(nominal[1] - nominal[0], nominal[16] - nominal[15]), max(nominal[17] - nominal[16], nominal[31] - nominal[30]))
  let trim_step_pct = floor(step*1000 + 0.5)/1000
  let trim_range_up_pct = floor((nominal[31] - nominal[16])*1000 + 0.5)/1000
  let trim_range_down_pct = floor((nominal[16] - nominal[0])*1000 + 0.5)/1000
  let trim_range_pct = min(trim_range_up_pct, trim_range_down_pct)
  let trim_step_mv = floor(vecmax(dcstep)*1000 + 0.5)/1000
  let trim_step_min_mv = floor(vecmin(dcstep)*1000 + 0.5)/1000
  let trim_range_mv = floor(min(offset[31] - offset[16], offset[16] - offset[0])*1000 + 0.5)/1000
  let trim_offset_code16_mv = floor(offset[16]*1000 + 0.5)/1000
  let latency_ps = floor(latency*100 + 0.5)/100
  let supply_ua = floor(current*10 + 0.5)/10
  let energy_fj_per_cycle = floor(current*supply*125e-3*10 + 0.5)/10
  let pad_amplitude_mv = floor(padswing*100 + 0.5)/100
  echo "duty_pct = $&duty_pct"
  echo "duty_error_pct = $&duty_error_pct"
  echo "duty_pos_pct = $&duty_pos_pct"
  echo "duty_neg_pct = $&duty_neg_pct"
  echo "code_best_nominal = $&code_best_nominal"
  echo "duty_best_nominal_pct = $&duty_best_nominal_pct"
  echo "code_best_pos = $&code_best_pos"
  echo "duty_trimmed_pos_pct = $&duty_trimmed_pos_pct"
  echo "code_best_neg = $&code_best_neg"
  echo "duty_trimmed_neg_pct = $&duty_trimmed_neg_pct"
  echo "trim_step_pct = $&trim_step_pct"
  echo "trim_range_pct = $&trim_range_pct"
  echo "trim_range_up_pct = $&trim_range_up_pct"
  echo "trim_range_down_pct = $&trim_range_down_pct"
  echo "monotonic = $&monotonic"
  echo "trim_step_mv = $&trim_step_mv"
  echo "trim_step_min_mv = $&trim_step_min_mv"
  echo "trim_range_mv = $&trim_range_mv"
  echo "trim_offset_code16_mv = $&trim_offset_code16_mv"
  echo "latency_ps = $&latency_ps"
  echo "supply_ua = $&supply_ua"
  echo "energy_fj_per_cycle = $&energy_fj_per_cycle"
  echo "pad_amplitude_mv = $&pad_amplitude_mv"
  echo "analysis_done = 1"
end
.endc
.end

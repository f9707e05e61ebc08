clk_dly delay, step and duty over the 64 codes
.include benches/standin.sp

* supplies; the code 32 instance has its own for the power figure
Vdd vdd 0 {vdd}
Vd32 vdd32 0 {vdd}
Vss vss 0 0

* clock rail
* The delay stages run on the regulator's rail. The 64 instances draw about 50 mA, so they sit
* on a bench source at the regulator's level with the lane's load, 0.852 of vdd.
Vrail vrail vss {0.852*vdd}
Vr32 vrail vrail32 0

* 8 GHz complementary source on the rail's level, 12 ps edges
Vunit unit vss pulse(0 1 20p 12p 12p 50.5p 125p)
Bck ck vss V=v(unit)*v(vrail)
Bckb ckb vss V=(1-v(unit))*v(vrail)

* clk_fwd output stand-in on the rail: a 2/1.5-fin inverter for each of the 64 instances, merged
Xdrive_p ckb inp vrail vss clock_driver
Xdrive_n ck inn vrail vss clock_driver

* one instance per code; 4 fF on each output stands in for a slicer and the divider
X0 inp inn op0 on0 vss vss vss vss vss vss vrail vdd vss clk_dly
Clp0 op0 vss 4f
Cln0 on0 vss 4f
X1 inp inn op1 on1 vdd vss vss vss vss vss vrail vdd vss clk_dly
Clp1 op1 vss 4f
Cln1 on1 vss 4f
X2 inp inn op2 on2 vss vdd vss vss vss vss vrail vdd vss clk_dly
Clp2 op2 vss 4f
Cln2 on2 vss 4f
X3 inp inn op3 on3 vdd vdd vss vss vss vss vrail vdd vss clk_dly
Clp3 op3 vss 4f
Cln3 on3 vss 4f
X4 inp inn op4 on4 vss vss vdd vss vss vss vrail vdd vss clk_dly
Clp4 op4 vss 4f
Cln4 on4 vss 4f
X5 inp inn op5 on5 vdd vss vdd vss vss vss vrail vdd vss clk_dly
Clp5 op5 vss 4f
Cln5 on5 vss 4f
X6 inp inn op6 on6 vss vdd vdd vss vss vss vrail vdd vss clk_dly
Clp6 op6 vss 4f
Cln6 on6 vss 4f
X7 inp inn op7 on7 vdd vdd vdd vss vss vss vrail vdd vss clk_dly
Clp7 op7 vss 4f
Cln7 on7 vss 4f
X8 inp inn op8 on8 vss vss vss vdd vss vss vrail vdd vss clk_dly
Clp8 op8 vss 4f
Cln8 on8 vss 4f
X9 inp inn op9 on9 vdd vss vss vdd vss vss vrail vdd vss clk_dly
Clp9 op9 vss 4f
Cln9 on9 vss 4f
X10 inp inn op10 on10 vss vdd vss vdd vss vss vrail vdd vss clk_dly
Clp10 op10 vss 4f
Cln10 on10 vss 4f
X11 inp inn op11 on11 vdd vdd vss vdd vss vss vrail vdd vss clk_dly
Clp11 op11 vss 4f
Cln11 on11 vss 4f
X12 inp inn op12 on12 vss vss vdd vdd vss vss vrail vdd vss clk_dly
Clp12 op12 vss 4f
Cln12 on12 vss 4f
X13 inp inn op13 on13 vdd vss vdd vdd vss vss vrail vdd vss clk_dly
Clp13 op13 vss 4f
Cln13 on13 vss 4f
X14 inp inn op14 on14 vss vdd vdd vdd vss vss vrail vdd vss clk_dly
Clp14 op14 vss 4f
Cln14 on14 vss 4f
X15 inp inn op15 on15 vdd vdd vdd vdd vss vss vrail vdd vss clk_dly
Clp15 op15 vss 4f
Cln15 on15 vss 4f
X16 inp inn op16 on16 vss vss vss vss vdd vss vrail vdd vss clk_dly
Clp16 op16 vss 4f
Cln16 on16 vss 4f
X17 inp inn op17 on17 vdd vss vss vss vdd vss vrail vdd vss clk_dly
Clp17 op17 vss 4f
Cln17 on17 vss 4f
X18 inp inn op18 on18 vss vdd vss vss vdd vss vrail vdd vss clk_dly
Clp18 op18 vss 4f
Cln18 on18 vss 4f
X19 inp inn op19 on19 vdd vdd vss vss vdd vss vrail vdd vss clk_dly
Clp19 op19 vss 4f
Cln19 on19 vss 4f
X20 inp inn op20 on20 vss vss vdd vss vdd vss vrail vdd vss clk_dly
Clp20 op20 vss 4f
Cln20 on20 vss 4f
X21 inp inn op21 on21 vdd vss vdd vss vdd vss vrail vdd vss clk_dly
Clp21 op21 vss 4f
Cln21 on21 vss 4f
X22 inp inn op22 on22 vss vdd vdd vss vdd vss vrail vdd vss clk_dly
Clp22 op22 vss 4f
Cln22 on22 vss 4f
X23 inp inn op23 on23 vdd vdd vdd vss vdd vss vrail vdd vss clk_dly
Clp23 op23 vss 4f
Cln23 on23 vss 4f
X24 inp inn op24 on24 vss vss vss vdd vdd vss vrail vdd vss clk_dly
Clp24 op24 vss 4f
Cln24 on24 vss 4f
X25 inp inn op25 on25 vdd vss vss vdd vdd vss vrail vdd vss clk_dly
Clp25 op25 vss 4f
Cln25 on25 vss 4f
X26 inp inn op26 on26 vss vdd vss vdd vdd vss vrail vdd vss clk_dly
Clp26 op26 vss 4f
Cln26 on26 vss 4f
X27 inp inn op27 on27 vdd vdd vss vdd vdd vss vrail vdd vss clk_dly
Clp27 op27 vss 4f
Cln27 on27 vss 4f
X28 inp inn op28 on28 vss vss vdd vdd vdd vss vrail vdd vss clk_dly
Clp28 op28 vss 4f
Cln28 on28 vss 4f
X29 inp inn op29 on29 vdd vss vdd vdd vdd vss vrail vdd vss clk_dly
Clp29 op29 vss 4f
Cln29 on29 vss 4f
X30 inp inn op30 on30 vss vdd vdd vdd vdd vss vrail vdd vss clk_dly
Clp30 op30 vss 4f
Cln30 on30 vss 4f
X31 inp inn op31 on31 vdd vdd vdd vdd vdd vss vrail vdd vss clk_dly
Clp31 op31 vss 4f
Cln31 on31 vss 4f
X32 inp inn op32 on32 vss vss vss vss vss vdd32 vrail32 vdd32 vss clk_dly
Clp32 op32 vss 4f
Cln32 on32 vss 4f
X33 inp inn op33 on33 vdd vss vss vss vss vdd vrail vdd vss clk_dly
Clp33 op33 vss 4f
Cln33 on33 vss 4f
X34 inp inn op34 on34 vss vdd vss vss vss vdd vrail vdd vss clk_dly
Clp34 op34 vss 4f
Cln34 on34 vss 4f
X35 inp inn op35 on35 vdd vdd vss vss vss vdd vrail vdd vss clk_dly
Clp35 op35 vss 4f
Cln35 on35 vss 4f
X36 inp inn op36 on36 vss vss vdd vss vss vdd vrail vdd vss clk_dly
Clp36 op36 vss 4f
Cln36 on36 vss 4f
X37 inp inn op37 on37 vdd vss vdd vss vss vdd vrail vdd vss clk_dly
Clp37 op37 vss 4f
Cln37 on37 vss 4f
X38 inp inn op38 on38 vss vdd vdd vss vss vdd vrail vdd vss clk_dly
Clp38 op38 vss 4f
Cln38 on38 vss 4f
X39 inp inn op39 on39 vdd vdd vdd vss vss vdd vrail vdd vss clk_dly
Clp39 op39 vss 4f
Cln39 on39 vss 4f
X40 inp inn op40 on40 vss vss vss vdd vss vdd vrail vdd vss clk_dly
Clp40 op40 vss 4f
Cln40 on40 vss 4f
X41 inp inn op41 on41 vdd vss vss vdd vss vdd vrail vdd vss clk_dly
Clp41 op41 vss 4f
Cln41 on41 vss 4f
X42 inp inn op42 on42 vss vdd vss vdd vss vdd vrail vdd vss clk_dly
Clp42 op42 vss 4f
Cln42 on42 vss 4f
X43 inp inn op43 on43 vdd vdd vss vdd vss vdd vrail vdd vss clk_dly
Clp43 op43 vss 4f
Cln43 on43 vss 4f
X44 inp inn op44 on44 vss vss vdd vdd vss vdd vrail vdd vss clk_dly
Clp44 op44 vss 4f
Cln44 on44 vss 4f
X45 inp inn op45 on45 vdd vss vdd vdd vss vdd vrail vdd vss clk_dly
Clp45 op45 vss 4f
Cln45 on45 vss 4f
X46 inp inn op46 on46 vss vdd vdd vdd vss vdd vrail vdd vss clk_dly
Clp46 op46 vss 4f
Cln46 on46 vss 4f
X47 inp inn op47 on47 vdd vdd vdd vdd vss vdd vrail vdd vss clk_dly
Clp47 op47 vss 4f
Cln47 on47 vss 4f
X48 inp inn op48 on48 vss vss vss vss vdd vdd vrail vdd vss clk_dly
Clp48 op48 vss 4f
Cln48 on48 vss 4f
X49 inp inn op49 on49 vdd vss vss vss vdd vdd vrail vdd vss clk_dly
Clp49 op49 vss 4f
Cln49 on49 vss 4f
X50 inp inn op50 on50 vss vdd vss vss vdd vdd vrail vdd vss clk_dly
Clp50 op50 vss 4f
Cln50 on50 vss 4f
X51 inp inn op51 on51 vdd vdd vss vss vdd vdd vrail vdd vss clk_dly
Clp51 op51 vss 4f
Cln51 on51 vss 4f
X52 inp inn op52 on52 vss vss vdd vss vdd vdd vrail vdd vss clk_dly
Clp52 op52 vss 4f
Cln52 on52 vss 4f
X53 inp inn op53 on53 vdd vss vdd vss vdd vdd vrail vdd vss clk_dly
Clp53 op53 vss 4f
Cln53 on53 vss 4f
X54 inp inn op54 on54 vss vdd vdd vss vdd vdd vrail vdd vss clk_dly
Clp54 op54 vss 4f
Cln54 on54 vss 4f
X55 inp inn op55 on55 vdd vdd vdd vss vdd vdd vrail vdd vss clk_dly
Clp55 op55 vss 4f
Cln55 on55 vss 4f
X56 inp inn op56 on56 vss vss vss vdd vdd vdd vrail vdd vss clk_dly
Clp56 op56 vss 4f
Cln56 on56 vss 4f
X57 inp inn op57 on57 vdd vss vss vdd vdd vdd vrail vdd vss clk_dly
Clp57 op57 vss 4f
Cln57 on57 vss 4f
X58 inp inn op58 on58 vss vdd vss vdd vdd vdd vrail vdd vss clk_dly
Clp58 op58 vss 4f
Cln58 on58 vss 4f
X59 inp inn op59 on59 vdd vdd vss vdd vdd vdd vrail vdd vss clk_dly
Clp59 op59 vss 4f
Cln59 on59 vss 4f
X60 inp inn op60 on60 vss vss vdd vdd vdd vdd vrail vdd vss clk_dly
Clp60 op60 vss 4f
Cln60 on60 vss 4f
X61 inp inn op61 on61 vdd vss vdd vdd vdd vdd vrail vdd vss clk_dly
Clp61 op61 vss 4f
Cln61 on61 vss 4f
X62 inp inn op62 on62 vss vdd vdd vdd vdd vdd vrail vdd vss clk_dly
Clp62 op62 vss 4f
Cln62 on62 vss 4f
X63 inp inn op63 on63 vdd vdd vdd vdd vdd vdd vrail vdd vss clk_dly
Clp63 op63 vss 4f
Cln63 on63 vss 4f

* KLU: Sparse 1.3 spends ten times longer on this matrix
.option klu
* 1000 ps hold the falling edge of code 63 at ss with the capacitors at 1.2. A 2 ps
* step limit costs a quarter less than 1 ps and moves the largest step at ss by 0.03 ps.
.tran 2p 1000p

.control
* Start from a transient operating point. From a plain one the first time step stalled on the
* driven inputs.
optran 0 0 0 5p 1n 0
run
echo "clk_dly: transient done, measuring the 64 codes"
let supply = v(vdd)[0]
let half = supply/2
let rail = v(vrail)[0]
let railhalf = rail/2
let period = 125e-12
let failed = 0

* reference edges: the third rise of each input, after two settling periods
let tin = -1
let tinn = -1
let trise = -1
let tfall = -1
let lo = 0.05*rail
let hi = 0.95*rail
meas tran tin when v(inp)=$&railhalf rise=3 > /dev/null
meas tran tinn when v(inn)=$&railhalf rise=3 > /dev/null
meas tran trise trig v(inp) val=$&lo rise=3 targ v(inp) val=$&hi rise=3 > /dev/null
meas tran tfall trig v(inp) val=$&hi fall=3 targ v(inp) val=$&lo fall=3 > /dev/null
if tin < 0 | tinn < 0 | trise < 0 | tfall < 0
  let failed = failed + 1
end
let trise_ps = floor(trise*1e13 + 0.5)/10
let tfall_ps = floor(tfall*1e13 + 0.5)/10
echo "input edges, 5 to 95 %: $&trise_ps ps rising, $&tfall_ps ps falling"

let dp = vector(64)
let dn = vector(64)
let duty = vector(64)
let swing = vector(64)
let segment = 0
let code = 0
while code < 64
  * Follow each edge through the divider and every fourth stage of the I chain, whose nodes
  * cross once a period, one edge rising and the next falling. Every hop is shorter than a
  * period, so a delay beyond one period is never counted a period short.
  let t0 = tin
  foreach node ya i4 i8 i12 i16 i20 i24 i28
    let t1 = -1
    meas tran t1 when v(x{$&code}.$node)=$&railhalf cross=1 td=$&t0 > /dev/null
    if t1 < 0
      let failed = failed + 1
    end
    let segment = max(segment, t1 - t0)
    let t0 = t1
  end
  let tp = -1
  let tpf = -1
  meas tran tp when v(op{$&code})=$&half rise=1 td=$&t0 > /dev/null
  meas tran tpf when v(op{$&code})=$&half fall=1 td=$&tp > /dev/null

  let t0 = tinn
  foreach node yb q4 q8 q12 q16 q20 q24 q28
    let t1 = -1
    meas tran t1 when v(x{$&code}.$node)=$&railhalf cross=1 td=$&t0 > /dev/null
    if t1 < 0
      let failed = failed + 1
    end
    let segment = max(segment, t1 - t0)
    let t0 = t1
  end
  let tn = -1
  meas tran tn when v(on{$&code})=$&half rise=1 td=$&t0 > /dev/null

  let vmin = -1
  let vmax = -1
  meas tran vmin min v(op{$&code}) from=450p to=700p > /dev/null
  meas tran vmax max v(op{$&code}) from=450p to=700p > /dev/null
  if tp < 0 | tpf < 0 | tn < 0 | vmin = -1 | vmax = -1
    let failed = failed + 1
  end

  * duty: outp high time, and the spacing of the outp and outn rising edges
  let dp[code] = tp - tin
  let dn[code] = tn - tinn
  let duty[code] = max(abs((tpf - tp)/period - 0.5), abs((tn - tp)/period - 0.5))
  let swing[code] = (vmax - vmin)/supply
  let code = code + 1
end

* power of the code 32 instance over two settled periods, the chains' own period, from the rail and vdd
let ivdd = 0
let irail = 0
meas tran ivdd avg i(vd32) from=500p to=750p > /dev/null
meas tran irail avg i(vr32) from=500p to=750p > /dev/null
if ivdd = 0 | irail = 0
  let failed = failed + 1
end

let segment_ps = floor(segment*1e13 + 0.5)/10
let swing_pct = floor(vecmin(swing)*1000 + 0.5)/10
echo "longest four-stage hop $&segment_ps ps; smallest outp swing $&swing_pct % of the supply"
if failed > 0 | segment > 0.8*period
  echo "error: $&failed measurements failed, or a four-stage hop is longer than 100 ps"
else
  * per-code table
  let k = 0
  while k < 64
    let a = floor(dp[k]*1e15 + 0.5)/1000
    let b = floor(dn[k]*1e15 + 0.5)/1000
    let c = floor(duty[k]*1e5 + 0.5)/1000
    echo "code $&k: delay $&a ps to outp, $&b ps to outn, duty error $&c %"
    let k = k + 1
  end

  * figures
  let stepp = dp[1,63] - dp[0,62]
  let stepn = dn[1,63] - dn[0,62]
  let range_ps = floor(min(dp[63] - dp[0], dn[63] - dn[0])*1e15 + 0.5)/1000
  let step_ps = floor(max(vecmax(stepp), vecmax(stepn))*1e15 + 0.5)/1000
  let monotonic = 0
  if vecmin(stepp) >= 0 & vecmin(stepn) >= 0
    let monotonic = 1
  end
  let duty_error_pct = floor(vecmax(duty)*1e5 + 0.5)/1000
  let delay_min_ps = floor(min(vecmin(dp), vecmin(dn))*1e15 + 0.5)/1000
  let power_uw = floor((-ivdd*supply + irail*rail)*1e7 + 0.5)/10
  let rail_v = floor(rail*1e4 + 0.5)/1e4
  echo "range_ps = $&range_ps"
  echo "step_ps = $&step_ps"
  echo "monotonic = $&monotonic"
  echo "duty_error_pct = $&duty_error_pct"
  echo "delay_min_ps = $&delay_min_ps"
  echo "power_uw = $&power_uw"
  echo "rail_v = $&rail_v"
end
.endc
.end

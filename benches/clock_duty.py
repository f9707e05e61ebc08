#!/usr/bin/env python3
"""Forwarded clock duty cycle from the route"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import clock_route  # noqa: E402
import corner  # noqa: E402
import deck  # noqa: E402
import train  # noqa: E402
from deck import CLOCK_PERIOD, UI  # noqa: E402
from measure import duty as duty_cycle  # noqa: E402

BENCH = "clock_duty"
CIRCUIT = ROOT / "circuits" / "clk_fwd.sp"

# Offset that the trim must cover: three sigma of the input pair, whose devices have 7.07 mV each
OFFSET = 21e-3

# The bench clock starts on a zero crossing, so the TX receiver's coupling starts at the clock's mean
CLOCK_DELAY = CLOCK_PERIOD

# Trim code and clk_dly load as in lane_rx. clk_dly sits at mid-code with 4 fF on each output
# for the slicers' clocks and div2.
CENTRE = 16
RECEIVERS = ["draw", "pos", "neg"]
TOP = 31
DELAY_CODE = 32
DELAY_LOAD = 4e-15

# Time step. With 2 ps the duty of single cycles scattered by 0.1 % after each change of code.
STEP = 1e-12

# Segments of one run: the first code settles for START, every later one for SETTLE_TAUS time
# constants of the coupling into ap (110 ps at tt, with rscale times cscale) and one more for
# each doubling of the codes moved, and the duty is the mean over CYCLES cycles. An even
# number of cycles cancels the two-cycle ripple that the TX's div2 leaves on the clock.
START = 1.0e-9
COUPLING = 110e-12
SETTLE_TAUS = 2.7
CYCLES = 2
SEGMENTS = 8

# Every receiver's rises lie within a few picoseconds of the others', so a later segment starts
# EARLY periods before the earliest receiver's next rise and ends LATE periods after its last.
EARLY = 0.1
LATE = 0.25

# The trim moved the duty 5 to 6 % less than the same input-referred offset did (tt, ss and ff),
# so the first prediction scales the trim by this much.
TRIM_EFFECT = 0.95

# The transient's stop time only bounds it: the searches leave it paused well before.
STOP = START + SEGMENTS * 1.5e-9

# The clock wires' load in the runs of the TX alone
PAD = 150e-15

# Dwell of each code in the DC trim run
TRIM_DWELL = 80e-12

SEGMENT = re.compile(r"^segment (\w+) (\d+) code (\d+) duty ([-+.\deE]+) from ([-+.\deE]+)\s*$", re.M)
SWING = re.compile(r"^pad swing ([-+.\deE]+)\s*$", re.M)


def fail(message):
    deck.fail(message, BENCH)


def say(message):
    print(f"{BENCH}: {message}", flush=True)


def run_setting(args):
    """Corner set-up from signoff, from a locked corner, or from a crossed corner outside signoff."""
    if args.crossing:
        name, conditions = corner.CROSSINGS[args.crossing]
        label = args.crossing
    else:
        name, conditions = args.corner, {}
        label = args.corner
    if args.wirescale:
        label += f"_wire{args.wirescale:g}"
    run = deck.setting(name, args.folder or ROOT / "build" / "dev" / BENCH / label, wirescale=args.wirescale)
    if conditions and "SIGNOFF_HEADER" not in os.environ:
        overrides = {key: value for key, value in conditions.items() if key not in ("vdd", "temp")}
        if args.wirescale:
            overrides["wirescale"] = args.wirescale
        Path(run.header).write_text(corner.header(name, vdd=conditions["vdd"], temp=conditions["temp"], **overrides))
        run.vdd = conditions["vdd"]
    return run, label


def device_lines(names):
    """clk_fwd's own device lines without their mismatch, so that copies keep its sizes."""
    text = CIRCUIT.read_text()
    lines = {}
    for name in names:
        found = re.search(rf"(?m)^{name}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([^;\n]*)", text)
        if not found:
            fail(f"no device {name} in circuits/{CIRCUIT.name}")
        sizes = re.sub(r"\s*delvtrand=\S+", "", found[6]).strip()
        lines[name] = (found[5], sizes)
    return lines


def ngspice(run, name, text, label=None):
    """Run a deck whose control section echoes its results, passing on its progress lines."""
    (run.folder / f"{name}.sp").write_text(text)
    spent = train.cpu_seconds()
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=run.folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, errors="replace")
    lines = []
    for line in process.stdout:
        lines.append(line)
        if label and line.startswith(("segment ", "pad swing")):
            say(f"{label}: {line.strip()}")
    code = process.wait()
    log = "".join(lines)
    deck.check_run(run, name, log, code, BENCH, f"{name} complete")
    say(f"{name} took {train.cpu_seconds() - spent:.1f} CPU s")
    return log


# ---- DC calibration: input-referred trip points and the trim's offset at every code

def trip_deck(run, inverters):
    """Copies of clk_fwd's input inverter on its bias replica, on the clock rail as in lane_rx.
    Each trip point is the input, against vb, at which the copy's output reaches vb, where the
    next stage trips."""
    devices = device_lines(["Nrep_n", "Nrep_p", "Nn1p", "Np1p"])
    parts = [f"* input inverter trip points\n.include {run.header}\n.include {run.netlist}", "Vdd vdd 0 {vdd}",
             "Xldo vreg vreg vdd 0 clk_ldo",
             f"Nrep_n vb vb 0 0 {devices['Nrep_n'][0]} {devices['Nrep_n'][1]}",
             f"Nrep_p vb vb vreg vreg {devices['Nrep_p'][0]} {devices['Nrep_p'][1]}",
             "Vdx dx 0 0", "Bin in 0 V=v(vb)+v(dx)"]
    for index, (shift_n, shift_p) in enumerate(inverters):
        parts += [f"Nn{index} out{index} in 0 0 {devices['Nn1p'][0]} {devices['Nn1p'][1]} delvtrand={shift_n:.6g}",
                  f"Np{index} out{index} in vreg vreg {devices['Np1p'][0]} {devices['Np1p'][1]} delvtrand={shift_p:.6g}",
                  f"Bd{index} d{index} 0 V=v(out{index})-v(vb)"]
    control = [".control", "dc Vdx -80m 80m 0.1m", "let vbias = v(vb)[0]", "echo \"vb $&vbias\""]
    for index in range(len(inverters)):
        control += [f"let trip{index} = 1", f"meas dc trip{index} when v(d{index})=0",
                    f"echo \"trip {index} $&trip{index}\""]
    control += ["echo \"trips complete\"", ".endc", ".end"]
    return "\n".join(parts + control) + "\n"


def trips(run, inverters):
    log = ngspice(run, "trips", trip_deck(run, inverters))
    found = dict((int(index), float(value)) for index, value in re.findall(r"^trip (\d+) (\S+)\s*$", log, re.M))
    vbias = re.search(r"^vb (\S+)\s*$", log, re.M)
    if len(found) != len(inverters) or not vbias or any(abs(value) > 0.079 for value in found.values()):
        fail(f"trips: a trip point was not found inside the sweep; see {run.folder / 'trips.log'}")
    return [found[index] for index in range(len(inverters))], float(vbias[1])


def trim_deck(run):
    """clk_fwd without a clock, its code stepped every TRIM_DWELL: tp - tn, which equals ap - an
    at DC, is read at the end of each step. A DC sweep of the code lost its operating point at
    code 14 at ss with fast passives. The inputs float on 1 Gohm, because the trim nodes then
    follow each step within a few picoseconds."""
    points = ["0 0"] + [f"{code * TRIM_DWELL * 1e12:.1f}p {code - 1} {code * TRIM_DWELL * 1e12 + 2:.1f}p {code}"
                        for code in range(1, TOP + 1)]
    bits = [f"Bc{bit} c{bit}_source 0 V={{vdd}}*(floor((v(code)+0.5)/{2 ** bit}) - 2*floor((v(code)+0.5)/{2 ** (bit + 1)}))\n"
            f"Rc{bit} c{bit}_source c{bit} 1k" for bit in range(5)]
    stop = (TOP + 1) * TRIM_DWELL
    parts = [f"* trim offset at DC\n.include {run.header}\n.include {run.netlist}", "Vdd vdd 0 {vdd}",
             "Xldo vreg vreg vdd 0 clk_ldo",
             "Vcm cm 0 0.39", "Rp cm inp 1g", "Rn cm inn 1g",
             "Vcode code 0 PWL(" + " ".join(points) + ")"] + bits + [
             "X0 inp inn c0 c1 c2 c3 c4 outp outn vreg 0 clk_fwd",
             ".ic v(outp)=0 v(outn)={0.85*vdd}", ".nodeset v(outp)=0 v(outn)={0.85*vdd}",
             ".control", f"tran 2p {stop:.4e} 0 2p", "let trim = v(x0.tp) - v(x0.tn)", "let k = 0",
             "let value = 0", "let from = 0", "let to = 0",
             f"while k <= {TOP}", f"  let to = (k + 1)*{TRIM_DWELL:.4e}", "  let from = to - 15e-12", "  let value = 1",
             "  meas tran value avg trim from=$&from to=$&to > /dev/null",
             "  echo \"code $&k trim $&value\"", "  let k = k + 1", "end",
             "echo \"trim complete\"", ".endc", ".end"]
    return "\n".join(parts) + "\n"


def trim_curve(run):
    log = ngspice(run, "trim", trim_deck(run))
    found = dict((int(code), float(value)) for code, value in re.findall(r"^code (\d+) trim (\S+)\s*$", log, re.M))
    if sorted(found) != list(range(TOP + 1)) or any(abs(value) >= 1 for value in found.values()):
        fail(f"trim: {len(found)} of {TOP + 1} codes read; see {run.folder / 'trim.log'}")
    return np.array([found[code] for code in range(TOP + 1)])


def offsets(run, draw):
    """The receiver's mismatch for the lane's draw and for +-21 mV, each with its input-referred
    offset (the p side's trip point less the n side's). The injected offset moves both devices
    of the p side's inverter, calibrated here by a DC sweep and checked by a second one."""
    lane_draw = {name: value for (owner, name), value in draw.items() if owner == "lane_rx" and name.startswith("mm_rcv_")}
    device = {name.removeprefix("mm_rcv_"): value for name, value in lane_draw.items()}
    trial = OFFSET
    found, vbias = trips(run, [(0.0, 0.0), (device["inp_n"], device["inp_p"]), (device["inn_n"], device["inn_p"]),
                               (-trial, trial)])
    nominal, p_side, n_side, shifted = found
    scale = (shifted - nominal) / trial
    if not 0.5 < scale < 2:
        fail(f"trips: {trial * 1e3:.1f} mV on both p-side devices moved the trip point by {(shifted - nominal) * 1e3:.2f} mV")
    shift = OFFSET / scale
    checked, _ = trips(run, [(0.0, 0.0), (-shift, shift), (shift, -shift)])
    cases = {
        "draw": ({"inp_n": device["inp_n"], "inp_p": device["inp_p"], "inn_n": device["inn_n"], "inn_p": device["inn_p"]},
                 p_side - n_side),
        "pos": ({"inp_n": -shift, "inp_p": shift, "inn_n": 0.0, "inn_p": 0.0}, checked[1] - checked[0]),
        "neg": ({"inp_n": shift, "inp_p": -shift, "inn_n": 0.0, "inn_p": 0.0}, checked[2] - checked[0]),
    }
    return cases, vbias, shift


# ---- The route-driven runs

def tx_alone(run, draw, vbias, title):
    """The TX's clock path and clock lane alone, the clock wires on the pads' capacitance and the
    clock receiver's coupling at its bias."""
    return [deck.preamble(run, title), deck.supplies(), clock_route.transmitter(draw, run.vdd, CLOCK_DELAY),
            f"Cpadp tx_cp 0 {PAD:.3e}", f"Cpadn tx_cn 0 {PAD:.3e}",
            f".ic v(xrcv.ap)={vbias:.5f} v(xrcv.an)={vbias:.5f}"]


def wire_level(run, draw, vbias):
    """The clock wires' common level at the TX's DC operating point, from the TX alone. The route
    and clk_fwd's coupling carry no DC, so the whole pair sits there at DC."""
    text = "\n".join(tx_alone(run, draw, vbias, "* clock wires at DC") + [
                      ".control", "tran 1p 2p", "let level = (v(tx_cp)[0] + v(tx_cn)[0])/2", "echo \"wires $&level\"",
                      "echo \"wires complete\"", ".endc", ".end"])
    log = ngspice(run, "wires", text + "\n")
    found = re.search(r"^wires (\S+)\s*$", log, re.M)
    if not found or not 0 < float(found[1]) < run.vdd:
        fail(f"wires: no common level; see {run.folder / 'wires.log'}")
    return float(found[1])


def driver_phase(run, draw, vbias):
    """Phase (s, modulo a UI) of the clock lane's driver crossings, from a short run of the TX alone."""
    return clock_route.driver_phase(run, "\n".join(tx_alone(run, draw, vbias, "* clock lane driver phase")), BENCH,
                                    quiet=True)


def receiver_state(tag):
    """Vectors of one receiver's search. Those made before the analysis live in the constant plot
    and keep their values across the pauses."""
    return f"""
let code_{tag} = {CENTRE}
let next_{tag} = {CENTRE}
let count_{tag} = 0
let done_{tag} = 0
let codes_{tag} = vector({SEGMENTS})
let duties_{tag} = vector({SEGMENTS})
let duty_{tag} = 0
let best_{tag} = 0
let bestcode_{tag} = 0
let bestduty_{tag} = 0
let seen_{tag} = 0
"""


def receiver_bits(tag, vdd):
    return f"""
  if done_{tag} eq 0
    let k = 0
    let weight = 1
    while k < 5
      let level = {vdd:.4f}*(floor(code_{tag}/weight) - 2*floor(code_{tag}/(2*weight)))
      alter vdc_{tag}{{$&k}} dc = $&level
      let weight = 2*weight
      let k = k + 1
    end
  end
"""


def receiver_measure(tag):
    return f"""
  if done_{tag} eq 0
    * duty of {tag} over whole cycles from the end of the settling, at its rail's middle
    let rail = v(vreg_{tag})
    let half = rail[length(rail) - 1]/2
{duty_cycle.control(f"ckr_{tag}", f"duty_{tag}", CYCLES)}    let lastrise = min(lastrise, tr)
    let codes_{tag}[count_{tag}] = code_{tag}
    let duties_{tag}[count_{tag}] = duty_{tag}
    let count_{tag} = count_{tag} + 1
    echo "segment {tag} $&segment code $&code_{tag} duty $&duty_{tag} from $&tfirst"
  end
"""


def receiver_prediction(tag):
    """The code whose DC trim brings the receiver's duty at code 16 to 50 %, at the sensitivity
    that the two offset receivers show. Code 16 itself leads on to its neighbour."""
    return f"""
  let best_{tag} = 1000
  let k = 0
  while k <= {TOP}
    let guess = abs(duty_{tag} + {TRIM_EFFECT}*sensitivity*(trim[k] - trim[{CENTRE}]) - 50)
    if guess lt best_{tag}
      let best_{tag} = guess
      let next_{tag} = k
    end
    let k = k + 1
  end
  if next_{tag} eq {CENTRE}
    if duty_{tag} gt 50
      let next_{tag} = {CENTRE - 1}
    else
      let next_{tag} = {CENTRE + 1}
    end
  end
"""


def receiver_choice(tag):
    """The neighbour of the code nearest 50 % on the far side of 50 %. At a rail, the code inside
    it is run for the end step. The search ends on a code already run."""
    return f"""
  if done_{tag} eq 0 & segment gt 0
    let best_{tag} = 1000
    let k = 0
    while k < count_{tag}
      if abs(duties_{tag}[k] - 50) lt best_{tag}
        let best_{tag} = abs(duties_{tag}[k] - 50)
        let bestcode_{tag} = codes_{tag}[k]
        let bestduty_{tag} = duties_{tag}[k]
      end
      let k = k + 1
    end
    if bestduty_{tag} gt 50
      let next_{tag} = bestcode_{tag} - 1
    else
      let next_{tag} = bestcode_{tag} + 1
    end
    if next_{tag} lt 0
      let next_{tag} = 1
    end
    if next_{tag} gt {TOP}
      let next_{tag} = {TOP - 1}
    end
    let seen_{tag} = 0
    let k = 0
    while k < count_{tag}
      if codes_{tag}[k] eq next_{tag}
        let seen_{tag} = 1
      end
      let k = k + 1
    end
    if seen_{tag} eq 1
      let done_{tag} = 1
    end
    if count_{tag} ge {SEGMENTS} & done_{tag} eq 0
      let done_{tag} = 1
      echo "search {tag} stopped after {SEGMENTS} segments"
    end
  end
  if done_{tag} eq 0
    let settle = max(settle, settles[abs(next_{tag} - code_{tag})])
    let code_{tag} = next_{tag}
  end
"""


def control(name, vdd, trim, settles):
    """The run's control section. It pauses at the end of each segment, measures every searching
    receiver, sets their next codes, and resumes until every search has ended."""
    tags = RECEIVERS
    state = "".join(receiver_state(tag) for tag in tags)
    table = "".join(f"let trim[{code}] = {value:.5f}\n" for code, value in enumerate(trim))
    table += "".join(f"let settles[{steps}] = {value:.4e}\n" for steps, value in enumerate(settles))
    bits = "".join(receiver_bits(tag, vdd) for tag in tags)
    measures = "".join(receiver_measure(tag) for tag in tags)
    predictions = "".join(receiver_prediction(tag) for tag in tags)
    choices = "".join(receiver_choice(tag) for tag in tags)
    remaining = " + ".join(f"(1 - done_{tag})" for tag in tags)
    return f"""
.control
let half = {vdd / 2:.6f}
let failed = 0
let segment = 0
let searching = {len(tags)}
let tmeasure = {START:.6e}
let tend = tmeasure + {(CYCLES + 1.1) * CLOCK_PERIOD:.6e}
let tnow = 0
let tfirst = -1
let tr = -1
let tf = -1
let tn = -1
let high = 0
let n = 0
let k = 0
let weight = 1
let level = 0
let pmax = 0
let pmin = 0
let swing = 0
let settle = 0
let guess = 0
let sensitivity = 0
let lastrise = 1
let trim = vector({TOP + 1})
let settles = vector({TOP + 1})
{table}{state}
while searching > 0
  if segment eq 0
    stop when time > $&tend
    tran {STEP:.3e} {STOP:.6e} 0 {STEP:.3e}
  else
    * set each searching receiver's code on its register
{bits}
    stop when time > $&tend
    resume
  end
  delete all
  let lastrise = 1

  * pad swing in the first segment
  if segment eq 0
    let paddiff = v(rx_cp) - v(rx_cn)
    let pmax = 0
    let pmin = 0
    meas tran pmax max paddiff from=$&tmeasure to=$&tend > /dev/null
    meas tran pmin min paddiff from=$&tmeasure to=$&tend > /dev/null
    if pmax le 0 | pmin ge 0
      let failed = failed + 1
    end
    let swing = (pmax - pmin)*1000
    echo "pad swing $&swing"
  end
{measures}
  * predict every code from the first segment, in %/mV of input-referred offset
  if segment eq 0
    let sensitivity = (duty_neg - duty_pos)/{2 * OFFSET * 1e3:.4f}
    echo "sensitivity $&sensitivity"
    if sensitivity le 0
      let failed = failed + 1
    end
{predictions}
  end

  let settle = 0
{choices}
  let searching = {remaining}
  if failed > 0
    let searching = 0
  end

  * settle for the largest step, then start just before the earliest receiver's next rise
  let tnow = time[length(time) - 1]
  let tmeasure = tnow + settle
  let tmeasure = lastrise + (floor((tmeasure - lastrise)/{CLOCK_PERIOD:.6e}) + 1)*{CLOCK_PERIOD:.6e} - {EARLY * CLOCK_PERIOD:.6e}
  let tend = tmeasure + {(CYCLES + EARLY + LATE) * CLOCK_PERIOD:.6e}
  let segment = segment + 1
end
if failed > 0
  echo "error: $&failed crossings or measures failed"
else
  echo "{name} complete"
end
.endc
.end
"""


def neighbours(phase, vdd):
    """The route with pairs A, V and B behind their nominal networks. Without a phase they rest on
    the first bit of their patterns. With PRBS on them (--aggressors) at ss every search found the
    same codes and every duty moved by 0.06 % or less, at a third more CPU time."""
    count = 1 if phase is None else int(STOP / UI) + 4
    return clock_route.route(phase or 0.0, count, vdd)


def receivers(cases, vdd):
    """One clk_fwd with its clk_dly for each case, all on the clock pads, each on a clock rail of
    its own as in lane_rx."""
    parts = [deck.code("cd", [f"c{bit}" for bit in range(6)], DELAY_CODE, vdd)]
    for tag, mismatch in cases.items():
        parts += [deck.code(f"dc_{tag}", [f"dc_{tag}{bit}" for bit in range(5)], CENTRE, vdd),
                  f"Xldo_{tag} vreg_{tag} vreg_{tag} vdd_rx 0 clk_ldo",
                  f"Xfwd_{tag} rx_cp rx_cn " + " ".join(f"dc_{tag}{bit}" for bit in range(5))
                  + f" ckr_{tag} ckrb_{tag} vreg_{tag} 0 clk_fwd " + receiver_parameters(mismatch),
                  f"Xdly_{tag} ckr_{tag} ckrb_{tag} ck_{tag} ckb_{tag} c0 c1 c2 c3 c4 c5 vreg_{tag} vdd_rx 0 clk_dly",
                  f"Cck_{tag} ck_{tag} 0 {DELAY_LOAD:.3e}", f"Cckb_{tag} ckb_{tag} 0 {DELAY_LOAD:.3e}",
                  f".ic v(ckr_{tag})=0 v(ckrb_{tag})={0.85 * vdd:.4f}",
                  f".nodeset v(ckr_{tag})=0 v(ckrb_{tag})={0.85 * vdd:.4f}"]
    return "\n".join(parts)


def settle_times(run):
    """Settling after a change of code by 0 to 31 codes, at the corner's passives."""
    text = Path(run.header).read_text()
    scale = 1.0
    for name in ("rscale", "cscale"):
        found = re.search(rf"(?m)^\.param\s+{name}\s*=\s*(\S+)", text)
        if not found:
            fail(f"no {name} in the header")
        scale *= float(found[1])
    return [COUPLING * scale * (SETTLE_TAUS + np.log(max(moved, 1))) for moved in range(TOP + 1)]


def receiver_parameters(mismatch):
    return " ".join(f"mm_{key}={value:.6g}" for key, value in mismatch.items())


def duty_deck(run, draw, cases, phase, vbias, wires, trim, name):
    parts = [deck.preamble(run, "* forwarded clock duty from the route"), deck.supplies(),
             clock_route.transmitter(draw, run.vdd, CLOCK_DELAY), neighbours(phase, run.vdd),
             receivers(cases, run.vdd),
             # Start the TX receiver's coupling at its bias: the hysteresis pulls it 46 mV apart
             # at DC, which took 2 ns to decay. Hold the clock wires together at their level and
             # the CRDW's series capacitors at mid-supply on the driver's side too. The driver
             # stands still at DC, so the wires sat up to 130 mV apart, and that decayed through
             # the CRDW's bias with 2 ns and more, moving the duty by 0.5 % at ff with slow passives.
             f".ic v(xrcv.ap)={vbias:.5f} v(xrcv.an)={vbias:.5f}",
             f".ic v(tx_cp)={wires:.5f} v(tx_cn)={wires:.5f} v(xclock.xcrdw.xp)={run.vdd / 2:.5f} "
             f"v(xclock.xcrdw.xn)={run.vdd / 2:.5f}"]
    return "\n".join(parts) + control(name, run.vdd, trim, settle_times(run))


def duty_run(run, draw, cases, phase, vbias, wires, trim, name="duty"):
    """The searches of every case from one run; a list of (code, duty) for each."""
    log = ngspice(run, name, duty_deck(run, draw, cases, phase, vbias, wires, trim, name), label=name)
    segments = {tag: [] for tag in cases}
    for tag, _, code, duty, _ in SEGMENT.findall(log):
        segments[tag].append((int(code), float(duty)))
    swing = SWING.search(log)
    for tag, found in segments.items():
        if len(found) < 2:
            fail(f"{name}: {len(found)} segments of {tag} measured; see {run.folder / (name + '.log')}")
    if not swing:
        fail(f"{name}: no pad swing; see {run.folder / (name + '.log')}")
    return segments, float(swing[1])


def nearest(segments):
    return min(segments, key=lambda item: abs(item[1] - 50))


def bracketed(segments):
    """Whether two adjacent codes run lie either side of 50 %, or the best code sits at a rail."""
    code, duty = nearest(segments)
    duties = dict(segments)
    other = code - 1 if duty > 50 else code + 1
    return other in duties or other < 0 or other > TOP


def monotonic(segments):
    ordered = sorted(dict(segments).items())
    return all(later > earlier for (_, earlier), (_, later) in zip(ordered, ordered[1:]))


def main():
    parser = argparse.ArgumentParser(description="Duty cycle of the forwarded clock at clk_fwd's output, driven "
                                                 "from the TX through the route, with its trim, at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--crossing", choices=sorted(corner.CROSSINGS), help="a crossed corner, outside signoff")
    parser.add_argument("--wirescale", type=float)
    parser.add_argument("--aggressors", action="store_true", help="run PRBS on the neighbouring pairs")
    parser.add_argument("--folder")
    args = parser.parse_args()
    started = time.time()
    run, label = run_setting(args)
    vdd = run.vdd
    deck.kit_cells(run)
    draw = deck.mismatch_draw()
    say(f"{label}: corner {run.corner}, vdd {vdd} V, mismatch draw {deck.DRAW_SEED}")

    # Calibrate the offsets and read the trim at DC
    cases, vbias, shift = offsets(run, draw)
    for name, (_, value) in cases.items():
        say(f"{name}: input-referred offset {value * 1e3:+.3f} mV")
    say(f"+-{OFFSET * 1e3:.0f} mV takes {shift * 1e3:.3f} mV on both p-side input devices, vb {vbias * 1e3:.1f} mV")
    trim = trim_curve(run) * 1e3
    dc_steps = np.diff(trim)
    say(f"trim at DC: {trim[0]:+.2f} mV at code 0, {trim[CENTRE]:+.2f} at {CENTRE}, {trim[TOP]:+.2f} at {TOP}, "
        f"steps {dc_steps.min():.3f} to {dc_steps.max():.3f} mV")

    # Read the wires' level at DC
    wires = wire_level(run, draw, vbias)
    say(f"clock wires at {wires * 1e3:.1f} mV at DC")

    # Place the neighbours' edges half a UI after the clock lane's
    phase = None
    if args.aggressors:
        phase = driver_phase(run, draw, vbias)
        say(f"clock driver crossings at {phase * 1e12:.2f} ps modulo a UI")

    # Run the three receivers, each from code 16
    results, swing = duty_run(run, draw, {tag: mismatch for tag, (mismatch, _) in cases.items()}, phase, vbias,
                              wires, trim)

    # Figures
    for tag, segments in results.items():
        text = ", ".join(f"{code} {duty:.3f}%" for code, duty in segments)
        say(f"{tag}: codes run {text}")
    say(f"{label}: done in {time.time() - started:.0f} s wall")
    for tag, segments in results.items():
        if not bracketed(segments):
            fail(f"{tag}: the search ended before two adjacent codes lay either side of 50 %")
    every_step = [step for segments in results.values() for step in duty_cycle.steps(segments)]
    if not every_step:
        fail("no two adjacent codes were run")
    by_code = {tag: dict(segments) for tag, segments in results.items()}
    up = [codes[TOP] - codes[CENTRE] for codes in by_code.values() if TOP in codes]
    down = [codes[CENTRE] - codes[0] for codes in by_code.values() if 0 in codes]
    flat = all(monotonic(segments) for segments in results.values()) and bool(np.all(dc_steps > 0))
    print(f"pad_swing_mvpp = {swing:.2f}")
    for tag, suffix in (("draw", ""), ("pos", "_pos"), ("neg", "_neg")):
        code, duty = nearest(results[tag])
        print(f"offset{suffix or '_draw'}_mv = {cases[tag][1] * 1e3:.3f}")
        print(f"duty{suffix}_pct = {by_code[tag][CENTRE]:.3f}")
        print(f"code_trimmed{suffix} = {code}")
        print(f"duty_trimmed{suffix}_pct = {duty:.3f}")
    print(f"duty_error_pct = {abs(by_code['draw'][CENTRE] - 50):.3f}")
    print(f"trim_step_pct = {duty_cycle.largest_step(every_step):.3f}")
    print(f"trim_step_min_pct = {min(every_step):.3f}")
    if up:
        print(f"trim_range_up_pct = {min(up):.3f}")
    if down:
        print(f"trim_range_down_pct = {min(down):.3f}")
    print(f"trim_step_mv = {dc_steps.max():.3f}")
    print(f"trim_range_mv = {min(trim[TOP] - trim[CENTRE], trim[CENTRE] - trim[0]):.3f}")
    print(f"monotonic = {int(flat)}")
    print(f"cpu_seconds = {train.cpu_seconds():.0f}")
    say(f"{label}: every search ended and every figure is printed")


if __name__ == "__main__":
    main()

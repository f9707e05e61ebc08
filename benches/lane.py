#!/usr/bin/env python3
"""Lane bench"""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import corner  # noqa: E402
import kitcells  # noqa: E402
from measure import bits as bitcompare  # noqa: E402
from measure import energy, eye  # noqa: E402
from measure.prbs import prbs  # noqa: E402

CELLS = ["clk_rcv", "div2", "ser_mux2", "tx_drv", "crdw", "crdw_bias", "rx_afe", "slicer", "sr_latch",
         "demux2", "clk_dly"]
KIT_CELLS = ["BUFx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
WORD_PERIOD = 4 * UI
STEP = 1e-12

# Bench clocks: 0.3 V a side around mid-supply, 15 ps 10-90% edges, 50 ohm and a 150 fF pad.
# The positive side crosses mid-supply upwards at CLOCK_START.
# The forwarded clock leaves the bench one route flight time after the transmitter's clock.
CLOCK_START = 100e-12
CLOCK_SWING = 0.3
FORWARD_SKEW = 27e-12

# Sequence: reset and electrical idle, then data. Warm-up and window are counted in bits.
RESET_RELEASE = 0.5e-9
IDLE_RELEASE = 1.0e-9
WARMUP_BITS = 64
COMPARED_BITS = 254
PERIOD_BITS = 127
PIPELINE_BITS = 10
TAIL = 0.3e-9
ROUTE_FLIGHT = 28e-12

# The lane's one mismatch draw: 7.07 mV on each device of each matched pair.
DRAW_SEED = 1
DEVICE_SIGMA = 7.07e-3

# Codes until the logic sets them: mid-scale.
RP_CODE = 4
TRIM_CODE = 32
DELAY_CODES = [0, 16, 32, 48, 63]

# Demux order: received bit i of each group is RX output RECEIVED[i][0] sampled RECEIVED[i][1]
# quarter-rate clocks later. The serialiser's order is read from the transmitter timing run.
RECEIVED = [(2, 0), (0, 0), (3, 0), (1, 0)]
LAUNCH_AFTER_CK4 = 125e-12

# Aggressors: ideal drivers behind the nominal crdw network, edges half a UI after the victim's.
# Rp is the large-signal value of the triode resistor at code 4; the bias tap is the wires' level.
AGGRESSOR_EDGE = 12e-12
NOMINAL_RS = 100.0
NOMINAL_CS = 250e-15
NOMINAL_RP = 8.3e3
NOMINAL_RL = 2e3
NOMINAL_TAP = 0.39
NOMINAL_RX_COUPLING = 200e-15
NOMINAL_RX_BIAS = 25e3


@dataclass
class Setting:
    corner: str
    vdd: float
    header: str
    netlist: str
    folder: Path


def fail(message):
    print(f"lane: {message}", file=sys.stderr)
    sys.exit(1)


def setting(args):
    """Corner set-up from signoff's environment, or from the lock's corners outside signoff."""
    if "SIGNOFF_HEADER" in os.environ:
        for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
            if not os.environ.get(name):
                fail(f"{name} is not set")
        return Setting(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                       os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]))
    folder = Path(args.folder or ROOT / "build" / "dev" / "lane" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    overrides = {"wirescale": args.wirescale} if args.wirescale else {}
    (folder / "header.spice").write_text(corner.header(args.corner, **overrides))
    twins = CELLS if args.twins == "all" else [name for name in (args.twins or "").split(",") if name]
    unknown = set(twins) - set(CELLS)
    if unknown:
        fail(f"no such cells: {', '.join(sorted(unknown))}")
    (folder / "cells.spice").write_text("\n".join(
        (ROOT / "circuits" / ("behavioural" if cell in twins else "") / f"{cell}.sp").read_text() for cell in CELLS))
    os.environ.update(corner.spice_environment(folder / "spice"))
    return Setting(args.corner, corner.corners()[args.corner]["vdd"], str(folder / "header.spice"),
                   str(folder / "cells.spice"), folder)


def subckt_parameters(path, name):
    """The mismatch parameters (mm_*) declared on a subcircuit's definition."""
    text = Path(path).read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)\n(?!\+)", text)
    if not match:
        fail(f"no subcircuit {name} in {path}")
    return re.findall(r"\b(mm_\w+)\s*=", match[1])


def mismatch_draw():
    """One fixed draw over every matched device of both dies."""
    generator = np.random.default_rng(DRAW_SEED)
    draw = {}
    for level in ("lane_tx", "lane_rx"):
        for name in subckt_parameters(ROOT / "circuits" / f"{level}.sp", level):
            draw[(level, name)] = generator.normal(0.0, DEVICE_SIGMA)
    return draw


def instance_parameters(draw, level):
    return " ".join(f"{name}={value:.6g}" for (owner, name), value in draw.items() if owner == level)


def grid(moment):
    """A source corner on the 0.1 ps grid, written in ps. Corners of different sources are then
    equal or at least 0.1 ps apart: breakpoints a rounding error apart stall the time step."""
    return f"{round(moment * 1e13) / 10:.1f}p"


def pwl(name, positive, negative, sequence, start, period, edge, low, high):
    """A PWL source pair from a bit sequence: value changes at start + k * period, linear edges."""
    points = [(0.0, sequence[0])]
    for index in range(1, len(sequence)):
        if sequence[index] != sequence[index - 1]:
            moment = start + index * period
            points += [(moment, sequence[index - 1]), (moment + edge, sequence[index])]
    lines = []
    for node, invert in ((positive, False), (negative, True)):
        if node is None:
            continue
        pairs = [f"{grid(moment)} {high if (bit ^ invert) else low:.4f}" for moment, bit in points]
        body = "\n".join("+ " + " ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8))
        lines.append(f"V{name}{'n' if invert else 'p'} {node} 0 PWL(\n{body} )")
    return "\n".join(lines)


def clock(name, positive, negative, delay, vdd):
    """A differential bench clock: a square wave of odd harmonics 1, 3 and 5 with Lanczos factors,
    15 ps from 10% to 90%. The source has no corners, because a pulse source's breakpoints
    stalled the time step next to the kit's buffer cells."""
    omega = 2 * np.pi / CLOCK_PERIOD
    weights = {k: 4 / np.pi / k * np.sinc(k / 7) for k in (1, 3, 5)}
    phases = np.linspace(0, CLOCK_PERIOD, 4001)
    peak = max(sum(w * np.sin(k * omega * phases) for k, w in weights.items()))
    terms = "+".join(f"{CLOCK_SWING / 2 * w / peak:.6f}*sin({k * omega:.6e}*(time-{delay:.4e}))"
                     for k, w in weights.items())
    return "\n".join([
        f"B{name}p {positive}_source 0 V={vdd / 2}+({terms})",
        f"B{name}n {negative}_source 0 V={vdd / 2}-({terms})",
        f"R{name}p {positive}_source {positive} 50",
        f"R{name}n {negative}_source {negative} 50",
        f"C{name}p {positive} 0 150f",
        f"C{name}n {negative} 0 150f"])


def control(name, node, value_before, value_after, moment, vdd):
    """A static control from logic: a real edge through 1 kohm."""
    before, after = value_before * vdd, value_after * vdd
    return (f"V{name} {node}_source 0 PWL(0 {before} {grid(moment)} {before} {grid(moment + 20e-12)} {after})\n"
            f"R{name} {node}_source {node} 1k")


def code(name, nodes, value, vdd):
    """A register's bits, each through 1 kohm: ideal sources straight on the gates stalled the time step."""
    return "\n".join(f"V{name}{bit} {node}_source 0 {vdd if (value >> bit) & 1 else 0}\nR{name}{bit} {node}_source {node} 1k"
                      for bit, node in enumerate(nodes))


def preamble(run, title):
    return (f"{title}\n.include {run.header}\n.include {run.netlist}\n"
            f".include {ROOT}/circuits/lane_tx.sp\n.include {ROOT}/circuits/lane_rx.sp\n"
            f".include {ROOT}/channel/interposer.sp\n.include {run.folder}/kitcells.sp\n"
            ".option method=gear klu\n")


def simulate(run, name, deck, stop, vectors):
    """Run one deck, check that it reached its end, and return its vectors as arrays."""
    data = run.folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    deck += (f"\n.tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}\n.control\nset wr_singlescale\nset wr_vecnames\n"
             f"option numdgt=9\noptran 0 0 0 5p 1n 0\nrun\nwrdata {data} {' '.join(vectors)}\n.endc\n.end\n")
    (run.folder / f"{name}.sp").write_text(deck)
    print(f"lane: simulating {name} to {stop * 1e9:.1f} ns at {run.corner}", flush=True)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run.folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (run.folder / f"{name}.log").write_text(log)
    try:
        corner.check_log(log, analysis=None)
    except RuntimeError as error:
        fail(f"{name}: {error}; see {run.folder / (name + '.log')}")
    if done.returncode != 0:
        fail(f"{name}: ngspice exit code {done.returncode}")
    if not data.is_file():
        fail(f"{name}: ngspice wrote no data")
    table = np.loadtxt(data, skiprows=1)
    names = data.read_text().split("\n", 1)[0].split()
    if table.ndim != 2 or table.shape[1] != len(names) or len(names) != len(vectors) + 1:
        fail(f"{name}: data file has an unexpected shape")
    if not np.all(np.isfinite(table)) or table[-1, 0] < stop - 1e-12:
        fail(f"{name}: ngspice stopped short at {table[-1, 0] * 1e9:.3f} ns")
    return {"time": table[:, 0], **{vector: table[:, index + 1] for index, vector in enumerate(vectors)}}


def crossings(time_axis, signal, level, rising=True):
    """Times at which a signal crosses a level, by linear interpolation."""
    above = signal > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time_axis[index] + fraction * (time_axis[index + 1] - time_axis[index])


def phase_of(moments, period):
    """Circular mean of event times modulo a period."""
    angles = 2 * np.pi * np.asarray(moments) / period
    return (np.angle(np.mean(np.exp(1j * angles))) / (2 * np.pi) * period) % period


def streams(sequence, order, words):
    """The four quarter-rate streams that the serialiser, with the given order, turns into the sequence."""
    result = [np.zeros(words, dtype=np.uint8) for _ in range(4)]
    for slot, (stream, delay) in enumerate(order):
        for word in range(words):
            source = 4 * (word + delay) + slot
            result[stream][word] = sequence[source] if source < len(sequence) else 0
    return result


def transmitter(draw, quarter, launch, vdd):
    parts = [clock("tck", "tckp", "tckn", CLOCK_START, vdd),
             control("rsttx", "rstb_tx", 0, 1, RESET_RELEASE, vdd),
             control("idle", "idle", 1, 0, IDLE_RELEASE, vdd),
             code("rp", ["rp0", "rp1", "rp2"], RP_CODE, vdd)]
    for index, stream in enumerate(quarter):
        parts.append(pwl(f"d{index}", f"d{index}_source", None, stream, launch, WORD_PERIOD, 15e-12, 0.0, vdd))
        parts.append(f"Rd{index} d{index}_source d{index}_buffer 50")
        parts.append(f"Xbuf{index} d{index}_buffer vdd_bench 0 d{index} BUFx2_ASAP7_75t_R")
    parts.append(f"Xtx d0 d1 d2 d3 tckp tckn rstb_tx idle rp0 rp1 rp2 tx_vp tx_vn ck4 vdd_tx 0 lane_tx "
                 f"{instance_parameters(draw, 'lane_tx')}")
    return "\n".join(parts)


def aggressors(victim_phase, count, vdd):
    """Pairs A and B: PRBS9 and PRBS11 behind the nominal network, edges half a UI after the victim's."""
    parts = [f"Vbias_agg agg_bias 0 {NOMINAL_TAP}", "Vrx_agg agg_rx 0 {vdd/2}"]
    start = victim_phase + UI / 2
    for pair, order in (("a", 9), ("b", 11)):
        sequence = prbs(order, count)
        parts.append(pwl(f"agg{pair}", f"agg_{pair}p", f"agg_{pair}n", sequence, start, UI, AGGRESSOR_EDGE, 0.0, vdd))
        for side in "pn":
            drive, wire = f"agg_{pair}{side}", f"tx_{pair}{side}"
            parts += [f"Rs_{pair}{side} {drive} {drive}_x {NOMINAL_RS:.4e}",
                      f"Cs_{pair}{side} {drive}_x {wire} {NOMINAL_CS:.4e}",
                      f"Rp_{pair}{side} {drive}_x {wire} {NOMINAL_RP:.4e}",
                      f"Rl_{pair}{side} {wire} agg_bias {NOMINAL_RL:.4e}",
                      f"Cc_{pair}{side} rx_{pair}{side} afe_{pair}{side} {NOMINAL_RX_COUPLING:.4e}",
                      f"Rb_{pair}{side} afe_{pair}{side} agg_rx {NOMINAL_RX_BIAS:.4e}"]
    return "\n".join(parts), start


def supplies():
    return "Vtx vdd_tx 0 {vdd}\nVrx vdd_rx 0 {vdd}\nVbench vdd_bench 0 {vdd}"


def quarter_clock(run, draw, vdd):
    """Phase of the transmitter's quarter-rate clock after reset, from a clock-only run."""
    quiet = [np.zeros(4, dtype=np.uint8)] * 4
    deck = "\n".join([preamble(run, "* lane quarter-rate clock"), supplies(),
                      transmitter(draw, quiet, CLOCK_START, vdd),
                      "Xroute 0 0 tx_vp tx_vn 0 0 0 0 rx_vp rx_vn 0 0 0 interposer"])
    stop = RESET_RELEASE + 8 * WORD_PERIOD
    data = simulate(run, "clock", deck, stop, ["v(ck4)"])
    edges = crossings(data["time"], data["v(ck4)"], vdd / 2)
    edges = edges[edges > RESET_RELEASE + CLOCK_PERIOD]
    if len(edges) < 4 or np.ptp(np.diff(edges)) > 5e-12:
        fail("the quarter-rate clock does not run after reset")
    return edges[0] % WORD_PERIOD


def serial_order(moments, values, quarter, launch):
    """Find, for each bit of a 4-bit group, the stream and word that the serialiser sent there.

    Returns [(stream, delay)] with delays such that streams() rebuilds any sequence."""
    word = np.floor((moments - launch) / WORD_PERIOD).astype(int)
    slot = np.floor(((moments - launch) % WORD_PERIOD) / UI).astype(int) % 4
    found = []
    for position in range(4):
        chosen = [index for index in range(len(moments)) if slot[index] == position]
        matches = []
        for stream in range(4):
            for shift in range(-4, 5):
                source = word[chosen] + shift
                inside = (source >= 0) & (source < len(quarter[stream]))
                if np.count_nonzero(inside) < 16:
                    continue
                if np.array_equal(quarter[stream][source[inside]], values[chosen][inside]):
                    matches.append((stream, shift))
        if len(matches) != 1:
            fail(f"serialiser order: bit {position} of a word matches {len(matches)} stream positions")
        found.append(matches[0])
    if sorted(stream for stream, _ in found) != [0, 1, 2, 3]:
        fail("serialiser order: the four bits of a word do not come from the four streams")
    latest = max(shift for _, shift in found)
    return [(stream, latest - shift) for stream, shift in found]


def transmitter_timing(run, draw, ck4_phase, vdd):
    """Serialiser order, driver edge phase and the data's phase at the slicer input, with the
    route and the RX input stage as load."""
    words = int((IDLE_RELEASE + 32 * WORD_PERIOD) / WORD_PERIOD)
    generator = np.random.default_rng(DRAW_SEED)
    quarter = [generator.integers(0, 2, words, dtype=np.uint8) for _ in range(4)]
    launch = ck4_phase + LAUNCH_AFTER_CK4
    deck = "\n".join([preamble(run, "* lane transmitter timing"), supplies(),
                      transmitter(draw, quarter, launch, vdd),
                      "Xroute 0 0 tx_vp tx_vn 0 0 0 0 rx_vp rx_vn 0 0 0 interposer",
                      code("cal", ["cal"], 0, vdd),
                      "Xafe rx_vp rx_vn ap an cal vdd_rx 0 rx_afe"])
    stop = IDLE_RELEASE + 26 * WORD_PERIOD
    data = simulate(run, "timing", deck, stop, ["v(xtx.dp)", "v(xtx.dn)", "v(ap)", "v(an)"])
    late = data["time"] > IDLE_RELEASE + 8 * UI
    drive = (data["v(xtx.dp)"] - data["v(xtx.dn)"])[late]
    edges = np.concatenate([crossings(data["time"][late], drive, 0.0, rising) for rising in (True, False)])
    slicer_input = (data["v(ap)"] - data["v(an)"])[late]
    arrivals = np.concatenate([crossings(data["time"][late], slicer_input, 0.0, rising) for rising in (True, False)])
    if len(edges) < 32 or len(arrivals) < 32:
        fail("transmitter timing: too few data edges at the driver or the slicer input")
    victim_phase = phase_of(edges, UI)

    # Read the serialiser's bits mid-UI at the driver
    moments = np.arange(IDLE_RELEASE + 12 * UI, stop - 2 * UI, UI)
    moments = moments - (moments % UI) + victim_phase + UI / 2
    values = (np.interp(moments, data["time"], data["v(xtx.dp)"] - data["v(xtx.dn)"]) > 0).astype(np.uint8)
    order = serial_order(moments, values, quarter, launch)
    return order, victim_phase, (phase_of(arrivals, UI) + UI / 2) % UI


def clock_delays(run, draw, vdd):
    """Delay from the forwarded clock's pins to the slicer clock, for a sweep of delay codes.

    Each output carries 7 fF in place of a slicer's clock input, the divider and the wire (about
    3.5 fF). At tt and code 32 that makes the sweep's delay 3.7 ps longer than the lane's, so the
    chosen code samples about that much ahead of the eye's centre."""
    parts = [preamble(run, "* lane clock delay sweep"), supplies(),
             clock("rck", "rckp", "rckn", CLOCK_START + FORWARD_SKEW, vdd)]
    parameters = {name: value for (owner, name), value in draw.items() if owner == "lane_rx" and "rcv" in name}
    for index, value in enumerate(DELAY_CODES):
        nodes = [f"c{index}_{bit}" for bit in range(6)]
        parts += [code(f"code{index}_", nodes, value, vdd),
                  f"Xrcv{index} rckp rckn ckr{index} ckrb{index} vdd_rx 0 clk_rcv "
                  + " ".join(f"{name.replace('mm_rcv_', 'mm_')}={parameter:.6g}" for name, parameter in parameters.items()),
                  f"Xdly{index} ckr{index} ckrb{index} ck{index} ckb{index} {' '.join(nodes)} vdd_rx 0 clk_dly",
                  f"Cload{index} ck{index} 0 7f",
                  f"Cloadb{index} ckb{index} 0 7f"]
    stop = CLOCK_START + 12 * CLOCK_PERIOD
    vectors = [f"v(ck{index})" for index in range(len(DELAY_CODES))]
    data = simulate(run, "delays", "\n".join(parts), stop, vectors)
    reference = CLOCK_START + FORWARD_SKEW
    delays = []
    for index in range(len(DELAY_CODES)):
        edges = crossings(data["time"], data[f"v(ck{index})"], vdd / 2)
        edges = edges[edges > stop - 4 * CLOCK_PERIOD]
        if len(edges) < 3:
            fail(f"clock delay sweep: code {DELAY_CODES[index]} gives no clock")
        delays.append(phase_of(edges - reference, CLOCK_PERIOD))
    delays = np.unwrap(np.array(delays) / CLOCK_PERIOD * 2 * np.pi) / (2 * np.pi) * CLOCK_PERIOD
    return np.interp(np.arange(64), DELAY_CODES, delays)


def choose_delay_code(delays, eye_phase):
    """The code whose slicer clock edge lands nearest the eye's centre. Of the codes within 1 ps
    of the best, the one nearest mid-range is taken, away from the ends of the delay line."""
    sampling = (CLOCK_START + FORWARD_SKEW + delays) % UI
    error = np.abs((sampling - eye_phase + UI / 2) % UI - UI / 2)
    near = np.nonzero(error <= error.min() + 1e-12)[0]
    best = int(near[np.argmin(np.abs(near - 32))])
    return best, float(error[best])


def lane_deck(run, draw, sequence, order, launch, words, victim_phase, delay_code, vdd):
    count = len(sequence)
    aggressor, aggressor_start = aggressors(victim_phase, count, vdd)
    parts = [preamble(run, "* glarcwire lane"), supplies(),
             transmitter(draw, streams(sequence, order, words), launch, vdd),
             aggressor,
             "Xroute tx_ap tx_an tx_vp tx_vn tx_bp tx_bn rx_ap rx_an rx_vp rx_vn rx_bp rx_bn 0 interposer",
             clock("rck", "rckp", "rckn", CLOCK_START + FORWARD_SKEW, vdd),
             control("rstrx", "rstb_rx", 0, 1, RESET_RELEASE, vdd),
             code("cal", ["cal"], 0, vdd),
             code("ta", [f"ta{bit}" for bit in range(6)], TRIM_CODE, vdd),
             code("tb", [f"tb{bit}" for bit in range(6)], TRIM_CODE, vdd),
             code("c", [f"c{bit}" for bit in range(6)], delay_code, vdd),
             "Xrx rx_vp rx_vn rckp rckn rstb_rx cal ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5 "
             "c0 c1 c2 c3 c4 c5 q0 q1 q2 q3 ck4r vdd_rx 0 lane_rx " + instance_parameters(draw, "lane_rx")]
    for index in range(4):
        parts.append(f"Xflop{index} ck4r q{index} qn{index} vdd_bench 0 DFFHQNx1_ASAP7_75t_R")
    return "\n".join(parts), aggressor_start


def received_bits(data, vdd):
    """Sample the four demux outputs at the quarter-rate clock's rising edges and interleave them."""
    moments = crossings(data["time"], data["v(ck4r)"], vdd / 2)
    samples = [np.interp(moments, data["time"], data[f"v(q{index})"]) > vdd / 2 for index in range(4)]
    count = len(moments) - max(delay for _, delay in RECEIVED)
    received, times = [], []
    for word in range(count):
        for output, delay in RECEIVED:
            received.append(samples[output][word + delay])
            times.append(moments[word + delay])
    return np.array(received, dtype=np.uint8), np.array(times)


def main():
    parser = argparse.ArgumentParser(description="The whole lane on transistors at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wirescale", type=float)
    parser.add_argument("--twins", help="comma-separated cells (or 'all') to run as behavioural twins, outside signoff")
    parser.add_argument("--folder")
    args = parser.parse_args()
    started = time.time()
    run = setting(args)
    vdd = run.vdd
    kitcells.extract(KIT_CELLS, run.folder / "kitcells.sp")
    draw = mismatch_draw()
    print(f"lane: corner {run.corner}, vdd {vdd} V, mismatch draw {DRAW_SEED} over {len(draw)} devices", flush=True)

    # Find the transmitter's clock, serialiser order and data phases
    ck4_phase = quarter_clock(run, draw, vdd)
    order, victim_phase, eye_phase = transmitter_timing(run, draw, ck4_phase, vdd)
    print(f"lane: quarter-rate clock at {ck4_phase * 1e12:.1f} ps, serialiser order {order}, driver edges at "
          f"{victim_phase * 1e12:.1f} ps, eye centre at {eye_phase * 1e12:.1f} ps (modulo a word and a UI)", flush=True)

    # Sweep the delay code against the eye's centre
    delays = clock_delays(run, draw, vdd)
    delay_code, miss = choose_delay_code(delays, eye_phase)
    print(f"lane: delay code {delay_code} (range {np.ptp(delays) * 1e12:.1f} ps), "
          f"sampling {miss * 1e12:.1f} ps from the eye centre", flush=True)

    # Simulate the whole lane
    stop = IDLE_RELEASE + (WARMUP_BITS + 2 + PIPELINE_BITS + COMPARED_BITS + 8) * UI + TAIL
    launch = ck4_phase + LAUNCH_AFTER_CK4
    words = int(stop / WORD_PERIOD) + 2
    sequence = prbs(7, 4 * words + 16)
    deck, aggressor_start = lane_deck(run, draw, sequence, order, launch, words, victim_phase, delay_code, vdd)
    vectors = ["v(ck4r)", "v(q0)", "v(q1)", "v(q2)", "v(q3)", "v(xrx.ap)", "v(xrx.an)", "i(vtx)", "i(vrx)"]
    data = simulate(run, "lane", deck, stop, vectors)

    # Compare the bits after the warm-up
    received, moments = received_bits(data, vdd)
    keep = moments > IDLE_RELEASE + (WARMUP_BITS + 2 + PIPELINE_BITS) * UI
    if np.count_nonzero(keep) < COMPARED_BITS:
        fail(f"only {np.count_nonzero(keep)} bits after the warm-up")
    result = bitcompare.compare(sequence, received[keep][:COMPARED_BITS])

    # Measure the eye at the slicer input over the same bits
    slicer = data["v(xrx.ap)"] - data["v(xrx.an)"]
    rough_start = IDLE_RELEASE + (WARMUP_BITS + 2) * UI
    rough = eye.measure(data["time"], slicer, UI, sequence, rough_start, rough_start + COMPARED_BITS * UI,
                        period=None)
    start = rough_start + (result.lag - rough.lag) * UI
    if start + rough.phase - 2 * UI < IDLE_RELEASE + WARMUP_BITS * UI:
        fail("the compared bits reach into the warm-up")
    stop_window = start + COMPARED_BITS * UI
    if stop_window + UI > data["time"][-1]:
        fail("the run ends inside the compared window")
    opening = eye.measure(data["time"], slicer, UI, sequence, start, stop_window, period=PERIOD_BITS)

    # Integrate both supplies over the window
    spent = [energy.supply_energy(data["time"], data[f"i({source})"], vdd, start, stop_window)
             for source in ("vtx", "vrx")]
    per_bit = energy.energy_per_bit(spent, COMPARED_BITS)

    # Count aggressor edges that reach the victim's far end inside the window
    edges = {}
    for pair, order_of in (("a", 9), ("b", 11)):
        pattern = prbs(order_of, len(sequence))
        changes = np.nonzero(np.diff(pattern))[0] + 1
        arrival = aggressor_start + changes * UI + ROUTE_FLIGHT
        edges[pair] = int(np.count_nonzero((arrival >= start + opening.phase - UI / 2) &
                                           (arrival < stop_window + opening.phase - UI / 2)))

    centre = opening.centre if opening.centre is not None else opening.phase
    window = (data["time"] > start - 2 * UI) & (data["time"] < stop_window + 2 * UI)
    np.savez(run.folder / "eye.npz", time=data["time"][window], slicer=slicer[window], start=start, phase=centre,
             ui=UI, bits=COMPARED_BITS,
             title=f"Slicer input eye, lane bench at {run.corner}, {COMPARED_BITS} bits (schematic)")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"lane: done in {time.time() - started:.0f} s wall", flush=True)
    print(f"errors = {result.errors}")
    print(f"bits = {result.bits}")
    print(f"agg_a_edges = {edges['a']}")
    print(f"agg_b_edges = {edges['b']}")
    print(f"eye_height_mv = {opening.height * 1e3:.2f}")
    print(f"eye_width_ui = {opening.width_ui:.3f}")
    print(f"eye_first_period_mv = {opening.first_height * 1e3:.2f}")
    print(f"eye_last_period_mv = {opening.last_height * 1e3:.2f}")
    print(f"energy_pj_per_bit = {per_bit * 1e12:.4f}")
    print(f"delay_code = {delay_code}")
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    main()

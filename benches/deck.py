"""Deck set-up and sources shared by the lane and block benches"""

import os
import re
import subprocess
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import corner
import kitcells

ROOT = Path(__file__).resolve().parent.parent

CELLS = ["clk_rcv", "div2", "ser_mux2", "tx_drv", "crdw", "crdw_bias", "rx_afe", "slicer", "sr_latch",
         "demux2", "clk_dly", "clk_fwd", "clk_ldo"]
KIT_CELLS = ["BUFx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R", "TIEHIx1_ASAP7_75t_R", "TIELOx1_ASAP7_75t_R"]

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
WORD_PERIOD = 4 * UI
STEP = 1e-12

# Bench clock: 0.3 V a side around mid-supply, 15 ps 10-90% edges, 50 ohm and a 150 fF pad.
# The positive side crosses mid-supply upwards at CLOCK_START.
CLOCK_START = 100e-12
CLOCK_SWING = 0.3

# Sequence: reset and electrical idle, then data
RESET_RELEASE = 0.5e-9
IDLE_RELEASE = 1.0e-9

# Reset release of each die, placed between the divider's clock edges (tx_clock and rx_clock
# block decks). The receiver's divider runs on the forwarded clock after the TX clock receiver,
# the clock lane, the route, clk_fwd and the delay line's code 0, whose delay moves by about
# 50 ps between ff and ss and again with doubled wire loads, so the table picks a gap between
# its edges for each corner and wire scale. The receiver's release comes after the forwarded
# clock has settled: from ngspice's transient operating point its edges at ck come within
# 0.7 ps of their final timing by 1 ns.
RESET_RELEASE_TX = 0.556e-9
RESET_RELEASE_RX = {("tt", 1.0): 1.127e-9, ("ss", 1.0): 1.100e-9, ("ff", 1.0): 1.065e-9, ("ss", 2.0): 1.157e-9}

# clk_dly's chain length, and the stages that benches follow an edge through, four at a time so
# that no hop takes a period
DELAY_STAGES = 28
DELAY_TAPS = tuple(range(4, DELAY_STAGES + 1, 4))

# The RX clock receiver's duty trim, at mid-code until training sets it
DUTY_CODE = 16

# The lane's one mismatch draw: 7.07 mV on each device of each matched pair.
DRAW_SEED = 1
DEVICE_SIGMA = 7.07e-3


@dataclass
class Setting:
    corner: str
    vdd: float
    header: str
    netlist: str
    folder: Path
    wirescale: float = 1.0


def fail(message, name="bench"):
    print(f"{name}: {message}", file=sys.stderr)
    sys.exit(1)


def setting(corner_name, folder, wirescale=None, twins=()):
    """Corner set-up from signoff's environment, or from the lock's corners outside signoff."""
    if "SIGNOFF_HEADER" in os.environ:
        for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
            if not os.environ.get(name):
                fail(f"{name} is not set")
        return Setting(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                       os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]),
                       header_wirescale(os.environ["SIGNOFF_HEADER"]))
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    overrides = {"wirescale": wirescale} if wirescale else {}
    (folder / "header.spice").write_text(corner.header(corner_name, **overrides))
    unknown = set(twins) - set(CELLS)
    if unknown:
        fail(f"no such cells: {', '.join(sorted(unknown))}")
    (folder / "cells.spice").write_text("\n".join(
        (ROOT / "circuits" / ("behavioural" if cell in twins else "") / f"{cell}.sp").read_text() for cell in CELLS))
    os.environ.update(corner.spice_environment(folder / "spice"))
    return Setting(corner_name, corner.corners()[corner_name]["vdd"], str(folder / "header.spice"),
                   str(folder / "cells.spice"), folder, header_wirescale(folder / "header.spice"))


def header_wirescale(path):
    """The local wire load's scale that a corner header sets, 1 when it sets none."""
    found = re.findall(r"(?im)^\.param\s+wirescale\s*=\s*\{?\s*([-+.\deE]+)", Path(path).read_text())
    return float(found[-1]) if found else 1.0


def subckt_parameters(path, name):
    """The mismatch parameters (mm_*) declared on a subcircuit's definition."""
    text = Path(path).read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)\n(?!\+)", text)
    if not match:
        fail(f"no subcircuit {name} in {path}")
    return re.findall(r"\b(mm_\w+)\s*=", match[1])


def mismatch_draw(seed=None):
    """One fixed draw over every matched device of both dies, the lane's own unless a seed is given.
    The draw sets device offsets only: no bench takes a stimulus from its seed."""
    generator = np.random.default_rng(DRAW_SEED if seed is None else seed)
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


def pwl(name, positive, negative, sequence, start, period, edge, low, high, shift=None):
    """A PWL source pair from a bit sequence: value changes at start + k * period, linear edges.
    shift, a function of that moment, moves each change by the time it returns."""
    points = [(0.0, sequence[0])]
    for index in range(1, len(sequence)):
        if sequence[index] != sequence[index - 1]:
            moment = start + index * period
            if shift is not None:
                moment += shift(moment)
            points += [(moment, sequence[index - 1]), (moment + edge, sequence[index])]
    lines = []
    for node, invert in ((positive, False), (negative, True)):
        if node is None:
            continue
        pairs = [f"{grid(moment)} {high if (bit ^ invert) else low:.4f}" for moment, bit in points]
        body = "\n".join("+ " + " ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8))
        lines.append(f"V{name}{'n' if invert else 'p'} {node} 0 PWL(\n{body} )")
    return "\n".join(lines)


def clock(name, positive, negative, delay, vdd, tone=None):
    """A differential bench clock: a square wave of odd harmonics 1, 3 and 5 with Lanczos factors,
    15 ps from 10% to 90%. The source has no corners, because a pulse source's breakpoints
    stalled the time step next to the kit's buffer cells. tone, (amplitude s, frequency Hz,
    phase rad), moves every edge by amplitude * sin(2 pi frequency t + phase): the modulation
    is taken into each harmonic's phase times its order, so the edges keep their shape."""
    omega = 2 * np.pi / CLOCK_PERIOD
    weights = {k: 4 / np.pi / k * np.sinc(k / 7) for k in (1, 3, 5)}
    phases = np.linspace(0, CLOCK_PERIOD, 4001)
    peak = max(sum(w * np.sin(k * omega * phases) for k, w in weights.items()))
    moment = f"time-{delay:.4e}"
    if tone is not None:
        amplitude, frequency, phase = tone
        moment += f"-{amplitude:.4e}*sin({2 * np.pi * frequency:.6e}*time+{phase:.6f})"
    terms = "+".join(f"{CLOCK_SWING / 2 * w / peak:.6f}*sin({k * omega:.6e}*({moment}))"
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


def block_parameters(draw, level, block):
    """The mismatch parameters of one block inside a die, renamed as the block declares them
    (mm_afe_sinkp of lane_rx becomes mm_sinkp of rx_afe)."""
    prefix = f"mm_{block}_"
    return " ".join(f"mm_{name[len(prefix):]}={value:.6g}" for (owner, name), value in draw.items()
                    if owner == level and name.startswith(prefix))


def register(name, nodes, schedule, vdd):
    """A register whose value steps through schedule, a list of (moment, value) starting at
    moment 0, each bit through 1 kohm with 20 ps edges."""
    lines = []
    for bit, node in enumerate(nodes):
        level = [((value >> bit) & 1) * vdd for _, value in schedule]
        points = [f"0 {level[0]}"]
        for index in range(1, len(schedule)):
            if level[index] != level[index - 1]:
                moment = schedule[index][0]
                points += [f"{grid(moment)} {level[index - 1]}", f"{grid(moment + 20e-12)} {level[index]}"]
        lines += [f"V{name}{bit} {node}_source 0 PWL({' '.join(points)})", f"R{name}{bit} {node}_source {node} 1k"]
    return "\n".join(lines)


def rail_start(receiver, vdd):
    """Initial conditions that start lane_rx's clock rail at its level. The transient operating
    point (1 ns with the sources held) leaves the regulator's reference filter, whose corners
    lie near 100 kHz, and the rail's 200 pF near 0 V, and the clock path then stays dead. With
    those set, the sense divider's 6 ns still held the rail 90 mV high for 10 ns. The levels
    are the cell's ratios: 0.51 of vdd for the reference and the sensed rail, and 0.852 for the
    rail, whose loop leaves it 1 to 2 mV above 0.85 of vdd."""
    reference, rail = 0.51 * vdd, 0.852 * vdd
    return (f".ic v({receiver}.xldo.ra)={reference:.4f} v({receiver}.xldo.vref)={reference:.4f} "
            f"v({receiver}.xldo.fb)={reference:.4f} v({receiver}.vreg)={rail:.4f} v({receiver}.xldo.dec)={rail:.4f}")


def supplies():
    return "Vtx vdd_tx 0 {vdd}\nVrx vdd_rx 0 {vdd}\nVbench vdd_bench 0 {vdd}"


def preamble(run, title):
    return (f"{title}\n.include {run.header}\n.include {run.netlist}\n"
            f".include {ROOT}/circuits/lane_tx.sp\n.include {ROOT}/circuits/lane_rx.sp\n"
            f".include {ROOT}/channel/interposer.sp\n.include {run.folder}/kitcells.sp\n"
            ".option method=gear klu\n")


def kit_cells(run):
    kitcells.extract(KIT_CELLS, run.folder / "kitcells.sp")


def simulate(run, name, deck, stop, vectors, step=STEP, bench="bench", from_dc=False, max_step=None,
             progress=None, quiet=False, halt=None):
    """Run one transient deck, check that it reached its end, and return its vectors as arrays.

    The transient starts from ngspice's transient operating point (1 ns with the sources held),
    which settles the lane's many latches as a power-up would. from_dc starts it from the DC
    operating point instead: rx_afe's self-bias settles over several nanoseconds, and optran
    leaves its outputs near 0.69 V against 0.44 V at DC, so decks with rx_afe and few latches
    use it. max_step (step when None) is the largest time step, and progress (s) prints a line
    each time the simulated time passes another multiple of it. quiet leaves out the line that
    announces the run, for benches that report many short runs themselves. halt is an ngspice
    condition (such as "v(done) > 0.3") that ends the run early once it holds; the data then end
    at the first time point where it held."""
    data = run.folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    operating_point = "" if from_dc else "optran 0 0 0 5p 1n 0\n"
    condition = f"stop when {halt}\n" if halt else ""
    deck += (f"\n.tran {step:.3e} {stop:.9e} 0 {(max_step or step):.3e}\n.control\nset wr_singlescale\n"
             f"set wr_vecnames\noption numdgt=9\n{operating_point}{condition}run\n"
             f"wrdata {data} {' '.join(vectors)}\n.endc\n.end\n")
    (run.folder / f"{name}.sp").write_text(deck)
    if not quiet:
        print(f"{bench}: simulating {name} to {stop * 1e9:.2f} ns at {run.corner}", flush=True)
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=run.folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT)
    chunks = []

    # Report the simulated time as ngspice prints it. A chunk can end inside a number, so only
    # values closed by a carriage return are read.
    def follow():
        reported, pending = 0.0, b""
        while True:
            chunk = process.stdout.read1(65536)
            if not chunk:
                return
            chunks.append(chunk)
            if progress is None:
                continue
            pending = (pending + chunk)[-256:]
            found = re.findall(rb"Reference value :\s*([-+.\deE]+)\r", pending)
            if found and float(found[-1]) >= reported + progress:
                reported = float(found[-1])
                print(f"{bench}: {name} at {reported * 1e9:.1f} of {stop * 1e9:.1f} ns", flush=True)

    reader = threading.Thread(target=follow, daemon=True)
    reader.start()
    code = process.wait()
    reader.join()
    log = b"".join(chunks).decode(errors="replace")
    check_run(run, name, log, code, bench)
    if not data.is_file():
        fail(f"{name}: ngspice wrote no data", bench)
    table = np.loadtxt(data, skiprows=1)
    names = data.read_text().split("\n", 1)[0].split()
    if table.ndim != 2 or table.shape[1] != len(names) or len(names) != len(vectors) + 1:
        fail(f"{name}: data file has an unexpected shape", bench)
    halted = bool(halt) and stopped_on_condition(log)
    if not np.all(np.isfinite(table)) or (table[-1, 0] < stop - step / 10 and not halted):
        fail(f"{name}: ngspice stopped short at {table[-1, 0] * 1e9:.4f} ns", bench)
    return {"time": table[:, 0], **{vector: table[:, index + 1] for index, vector in enumerate(vectors)}}


def check_run(run, name, log, code, bench="bench", marker=None):
    """Keep an ngspice run's log beside its deck, and stop the bench unless the run ended cleanly.
    ngspice can abort with exit code 0, so the log is read as well, and a deck whose control
    section ends by echoing marker must have echoed it."""
    path = run.folder / f"{name}.log"
    path.write_text(log)
    try:
        corner.check_log(log, analysis=None)
    except RuntimeError as error:
        fail(f"{name}: {error}; see {path}", bench)
    if code != 0:
        fail(f"{name}: ngspice exit code {code}", bench)
    if marker is not None and marker not in log:
        fail(f"{name}: the control section did not finish; see {path}", bench)


def ngspice(run, name, deck, bench="bench", marker=None):
    """Run one deck in the run's folder and return its log, checked as check_run does."""
    (run.folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run.folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    check_run(run, name, log, done.returncode, bench, marker)
    return log


def stopped_on_condition(log):
    """Whether ngspice's log says that a stop when condition ended the run."""
    return re.search(r"(?:^|\r)\s*\d+\s*:\s*condition met: stop\s+when\b", log, re.M) is not None


def node_voltages(listing):
    """Node voltages by name from the lines that ngspice's print all writes after an operating
    point. Device-internal nodes and branch currents, whose names hold '#', are left out."""
    values = {}
    for line in listing.splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not found:
            raise ValueError(f"unexpected line in the operating point: {line!r}")
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{name} is not a number: {text!r}") from None
        if not np.isfinite(value):
            raise ValueError(f"{name} is {value}")
        if name in values:
            raise ValueError(f"{name} is listed twice")
        if "#" not in name:
            values[name] = value
    if not values:
        raise ValueError("the operating point holds no node voltages")
    return values


def operating_point(run, name, deck, bench="bench"):
    """Run a deck whose control section prints every vector of its operating point into
    name.txt, and return its node voltages by name."""
    listing = run.folder / f"{name}.txt"
    listing.unlink(missing_ok=True)
    ngspice(run, name, deck, bench)
    if not listing.is_file():
        fail(f"{name}: ngspice printed no operating point", bench)
    try:
        return node_voltages(listing.read_text())
    except ValueError as error:
        fail(f"{name}: {error}", bench)


def crossings(time_axis, signal, level, rising=True):
    """Times at which a signal crosses a level, by linear interpolation."""
    above = signal > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time_axis[index] + fraction * (time_axis[index + 1] - time_axis[index])

#!/usr/bin/env python3
"""Supply sensitivity bench"""

import argparse
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import deck  # noqa: E402
from deck import CLOCK_PERIOD  # noqa: E402
from measure import supply, timing  # noqa: E402

BENCH = "supply"

# Each block's own rail rises by STEP, 10 mV, over RAMP within one transient, and a second run
# of the same deck without the step is the reference, edge for edge. A sensitivity is the
# delay's change over the rail's, in ps/mV, positive when the delay grows as the supply rises.
# The ramp keeps the step inside the 2 GHz band of the supply noise.
STEP = 10e-3
RAMP = 200e-12

# The route's clock at the RX pads (clock pads bench, commit 38df891): amplitude a side and
# common mode. The forwarded clock and the data lane's 1010 pattern arrive alike, so the same
# sine drives clk_fwd and rx_afe. The pads take about 7% of the source's amplitude at 8 GHz.
ROUTE_CLOCK = {"tt": (70.1e-3, 0.378), "ss": (52.1e-3, 0.340), "ff": (90.8e-3, 0.410)}
PAD_LOSS = 0.93

# Codes held through the runs
DELAY_CODES = (0, 32, 63)
DELAY_CODE = 32
TRIM_CODE = 32
RP_CODE = 4

# A hop through a block or four stages of clk_dly takes under a period. Two runs' edges pair
# when they start within a quarter period of each other.
LONGEST_HOP = 0.8 * CLOCK_PERIOD
PAIRING = CLOCK_PERIOD / 4

# Slicers that only load the clock take a steady input through the block runs' source
# resistance, at about rx_afe's output common mode.
SLICER_COMMON = 0.63
SLICER_INPUT = 50e-3

# Slicer clocks from the bench, rail to rail through 200 ohm with 15 ps edges, as the slicer
# benches drive them. ck rises at CK_FIRST + k periods, where rx_afe's output from the data's
# sine has its negative peak within 8 ps after the crossing at tt and ss, so slicer A decides 0
# and slicer B 1 on a steady input.
CK_FIRST = 100e-12
CLOCK_EDGE = 15e-12

MINIMUM_EDGES = 3
MAX_STEP = 2e-12

# Two runs that differ only from the step on must agree on every edge before it
BEFORE_TOLERANCE = 1e-15


@dataclass(frozen=True)
class Timing:
    """Moments of a run (s). Every rail's source has its corners at step and step + RAMP, and
    the stepped one rises between them. The settled window holds the edges launched within
    window from step + settle, and the run goes on for reach, the longest delay, after that."""

    step: float
    settle: float
    window: float
    reach: float

    @property
    def settled(self):
        return self.step + self.settle

    @property
    def stop(self):
        return self.settled + self.window + self.reach


@dataclass(frozen=True)
class Kind:
    """One kind of edge through a block: start and target are a node, two nodes for a
    differential signal or alternatives a|b of which the lower counts, and stages the
    differential nodes in between."""

    start: tuple
    start_rising: bool
    target: tuple
    target_rising: bool
    stages: tuple = ()


@dataclass(frozen=True)
class Setup:
    """A deck that several blocks' steps share, with its reference run."""

    name: str
    deck: str
    timing: Timing
    code: int = DELAY_CODE
    lane: str = None
    demux: bool = False
    regulator: str = None


@dataclass(frozen=True)
class Case:
    """A block's rail stepped in a setup. held adds a short run with the rail high from the
    operating point on, whose difference from the reference is the settled change of a block
    that settles too slowly for the step run."""

    name: str
    setup: Setup
    rail: str
    kinds: dict
    held: bool = False


def fail(message):
    deck.fail(message, BENCH)


def say(message):
    print(f"{BENCH}: {message}", flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime + time.process_time()


# ---- Supplies

# The regulated clock rail feeds clk_fwd and clk_dly
REGULATED = ("clk_fwd", "clk_dly")


def supply_network(rails, vdd, moment, stepped=None, held=None, regulator=None):
    """Sources for every rail of a deck, and the net that feeds each rail, by name. Each rail has
    an ideal source of its own at vdd. With a regulator, a cell with ports vreg vdd vss, the
    rails of REGULATED come from its output and it runs from the die's rail, "die". The stepped
    rail rises by STEP over RAMP from moment, and the held rail sits STEP higher throughout.
    Every source has its corners at moment and moment + RAMP, so that runs with and without a
    step take the same time points up to the step."""
    nets = {rail: f"vdd_{rail}" for rail in rails}
    if regulator:
        nets.update({rail: "vreg" for rail in rails if rail in REGULATED})
        nets["die"] = "vdd_die"
    for rail in (stepped, held):
        if rail is not None and (rail not in nets or nets[rail] == "vreg"):
            fail(f"no rail {rail} of its own in the deck")

    def source(rail):
        net = nets[rail]
        low = vdd + (STEP if rail == held else 0.0)
        high = low + (STEP if rail == stepped else 0.0)
        return f"V{net} {net} 0 PWL(0 {low:.4f} {deck.grid(moment)} {low:.4f} {deck.grid(moment + RAMP)} {high:.4f})"

    lines = [source(rail) for rail in sorted(nets) if nets[rail] != "vreg"]
    if regulator:
        lines.append(f"Xregulator vreg vdd_die 0 {regulator}")
    return lines, nets


# ---- Sources

def route_clock(name, positive, negative, amplitude, common):
    """An 8 GHz sine a side, amplitude at the pads, through 50 ohm and the 150 fF pad. It starts
    at its mean, so that coupling capacitors start charged to the mean."""
    omega = 2 * np.pi / CLOCK_PERIOD
    wave = f"{amplitude / PAD_LOSS:.5f}*sin({omega:.6e}*time)"
    return "\n".join([f"B{name}p {positive}_source 0 V={common:.4f}+{wave}",
                      f"B{name}n {negative}_source 0 V={common:.4f}-{wave}",
                      f"R{name}p {positive}_source {positive} 50", f"R{name}n {negative}_source {negative} 50",
                      f"C{name}p {positive} 0 150f", f"C{name}n {negative} 0 150f"])


def rail_clock(name, node, first, stop, vdd):
    """A rail-to-rail 8 GHz clock that rises through mid-supply at first + k periods, through
    200 ohm, low at the operating point."""
    points = [(0.0, 0.0)]
    moment = first
    while moment < stop:
        points += [(moment - CLOCK_EDGE / 2, 0.0), (moment + CLOCK_EDGE / 2, vdd),
                   (moment + CLOCK_PERIOD / 2 - CLOCK_EDGE / 2, vdd), (moment + CLOCK_PERIOD / 2 + CLOCK_EDGE / 2, 0.0)]
        moment += CLOCK_PERIOD
    body = "\n".join("+ " + " ".join(f"{deck.grid(at)} {value:.4f}" for at, value in points[index:index + 6])
                     for index in range(0, len(points), 6))
    return f"V{name} {node}_source 0 PWL(\n{body} )\nR{name} {node}_source {node} 200"


def route_level(run):
    if run.corner not in ROUTE_CLOCK:
        fail(f"no route clock level for corner {run.corner}")
    return ROUTE_CLOCK[run.corner]


# ---- Decks

def bits(prefix, count):
    return [f"{prefix}{bit}" for bit in range(count)]


def rx_clock_deck(run, draw, nets, code, demux):
    """The forwarded clock at the route's swing into clk_fwd and clk_dly, whose outputs drive
    both slicers' clocks and div2 as in lane_rx. The slicers take a steady input and drive
    their SR latches; demux adds both demux units on div2's outputs."""
    vdd = run.vdd
    amplitude, common = route_level(run)
    middle = SLICER_COMMON * vdd
    parts = [route_clock("rck", "rx_cp", "rx_cn", amplitude, common),
             deck.code("dc", bits("dc", 5), deck.DUTY_CODE, vdd),
             f"Xfwd rx_cp rx_cn {' '.join(bits('dc', 5))} ckr ckrb {nets['clk_fwd']} 0 clk_fwd "
             + deck.block_parameters(draw, "lane_rx", "rcv"),
             deck.code("c", bits("c", 6), code, vdd),
             f"Xdly ckr ckrb ck ckb {' '.join(bits('c', 6))} {nets['clk_dly']} 0 clk_dly",
             blocks.driven_inputs("sin", f"{middle + SLICER_INPUT / 2:.5f}", f"{middle - SLICER_INPUT / 2:.5f}"),
             deck.code("ta", bits("ta", 6), TRIM_CODE, vdd), deck.code("tb", bits("tb", 6), TRIM_CODE, vdd),
             f"Xsa sin_ip sin_in ck {' '.join(bits('ta', 6))} sap san {nets['slicer']} 0 slicer "
             + deck.block_parameters(draw, "lane_rx", "sa"),
             f"Xsb sin_ip sin_in ckb {' '.join(bits('tb', 6))} sbp sbn {nets['slicer']} 0 slicer "
             + deck.block_parameters(draw, "lane_rx", "sb"),
             f"Xla san sap da dab {nets['sr_latch']} 0 sr_latch", f"Xlb sbn sbp db dbb {nets['sr_latch']} 0 sr_latch",
             deck.code("rst", ["rstb"], 1, vdd),
             f"Xdiv ck ckb rstb ck4r ck4rb {nets['div2']} 0 div2"]
    if demux:
        parts += [f"Xdma da ck4r ck4rb q0 q1 {nets['demux2']} 0 demux2",
                  f"Xdmb db ck4r ck4rb q2 q3 {nets['demux2']} 0 demux2"]
    return parts


def rx_data_deck(run, draw, nets, stop):
    """The data lane's 1010 pattern at the route's swing into rx_afe, both slicers on bench clocks
    with their SR latches."""
    vdd = run.vdd
    amplitude, common = route_level(run)
    return [route_clock("dat", "rx_vp", "rx_vn", amplitude, common),
            deck.code("cal", ["cal"], 0, vdd),
            f"Xafe rx_vp rx_vn ap an cal {nets['rx_afe']} 0 rx_afe " + deck.block_parameters(draw, "lane_rx", "afe"),
            rail_clock("cka", "ck", CK_FIRST, stop, vdd),
            rail_clock("ckb", "ckb", CK_FIRST + CLOCK_PERIOD / 2, stop, vdd),
            deck.code("ta", bits("ta", 6), TRIM_CODE, vdd), deck.code("tb", bits("tb", 6), TRIM_CODE, vdd),
            f"Xsa ap an ck {' '.join(bits('ta', 6))} sap san {nets['slicer']} 0 slicer "
            + deck.block_parameters(draw, "lane_rx", "sa"),
            f"Xsb ap an ckb {' '.join(bits('tb', 6))} sbp sbn {nets['slicer']} 0 slicer "
            + deck.block_parameters(draw, "lane_rx", "sb"),
            f"Xla san sap da dab {nets['sr_latch']} 0 sr_latch", f"Xlb sbn sbp db dbb {nets['sr_latch']} 0 sr_latch"]


def tx_deck(run, draw, nets, lane, route):
    """The bench clock into clk_rcv, whose ck8 drives div2, the data's last serialiser stage and
    the clock lane's. The stage of lane ("data" or "clock") goes on through its tx_drv, crdw and
    crdw_bias to its wires, the other sees a driver's input. route puts the interposer on the
    wires, else their pads alone load them."""
    vdd = run.vdd

    # The bench clock starts on a zero crossing, so clk_rcv's coupling starts at the clock's mean
    parts = [deck.clock("tck", "tckp", "tckn", CLOCK_PERIOD, vdd),
             f"Xrcv tckp tckn ck8 ck8b {nets['clk_rcv']} 0 clk_rcv " + deck.block_parameters(draw, "lane_tx", "rcv"),
             deck.code("rst", ["rstb"], 1, vdd),
             f"Xdiv ck8 ck8b rstb ck4 ck4b {nets['div2']} 0 div2",
             # The data's stage carries 1 and 0, as the clock lane's does from its tie cells
             deck.code("ser", ["s0", "s1"], 1, vdd),
             f"Xmux s0 s1 ck8 ck8b ser {nets['ser_mux2_data']} 0 ser_mux2",
             f"Xhigh chigh {nets['ser_mux2_clock']} 0 TIEHIx1_ASAP7_75t_R",
             f"Xlow clow {nets['ser_mux2_clock']} 0 TIELOx1_ASAP7_75t_R",
             "Cw_chigh chigh 0 {0.15f*wirescale}", "Cw_clow clow 0 {0.15f*wirescale}",
             f"Xcmux chigh clow ck8 ck8b cser {nets['ser_mux2_clock']} 0 ser_mux2",
             deck.code("rp", bits("rp", 3), RP_CODE, vdd)]
    if lane == "data":
        parts += [f"Ccdrv cser 0 {blocks.DRIVER_INPUT:.3e}", deck.code("idle", ["idle"], 0, vdd),
                  f"Xdrv ser idle dp dn {nets['tx_drv_data']} 0 tx_drv"]
        driver, slot = "", 2
    else:
        parts += [f"Cdrv ser 0 {blocks.DRIVER_INPUT:.3e}",
                  f"Xcdrv cser clow cdp cdn {nets['tx_drv_clock']} 0 tx_drv"]
        driver, slot = "c", 6
    parts += [f"X{driver}crdw {driver}dp {driver}dn wp wn rp0 rp1 rp2 {nets['crdw']} 0 crdw",
              f"X{driver}bias {driver}dp {driver}dn wp wn {nets['crdw']} 0 crdw_bias"]

    # The other pairs of the route are held at ground at both ends
    if route:
        near, far = ["0"] * 8, ["0"] * 8
        near[slot:slot + 2], far[slot:slot + 2] = ["wp", "wn"], ["far_p", "far_n"]
        parts.append(f"Xroute {' '.join(near + far)} 0 interposer")
    else:
        parts += ["Cpad_p wp 0 150f", "Cpad_n wn 0 150f"]
    return parts


# ---- Setups and cases

# Every rail steps at STEP_AT. clk_dly at code 63 passes its first clean edges only about 0.5 ns
# into a run at ss, and an edge that starts in that transient and meets the step departs by
# 2 ps more than any later one, so its setup steps later. Its delay reaches about 350 ps at ss.
# div2's outputs change once in two of ck's periods, so its setup keeps a longer window. A
# regulator's own settling is not known before it is built: its run waits REGULATED_SETTLE
# after the step.
STEP_AT = 0.4e-9
LATE_STEP = 0.6e-9
REGULATED_SETTLE = 2.0e-9


def setups(regulator=None):
    found = {
        "rx_clock_code32": Setup("rx_clock_code32", "rx_clock", Timing(STEP_AT, 0.35e-9, 0.8e-9, 0.25e-9), demux=True),
        "rx_clock_code0": Setup("rx_clock_code0", "rx_clock", Timing(STEP_AT, 0.35e-9, 0.5e-9, 0.15e-9), code=0),
        "rx_clock_code63": Setup("rx_clock_code63", "rx_clock", Timing(LATE_STEP, 0.35e-9, 0.5e-9, 0.45e-9), code=63),
        "rx_data": Setup("rx_data", "rx_data", Timing(STEP_AT, 0.35e-9, 0.5e-9, 0.05e-9)),
        "tx_data": Setup("tx_data", "tx", Timing(STEP_AT, 0.35e-9, 0.5e-9, 0.1e-9), lane="data"),
        "tx_clock": Setup("tx_clock", "tx", Timing(STEP_AT, 0.35e-9, 0.5e-9, 0.1e-9), lane="clock")}
    if regulator:
        found["rx_clock_regulated"] = Setup("rx_clock_regulated", "rx_clock",
                                            Timing(STEP_AT, REGULATED_SETTLE, 0.5e-9, 0.25e-9), regulator=regulator)
    return found


RAILS = {"rx_clock": ("clk_fwd", "clk_dly", "slicer", "sr_latch", "div2", "demux2"),
         "rx_data": ("rx_afe", "slicer", "sr_latch"),
         "tx": ("clk_rcv", "div2", "ser_mux2_data", "ser_mux2_clock", "tx_drv_data", "tx_drv_clock", "crdw")}


def both_edges(start, target, stages=()):
    return {"rise": Kind(start, True, target, True, stages), "fall": Kind(start, False, target, False, stages)}


RX_PADS = ("rx_cp", "rx_cn")
RECEIVER = ("ckr", "ckrb")
SAMPLING = ("ck", "ckb")
DELAY_STAGES = tuple((f"xdly.i{stage}", f"xdly.ib{stage}") for stage in deck.DELAY_TAPS)
TX_INPUT = ("tckp", "tckn")
CK8 = ("ck8", "ck8b")


def cases(regulator=None):
    found = setups(regulator)
    listed = [Case("clk_fwd", found["rx_clock_code32"], "clk_fwd", both_edges(RX_PADS, RECEIVER))]
    listed += [Case(f"clk_dly_code{code}", found[f"rx_clock_code{code}"], "clk_dly",
                    both_edges(RECEIVER, SAMPLING, DELAY_STAGES)) for code in DELAY_CODES]

    # div2 changes its outputs on ck's rising edges only
    listed += [Case("rx_div2", found["rx_clock_code32"], "div2",
                    {"rise": Kind(SAMPLING, True, ("ck4r", "ck4rb"), True),
                     "fall": Kind(SAMPLING, True, ("ck4r", "ck4rb"), False)})]

    # Slicer A decides on ck's rising edge and B on ckb's, each with one output falling
    listed += [Case("slicer", found["rx_data"], "slicer",
                    {"a": Kind(("ck",), True, ("sap|san",), False), "b": Kind(("ckb",), True, ("sbp|sbn",), False)}),
               Case("rx_afe", found["rx_data"], "rx_afe", both_edges(("rx_vp", "rx_vn"), ("ap", "an")), held=True)]
    listed += [Case("clk_rcv", found["tx_data"], "clk_rcv", both_edges(TX_INPUT, CK8)),
               Case("ser_mux2_data", found["tx_data"], "ser_mux2_data", both_edges(CK8, ("ser",))),
               Case("tx_drv_data", found["tx_data"], "tx_drv_data", both_edges(("ser",), ("dp", "dn"))),
               Case("ser_mux2_clock", found["tx_clock"], "ser_mux2_clock", both_edges(CK8, ("cser",))),
               Case("tx_drv_clock", found["tx_clock"], "tx_drv_clock", both_edges(("cser",), ("cdp", "cdn")))]
    if regulator:
        listed.append(Case("rx_clock_path_regulated", found["rx_clock_regulated"], "die",
                           both_edges(RX_PADS, SAMPLING, (RECEIVER, *DELAY_STAGES))))
    return listed


# ---- Runs

@dataclass(frozen=True)
class Run:
    name: str
    setup: Setup
    stepped: str = None
    held: str = None

    @property
    def stop(self):
        return self.setup.timing.stop


def reference(setup):
    return Run(f"{setup.name}_reference", setup)


def runs(listed):
    found = {}
    for case in listed:
        found.setdefault(reference(case.setup).name, reference(case.setup))
        found[f"{case.name}_step"] = Run(f"{case.name}_step", case.setup, stepped=case.rail)
        if case.held:
            found[f"{case.name}_held"] = Run(f"{case.name}_held", case.setup, held=case.rail)
    return list(found.values())


def nodes(kinds):
    found = []
    for kind in kinds.values():
        for signal in (kind.start, *kind.stages, kind.target):
            for node in signal:
                found += node.split("|")
    return found


def build(setting, draw, job, listed, route):
    """A run's deck text and the vectors it writes: those of every case on its setup."""
    setup = job.setup
    lines, nets = supply_network(RAILS[setup.deck], setting.vdd, setup.timing.step, job.stepped, job.held,
                                 setup.regulator)
    if setup.deck == "rx_clock":
        parts = rx_clock_deck(setting, draw, nets, setup.code, setup.demux)
        extra = ["rx_cp", "rx_cn"]
    elif setup.deck == "rx_data":
        parts = rx_data_deck(setting, draw, nets, setup.timing.stop)
        extra = ["rx_vp", "rx_vn", "ap", "an", "ck", "ckb"]
    else:
        parts = tx_deck(setting, draw, nets, setup.lane, route)
        extra = []
    wanted = [node for case in listed if case.setup == setup for node in nodes(case.kinds)] + extra
    vectors = list(dict.fromkeys(f"v({node})" for node in wanted))
    include = [f".include {ROOT}/circuits/{setup.regulator}.sp"] if setup.regulator in LOCAL_CELLS else []
    text = "\n".join([deck.preamble(setting, f"* supply: {job.name}"), *include, *lines, *parts])
    return text, vectors


# Cells that the netlist lacks outside signoff, taken from circuits/
LOCAL_CELLS = set()


def check_regulator(setting, regulator):
    """The regulator's cell must be in the netlist; outside signoff it may come from circuits/."""
    if f".subckt {regulator.lower()} " in Path(setting.netlist).read_text().lower():
        return
    if "SIGNOFF_HEADER" in os.environ:
        fail(f"the netlist lacks {regulator}: list it among the bench's cells")
    if not (ROOT / "circuits" / f"{regulator}.sp").is_file():
        fail(f"no circuits/{regulator}.sp")
    LOCAL_CELLS.add(regulator)


def simulate(setting, draw, job, listed, route):
    text, vectors = build(setting, draw, job, listed, route)
    from_dc = job.setup.deck != "rx_clock"
    data = deck.simulate(setting, job.name, text, job.stop, vectors, bench=BENCH, from_dc=from_dc,
                         max_step=MAX_STEP, progress=1e-9)
    return job.name, data


# ---- Measurement

def trace(data, signal):
    """A signal's trace: a node, the difference of two, or the lower of alternatives a|b."""
    if len(signal) == 2:
        return data[f"v({signal[0]})"] - data[f"v({signal[1]})"]
    return np.min([data[f"v({node})"] for node in signal[0].split("|")], axis=0)


def edges(data, signal, rising, vdd):
    """Crossings of a signal: a differential one through zero, a single node through half the
    corner's supply, which a next stage on a clean supply sees as its threshold."""
    level = 0.0 if len(signal) == 2 else vdd / 2
    return timing.crossings(data["time"], trace(data, signal), level, rising)


def delays(data, kinds, vdd):
    found = {}
    for label, kind in kinds.items():
        starts = edges(data, kind.start, kind.start_rising, vdd)
        stages = [edges(data, stage, kind.start_rising, vdd) for stage in kind.stages]
        stages.append(edges(data, kind.target, kind.target_rising, vdd))
        found[label] = supply.edge_delays(starts, stages, LONGEST_HOP)
    return found


def response(setting, case, results):
    """The case's settled change, excursion and delay (s), the settled change from the held run
    where the case has one."""
    vdd = setting.vdd
    moments = case.setup.timing
    base = delays(results[reference(case.setup).name], case.kinds, vdd)
    try:
        found = supply.step_response(base, delays(results[f"{case.name}_step"], case.kinds, vdd), moments.step,
                                     moments.settled, PAIRING, MINIMUM_EDGES)
        held = None
        if case.held:
            held = supply.held_shift(base, delays(results[f"{case.name}_held"], case.kinds, vdd),
                                     moments.settled, moments.stop, PAIRING, MINIMUM_EDGES)
    except ValueError as error:
        fail(f"{case.name}: {error}")
    if found.before > BEFORE_TOLERANCE:
        fail(f"{case.name}: the runs with and without the step differ by {found.before * 1e15:.1f} fs before it")
    return found, held


def swing(data, positive, negative, begin):
    """Peak-to-peak differential swing (V) from begin on."""
    inside = data["time"] >= begin
    difference = data[f"v({positive})"][inside] - data[f"v({negative})"][inside]
    return float(np.ptp(difference))


def sampled(data, clock, vdd):
    """The slicer input (V) at each rising crossing of a slicer clock from STEP_AT on, which must
    keep one sign."""
    moments = timing.crossings(data["time"], data[f"v({clock})"], vdd / 2)
    moments = moments[moments >= STEP_AT]
    values = np.interp(moments, data["time"], data["v(ap)"] - data["v(an)"])
    if values.size == 0 or not (np.all(values > 0) or np.all(values < 0)):
        fail(f"the slicer on {clock} does not see a steady input")
    return values


# ---- Figures

def figures(setting, listed, results, whole=True):
    """Every figure by name, in ps/mV and ps, and the lines that report each case. whole adds
    the sums and the input levels, which need every case."""
    found, report = {}, []
    for case in listed:
        step, held = response(setting, case, results)
        settled = held if held is not None else step.shift
        found[f"{case.name}_ps_per_mv"] = supply.sensitivity(settled, STEP)
        found[f"{case.name}_excursion_ps"] = step.excursion * 1e12
        found[f"{case.name}_delay_ps"] = step.delay * 1e12
        line = (f"{case.name}: delay {step.delay * 1e12:.2f} ps, {step.shift * 1e12:+.3f} ps settled "
                f"after the step, largest excursion {step.excursion * 1e12:+.3f} ps at "
                f"{step.excursion_at * 1e9:.3f} ns, {step.edges} edges")
        if held is not None:
            found[f"{case.name}_step_ps_per_mv"] = supply.sensitivity(step.shift, STEP)
            line += f"; {held * 1e12:+.3f} ps with the rail high from the operating point"
        report.append(line)
    if not whole:
        return found, report

    # Sum each path for the budget, clk_rcv in both TX paths
    def total(*names):
        return sum(found[f"{name}_ps_per_mv"] for name in names)

    found["rx_clock_path_ps_per_mv"] = total("clk_fwd", "clk_dly_code32")
    found["rx_data_path_ps_per_mv"] = total("rx_afe")
    found["tx_data_path_ps_per_mv"] = total("clk_rcv", "ser_mux2_data", "tx_drv_data")
    found["tx_clock_path_ps_per_mv"] = total("clk_rcv", "ser_mux2_clock", "tx_drv_clock")

    # Read the input levels that the cases ran at
    vdd = setting.vdd
    clock_run, data_run = results["rx_clock_code32_reference"], results["rx_data_reference"]
    found["clk_fwd_input_mvpp"] = swing(clock_run, "rx_cp", "rx_cn", STEP_AT) * 1e3
    found["rx_afe_input_mvpp"] = swing(data_run, "rx_vp", "rx_vn", STEP_AT) * 1e3
    levels = [float(np.mean(sampled(data_run, clock, vdd))) for clock in ("ck", "ckb")]
    if levels[0] * levels[1] > 0:
        fail("both slicers see the same bit")
    found["slicer_input_mv"] = min(abs(level) for level in levels) * 1e3
    return found, report


def main():
    parser = argparse.ArgumentParser(description="Delay of each clock- and data-path block against a 10 mV step of "
                                                 "its own supply, at one corner. Sensitivities are in ps/mV, positive "
                                                 "when the delay grows as the supply rises.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wirescale", type=float)
    parser.add_argument("--folder")
    parser.add_argument("--regulator", help="a regulator cell (ports vreg vdd vss) for clk_fwd and clk_dly, stepped "
                                            "through the die's rail")
    parser.add_argument("--pads", action="store_true", help="the TX wires on their pads alone, not the route")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("SUPPLY_JOBS", 2)),
                        help="ngspice runs at once, one thread each")
    parser.add_argument("--cases", help="comma-separated case names, for development; the sums need them all")
    args = parser.parse_args()
    started = time.time()
    label = args.corner + (f"_wire{args.wirescale:g}" if args.wirescale else "")
    setting = deck.setting(args.corner, args.folder or ROOT / "build" / "dev" / BENCH / label,
                           wirescale=args.wirescale)
    route_level(setting)
    deck.kit_cells(setting)
    if args.regulator:
        check_regulator(setting, args.regulator)
    draw = deck.mismatch_draw()
    listed = cases(args.regulator)
    if args.cases:
        wanted = set(args.cases.split(","))
        if wanted - {case.name for case in listed}:
            fail(f"no such cases: {', '.join(sorted(wanted - {case.name for case in listed}))}")
        listed = [case for case in listed if case.name in wanted]
    jobs = runs(listed)
    say(f"corner {setting.corner}, vdd {setting.vdd} V, wirescale {setting.wirescale:g}: {len(listed)} cases in "
        f"{len(jobs)} runs, {args.jobs} at once, each rail stepped by {STEP * 1e3:.0f} mV")

    # Run every deck, the longest first
    results = {}
    ordered = sorted(jobs, key=lambda job: -job.stop)
    pool = ThreadPoolExecutor(max_workers=max(1, args.jobs))
    try:
        futures = [pool.submit(simulate, setting, draw, job, listed, not args.pads) for job in ordered]
        for future in futures:
            name, data = future.result()
            results[name] = data
            say(f"{name} done, {len(results)} of {len(jobs)} runs, {time.time() - started:.0f} s so far")
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    # Measure and report
    found, report = figures(setting, listed, results, whole=not args.cases)
    for line in report:
        say(line)
    say(f"done in {time.time() - started:.0f} s wall")
    for name, value in found.items():
        print(f"{name} = {value:.5g}")
    print(f"cpu_seconds = {cpu_seconds():.0f}")


if __name__ == "__main__":
    main()

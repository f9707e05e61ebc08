#!/usr/bin/env python3
"""Noise and jitter bench"""

import argparse
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import deck  # noqa: E402
from deck import CLOCK_PERIOD, CLOCK_START  # noqa: E402
from measure import noise  # noqa: E402

BENCH = "noise"

# Integration bands. The rx_afe output is read over everything it passes. A node tied at AC by
# its 1 ohm sense carries its devices' noise current flat over the narrow band, which lies above
# their flicker corner and below their internal poles.
WIDE_BAND = (1e6, 1e12)
CURRENT_BAND = (2e9, 20e9)
SENSE_OHMS = 1.0
OPEN_OHMS = 1e12

# The forwarded clock reaches the receiver with 40 mV of amplitude a side at ss, the least the
# route leaves; the same amplitude is used at every corner. clk_dly is held at code 32 and
# clk_fwd's duty trim at mid-code.
RX_AMPLITUDE = 0.04
DELAY_CODE = 32
DUTY_CODE = 16
TRIM_CODE = 32

# Transients: settle, then read the last three clock periods, in which each node of clk_dly's
# half-rate chains crosses its mid level at least twice, once rising and once falling
SETTLE = 1.0e-9
READ_PERIODS = 3

# The StrongARM integrates its input from the clock's rising edge until its outputs have
# fallen by a fifth of the supply, where the cross-coupled PMOS pair starts to regenerate.
REGENERATION_DROP = 0.2
SLICER_CLOCK_EDGE = 100e-12

# Each wire of the driver sees about 0.9 pF of route and pads.
WIRE_LOAD = 0.9e-12

# Chains of the sampling clock ck and of the data edge on dp, each node by the instance whose
# net it is. The first node of each chain has no active driver: its noise is the stationary
# noise of its resistors. clk_fwd's outp (ckr) follows its p-side input through four inverting
# stages, and clk_dly's rising edge of ck through its divider's latch a, the I chain and the XNOR.
RX_CHAIN = ([("xrx.xrcv", "ap"), ("xrx.xrcv", "bp"), ("xrx.xrcv", "cp"), ("xrx.xrcv", "ep"), ("xrx", "ckr")]
            + [("xrx.xdly", "xa"), ("xrx.xdly", "ya")]
            + [("xrx.xdly", f"i{stage}") for stage in range(1, deck.DELAY_STAGES + 1)]
            + [("xrx.xdly", "gp"), ("xrx.xdly", "pb"), ("xrx", "ck")])
TX_SHARED = [("xtx.xrcv", "an"), ("xtx.xrcv", "bn"), ("xtx.xrcv", "cn"), ("xtx", "ck8")]
TX_LANE = ([("xtx.xmux2", "m"), ("xtx", "ser")]
           + [("xtx.xdrv", net) for net in ("x", "a", "c", "gp", "p1", "p2")] + [("xtx", "dp")])
LEVELS = {"lane_rx": "xrx", "lane_tx": "xtx"}

# A stage charges its node from the moment the node leaves the last tenth of its swing.
EDGE_START = 0.1


def fail(message):
    deck.fail(message, BENCH)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def header(run, title, netlist):
    # Set the solver by name: the lane decks pick KLU, which refuses a noise analysis.
    return (f"{title}\n.include {run.header}\n.include {netlist}\n.include {run.folder}/kitcells.sp\n"
            f".include {ROOT}/circuits/lane_tx.sp\n.include {ROOT}/circuits/lane_rx.sp\n.option sparse\n")


def frozen_cells(run, name, level):
    """The corner's cells and one lane level in which every block of the level, every
    subcircuit that the level's file defines below it (the TX clock lane) with its blocks, and
    the level itself hold every internal net. Kit cells are left as they are. Returns the
    netlist's path and the held nets as (instance path, net) pairs."""
    original = Path(run.netlist).read_text()
    level_text = (ROOT / "circuits" / f"{level}.sp").read_text()
    cells, frozen, held = original, level_text, []
    leaves = {line.split()[1].lower() for line in noise.logical_lines(original) if line.lower().startswith(".subckt")}
    defined_here = {line.split()[1].lower() for line in noise.logical_lines(level_text) if line.lower().startswith(".subckt")}
    done = set()

    # Hold the nets of each instance, its own blocks' first
    def visit(scope, subcircuit):
        nonlocal cells, frozen
        for instance, block in noise.instances(level_text, subcircuit):
            if block in defined_here:
                visit(f"{scope}.{instance}", block)
                nets = noise.internal_nets(level_text, block)
            elif block in leaves:
                nets = noise.internal_nets(original, block)
            else:
                continue
            if block not in done:
                done.add(block)
                holds = {net: SENSE_OHMS for net in nets}
                if block in defined_here:
                    frozen = noise.freeze(frozen, block, holds)
                else:
                    cells = noise.freeze(cells, block, holds)
            held.extend((f"{scope}.{instance}", net) for net in nets)

    visit(LEVELS[level], level)
    nets = noise.internal_nets(level_text, level)
    text = cells + noise.freeze(frozen, level, {net: SENSE_OHMS for net in nets})
    held += [(LEVELS[level], net) for net in nets]
    path = run.folder / f"{name}_cells.sp"
    path.write_text(text)
    return path, held


def frozen_header(run, title, netlist):
    # Go straight to gmin stepping. With every net held, Newton from zero spends its whole
    # iteration limit and fails before gmin stepping finds the same point in a few steps.
    return (f"{title}\n.include {run.header}\n.include {netlist}\n.include {run.folder}/kitcells.sp\n"
            ".option sparse noopiter\n")


# ---- Receiver input and slicer

def afe_parts(vdd, clock_a, draw):
    return "\n".join([
        "Vrx vdd_rx 0 {vdd}",
        "Vsrcp srcp 0 dc {vdd/2} ac 1", "Vsrcn srcn 0 dc {vdd/2}",
        "Rsrcp srcp padp 100", "Rsrcn srcn padn 100", "Cpadp padp 0 150f", "Cpadn padn 0 150f",
        deck.code("cal", ["cal"], 0, vdd),
        deck.code("ta", [f"ta{bit}" for bit in range(6)], TRIM_CODE, vdd),
        deck.code("tb", [f"tb{bit}" for bit in range(6)], TRIM_CODE, vdd),
        "Xafe padp padn ap an cal vdd_rx 0 rx_afe " + deck.block_parameters(draw, "lane_rx", "afe"),
        clock_a, "Vckb ckb_source 0 0", "Rckb ckb_source ckb 200",
        "Xsa ap an cka ta0 ta1 ta2 ta3 ta4 ta5 sap san vdd_rx 0 slicer " + deck.block_parameters(draw, "lane_rx", "sa"),
        "Xsb ap an ckb tb0 tb1 tb2 tb3 tb4 tb5 sbp sbn vdd_rx 0 slicer " + deck.block_parameters(draw, "lane_rx", "sb"),
        "Xla san sap da dab vdd_rx 0 sr_latch", "Xlb sbn sbp db dbb vdd_rx 0 sr_latch"])


def slicer_window(run, draw):
    """Integration window of slicer A (s) from one clock edge, and the slicer input's levels."""
    vdd = run.vdd
    clock_a = (f"Vcka cka_source 0 pulse(0 {vdd} {deck.grid(SLICER_CLOCK_EDGE - 7.5e-12)} 15p 15p 200p 400p)\n"
               "Rcka cka_source cka 200")
    text = header(run, "* noise: slicer integration window", run.netlist) + afe_parts(vdd, clock_a, draw)
    data = deck.simulate(run, "slicer_window", text, 300e-12, ["v(cka)", "v(sap)", "v(san)", "v(ap)", "v(an)"],
                         bench=BENCH, from_dc=True)
    t = data["time"]
    edge = deck.crossings(t, data["v(cka)"], vdd / 2)
    common = (data["v(sap)"] + data["v(san)"]) / 2
    fallen = deck.crossings(t, common, vdd * (1 - REGENERATION_DROP), rising=False)
    if edge.size != 1 or fallen.size < 1 or fallen[0] <= edge[0]:
        fail("slicer_window: the slicer's outputs did not fall after its clock edge")
    before = t < edge[0]
    return fallen[0] - edge[0], float(np.mean(data["v(ap)"][before])), float(np.mean(data["v(an)"][before]))


def afe_noise(run, draw, window):
    """rx_afe's differential output noise (V rms) with both slicers precharging, over its whole
    band and as a slicer that averages its input over the window sees it."""
    vdd = run.vdd
    text = (header(run, "* noise: rx_afe output", run.netlist)
            + afe_parts(vdd, "Vcka cka_source 0 0\nRcka cka_source cka 200", draw)
            + f"\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
              f"noise v(ap,an) vsrcp dec 20 {WIDE_BAND[0]:g} {WIDE_BAND[1]:g}\n"
              f"setplot noise1\nwrdata afe_noise.txt onoise_spectrum\necho \"{BENCH}: afe done\"\n"
              ".endc\n.end\n")
    deck.ngspice(run, "afe_noise", text, BENCH, f"{BENCH}: afe done")
    table = noise.read_table(run.folder / "afe_noise.txt")
    spectrum = (table["frequency"], table["onoise_spectrum"])
    return noise.windowed_noise(*spectrum, window), noise.windowed_noise(*spectrum)


def slicer_noise(run, draw, common):
    """Input-referred differential noise density of slicer A's input pair (V^2/Hz) at the start of
    its evaluation: clock high, both X nodes and both outputs still at the supply, so that only
    the input pair and the tail conduct. Over the integration window the pair's noise current
    and the signal's current charge the X nodes alike, so the input sees this white density
    through the window's noise bandwidth of 1 / (2 T)."""
    vdd = run.vdd
    cells = Path(run.netlist).read_text()
    held = noise.freeze(cells, "slicer", {"xp": SENSE_OHMS, "xn": SENSE_OHMS, "outp": OPEN_OHMS,
                                          "outn": OPEN_OHMS})
    path = run.folder / "slicer_cells.sp"
    path.write_text(held)
    levels = "\n".join(f"alter v.xsa.vhold_{net} dc = {vdd}" for net in ("xp", "xn", "outp", "outn"))
    text = "\n".join([
        frozen_header(run, "* noise: slicer input pair", path),
        "Vrx vdd_rx 0 {vdd}",
        f"Vinp inp 0 dc {common[0]:.6f} ac 1", f"Vinn inn 0 dc {common[1]:.6f}",
        deck.code("ta", [f"ta{bit}" for bit in range(6)], TRIM_CODE, vdd),
        "Vcka cka_source 0 {vdd}", "Rcka cka_source cka 200",
        "Xsa inp inn cka ta0 ta1 ta2 ta3 ta4 ta5 sap san vdd_rx 0 slicer " + deck.block_parameters(draw, "lane_rx", "sa"),
        "Xla san sap da dab vdd_rx 0 sr_latch",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", levels,
        f"noise v(xsa.xp,xsa.xn) vinp lin 19 {CURRENT_BAND[0]:g} {CURRENT_BAND[1]:g}",
        "setplot noise1", "wrdata slicer_noise.txt inoise_spectrum", f"echo \"{BENCH}: slicer done\"",
        ".endc", ".end", ""])
    deck.ngspice(run, "slicer_noise", text, BENCH, f"{BENCH}: slicer done")
    table = noise.read_table(run.folder / "slicer_noise.txt")
    return float(np.mean(table["inoise_spectrum"] ** 2))


# ---- Clock paths

def sine_clock(name, positive, negative, amplitude, vdd):
    """An 8 GHz sine a side around mid-supply through 50 ohm and the 150 fF pad, rising on the
    positive side at CLOCK_START."""
    omega = 2 * np.pi / CLOCK_PERIOD
    wave = f"{amplitude:.4f}*sin({omega:.6e}*(time-{CLOCK_START:.4e}))"
    return "\n".join([f"B{name}p {positive}_source 0 V={vdd / 2}+{wave}",
                      f"B{name}n {negative}_source 0 V={vdd / 2}-{wave}",
                      f"R{name}p {positive}_source {positive} 50", f"R{name}n {negative}_source {negative} 50",
                      f"C{name}p {positive} 0 150f", f"C{name}n {negative} 0 150f"])


def held_clock(name, positive, negative):
    """The clock source as two DC sources that alter sets, with the same impedance."""
    return "\n".join([f"V{name}p {positive}_source 0 dc 0 ac 1", f"V{name}n {negative}_source 0 dc 0",
                      f"R{name}p {positive}_source {positive} 50", f"R{name}n {negative}_source {negative} 50",
                      f"C{name}p {positive} 0 150f", f"C{name}n {negative} 0 150f"])


def rx_parts(run, draw, source):
    vdd = run.vdd
    return "\n".join([
        "Vrx vdd_rx 0 {vdd}", source,
        deck.code("rstrx", ["rstb_rx"], 0, vdd), deck.code("cal", ["cal"], 0, vdd),
        deck.code("ta", [f"ta{bit}" for bit in range(6)], TRIM_CODE, vdd),
        deck.code("tb", [f"tb{bit}" for bit in range(6)], TRIM_CODE, vdd),
        deck.code("c", [f"c{bit}" for bit in range(6)], DELAY_CODE, vdd),
        deck.code("dc", [f"dc{bit}" for bit in range(5)], DUTY_CODE, vdd),
        "Vmid pad_mid 0 {vdd/2}", "Rmidp pad_mid rx_vp 10k", "Rmidn pad_mid rx_vn 10k",
        "Cpadp rx_vp 0 150f", "Cpadn rx_vn 0 150f",
        "Xrx rx_vp rx_vn rckp rckn rstb_rx cal ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5 "
        "c0 c1 c2 c3 c4 c5 dc0 dc1 dc2 dc3 dc4 q0 q1 q2 q3 ck4r vdd_rx vdd_rx 0 lane_rx "
        + deck.instance_parameters(draw, "lane_rx"), deck.rail_start("xrx", vdd)])


def tx_parts(run, draw, source, transient):
    vdd = run.vdd
    reset = (deck.control("rsttx", "rstb_tx", 0, 1, deck.RESET_RELEASE_TX, vdd) if transient
             else deck.code("rsttx", ["rstb_tx"], 1, vdd))

    # Hold d0 and d2 high and d1 and d3 low, so that the last multiplexer sends 1010 as the
    # clock lane does.
    return "\n".join([
        "Vtx vdd_tx 0 {vdd}", source,
        deck.code("d", ["d0", "d1", "d2", "d3"], 0b0101, vdd), reset,
        deck.code("idle", ["idle"], 0, vdd), deck.code("rp", ["rp0", "rp1", "rp2"], 4, vdd),
        f"Cwp wp 0 {WIRE_LOAD:g}", f"Cwn wn 0 {WIRE_LOAD:g}", f"Cwcp cp 0 {WIRE_LOAD:g}", f"Cwcn cn 0 {WIRE_LOAD:g}",
        "Xtx d0 d1 d2 d3 tckp tckn rstb_tx idle rp0 rp1 rp2 wp wn cp cn ck4 vdd_tx vdd_tx 0 lane_tx "
        + deck.instance_parameters(draw, "lane_tx")])


def path_jitter(run, name, level, chain, parts_transient, parts_held, sources):
    """Random jitter (s rms) of each node of a chain from its own noise at its crossings, both edges.

    A transient gives every node's crossings and the level of every net at each crossing. For
    each crossing a DC operating point holds every net of the lane level at those levels through
    1 H, so each stage sits exactly where it was at that instant. Every held net is also tied to
    its level at AC through a noiseless 1 ohm sense, so the noise analysis of the node under test
    sees only the noise currents of the devices on it, and the operating point gives the current
    that charges it. The window is the time from the node leaving the last tenth of its swing to
    its crossing. A node with no active driver (the receiver's coupled input) is left open at AC
    and takes its resistors' stationary noise over its slew. Tying the other nets also keeps the
    hysteresis and the cross-coupled pairs, frozen at their highest gain, from closing a loop."""
    netlist, held = frozen_cells(run, name, level)
    source_vectors = [f"v({node}_source)" for node in sources]
    held_vectors = [f"v({path}.{net})" for path, net in held]
    vectors = held_vectors + source_vectors
    stop = SETTLE + (READ_PERIODS + 1) * CLOCK_PERIOD
    text = header(run, f"* noise: {name} transient", run.netlist).replace(".option sparse", ".option method=gear klu")
    data = deck.simulate(run, f"{name}_transient", text + parts_transient, stop, vectors, bench=BENCH)
    t = data["time"]
    window = t >= stop - READ_PERIODS * CLOCK_PERIOD
    original = Path(run.netlist).read_text()

    # Find every chain node's crossings of its own mid level
    crossings, slews, begins = [], [], []
    for scope, net in chain:
        vector = f"v({scope}.{net})"
        if vector not in data:
            fail(f"{name}: {vector} is not a held net")
        trace = data[vector]
        level_mid = (trace[window].max() + trace[window].min()) / 2
        if trace[window].max() - level_mid < 0.01:
            fail(f"{name}: {vector} does not switch")
        edges = sorted((moment, rising) for rising in (True, False)
                       for moment in deck.crossings(t, trace, level_mid, rising) if moment >= t[window][0])
        if len(edges) < 2:
            fail(f"{name}: {vector} crosses its mid level only {len(edges)} times in the last periods")
        slope = np.gradient(trace, t)
        low, high = trace[window].min(), trace[window].max()
        starts = {True: deck.crossings(t, trace, low + EDGE_START * (high - low), True),
                  False: deck.crossings(t, trace, high - EDGE_START * (high - low), False)}
        crossings.append(edges)
        slews.append({moment: float(np.interp(moment, t, slope)) for moment, _ in edges})
        begins.append({moment: noise.last_before(starts[rising], moment) for moment, rising in edges})

    # Write one job a crossing: levels, the sense on the node, the operating point and the noise
    lines = ["set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    jobs = []
    for index, (scope, net) in enumerate(chain):
        for moment, rising in crossings[index][:2]:
            now = noise.snapshot(t, {vector: data[vector] for vector in vectors}, moment)
            job = len(jobs)
            jobs.append((index, moment, rising))
            lines += [f"alter v.{path}.vhold_{net} dc = {now[f'v({path}.{net})']:.6f}" for path, net in held]
            lines += [f"alter v{node} dc = {now[f'v({node}_source)']:.6f}" for node in sources]
            node = f"v({scope}.{net})"
            sense = f"r.{scope}.rsense_{net}"
            if index:
                lines += ["op", f"wrdata {name}_op{job}.txt @l.{scope}.lhold_{net}[i]",
                          f"noise {node} v{sources[0]} lin 10 {CURRENT_BAND[0]:g} {CURRENT_BAND[1]:g}",
                          "setplot noise1", f"wrdata {name}_noise{job}.txt onoise_spectrum"]
            else:
                lines += [f"alter {sense} = {OPEN_OHMS:g}",
                          f"noise {node} v{sources[0]} dec 10 {WIDE_BAND[0]:g} {WIDE_BAND[1]:g}",
                          "setplot noise2", f"wrdata {name}_noise{job}.txt onoise_total",
                          f"alter {sense} = {SENSE_OHMS:g}"]
            lines.append("destroy all")
    marker = f"{BENCH}: {name} jobs done"
    text = (frozen_header(run, f"* noise: {name} at its crossings", netlist) + parts_held
            + "\n.control\n" + "\n".join(lines) + f"\necho \"{marker}\"\n.endc\n.end\n")
    deck.ngspice(run, f"{name}_noise", text, BENCH, marker)

    # Turn each crossing's noise into jitter
    per_node = []
    for index, (scope, net) in enumerate(chain):
        results = []
        for job, (node_index, moment, rising) in enumerate(jobs):
            if node_index != index:
                continue
            try:
                table = noise.read_table(run.folder / f"{name}_noise{job}.txt")
                if index == 0:
                    results.append(float(table["onoise_total"][0]) / abs(slews[index][moment]))
                    continue
                density = float(np.mean(table["onoise_spectrum"] ** 2)) / SENSE_OHMS ** 2
                operating = noise.read_table(run.folder / f"{name}_op{job}.txt")
                current = float(operating[f"@l.{scope}.lhold_{net}[i]"][0])
            except (OSError, KeyError, ValueError) as error:
                fail(f"{name}: crossing {job} of {net}: {error}")
            begin = begins[index][moment]
            if begin is None or not 0 < moment - begin < CLOCK_PERIOD / 2:
                fail(f"{name}: the edge of {net} at {moment * 1e12:.1f} ps has no start within half a period")
            results.append(noise.node_jitter(density, moment - begin, current))
        sigma = float(np.sqrt(np.mean(np.square(results))))
        per_node.append((net, sigma))
        print(f"{BENCH}: {name} {scope}.{net}: {sigma * 1e15:.1f} fs rms over {len(results)} edges", flush=True)
    return per_node


def rx_jitter(run, draw):
    vdd = run.vdd
    return path_jitter(run, "rx_clock", "lane_rx", RX_CHAIN,
                       rx_parts(run, draw, sine_clock("rck", "rckp", "rckn", RX_AMPLITUDE, vdd)),
                       rx_parts(run, draw, held_clock("rck", "rckp", "rckn")), ["rckp", "rckn"])


def tx_jitter(run, draw):
    vdd = run.vdd
    return path_jitter(run, "tx_clock", "lane_tx", TX_SHARED + TX_LANE,
                       tx_parts(run, draw, deck.clock("tck", "tckp", "tckn", CLOCK_START, vdd), True),
                       tx_parts(run, draw, held_clock("tck", "tckp", "tckn"), False), ["tckp", "tckn"])


def main():
    parser = argparse.ArgumentParser(description="Input-referred noise at the slicer input and random jitter of the "
                                                 "clock paths from ngspice noise analyses at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--parts", default="slicer,rx,tx", help="any of slicer, rx and tx, for development")
    args = parser.parse_args()
    started = time.time()
    run = deck.setting(args.corner, args.folder or ROOT / "build" / "dev" / BENCH / args.corner)
    deck.kit_cells(run)
    draw = deck.mismatch_draw()
    parts = set(args.parts.split(","))
    print(f"{BENCH}: corner {run.corner}, vdd {run.vdd} V, clk_dly at code {DELAY_CODE}", flush=True)
    figures = {}

    # Noise at the slicer input
    if "slicer" in parts:
        window, common_p, common_n = slicer_window(run, draw)
        afe_v, afe_band_v = afe_noise(run, draw, window)
        density = slicer_noise(run, draw, (common_p, common_n))
        pair_v = noise.integrator_noise(density, window)
        figures.update({"afe_noise_mv": afe_v * 1e3, "afe_noise_band_mv": afe_band_v * 1e3,
                        "slicer_window_ps": window * 1e12, "slicer_pair_noise_mv": pair_v * 1e3,
                        "slicer_noise_mv": noise.root_sum_square([afe_v, pair_v]) * 1e3})
        print(f"{BENCH}: rx_afe {afe_v * 1e3:.3f} mV rms at the slicer input, slicer pair {pair_v * 1e3:.3f} mV rms "
              f"over its {window * 1e12:.1f} ps window", flush=True)

    # Jitter of the clock paths
    if "rx" in parts:
        figures["rx_clock_jitter_ps"] = noise.root_sum_square(sigma for _, sigma in rx_jitter(run, draw)) * 1e12
    if "tx" in parts:
        nodes = dict(tx_jitter(run, draw))
        shared = [nodes[net] for _, net in TX_SHARED]
        own = [nodes[net] for _, net in TX_LANE]
        figures["tx_shared_jitter_ps"] = noise.root_sum_square(shared) * 1e12
        figures["tx_lane_jitter_ps"] = noise.root_sum_square(own) * 1e12
    if {"rx", "tx"} <= parts:
        figures["sampling_jitter_ps"] = noise.sampling_jitter(rx_clock=figures["rx_clock_jitter_ps"],
                                                              tx_lane=figures["tx_lane_jitter_ps"],
                                                              tx_shared=figures["tx_shared_jitter_ps"])
    figures["delay_code"] = DELAY_CODE
    figures["cpu_seconds"] = child_cpu() + time.process_time()
    print(f"{BENCH}: done in {time.time() - started:.0f} s wall", flush=True)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()

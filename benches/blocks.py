#!/usr/bin/env python3
"""Block benches for the real-number model"""

import argparse
import json
import os
import re
import resource
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import deck  # noqa: E402
from deck import CLOCK_PERIOD, CLOCK_START, IDLE_RELEASE, UI, WORD_PERIOD  # noqa: E402
from measure import bits as bitcompare  # noqa: E402
from measure import timing, trim  # noqa: E402

BENCH = "blocks"
PS = 1e12
RESET_MARGIN = 40e-12

# Codes until the logic sets them
RP_CODE = 4
TRIM_CODE = 32

# Transmitter: streams are launched halfway between the quarter-rate clock's rising edges.
# Serial bit n of the sequence is stream SERIAL_ORDER[n % 4][0], word n // 4 - SERIAL_ORDER[n % 4][1].
# TX_PIPELINE estimates the time from a word's launch to its first bit at the driver, which
# only places the sequence after the idle release.
LAUNCH_AFTER_CK4 = WORD_PERIOD / 2
SERIAL_ORDER = [(0, 0), (1, 0), (2, 0), (3, 0)]
TX_PIPELINE = 190e-12
TAIL_BITS = 2

# Transmit stimulus: a lead, a run of ones, a middle part, a run of zeros and a last part, then
# zeros. It is the same at every mismatch draw. The short parts hold isolated bits of both signs
# on a settled level, pairs and triples, so that the slicer input carries about 20 edges for the
# route's taps and the serialiser order whatever the draw's offsets.
STIMULUS_LEAD = "10110010"
STIMULUS_MIDDLE = "011010011101"
STIMULUS_LAST = "100110101110"
RUN_BITS = 24

# Receiver clock: the delay code steps up through codes whose bits only ever get set, so no
# intermediate value is lower than the last. At ss a stage does not settle within a half period,
# so an edge's delay depends on the edges before it: after a step the first two edges through
# the chain are up to 2.7 ps off, so edges launched within 2.4 periods of a step are left out,
# and each code is held until at least one later edge has crossed the whole chain. The same
# effect makes the delay at the upper codes follow the duty cycle (1.7 ps at code 63 for 4 ps of
# ckr's high time at tt) and multiplies a duty error about twofold from code 0 to code 63, so the
# delay table is read at duty code 16 and the duty table at one delay code. The duty trim's nodes
# settle with clk_fwd's coupling time constant, about 130 ps at tt and 180 at ss, so ckb's
# offset is read from 4.5 periods after a step of 16 codes and 6 after one of 31. Each hold
# after the first is the delay code, the duty code, the periods held and the periods left out.
# Three duty codes cost 0.75 ns less than five, and at tt the five-code table lay within 0.3 ps
# of the line through the three.
@dataclass(frozen=True)
class Sweep:
    holds: tuple
    delay_codes: tuple
    duty_codes: tuple
    duty_delay_code: int


# Codes 47 and 63 are held until one or two edges are through, whose mean lay within 0.05 ps of
# two or three at tt and ss. Code 15 keeps its nine periods, which give the settled edges at duty
# code 16 that time the clock lane a margin over the four that it needs at ss. Every hold is long
# enough for an edge launched after its settling to arrive before the next step at ss with the
# capacitors at 1.2, where the delay line takes 347 ps at code 15 and 586 ps at code 63: the
# settling, one period and the delay.
FULL_SWEEP = Sweep(holds=((15, 0, 9, 4.5), (15, 31, 10.5, 6), (15, 16, 9, 4.5), (47, 16, 8, 2.4), (63, 16, 8.5, 2.4)),
                   delay_codes=(0, 15, 47, 63), duty_codes=(0, 16, 31), duty_delay_code=15)

# Benches that train on the model but never run the clock path take codes 0, 15 and 63 of the
# delay table and ckb's offset at duty code 16 alone, read at code 15 as in the full sweep: read at
# code 63 it was 5.1 ps at ss against 0.8, and the trained instant moved by 4.7 ps. Both holds
# together give at least four settled edges at ss behind the half-rate delay line, which needs a
# period and a half more in each than the chain before it. ckb's offset is read about 2 ns earlier than
# in the full sweep, while the forwarded clock's duty cycle still drifts from start-up (0.17 ps at
# tt against 0.37), and with no duty table the trained instant lay 3.2, 2.3 and 0.2 ps from the
# full sweep's at tt, ss and ff, with the same trims and Rp code.
TRAINING_SWEEP = Sweep(holds=((15, 16, 7.5, 2.4), (63, 16, 9.5, 2.4)), delay_codes=(0, 15, 63), duty_codes=(16,),
                       duty_delay_code=15)

FIRST_STEP = 4
# clk_dly's divider output and every fourth stage of its I chain, which carries ck's rising
# edges at half rate: each node crosses once a period, one edge rising and the next falling
DELAY_STAGES = ["ya"] + [f"i{stage}" for stage in deck.DELAY_TAPS]

# The TX side of the forwarded clock deck is lane_tx's clock path: clk_rcv, div2, the data's last
# serialiser stage with its inputs held, its output loaded by the driver's input, and the clock
# lane. The rest of the data path moved the forwarded clock by under 0.1 ps at tt and cost 15% of
# the run.
DRIVER_INPUT = 1.15e-15

# The receiver's reset is released at the corner's table time, and the run is made again with the
# release centred when its crossing lies further than this from the middle between ck's edges.
RELEASE_TOLERANCE = 15e-12

# Slicer: one sampling edge a transient, ckb's before ck's
SLICER_STEP = 1e-12
SLICER_STOP = 170e-12
CKB_RISE = 10e-12
CK_RISE = 70e-12
CLOCK_EDGE = 15e-12
TRIM_TABLE = [0, 16, 32, 48, 63]
TRIM_ENDS = [0, 32, 63]
BETWEEN_HALF_WIDTH = 1.6e-3
TRIM_SLOPE = (1.0e-3, 3.5e-3)
TRIP_OFFSET = 4e-3
TRIP_RESOLUTION = 0.2e-3
APERTURE_SPAN = (-19.2e-12, 32.0e-12)
APERTURE_RESOLUTION = 0.4e-12
STEP_SIZE = 50e-3
STEP_EDGE = 10e-12
SLICER_SOURCE = 1.2e3

# A slicer run ends once the slicer on ck has split its outputs by half the supply and its SR
# latch agrees by as much, which holds until the end of the run at SLICER_STOP.
HALT_SPLIT = 0.5


def fail(message):
    deck.fail(message, BENCH)


def ps(value):
    return round(float(value) * PS, 3)


def edges_of(data, vector, level, rising=True):
    return timing.crossings(data["time"], data[vector], level, rising)


def source_crossings(delay, stop):
    return delay + np.arange(int(stop / CLOCK_PERIOD) + 1) * CLOCK_PERIOD


def centred_release(release, crossing, edges):
    """Move a reset source so that its crossing, which trails the source, lands halfway between the
    two clock edges around the nearest middle."""
    middles = edges[:-1] + np.diff(edges) / 2
    middle = middles[np.argmin(np.abs(middles - crossing))]
    return release + middle - crossing


def divider_start(name, reset, clock_edges, divided_edges):
    """Reset retiming and margin of a divider: clock edges from the reset crossing up to the one
    that raises the divided clock first, and the distance to the nearest clock edge."""
    if np.any(divided_edges < reset):
        fail(f"{name}: the divided clock rose before the reset was released")
    if divided_edges.size == 0:
        fail(f"{name}: the divided clock never rose after the reset")
    moments, _ = timing.latencies(clock_edges, divided_edges[:1], CLOCK_PERIOD)
    if moments.size != 1:
        fail(f"{name}: no clock edge within a period before the first divided edge")
    launching = clock_edges[clock_edges < divided_edges[0]][-1]
    margin = timing.nearest(reset, clock_edges)
    if abs(margin) < RESET_MARGIN:
        fail(f"{name}: the reset crosses mid-supply {abs(margin) * PS:.1f} ps from a clock edge, "
             f"closer than {RESET_MARGIN * PS:.0f} ps")
    return timing.count_between(clock_edges, reset, launching), margin


def latency_summary(name, sources, targets, longest, minimum_count=2):
    _, delays = timing.latencies(sources, targets, longest)
    if delays.size < minimum_count:
        fail(f"{name}: only {delays.size} edges to measure")
    return timing.mean_spread(delays, name)


# ---- B0: transmitter clock path

def tx_clock(run, draw):
    vdd = run.vdd
    stop = deck.RESET_RELEASE_TX + 0.8e-9
    parts = [deck.preamble(run, "* blocks: transmitter clock path"), deck.supplies(),
             deck.clock("tck", "tckp", "tckn", CLOCK_START, vdd),
             deck.control("rsttx", "rstb_tx", 0, 1, deck.RESET_RELEASE_TX, vdd),
             deck.code("idle", ["idle"], 1, vdd),
             deck.code("rp", ["rp0", "rp1", "rp2"], RP_CODE, vdd),
             "Cpadp tx_vp 0 150f", "Cpadn tx_vn 0 150f", "Cpadcp tx_cp 0 150f", "Cpadcn tx_cn 0 150f",
             "Xtx 0 0 0 0 tckp tckn rstb_tx idle rp0 rp1 rp2 tx_vp tx_vn tx_cp tx_cn ck4 vdd_tx vdd_tx 0 lane_tx "
             + deck.instance_parameters(draw, "lane_tx")]
    data = transient_cpu(deck.simulate, run, "tx_clock", "\n".join(parts), stop,
                         ["v(xtx.ck8)", "v(ck4)", "v(rstb_tx)"], bench=BENCH)
    ck8 = edges_of(data, "v(xtx.ck8)", vdd / 2)
    ck4 = edges_of(data, "v(ck4)", vdd / 2)
    reset = edges_of(data, "v(rstb_tx)", vdd / 2)
    if reset.size != 1:
        fail(f"tx_clock: rstb_tx crosses mid-supply {reset.size} times")
    reset = reset[0]

    # Check the divider's start and the reset margin
    edges, margin = divider_start("tx_clock", reset, ck8, ck4)
    if ck4.size < 2 or np.ptp(np.diff(ck4)) > 5e-12 or abs(np.mean(np.diff(ck4)) - WORD_PERIOD) > 2e-12:
        fail("tx_clock: the quarter-rate clock does not run steadily after reset")

    # Time the clock path once the divider runs
    running = ck8[ck8 > ck4[0] - CLOCK_PERIOD]
    receiver = latency_summary("tx_clock clk_rcv", source_crossings(CLOCK_START, stop), running, CLOCK_PERIOD)
    divider = latency_summary("tx_clock div2", ck8, ck4, CLOCK_PERIOD)
    return {"ck4_phase_ps": ps(timing.phase(ck4, WORD_PERIOD)),
            "ck4_first_ps": ps(ck4[0]),
            "clock_rcv_ps": ps(receiver[0]), "clock_rcv_spread_ps": ps(receiver[1]),
            "div2_ps": ps(divider[0]), "div2_spread_ps": ps(divider[1]),
            "reset_crossing_ps": ps(reset),
            "div2_reset_edges": edges,
            "reset_margin_ps": ps(abs(margin)),
            "reset_nearest_edge_ps": ps(margin)}


# ---- B1: transmitter data path with the route and the receiver input

def serial_sequence(first, count):
    """Serial bits of the transmit run: zeros that the idle hides, then the designed part from
    index first, then zeros. Returns the bits and the index just after the designed part."""
    ones, zeros = "1" * RUN_BITS, "0" * RUN_BITS
    designed = STIMULUS_LEAD + ones + STIMULUS_MIDDLE + zeros + STIMULUS_LAST
    end = first + len(designed)
    if end > count:
        raise ValueError(f"the stimulus needs {end} bits, not {count}")
    sequence = np.zeros(count, dtype=np.uint8)
    sequence[first:end] = np.frombuffer(designed.encode(), dtype=np.uint8) - ord("0")
    return sequence, end


def streams(sequence, order, words):
    """The four quarter-rate streams that the serialiser, in the given order, turns into the sequence."""
    result = [np.zeros(words, dtype=np.uint8) for _ in range(4)]
    for slot, (stream, delay) in enumerate(order):
        for word in range(words):
            source = 4 * (word + delay) + slot
            result[stream][word] = sequence[source] if 0 <= source < len(sequence) else 0
    return result


def serial_order(moments, values, quarter, launch, minimum=12):
    """For each bit of a 4-bit group at the driver, the stream and word that the serialiser sent
    there, as [(stream, delay)] with the delays of lane.py's serial_order()."""
    word = np.floor((moments - launch) / WORD_PERIOD).astype(int)
    slot = np.floor(((moments - launch) % WORD_PERIOD) / UI).astype(int) % 4
    found = []
    for position in range(4):
        chosen = np.nonzero(slot == position)[0]
        matches = []
        for stream in range(4):
            for shift in range(-4, 5):
                source = word[chosen] + shift
                inside = (source >= 0) & (source < len(quarter[stream]))
                if np.count_nonzero(inside) < minimum:
                    continue
                if np.array_equal(quarter[stream][source[inside]], values[chosen][inside]):
                    matches.append((stream, shift))
        if len(matches) != 1:
            return None
        found.append(matches[0])
    if sorted(stream for stream, _ in found) != [0, 1, 2, 3]:
        return None
    latest = max(shift for _, shift in found)
    return [(stream, latest - shift) for stream, shift in found]


def aligned_edges(name, t, signal, level, sequence, window, minimum):
    """Crossings of a waveform that carries the sequence, each labelled with the serial index of
    the bit it starts, and the time at which bit 0 would start on the crossings' UI grid. Bits
    are read mid-UI on that grid and must match the sequence without error."""
    edges = np.sort(np.concatenate([timing.crossings(t, signal, level, rising) for rising in (True, False)]))
    edges = edges[(edges > window[0]) & (edges < window[1])]
    if edges.size < minimum:
        fail(f"transmit: only {edges.size} edges at {name}")
    grid_phase = timing.phase(edges, UI)
    starts = np.arange(window[0] + (grid_phase - window[0]) % UI, window[1] - UI, UI)
    values = (np.interp(starts + UI / 2, t, signal) > level).astype(np.uint8)
    result = bitcompare.compare(sequence, values)
    if result.errors:
        fail(f"transmit: the bits at {name} differ from the sequence in {result.errors} of {result.bits}; "
             "the serialiser order is not SERIAL_ORDER")
    origin = starts[0] - result.lag * UI
    labelled = {}
    for edge in edges:
        n = int(np.round((edge - origin) / UI))
        if sequence[n] == sequence[n - 1] or n in labelled:
            fail(f"transmit: an edge at {name} at {edge * 1e9:.4f} ns where the sequence has none")
        labelled[n] = float(edge)
    return labelled, grid_phase, origin


def slot_offsets(labelled, origin):
    """Mean offset of the edges of each serial slot (index modulo 4) from the UI grid, in ps."""
    slots = {}
    for n, edge in labelled.items():
        slots.setdefault(n % 4, []).append(edge - origin - n * UI)
    return [ps(np.mean(slots[slot])) if slot in slots else None for slot in range(4)]


def transmit(run, draw, ck4_phase):
    vdd = run.vdd
    launch = ck4_phase + LAUNCH_AFTER_CK4
    first = int(np.ceil((IDLE_RELEASE + UI - launch - TX_PIPELINE) / UI))
    count = 4 * int((IDLE_RELEASE + 8e-9) / WORD_PERIOD)
    sequence, end = serial_sequence(first, count)
    stop = launch + TX_PIPELINE + (end + TAIL_BITS) * UI
    words = int(stop / WORD_PERIOD) + 2
    quarter = streams(sequence, SERIAL_ORDER, words)

    # Build the transmitter, route and receiver input stage
    parts = [deck.preamble(run, "* blocks: transmitter data path"), deck.supplies(),
             deck.clock("tck", "tckp", "tckn", CLOCK_START, vdd),
             deck.control("rsttx", "rstb_tx", 0, 1, deck.RESET_RELEASE_TX, vdd),
             deck.control("idle", "idle", 1, 0, IDLE_RELEASE, vdd),
             deck.code("rp", ["rp0", "rp1", "rp2"], RP_CODE, vdd)]
    for index, stream in enumerate(quarter):
        parts += [deck.pwl(f"d{index}", f"d{index}_source", None, stream, launch, WORD_PERIOD, 15e-12, 0.0, vdd),
                  f"Rd{index} d{index}_source d{index}_buffer 50",
                  f"Xbuf{index} d{index}_buffer vdd_bench 0 d{index} BUFx2_ASAP7_75t_R"]
    parts += ["Xtx d0 d1 d2 d3 tckp tckn rstb_tx idle rp0 rp1 rp2 tx_vp tx_vn tx_cp tx_cn ck4 vdd_tx vdd_tx 0 lane_tx "
              + deck.instance_parameters(draw, "lane_tx"),
              # The clock lane drives only its pads: its pair's one neighbour, B, is grounded here,
              # and routing it cost 15% more CPU time and moved the slicer input by under 0.4 mV at tt.
              "Cpadcp tx_cp 0 150f", "Cpadcn tx_cn 0 150f",
              "Xroute 0 0 tx_vp tx_vn 0 0 0 0 0 0 rx_vp rx_vn 0 0 rx_cp rx_cn 0 interposer",
              deck.code("cal", ["cal"], 0, vdd),
              "Xafe rx_vp rx_vn ap an cal vdd_rx 0 rx_afe " + deck.block_parameters(draw, "lane_rx", "afe"),
              deck.code("ta", [f"ta{bit}" for bit in range(6)], TRIM_CODE, vdd),
              deck.code("tb", [f"tb{bit}" for bit in range(6)], TRIM_CODE, vdd),
              # Hold both slicers in precharge as rx_afe's load. Their SR latches are left out:
              # outputs that never move can't reach the inputs.
              "Vckoff ckoff 0 0", "Rcka ckoff cka 200", "Rckb ckoff ckb 200",
              "Xsa ap an cka ta0 ta1 ta2 ta3 ta4 ta5 sap san vdd_rx 0 slicer "
              + deck.block_parameters(draw, "lane_rx", "sa"),
              "Xsb ap an ckb tb0 tb1 tb2 tb3 tb4 tb5 sbp sbn vdd_rx 0 slicer "
              + deck.block_parameters(draw, "lane_rx", "sb")]
    vectors = ["v(xtx.ck8)", "v(ck4)", "v(rstb_tx)", "v(xtx.ser)", "v(xtx.dp)", "v(xtx.dn)",
               "v(tx_vp)", "v(tx_vn)", "v(rx_vp)", "v(rx_vn)", "v(ap)", "v(an)"]
    data = transient_cpu(deck.simulate, run, "transmit", "\n".join(parts), stop, vectors, bench=BENCH)
    t = data["time"]

    # Time the clock path under the real load
    ck8 = edges_of(data, "v(xtx.ck8)", vdd / 2)
    ck4 = edges_of(data, "v(ck4)", vdd / 2)
    reset = edges_of(data, "v(rstb_tx)", vdd / 2)
    if reset.size != 1:
        fail(f"transmit: rstb_tx crosses mid-supply {reset.size} times")
    reset_edges, margin = divider_start("transmit", reset[0], ck8, ck4)
    drift = (timing.phase(ck4, WORD_PERIOD) - ck4_phase + WORD_PERIOD / 2) % WORD_PERIOD - WORD_PERIOD / 2
    if abs(drift) > WORD_PERIOD / 8:
        fail(f"transmit: the quarter-rate clock sits {drift * PS:.1f} ps from the tx_clock deck's phase")
    settled = ck8[ck8 > IDLE_RELEASE]
    receiver = latency_summary("transmit clk_rcv", source_crossings(CLOCK_START, stop), settled, CLOCK_PERIOD)
    divider = latency_summary("transmit div2", ck8, ck4[ck4 > IDLE_RELEASE], CLOCK_PERIOD)

    # Align the bits at the serialiser output and at the driver to the sequence
    drive = data["v(xtx.dp)"] - data["v(xtx.dn)"]
    window = (IDLE_RELEASE + 4 * UI, t[-1] - UI)
    at_ser, ser_phase, ser_origin = aligned_edges("xtx.ser", t, data["v(xtx.ser)"], vdd / 2, sequence, window, 12)
    at_drive, drive_phase, origin = aligned_edges("the driver", t, drive, 0.0, sequence, window, 12)
    common = sorted(set(at_ser) & set(at_drive))
    if len(common) < 12:
        fail(f"transmit: only {len(common)} edges found at both the serialiser and the driver")
    driver_delay = timing.mean_spread([at_drive[n] - at_ser[n] for n in common], "drv")
    driver_edges = {level: timing.mean_spread([at_drive[n] - at_ser[n] for n in common if sequence[n] == level],
                                              "drv by edge")[0] for level in (0, 1)}

    # Time each word's first bit from its sampling edge. Few first bits carry an edge, so every
    # word is timed on its slot's mean edge, and the first bits' own edges are reported beside it.
    offsets = slot_offsets(at_ser, ser_origin)
    if None in offsets:
        fail("transmit: a serial slot carries no edge at xtx.ser")
    sampled, direct = [], []
    for word in range(words):
        sampling = ck4[(ck4 > launch + word * WORD_PERIOD) & (ck4 < launch + (word + 1) * WORD_PERIOD)]
        first_bit = min(4 * (word + delay) + slot for slot, (_, delay) in enumerate(SERIAL_ORDER))
        if sampling.size != 1 or not window[0] < ser_origin + first_bit * UI < window[1]:
            continue
        sampled.append(ser_origin + first_bit * UI + offsets[first_bit % 4] / PS - sampling[0])
        if first_bit in at_ser:
            direct.append(at_ser[first_bit] - sampling[0])
    if len(sampled) < 8 or not direct:
        fail(f"transmit: {len(sampled)} words sampled, {len(direct)} with an edge on their first bit")
    serialiser = timing.mean_spread(sampled, "ser")
    if np.max(np.abs(np.array(direct) - serialiser[0])) > UI / 4:
        fail("transmit: the first bits' own edges stray more than a quarter UI from their slot's mean")

    # Read the driver swing over the second half of each run
    ones = np.nonzero(np.convolve(sequence == 1, np.ones(RUN_BITS), "valid") == RUN_BITS)[0]
    zeros = np.nonzero(np.convolve(sequence == 0, np.ones(RUN_BITS), "valid") == RUN_BITS)[0]
    zeros = zeros[zeros < end - RUN_BITS]
    if ones.size != 1 or zeros.size != 1:
        fail("transmit: the sequence does not hold exactly one run of ones and one of zeros")
    levels = []
    for start_bit in (ones[0], zeros[0]):
        inside = (t > origin + (start_bit + RUN_BITS / 2) * UI) & (t < origin + (start_bit + RUN_BITS - 1) * UI)
        levels.append(np.median(drive[inside]))
    swing = (levels[0] - levels[1]) / 2

    # List the launched bits from 0.2 ns before the idle release
    start = IDLE_RELEASE - 0.2e-9
    index = np.arange(int(np.ceil((start - origin) / UI)), int(np.floor((t[-1] - UI - origin) / UI)) + 1)
    launched_at = origin + index * UI
    middle = np.interp(launched_at + UI / 2, t, drive)
    # A bit is idle when the output stays near zero through the whole bit. A lone bit with slow
    # transistors and the capacitors at 1.2 reaches under half the swing at its middle,
    # so the middle alone read such bits as idle inside the sequence.
    peak = np.array([np.max(np.abs(drive[(t >= moment) & (t <= moment + UI)]), initial=0.0) for moment in launched_at])
    idle = peak < abs(swing) / 4
    if np.any(np.diff(idle.astype(int)) > 0):
        fail("transmit: the driver goes back to idle inside the sequence")
    launched = np.where(idle, 0.5, sequence[index].astype(float))
    if np.any(launched[~idle] != (middle[~idle] > 0)):
        fail("transmit: a launched bit differs from the driver's level at its middle")

    # Read the serialiser order as the lane bench does
    moments = launched_at[~idle][2:] + UI / 2
    order = serial_order(moments, launched[~idle][2:].astype(np.uint8), quarter, launch)
    if order is None:
        fail("transmit: the serialiser order cannot be read without ambiguity from the driver bits")

    # Find the data phases at the driver and the slicer input
    slicer_input = data["v(ap)"] - data["v(an)"]
    arrivals = np.concatenate([timing.crossings(t, slicer_input, 0.0, rising) for rising in (True, False)])
    arrivals = arrivals[arrivals > IDLE_RELEASE + 8 * UI]
    if arrivals.size < 16:
        fail("transmit: too few data edges at the slicer input")
    eye_phase = (timing.phase(arrivals, UI) + UI / 2) % UI
    slicer_edges, _, _ = aligned_edges("the slicer input", t, slicer_input, 0.0, sequence,
                                          (IDLE_RELEASE + 4 * UI, t[-1] - 2 * UI), 12)
    route = sorted(set(slicer_edges) & set(at_drive))
    flight = timing.mean_spread([slicer_edges[n] - at_drive[n] for n in route], "driver to slicer input")

    # Resample the waveforms on a 1 ps grid
    uniform = np.arange(start, t[-1], 1e-12)
    waves = {"time": uniform,
             "drive": np.interp(uniform, t, drive),
             "near": np.interp(uniform, t, data["v(tx_vp)"] - data["v(tx_vn)"]),
             "far": np.interp(uniform, t, data["v(rx_vp)"] - data["v(rx_vn)"]),
             "slicer": np.interp(uniform, t, slicer_input),
             "bits": launched, "bit_times": launched_at}
    result = {"launch_ps": ps(launch),
              "clock_rcv_ps": ps(receiver[0]), "clock_rcv_spread_ps": ps(receiver[1]),
              "div2_ps": ps(divider[0]), "div2_spread_ps": ps(divider[1]),
              "div2_reset_edges": reset_edges, "reset_margin_ps": ps(abs(margin)),
              "ser_ps": ps(serialiser[0]), "ser_spread_ps": ps(serialiser[1]),
              "ser_first_bit_edges": len(direct),
              "ser_first_bit_ps": ps(np.mean(direct)),
              "ser_slot_offset_ps": offsets,
              "drv_slot_offset_ps": slot_offsets(at_drive, origin),
              "serial_order": [list(pair) for pair in order],
              "drv_ps": ps(driver_delay[0]), "drv_spread_ps": ps(driver_delay[1]),
              "drv_rise_ps": ps(driver_edges[1]), "drv_fall_ps": ps(driver_edges[0]),
              "drv_swing_v": round(float(swing), 4),
              "driver_edge_phase_ps": ps(drive_phase),
              "ser_edge_phase_ps": ps(ser_phase),
              "eye_centre_phase_ps": ps(eye_phase),
              "drive_to_slicer_ps": ps(flight[0]), "drive_to_slicer_spread_ps": ps(flight[1]),
              "bits_sent": int(np.count_nonzero(~idle)),
              "first_data_bit_ps": ps(launched_at[~idle][0])}
    return result, waves


# ---- B2: forwarded clock path, from the TX bench clock through the clock lane and the route

def code_schedule(release, sweep=FULL_SWEEP):
    """(moment, delay code, duty code, moment from which the hold is settled) of each hold, the
    first from time 0 at code 0 and mid-code."""
    holds = [(0.0, 0, deck.DUTY_CODE, 0.0)]
    moment = release + FIRST_STEP * CLOCK_PERIOD
    for delay, duty, periods, settle in sweep.holds:
        if delay & holds[-1][1] != holds[-1][1]:
            raise ValueError(f"delay code {delay} clears a bit of code {holds[-1][1]}")
        holds.append((moment, delay, duty, moment + settle * CLOCK_PERIOD))
        moment += periods * CLOCK_PERIOD
    return holds, moment


def clock_transmitter(draw, vdd, delay, own_supply=False):
    """lane_tx's clock path from the bench clock, whose positive side rises at delay, through
    clk_rcv to the clock lane, with the data's last stage as ck8's other load. With its own supply
    the clock lane runs from vdd_clk, joined to vdd_tx through the zero-volt source Vclk that reads
    its current, as on the die, where the clock lane shares the data's supply."""
    parts = [deck.clock("tck", "tckp", "tckn", delay, vdd),
             deck.control("rsttx", "rstb_tx", 0, 1, deck.RESET_RELEASE_TX, vdd),
             deck.code("rp", ["rp0", "rp1", "rp2"], RP_CODE, vdd),
             deck.code("ser", ["s0", "s1"], 1, vdd),
             "Xrcv tckp tckn ck8 ck8b vdd_tx 0 clk_rcv " + deck.block_parameters(draw, "lane_tx", "rcv"),
             "Xdiv ck8 ck8b rstb_tx ck4 ck4b vdd_tx 0 div2",
             # The data's last serialiser stage loads ck8 as in lane_tx. Its inputs carry 1 and 0, the
             # pattern with the most edges, and its output sees the driver's input.
             "Xmux2 s0 s1 ck8 ck8b ser vdd_tx 0 ser_mux2",
             f"Cdrv ser 0 {DRIVER_INPUT:.3e}"]
    if own_supply:
        parts.append("Vclk vdd_clk vdd_tx 0")
    supply = "vdd_clk" if own_supply else "vdd_tx"
    parts.append(f"Xclock ck8 ck8b rp0 rp1 rp2 tx_cp tx_cn {supply} 0 tx_clock_lane")
    return "\n".join(parts)


def rx_clock_parts(run, draw, release, schedule, duty_schedule):
    vdd = run.vdd
    parts = [deck.preamble(run, "* blocks: forwarded clock path"), deck.supplies(),
             clock_transmitter(draw, vdd, CLOCK_START),
             # Only the clock pair carries a signal. Its one neighbour, B, is grounded, as the transmit
             # deck grounds the data pair's.
             "Xroute 0 0 0 0 0 0 tx_cp tx_cn 0 0 0 0 0 0 rx_cp rx_cn 0 interposer",
             deck.control("rstrx", "rstb_rx", 0, 1, release, vdd),
             deck.code("cal", ["cal"], 0, vdd),
             deck.code("ta", [f"ta{bit}" for bit in range(6)], TRIM_CODE, vdd),
             deck.code("tb", [f"tb{bit}" for bit in range(6)], TRIM_CODE, vdd),
             deck.register("c", [f"c{bit}" for bit in range(6)], schedule, vdd),
             deck.register("dc", [f"dc{bit}" for bit in range(5)], duty_schedule, vdd),
             "Vmid pad_mid 0 {vdd/2}", "Rmidp pad_mid rx_vp 10k", "Rmidn pad_mid rx_vn 10k",
             "Cpadp_rx rx_vp 0 150f", "Cpadn_rx rx_vn 0 150f",
             "Xrx rx_vp rx_vn rx_cp rx_cn rstb_rx cal ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5 "
             "c0 c1 c2 c3 c4 c5 dc0 dc1 dc2 dc3 dc4 q0 q1 q2 q3 ck4r vdd_rx vdd_rx 0 lane_rx "
             + deck.instance_parameters(draw, "lane_rx"), deck.rail_start("xrx", vdd)]
    parts += [f"Xflop{index} ck4r q{index} qn{index} vdd_bench 0 DFFHQNx1_ASAP7_75t_R" for index in range(4)]
    return "\n".join(parts)


def rx_clock_run(run, draw, release, name, sweep):
    holds, stop = code_schedule(release, sweep)
    parts = rx_clock_parts(run, draw, release, [(moment, delay) for moment, delay, _, _ in holds],
                           [(moment, duty) for moment, _, duty, _ in holds])
    stages = [f"v(xrx.xdly.{stage})" for stage in DELAY_STAGES]
    demux = [f"v(xrx.{unit}.{node})" for unit in ("xdma", "xdmb") for node in ("ckb_l", "ck_l")]
    vectors = (["v(ck8)", "v(rx_cp)", "v(rx_cn)", "v(xrx.ckr)", "v(xrx.ck)", "v(xrx.ckb)", "v(ck4r)",
                "v(rstb_rx)", "v(xrx.vreg)"] + stages + demux)
    data = transient_cpu(deck.simulate, run, name, parts, stop, vectors, bench=BENCH, progress=1e-9)
    return data, holds, stop


def rx_clock(run, draw, sweep=FULL_SWEEP):
    vdd = run.vdd
    key = (run.corner, run.wirescale)
    if key not in deck.RESET_RELEASE_RX:
        fail(f"no receiver reset release time for corner {run.corner} at wirescale {run.wirescale:g}")

    # Run at the table's release, and again with the release centred between ck's edges when the
    # crossing strays, as it can at a crossed corner, which keeps its locked corner's name
    release = deck.RESET_RELEASE_RX[key]
    for attempt in range(2):
        data, holds, stop = rx_clock_run(run, draw, release, "rx_clock_centred" if attempt else "rx_clock", sweep)
        first_step = holds[1][0]
        ck = edges_of(data, "v(xrx.ck)", vdd / 2)
        reset = edges_of(data, "v(rstb_rx)", vdd / 2)
        if reset.size != 1:
            fail(f"rx_clock: rstb_rx crosses mid-supply {reset.size} times")
        reset = reset[0]
        centred = centred_release(release, reset, ck[ck < first_step])
        if abs(centred - release) <= RELEASE_TOLERANCE:
            break
        print(f"{BENCH}: rx_clock: the reset crosses {(centred - release) * PS:+.1f} ps from the middle between "
              "ck's edges; running again with the release centred", flush=True)
        release = centred
    else:
        fail("rx_clock: the reset's crossing is still off the middle after centring")
    # clk_fwd and the delay line's chains swing to the clock rail, ck and ckb to vdd
    rail = float(np.median(data["v(xrx.vreg)"]))
    ck8 = edges_of(data, "v(ck8)", vdd / 2)
    pad = timing.crossings(data["time"], data["v(rx_cp)"] - data["v(rx_cn)"], 0.0)
    ckr = edges_of(data, "v(xrx.ckr)", rail / 2)
    ckb = edges_of(data, "v(xrx.ckb)", vdd / 2)
    ck4r = edges_of(data, "v(ck4r)", vdd / 2)

    # Check the divider's start at code 0
    edges, margin = divider_start("rx_clock", reset, ck, ck4r)
    if ck4r[0] > first_step:
        fail("rx_clock: the divider starts after the first code step")

    # Follow each edge stage by stage through the delay line, so that no hop is longer than a period
    stage_edges = [np.sort(np.concatenate([edges_of(data, f"v(xrx.xdly.{stage})", rail / 2, rising)
                                           for rising in (True, False)])) for stage in DELAY_STAGES] + [ck]
    arrival = timing.follow(ckr, stage_edges, CLOCK_PERIOD)
    ends = [moment for moment, _, _, _ in holds[1:]] + [stop]
    delays, offsets, settled_edges = {}, {}, []
    for index, ((_, delay, duty, settled), end) in enumerate(zip(holds, ends)):
        begin = reset if index == 0 else settled
        clean = (ckr >= begin) & np.isfinite(arrival) & (arrival <= end)
        if not np.any(clean):
            fail(f"rx_clock: no edge crosses the delay line under delay code {delay} and duty code {duty} alone")
        if duty == deck.DUTY_CODE:
            delays[delay] = timing.mean_spread(arrival[clean] - ckr[clean], f"delay at code {delay}")
            settled_edges.append(clean)
        if delay != sweep.duty_delay_code:
            continue

        # Pair each ck edge with the ckb edge after it, both launched before the duty code moves
        # again and arriving before the delay code does
        leaves = next((moment for moment, later, _, _ in holds[index + 1:] if later != delay), stop)
        partners = []
        for launch, moment in zip(ckr, arrival):
            if not (np.isfinite(moment) and begin <= launch <= end - CLOCK_PERIOD):
                continue
            later = ckb[(ckb > moment) & (ckb < moment + CLOCK_PERIOD)]
            if later.size and later[0] <= leaves:
                partners.append(later[0] - moment - UI)
        if not partners:
            fail(f"rx_clock: no ckb edge under duty code {duty} alone")
        offsets[duty] = (timing.mean_spread(partners, f"ckb at duty code {duty}"), len(partners))
        print(f"{BENCH}: rx_clock: duty code {duty} at delay code {delay}: ckb {offsets[duty][0][0] * PS:+.2f} ps "
              f"from half a period over {len(partners)} pairs", flush=True)
    delay_codes, duty_codes = list(sweep.delay_codes), list(sweep.duty_codes)
    if sorted(delays) != delay_codes or sorted(offsets) != duty_codes:
        fail("rx_clock: the sweep misses a delay or a duty code")
    if np.any(np.diff([delays[code][0] for code in delay_codes]) <= 0):
        fail(f"rx_clock: the delay does not rise with the code: {delays}")

    # Follow each bench clock edge to the RX pads and to ckr at duty code 16
    sources = source_crossings(CLOCK_START, stop)
    at_ck8 = timing.follow(sources, [ck8], CLOCK_PERIOD)
    at_pad = timing.follow(sources, [ck8, pad], CLOCK_PERIOD)
    at_ckr = timing.follow(sources, [ck8, pad, ckr], CLOCK_PERIOD)
    launched = ckr[np.any(settled_edges[1:], axis=0)]
    steady = np.isin(at_ckr, launched) & np.isfinite(at_pad) & np.isfinite(at_ck8)
    if np.count_nonzero(steady) < 4:
        fail("rx_clock: fewer than four bench clock edges reach ckr at duty code 16 after the first step")
    transmitter = timing.mean_spread(at_ck8[steady] - sources[steady], "rx_clock TX clk_rcv")
    lane = timing.mean_spread(at_pad[steady] - at_ck8[steady], "rx_clock clock lane")
    receiver = timing.mean_spread(at_ckr[steady] - at_pad[steady], "rx_clock clk_fwd")

    # Time the divider and the demux capture clocks
    divider = latency_summary("rx_clock div2", ck, ck4r, CLOCK_PERIOD)
    capture = {}
    for unit in ("xdma", "xdmb"):
        for node, rising in (("ckb_l", False), ("ck_l", True)):
            target = edges_of(data, f"v(xrx.{unit}.{node})", vdd / 2, rising)
            capture[(unit, node)] = latency_summary(f"rx_clock {unit}.{node}", ck4r, target, WORD_PERIOD / 2)
    return {"reset_release_ps": ps(release),
            "reset_crossing_ps": ps(reset),
            "ck4r_first_ps": ps(ck4r[0]),
            "code_steps_ps": [ps(moment) for moment, _, _, _ in holds[1:]],
            "tx_clock_rcv_ps": ps(transmitter[0]), "tx_clock_rcv_spread_ps": ps(transmitter[1]),
            "clock_lane_ps": ps(lane[0]), "clock_lane_spread_ps": ps(lane[1]),
            "pad_after_source_ps": ps(transmitter[0] + lane[0]),
            "clock_rcv_ps": ps(receiver[0]), "clock_rcv_spread_ps": ps(receiver[1]),
            "clock_edges": int(np.count_nonzero(steady)),
            "delay_codes": delay_codes,
            "delay_ps": [ps(delays[code][0]) for code in delay_codes],
            "delay_spread_ps": [ps(delays[code][1]) for code in delay_codes],
            "duty_delay_code": sweep.duty_delay_code,
            "duty_codes": duty_codes,
            "ckb_offset_ps": [ps(offsets[duty][0][0]) for duty in duty_codes],
            "ckb_offset_spread_ps": [ps(offsets[duty][0][1]) for duty in duty_codes],
            "ckb_offset_pairs": [offsets[duty][1] for duty in duty_codes],
            "div2_ps": ps(divider[0]), "div2_spread_ps": ps(divider[1]),
            "div2_reset_edges": edges,
            "reset_margin_ps": ps(abs(margin)),
            "reset_nearest_edge_ps": ps(margin),
            "demux_capture_ps": ps(capture[("xdma", "ckb_l")][0]),
            "demux_capture_spread_ps": ps(capture[("xdma", "ckb_l")][1]),
            "demux_capture_b_ps": ps(capture[("xdmb", "ckb_l")][0]),
            "demux_capture_pmos_ps": ps(capture[("xdma", "ck_l")][0]),
            "demux_capture_pmos_b_ps": ps(capture[("xdmb", "ck_l")][0])}


# ---- B3: slicer offsets, trim table, aperture and decision time

# The slicer decks' operating point ends in gmin stepping, because the matrix is singular at
# the first Newton step. Coarser gmin steps reach the same point in 100 iterations against 240.
SLICER_OPTIONS = ".option gminfactor=1000"


def slicer_clocks(vdd):
    """Bench sources for ck and ckb, both low at the operating point, ckb's rising edge first."""
    def pulse(name, rise, fall):
        points = [(0.0, 0.0), (rise, 0.0), (rise + CLOCK_EDGE, vdd)]
        if fall is not None:
            points += [(fall, vdd), (fall + CLOCK_EDGE, 0.0)]
        return f"V{name} {name}_source 0 PWL({' '.join(f'{deck.grid(moment)} {value:.4f}' for moment, value in points)})"
    return [pulse("ck", CK_RISE, None), pulse("ckb", CKB_RISE, CK_RISE)]


def slicer_pair(name, inputs, code_nodes, parameters=("", "")):
    """A slicer on ck and its partner on ckb, sharing inputs and trim lines, each with its SR latch
    and its own 200 ohm from the clock sources."""
    positive, negative = inputs
    trims = " ".join(code_nodes)
    return "\n".join([
        f"Rck_{name} ck_source {name}_ck 200", f"Rckb_{name} ckb_source {name}_ckb 200",
        f"Xs_{name} {positive} {negative} {name}_ck {trims} {name}_op {name}_on vdd_rx 0 slicer {parameters[0]}",
        f"Xp_{name} {positive} {negative} {name}_ckb {trims} {name}_pp {name}_pn vdd_rx 0 slicer {parameters[1]}",
        f"Xl_{name} {name}_on {name}_op {name}_q {name}_qb vdd_rx 0 sr_latch",
        f"Xm_{name} {name}_pn {name}_pp {name}_pq {name}_pqb vdd_rx 0 sr_latch"])


def driven_inputs(name, positive, negative):
    """A differential source through SLICER_SOURCE a side; positive and negative are the two
    sources' values or PWL bodies."""
    return "\n".join([f"V{name}p {name}_sp 0 {positive}", f"V{name}n {name}_sn 0 {negative}",
                      f"R{name}p {name}_sp {name}_ip {SLICER_SOURCE:g}",
                      f"R{name}n {name}_sn {name}_in {SLICER_SOURCE:g}"])


def step_source(common, moment):
    """PWL bodies of a rising step from -STEP_SIZE to +STEP_SIZE that crosses zero at moment."""
    points = [(0.0, -1), (moment - STEP_EDGE / 2, -1), (moment + STEP_EDGE / 2, 1)]

    def body(polarity):
        return "PWL(" + " ".join(f"{deck.grid(at)} {common + polarity * level * STEP_SIZE / 2:.5f}"
                                 for at, level in points) + ")"
    return body(1), body(-1)


def calibration_parts(run, draw, codes):
    vdd = run.vdd
    parts = ["Vmid pad_mid 0 {vdd/2}", "Rmidp pad_mid rx_vp 10k", "Rmidn pad_mid rx_vn 10k",
             "Cpadp rx_vp 0 150f", "Cpadn rx_vn 0 150f",
             deck.code("cal", ["cal"], 1, vdd),
             "Xafe rx_vp rx_vn ap an cal vdd_rx 0 rx_afe " + deck.block_parameters(draw, "lane_rx", "afe")]
    for unit in ("a", "b"):
        nodes = [f"t{unit}{bit}" for bit in range(6)]
        parts.append(deck.code(f"t{unit}", nodes, codes[unit], vdd))
    parts += ["Rck_a ck_source ck 200", "Rckb_b ckb_source ckb 200",
              "Xsa ap an ck ta0 ta1 ta2 ta3 ta4 ta5 sap san vdd_rx 0 slicer " + deck.block_parameters(draw, "lane_rx", "sa"),
              "Xsb ap an ckb tb0 tb1 tb2 tb3 tb4 tb5 sbp sbn vdd_rx 0 slicer " + deck.block_parameters(draw, "lane_rx", "sb"),
              "Xla san sap da dab vdd_rx 0 sr_latch",
              "Xlb sbn sbp db dbb vdd_rx 0 sr_latch"]
    return parts


def decision_of(data, name, q, outp, outn, vdd, moment=None):
    """The latched decision at the end of a transient. The slicer must have resolved by moment
    (the end of the transient when None), and its latch must agree."""
    index = -1 if moment is None else int(np.searchsorted(data["time"], moment))
    high, low = data[outp][index], data[outn][index]
    if not (min(high, low) < vdd / 2 < max(high, low)):
        fail(f"slicer: {name} has not resolved at {data['time'][index] * PS:.1f} ps")
    decision = int(data[q][-1] > vdd / 2)
    if decision != int(high > low):
        fail(f"slicer: {name}'s latch disagrees with its slicer")
    return decision


def trip_bracket(code):
    """Starting bracket of a trip point: the trim's slope over the corners, the trip at code 32
    within TRIP_OFFSET, widened to a power of two of the resolution."""
    slopes = np.array(TRIM_SLOPE) * (code - TRIM_CODE)
    low, high = min(slopes) - TRIP_OFFSET, max(slopes) + TRIP_OFFSET
    width = TRIP_RESOLUTION * 2 ** np.ceil(np.log2((high - low) / TRIP_RESOLUTION))
    return (low + high - width) / 2, (low + high + width) / 2


def trim_nodesets(values, nodes, slicers, code, vdd):
    """Operating point values with a trim code's bits moved to the rails that the code puts them
    at: the code lines and each slicer's inverted and buffered bit lines."""
    values = dict(values)
    for bit, node in enumerate(nodes):
        level = vdd if (code >> bit) & 1 else 0.0
        values[node] = level
        for instance in slicers:
            values[f"{instance}.tbar{bit}"] = vdd - level
            values[f"{instance}.tbuf{bit}"] = level
    return values


def held_nodes(text):
    """Nodes that a voltage source in the deck text holds against ground, in lower case."""
    held = set()
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0][:1] in "Vv" and fields[2] == "0":
            held.add(fields[1].lower())
    return held


def nodeset_lines(values, held, leave_out=()):
    """.nodeset lines for every node but those held by a source and the nodes and instances (a
    name ending in a full stop) in leave_out. A nodeset on a node that only a voltage source
    touches stops KLU, which has no diagonal element there to load."""
    if not values:
        raise ValueError("no node voltages to set")
    kept = {node: value for node, value in values.items()
            if node not in held and node not in leave_out
            and not any(node.startswith(name) for name in leave_out if name.endswith("."))}
    return "\n".join(f".nodeset v({node})={value:.10e}" for node, value in sorted(kept.items()))


def settled(name, positive, negative, q, qb, after, vdd):
    """A source that holds the smaller of a slicer's output split and its SR latch's output split
    while both go the same way, and a negative value while they disagree, from the moment given
    on. It loads nothing."""
    return (f"B{name} {name} 0 V=u(time-{after:.4e})*max(min(v({positive})-v({negative}),v({q})-v({qb})),"
            f"min(v({negative})-v({positive}),v({qb})-v({q})))")


class SlicerDecks:
    """The slicer block's decks, one receiver each.

    A receiver in a deck of its own steps and iterates for itself alone, where a shared deck
    stepped at the smallest step any receiver needed and iterated until all had converged. Each
    deck starts from nodesets taken from one operating point of its kind with the trim bits
    moved to the trial's code, which Newton then meets in a few iterations instead of ending in
    gmin stepping. A transient ends once the slicer on ck and its SR latch have decided."""

    def __init__(self, run):
        self.run, self.vdd = run, run.vdd
        self.count, self.points = 0, 0

    def text(self, title, body, values=None, leave_out=(), done=None):
        parts = [deck.preamble(self.run, f"* blocks: {title}"), SLICER_OPTIONS, deck.supplies(),
                 *slicer_clocks(self.vdd), body]
        if done:
            parts.append(done)
        if values:
            parts.append(nodeset_lines(values, held_nodes("\n".join(parts)), leave_out))
        return "\n".join(parts)

    def operating_point(self, name, body):
        self.points += 1
        control = f".control\nop\nprint all > {name}.txt\n.endc\n.end\n"
        return transient_cpu(deck.operating_point, self.run, name, self.text(name, body) + "\n" + control,
                             bench=BENCH)

    def transient(self, name, body, values, done_after, outputs, vectors, leave_out=()):
        self.count += 1
        vdd = self.vdd
        text = self.text(name, body, values, leave_out, settled("done", *outputs, done_after, vdd))
        return transient_cpu(deck.simulate, self.run, name, text, SLICER_STOP, vectors, step=SLICER_STEP,
                             bench=BENCH, from_dc=True, quiet=True, halt=f"v(done) > {HALT_SPLIT * vdd:.4f}")


def pair_levels(common, level):
    """A nominal pair's two inputs (V), level apart around common."""
    return common + level / 2, common - level / 2


def between_searches(results):
    """Trip searches for the codes between TRIM_ENDS, each started on its own bracket's grid at
    the trip that the ends' trips interpolate to, so that it ends in the same grid cell as a
    search over the whole bracket in fewer steps."""
    ends = {code: sum(results[f"t{code}"]) / 2 for code in TRIM_ENDS}
    searches = {}
    for code in TRIM_TABLE:
        if code in TRIM_ENDS:
            continue
        low, high = trip_bracket(code)
        guess = np.interp(code, list(ends), list(ends.values()))
        searches[f"t{code}"] = inside_bracket(trim.moving_bisection_steps(
            trim.on_grid(guess, low, TRIP_RESOLUTION), BETWEEN_HALF_WIDTH, TRIP_RESOLUTION, high - low), low, high)
    return searches


def inside_bracket(search, low, high):
    """Pass a search on, and raise ValueError, as a bisection over (low, high) would, when its
    final bracket is not strictly inside."""
    found = yield from search
    tolerance = 1e-6 * (high - low)
    if found[0] < low + tolerance or found[1] > high - tolerance:
        side = "below" if found[0] < low + tolerance else "above"
        raise ValueError(f"the flip point lies {side} the bracket {low:g} to {high:g}")
    return found


def slicer(run, draw):
    vdd = run.vdd
    decks = SlicerDecks(run)
    pair_code = [f"pair_t{bit}" for bit in range(6)]
    centre = CK_RISE + CLOCK_EDGE / 2

    # Solve the calibration receiver once and read its rx_afe output common mode
    calibration = decks.operating_point("slicer_op_cal", "\n".join(
        calibration_parts(run, draw, {"a": TRIM_CODE, "b": TRIM_CODE})))
    common = (calibration["ap"] + calibration["an"]) / 2

    def pair_body(code, positive, negative, extra=()):
        return "\n".join([deck.code("t", pair_code, code, vdd), driven_inputs("pair", positive, negative),
                          slicer_pair("pair", ("pair_ip", "pair_in"), pair_code), *extra])

    # Solve a nominal pair once at the common mode
    levels = pair_levels(common, 0.0)
    nominal = decks.operating_point("slicer_op_pair", pair_body(TRIM_CODE, *(f"{value:.6f}" for value in levels)))

    # Run a nominal pair from the nodesets of its code and its inputs' values at time 0
    def pair_run(name, code, level=0.0, step_at=None, extra=(), vectors=(), leave_out=()):
        values = trim_nodesets(nominal, pair_code, ["xs_pair", "xp_pair"], code, vdd)
        if step_at is None:
            inputs, after = [f"{value:.6f}" for value in pair_levels(common, level)], centre
            values["pair_ip"], values["pair_in"] = pair_levels(common, level)
        else:
            inputs, after = step_source(common, step_at), max(centre, step_at + STEP_EDGE)
            values["pair_ip"], values["pair_in"] = pair_levels(common, -STEP_SIZE)
        return decks.transient(name, pair_body(code, *inputs, extra), values, after,
                               ("pair_op", "pair_on", "pair_q", "pair_qb"),
                               ["v(pair_q)", "v(pair_op)", "v(pair_on)", *vectors], leave_out)

    searches = {"a": trim.successive_approximation_steps(), "b": trim.successive_approximation_steps()}
    for code in TRIM_ENDS:
        searches[f"t{code}"] = trim.bisection_steps(*trip_bracket(code), TRIP_RESOLUTION)
    searches["aperture"] = trim.bisection_steps(centre + APERTURE_SPAN[0], centre + APERTURE_SPAN[1],
                                                APERTURE_RESOLUTION)
    rounds = {"count": 0}
    shifts, decision_times = [], {}

    def evaluate(trials):
        rounds["count"] += 1
        step = rounds["count"]
        started, before = child_seconds(), decks.count
        answers = {}

        # Run the calibration pair on the lane's draw. Slicer B precharges again when ckb falls,
        # so it is read just before.
        if "a" in trials:
            codes = {"a": trials["a"], "b": trials["b"]}
            values = calibration
            for unit in ("a", "b"):
                values = trim_nodesets(values, [f"t{unit}{bit}" for bit in range(6)], [f"xs{unit}"], codes[unit], vdd)
            data = decks.transient(f"slicer_{step:02d}_cal", "\n".join(calibration_parts(run, draw, codes)), values,
                                   centre, ("sap", "san", "da", "dab"),
                                   ["v(da)", "v(sap)", "v(san)", "v(db)", "v(sbp)", "v(sbn)"])
            answers["a"] = decision_of(data, "slicer A", "v(da)", "v(sap)", "v(san)", vdd)
            answers["b"] = decision_of(data, "slicer B", "v(db)", "v(sbp)", "v(sbn)", vdd, CK_RISE)

        # Run the nominal pairs of the trim table
        for code in TRIM_TABLE:
            name = f"t{code}"
            if name in trials:
                data = pair_run(f"slicer_{step:02d}_{name}", code, trials[name])
                answers[name] = decision_of(data, name, "v(pair_q)", "v(pair_op)", "v(pair_on)", vdd)

        # Run the aperture pair. A step after the sampling instant leaves the slicer on the step's
        # old level, and the run goes on until the step has crossed zero.
        if "aperture" in trials:
            trial = trials["aperture"]
            data = pair_run(f"slicer_{step:02d}_aperture", TRIM_CODE, step_at=trial,
                            vectors=["v(pair_ip)", "v(pair_in)", "v(pair_ck)"])
            answers["aperture"] = decision_of(data, "aperture", "v(pair_q)", "v(pair_op)", "v(pair_on)", vdd) == 0
            crossing = timing.crossings(data["time"], data["v(pair_ip)"] - data["v(pair_in)"], 0.0)
            crossing = crossing[np.abs(crossing - trial) < STEP_EDGE]
            if crossing.size != 1:
                fail(f"slicer: the input step does not cross zero once near {trial * PS:.1f} ps")
            shifts.append(crossing[0] - trial)
            if step == 1:
                clock_crossing = timing.crossings(data["time"], data["v(pair_ck)"], vdd / 2)
                if clock_crossing.size != 1:
                    fail("slicer: the sampling clock crosses mid-supply more than once")
                rounds["clock"] = clock_crossing[0]

        # Time the decisions from the clock crossing on steady inputs. Their latches are held in
        # the other state by .ic for the operating point: with a nodeset, ss settled on the latch's
        # midpoint.
        if step == 1:
            for name, sign in (("dpos", 1), ("dneg", -1)):
                rising = sign > 0
                preset = f".ic v(pair_q)={0 if rising else vdd} v(pair_qb)={vdd if rising else 0}"
                data = pair_run(f"slicer_{step:02d}_{name}", TRIM_CODE, sign * STEP_SIZE, extra=[preset],
                                vectors=["v(pair_ck)"], leave_out=("pair_q", "pair_qb", "xl_pair."))
                if abs(data["v(pair_q)"][0] - (0 if rising else vdd)) > 0.05 * vdd:
                    fail(f"slicer: the latch of {name} does not start from its preset state")
                clock = timing.crossings(data["time"], data["v(pair_ck)"], vdd / 2)
                output = timing.crossings(data["time"], data["v(pair_q)"], vdd / 2, rising)
                if clock.size != 1 or output.size != 1:
                    fail(f"slicer: {name} gives {clock.size} clock edges and {output.size} output edges")
                decision_times[name] = output[0] - clock[0]
        print(f"{BENCH}: slicer round {step}, {decks.count - before} transients, "
              f"{child_seconds() - started:.1f} CPU-s", flush=True)
        return answers

    try:
        results, steps = trim.lockstep(searches, evaluate)
        results.update(trim.lockstep(between_searches(results), evaluate)[0])
    except ValueError as error:
        fail(f"slicer: {error}")

    # Build the trim table at the slicer input
    trips = {code: sum(results[f"t{code}"]) / 2 for code in TRIM_TABLE}
    table = [round((trips[code] - trips[TRIM_CODE]) * 1e3, 3) for code in TRIM_TABLE]
    if np.any(np.diff(table) <= 0):
        fail(f"slicer: the trim table does not rise with the code: {table}")

    # Place the aperture on the input's own zero crossing
    aperture = sum(results["aperture"]) / 2 + float(np.mean(shifts)) - rounds["clock"]
    sar = {unit: [[trial, int(decision)] for step in steps for name, (trial, decision) in step.items()
                  if name == unit] for unit in ("a", "b")}
    return {"output_common_mode_v": round(common, 4),
            "sar_code_a": results["a"], "sar_code_b": results["b"],
            "sar_steps_a": sar["a"], "sar_steps_b": sar["b"],
            "sar_at_rail": any(results[unit] in (0, 63) for unit in ("a", "b")),
            "trim_codes": TRIM_TABLE,
            "trim_mv": table,
            "trip_code32_mv": round(trips[TRIM_CODE] * 1e3, 3),
            "slicer_aperture_ps": ps(aperture),
            "input_step_delay_ps": ps(np.mean(shifts)),
            "slicer_decision_ps": ps((decision_times["dpos"] + decision_times["dneg"]) / 2),
            "slicer_decision_rise_ps": ps(decision_times["dpos"]),
            "slicer_decision_fall_ps": ps(decision_times["dneg"]),
            "rounds": rounds["count"],
            "transients": decks.count,
            "operating_points": decks.points}


# ---- B4: demux capture instant

DEMUX_UNITS = 16
DEMUX_SPACING = 3e-12
DEMUX_CLOCK = 200e-12
DEMUX_EDGE = 20e-12
DEMUX_EARLIEST = -8e-12
DEMUX_STOP = 420e-12


def demux_unit(run, unit):
    """One unit of the demux sweep: whether its capture took the new level, when its data rose
    against the mid-supply fall of its own ckb_l, and that fall against ckp's rise.

    The unit's data comes from an sr_latch whose output rises at DEMUX_EARLIEST plus the unit's
    index times DEMUX_SPACING after ckp starts to rise, and q0 shows after ckp's fall whether
    the rising-edge capture took it. ckp and ckn reach the unit through DEMUX_UNITS times the
    clock source's 100 ohm, which gives its clock pins the waveform that they had when the
    units shared one source."""
    vdd = run.vdd
    moment = DEMUX_CLOCK + DEMUX_EARLIEST + unit * DEMUX_SPACING
    resistance = 100 * DEMUX_UNITS
    parts = [f"* blocks: demux capture, unit {unit}\n.include {run.header}\n.include {run.netlist}",
             ".option method=gear klu", "Vdd vdd 0 {vdd}",
             f"Vckp ckp_source 0 PWL(0 0 {deck.grid(DEMUX_CLOCK)} 0 {deck.grid(DEMUX_CLOCK + DEMUX_EDGE)} {vdd} "
             f"{deck.grid(DEMUX_CLOCK + CLOCK_PERIOD)} {vdd} {deck.grid(DEMUX_CLOCK + CLOCK_PERIOD + DEMUX_EDGE)} 0)",
             f"Vckn ckn_source 0 PWL(0 {vdd} {deck.grid(DEMUX_CLOCK)} {vdd} {deck.grid(DEMUX_CLOCK + DEMUX_EDGE)} 0 "
             f"{deck.grid(DEMUX_CLOCK + CLOCK_PERIOD)} 0 {deck.grid(DEMUX_CLOCK + CLOCK_PERIOD + DEMUX_EDGE)} {vdd})",
             f"Rckp ckp_source ckp {resistance}", f"Rckn ckn_source ckn {resistance}",
             f"Vr{unit} r{unit}_source 0 PWL(0 0 40p 0 55p {vdd})",
             f"Vs{unit} s{unit}_source 0 PWL(0 {vdd} {deck.grid(moment - 20e-12)} {vdd} {deck.grid(moment - 5e-12)} 0)",
             f"Rr{unit} r{unit}_source r{unit} 200", f"Rs{unit} s{unit}_source s{unit} 200",
             f"Xlatch{unit} s{unit} r{unit} d{unit} db{unit} vdd 0 sr_latch",
             f"Xdm{unit} d{unit} ckp ckn q0_{unit} q1_{unit} vdd 0 demux2",
             f"Cq0_{unit} q0_{unit} 0 {{0.6f*cscale}}", f"Cq1_{unit} q1_{unit} 0 {{0.6f*cscale}}"]
    vectors = ["v(ckp)", f"v(xdm{unit}.ckb_l)", f"v(d{unit})", f"v(q0_{unit})"]
    data = transient_cpu(deck.simulate, run, f"demux_u{unit:02d}", "\n".join(parts), DEMUX_STOP, vectors,
                         step=SLICER_STEP, bench=BENCH, quiet=True)
    t = data["time"]
    node = timing.crossings(t, data[f"v(xdm{unit}.ckb_l)"], vdd / 2, rising=False)
    node = node[(node > DEMUX_CLOCK) & (node < DEMUX_CLOCK + CLOCK_PERIOD / 2)]
    if node.size != 1:
        fail(f"demux: unit {unit}'s ckb_l falls {node.size} times after ckp rises")
    rise = timing.crossings(t, data[f"v(d{unit})"], vdd / 2)
    if rise.size != 1:
        fail(f"demux: unit {unit}'s data rises {rise.size} times")
    clock = timing.crossings(t, data["v(ckp)"], vdd / 2)
    print(f"{BENCH}: demux unit {unit}, data {(rise[0] - node[0]) * PS:+.1f} ps from ckb_l, "
          f"{'taken' if data[f'v(q0_{unit})'][-1] > vdd / 2 else 'not taken'}", flush=True)
    return data[f"v(q0_{unit})"][-1] > vdd / 2, rise[0] - node[0], node[0] - clock[0]


def change_over(count, holds):
    """The last index of range(count) for which holds(index) is true and the first after it for
    which it is false, by bisection. The first index must hold and the last must not; ValueError
    is raised otherwise. holds is called once for each index tried."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise ValueError(f"a change-over needs at least two indices, got {count!r}")
    first, last = 0, count - 1
    if not holds(first) or holds(last):
        raise ValueError(f"no change-over inside indices 0 to {last}")
    while last - first > 1:
        middle = (first + last) // 2
        if holds(middle):
            first = middle
        else:
            last = middle
    return first, last


def demux_capture(run):
    """Where demux2 takes its data, against the mid-supply fall of its own capture clock ckb_l.

    The first unit of the sweep must take the new level and the last must not. The capture
    instant then lies between the last unit that took it and the first that did not, found by
    bisection over the units between. The lane's own ckb_l timing comes from the rx_clock deck,
    so the model adds the two."""
    units = {}

    def taken(index):
        units[index] = demux_unit(run, index)
        return units[index][0]

    try:
        first, last = change_over(DEMUX_UNITS, taken)
    except ValueError as error:
        fail(f"demux: {error}; the capture lies outside the sweep")
    return {"capture_after_node_ps": ps((units[first][1] + units[last][1]) / 2),
            "capture_resolution_ps": ps(units[last][1] - units[first][1]),
            "node_after_ckp_ps": ps(units[first][2]),
            "units_run": len(units)}


# ---- Runs

def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# CPU time of each run of the task in hand, by run name
RUN_SECONDS = {}


def transient_cpu(function, run, name, *arguments, **options):
    """Call deck.simulate or deck.operating_point and book the CPU time of its ngspice run."""
    before = child_seconds()
    result = function(run, name, *arguments, **options)
    RUN_SECONDS[name] = round(child_seconds() - before, 2)
    return result


def timed(function, *arguments):
    RUN_SECONDS.clear()
    before = child_seconds()
    result = function(*arguments)
    return result, round(child_seconds() - before, 1), dict(RUN_SECONDS)


def report(name, seconds, runs):
    listed = ", ".join(f"{label} {cpu:.1f}" for label, cpu in runs.items()) if len(runs) <= 3 else f"{len(runs)} runs"
    print(f"{BENCH}: {name} took {seconds:.1f} CPU-s ({listed})", flush=True)


def transmitter_task(run, draw):
    clock, clock_seconds, clock_runs = timed(tx_clock, run, draw)
    print(f"{BENCH}: tx_clock done, ck4 at {clock['ck4_phase_ps']:.1f} ps, reset margin "
          f"{clock['reset_margin_ps']:.1f} ps", flush=True)
    report("tx_clock", clock_seconds, clock_runs)
    (data, waves), data_seconds, data_runs = timed(transmit, run, draw, clock["ck4_phase_ps"] / PS)
    print(f"{BENCH}: transmit done, {data['bits_sent']} bits", flush=True)
    report("transmit", data_seconds, data_runs)
    return {"tx_clock": (clock, clock_seconds, clock_runs), "transmit": (data, data_seconds, data_runs)}, waves


def receiver_task(run, draw, sweep=FULL_SWEEP):
    result, seconds, runs = timed(rx_clock, run, draw, sweep)
    print(f"{BENCH}: rx_clock done, reset margin {result['reset_margin_ps']:.1f} ps", flush=True)
    report("rx_clock", seconds, runs)
    return {"rx_clock": (result, seconds, runs)}, None


def demux_task(run, draw):
    result, seconds, runs = timed(demux_capture, run)
    print(f"{BENCH}: demux done, capture {result['capture_after_node_ps']:+.1f} ps from ckb_l", flush=True)
    report("demux", seconds, runs)
    return {"demux": (result, seconds, runs)}, None


def slicer_task(run, draw):
    result, seconds, runs = timed(slicer, run, draw)
    print(f"{BENCH}: slicer done, codes {result['sar_code_a']} and {result['sar_code_b']}", flush=True)
    report("slicer", seconds, runs)
    return {"slicer": (result, seconds, runs)}, None


def run(setting, draw, jobs=None, sweep=FULL_SWEEP):
    """Run the block decks at one corner, write blocks.json and blocks.npz and return the results.
    BLOCKS_JOBS in the environment sets the decks run at once when the caller is signoff. sweep
    sets the codes that the forwarded clock deck reads."""
    jobs = jobs or int(os.environ.get("BLOCKS_JOBS", 3))

    # Stop before any deck runs when the forwarded clock deck has no reset release for the corner
    if (setting.corner, setting.wirescale) not in deck.RESET_RELEASE_RX:
        fail(f"no receiver reset release time for corner {setting.corner} at wirescale {setting.wirescale:g}")
    deck.kit_cells(setting)
    results = {"corner": setting.corner, "vdd": setting.vdd}
    seconds, runs, waves = {}, {}, None
    with ProcessPoolExecutor(max_workers=max(1, int(jobs))) as pool:
        futures = [pool.submit(task, setting, draw)
                   for task in (transmitter_task, partial(receiver_task, sweep=sweep), slicer_task, demux_task)]
        wait(futures, return_when=FIRST_EXCEPTION)
        for future in futures:
            if future.done() and future.exception() is not None:
                for other in futures:
                    other.cancel()
                error = future.exception()
                if isinstance(error, SystemExit):
                    raise error
                raise RuntimeError(f"{BENCH}: a deck failed") from error
        for future in futures:
            blocks, block_waves = future.result()
            for name, (result, cpu, run_cpu) in blocks.items():
                results[name] = result
                seconds[name] = cpu
                runs.update(run_cpu)
            if block_waves is not None:
                waves = block_waves
    results["cpu_seconds"] = {name: seconds[name] for name in ("tx_clock", "transmit", "rx_clock", "slicer", "demux")}
    results["cpu_seconds_total"] = round(sum(seconds.values()), 1)
    results["run_cpu_seconds"] = runs
    folder = Path(setting.folder)
    (folder / "blocks.json").write_text(json.dumps(results, indent=1) + "\n")
    np.savez(folder / "blocks.npz", **waves, ui=UI, corner=setting.corner)
    return results


def flatten(results, prefix=""):
    for key, value in results.items():
        if isinstance(value, dict):
            yield from flatten(value, f"{prefix}{key}.")
        else:
            yield f"{prefix}{key}", value


def clk_dly_check(results, log):
    """Worst difference between the delay table interpolated from the block deck's codes and
    the 64 codes of the clk_dly deck, with and without the load offset of the lane."""
    block = np.array([float(value) for value in re.findall(r"^code \d+: delay ([-\d.]+) ps to outp", log, re.M)])
    if block.size != 64:
        fail(f"the clk_dly log holds {block.size} codes, not 64")
    codes = np.array(results["rx_clock"]["delay_codes"])
    table = np.array(results["rx_clock"]["delay_ps"])
    every = np.arange(64)
    shape = np.interp(every, codes, block[codes]) - block
    offset = float(np.mean(table - block[codes]))
    lane = np.interp(every, codes, table) - offset - block
    return {"interpolation_worst_ps": round(float(np.max(np.abs(shape))), 3),
            "load_offset_ps": round(offset, 3),
            "table_worst_ps": round(float(np.max(np.abs(lane))), 3)}


def main():
    parser = argparse.ArgumentParser(description="Block decks behind the lane's real-number model, at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wirescale", type=float)
    parser.add_argument("--folder")
    parser.add_argument("--jobs", type=int, default=3, help="decks run at once")
    parser.add_argument("--draw", type=int, default=deck.DRAW_SEED,
                        help=f"mismatch draw's seed (default the lane's own, {deck.DRAW_SEED})")
    parser.add_argument("--clk-dly-log", help="compare the delay table of a finished run in --folder with this "
                                              "clk_dly deck log, without simulating")
    args = parser.parse_args()
    folder = args.folder or ROOT / "build" / "dev" / "blocks" / args.corner
    if args.clk_dly_log:
        results = json.loads((Path(folder) / "blocks.json").read_text())
        for name, value in clk_dly_check(results, Path(args.clk_dly_log).read_text()).items():
            print(f"{name} = {value}")
        return
    started = time.time()
    setting = deck.setting(args.corner, folder, wirescale=args.wirescale)
    draw = deck.mismatch_draw(args.draw)
    print(f"{BENCH}: corner {setting.corner}, vdd {setting.vdd} V, mismatch draw {args.draw}, "
          f"{args.jobs} decks at once", flush=True)
    results = run(setting, draw, jobs=args.jobs)
    print(f"{BENCH}: done in {time.time() - started:.0f} s wall", flush=True)
    for name, value in flatten(results):
        print(f"{name} = {json.dumps(value)}")


if __name__ == "__main__":
    main()

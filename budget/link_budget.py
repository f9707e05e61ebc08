#!/usr/bin/env python3
"""Link budget of the lane"""

import argparse
import fnmatch
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
UI_PS = 62.5
WORD_CLOCK_NS = 1.0

# Limits of the specification
EYE_SPEC_MV = 60.0
OFFSET_SPEC_MV = 8.0
ENERGY_SPEC_FJ = 600.0
ENERGY_STRETCH_FJ = 350.0
TRAINING_SPEC_WORD_CLOCKS = 2000

# Allowances (lane plan, Budgets)
SWING_MIN_MV = {"tt": 200.0, "ss": 150.0}
ISI_MAX_FRAC = 0.25
DROOP_MAX_FRAC = 0.25
XTALK_MAX_FRAC = 0.05
EYE_SPARE_MV = 20.0
TRAINING_RUN_UI = 7
PAYLOAD_RUN_UI = 23
TIMING_PS = {"duty": 2.5, "quantisation": 1.75, "phase": 6.0, "aperture": 4.0, "drift": 4.0}
ENERGY_SHARE_FJ = {"tx_clock": 90.0, "serialiser": 60.0, "driver": 110.0, "rx_clock": 110.0,
                   "rx_afe": 30.0, "slicers": 50.0, "demux": 30.0}
TRAINING_SHARE = {"wake": 128, "calibration": 240, "search": 960, "duty": None, "align": 32, "check": 64}  # plan
TRAINING_TARGET_WORD_CLOCKS = 1200
UNACCOUNTED_MAX_FRAC = 0.05
CPU_SHARE_MIN = {"lane": 76.0, "model": 12.0, "slicer": 16.0, "idle": 24.0, "logic": 3.0, "decks": 27.0,
                 "clock_duty": 3.0, "noise": 3.0, "flow": 12.0, "flow_tx": 6.0, "faults": 30.0,
                 "delay_walk": 0.0}  # the delay_walk benches came after the plan, which gives them no share

# The four lane runs before the clock lane (CI's whole signoff run of 2026-12-21 on commit ecf1215), and what the
# clock lane may add to them
LANE_BEFORE_CLOCK_S = [516, 502, 544, 466]
CLOCK_LANE_SHARE_MIN = 10.0
CPU_MAX_MIN = 200.0

# Runs behind the figures below, all on transistors (schematic) unless named model:
#   whole run    CI's whole signoff run of 2026-12-22 on commit 576eded
#   delay run    the whole signoff run and the clk_dly deck at tt (python3 benches/corner.py benches/clk_dly.sp
#                --corner tt) of 2026-12-23 on the working tree of the 28-stage delay line
#   half-rate run the clk_dly deck (python3 benches/corner.py benches/clk_dly.sp --corner C [--wirescale 2]) and
#                the delay_walk benches, 2026-12-23 on the working tree of the half-rate delay line
#   deck run     python3 benches/corner.py benches/DECK.sp --corner C, 2026-12-21 on commit 40261e9
#                (clk_dly and tx_driver on d19d422, which adds only the tx_driver deck's solver option)
#   drift run    make drift (sweeps/drift.py, tt process, block runs at the lane's draw), 2026-12-22
#                from the working tree of commit b0845ec, forwarded clock
#   prbs31 run   make prbs31 (model, tt, ss and ff, re-centring every 5,000 word clocks), 2026-12-21 on f17c423
#   margins run  make margins (slicer bench, 100 seeds at ss), 2026-12-21 on commit ecf1215

# Data path
FAR_SWING_MV = {"tt": 298.5, "ss": 230.1}                    # tx_driver deck run, tt and ss, Rp code 4
FAR_EYE_MV = {"tt": 262.3, "ss": 196.5}                      # tx_driver deck run, tt and ss, PRBS7
AFE_GAIN = {"tt": 1.147, "ss": 1.059}                        # rx_afe deck run on ecf1215, tt and ss, one UI after a step
AFE_TAU_UI = {"ss": 81.99}                                   # rx_afe deck run on ecf1215, ss, coupling
AFE_DROOP_7UI_FRAC = {"ss": 0.0641}                          # rx_afe deck run on ecf1215, ss, 7-UI run
LANE_EYE_MV = {"ss": 201.96, "ss x2": 199.81}                # lane bench, ss (delay run) and ss x2 (whole run)

# Worst residual offset at the pads after the logic's search
OFFSET_MV = {
    "tt": 3.50, "ss": 3.50, "ff": 4.00, "ss x2": 3.00,  # slicer bench, 20 seeds, each corner, whole run
    "ss, 100 seeds": 4.5,                                # slicer bench, margins run
}

# Sampling instant
CKB_OFFSET_PS = {"tt": -0.114, "ss": -0.055, "ff": 0.013}    # clock_duty bench, lane's draw after the trim, whole run
DELAY_STEP_PS = {"tt": 3.059, "ss": 3.221, "ff": 2.838,        # clk_dly deck, tt, ss and ff, half-rate run
                 "ss x2": 2.868}                              # clk_dly deck, ss x2, half-rate run
PHASE_ERROR_PS = [-0.46, -0.16, 2.56, 2.51, -0.80, -0.73, 2.23, 3.22]  # lane bench, A and B: tt, ss, ff (delay run), ss x2 (whole run)
RX_CLOCK_DRIFT_PS = 27.47                                    # drift run, clk_fwd and clk_dly at code 32, 0.665 to 0.735 V
TX_DATA_DRIFT_PS = 0.55                                      # drift run, eye against the clock lane, 0.665 to 0.735 V
SUPPLY_SLEW_US = 100.0                                       # 70 mV (glarcwire datasheet, Timing budget)
TEMPERATURE_DRIFT_PS = 17.49                                 # drift run, eye against the forwarded clock, 0 to 100 C
TEMPERATURE_SLEW_US = 10_000.0                               # 100 C (glarcwire datasheet, Timing budget)
RECENTRE_WORD_CLOCKS = 5_000                                 # interval set in the Timing budget
BURST_WORD_CLOCKS = 256 + 176                                # a block's end, then END to payload again, ff (prbs31 run)
DELAY_RANGE_FF_PS = 150.56                                   # clk_dly deck, ff, half-rate run

# Clock-to-data delay D at each corner: the RX clock path's latency from the TX ck8 to the sampling
# instant at the trained codes, less the data path's to the slicer input and half a UI; the edges that
# the sampler compares lie a whole number of UI apart (model bench's clock_to_data_edges_ui, half-rate run,
# model; ss x2 has no figure there)
CLOCK_TO_DATA_PS = {"tt": 312.5, "ss": 375.0, "ff": 250.0}

# The lane's eye width at each corner, against which the sampling instant is budgeted
# (lane bench, whole run)
CORNER_WIDTH_UI = {"tt": 0.906, "ss": 0.866, "ff": 0.921, "ss x2": 0.855}

# Supply noise that the lane tolerates on each die's supplies, uncorrelated between the dies
# (glarcwire architecture, Supply noise, the clock path's delay and training time)
SUPPLY_NOISE_MVPP = 10.0
SUPPLY_BAND_HZ = (1e6, 2e9)

# Delay sensitivity to a block's own supply (ps/mV, signed, positive when the delay grows with the
# supply; supply bench, python3 benches/supply.py --corner C on commit a0d01bd, 2026-12-22, schematic).
# The RX clock path is clk_fwd and clk_dly at the trained code, the data path's RX part rx_afe, and the
# TX path the larger of the data's and the clock lane's (clk_rcv, ser_mux2 and tx_drv), which leave
# D apart. These figures and the trained codes beside them are the 16-stage delay line's on vdd: the
# supply bench has not been run on the clock rail.
CLOCK_PATH_PS_PER_MV = {"tt": {0: -0.2049, 32: -0.3839, 63: -0.5179},
                        "ss": {0: -0.3079, 32: -0.5069, 63: -0.6139},
                        "ff": {0: -0.1345, 32: -0.2755, 63: -0.3945}}
RX_DATA_PS_PER_MV = {"tt": -0.0078, "ss": -0.0077, "ff": -0.0043}
TX_PATH_PS_PER_MV = {"tt": -0.0667, "ss": -0.0947, "ff": -0.0431}
TRAINED_DELAY_CODE = {"tt": 28, "ss": 29, "ff": 19}

# Jitter of the TX bench clock, the PLL stand-in (assumed): white random jitter and one tone
PLL_RANDOM_PS = 0.3
PLL_TONE_PS = 5.0                                            # amplitude
PLL_TONE_HZ = 100e6

# The lane's own random jitter at the sampler against the data, from ngspice noise analyses
# (noise bench at each corner, half-rate run, schematic, clk_fwd as the receiver, clk_dly at code 32), and
# the error rate at which random jitter is taken as a peak
SAMPLING_JITTER_PS = {"tt": 0.6670, "ss": 0.9782, "ff": 0.5550}
TARGET_RATE = 1e-12

# Energy at tt, fJ/b
TX_DRIVER_FJ = 51.9          # tx_driver deck run
TX_CLOCK_FJ = 7.0            # serialiser deck run, clk_rcv and div2
SERIALISER_FJ = 1.4          # serialiser deck run, three ser_mux2
CLK_DLY_FJ = 39.2            # clk_dly deck, tt, code 32, half-rate run (627.9 uW)
RX_AFE_FJ = 3.6              # rx_afe deck run
SLICER_FJ = 6.2              # slicer_dev deck run, one decision
SR_LATCH_FJ = 0.8            # rx_demux deck run, both sr_latch
DEMUX_FJ = 1.9               # rx_demux deck run, both demux2
LANE_ENERGY_FJ = 220.1       # lane bench, tt, delay run, with the whole clock lane

# Training from cold and the word clocks of each phase, sideband round trips included in the phase that
# waits for them (model bench, half-rate run, model)
TRAINING_WORD_CLOCKS = {"tt": 968, "ss": 976, "ff": 1024}
TRAINING_PHASE_WORD_CLOCKS = {
    "tt": {"wake": 52, "calibration": 50, "search": 306, "duty": 459, "align": 16, "check": 85},
    "ss": {"wake": 52, "calibration": 50, "search": 314, "duty": 459, "align": 16, "check": 85},
    "ff": {"wake": 52, "calibration": 50, "search": 356, "duty": 465, "align": 16, "check": 85},
}

# CPU seconds of each run, CI's whole signoff run of 2026-12-22 on commit 576eded, which ran beside make prbs31
# and make jitter at a load of about 12 on eight cores (decks: make crossed of 2026-12-21 on commit 8b72232, whose
# clk_dly, serialiser, clk_rcv and channel decks hold the same circuits; faults: the runs of the rows that they
# rerun in the same CI run, the serialiser's from make crossed)
CPU_SECONDS = {
    "lane": [814, 766, 884, 744],
    "model": [261, 235, 270],
    "slicer": [159, 151, 174, 146],
    "idle": [587, 566, 584],
    "logic": [168],
    # clk_dly (half-rate run, beside seven other simulations), serialiser, clk_rcv, channel
    "decks": [1400] * 4 + [21] * 4 + [69] * 3 + [6],
    "clock_duty": [169] * 3,  # tt, half-rate run, taken for ss and ff as well
    "noise": [47, 48, 51],
    "flow": [1981],
    "flow_tx": [249],
    "faults": [270, 21 * 3, 168, 249],  # model at ff, serialiser at tt, ss and ff, logic, TX flow
    # lane's draw, no mismatch at resistors 0.8 and 1.2, and +14 and -14 mV at clk_fwd, half-rate run
    "delay_walk": [640, 652, 633, 645, 688],
}
CPU_LABELS = {
    "lane": "lane, tt, ss, ff and ss x2",
    "model": "model bench, tt, ss and ff",
    "slicer": "slicer, 20 seeds, tt, ss, ff and ss x2",
    "idle": "idle, tt, ss and ff",
    "logic": "logic bench and reset test",
    "decks": "clk_dly, serialiser, clk_rcv and channel",
    "clock_duty": "forwarded clock's duty, tt, ss and ff",
    "noise": "noise analyses, tt, ss and ff",
    "flow": "flow, both dies",
    "flow_tx": "flow, TX die alone",
    "faults": "the four planted faults",
    "delay_walk": "delay walks at ss with the capacitors at 1.2, five runs",
}

ROW = re.compile(r"([A-Za-z0-9_.:*-]+)\s+(\S.*)")


class PendingError(Exception):
    pass


@dataclass
class Line:
    key: str
    label: str
    value: float | None
    unit: str
    limit: float | None = None
    bound: str = ""
    note: str = ""


def slicer_swing_mv(far_swing_mv, afe_gain):
    """Far-end swing of the CRDW through rx_afe (Bae, Kim and Yoo, "A 0.6pJ/b 3Gb/s/ch Transceiver
    in 0.18 um CMOS for 10mm On-chip Interconnects", sections II.A and II.B)."""
    return far_swing_mv * afe_gain


def isi_fraction(far_eye_mv, far_swing_mv):
    """Share of the swing that the data path's ISI closes."""
    return 1.0 - far_eye_mv / far_swing_mv


def droop_fraction(run_ui, tau_ui):
    """Droop of a run through a first-order coupling high pass (the same paper, section II.B)."""
    return 1.0 - float(np.exp(-run_ui / tau_ui))


def eye_height_mv(swing_mv, isi_frac, xtalk_frac, offset_mv):
    """Inner eye left at the slicer (lane plan, Budgets)."""
    return swing_mv * (1.0 - isi_frac - xtalk_frac) - 2.0 * offset_mv


def half_eye_ps(width_ui, ui_ps=UI_PS):
    return width_ui * ui_ps / 2.0


def drift_rate_ps_per_us(rx_clock_ps, tx_data_ps, supply_us, temperature_ps, temperature_us):
    """Sampling instant against the eye, both supplies moving apart (glarcwire datasheet, Timing budget)."""
    return (abs(rx_clock_ps) + abs(tx_data_ps)) / supply_us + abs(temperature_ps) / temperature_us


def delay_at(table, code):
    """clk_dly's delay at a code, linear between the table's codes, as the model takes it."""
    codes = sorted(table)
    if not codes[0] <= code <= codes[-1]:
        raise ValueError(f"code {code} lies outside the table")
    return float(np.interp(code, codes, [table[key] for key in codes]))


def clock_to_data_delay_ps(receiver_ps, delay_ps, aperture_ps, afe_ps, ui_ps=UI_PS):
    """D, the time by which the TX clock edge that samples a bit precedes the edge that sent it
    (glarcwire architecture, The forwarded clock on its own wire)."""
    return receiver_ps + delay_ps + aperture_ps - afe_ps - ui_ps / 2.0


def edge_delay_ps(delay_ps, ui_ps=UI_PS):
    """The time between the two TX clock edges that the sampler compares: every ck8 edge sends a
    bit, so the edge that clocks a sample at the bit's centre lies a whole number of UI before
    the edge that sent the bit."""
    return ui_ps * round(delay_ps / ui_ps)


def shared_gain(frequency_hz, delay_ps):
    """Gain 2 |sin(pi f D)| from a jitter that both paths share to the sampling instant against the data."""
    return 2.0 * abs(math.sin(math.pi * frequency_hz * delay_ps * 1e-12))


def tail_q(rate):
    """Q at which the Gaussian tail 0.5 erfc(Q / sqrt 2) equals rate."""
    if not 0 < rate < 0.5:
        raise ValueError(f"rate must lie between 0 and 0.5, got {rate}")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if 0.5 * math.erfc(middle / math.sqrt(2)) > rate:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sampler_jitter_ps(delay_ps, tone_ps, tone_hz, random_ps, lane_ps, q):
    """Peak timing error at the sampler from the TX clock's tone and random jitter and the lane's
    own random jitter. The tone passes with 2 |sin(pi f D)|. White random jitter of the TX clock
    is uncorrelated over D, so its difference has twice its variance, and the random parts add
    as variances before they are taken at Q. Returns (tone, random) in ps."""
    tone = shared_gain(tone_hz, delay_ps) * tone_ps
    random = q * math.sqrt(lane_ps ** 2 + 2.0 * random_ps ** 2)
    return tone, random


def band_gain(delay_ps, band_hz):
    """Largest 2 |sin(pi f D)| over a band of frequencies: 2 where an odd multiple of 1 / (2 D)
    lies in the band, else the larger of its ends."""
    low, high = band_hz
    if not 0 <= low <= high or delay_ps < 0:
        raise ValueError(f"band {band_hz} or delay {delay_ps} ps is not a band and a delay")
    delay = delay_ps * 1e-12
    peak = math.ceil(low * delay - 0.5)
    if delay > 0 and (peak + 0.5) / delay <= high:
        return 2.0
    return max(shared_gain(low, delay_ps), shared_gain(high, delay_ps))


def rx_supply_ps(clock_ps_per_mv, data_ps_per_mv, noise_mvpp):
    """Peak-to-peak move of the sampling instant against the data from noise on the RX die's
    supplies: the clock path's sensitivity less the data path's, times the noise."""
    return abs(clock_ps_per_mv - data_ps_per_mv) * noise_mvpp


def tx_supply_ps(tx_ps_per_mv, noise_mvpp, delay_ps, band_hz):
    """Peak-to-peak move of the sampling instant against the data from noise on the TX die's
    supplies. The data and the clock leave through the same cells D apart, so a tone at f
    reaches the sampler through 2 |sin(pi f D)|, at worst over the band."""
    return abs(tx_ps_per_mv) * noise_mvpp * band_gain(delay_ps, band_hz)


def tolerated_tone_ps(spare_ps, frequency_hz, delay_ps):
    """Amplitude of a tone on the TX clock that fills the spare at the sampler; None where the
    shared jitter cancels exactly, 0 where nothing is spare."""
    if spare_ps <= 0:
        return 0.0
    gain = shared_gain(frequency_hz, delay_ps)
    return None if gain < 1e-9 else spare_ps / gain


def cpu_minutes(seconds):
    return float(np.sum(seconds)) / 60.0


def largest(values):
    """Largest magnitude."""
    return float(np.max(np.abs(list(values))))


def eye_budget():
    swing_tt_mv = slicer_swing_mv(FAR_SWING_MV["tt"], AFE_GAIN["tt"])
    swing_mv = slicer_swing_mv(FAR_SWING_MV["ss"], AFE_GAIN["ss"])
    isi_frac = isi_fraction(FAR_EYE_MV["ss"], FAR_SWING_MV["ss"])
    training_droop = largest([droop_fraction(TRAINING_RUN_UI, AFE_TAU_UI["ss"]), AFE_DROOP_7UI_FRAC["ss"]])
    payload_droop = droop_fraction(PAYLOAD_RUN_UI, AFE_TAU_UI["ss"])
    offset_mv = largest(OFFSET_MV.values())

    # Refer the pads' offset to the slicer input, and carry the crosstalk allowance
    offset_input_mv = offset_mv * AFE_GAIN["ss"]
    training_mv = eye_height_mv(swing_mv, isi_frac + training_droop, XTALK_MAX_FRAC, offset_input_mv)
    payload_mv = eye_height_mv(swing_mv, isi_frac + payload_droop, XTALK_MAX_FRAC, offset_input_mv)
    open_mv = eye_height_mv(swing_mv, isi_frac + training_droop, XTALK_MAX_FRAC, 0.0)
    lane_mv = min(LANE_EYE_MV.values())
    floor_mv = EYE_SPEC_MV + EYE_SPARE_MV
    return [
        Line("eye.swing_tt", "swing at the slicer input, tt", swing_tt_mv, "mVpp", SWING_MIN_MV["tt"], "min"),
        Line("eye.swing_ss", "swing at the slicer input, ss", swing_mv, "mVpp", SWING_MIN_MV["ss"], "min"),
        Line("eye.isi", "ISI of the data path, far-end pads", 100 * isi_frac, "%"),
        Line("eye.droop_training", "droop over 7-UI runs (PRBS7 in training)", 100 * training_droop, "%",
             note=f"worse of the equation at tau {AFE_TAU_UI['ss']:g} UI and the rx_afe deck's "
                  f"{100 * AFE_DROOP_7UI_FRAC['ss']:.1f}%"),
        Line("eye.isi_training", "ISI with the 7-UI droop", 100 * (isi_frac + training_droop), "%",
             100 * ISI_MAX_FRAC, "max"),
        Line("eye.droop_payload", "droop over 23-UI runs (scrambled payload)", 100 * payload_droop, "%",
             100 * DROOP_MAX_FRAC, "max", "the payload eye carries it beside the ISI"),
        Line("eye.crosstalk", "residual crosstalk", None, "%", 100 * XTALK_MAX_FRAC, "max",
             "no crosstalk figure in the datasheet; the eye carries the 5% allowance"),
        Line("eye.offset", "offset after trim at the pads, worst seed", offset_mv, "mV", OFFSET_SPEC_MV, "max"),
        Line("eye.training_ss", "eye left at ss, training", training_mv, "mV", floor_mv, "min",
             f"specification {EYE_SPEC_MV:g} mV with {EYE_SPARE_MV:g} to spare"),
        Line("eye.payload_ss", "eye left at ss, payload", payload_mv, "mV", floor_mv, "min"),
        Line("eye.lane_ss", "lane eye at ss and ss x2, measured", lane_mv, "mV", EYE_SPEC_MV, "min"),
        Line("eye.lane_budget", "budget's open eye at ss, at most the lane's", open_mv, "mV", lane_mv, "max"),
    ]


def corner_timing(name, allowed, q):
    """The sampling instant's terms at one corner against that corner's designed eye (ps)."""
    half_ps = half_eye_ps(CORNER_WIDTH_UI[name])
    edges = edge_delay_ps(CLOCK_TO_DATA_PS[name])
    tone, random = sampler_jitter_ps(edges, PLL_TONE_PS, PLL_TONE_HZ, PLL_RANDOM_PS, SAMPLING_JITTER_PS[name], q)
    clock = delay_at(CLOCK_PATH_PS_PER_MV[name], TRAINED_DELAY_CODE[name])
    rx = rx_supply_ps(clock, RX_DATA_PS_PER_MV[name], SUPPLY_NOISE_MVPP)
    tx = tx_supply_ps(TX_PATH_PS_PER_MV[name], SUPPLY_NOISE_MVPP, edges, SUPPLY_BAND_HZ)
    return {"half": half_ps, "edges": edges, "tone": tone, "random": random, "clock": clock, "rx": rx, "tx": tx,
            "spare": half_ps - allowed - tone - random - rx - tx}


def timing_budget():
    rate = drift_rate_ps_per_us(RX_CLOCK_DRIFT_PS, TX_DATA_DRIFT_PS, SUPPLY_SLEW_US,
                                TEMPERATURE_DRIFT_PS, TEMPERATURE_SLEW_US)
    cycle_us = (RECENTRE_WORD_CLOCKS + BURST_WORD_CLOCKS) * WORD_CLOCK_NS / 1000.0
    step_ps = DELAY_RANGE_FF_PS / 63
    figures = {
        "duty": largest(CKB_OFFSET_PS.values()),
        "quantisation": largest(DELAY_STEP_PS.values()) / 2.0,
        "phase": largest(PHASE_ERROR_PS),
        "aperture": None,
        "drift": rate * cycle_us,
    }
    allowed = sum(TIMING_PS.values())
    measured = sum(TIMING_PS[name] if value is None else value for name, value in figures.items())
    labels = {
        "duty": ("duty error of the slicer clocks", ""),
        "quantisation": ("delay quantisation, half the largest step", ""),
        "phase": ("trained instant against the transistor eye", ""),
        "aperture": ("slicer aperture", "no aperture uncertainty in the datasheet; the 4 ps allowance is carried"),
        "drift": ("drift between re-centrings", f"{rate:.4f} ps/us over a {cycle_us:g} us cycle; "
                  f"{TIMING_PS['drift']:g} ps holds up to {TIMING_PS['drift'] / rate:.2f} us"),
    }
    lines = [Line(f"timing.{name}", labels[name][0], figures[name], "ps", TIMING_PS[name], "max", labels[name][1])
             for name in TIMING_PS]
    lines += [
        Line("timing.total", "sum of the allowances", allowed, "ps"),
        Line("timing.figures", "sum of the figures, allowance where none", measured, "ps"),
        Line("timing.tracking", "drift of a cycle against a mean step at ff", rate * cycle_us,
             "ps", step_ps, "max", "a burst moves the delay code by one step at most, so re-centring keeps up "
             "only while the drift of a cycle stays under a step"),
    ]

    # Each corner against its own eye: jitter and supply noise beside the allowances
    q = tail_q(TARGET_RATE)
    noise = f"{SUPPLY_NOISE_MVPP:g} mVpp from {SUPPLY_BAND_HZ[0] / 1e6:g} MHz to {SUPPLY_BAND_HZ[1] / 1e9:g} GHz"
    for name in CLOCK_TO_DATA_PS:
        terms = corner_timing(name, allowed, q)
        lines += [
            Line(f"timing.{name}.delay", f"clock-to-data delay D, {name}", CLOCK_TO_DATA_PS[name], "ps",
                 note=f"the edges compared lie {terms['edges'] / UI_PS:.0f} UI ({terms['edges']:g} ps) apart"),
            Line(f"timing.{name}.tone", f"TX clock tone at the sampler, {name}", terms["tone"], "ps",
                 note=f"{PLL_TONE_PS:g} ps at {PLL_TONE_HZ / 1e6:g} MHz through 2 sin(pi f D) = "
                      f"{shared_gain(PLL_TONE_HZ, terms['edges']):.3f}"),
            Line(f"timing.{name}.random", f"random jitter at {TARGET_RATE:.0e}, {name}", terms["random"], "ps",
                 note=f"Q {q:.2f} on the lane's {SAMPLING_JITTER_PS[name]:g} ps rms and twice the variance of the "
                      f"TX clock's {PLL_RANDOM_PS:g} ps rms"),
            Line(f"timing.{name}.supply_rx", f"RX supply noise at the sampler, {name}", terms["rx"], "ps",
                 note=f"{noise}; clock path {terms['clock']:.4f} ps/mV at code {TRAINED_DELAY_CODE[name]} "
                      f"less rx_afe's {RX_DATA_PS_PER_MV[name]:.4f}"),
            Line(f"timing.{name}.supply_tx", f"TX supply noise at the sampler, {name}", terms["tx"], "ps",
                 note=f"{noise}; {TX_PATH_PS_PER_MV[name]:.4f} ps/mV through 2 |sin(pi f D)| at worst "
                      f"{band_gain(terms['edges'], SUPPLY_BAND_HZ):.3f} over the band"),
            Line(f"timing.{name}.spare", f"left of the eye's half, allowances, jitter and supply, {name}",
                 terms["spare"], "ps", 0.0, "min",
                 f"{CORNER_WIDTH_UI[name]} UI leaves +-{terms['half']:.2f} ps; "
                 f"{terms['spare'] + allowed - measured:.2f} ps on the figures"),
        ]
    return lines


def jitter_tolerance(frequencies=None):
    """TX clock tone (ps, amplitude) that the timing budget tolerates at each corner and frequency:
    the spare before the tone, through 2 sin(pi f D)."""
    frequencies = np.geomspace(10e6, 2e9, 25) if frequencies is None else frequencies
    allowed = sum(TIMING_PS.values())
    q = tail_q(TARGET_RATE)
    table = {}
    for name in CLOCK_TO_DATA_PS:
        terms = corner_timing(name, allowed, q)
        spare = terms["spare"] + terms["tone"]
        table[name] = [(float(f), tolerated_tone_ps(spare, float(f), terms["edges"])) for f in frequencies]
    return table


def plot_tolerance(table, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for name, points in table.items():
        frequency = [f / 1e6 for f, tone in points if tone is not None]
        tone = [tone for f, tone in points if tone is not None]
        axes.loglog(frequency, [max(value, 1e-2) for value in tone], marker=".", label=name)
    axes.axhline(PLL_TONE_PS, color="grey", linestyle=":", linewidth=1, label=f"{PLL_TONE_PS:g} ps assumed")
    axes.set_xlabel("tone on the TX clock (MHz)")
    axes.set_ylabel("tolerated amplitude (ps)")
    axes.set_title("TX clock jitter that the timing budget tolerates (budget)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def energy_budget():
    rows = [
        ("tx_clock", "TX clock path", TX_CLOCK_FJ, ""),
        ("serialiser", "serialiser 4:2:1", SERIALISER_FJ, ""),
        ("driver", "tx_drv, crdw and crdw_bias", TX_DRIVER_FJ, ""),
        ("rx_clock", "RX clock path", CLK_DLY_FJ, "clk_dly at code 32 only; RX clk_rcv and div2 have no figure"),
        ("rx_afe", "rx_afe", RX_AFE_FJ, ""),
        ("slicers", "slicers and latches", SLICER_FJ + SR_LATCH_FJ, ""),
        ("demux", "demux", DEMUX_FJ, ""),
    ]
    lines = [Line(f"energy.{key}", label, value, "fJ/b", ENERGY_SHARE_FJ[key], "max", note)
             for key, label, value, note in rows]
    blocks = sum(line.value for line in lines)
    return lines + [
        Line("energy.blocks", "sum of the block figures", blocks, "fJ/b", sum(ENERGY_SHARE_FJ.values()), "max"),
        Line("energy.lane", "lane at tt, measured", LANE_ENERGY_FJ, "fJ/b", ENERGY_SPEC_FJ, "max"),
        Line("energy.stretch", "lane at tt against the stretch", LANE_ENERGY_FJ, "fJ/b", ENERGY_STRETCH_FJ, "max"),
        Line("energy.remainder", "lane less the block figures", LANE_ENERGY_FJ - blocks, "fJ/b",
             note="not split by block; the clock lane, clk_fwd and the RX div2 lie in it"),
    ]


def training_budget():
    labels = {"wake": "reset and wake", "calibration": "offset calibration, both slicers at once",
              "search": "delay search from the table's middle", "duty": "duty step",
              "align": "alignment", "check": "check"}
    slowest = max(TRAINING_WORD_CLOCKS, key=TRAINING_WORD_CLOCKS.get)
    measured = TRAINING_WORD_CLOCKS[slowest]
    lines = []
    for name, share in TRAINING_SHARE.items():
        worst = max(phases[name] for phases in TRAINING_PHASE_WORD_CLOCKS.values())
        lines.append(Line(f"training.{name}", f"{labels[name]}, slowest corner", worst, "clocks",
                          note=f"the plan's share {share}, before the sideband's round trips" if share is not None
                          else "no share in the plan"))
    counted = sum(TRAINING_PHASE_WORD_CLOCKS[slowest].values())
    unaccounted = (measured - counted) / measured
    return lines + [
        Line("training.measured", f"training from cold, slowest corner ({slowest})", measured, "clocks",
             TRAINING_SPEC_WORD_CLOCKS, "max"),
        Line("training.target", "training from cold against the room that 16 lanes need", measured, "clocks",
             TRAINING_TARGET_WORD_CLOCKS, "max"),
        Line("training.unaccounted", f"measured less the sum of its phases, {slowest}", 100 * abs(unaccounted), "%",
             100 * UNACCOUNTED_MAX_FRAC, "max", f"{counted} of {measured} word clocks in the phases"),
    ]


def ci_budget():
    minutes = {name: cpu_minutes(seconds) for name, seconds in CPU_SECONDS.items()}
    lines = [Line(f"ci.{name}_share", CPU_LABELS[name], minutes[name], "CPU-min", CPU_SHARE_MIN[name], "max")
             for name in CPU_SECONDS]
    carried = [name for name in CPU_SHARE_MIN if name not in CPU_SECONDS]
    for name in carried:
        lines.append(Line(f"ci.{name}_share", name, None, "CPU-min", CPU_SHARE_MIN[name], "max",
                          "no measured figure; the share is carried into the total"))
    added = cpu_minutes(CPU_SECONDS["lane"]) - cpu_minutes(LANE_BEFORE_CLOCK_S)
    lines.append(Line("ci.clock_lane_share", "what the clock lane adds to the four lane runs", added, "CPU-min",
                      CLOCK_LANE_SHARE_MIN, "max", f"against {cpu_minutes(LANE_BEFORE_CLOCK_S):.2f} before it"))
    total = sum(minutes.values()) + sum(CPU_SHARE_MIN[name] for name in carried)
    note = f"{sum(minutes.values()):.2f} measured" + (" and the carried shares" if carried else "")
    lines.append(Line("ci.total", "signoff run with its flow and faults", total, "CPU-min", CPU_MAX_MIN, "max", note))
    return lines


def read_pending(path):
    """Keys of the rows of a pending file."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"{path}: can't be read ({error})") from None
    keys = []
    for number, row in enumerate(text.splitlines(), start=1):
        if not row.strip() or row.startswith("#"):
            continue
        match = ROW.fullmatch(row)
        if match is None:
            raise PendingError(f"{path}:{number}: unreadable row {row!r}")
        keys.append(match.group(1))
    return keys


def judge(line, pending):
    """Status of a line, and whether it fails the budget."""
    if line.value is None:
        return "NO FIGURE", False
    if not line.bound:
        return "--", False
    met = line.value <= line.limit if line.bound == "max" else line.value >= line.limit
    if met:
        return "PASS", False
    for key in pending:
        if fnmatch.fnmatchcase(line.key, key):
            return f"MISS, listed in signoff/pending as {key}", False
    return "MISS", True


def margin(line):
    if line.value is None or not line.bound:
        return None
    return line.limit - line.value if line.bound == "max" else line.value - line.limit


def show(line, status):
    value = "-" if line.value is None else f"{line.value:.2f}"
    limit = f"{line.bound} {round(line.limit, 2):g}" if line.bound else ""
    spare = margin(line)
    spare = "" if spare is None else f"{spare:+.2f}"
    text = f"  {line.key:<22} {line.label:<46} {value:>9} {line.unit:<8} {limit:<12} {spare:>9}  {status}"
    return text + (f"\n  {'':<22} {line.note}" if line.note else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Link budget of the lane against its limits.")
    parser.add_argument("--pending", default=str(PENDING), help="the pending list (default signoff/pending)")
    parser.add_argument("--plot", help="write the tolerated TX clock jitter against frequency to this PNG")
    args = parser.parse_args(argv)
    try:
        pending = read_pending(args.pending)
    except PendingError as error:
        print(f"link budget: {error}", file=sys.stderr)
        return 2

    # Judge each section
    sections = [
        ("Swing and eye at the slicer input, ss", eye_budget),
        ("Timing against the designed eye at ss", timing_budget),
        ("Energy at tt", energy_budget),
        ("Training from cold (word clocks)", training_budget),
        ("CI run table", ci_budget),
    ]
    failures, listed = [], 0
    for title, budget in sections:
        print(title, flush=True)
        for line in budget():
            status, failed = judge(line, pending)
            print(show(line, status))
            listed += status.startswith("MISS, listed")
            if failed:
                failures.append(line.key)
        print()

    # Tolerated TX clock jitter against frequency
    table = jitter_tolerance()
    print("TX clock tone tolerated at the sampler (ps amplitude; - where it cancels)")
    print("  " + f"{'MHz':>8}" + "".join(f"{name:>10}" for name in table))
    for index, (frequency, _) in enumerate(next(iter(table.values()))):
        cells = []
        for points in table.values():
            tone = points[index][1]
            cells.append(f"{'-':>10}" if tone is None else f"{tone:10.2f}")
        print("  " + f"{frequency / 1e6:8.1f}" + "".join(cells))
    print()
    if args.plot:
        plot_tolerance(table, args.plot)
        print(f"link budget: tolerance plot written to {args.plot}")

    # Summarise
    if failures:
        print(f"link budget: MISS on {', '.join(failures)} ({listed} more listed in signoff/pending)")
        return 1
    print(f"link budget: PASS ({listed} misses listed in signoff/pending)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

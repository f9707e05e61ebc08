#!/usr/bin/env python3
"""Forwarded clock at the RX pads"""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import clock_route  # noqa: E402
import deck  # noqa: E402
import train  # noqa: E402
from deck import CLOCK_PERIOD, CLOCK_START, UI  # noqa: E402
from measure import energy, timing  # noqa: E402

BENCH = "clock_pads"

# The wires' common mode settles through crdw_bias with a time constant of about 10 ns. From
# ngspice's transient operating point it starts at 140 mV at tt, so both runs start from the DC
# operating point, 9 mV under the level at 6 ns, and the figures come from the last 2 ns.
STOP = 6e-9
WINDOW = 2e-9


def fail(message):
    deck.fail(message, BENCH)


def pad_deck(run, draw, phase, vdd, neighbours=True):
    """The TX clock lane through the route to the RX pads, loaded there by clk_rcv's input."""
    count = int(STOP / UI) + 4
    parts = [deck.preamble(run, "* forwarded clock at the RX pads"), deck.supplies(),
             clock_route.transmitter(draw, vdd, CLOCK_START)]
    if neighbours:
        parts.append(clock_route.route(phase, count, vdd))
    else:
        parts.append("Xroute 0 0 0 0 0 0 tx_cp tx_cn rx_ap rx_an rx_vp rx_vn rx_bp rx_bn rx_cp rx_cn 0 interposer")
    parts.append("Xload rx_cp rx_cn rck8 rck8b vdd_rx 0 clk_rcv")
    return "\n".join(parts)


def driver_phase(run, draw, vdd):
    """Phase (s, modulo a UI) of the clock lane's driver crossings, from a short run without the
    neighbouring pairs."""
    return clock_route.driver_phase(run, pad_deck(run, draw, 0.0, vdd, neighbours=False), BENCH)


def per_cycle(t, signal, starts):
    """Maximum and minimum of a trace in each clock cycle from the given starts, on a 0.25 ps grid."""
    highs, lows = [], []
    for start in starts:
        grid = np.arange(start, start + CLOCK_PERIOD, 0.25e-12)
        values = np.interp(grid, t, signal)
        highs.append(values.max())
        lows.append(values.min())
    return np.array(highs), np.array(lows)


def stage_duty_pct(t, signal, level, start):
    """High time of a signal against its period (%), over the whole cycles after start."""
    rises = timing.crossings(t, signal, level, rising=True)
    falls = timing.crossings(t, signal, level, rising=False)
    rises = rises[rises >= start]
    highs = [falls[(falls > begin) & (falls < end)] for begin, end in zip(rises[:-1], rises[1:])]
    if len(highs) < 4 or any(fall.size != 1 for fall in highs):
        fail("a stage's clock does not fall once in every cycle")
    return 100 * np.mean([fall[0] - begin for fall, begin in zip(highs, rises)]) / np.mean(np.diff(rises))


def cycle_mean(t, signal, start, cycles):
    grid = np.arange(start, start + cycles * CLOCK_PERIOD, 0.25e-12)
    return float(np.mean(np.interp(grid, t, signal)))


def main():
    parser = argparse.ArgumentParser(description="The TX clock lane through the route to the RX pads at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wirescale", type=float)
    parser.add_argument("--folder")
    args = parser.parse_args()
    started = time.time()
    label = args.corner + (f"_wire{args.wirescale:g}" if args.wirescale else "")
    run = deck.setting(args.corner, args.folder or ROOT / "build" / "dev" / BENCH / label, wirescale=args.wirescale)
    vdd = run.vdd
    deck.kit_cells(run)
    draw = deck.mismatch_draw()
    print(f"{BENCH}: corner {run.corner}, vdd {vdd} V, mismatch draw {deck.DRAW_SEED}", flush=True)

    # Place the neighbours' edges half a UI after the clock lane's, as the lane deck does
    phase = driver_phase(run, draw, vdd)
    print(f"{BENCH}: clock driver crossings at {phase * 1e12:.2f} ps modulo a UI", flush=True)

    # Run the pad deck
    vectors = ["v(tckp_source)", "v(tckn_source)", "v(ck8)", "v(xclock.ser)", "v(xclock.dp)", "v(xclock.dn)",
               "v(xclock.high)", "v(xclock.low)", "v(rx_cp)", "v(rx_cn)", "i(vclk)"]
    data = deck.simulate(run, "pads", pad_deck(run, draw, phase, vdd), STOP, vectors, bench=BENCH, progress=1e-9, from_dc=True)
    t = data["time"]

    # Check the tie cells
    inside = t > 1e-9
    high, low = data["v(xclock.high)"][inside], data["v(xclock.low)"][inside]
    if high.min() < 0.95 * vdd or low.max() > 0.05 * vdd:
        fail(f"tie cells at {high.min():.3f} V and {low.max():.3f} V")

    # Find whole cycles of the pad signal inside the window
    pad = data["v(rx_cp)"] - data["v(rx_cn)"]
    rises = timing.crossings(t, pad, 0.0, rising=True)
    falls = timing.crossings(t, pad, 0.0, rising=False)
    rises = rises[rises >= STOP - WINDOW]
    if rises.size < 4:
        fail(f"only {rises.size} rising pad crossings in the window")
    starts = rises[:-1]
    cycles = starts.size
    periods = np.diff(rises)
    if np.max(np.abs(periods - CLOCK_PERIOD)) > CLOCK_PERIOD / 10:
        fail(f"pad crossings {np.min(periods) * 1e12:.1f} to {np.max(periods) * 1e12:.1f} ps apart")

    # Measure swing, amplitude and common mode
    pad_high, pad_low = per_cycle(t, pad, starts)
    swing = np.mean(pad_high - pad_low)
    sides = {}
    for side in "pn":
        wire = data[f"v(rx_c{side})"]
        side_high, side_low = per_cycle(t, wire, starts)
        sides[side] = (np.mean(side_high - side_low) / 2, cycle_mean(t, wire, starts[0], cycles))

    # Measure the duty cycle at the zero crossing
    high_times = []
    for start, stop in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < stop)]
        if fall.size != 1:
            fail(f"{fall.size} falling pad crossings in the cycle from {start * 1e9:.4f} ns")
        high_times.append(fall[0] - start)
    duty = 100 * np.mean(high_times) / np.mean(periods)
    stage_duty = [stage_duty_pct(t, data["v(ck8)"], vdd / 2, STOP - WINDOW),
                  stage_duty_pct(t, data["v(xclock.ser)"], vdd / 2, STOP - WINDOW),
                  stage_duty_pct(t, data["v(xclock.dp)"] - data["v(xclock.dn)"], 0.0, STOP - WINDOW)]

    # Follow each bench clock edge to the pads
    bench_clock = data["v(tckp_source)"] - data["v(tckn_source)"]
    sources = timing.crossings(t, bench_clock, 0.0, rising=True)
    stages = [timing.crossings(t, data["v(ck8)"], vdd / 2, rising=True),
              timing.crossings(t, data["v(xclock.ser)"], vdd / 2, rising=True),
              timing.crossings(t, data["v(xclock.dp)"] - data["v(xclock.dn)"], 0.0, rising=True),
              timing.crossings(t, pad, 0.0, rising=True)]
    arrivals = timing.follow(sources, stages, CLOCK_PERIOD)
    chosen = np.isfinite(arrivals) & (arrivals >= STOP - WINDOW)
    if np.count_nonzero(chosen) < 4:
        fail("too few bench clock edges reach the pads inside the window")
    delay, delay_spread = timing.mean_spread(arrivals[chosen] - sources[chosen], "bench clock to pads")
    hops = [sources[chosen]] + [timing.follow(sources[chosen], stages[:index + 1], CLOCK_PERIOD)
                                for index in range(len(stages))]
    steps = [float(np.mean(later - earlier)) for earlier, later in zip(hops[:-1], hops[1:])]

    # Integrate the clock lane's supply over the same cycles
    spent = energy.supply_energy(t, data["i(vclk)"], vdd, starts[0], rises[-1])
    per_clock = spent / cycles

    # Compare the two halves of the window
    half = cycles // 2
    drift_swing = np.mean((pad_high - pad_low)[half:]) - np.mean((pad_high - pad_low)[:half])
    drift_common = (cycle_mean(t, data["v(rx_cp)"] + data["v(rx_cn)"], starts[half], cycles - half)
                    - cycle_mean(t, data["v(rx_cp)"] + data["v(rx_cn)"], starts[0], half)) / 2

    print(f"{BENCH}: {cycles} cycles from {starts[0] * 1e9:.3f} ns; bench clock to ck8 {steps[0] * 1e12:.1f} ps, "
          f"to the clock mux output {steps[1] * 1e12:.1f}, to the driver {steps[2] * 1e12:.1f}, to the pads "
          f"{steps[3] * 1e12:.1f}", flush=True)
    print(f"{BENCH}: duty cycle at ck8 {stage_duty[0]:.2f}%, at the clock mux output {stage_duty[1]:.2f}%, "
          f"at the driver {stage_duty[2]:.2f}%, at the pads {duty:.2f}%", flush=True)
    print(f"{BENCH}: second half of the window against the first: swing {drift_swing * 1e3:+.2f} mV, "
          f"common mode {drift_common * 1e3:+.2f} mV", flush=True)
    print(f"{BENCH}: clock lane {per_clock * 1e15 / 2:.2f} fJ a bit of its one data lane", flush=True)
    print(f"{BENCH}: done in {time.time() - started:.0f} s wall", flush=True)
    print(f"pad_swing_mvpp = {swing * 1e3:.2f}")
    print(f"pad_amplitude_p_mv = {sides['p'][0] * 1e3:.2f}")
    print(f"pad_amplitude_n_mv = {sides['n'][0] * 1e3:.2f}")
    print(f"pad_common_mode_p_mv = {sides['p'][1] * 1e3:.2f}")
    print(f"pad_common_mode_n_mv = {sides['n'][1] * 1e3:.2f}")
    print(f"pad_duty_pct = {duty:.3f}")
    print(f"pad_delay_ps = {delay * 1e12:.2f}")
    print(f"pad_delay_spread_ps = {delay_spread * 1e12:.2f}")
    print(f"clock_lane_energy_fj_per_cycle = {per_clock * 1e15:.2f}")
    print(f"cpu_seconds = {train.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()

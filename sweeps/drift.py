#!/usr/bin/env python3
"""Drift of the sampling instant with each die's supply and with temperature"""

import argparse
import json
import multiprocessing
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import corner  # noqa: E402
import deck  # noqa: E402
from deck import UI  # noqa: E402

BENCH = "drift"
CODE = 32
TEMPERATURES = (0.0, 100.0)


def path_run(folder, draw, vdd=None, temp=None):
    """The TX data path and the forwarded clock's path at the typical process, with the supply or the
    temperature moved from the tt corner's 0.70 V and 25 C."""
    run = deck.setting("tt", folder)
    Path(run.header).write_text(corner.header("tt", vdd=vdd, temp=temp))
    if vdd is not None:
        run.vdd = vdd
    deck.kit_cells(run)
    clock = blocks.tx_clock(run, draw)
    data, _ = blocks.transmit(run, draw, clock["ck4_phase_ps"] * 1e-12)
    receiver = blocks.rx_clock(run, draw)
    delay = float(np.interp(CODE, receiver["delay_codes"], receiver["delay_ps"]))
    transmit_side = receiver["tx_clock_rcv_ps"] + receiver["clock_lane_ps"]
    receive_side = receiver["clock_rcv_ps"] + delay
    return {"vdd": run.vdd, "temp": corner.corners()["tt"]["temp"] if temp is None else temp,
            "eye_ps": data["eye_centre_phase_ps"],
            "tx_clock_rcv_ps": receiver["tx_clock_rcv_ps"], "clock_lane_ps": receiver["clock_lane_ps"],
            "clock_rcv_ps": receiver["clock_rcv_ps"], "clk_dly_code32_ps": round(delay, 3),
            "clock_tx_side_ps": round(transmit_side, 3), "clock_rx_side_ps": round(receive_side, 3),
            "clock_ps": round(transmit_side + receive_side, 3)}


def case_run(job):
    label, folder, draw, moved = job
    return label, path_run(folder, draw, **moved)


def wrapped(difference):
    ui = UI * 1e12
    return (difference + ui / 2) % ui - ui / 2


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description="Sampling-point drift at tt with the two dies' supplies and "
                                                 "with temperature.")
    parser.add_argument("--folder", default=str(ROOT / "build" / "drift"))
    parser.add_argument("--over", choices=("supply", "temperature", "both"), default="both")
    parser.add_argument("--jobs", type=int, default=4, help="cases run at once, one ngspice thread each")
    args = parser.parse_args()
    started = time.time()
    draw = deck.mismatch_draw()
    nominal = corner.corners()["tt"]["vdd"]
    cases = []
    if args.over in ("supply", "both"):
        cases += [("low", {"vdd": round(nominal * 0.95, 4)}), ("high", {"vdd": round(nominal * 1.05, 4)})]
    if args.over in ("temperature", "both"):
        cases += [("cold", {"temp": TEMPERATURES[0]}), ("hot", {"temp": TEMPERATURES[1]})]

    # Run the block decks of each case
    jobs = [(label, Path(args.folder) / label, draw, moved) for label, moved in cases]
    for label, moved in cases:
        setting = ", ".join(f"{name} {value:g}" for name, value in moved.items())
        print(f"{BENCH}: block runs at tt, {setting}", flush=True)
    results = {}
    with multiprocessing.Pool(min(args.jobs, len(jobs))) as pool:
        for label, result in pool.imap_unordered(case_run, jobs):
            results[label] = result
            print(f"{BENCH}: {label}: eye at {result['eye_ps']:.2f} ps, forwarded clock {result['clock_ps']:.2f} ps "
                  f"({result['clock_tx_side_ps']:.2f} on the TX die), {time.time() - started:.0f} s so far",
                  flush=True)
    results = {label: results[label] for label, _ in cases}
    Path(args.folder).mkdir(parents=True, exist_ok=True)
    (Path(args.folder) / "drift.json").write_text(json.dumps(results, indent=1) + "\n")

    # The TX supply moves the eye and the forwarded clock's TX side together, the RX supply moves
    # clk_fwd and clk_dly. The eye's own RX part (rx_afe) is counted with the TX die's move.
    if "low" in results:
        low, high = results["low"], results["high"]
        tx_shift = wrapped(low["eye_ps"] - high["eye_ps"] - (low["clock_tx_side_ps"] - high["clock_tx_side_ps"]))
        rx_shift = low["clock_rx_side_ps"] - high["clock_rx_side_ps"]
        print(f"tx_data_path_drift_ps = {wrapped(low['eye_ps'] - high['eye_ps']):.2f}")
        print(f"tx_clock_path_drift_ps = {low['clock_tx_side_ps'] - high['clock_tx_side_ps']:.2f}")
        print(f"tx_relative_drift_ps = {tx_shift:.2f}")
        print(f"rx_clock_path_drift_ps = {rx_shift:.2f}")
        print(f"apart_drift_ps = {abs(tx_shift) + abs(rx_shift):.2f}")
        print(f"together_drift_ps = {abs(tx_shift - rx_shift):.2f}")

    # Both dies warm together
    if "cold" in results:
        hot, cold = results["hot"], results["cold"]
        tx_shift = wrapped(hot["eye_ps"] - cold["eye_ps"])
        rx_shift = hot["clock_ps"] - cold["clock_ps"]
        print(f"tx_data_path_temperature_drift_ps = {tx_shift:.2f}")
        print(f"clock_path_temperature_drift_ps = {rx_shift:.2f}")
        print(f"relative_temperature_drift_ps = {wrapped(tx_shift - rx_shift):.2f}")
        print(f"clk_dly_temperature_drift_ps = {hot['clk_dly_code32_ps'] - cold['clk_dly_code32_ps']:.2f}")
    print(f"{BENCH}: done in {time.time() - started:.0f} s wall, {cpu_seconds():.0f} CPU-s", flush=True)


if __name__ == "__main__":
    main()

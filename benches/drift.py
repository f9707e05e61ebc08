#!/usr/bin/env python3
"""Drift of the sampling instant with each die's supply and with temperature"""

import argparse
import json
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
    """The TX data path and the RX clock path at the typical process, with the supply or the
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
    return {"vdd": run.vdd, "temp": corner.corners()["tt"]["temp"] if temp is None else temp,
            "eye_ps": data["eye_centre_phase_ps"], "clock_rcv_ps": receiver["clock_rcv_ps"],
            "clk_dly_code32_ps": round(delay, 3), "clock_ps": round(receiver["clock_rcv_ps"] + delay, 3)}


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
    results = {}
    for label, moved in cases:
        setting = ", ".join(f"{name} {value:g}" for name, value in moved.items())
        print(f"{BENCH}: block runs at tt, {setting}", flush=True)
        results[label] = path_run(Path(args.folder) / label, draw, **moved)
        print(f"{BENCH}: {label}: eye at {results[label]['eye_ps']:.2f} ps, RX clock path "
              f"{results[label]['clock_ps']:.2f} ps, {cpu_seconds():.0f} CPU-s so far", flush=True)
    Path(args.folder).mkdir(parents=True, exist_ok=True)
    (Path(args.folder) / "drift.json").write_text(json.dumps(results, indent=1) + "\n")

    # The eye moves earlier as the TX supply rises; the sampling instant moves later as the RX supply falls.
    if "low" in results:
        tx_shift = wrapped(results["low"]["eye_ps"] - results["high"]["eye_ps"])
        rx_shift = results["low"]["clock_ps"] - results["high"]["clock_ps"]
        print(f"tx_data_path_drift_ps = {tx_shift:.2f}")
        print(f"rx_clock_path_drift_ps = {rx_shift:.2f}")
        print(f"apart_drift_ps = {abs(tx_shift) + abs(rx_shift):.2f}")

    # Both paths slow down as they warm
    if "cold" in results:
        tx_shift = wrapped(results["hot"]["eye_ps"] - results["cold"]["eye_ps"])
        rx_shift = results["hot"]["clock_ps"] - results["cold"]["clock_ps"]
        print(f"tx_data_path_temperature_drift_ps = {tx_shift:.2f}")
        print(f"rx_clock_path_temperature_drift_ps = {rx_shift:.2f}")
        print(f"clk_dly_temperature_drift_ps = "
              f"{results['hot']['clk_dly_code32_ps'] - results['cold']['clk_dly_code32_ps']:.2f}")
    print(f"{BENCH}: done in {time.time() - started:.0f} s wall, {cpu_seconds():.0f} CPU-s", flush=True)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Drift of the sampling instant with each die's supply"""

import argparse
import sys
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


def supply_run(name, vdd, folder, draw):
    """The TX data path and the RX clock path at one supply, at the typical process and 25 C."""
    run = deck.setting(name, folder)
    (Path(run.header)).write_text(corner.header(name, vdd=vdd))
    run.vdd = vdd
    deck.kit_cells(run)
    clock = blocks.tx_clock(run, draw)
    data, _ = blocks.transmit(run, draw, clock["ck4_phase_ps"] * 1e-12)
    receiver = blocks.rx_clock(run, draw)
    delay = float(np.interp(CODE, receiver["delay_codes"], receiver["delay_ps"]))
    return {"eye": data["eye_centre_phase_ps"], "clock": receiver["clock_rcv_ps"] + delay}


def wrapped(difference):
    ui = UI * 1e12
    return (difference + ui / 2) % ui - ui / 2


def main():
    parser = argparse.ArgumentParser(description="Sampling-point drift with the two dies' supplies at tt.")
    parser.add_argument("--folder", default=str(ROOT / "build" / "drift"))
    args = parser.parse_args()
    draw = deck.mismatch_draw()
    nominal = corner.corners()["tt"]["vdd"]
    results = {}
    for label, vdd in (("low", round(nominal * 0.95, 4)), ("high", round(nominal * 1.05, 4))):
        print(f"{BENCH}: block runs at tt and {vdd} V", flush=True)
        results[label] = supply_run("tt", vdd, Path(args.folder) / label, draw)

    # The eye moves earlier as the TX supply rises; the sampling instant moves later as the RX supply falls.
    tx_shift = wrapped(results["low"]["eye"] - results["high"]["eye"])
    rx_shift = results["low"]["clock"] - results["high"]["clock"]
    print(f"tx_data_path_drift_ps = {tx_shift:.2f}")
    print(f"rx_clock_path_drift_ps = {rx_shift:.2f}")
    print(f"apart_drift_ps = {abs(tx_shift) + abs(rx_shift):.2f}")


if __name__ == "__main__":
    main()

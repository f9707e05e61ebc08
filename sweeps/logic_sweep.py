#!/usr/bin/env python3
"""Re-centring bursts at every slot of a payload block on the logic bench"""

import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from logic import BURST_DELAY, Run  # noqa: E402

NAME = "logic_sweep"


def sweep_runs(every_latency):
    """Bursts at every slot of a block, in four runs of 64 slots, at latency 0 and divider
    phase 0 or at every latency and phase."""
    runs = []
    settings = [(latency, phase) for phase in (0, 1) for latency in range(16)] if every_latency else [(0, 0)]
    for latency, phase in settings:
        for quarter in range(4):
            runs.append(Run(f"sweep_ui{latency:02d}_phase{phase}_slots{64 * quarter:03d}",
                            {"case": "bursts", "latency_ui": latency, "divider_phase": phase,
                             "burst_first": 64 * quarter, "burst_count": 64, "burst_step": 1,
                             "burst_delay": BURST_DELAY[phase]}))
    return runs


def main():
    parser = argparse.ArgumentParser(description="Bursts asked for at every slot of a payload block, outside CI.")
    parser.add_argument("--folder", help="build folder (default build/dev/logic_sweep)")
    parser.add_argument("--params", default=str(logic.PARAMETERS), help="model parameter file at tt")
    parser.add_argument("--all", action="store_true", help="at every latency and divider phase, not only at 0 and 0")
    args = parser.parse_args()
    started = time.time()

    logic.tools()
    folder = logic.bench_folder(NAME, args.folder)
    runs = sweep_runs(args.all)
    logic.run_cases(runs, folder, {"tt": Path(args.params).resolve()})
    logic.report_coverage(runs)

    # Summary
    print(f"{logic.BENCH}: {sum(run.passed for run in runs)} of {len(runs)} cases passed in "
          f"{time.time() - started:.0f} s wall", flush=True)
    print(f"failures = {sum(run.failures for run in runs)}")
    print(f"cases = {len(runs)}")
    print(f"cpu_seconds = {logic.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Eye plot from a lane run"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(source, destination):
    run = np.load(source)
    ui, start, phase, count = float(run["ui"]), float(run["start"]), float(run["phase"]), int(run["bits"])
    time_axis, slicer = run["time"], run["slicer"]
    print(f"eye_plot: folding {count} bits from {source}")

    # Resample two UI around each sampling instant
    offsets = np.linspace(-ui, ui, 81)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for index in range(count - 1):
        centre = start + index * ui + phase
        axes.plot(offsets * 1e12, np.interp(centre + offsets, time_axis, slicer) * 1e3,
                  color="tab:blue", linewidth=0.4, alpha=0.25)
    axes.axvline(0.0, color="0.4", linewidth=0.8, linestyle=":")
    axes.set_xlabel("time from the eye centre (ps)")
    axes.set_ylabel("differential slicer input (mV)")
    axes.set_title(str(run["title"]) if "title" in run.files else "Slicer input eye (schematic)")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(destination)
    print(f"eye_plot: wrote {destination}")


if __name__ == "__main__":
    if len(sys.argv) != 3 or not Path(sys.argv[1]).is_file():
        sys.exit("usage: eye_plot.py RUN/eye.npz PLOT.png (the run's eye.npz must exist)")
    main(sys.argv[1], sys.argv[2])

#!/usr/bin/env python3
"""Training trace plot from a model run"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

STATES = ["RESET", "WAKE", "CAL", "SEARCH", "ALIGN", "CHECK", "DONE", "RECENTRE", "ERROR"]


def main(source, destination, title):
    trace = np.loadtxt(source, comments="#", dtype=int, ndmin=2)
    if trace.shape[1] != 7 or trace.shape[0] < 16:
        raise SystemExit(f"training_plot: {source} is not a training trace")
    print(f"training_plot: {trace.shape[0]} word clocks from {source}")
    clocks, state, delay, trim_a, trim_b, cal, errors = trace.T

    # Plot state, codes and errors on one word-clock axis
    figure, axes = plt.subplots(3, 1, figsize=(8, 6), sharex=True, height_ratios=[1, 2, 1])
    axes[0].step(clocks, state, where="post", color="black")
    axes[0].set_yticks(range(len(STATES)), STATES, fontsize=7)
    axes[0].set_ylim(-0.5, 6.5)
    axes[0].set_ylabel("state")
    axes[1].step(clocks, delay, where="post", label="delay code")
    axes[1].step(clocks, trim_a, where="post", label="trim A")
    axes[1].step(clocks, trim_b, where="post", label="trim B")
    axes[1].fill_between(clocks, 0, 63, where=cal > 0, step="post", color="0.9", label="cal asserted")
    axes[1].set_ylim(0, 64)
    axes[1].set_ylabel("code")
    axes[1].legend(loc="upper right", fontsize=7)
    # show errors only where the transmitter sends PRBS7 (SEARCH, CHECK, RECENTRE)
    prbs = np.isin(state, (3, 5, 7))
    axes[2].step(clocks, np.where(prbs, errors, np.nan), where="post", color="tab:red")
    axes[2].set_ylabel("PRBS7 errors\na word")
    axes[2].set_xlabel("RX word clocks after reset")
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(destination, dpi=80)
    print(f"training_plot: wrote {destination}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: training_plot.py TRACE PNG TITLE")
    main(*sys.argv[1:])

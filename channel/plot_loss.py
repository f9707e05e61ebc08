#!/usr/bin/env python3
"""Route loss and crosstalk plot"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import channel_post  # noqa: E402
from measure import channel  # noqa: E402

TOP_HZ = 20e9


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of benches/channel.sp")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "route_loss.png"))
    args = parser.parse_args()
    folder = Path(args.folder)

    # Victim SDD21
    print(f"reading {folder}")
    victim = channel.read_columns(folder / "channel_victim_ac.txt", channel_post.SIGNALS)
    freq = victim["frequency"]
    sdd21 = channel.sdd(*(victim[name] for name in channel_post.SIGNALS))
    shown = freq <= TOP_HZ
    loss = channel.loss_db(freq, sdd21, channel_post.LOSS_HZ)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    figure.suptitle("Interposer route model, 3 mm: victim loss and crosstalk (schematic, tt)", fontsize=11)
    upper.plot(freq[shown] / 1e9, 20 * np.log10(np.abs(sdd21[shown])), color="black")
    upper.plot([channel_post.LOSS_HZ / 1e9], [-loss], "o", color="red")
    upper.annotate(f"{-loss:.2f} dB at 8 GHz", (channel_post.LOSS_HZ / 1e9, -loss),
                   textcoords="offset points", xytext=(10, 8))
    upper.set_ylabel("Insertion loss SDD21 (dB)")
    upper.set_ylim(-6, 0)
    upper.grid(True, alpha=0.3)

    # Crosstalk of each aggressor pair
    styles = {"a": "-", "b": (0, (4, 3))}
    for pair, style in styles.items():
        xfreq, far, near = channel_post.crosstalk(folder, pair)
        band = xfreq <= TOP_HZ
        name = pair.upper()
        lower.plot(xfreq[band] / 1e9, 20 * np.log10(np.abs(far[band])), linestyle=style, color="tab:blue",
                   label=f"pair {name}, far end")
        lower.plot(xfreq[band] / 1e9, 20 * np.log10(np.abs(near[band])), linestyle=style, color="tab:orange",
                   label=f"pair {name}, near end")
    lower.axvline(channel_post.LOSS_HZ / 1e9, color="red", linewidth=0.8, alpha=0.5)
    lower.set_ylabel("Crosstalk onto victim (dB)")
    lower.set_xlabel("Frequency (GHz)")
    lower.set_xlim(0, TOP_HZ / 1e9)
    lower.set_ylim(-100, -20)
    lower.grid(True, alpha=0.3)
    lower.legend(fontsize=8, ncol=2, loc="lower right")

    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

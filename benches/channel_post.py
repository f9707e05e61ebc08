#!/usr/bin/env python3
"""Route figures from the channel bench"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import channel  # noqa: E402

LOSS_HZ = 8e9
VICTIM_SWEEP = (50e6, 200e9)
CROSSTALK_SWEEP = (50e6, 40e9)
PULSE_END = 2e-9
SIGNALS = ["v(svp)", "v(svn)", "v(v_p_rx)", "v(v_n_rx)"]
CLOCK_SIGNALS = ["v(scp)", "v(scn)", "v(c_p_rx)", "v(c_n_rx)"]
CLOCK_CROSSTALK_BAND = (1e9, 12e9)


def crosstalk(folder, pair):
    """Far-end and near-end differential crosstalk of one aggressor pair onto the victim."""
    data = channel.read_columns(folder / f"channel_xtalk_{pair}_ac.txt",
                                [f"v(s{pair}p)", f"v(s{pair}n)", "v(v_p_tx)", "v(v_n_tx)", "v(v_p_rx)", "v(v_n_rx)"])
    channel.check_grid(data["frequency"], *CROSSTALK_SWEEP)
    source = data[f"v(s{pair}p)"], data[f"v(s{pair}n)"]
    far = channel.sdd(*source, data["v(v_p_rx)"], data["v(v_n_rx)"])
    near = channel.sdd(*source, data["v(v_p_tx)"], data["v(v_n_tx)"])
    return data["frequency"], far, near


def clock_pair(folder):
    """The clock pair's loss at LOSS_HZ (dB) and the worst far-end and near-end crosstalk from
    pair B onto it over CLOCK_CROSSTALK_BAND (dB)."""
    clock = channel.read_columns(folder / "channel_clock_ac.txt", CLOCK_SIGNALS)
    channel.check_grid(clock["frequency"], *CROSSTALK_SWEEP)
    loss = channel.loss_db(clock["frequency"], channel.sdd(*(clock[name] for name in CLOCK_SIGNALS)), LOSS_HZ)
    data = channel.read_columns(folder / "channel_clock_xtalk_b_ac.txt",
                                ["v(sbp)", "v(sbn)", "v(c_p_tx)", "v(c_n_tx)", "v(c_p_rx)", "v(c_n_rx)"])
    channel.check_grid(data["frequency"], *CROSSTALK_SWEEP)
    source = data["v(sbp)"], data["v(sbn)"]
    worst = {end: channel.worst_db(data["frequency"], channel.sdd(*source, data[f"v(c_p_{side})"],
                                                                  data[f"v(c_n_{side})"]), *CLOCK_CROSSTALK_BAND)
             for end, side in (("far", "rx"), ("near", "tx"))}
    return loss, worst["far"], worst["near"]


def figures(folder):
    # Victim SDD21
    victim = channel.read_columns(folder / "channel_victim_ac.txt", SIGNALS)
    channel.check_grid(victim["frequency"], *VICTIM_SWEEP)
    freq = victim["frequency"]
    sdd21 = channel.sdd(*(victim[name] for name in SIGNALS))
    loss = channel.loss_db(freq, sdd21, LOSS_HZ)
    delay = channel.group_delay(freq, sdd21, 1e9, LOSS_HZ)
    print(f"victim SDD21 at 8 GHz: -{loss:.3f} dB; group delay 1-8 GHz: {delay * 1e12:.1f} ps")

    # Pulse against the FFT of SDD21; the open-circuit source sees SDD21/2
    pulse = channel.read_columns(folder / "channel_pulse_tran.txt", SIGNALS)
    step = channel.check_grid(pulse["time"], 0.0, PULSE_END)
    drive = pulse["v(svp)"] - pulse["v(svn)"]
    simulated = pulse["v(v_p_rx)"] - pulse["v(v_n_rx)"]
    predicted = channel.predicted_response(freq, sdd21 / 2, drive, step)
    error = channel.pulse_error_pct(simulated, predicted)
    print(f"pulse peak: {simulated.max() * 1e3:.1f} mV simulated, {predicted.max() * 1e3:.1f} mV from SDD21")

    # Crosstalk, reported only
    for pair in ("a", "b"):
        xfreq, far, near = crosstalk(folder, pair)
        at = {name: 20 * math.log10(abs(channel.value_at(xfreq, values, LOSS_HZ)))
              for name, values in (("far", far), ("near", near))}
        print(f"pair {pair.upper()} onto victim at 8 GHz: far end {at['far']:.1f} dB, near end {at['near']:.1f} dB")

    # Clock pair
    clock_loss, clock_far, clock_near = clock_pair(folder)
    print(f"clock SDD21 at 8 GHz: -{clock_loss:.3f} dB; pair B onto the clock pair, worst over 1-12 GHz: "
          f"far end {clock_far:.1f} dB, near end {clock_near:.1f} dB")
    return {"loss_8ghz_db": loss, "pulse_fft_error_pct": error, "clock_loss_8ghz_db": clock_loss,
            "clock_xtalk_b_far_db": clock_far, "clock_xtalk_b_near_db": clock_near}


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("channel_post: no run folder (SIGNOFF_DIR or an argument)", file=sys.stderr)
        return 2
    try:
        found = figures(Path(folder))
    except channel.DataError as problem:
        print(f"channel_post: {problem}", file=sys.stderr)
        return 1
    if not all(math.isfinite(value) for value in found.values()):
        print("channel_post: figure not finite", file=sys.stderr)
        return 1
    print(f"loss_8ghz_db = {found['loss_8ghz_db']:.4f}")
    print(f"pulse_fft_error_pct = {found['pulse_fft_error_pct']:.3f}")
    print(f"clock_loss_8ghz_db = {found['clock_loss_8ghz_db']:.4f}")
    print(f"clock_xtalk_b_far_db = {found['clock_xtalk_b_far_db']:.2f}")
    print(f"clock_xtalk_b_near_db = {found['clock_xtalk_b_near_db']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

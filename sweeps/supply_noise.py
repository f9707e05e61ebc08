#!/usr/bin/env python3
"""Lane with supply noise at each corner"""

import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import prbs31  # noqa: E402
import records  # noqa: E402

BENCH = "supply_noise"
CORNERS = ("tt", "ss", "ff")
DIES = ("rx", "tx")
JOBS = 3
FIGURES = ("errors", "bits", "eye_height_mv", "eye_width_ui", "phase_error_ps", "sampling_excursion_ps",
           "sampling_excursion_plain_ps", "sampling_excursion_noise_ps", "supply_noise_tx_mvpp",
           "supply_noise_rx_mvpp", "clock_to_data_delay_ps", "clock_to_data_edges_ui", "delay_code", "cpu_seconds")
TONE_FIGURES = ("supply_noise_tone_mhz", "supply_noise_tone_mvpp")


def fail(message):
    print(f"{BENCH}: {message}", file=sys.stderr)
    sys.exit(1)


def lane_run(corner, die, folder, extra):
    """One noise lane through lane.py with its progress echoed; its figures, or the reason it failed."""
    label = f"{die}_{corner}"
    command = [sys.executable, str(ROOT / "benches" / "lane.py"), "--corner", corner, "--supply-noise", die,
               "--folder", str(folder / label)] + extra
    result = {"corner": corner, "die": die, "label": label}
    started = time.time()
    print(f"{BENCH}: {label}: started", flush=True)
    lines = []
    with open(folder / f"{label}.log", "w") as log:
        # Run the block decks one at a time, because several lanes run at once
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   env=dict(os.environ, BLOCKS_JOBS="1"))
        for line in process.stdout:
            log.write(line)
            lines.append(line)
            if line.startswith("lane: "):
                print(f"{BENCH}: {label}: {line[6:].rstrip()}", flush=True)
        _, status, usage = os.wait4(process.pid, 0)
    result["cpu"] = usage.ru_utime + usage.ru_stime
    result["wall"] = time.time() - started
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        last = [line.strip() for line in lines if line.strip()]
        result["failure"] = f"lane.py exited with code {code}" + (f" ({last[-1]})" if last else "")
    else:
        try:
            result["figures"] = prbs31.read_figures("".join(lines), FIGURES + (TONE_FIGURES if die == "tx" else ()))
        except ValueError as error:
            result["failure"] = str(error)
    print(f"{BENCH}: {label}: " + (f"failed: {result['failure']}" if "failure" in result else
                                   f"finished, {result['cpu']:.0f} CPU-s"), flush=True)
    return result


def failures_of(runs):
    found = [f"the lane {run['label']} failed: {run['failure']}" for run in runs if "failure" in run]
    for run in runs:
        if "failure" not in run and run["figures"]["errors"] != 0:
            found.append(f"the lane {run['label']} has {run['figures']['errors']:.0f} errors")
    return found


def report(runs, origin, failures, millivolts, seed, jobs=JOBS):
    lines = ["# Lane with supply noise", "",
             f"Each run is the whole transistor lane (`benches/lane.py --supply-noise DIE`) with {millivolts:g} mV "
             "peak to peak of band-limited noise on every supply source of one die, the other die's supplies "
             "quiet. The noise is flat with random phases from 1 MHz to 2 GHz, made by an inverse FFT over a "
             f"1 µs record at 25 ps steps from seed {seed} and each source's own name, and scaled to its peak to "
             "peak over the run. The TX run adds a tone at 1/(2 D), where D is the model's clock-to-data delay "
             "at the trained codes in whole UI, on all TX supplies in one phase. The tone takes four fifths of "
             "the peak to peak before the sum is scaled, because 2 sin(π f D) is largest there and the TX's "
             "data and clock edges leave D apart. Block runs, fit and training see clean supplies, so the codes "
             "are the plain lane's.", "",
             "The sampling instant's excursion is the peak to peak, over the compared bits, of each slicer's "
             "clock crossing plus its aperture less the slicer-input crossing that starts the bit it samples "
             "and half a UI; the worse slicer is given. The run also simulates the same deck without the noise, "
             "whose excursion is the plain lane's, and pairs every sample with the plain deck's, which gives "
             "the noise's own share with the pattern's timing cancelled. Every figure is schematic.", ""]
    if failures:
        lines += [f"**The run failed.** {'; '.join(failures)}. `make supply-noise` exits with an error.", ""]
    else:
        lines += ["Every lane ran without errors.", ""]
    lines += ["| Corner | Die | Errors / bits | Eye height (mV) | Eye width (UI) | Phase error (ps) | "
              "Excursion, noise / plain / noise's own (ps) | Noise at TX / RX (mVpp) | Tone (MHz, mVpp) | "
              "D (ps, UI) | CPU (s) |", "|---" * 11 + "|"]
    for run in runs:
        if "failure" in run:
            lines.append(f"| {run['corner']} | {run['die'].upper()} | failed |" + " |" * 8)
            continue
        figures = run["figures"]
        tone = (f"{figures['supply_noise_tone_mhz']:.1f}, {figures['supply_noise_tone_mvpp']:.2f}"
                if run["die"] == "tx" else "none")
        lines.append(f"| {run['corner']} | {run['die'].upper()} | {figures['errors']:.0f} / {figures['bits']:.0f} | "
                     f"{figures['eye_height_mv']:.2f} | {figures['eye_width_ui']:.3f} | "
                     f"{figures['phase_error_ps']:.2f} | {figures['sampling_excursion_ps']:.2f} / "
                     f"{figures['sampling_excursion_plain_ps']:.2f} / {figures['sampling_excursion_noise_ps']:.2f} | "
                     f"{figures['supply_noise_tx_mvpp']:.2f} / {figures['supply_noise_rx_mvpp']:.2f} | {tone} | "
                     f"{figures['clock_to_data_delay_ps']:.1f}, {figures['clock_to_data_edges_ui']:.0f} | "
                     f"{run['cpu']:.0f} |")
    lines += [""]
    above = sorted({run["corner"] for run in runs if run["die"] == "tx" and "failure" not in run
                    and run["figures"]["supply_noise_tone_mhz"] > 2000.0})
    if above:
        lines += [f"At {', '.join(above)} D is under 4 UI, so the tone lies above the noise's 2 GHz band, where "
                  "2 sin(π f D) is largest. `--noise-tone-mhz 2000` puts it at the band's edge.", ""]
    lines += records.run_section(
        origin, "This file was written by `sweeps/supply_noise.py` at the end of the run below. Run `make "
        "supply-noise` to repeat it.", [("lanes at once", str(jobs))])
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="The transistor lane with seeded supply noise on the RX and on the "
                                                 "TX die at each corner.")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--dies", default=",".join(DIES))
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--noise-seed", type=int, default=1)
    parser.add_argument("--noise-mvpp", type=float, default=10.0)
    parser.add_argument("--folder", default=str(ROOT / "build" / BENCH))
    parser.add_argument("--results", default=str(ROOT / "doc" / "results" / "supply_noise.md"))
    args = parser.parse_args()
    started = time.time()
    origin = records.provenance(BENCH)
    corners = [name for name in args.corners.split(",") if name]
    dies = [name for name in args.dies.split(",") if name]
    if not corners or not dies or set(dies) - set(DIES) or args.jobs < 1:
        fail(f"give at least one corner, dies among {', '.join(DIES)} and one job or more")
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runs = [(corner, die) for corner in corners for die in dies]
    print(f"{BENCH}: {len(runs)} noise lanes, {args.jobs} at once, tree at {origin['commit']} ({origin['state']})",
          flush=True)
    extra = ["--noise-seed", str(args.noise_seed), "--noise-mvpp", f"{args.noise_mvpp:g}"]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda pair: lane_run(*pair, folder, extra), runs))
    failures = failures_of(results)

    # Write the results, failed or not
    records.close(origin, started)
    Path(args.results).parent.mkdir(parents=True, exist_ok=True)
    Path(args.results).write_text(report(results, origin, failures, args.noise_mvpp, args.noise_seed, args.jobs))
    print(f"{BENCH}: wrote {args.results}", flush=True)
    for run in results:
        if "failure" not in run:
            print(f"errors_{run['label']} = {run['figures']['errors']:.0f}")
            print(f"sampling_excursion_noise_{run['label']}_ps = {run['figures']['sampling_excursion_noise_ps']:.2f}")
    print(f"lane_failures = {len(failures)}")
    print(f"cpu_seconds = {origin['cpu']:.0f}")
    if failures:
        fail("; ".join(failures))


if __name__ == "__main__":
    main()

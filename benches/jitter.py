#!/usr/bin/env python3
"""Jitter transfer of the forwarded clock on the model"""

import argparse
import math
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import deck  # noqa: E402
import fit  # noqa: E402
import lane  # noqa: E402
import prbs31  # noqa: E402
import train  # noqa: E402
from measure import noise  # noqa: E402

BENCH = "jitter"
CORNERS = ("tt", "ss", "ff")
TONES = np.geomspace(10e6, 2e9, 12)
AMPLITUDE_PS = 2.0
DECKS = 2

# A point is off the curve when its gain differs from 2 sin(pi f D) by more than this. The
# model's paths are pure delays, so a larger difference is a fault of the model or the bench.
TOLERANCE = 0.03

FIGURES = ("train_word_clocks", "train_done", "delay_code", "duty_code", "clock_lane_ps", "pad_latency_ps",
           "data_latency_ps", "clock_latency_a_ps", "clock_latency_b_ps", "amplitude_ps", "final_delay", "final_duty",
           "tones")
TONE = re.compile(r"^tone (\d+) (\S+) (\S+) (\S+) (\S+)$")
EDGE = re.compile(r"^edge ([xab]) (\S+)$")


def fail(message):
    print(f"{BENCH}: {message}", file=sys.stderr)
    sys.exit(1)


# ---- Clock lane stand-in

def read_parameters(path):
    """Scalars and the route's taps of a model parameter file."""
    scalars, taps = {}, []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "route_tap":
            if len(words) != 3 or int(words[1]) != len(taps):
                raise ValueError(f"{path}: route taps out of order at {line!r}")
            taps.append(float(words[2]))
        elif words[0] in ("clk_dly", "trim", "rx_duty"):
            continue
        elif len(words) == 2:
            scalars[words[0]] = float(words[1])
        else:
            raise ValueError(f"{path}: unreadable line {line!r}")
    if not taps:
        raise ValueError(f"{path} has no route taps")
    return scalars, np.array(taps)


def far_step(scalars, taps, steps=1024):
    """The step at the far pads for a unit change of the driver's level, on a 1 ps grid, built as
    the model builds it: tx_drv's first-order edge, crdw's zero-pole pair and the route's taps."""
    grid = np.arange(steps)
    drive = scalars["tx_drv_amplitude_v"] * (1.0 - np.exp(-grid / scalars["tx_drv_edge_ps"]))
    decay = math.exp(-1.0 / scalars["crdw_pole_ps"])
    share = scalars["crdw_zero_ps"] / scalars["crdw_pole_ps"]
    wire, lowpass, previous = np.empty(steps), 0.0, 0.0
    for n in range(steps):
        lowpass = decay * lowpass + (1.0 - decay) * 0.5 * (drive[n] + previous)
        previous = drive[n]
        wire[n] = scalars["crdw_gain"] * (share * drive[n] + (1.0 - share) * lowpass)
    width = int(scalars["route_step_ps"])
    if width < 1 or width != scalars["route_step_ps"]:
        raise ValueError("route taps must lie a whole number of ps apart")
    triangle = 1.0 - np.abs(np.arange(1 - width, width)) / width
    smooth = np.convolve(wire, triangle)[width - 1:width - 1 + steps]
    far = np.zeros(steps)
    for k, tap in enumerate(taps):
        if k * width < steps:
            far[k * width:] += tap * smooth[:steps - k * width]
    return far


def half_peak(step):
    """The first time (grid points) at which a step response reaches half its peak."""
    step = np.asarray(step, dtype=float)
    peak = step.max()
    if peak <= 0:
        raise ValueError("the step response never rises")
    index = int(np.flatnonzero(step >= peak / 2)[0])
    if index == 0:
        return 0.0
    return index - 1 + (peak / 2 - step[index - 1]) / (step[index] - step[index - 1])


def data_pad_latency_ps(scalars, taps):
    """The data path's latency from a TX ck8 edge to the half-peak crossing at the far pads: the
    last multiplexer, the driver's level change (ln 2 edge times before its crossing) and the
    crdw and route's step."""
    return (scalars["ser_mux2_ps"] + scalars["tx_drv_ps"] - 0.6931 * scalars["tx_drv_edge_ps"]
            + half_peak(far_step(scalars, taps)))


# ---- Measurement

def sinusoid(moments, values, frequency, trend=None):
    """Least-squares fit of values = a cos(2 pi f t) + b sin(2 pi f t) + c, plus d times trend
    when one is given; returns the amplitude sqrt(a^2 + b^2) and the residual's rms."""
    moments = np.asarray(moments, dtype=float)
    values = np.asarray(values, dtype=float)
    if moments.size != values.size or moments.size < 8:
        raise ValueError("a fit needs at least 8 points, one value each")
    angle = 2 * np.pi * frequency * moments
    columns = [np.cos(angle), np.sin(angle), np.ones_like(moments)]
    if trend is not None:
        columns.append(np.asarray(trend, dtype=float))
    basis = np.column_stack(columns)
    solution, _, _, _ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ solution
    return float(np.hypot(solution[0], solution[1])), float(np.sqrt(np.mean(residual ** 2)))


def transfer(tone, sent, samples, data_latency, clock_latency, ui):
    """Gain from the TX clock's phase modulation to the sampling instant against the data's
    arrival over one tone, and the clock-to-data delay D (all times in ps).

    sent are the ck8 edge times, each of which sends one bit; samples maps each slicer to its
    sampling instants. A bit sent at t_n arrives at the slicer input from t_n + data_latency, and
    a sample belongs to the bit whose arrival it follows. The error is the sample's offset from
    that bit's centre. The TX modulation is read from the ck8 edges against a straight line,
    fitted together with it."""
    _, frequency, start, measure, stop = tone
    hertz_ps = frequency * 1e-12
    sent = np.asarray(sent, dtype=float)
    inside = sent[(sent >= start) & (sent <= stop)]
    if inside.size < 16:
        raise ValueError(f"only {inside.size} ck8 edges in the tone at {frequency:.3g} Hz")
    applied, _ = sinusoid(inside, inside, hertz_ps, trend=np.arange(inside.size))
    errors, moments, delays = [], [], []
    for side, instants in samples.items():
        instants = np.asarray(instants, dtype=float)
        instants = instants[(instants >= measure) & (instants <= stop)]
        bits = np.searchsorted(sent + data_latency, instants) - 1
        if instants.size == 0 or np.any(bits < 0):
            raise ValueError(f"slicer {side} has no sample with a bit before it in the tone at {frequency:.3g} Hz")
        launched = sent[bits]
        errors.append(instants - (launched + data_latency + ui / 2))
        moments.append(instants)
        delays.append(launched - (instants - clock_latency[side]))
    errors, moments = np.concatenate(errors), np.concatenate(moments)
    if np.max(np.abs(errors - np.median(errors))) > ui / 4:
        raise ValueError(f"a sample strays by over a quarter UI in the tone at {frequency:.3g} Hz")
    seen, residual = sinusoid(moments, errors, hertz_ps)
    return {"frequency": frequency, "applied_ps": applied, "seen_ps": seen, "gain": seen / applied,
            "residual_ps": residual, "delay_ps": float(np.mean(np.concatenate(delays)))}


def read_edges(path):
    """Tones (index, frequency Hz, start, measure, stop in ps) and the edges of each kind."""
    tones, edges = [], {"x": [], "a": [], "b": []}
    for line in Path(path).read_text().splitlines():
        if not line or line.startswith("#"):
            continue
        found = EDGE.match(line) or TONE.match(line)
        if not found:
            raise ValueError(f"{path}: unreadable line {line!r}")
        if line.startswith("edge"):
            edges[found[1]].append(prbs31.number(found[2], "an edge time"))
        else:
            values = [prbs31.number(found[index], "a tone value") for index in (2, 3, 4, 5)]
            if int(found[1]) != len(tones) or not values[1] < values[2] < values[3]:
                raise ValueError(f"{path}: tone {found[1]} is out of order")
            tones.append((int(found[1]), *values))
    if not tones or any(not times for times in edges.values()):
        raise ValueError(f"{path} holds no tone or lacks an edge kind")
    return tones, {kind: np.array(times) for kind, times in edges.items()}


# ---- Runs

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def corner_run(corner, image, folder, amplitude):
    started, cpu_before = time.time(), children_cpu()
    run = deck.setting(corner, folder / corner)
    draw = deck.mismatch_draw()
    print(f"{BENCH}: {corner}: block runs, {DECKS} decks at once", flush=True)
    measured = blocks.run(run, draw, jobs=DECKS)
    parameters = run.folder / "model.params"
    fit.parameters(measured, run.folder / "blocks.npz", parameters)

    # Compare the clock lane's measured latency with the data path's to the same pads
    scalars, taps = read_parameters(parameters)
    lane_ps = scalars["clock_lane_ps"]
    pad_ps = data_pad_latency_ps(scalars, taps)
    tones = run.folder / "tones.txt"
    tones.write_text("".join(f"{frequency:.6e}\n" for frequency in TONES))
    print(f"{BENCH}: {corner}: clock lane {lane_ps:.2f} ps from the TX ck8 to the RX clock pads, the data path "
          f"{pad_ps:.2f} ps to its own", flush=True)

    # Train from cold on the forwarded clock, then send each tone
    plusargs = dict(lane.bench_timing(measured), out=run.folder / "jitter", tones=tones, amplitude_ps=amplitude)
    arguments = [f"+params={parameters}"] + [f"+{key}={value}" for key, value in plusargs.items()]
    done = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True, cwd=run.folder)
    log = done.stdout + done.stderr
    (run.folder / "jitter.log").write_text(log)
    if done.returncode != 0 or "$finish called" not in log or re.search(r"(?m)^(ERROR|FATAL|.*error:)", log):
        fail(f"{corner}: the model run failed; see {run.folder / 'jitter.log'}")
    try:
        figures = prbs31.read_figures(log, FIGURES)
        if figures["train_done"] != 1:
            raise ValueError("training did not finish")
        for name in ("delay", "duty"):
            if figures[f"final_{name}"] != figures[f"{name}_code"]:
                raise ValueError(f"the {name} code moved from {figures[name + '_code']:.0f} to "
                                 f"{figures['final_' + name]:.0f} during the tones")
        if abs(figures["pad_latency_ps"] - pad_ps) > 0.5 or abs(figures["clock_lane_ps"] - lane_ps) > 0.01:
            raise ValueError(f"the model's latencies to the pads ({figures['pad_latency_ps']:.2f} and "
                             f"{figures['clock_lane_ps']:.2f} ps) differ from the parameter file's")
        tone_list, edges = read_edges(run.folder / "jitter.edges")
        latency = {"a": figures["clock_latency_a_ps"], "b": figures["clock_latency_b_ps"]}
        points = [transfer(tone, edges["x"], {"a": edges["a"], "b": edges["b"]}, figures["data_latency_ps"],
                          latency, scalars["ui_ps"]) for tone in tone_list]
    except (OSError, ValueError) as error:
        fail(f"{corner}: {error}")
    delay = float(np.mean([point["delay_ps"] for point in points]))
    for point in points:
        point["expected"] = float(noise.shared_gain(point["frequency"], delay * 1e-12))
        point["off"] = abs(point["gain"] - point["expected"]) > TOLERANCE
        print(f"{BENCH}: {corner}: {point['frequency'] / 1e6:8.1f} MHz  gain {point['gain']:.4f}  "
              f"2 sin(pi f D) {point['expected']:.4f}" + ("  OFF THE CURVE" if point["off"] else ""), flush=True)
    return {"corner": corner, "figures": figures, "points": points, "delay_ps": delay, "lane_ps": lane_ps,
            "pad_ps": pad_ps,
            "blocks_cpu": float(measured["cpu_seconds_total"]), "wall": time.time() - started,
            "cpu": children_cpu() - cpu_before}


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    curve = np.geomspace(TONES[0], TONES[-1], 400)
    # Draw each corner in its own line style and marker, because corners with the same D overlap
    styles = {"tt": ("tab:blue", "-", "o", 7), "ss": ("tab:red", "--", "s", 5), "ff": ("tab:green", ":", "^", 4)}
    for result in results:
        colour, line, marker, size = styles.get(result["corner"], ("black", "-", "x", 5))
        axes.plot(curve, noise.shared_gain(curve, result["delay_ps"] * 1e-12), color=colour, linestyle=line,
                  linewidth=1.2, label=f"2 sin(\u03c0 f D), {result['corner']}, D = {result['delay_ps']:.1f} ps")
        axes.plot([point["frequency"] for point in result["points"]], [point["gain"] for point in result["points"]],
                  marker, color=colour, markersize=size, markerfacecolor="none", linestyle="none",
                  label=f"model, {result['corner']}")
    axes.set_xscale("log")
    axes.set_xlabel("TX clock phase modulation frequency (Hz)")
    axes.set_ylabel("sampling instant against data / TX modulation")
    axes.set_title("Jitter transfer of the forwarded clock (model)", fontsize=10)
    axes.set_ylim(0, 2.2)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def report(results, origin, amplitude, failures):
    corners = [result["corner"] for result in results]
    header = "| Figure | " + " | ".join(corners) + " |"
    rule = "|---" * (len(corners) + 1) + "|"
    lines = ["# Jitter transfer of the forwarded clock on the model", "",
             "The TX bench clock (the PLL stand-in) carries a sinusoidal phase modulation, and the RX clock is "
             "the TX die's ck8 sent through the clock lane and the route, so both paths share the modulated edges. "
             "The model's clock lane passes every ck8 edge to the RX clock pad after `clock_lane_ps`, which the "
             "rx_clock block run measures in situ: the TX bench clock through clk_rcv, the clock lane and the "
             "route's clock pair to the RX pads, less the TX clock receiver's latency of the transmit run. The RX "
             "clock then passes clk_fwd and clk_dly.", "",
             f"The RTL trains from cold on the model fitted at each corner with the clock clean. Then each tone of "
             f"{amplitude:g} ps amplitude runs for whole periods, at least 300 ns, and each sampling instant of both "
             "slicers is taken against the centre of the bit it samples (the bit's ck8 edge plus the data path's "
             "latency to the slicer input and half a UI). The gain is the amplitude of that error's sinusoid at "
             "the tone over the amplitude of the modulation on the ck8 edges. D is the mean time by which the ck8 "
             "edge that clocks a sample precedes the edge that sent its bit. It is a whole number of UI, because "
             "every ck8 edge sends a bit and the sampler sits near the bit's centre, so the formula of the "
             "datasheet's timing budget (clk_rcv, clk_dly at the code, aperture, less rx_afe and half a UI) gives "
             "it only to within half a UI. Every figure below comes from the "
             f"model. A point is off the curve when its gain differs from 2 sin(\u03c0 f D) by more than "
             f"{TOLERANCE:g}.", ""]
    if failures:
        lines += [f"**The run failed.** {'; '.join(failures)}. `make jitter` exits with an error.", ""]
    else:
        lines += ["The run passed: every point lies on its corner's curve.", ""]
    rows = [("delay code trained on the forwarded clock", lambda r: f"{r['figures']['delay_code']:.0f}"),
            ("clock lane, TX ck8 to RX clock pad (ps)", lambda r: f"{r['lane_ps']:.2f}"),
            ("data path, TX ck8 to the half-peak crossing at the far pads (ps)", lambda r: f"{r['pad_ps']:.2f}"),
            ("data path, TX ck8 to the slicer input (ps)", lambda r: f"{r['figures']['data_latency_ps']:.2f}"),
            ("clock path, TX ck8 to slicer A's sampling instant (ps)",
             lambda r: f"{r['figures']['clock_latency_a_ps']:.2f}"),
            ("clock-to-data delay D (ps)", lambda r: f"{r['delay_ps']:.1f}"),
            ("frequency of the largest gain, 1 / (2 D) (GHz)", lambda r: f"{1e3 / (2 * r['delay_ps']):.2f}"),
            ("training from cold (word clocks)", lambda r: f"{r['figures']['train_word_clocks']:.0f}"),
            ("CPU time, block runs / whole corner (s)",
             lambda r: f"{r['blocks_cpu']:.0f} / {r['cpu']:.0f}")]
    lines += [header, rule] + [f"| {name} | " + " | ".join(form(r) for r in results) + " |" for name, form in rows]
    lines += ["", "## Transfer", "",
              "| Frequency (MHz) | " + " | ".join(f"{corner} model | {corner} 2 sin(\u03c0 f D)" for corner in corners)
              + " |", "|---" * (2 * len(corners) + 1) + "|"]
    for index, frequency in enumerate(TONES):
        cells = []
        for result in results:
            point = result["points"][index]
            cells += [f"{point['gain']:.4f}" + (" (off)" if point["off"] else ""), f"{point['expected']:.4f}"]
        lines.append(f"| {frequency / 1e6:.1f} | " + " | ".join(cells) + " |")
    lines += ["", "![Jitter transfer of the forwarded clock on the model](../plots/jitter_transfer.png)", "",
              "With an independent RX clock the gain would be 1 at every frequency. Below about 1 / (6 D) the "
              "shared clock's jitter is mostly cancelled, and near 1 / (2 D) it reaches the sampler doubled.", "",
              "## Run", "",
              "This file and `doc/plots/jitter_transfer.png` were written by `benches/jitter.py` at the end of "
              "the run below. Run `make jitter` to repeat it.", "",
              "| Item | Value |", "|---|---|",
              f"| date | {origin['date']} |", f"| command | `{origin['command']}` |",
              f"| commit | {origin['commit']} |", f"| tree | {origin['state']} |",
              f"| CPU time of the whole run (s) | {origin['cpu']:.0f} |",
              f"| wall time of the whole run (s) | {origin['wall']:.0f} |", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Jitter transfer from a sinusoidal phase modulation of the TX bench "
                                                 "clock to the sampling instant against the data, on the model "
                                                 "with the forwarded clock, at each corner.")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--amplitude-ps", type=float, default=AMPLITUDE_PS)
    parser.add_argument("--folder", default=str(ROOT / "build" / BENCH))
    parser.add_argument("--results", default=str(ROOT / "doc" / "results" / "jitter.md"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "plots" / "jitter_transfer.png"))
    args = parser.parse_args()
    started = time.time()
    origin = prbs31.provenance()
    corners = [name for name in args.corners.split(",") if name]
    if not corners or args.amplitude_ps <= 0:
        fail("give at least one corner and a positive amplitude")
    print(f"{BENCH}: {len(TONES)} tones from {TONES[0] / 1e6:g} MHz to {TONES[-1] / 1e9:g} GHz at {', '.join(corners)}, "
          f"tree at {origin['commit']} ({origin['state']})", flush=True)
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        image = train.compile_testbench(folder, "jitter_tb")
    except RuntimeError as error:
        fail(str(error))
    results = [corner_run(corner, image, folder, args.amplitude_ps) for corner in corners]

    # Write the results, failed or not
    failures = [f"at {result['corner']} the point at {point['frequency'] / 1e6:.1f} MHz is off the curve "
                f"({point['gain']:.4f} against {point['expected']:.4f})"
                for result in results for point in result["points"] if point["off"]]
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    origin["cpu"] = sum(item.ru_utime + item.ru_stime for item in usage)
    origin["wall"] = time.time() - started
    plot(results, args.plot)
    Path(args.results).parent.mkdir(parents=True, exist_ok=True)
    Path(args.results).write_text(report(results, origin, args.amplitude_ps, failures))
    print(f"{BENCH}: wrote {args.results} and {args.plot}", flush=True)
    print(f"\n{'MHz':>9} " + " ".join(f"{corner + ' model':>10} {corner + ' curve':>10}" for corner in corners))
    for index, frequency in enumerate(TONES):
        print(f"{frequency / 1e6:9.1f} " + " ".join(f"{r['points'][index]['gain']:10.4f} "
                                                    f"{r['points'][index]['expected']:10.4f}" for r in results))
    for result in results:
        print(f"delay_ps_{result['corner']} = {result['delay_ps']:.2f}")
    print(f"points_off_curve = {len(failures)}")
    print(f"cpu_seconds = {origin['cpu']:.0f}")
    if failures:
        fail("; ".join(failures))


if __name__ == "__main__":
    main()

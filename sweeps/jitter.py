#!/usr/bin/env python3
"""Jitter transfer of the forwarded clock on the model"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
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
import records  # noqa: E402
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

# Transistor lanes: the plain lane, then each tone of the TX bench clock as (ps, MHz), two at once
LANE_CORNER = "tt"
LANE_TONES = ((5.0, 100.0), (1.0, 1000.0))
LANE_SEED = 1
LANE_JOBS = 2
LANE_FIGURES = ("errors", "bits", "model_errors", "eye_height_mv", "eye_width_ui", "phase_error_a_ps",
                "phase_error_b_ps", "stream_setup_ps", "stream_hold_ps", "cpu_seconds")
LANE_CODES = ("trim_a_code", "trim_b_code", "delay_code", "duty_code", "rp_code", "slip")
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


def matched(base, moved, tolerance):
    """Each edge of moved paired with the nearest edge of base, kept where the two are each
    other's nearest and less than tolerance apart. Returns the base edges and the shifts."""
    base, moved = np.asarray(base, dtype=float), np.asarray(moved, dtype=float)
    if base.size < 2 or moved.size < 2:
        raise ValueError("too few edges to pair")

    def nearest(points, targets):
        index = np.clip(np.searchsorted(points, targets), 1, points.size - 1)
        return np.where(targets - points[index - 1] < points[index] - targets, index - 1, index)

    forward = nearest(base, moved)
    backward = nearest(moved, base[forward])
    shift = moved - base[forward]
    keep = (backward == np.arange(moved.size)) & (np.abs(shift) < tolerance)
    return base[forward][keep], shift[keep]


def phasor(moments, values, frequency):
    """Complex amplitude P of values = Re(P exp(2j pi f t)) + c by least squares, and the
    residual's rms."""
    moments, values = np.asarray(moments, dtype=float), np.asarray(values, dtype=float)
    if moments.size < 8:
        raise ValueError("a fit needs at least 8 points")
    angle = 2 * np.pi * frequency * moments
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(moments)])
    solution, _, _, _ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ solution
    return complex(solution[0], -solution[1]), float(np.sqrt(np.mean(residual ** 2)))


def lane_transfer(plain, toned, ui):
    """The tone's transfer from ck8 to the sampling instant against the data, from the edges of a
    plain lane and a toned lane (tone.npz of lane.py, times in s). Every edge of the toned run is
    taken against the same edge of the plain run, so that the deterministic jitter of both runs
    cancels. The data's shift at a sample is that of its bit's leading crossing, half a UI
    earlier, as in the model's measure, taken from the sinusoid fitted to the crossings' shifts
    because a bit without a change has no crossing of its own. Returns amplitudes and latencies
    in ps."""
    frequency = float(toned["tone"][1])
    start, stop = (float(value) for value in plain["window"])
    if np.max(np.abs(np.asarray(toned["window"]) - plain["window"])) > 1e-12:
        raise ValueError("the toned lane's compared window differs from the plain lane's")
    tolerance = ui / 4

    def inside(moments, shifts, margin=0.0):
        keep = (moments >= start - margin) & (moments <= stop + margin)
        return moments[keep], shifts[keep]

    sent, sent_shift = inside(*matched(plain["ck8"], toned["ck8"], tolerance))
    crossing, crossing_shift = inside(*matched(plain["slicer"], toned["slicer"], tolerance), 2 * ui)
    pairs = [inside(*matched(plain[f"sample_{side}"], toned[f"sample_{side}"], tolerance)) for side in ("a", "b")]
    samples = np.concatenate([moments for moments, _ in pairs])
    sample_shift = np.concatenate([shifts for _, shifts in pairs])
    if samples.size < 0.9 * (stop - start) / ui:
        raise ValueError(f"only {samples.size} sampling instants pair up between the two lanes")
    omega = 2 * np.pi * frequency
    applied, applied_rms = phasor(sent, sent_shift, frequency)
    clock, _ = phasor(samples, sample_shift, frequency)
    data, data_rms = phasor(crossing, crossing_shift, frequency)
    offset = float(np.mean(crossing_shift - np.real(data * np.exp(1j * omega * crossing))))
    errors = sample_shift - (np.real(data * np.exp(1j * omega * (samples - ui / 2))) + offset)
    error, residual = phasor(samples, errors, frequency)

    # Give no latency to a path that carries under a tenth of the tone, because its phase is noise
    def latency(moved):
        if abs(moved) < 0.1 * abs(applied):
            return float("nan")
        return float((np.angle(applied / moved) / omega) % (1 / frequency)) * 1e12

    clock_ps, data_ps = latency(clock), latency(data)
    return {"frequency": frequency, "applied_ps": abs(applied) * 1e12, "applied_rms_ps": applied_rms * 1e12,
            "sample_ps": abs(clock) * 1e12, "data_ps": abs(data) * 1e12, "data_rms_ps": data_rms * 1e12,
            "error_ps": abs(error) * 1e12,
            "error_pp_ps": float(np.ptp(errors)) * 1e12, "residual_ps": residual * 1e12,
            "gain": abs(error) / abs(applied), "clock_latency_ps": clock_ps, "data_latency_ps": data_ps,
            "delay_ps": clock_ps - data_ps - ui / 2 * 1e12, "samples": int(samples.size)}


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
    try:
        log, _ = train.run_testbench(image, arguments, run.folder / "jitter.log", run.folder)
    except RuntimeError:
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


def lane_run(label, amplitude_ps, megahertz, folder):
    """One transistor lane through lane.py with its progress echoed; its figures and edges, or
    the reason it failed."""
    command = [sys.executable, str(ROOT / "benches" / "lane.py"), "--corner", LANE_CORNER, "--folder",
               str(folder / label), "--tone-ps", f"{amplitude_ps:g}", "--tone-mhz", f"{megahertz:g}",
               "--tone-seed", str(LANE_SEED)]
    result = {"label": label, "tone_ps": amplitude_ps, "mhz": megahertz}
    started = time.time()
    print(f"{BENCH}: lane {label}: started", flush=True)
    lines = []
    with open(folder / f"{label}.log", "w") as log:
        # Run each lane's block decks one at a time, because two lanes run at once.
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   env=dict(os.environ, BLOCKS_JOBS="1"))
        for line in process.stdout:
            log.write(line)
            lines.append(line)
            if line.startswith("lane: "):
                print(f"{BENCH}: lane {label}: {line[6:].rstrip()}", flush=True)
        _, status, usage = os.wait4(process.pid, 0)
    result["cpu"] = usage.ru_utime + usage.ru_stime
    result["wall"] = time.time() - started
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        last = [line.strip() for line in lines if line.strip()]
        result["failure"] = f"lane.py exited with code {code}" + (f" ({last[-1]})" if last else "")
    else:
        try:
            result["figures"] = prbs31.read_figures("".join(lines), LANE_FIGURES + LANE_CODES)
            with np.load(folder / label / "tone.npz") as edges:
                result["edges"] = {name: edges[name] for name in edges.files}
            deck_text = (folder / label / "lane.sp").read_text()
            result["bench_rx_clock"] = re.search(r"(?m)^Brck[pn] ", deck_text) is not None
        except (OSError, ValueError) as error:
            result["failure"] = str(error)
    print(f"{BENCH}: lane {label}: " + (f"failed: {result['failure']}" if "failure" in result else
                                        f"finished, {result['cpu']:.0f} CPU-s"), flush=True)
    return result


def lane_part(folder, ui):
    """The plain lane and each tone on transistors; the runs, the transfer of each tone and the
    failures."""
    folder.mkdir(parents=True, exist_ok=True)
    specifications = [("plain", 0.0, LANE_TONES[0][1])] + [(f"tone_{megahertz:g}mhz", amplitude, megahertz)
                                                         for amplitude, megahertz in LANE_TONES]
    print(f"{BENCH}: {len(specifications)} transistor lanes at {LANE_CORNER}, {LANE_JOBS} at once", flush=True)
    # Start the last tone beside the plain lane, because a fast tone's deck takes the longest
    order = [0] + list(range(len(specifications) - 1, 0, -1))
    with ThreadPoolExecutor(max_workers=LANE_JOBS) as pool:
        futures = {index: pool.submit(lane_run, *specifications[index], folder) for index in order}
        runs = [futures[index].result() for index in range(len(specifications))]
    failures = [f"the lane {run['label']} failed: {run['failure']}" for run in runs if "failure" in run]
    good = [run for run in runs if "failure" not in run]
    for run in good:
        if run["figures"]["errors"] != 0:
            failures.append(f"the lane {run['label']} has {run['figures']['errors']:.0f} errors")
        moved = [name for name in LANE_CODES if run["figures"][name] != good[0]["figures"][name]]
        if moved:
            failures.append(f"the lane {run['label']} trained to other codes ({', '.join(moved)}) than "
                            f"the lane {good[0]['label']}")
    transfers = {}
    plain = runs[0]
    for run in runs[1:]:
        if "failure" in plain or "failure" in run:
            continue
        try:
            transfers[run["label"]] = lane_transfer(plain["edges"], run["edges"], ui)
        except ValueError as error:
            failures.append(f"the transfer of {run['label']} could not be measured: {error}")
    return runs, transfers, failures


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


def lane_section(lanes, results):
    """The transistor lanes' part of the results."""
    runs, transfers, _ = lanes
    model = {result["corner"]: result["delay_ps"] for result in results}
    lines = [f"## Transistor lane at {LANE_CORNER}", "",
             f"The whole lane runs on transistors at {LANE_CORNER} on the same tree, once plain and once with each "
             "tone below on the TX bench clock. A tone moves every edge of the bench clock by "
             f"A sin(2\u03c0 f t + \u03c6), with \u03c6 drawn from seed {LANE_SEED}, and the aggressors' edges "
             "move with it. Block runs, fit and training see the clean clock, so every run trains to the same "
             "codes. The model's replay of the same bits (model errors) has no tone.", "",
             "Each edge of a toned run is compared with the same edge of the plain run, so the deterministic jitter "
             "(ISI, crosstalk, duty cycle) cancels and only the tone's effect remains. The applied modulation is "
             "read at ck8 on the TX die, the data at the zero crossings of the slicer input, and each slicer's "
             "sampling instant at its clock's crossing plus the aperture. A sample's error is its shift less the "
             "shift of its bit's leading crossing half a UI earlier, as on the model, and the gain is the error's "
             "sinusoid over the applied one. D is the clock path's latency from ck8 to the sampling instant less "
             "the data path's latency from ck8 to the slicer input and half a UI, both from the phases of the "
             "fitted sinusoids.", "",
             "The data streams come from the bench and are taken by the serialiser's input latches at the ck4 "
             "rises, which move with the tone. The margins below give how close their edges come to those rises. "
             "Note that the lane bench folds its eye on a fixed UI grid, so the data's own wander with a slow tone "
             "narrows the eye height and width below even where the sampler follows the data.", ""]
    if any(run.get("bench_rx_clock") for run in runs):
        lines += ["**These lanes do not forward their clock.** Their RX clock is the bench's own source, which "
                  "carries no tone, so the sampler sees the whole modulation and a gain near 1 is expected.", ""]
    labels = [run["label"] for run in runs]

    def cell(run, form):
        return "failed" if "failure" in run else form(run)

    rows = [("tone on the TX bench clock", lambda r: "none" if r["tone_ps"] == 0 else
             f"{r['tone_ps']:g} ps at {r['mhz']:g} MHz"),
            ("errors / bits", lambda r: f"{r['figures']['errors']:.0f} / {r['figures']['bits']:.0f}"),
            ("model errors", lambda r: f"{r['figures']['model_errors']:.0f}"),
            ("eye height (mV)", lambda r: f"{r['figures']['eye_height_mv']:.2f}"),
            ("eye width (UI)", lambda r: f"{r['figures']['eye_width_ui']:.3f}"),
            ("phase error of slicer A (ps)", lambda r: f"{r['figures']['phase_error_a_ps']:.2f}"),
            ("phase error of slicer B (ps)", lambda r: f"{r['figures']['phase_error_b_ps']:.2f}"),
            ("data streams' edges before every ck4 rise, least (ps)",
             lambda r: f"{r['figures']['stream_setup_ps']:.1f}"),
            ("data streams' edges after every ck4 rise, least (ps)",
             lambda r: f"{r['figures']['stream_hold_ps']:.1f}"),
            ("trims A and B, delay, duty and Rp codes, slip",
             lambda r: ", ".join(f"{r['figures'][name]:.0f}" for name in LANE_CODES)),
            ("CPU time (s)", lambda r: f"{r['cpu']:.0f}"),
            ("wall time (s)", lambda r: f"{r['wall']:.0f}")]
    lines += records.table("Figure", labels, [(name, lambda run, form=form: cell(run, form)) for name, form in rows],
                           runs)
    if not transfers:
        return lines + ["", "No tone's transfer was measured.", ""]
    delay = model.get(LANE_CORNER)
    labels = list(transfers)
    rows = [("applied modulation at ck8 (ps)", lambda t: f"{t['applied_ps']:.3f}"),
            ("residual of its fit (ps rms)", lambda t: f"{t['applied_rms_ps']:.3f}"),
            ("sampling instants' shift (ps)", lambda t: f"{t['sample_ps']:.3f}"),
            ("data's shift at the slicer input (ps)", lambda t: f"{t['data_ps']:.3f}"),
            ("residual of its fit (ps rms)", lambda t: f"{t['data_rms_ps']:.3f}"),
            ("sampling instant against the data (ps)", lambda t: f"{t['error_ps']:.3f}"),
            ("the same, peak to peak over the compared bits (ps)", lambda t: f"{t['error_pp_ps']:.3f}"),
            ("residual of its fit (ps rms)", lambda t: f"{t['residual_ps']:.3f}"),
            ("gain, measured", lambda t: f"{t['gain']:.4f}"),
            ("clock path, ck8 to the sampling instant (ps)", lambda t: f"{t['clock_latency_ps']:.1f}"),
            ("data path, ck8 to the slicer input (ps)", lambda t: f"{t['data_latency_ps']:.1f}"),
            ("D from these latencies (ps)", lambda t: f"{t['delay_ps']:.1f}"),
            ("2 sin(\u03c0 f D) at that D",
             lambda t: f"{noise.shared_gain(t['frequency'], t['delay_ps'] * 1e-12):.4f}")]
    if delay is not None:
        rows.append((f"2 sin(\u03c0 f D) at the model's D at {LANE_CORNER}, {delay:.1f} ps",
                     lambda t: f"{noise.shared_gain(t['frequency'], delay * 1e-12):.4f}"))
    rows.append(("sampling instants compared", lambda t: f"{t['samples']}"))
    lines += [""] + records.table("Transfer", labels, rows, [transfers[label] for label in labels])
    return lines + [""]


def report(results, origin, amplitude, failures, lanes=None):
    corners = [result["corner"] for result in results]
    lines = ["# Jitter transfer of the forwarded clock", "",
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
             "it only to within half a UI. Every figure of this part and of the Transfer section comes from the "
             f"model. A point is off the curve when its gain differs from 2 sin(\u03c0 f D) by more than "
             f"{TOLERANCE:g}.", ""]
    if failures:
        lines += [f"**The run failed.** {'; '.join(failures)}. `make jitter` exits with an error.", ""]
    elif lanes:
        lines += ["The run passed: every point lies on its corner's curve, and every transistor lane ran "
                  "without errors on the same codes.", ""]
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
    lines += records.table("Figure", corners, rows, results)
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
              "shared clock's jitter is mostly cancelled, and near 1 / (2 D) it reaches the sampler doubled.", ""]
    if lanes:
        lines += lane_section(lanes, results)
    lines += records.run_section(
        origin, "This file and `doc/plots/jitter_transfer.png` were written by `sweeps/jitter.py` at the end of "
        "the run below. Run `make jitter` to repeat it.")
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
    parser.add_argument("--no-lane", action="store_true", help="leave out the transistor lanes")
    args = parser.parse_args()
    started = time.time()
    origin = records.provenance(BENCH)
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
    failures = [f"at {result['corner']} the point at {point['frequency'] / 1e6:.1f} MHz is off the curve "
                f"({point['gain']:.4f} against {point['expected']:.4f})"
                for result in results for point in result["points"] if point["off"]]
    off_curve = len(failures)

    # Run the transistor lanes on the same tree
    lanes = None
    if not args.no_lane:
        lanes = lane_part(folder / "lane", deck.UI)
        failures += lanes[2]

    # Write the results, failed or not
    records.close(origin, started)
    plot(results, args.plot)
    Path(args.results).parent.mkdir(parents=True, exist_ok=True)
    Path(args.results).write_text(report(results, origin, args.amplitude_ps, failures, lanes))
    print(f"{BENCH}: wrote {args.results} and {args.plot}", flush=True)
    print(f"\n{'MHz':>9} " + " ".join(f"{corner + ' model':>10} {corner + ' curve':>10}" for corner in corners))
    for index, frequency in enumerate(TONES):
        print(f"{frequency / 1e6:9.1f} " + " ".join(f"{r['points'][index]['gain']:10.4f} "
                                                    f"{r['points'][index]['expected']:10.4f}" for r in results))
    for result in results:
        print(f"delay_ps_{result['corner']} = {result['delay_ps']:.2f}")
    if lanes:
        for label, point in lanes[1].items():
            print(f"lane_gain_{label} = {point['gain']:.4f}")
    print(f"points_off_curve = {off_curve}")
    if lanes:
        print(f"lane_failures = {len(lanes[2])}")
    print(f"cpu_seconds = {origin['cpu']:.0f}")
    if failures:
        fail("; ".join(failures))


if __name__ == "__main__":
    main()

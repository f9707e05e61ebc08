#!/usr/bin/env python3
"""PRBS31 payload on the trained model"""

import argparse
import csv
import datetime
import math
import os
import re
import resource
import shutil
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
import train  # noqa: E402
from measure.prbs import prbs  # noqa: E402

BENCH = "prbs31"
CORNERS = ("tt", "ss", "ff")
WORD_BITS = 16
BITS = 1_000_000
PROGRESS_BITS = 100_000
STATE_DONE = 6

# Assumed noise and jitter, with a fixed seed
NOISE_MV = 1.0
JITTER_PS = 0.5
NOISE_SEED = 1

# Scan of the noiseless slicer input around the sampling instants, +-40 ps in 2.5 ps steps.
# Scanning every decision would take about eight times the model's own run time, so one
# decision in 32 of each slicer is scanned.
SCAN_REACH_PS = 40.0
SCAN_STEP_PS = 2.5
SCAN_EVERY = 32

# Error rate for which the noise and jitter budgets are quoted, and the bound's confidence
TARGET_RATE = 1e-12
CONFIDENCE = 0.95

# Block decks run at once, to leave the rest of the machine to other work
DECKS = 2

FIGURES = ("train_word_clocks", "train_done", "trim_a_code", "trim_b_code", "delay_code", "slip", "noise_mv",
           "jitter_ps", "noise_seed", "words_sent", "words_compared", "bits_compared", "bit_errors", "word_errors",
           "words_skipped", "words_early", "keystream_starts", "payload_segments", "word_clocks", "final_state",
           "ui_ps", "threshold_a_mv", "threshold_b_mv", "decisions_a", "ones_a", "scanned_a", "decisions_b",
           "ones_b", "scanned_b")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SCAN = re.compile(r"^scan ([ab]) (\S+) (\S+) (\S+)$")
INSTANT = re.compile(r"^instant ([ab]) (\S+) (\S+)$")


def fail(message):
    print(f"{BENCH}: {message}", file=sys.stderr)
    sys.exit(1)


# ---- Reading the testbench's output

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite: {text!r}")
    return value


def read_log(log):
    """Figures, the instant's lowest one and highest zero (mV) of each slicer, and each slicer's
    scan (offset ps, lowest one mV, highest zero mV), from a prbs31_tb log. Every figure must be
    there exactly once, and each scan must hold at least three offsets in rising order."""
    figures, instants, scans = {}, {}, {"a": [], "b": []}
    for line in log.splitlines():
        if line.startswith("scan "):
            found = SCAN.match(line)
            if not found:
                raise ValueError(f"unreadable scan line: {line!r}")
            scans[found[1]].append([number(found[index], "a scan value") for index in (2, 3, 4)])
        elif line.startswith("instant "):
            found = INSTANT.match(line)
            if not found or found[1] in instants:
                raise ValueError(f"unreadable or repeated instant line: {line!r}")
            instants[found[1]] = (number(found[2], "the lowest one"), number(found[3], "the highest zero"))
        else:
            found = FIGURE.match(line)
            if found and found[1] in FIGURES:
                if found[1] in figures:
                    raise ValueError(f"figure {found[1]} appears twice")
                figures[found[1]] = number(found[2], found[1])
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"the log lacks {', '.join(missing)}")
    if sorted(instants) != ["a", "b"]:
        raise ValueError("the log lacks an instant line for each slicer")
    tables = {}
    for side, rows in scans.items():
        table = np.array(rows, dtype=float).reshape(-1, 3)
        if table.shape[0] < 3 or np.any(np.diff(table[:, 0]) <= 0):
            raise ValueError(f"the scan of slicer {side} holds {table.shape[0]} offsets or is out of order")
        tables[side] = table
    return figures, instants, tables


def read_words(path):
    """Words sent, from lines 'index word' (hex) with the indices 0, 1, 2, ... in order."""
    words = []
    for line in Path(path).read_text().splitlines():
        if not line or line.startswith("#"):
            continue
        parts = line.split()
        if len(parts) != 2 or not parts[0].isdigit() or int(parts[0]) != len(words):
            raise ValueError(f"{path}: unreadable or out-of-order line {line!r}")
        words.append(hex_word(parts[1], path))
    if not words:
        raise ValueError(f"{path} holds no words")
    return np.array(words, dtype=np.int64)


def read_slots(path):
    """Received slots as rows (slot, valid, word), from lines 'slot valid word' (hex)."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line or line.startswith("#"):
            continue
        parts = line.split()
        if len(parts) != 3 or not parts[0].isdigit() or parts[1] not in ("0", "1"):
            raise ValueError(f"{path}: unreadable line {line!r}")
        rows.append((int(parts[0]), int(parts[1]), hex_word(parts[2], path)))
    if not rows:
        raise ValueError(f"{path} holds no slots")
    return np.array(rows, dtype=np.int64)


def hex_word(text, path):
    if not re.fullmatch(r"[0-9a-fA-F]{4}", text):
        raise ValueError(f"{path}: {text!r} is not a 16-bit word in hex")
    return int(text, 16)


# ---- Measurement

def word_bits(words):
    """Bits of 16-bit words in the order sent, bit 0 of each word first."""
    words = np.asarray(words, dtype=np.int64)
    return ((words[:, None] >> np.arange(WORD_BITS)) & 1).astype(np.uint8).reshape(-1)


def check_prbs31(words):
    """Raise unless the words, bit 0 first, are PRBS31 (x^31 + x^28 + 1) from all ones."""
    bits = word_bits(words)
    expected = prbs(31, bits.size)
    if not np.array_equal(bits, expected):
        first = int(np.flatnonzero(bits != expected)[0])
        raise ValueError(f"the words sent leave PRBS31 at bit {first} (word {first // WORD_BITS})")


def compare_payload(sent, slots):
    """Compare each valid received slot with the word sent at the same keystream position.
    Slots must run 0, 1, 2, ... without a gap and lie within the words sent. Returns the words and
    bits compared, the bit and word errors, and the slots dropped (not valid)."""
    sent = np.asarray(sent, dtype=np.int64)
    slots = np.asarray(slots, dtype=np.int64)
    if slots.ndim != 2 or slots.shape[1] != 3 or slots.shape[0] == 0:
        raise ValueError("slots must be rows of (slot, valid, word)")
    if not np.array_equal(slots[:, 0], np.arange(slots.shape[0])):
        raise ValueError("the received slots skip or repeat a position")
    if slots[-1, 0] >= sent.size:
        raise ValueError(f"slot {slots[-1, 0]} lies beyond the {sent.size} words sent")
    if np.any((slots[:, 1] != 0) & (slots[:, 1] != 1)) or np.any((slots[:, 2] < 0) | (slots[:, 2] > 0xFFFF)):
        raise ValueError("a slot's valid flag or word is out of range")
    valid = slots[:, 1] == 1
    difference = slots[valid, 2] ^ sent[slots[valid, 0]]
    flipped = word_bits(difference)
    compared = int(np.count_nonzero(valid))
    return {"words": compared, "bits": WORD_BITS * compared, "bit_errors": int(flipped.sum()),
            "word_errors": int(np.count_nonzero(difference)), "dropped": int(np.count_nonzero(~valid))}


def poisson_cdf(errors, mean):
    """P(X <= errors) for a Poisson count X of the given mean, summed in logs so that large
    means do not underflow."""
    if mean <= 0:
        return 1.0
    counts = np.arange(errors + 1)
    factorials = np.concatenate(([0.0], np.cumsum(np.log(np.arange(1, errors + 1)))))
    logs = -mean + counts * math.log(mean) - factorials
    peak = logs.max()
    return float(min(1.0, math.exp(peak) * np.exp(logs - peak).sum()))


def rate_bound(errors, bits, confidence=CONFIDENCE):
    """Upper bound on the error rate at the given confidence, from errors in bits (Poisson).
    With no error it is -ln(1 - confidence) / bits, 3.0 / bits at 95%."""
    if isinstance(errors, bool) or int(errors) != errors or errors < 0:
        raise ValueError(f"errors must be a count, got {errors!r}")
    if bits <= 0 or errors > bits:
        raise ValueError(f"{errors} errors in {bits} bits")
    if not 0 < confidence < 1:
        raise ValueError(f"confidence must lie between 0 and 1, got {confidence}")
    low, high = 0.0, errors + 10.0 + 10.0 * math.sqrt(errors + 1)
    for _ in range(200):
        middle = (low + high) / 2
        if poisson_cdf(int(errors), middle) > 1 - confidence:
            low = middle
        else:
            high = middle
    return high / bits


def log10_tail(q):
    """log10 of the Gaussian tail Q(q) = P(X > q) for a unit normal X, also where Q underflows."""
    q = float(q)
    if not math.isfinite(q):
        raise ValueError(f"Q must be finite, got {q}")
    if q < 30:
        return math.log10(0.5 * math.erfc(q / math.sqrt(2)))

    # asymptotic series, below 1e-6 relative error from 30 up
    series = 1 - 1 / q**2 + 3 / q**4 - 15 / q**6
    return (-q * q / 2 - math.log(q * math.sqrt(2 * math.pi)) + math.log(series)) / math.log(10)


def inverse_tail(rate):
    """The Q at which the Gaussian tail equals rate (0 < rate < 0.5)."""
    if not 0 < rate < 0.5:
        raise ValueError(f"rate must lie between 0 and 0.5, got {rate}")
    target, low, high = math.log10(rate), 0.0, 50.0
    for _ in range(200):
        middle = (low + high) / 2
        if log10_tail(middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def crossing(x0, x1, y0, y1):
    """Where y, linear from (x0, y0) to (x1, y1), passes zero."""
    return x0 + (x1 - x0) * y0 / (y0 - y1)


def open_span(offsets, profile):
    """Ends (early <= 0 <= late, in the offsets' unit) of the span around offset 0 where profile
    is above zero, each placed by linear interpolation between scan points. Raises when the
    profile is not above zero at offset 0 or does not close inside the scan on either side."""
    offsets = np.asarray(offsets, dtype=float)
    profile = np.asarray(profile, dtype=float)
    if offsets.ndim != 1 or offsets.shape != profile.shape or offsets.size < 3:
        raise ValueError("offsets and profile must be equal 1-D arrays of at least three points")
    if np.any(np.diff(offsets) <= 0) or not np.all(np.isfinite(profile)):
        raise ValueError("offsets must rise and the profile must be finite")
    zero = np.flatnonzero(np.isclose(offsets, 0.0, atol=1e-9))
    if zero.size != 1:
        raise ValueError("the scan holds no offset 0")
    centre = int(zero[0])
    if profile[centre] <= 0:
        raise ValueError("the eye is closed at the sampling instant")
    closed_early = np.flatnonzero(profile[:centre] <= 0)
    closed_late = np.flatnonzero(profile[centre + 1:] <= 0)
    if closed_early.size == 0 or closed_late.size == 0:
        raise ValueError("the eye stays open to an end of the scan")
    before = int(closed_early[-1])
    after = centre + 1 + int(closed_late[0])
    early = crossing(offsets[before], offsets[before + 1], profile[before], profile[before + 1])
    late = crossing(offsets[after - 1], offsets[after], profile[after - 1], profile[after])
    return early, late


def slicer_eye(instant, scan, ui_ps):
    """Eye of one slicer against its threshold. instant is the (lowest one, highest zero) over
    every decision (mV) and scan the rows (offset ps, lowest one mV, highest zero mV) of the
    scanned decisions. Returns the eye height at the instant (mV), the eye width (UI), the margin
    from the threshold to the nearer level at the instant (mV), and the early and late timing
    margins (ps) from the instant to where the nearer level crosses the threshold."""
    lowest_one, highest_zero = instant
    scan = np.asarray(scan, dtype=float)
    if scan.ndim != 2 or scan.shape[1] != 3:
        raise ValueError("the scan must be rows of (offset, lowest one, highest zero)")
    early_raw, late_raw = open_span(scan[:, 0], scan[:, 1] - scan[:, 2])
    early, late = open_span(scan[:, 0], np.minimum(scan[:, 1], -scan[:, 2]))
    return {"height_mv": lowest_one - highest_zero, "width_ui": float(late_raw - early_raw) / ui_ps,
            "voltage_margin_mv": min(lowest_one, -highest_zero), "early_ps": float(-early), "late_ps": float(late),
            "timing_margin_ps": float(min(-early, late))}


def estimate(voltage_margin_mv, timing_margin_ps, noise_mv, jitter_ps):
    """Q of the voltage margin against the noise and of the timing margin against the jitter,
    and the log10 of the error rate that their two Gaussian tails add up to."""
    if noise_mv <= 0 or jitter_ps <= 0:
        raise ValueError("the estimate needs a positive noise and jitter")
    if voltage_margin_mv <= 0 or timing_margin_ps <= 0:
        raise ValueError("the eye is closed: the estimate needs positive margins")
    q_voltage = voltage_margin_mv / noise_mv
    q_timing = timing_margin_ps / jitter_ps
    tails = sorted((log10_tail(q_voltage), log10_tail(q_timing)))
    return {"q_voltage": q_voltage, "q_timing": q_timing,
            "log10_rate": tails[1] + math.log10(1 + 10 ** (tails[0] - tails[1]))}


def worst(entries, key):
    """The entry whose key is largest, the first of equals."""
    entries = list(entries)
    if not entries:
        raise ValueError("nothing to pick from")
    return max(entries, key=lambda entry: entry[key])


# ---- Runs

def provenance():
    """Commit and state of the tree, and the command, at the start of the run."""
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        fail("git cannot describe the tree")
    changed = [line[3:] for line in status.stdout.splitlines() if line.strip()]
    state = "clean" if not changed else (f"not clean: {len(changed)} paths changed or untracked "
                                         f"({', '.join(sorted(changed))})")
    command = " ".join([Path(sys.executable).name, os.path.relpath(sys.argv[0], ROOT)] + sys.argv[1:])
    return {"date": datetime.date.today().isoformat(), "commit": head.stdout.strip(), "state": state,
            "clean": not changed, "command": command}


def simulate(image, arguments, log_path, corner):
    """Run vvp, echo the testbench's progress lines and return its log and CPU seconds."""
    lines = []
    with open(log_path, "w") as log:
        process = subprocess.Popen(["vvp", "-n", str(image)] + arguments, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, cwd=Path(image).parent)
        for line in process.stdout:
            log.write(line)
            lines.append(line)
            if line.startswith("prbs31_tb:") or line.startswith("train_word_clocks"):
                print(f"{BENCH}: {corner}: {line.rstrip()}", flush=True)
        _, status, usage = os.wait4(process.pid, 0)
    text = "".join(lines)
    if os.waitstatus_to_exitcode(status) != 0 or "$finish called" not in text or \
            re.search(r"(?m)^(ERROR|FATAL|.*error:)", text):
        fail(f"the PRBS31 run at {corner} failed; see {log_path}")
    return text, usage.ru_utime + usage.ru_stime


def corner_run(corner, image, folder, bits, noise_mv, jitter_ps, seed):
    """Block runs, fit, training from cold and the PRBS31 payload at one corner."""
    started = time.time()
    run = deck.setting(corner, folder / corner)
    draw = deck.mismatch_draw()
    print(f"{BENCH}: {corner}: block runs, {DECKS} decks at once", flush=True)
    measured = blocks.run(run, draw, jobs=DECKS)
    fit.parameters(measured, run.folder / "blocks.npz", run.folder / "model.params")

    # Train from cold, then send PRBS31 payload
    words = -(-bits // WORD_BITS)
    prefix = run.folder / "prbs31"
    plusargs = dict(lane.bench_timing(measured), out=prefix, words=words,
                    progress_words=PROGRESS_BITS // WORD_BITS, slicer_noise_mv=noise_mv, jitter_ps=jitter_ps,
                    noise_seed=seed, scan_reach_ps=SCAN_REACH_PS, scan_step_ps=SCAN_STEP_PS, scan_every=SCAN_EVERY)
    arguments = [f"+params={run.folder / 'model.params'}"] + [f"+{key}={value}" for key, value in plusargs.items()]
    print(f"{BENCH}: {corner}: training from cold, then {words * WORD_BITS} bits of PRBS31 payload with "
          f"{noise_mv:g} mV rms slicer noise and {jitter_ps:g} ps rms jitter", flush=True)
    log, cpu = simulate(image, arguments, run.folder / "prbs31.log", corner)

    # Read the run and check it end to end
    try:
        figures, instants, scans = read_log(log)
        sent = read_words(f"{prefix}.sent")
        slots = read_slots(f"{prefix}.received")
        check_prbs31(sent)
        compared = compare_payload(sent, slots)
    except (OSError, ValueError) as error:
        fail(f"{corner}: {error}")
    if figures["train_done"] != 1:
        fail(f"{corner}: training did not finish; see {run.folder / 'prbs31.log'}")
    checks = {"final_state": STATE_DONE, "keystream_starts": 1, "payload_segments": 1, "words_early": 0,
              "noise_mv": noise_mv, "jitter_ps": jitter_ps, "noise_seed": seed}
    for name, expected in checks.items():
        if abs(figures[name] - expected) > 1e-6:
            fail(f"{corner}: {name} is {figures[name]:g}, expected {expected:g}")
    for name, key in (("bits_compared", "bits"), ("bit_errors", "bit_errors"), ("word_errors", "word_errors"),
                      ("words_skipped", "dropped")):
        if figures[name] != compared[key]:
            fail(f"{corner}: the testbench counts {name} {figures[name]:g}, the files {compared[key]}")
    if compared["bits"] < bits:
        fail(f"{corner}: only {compared['bits']} bits compared")

    # Eye and estimate of each slicer
    slicers = {}
    for side in ("a", "b"):
        try:
            eye = slicer_eye(instants[side], scans[side], figures["ui_ps"])
            slicers[side] = dict(eye, **estimate(eye["voltage_margin_mv"], eye["timing_margin_ps"], noise_mv,
                                                 jitter_ps), side=side)
        except ValueError as error:
            fail(f"{corner}: slicer {side.upper()}: {error}")
    result = {"corner": corner, "figures": figures, "compared": compared, "slicers": slicers,
              "bound": rate_bound(compared["bit_errors"], compared["bits"]),
              "worst": worst(slicers.values(), "log10_rate"),
              "blocks_cpu": float(measured["cpu_seconds_total"]), "run_cpu": cpu,
              "wall": time.time() - started}
    print(f"{BENCH}: {corner}: {compared['bits']} bits compared, {compared['bit_errors']} errors, bound "
          f"{result['bound']:.2e}, estimate 1e{result['worst']['log10_rate']:.0f} (model)", flush=True)
    return result


# ---- Results

def pair(slicers, key, form):
    return f"{format(slicers['a'][key], form)} / {format(slicers['b'][key], form)}"


def report(results, origin, noise_mv, jitter_ps, seed, target_q):
    corners = [result["corner"] for result in results]
    rows = [
        ("bits compared", lambda r: f"{r['compared']['bits']:,}"),
        ("bit errors", lambda r: f"{r['compared']['bit_errors']}"),
        ("payload words dropped by the RX as the alignment word", lambda r: f"{r['compared']['dropped']}"),
        ("95% upper bound on the error rate from the bits compared", lambda r: f"{r['bound']:.2e}"),
        ("training from cold (word clocks)", lambda r: f"{r['figures']['train_word_clocks']:.0f}"),
        ("trims A / B, delay code",
         lambda r: f"{r['figures']['trim_a_code']:.0f} / {r['figures']['trim_b_code']:.0f}, "
                   f"{r['figures']['delay_code']:.0f}"),
        ("eye height at the sampling instant, A / B (mV)", lambda r: pair(r["slicers"], "height_mv", ".1f")),
        ("eye width, A / B (UI)", lambda r: pair(r["slicers"], "width_ui", ".3f")),
        ("margin from the threshold at the instant, A / B (mV)",
         lambda r: pair(r["slicers"], "voltage_margin_mv", ".1f")),
        ("timing margin to the nearer crossing of the threshold, A / B (ps)",
         lambda r: pair(r["slicers"], "timing_margin_ps", ".1f")),
        ("Q of the voltage margin against the noise, worse slicer",
         lambda r: f"{min(s['q_voltage'] for s in r['slicers'].values()):.1f}"),
        ("Q of the timing margin against the jitter, worse slicer",
         lambda r: f"{min(s['q_timing'] for s in r['slicers'].values()):.1f}"),
        ("error-rate estimate, worse slicer", lambda r: f"1e{r['worst']['log10_rate']:.0f}"),
        (f"noise alone for {TARGET_RATE:.0e} (mV rms)",
         lambda r: f"{min(s['voltage_margin_mv'] for s in r['slicers'].values()) / target_q:.1f}"),
        (f"jitter alone for {TARGET_RATE:.0e} (ps rms)",
         lambda r: f"{min(s['timing_margin_ps'] for s in r['slicers'].values()) / target_q:.2f}"),
        ("CPU time, block runs / PRBS31 run (s)", lambda r: f"{r['blocks_cpu']:.0f} / {r['run_cpu']:.0f}"),
    ]
    scanned = min(int(r["figures"][f"scanned_{side}"]) for r in results for side in "ab")
    decided = min(int(r["figures"][f"decisions_{side}"]) for r in results for side in "ab")
    dropped = sum(r["compared"]["dropped"] for r in results)
    errors = sum(r["compared"]["bit_errors"] for r in results)
    lines = ["# PRBS31 payload on the model", "",
             "The RTL of both dies trains from cold on the model fitted at each corner, and the TX controller then "
             "carries PRBS31 (x^31 + x^28 + 1 from all ones, bit 0 of a word first) as payload through its "
             "additive scrambler. Every word that the RX descrambles is compared with the word sent at the same "
             "keystream position. The block runs, the fit and the bench timing are those of the model bench "
             "(`benches/lane.py --model`). Every figure below comes from the model, and the error rates are model "
             "estimates, not measurements of the transistor lane.", "",
             "The model adds noise and jitter that are assumed, not simulated. Each slicer decision sees "
             f"{noise_mv:g} mV rms of Gaussian input-referred noise at the slicer input, and each sampling instant "
             f"{jitter_ps:g} ps rms of Gaussian random jitter, both drawn from seed {seed} and present from the "
             "start of training. ngspice's transient carries no device noise and no noise analysis of rx_afe, the "
             "slicers or the clock path has been run, so both values stand in for one. The jitter stands for the "
             "part of the RX clock path's jitter that the forwarded clock does not share with the data. Crosstalk "
             "from the neighbouring pairs, jitter at the transmitter and supply noise are not modelled.", "",
             "| Figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    lines += [f"| {name} | " + " | ".join(form(result) for result in results) + " |" for name, form in rows]
    lines += ["",
              f"The eye height and the margin from the threshold are taken at the nominal sampling instant (clock "
              f"edge plus the slicer's aperture) on the noiseless slicer input, over every decision of the run (at "
              f"least {decided:,} a slicer). Each decision is labelled by the noiseless side of its slicer's "
              f"threshold, which is the sent bit while the eye is open. The width and the timing margins come "
              f"from a scan of ±{SCAN_REACH_PS:g} ps in {SCAN_STEP_PS:g} ps steps around one decision in "
              f"{SCAN_EVERY} of each slicer (at least {scanned:,}), with the crossings placed by linear "
              f"interpolation between steps.", "",
              "The estimate takes the worst pattern of the run as present at every bit. The voltage margin against "
              "the noise and the timing margin against the jitter each give a Q, and the estimate is the sum of "
              "their two Gaussian tails, so it ignores how noise and jitter combine near the eye's corners. "
              f"At {TARGET_RATE:.0e} the tail is at Q = {target_q:.2f}, and the last rows give the noise or the "
              "jitter that alone would bring the worse slicer there.", ""]
    if errors == 0:
        lines += [f"No bit error was found at any corner. From the bits compared alone, the error rate lies below "
                  f"the bound in the table with {CONFIDENCE:.0%} confidence, which says nothing about rates near "
                  f"{TARGET_RATE:.0e}.", ""]
    else:
        lines += [f"The run found {errors} bit errors over the corners, so the eye and the estimate above do not "
                  "describe the errors seen; read the run's log before using them.", ""]
    if dropped:
        lines += [f"Over the corners, {dropped} payload words scrambled to the alignment word (0xED14) at the "
                  "trained slip, and the RX drops such a word without passing it on. They are counted apart and "
                  "not compared.", ""]
    lines += ["## Run", "",
              "This file and `doc/results/prbs31.csv` were written by `benches/prbs31.py` at the end of the run "
              "below. Run `make prbs31` to repeat it. Each corner's block runs, parameters, log and word files are "
              "kept under the run's folder.", "",
              "| Item | Value |", "|---|---|",
              f"| date | {origin['date']} |",
              f"| command | `{origin['command']}` |",
              f"| commit | {origin['commit']} |",
              f"| tree | {origin['state']} |",
              f"| block decks at once | {DECKS} |",
              f"| CPU time of the whole run (s) | {origin['cpu']:.0f} |", ""]
    return "\n".join(lines)


def table_rows(results, noise_mv, jitter_ps, seed):
    rows = []
    for result in results:
        corner, compared = result["corner"], result["compared"]
        common = [("noise_mv_rms", noise_mv), ("jitter_ps_rms", jitter_ps), ("noise_seed", seed),
                  ("bits_compared", compared["bits"]), ("bit_errors", compared["bit_errors"]),
                  ("word_errors", compared["word_errors"]), ("words_dropped", compared["dropped"]),
                  ("rate_bound_95", f"{result['bound']:.4e}"),
                  ("train_word_clocks", int(result["figures"]["train_word_clocks"])),
                  ("delay_code", int(result["figures"]["delay_code"])),
                  ("blocks_cpu_s", round(result["blocks_cpu"], 1)), ("run_cpu_s", round(result["run_cpu"], 1))]
        rows += [(corner, "", name, value) for name, value in common]
        for side, slicer in result["slicers"].items():
            for name in ("height_mv", "width_ui", "voltage_margin_mv", "early_ps", "late_ps", "q_voltage",
                         "q_timing", "log10_rate"):
                rows.append((corner, side.upper(), name, f"{slicer[name]:.4f}"))
    return rows


def main():
    parser = argparse.ArgumentParser(description="PRBS31 payload over the model trained from cold at each corner, "
                                                 "with an error-rate estimate from assumed noise and jitter.")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--bits", type=int, default=BITS)
    parser.add_argument("--noise-mv", type=float, default=NOISE_MV, help="slicer noise at its input (mV rms)")
    parser.add_argument("--jitter-ps", type=float, default=JITTER_PS, help="sampling instant jitter (ps rms)")
    parser.add_argument("--seed", type=int, default=NOISE_SEED)
    parser.add_argument("--folder", default=str(ROOT / "build" / "prbs31"))
    parser.add_argument("--results", default=str(ROOT / "doc" / "results" / "prbs31"),
                        help="path of the results without its .md and .csv suffixes")
    args = parser.parse_args()
    started = time.time()
    origin = provenance()
    corners = [name for name in args.corners.split(",") if name]
    if not corners or args.bits < WORD_BITS or args.noise_mv <= 0 or args.jitter_ps <= 0:
        fail("give at least one corner, at least one word of bits and a positive noise and jitter")
    for tool in ("iverilog", "vvp", "ngspice"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")
    print(f"{BENCH}: {args.bits} bits at {', '.join(corners)}, tree at {origin['commit']} ({origin['state']})",
          flush=True)

    # Compile once, run each corner in turn
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        image = train.compile_testbench(folder, "prbs31_tb")
    except RuntimeError as error:
        fail(str(error))
    results = [corner_run(corner, image, folder, args.bits, args.noise_mv, args.jitter_ps, args.seed)
               for corner in corners]

    # Write the results
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    origin["cpu"] = sum(item.ru_utime + item.ru_stime for item in usage)
    target_q = inverse_tail(TARGET_RATE)
    results_path = Path(args.results)
    results_path.parent.mkdir(parents=True, exist_ok=True)
    results_path.with_suffix(".md").write_text(report(results, origin, args.noise_mv, args.jitter_ps, args.seed,
                                                      target_q))
    with open(results_path.with_suffix(".csv"), "w", newline="") as handle:
        handle.write(f"# Written by benches/prbs31.py (make prbs31) on {origin['date']}, from the tree at commit "
                     f"{origin['commit']}, {origin['state']}. Command: {origin['command']}. Model estimates.\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "slicer", "figure", "value"])
        writer.writerows(table_rows(results, args.noise_mv, args.jitter_ps, args.seed))

    print(f"{BENCH}: wrote {results_path.with_suffix('.md')} and {results_path.with_suffix('.csv')}", flush=True)
    print(f"{BENCH}: done in {time.time() - started:.0f} s wall", flush=True)
    print(f"bits_compared = {min(result['compared']['bits'] for result in results)}")
    print(f"bit_errors = {sum(result['compared']['bit_errors'] for result in results)}")
    print(f"log10_rate_estimate = {max(result['worst']['log10_rate'] for result in results):.1f}")
    print(f"cpu_seconds = {origin['cpu']:.0f}")


if __name__ == "__main__":
    main()

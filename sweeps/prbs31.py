#!/usr/bin/env python3
"""PRBS31 payload on the trained model"""

import argparse
import csv
import math
import os
import re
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
import records  # noqa: E402
import train  # noqa: E402
from measure.prbs import prbs  # noqa: E402

BENCH = "prbs31"
CORNERS = ("tt", "ss", "ff")
WORD_BITS = 16
BITS = 1_000_000
PROGRESS_BITS = 100_000

# Noise and jitter come from the noise bench at each corner, drawn from a fixed seed
NOISE_SEED = 1
NOISE_BENCH = ROOT / "benches" / "noise.py"
NOISE_FIGURES = ("afe_noise_mv", "slicer_pair_noise_mv", "slicer_noise_mv", "slicer_window_ps", "rx_clock_jitter_ps",
                 "tx_shared_jitter_ps", "tx_lane_jitter_ps", "sampling_jitter_ps", "delay_code", "cpu_seconds")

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

# Re-centring interval in word clocks, the one that the datasheet's timing budget sets
INTERVAL = 5_000

# Word clocks that the run goes on after its last word is accepted, well past the pipeline's
# depth, and the most it waits for the RX to be back in a payload session
DRAIN_WORDS = 128
RESUME_LIMIT = 4096

# An unplaced delivered word equal to one of this many accepted words before the word
# expected next is taken as repeated. It covers the RX pipeline's depth several times over,
# and a wrong word falls on one of them by chance about once in a thousand.
REPEAT_REACH = 64

# Largest gap between placed words that is paired by the fewest changes; a larger one is
# paired in order
ALIGN_CELLS = 250_000

STATE_DONE = 6
STEP_SESSION = 3
PACKAGE = ROOT / "rtl" / "link_pkg.sv"

FIGURES = ("train_word_clocks", "train_done", "trim_a_code", "trim_b_code", "delay_code", "slip", "noise_mv",
           "jitter_ps", "noise_seed", "recentre_interval", "words_accepted", "words_cut", "words_delivered",
           "bursts", "end_words", "tx_sessions", "rx_sessions", "losses_seen", "loss_register", "word_clocks",
           "tx_word_clocks", "final_state", "final_step", "final_delay", "ui_ps", "threshold_a_mv", "threshold_b_mv",
           "decisions_a", "ones_a", "scanned_a", "decisions_b", "ones_b", "scanned_b")
SLOT_KINDS = "LSHEP-"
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


def read_figures(text, names):
    """The figures of a bench's output, lines 'name = number', each of names exactly once."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if found and found[1] in names:
            if found[1] in figures:
                raise ValueError(f"figure {found[1]} appears twice")
            figures[found[1]] = number(found[2], found[1])
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"the output lacks {', '.join(missing)}")
    return figures


def read_words(path):
    """Word clocks and words, from lines 'index word_clock word' (word in hex) with the indices
    0, 1, 2, ... in order and the word clocks rising."""
    clocks, words = [], []
    for line in Path(path).read_text().splitlines():
        if not line or line.startswith("#"):
            continue
        parts = line.split()
        if len(parts) != 3 or not parts[0].isdigit() or not parts[1].isdigit() or int(parts[0]) != len(words):
            raise ValueError(f"{path}: unreadable or out-of-order line {line!r}")
        if clocks and int(parts[1]) <= clocks[-1]:
            raise ValueError(f"{path}: word clock {parts[1]} does not rise")
        clocks.append(int(parts[1]))
        words.append(hex_word(parts[2], path))
    if not words:
        raise ValueError(f"{path} holds no words")
    return np.array(clocks, dtype=np.int64), np.array(words, dtype=np.int64)


def read_framing(path):
    """First word clock and the kind of each TX slot from it on (one of L, S, H, E, P, -), from
    lines 'word_clock kind' at consecutive word clocks."""
    first, kinds = None, []
    for line in Path(path).read_text().splitlines():
        if not line or line.startswith("#"):
            continue
        parts = line.split()
        if len(parts) != 2 or not parts[0].isdigit() or len(parts[1]) != 1 or parts[1] not in SLOT_KINDS:
            raise ValueError(f"{path}: unreadable line {line!r}")
        if first is None:
            first = int(parts[0])
        elif int(parts[0]) != first + len(kinds):
            raise ValueError(f"{path}: word clock {parts[0]} follows {first + len(kinds) - 1}")
        kinds.append(parts[1])
    if first is None:
        raise ValueError(f"{path} holds no slots")
    return first, "".join(kinds)


def read_package(path=PACKAGE):
    """Words in a payload block and alignment words in a lead, from the RTL's package."""
    text = Path(path).read_text()
    values = {}
    for name in ("BLOCK_WORDS", "LEAD_WORDS"):
        found = re.findall(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if len(found) != 1:
            raise ValueError(f"{path}: {name} is not given exactly once")
        values[name] = int(found[0])
    return values["BLOCK_WORDS"], values["LEAD_WORDS"]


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


def place_words(accepted, delivered):
    """Place in the accepted stream each delivered word that matches two consecutive accepted
    words together with the word before or after it, at the only place where that pair is
    accepted. Two PRBS31 words hold 32 bits, and every 31 bits of PRBS31 occur once in its
    period. Returns the place of each delivered word, -1 where none, with the pair before a
    word preferred."""
    accepted = [int(word) for word in accepted]
    delivered = [int(word) for word in delivered]
    places = {}
    for index in range(len(accepted) - 1):
        key = accepted[index] << 16 | accepted[index + 1]
        places[key] = -1 if key in places else index
    placed = np.full(len(delivered), -1, dtype=np.int64)
    for index in range(len(delivered) - 1):
        place = places.get(delivered[index] << 16 | delivered[index + 1], -1)
        if place < 0:
            continue
        if placed[index] < 0:
            placed[index] = place
        placed[index + 1] = place + 1
    return placed


def pair_gap(gap, span):
    """Pair a run of delivered words with the run of accepted words where it belongs, by the
    fewest words left unpaired or paired with a word they differ from, then the fewest bits in
    error. Returns (delivered index, accepted index) pairs, indices into gap and span."""
    rows, columns = len(gap), len(span)
    if rows == 0 or columns == 0:
        return []
    if rows * columns > ALIGN_CELLS:
        return [(index, index) for index in range(min(rows, columns))]
    distance = [[bin(int(word) ^ int(other)).count("1") for other in span] for word in gap]

    # fewest unpaired or wrong words, then fewest bits, for the first r delivered and c accepted words
    cost = [[(row + column, 0) for column in range(columns + 1)] for row in range(rows + 1)]
    move = [[0] * (columns + 1) for _ in range(rows + 1)]
    for row in range(1, rows + 1):
        move[row][0] = 1
    for column in range(1, columns + 1):
        move[0][column] = 2
    for row in range(1, rows + 1):
        for column in range(1, columns + 1):
            paired = cost[row - 1][column - 1]
            flipped = distance[row - 1][column - 1]
            paired = (paired[0] + (flipped > 0), paired[1] + flipped)
            extra = cost[row - 1][column]
            extra = (extra[0] + 1, extra[1])
            missing = cost[row][column - 1]
            missing = (missing[0] + 1, missing[1])
            cost[row][column], move[row][column] = min((paired, 0), (extra, 1), (missing, 2))
    pairs, row, column = [], rows, columns
    while row > 0 or column > 0:
        step = move[row][column]
        if step == 0:
            pairs.append((row - 1, column - 1))
            row, column = row - 1, column - 1
        elif step == 1:
            row -= 1
        else:
            column -= 1
    return pairs[::-1]


def compare_streams(accepted, delivered, cut):
    """Compare the words delivered at the RX with the words accepted at the TX, one for one.

    Placed delivered words (place_words) are paired with their place. The unplaced words
    between two placed ones are paired with the accepted words between their places, or, where
    the stream went back, with the words that follow the last place (pair_gap). A delivered
    word paired with an accepted word is compared bit by bit, and it is wrong if it differs. A
    delivered word placed before the next expected place is repeated, and so is an unplaced
    one that equals one of the REPEAT_REACH accepted words before that place; such words are
    not paired. Any other unpaired delivered word is extra. An accepted word before the cut that was never delivered is
    dropped, and one from the cut on that was not delivered is still in flight."""
    accepted = np.asarray(accepted, dtype=np.int64)
    delivered = np.asarray(delivered, dtype=np.int64)
    if accepted.ndim != 1 or delivered.ndim != 1 or accepted.size == 0:
        raise ValueError("give the accepted and the delivered words as 1-D arrays, at least one accepted")
    for words in (accepted, delivered):
        if np.any((words < 0) | (words > 0xFFFF)):
            raise ValueError("a word is out of the 16-bit range")
    if isinstance(cut, bool) or int(cut) != cut or not 0 < cut <= accepted.size:
        raise ValueError(f"the cut must lie in 1 .. {accepted.size}, got {cut!r}")
    cut = int(cut)

    placed = place_words(accepted, delivered)
    arrived = np.zeros(accepted.size, dtype=bool)
    counts = {"words": 0, "bit_errors": 0, "wrong": 0, "repeated": 0, "extra": 0}
    events = []
    expected = 0

    def note(text):
        if len(events) < 20:
            events.append(text)

    def take(index, place):
        nonlocal expected
        arrived[place] = True
        counts["words"] += 1
        flipped = bin(int(delivered[index]) ^ int(accepted[place])).count("1")
        if flipped:
            counts["wrong"] += 1
            counts["bit_errors"] += flipped
            note(f"delivered word {index} is {delivered[index]:04x}, accepted word {place} {accepted[place]:04x}")
        if place > expected:
            note(f"accepted words {expected} to {place - 1} skipped before delivered word {index}")
        expected = max(expected, place + 1)

    def repeat_of(index, before):
        earlier = [place for place in range(before - 1, max(-1, before - 1 - REPEAT_REACH), -1)
                   if accepted[place] == delivered[index]]
        if not earlier:
            return -1
        return next((place for place in earlier if not arrived[place]), earlier[0])

    def unpaired(index, before):
        place = repeat_of(index, before)
        if place >= 0:
            arrived[place] = True
            counts["repeated"] += 1
            note(f"delivered word {index} ({delivered[index]:04x}) repeats accepted word {place}")
        else:
            counts["extra"] += 1
            note(f"delivered word {index} ({delivered[index]:04x}) was never accepted")

    index = 0
    while index < delivered.size:
        place = int(placed[index])
        if place >= expected:
            take(index, place)
            index += 1
            continue
        if place >= 0:
            arrived[place] = True
            counts["repeated"] += 1
            note(f"delivered word {index} repeats accepted word {place}")
            index += 1
            continue

        # take out the repeats of a run of unplaced words, and pair the rest
        end = index
        while end < delivered.size and placed[end] < 0:
            end += 1
        start = expected
        repeats = {offset for offset in range(end - index) if repeat_of(index + offset, start) >= 0}
        rest = [offset for offset in range(end - index) if offset not in repeats]
        following = int(placed[end]) if end < delivered.size else -1
        last = following if following >= start else min(accepted.size, start + len(rest))
        gap = delivered[[index + offset for offset in rest]]
        pairs = {rest[row]: column for row, column in pair_gap(gap, accepted[start:last])}
        for offset in range(end - index):
            if offset in pairs:
                take(index + offset, start + pairs[offset])
            else:
                unpaired(index + offset, start if offset in repeats else expected)
        index = end

    dropped = int(np.count_nonzero(~arrived[:cut]))
    if dropped:
        first = int(np.flatnonzero(~arrived[:cut])[0])
        note(f"{dropped} accepted words before the cut never delivered, the first {first}")
    return {"words": counts["words"], "bits": WORD_BITS * counts["words"], "bit_errors": counts["bit_errors"],
            "word_errors": counts["wrong"], "dropped": dropped, "repeated": counts["repeated"],
            "extra": counts["extra"], "in_flight": int(np.count_nonzero(~arrived[cut:])), "cut": cut,
            "delivered": int(delivered.size), "events": events}


def framing_overhead(first_clock, kinds, sent_clocks, cut, dropped):
    """Word clocks of the TX from the first SOP to the run's last accepted word (word cut - 1),
    split by slot: payload, headers (CONTINUE), session starts (lead and SOP), and re-centring
    bursts (END and every slot outside a session). Payload delivered is the payload less the
    words dropped. Also the span of each burst, from END to the next payload word."""
    sent_clocks = np.asarray(sent_clocks, dtype=np.int64)
    if not 0 < cut <= sent_clocks.size:
        raise ValueError(f"the cut must lie in 1 .. {sent_clocks.size}, got {cut}")
    if not 0 <= dropped <= cut:
        raise ValueError(f"{dropped} words dropped of {cut}")
    slots = np.frombuffer(kinds.encode(), dtype="S1")
    if slots.size == 0 or not set(kinds) <= set(SLOT_KINDS):
        raise ValueError("the framing record is empty or holds an unknown slot")
    payload_clocks = first_clock + np.flatnonzero(slots == b"P")
    if not np.array_equal(payload_clocks, sent_clocks):
        raise ValueError("the payload slots of the framing record are not the word clocks of the words accepted")
    starts = np.flatnonzero(slots == b"S")
    if starts.size == 0:
        raise ValueError("the framing record holds no SOP")
    begin = int(starts[0])
    end = int(sent_clocks[cut - 1] - first_clock)
    if end < begin:
        raise ValueError("the run's last word precedes the first SOP")
    window = slots[begin:end + 1]
    count = {kind: int(np.count_nonzero(window == kind.encode())) for kind in SLOT_KINDS}
    if count["P"] != cut:
        raise ValueError(f"{count['P']} payload slots from the first SOP to word {cut - 1}, expected {cut}")
    payload_at = np.flatnonzero(window == b"P")
    spans = [int(payload_at[np.searchsorted(payload_at, at)] - at) for at in np.flatnonzero(window == b"E")]
    total = int(window.size)
    result = {"word_clocks": total, "payload": count["P"], "delivered": count["P"] - dropped,
              "headers": count["H"], "starts": count["L"] + count["S"], "bursts": count["E"] + count["-"],
              "ends": count["E"], "sessions": count["S"], "spans": spans,
              "span_mean": float(np.mean(spans)) if spans else 0.0, "span_most": max(spans) if spans else 0}
    for name in ("delivered", "headers", "starts", "bursts"):
        result[f"{name}_share"] = result[name] / total
    result["dropped_share"] = dropped / total
    return result


def designed_overhead(block_words, lead_words, interval):
    """Share of word clocks that framing takes by design: one header a block, and the lead and
    SOP once a session, with a session every interval word clocks."""
    if block_words < 2 or lead_words < 1 or interval < 1:
        raise ValueError("the block, the lead and the interval must be positive")
    headers = 1 / block_words
    starts = (lead_words + 1) / interval
    return {"headers_share": headers, "start_words": lead_words + 1, "starts_share": starts,
            "share": headers + starts}


def judge(figures, compared, overhead, interval):
    """Reasons why a corner's run fails: words dropped, repeated or added, a loss of framing,
    too few bursts, framing counts that disagree, or a run that did not end in a payload session."""
    reasons = []
    for name, what in (("dropped", "dropped"), ("repeated", "repeated"), ("extra", "delivered but never accepted")):
        if compared[name]:
            reasons.append(f"{compared[name]} payload word{'s' if compared[name] != 1 else ''} {what}")
    if figures["loss_register"] or figures["losses_seen"]:
        reasons.append(f"{figures['loss_register']:.0f} losses of framing in register 0 "
                       f"({figures['losses_seen']:.0f} seen)")
    fewest = overhead["word_clocks"] // (2 * interval)
    if figures["bursts"] < max(1, fewest):
        reasons.append(f"{figures['bursts']:.0f} re-centring bursts over {overhead['word_clocks']} word clocks, "
                       f"fewer than {max(1, fewest)}")
    if figures["recentre_interval"] != interval:
        reasons.append(f"the re-centring interval reads {figures['recentre_interval']:.0f}, not {interval}")
    sessions = figures["bursts"] + 1 + figures["loss_register"]
    if not (figures["end_words"] == figures["bursts"] and figures["tx_sessions"] == figures["rx_sessions"] == sessions):
        reasons.append(f"{figures['bursts']:.0f} bursts, {figures['end_words']:.0f} END words sent, "
                       f"{figures['tx_sessions']:.0f} sessions sent and {figures['rx_sessions']:.0f} taken")
    if figures["final_state"] != STATE_DONE or figures["final_step"] != STEP_SESSION:
        reasons.append(f"the RX ended in state {figures['final_state']:.0f} step {figures['final_step']:.0f}, "
                       "not in a payload session")
    return reasons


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

def simulate(image, arguments, log_path, corner):
    """Run vvp, echo the testbench's progress lines and return its log and CPU seconds."""
    def show(line):
        if line.startswith("prbs31_tb:") or line.startswith("train_word_clocks"):
            print(f"{BENCH}: {corner}: {line.rstrip()}", flush=True)

    try:
        return train.run_testbench(image, arguments, log_path, Path(image).parent, show)
    except RuntimeError:
        fail(f"the PRBS31 run at {corner} failed; see {log_path}")


def noise_run(corner, folder):
    """The noise bench at one corner in its own folder: its figures, command and CPU seconds."""
    command = [sys.executable, str(NOISE_BENCH), "--corner", corner, "--folder", str(folder)]
    print(f"{BENCH}: {corner}: noise and jitter from the noise bench", flush=True)
    lines = []
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=ROOT)
    for line in process.stdout:
        lines.append(line)
        if line.startswith("noise:") and " fs rms " not in line:
            print(f"{BENCH}: {corner}: {line.rstrip()}", flush=True)
    if process.wait() != 0:
        fail(f"the noise bench failed at {corner}:\n{''.join(lines[-5:])}")
    try:
        figures = read_figures("".join(lines), NOISE_FIGURES)
    except ValueError as error:
        fail(f"{corner}: noise bench: {error}")
    for name in ("slicer_noise_mv", "sampling_jitter_ps"):
        if figures[name] <= 0:
            fail(f"{corner}: the noise bench gives {name} = {figures[name]:g}")
    shown = " ".join([Path(sys.executable).name, os.path.relpath(NOISE_BENCH, ROOT)] + command[2:])
    return dict(figures, command=shown.replace(str(ROOT) + "/", ""))


def corner_run(corner, image, folder, bits, assumed, seed, interval):
    """Noise bench, block runs, fit, training from cold and the PRBS31 payload at one corner.
    assumed is None, or the (noise, jitter) to use in place of the noise bench's."""
    started = time.time()
    run = deck.setting(corner, folder / corner)
    draw = deck.mismatch_draw()
    if assumed is None:
        analysis = noise_run(corner, folder / corner / "noise")
        noise_mv, jitter_ps = analysis["slicer_noise_mv"], analysis["sampling_jitter_ps"]
    else:
        analysis = None
        noise_mv, jitter_ps = assumed

    # The testbench echoes both to four decimals, so they are passed at that precision
    noise_mv, jitter_ps = round(noise_mv, 4), round(jitter_ps, 4)
    print(f"{BENCH}: {corner}: block runs, {DECKS} decks at once", flush=True)
    measured = blocks.run(run, draw, jobs=DECKS)
    fit.parameters(measured, run.folder / "blocks.npz", run.folder / "model.params")

    # Train from cold, then send PRBS31 payload with re-centring bursts
    words = -(-bits // WORD_BITS)
    prefix = run.folder / "prbs31"
    plusargs = dict(lane.bench_timing(measured), out=prefix, words=words,
                    progress_words=PROGRESS_BITS // WORD_BITS, slicer_noise_mv=noise_mv, jitter_ps=jitter_ps,
                    noise_seed=seed, scan_reach_ps=SCAN_REACH_PS, scan_step_ps=SCAN_STEP_PS, scan_every=SCAN_EVERY,
                    recentre_interval=interval, drain_words=DRAIN_WORDS, resume_limit=RESUME_LIMIT)
    arguments = [f"+params={run.folder / 'model.params'}"] + [f"+{key}={value}" for key, value in plusargs.items()]
    print(f"{BENCH}: {corner}: training from cold, then {words * WORD_BITS} bits of PRBS31 payload with "
          f"{noise_mv:g} mV rms slicer noise and {jitter_ps:g} ps rms jitter, re-centring every {interval} "
          f"word clocks", flush=True)
    log, cpu = simulate(image, arguments, run.folder / "prbs31.log", corner)

    # Read the run and check it end to end
    try:
        figures, instants, scans = read_log(log)
        if figures["train_done"] != 1:
            fail(f"{corner}: training did not finish; see {run.folder / 'prbs31.log'}")
        sent_clocks, sent = read_words(f"{prefix}.sent")
        _, delivered = read_words(f"{prefix}.received")
        first_clock, kinds = read_framing(f"{prefix}.framing")
        block_words, _ = read_package()
        check_prbs31(sent)
        for name, count in (("words_accepted", sent.size), ("words_delivered", delivered.size)):
            if figures[name] != count:
                raise ValueError(f"the testbench counts {name} {figures[name]:g}, its file {count}")
        cut = int(figures["words_cut"])
        print(f"{BENCH}: {corner}: pairing {delivered.size} delivered words with {sent.size} accepted", flush=True)
        compared = compare_streams(sent, delivered, cut)
        overhead = framing_overhead(first_clock, kinds, sent_clocks, cut, compared["dropped"])
    except (OSError, ValueError) as error:
        fail(f"{corner}: {error}")
    for name, expected in {"noise_mv": noise_mv, "jitter_ps": jitter_ps, "noise_seed": seed}.items():
        if abs(figures[name] - expected) > 1e-6:
            fail(f"{corner}: {name} is {figures[name]:g}, expected {expected:g}")
    if compared["bits"] < bits:
        fail(f"{corner}: only {compared['bits']} bits compared")
    for event in compared["events"]:
        print(f"{BENCH}: {corner}: {event}", flush=True)
    reasons = judge(figures, compared, overhead, interval)
    for reason in reasons:
        print(f"{BENCH}: {corner}: FAIL: {reason}", flush=True)

    # Eye and estimate of each slicer
    slicers = {}
    for side in ("a", "b"):
        try:
            eye = slicer_eye(instants[side], scans[side], figures["ui_ps"])
            slicers[side] = dict(eye, **estimate(eye["voltage_margin_mv"], eye["timing_margin_ps"], noise_mv,
                                                 jitter_ps), side=side)
        except ValueError as error:
            fail(f"{corner}: slicer {side.upper()}: {error}")
    result = {"corner": corner, "noise_mv": noise_mv, "jitter_ps": jitter_ps, "analysis": analysis,
              "figures": figures, "compared": compared, "overhead": overhead,
              "reasons": reasons, "slicers": slicers, "block_words": block_words,
              "bound": rate_bound(compared["bit_errors"], compared["bits"]),
              "worst": worst(slicers.values(), "log10_rate"),
              "blocks_cpu": float(measured["cpu_seconds_total"]), "run_cpu": cpu,
              "wall": time.time() - started}
    print(f"{BENCH}: {corner}: {compared['bits']} bits compared, {compared['bit_errors']} bit errors, "
          f"{compared['dropped']} words dropped, {compared['repeated']} repeated, {compared['word_errors']} wrong, "
          f"{compared['extra']} extra, {figures['bursts']:.0f} bursts, {overhead['delivered_share']:.2%} of the "
          f"word clocks delivered payload, bound {result['bound']:.2e}, estimate "
          f"1e{result['worst']['log10_rate']:.0f} (model)", flush=True)
    for name, value in (("words_dropped", compared["dropped"]), ("words_repeated", compared["repeated"]),
                        ("words_wrong", compared["word_errors"]), ("words_extra", compared["extra"]),
                        ("losses_of_framing", int(figures["loss_register"])), ("bursts", int(figures["bursts"]))):
        print(f"{name}_{corner} = {value}", flush=True)
    return result


# ---- Results

def pair(slicers, key, form):
    return f"{format(slicers['a'][key], form)} / {format(slicers['b'][key], form)}"


def percent(share):
    return f"{100 * share:.2f}%"


def verdict(results):
    """A plain statement of whether the run passed, with every corner's reasons when not."""
    failed = [result for result in results if result["reasons"]]
    if not failed:
        return ("The run passed. At every corner no payload word was dropped, repeated or delivered without being "
                "accepted, register 0 counted no loss of framing, and every re-centring burst ended with the RX back "
                "in a payload session.")
    parts = []
    for result in failed:
        reasons = result["reasons"]
        listed = reasons[0] if len(reasons) == 1 else ", ".join(reasons[:-1]) + " and " + reasons[-1]
        parts.append(f"At {result['corner']}, {listed}.")
    return "**The run failed.** " + " ".join(parts) + " `make prbs31` exits with an error."


def report(results, origin, settings, target_q):
    corners = [result["corner"] for result in results]
    seed, interval = settings["seed"], settings["interval"]
    block_words, lead_words = settings["block_words"], settings["lead_words"]
    design = designed_overhead(block_words, lead_words, interval)
    rows = [
        ("slicer noise at its input in the model (mV rms)", lambda r: f"{r['noise_mv']:.3f}"),
        ("sampling jitter in the model (ps rms)", lambda r: f"{r['jitter_ps']:.3f}"),
        ("payload words accepted by the TX in the run", lambda r: f"{r['compared']['cut']:,}"),
        ("payload words compared (the run's, and later ones delivered before the end)",
         lambda r: f"{r['compared']['words']:,}"),
        ("words dropped", lambda r: f"{r['compared']['dropped']}"),
        ("words repeated", lambda r: f"{r['compared']['repeated']}"),
        ("words wrong", lambda r: f"{r['compared']['word_errors']}"),
        ("words delivered but never accepted (extra)", lambda r: f"{r['compared']['extra']}"),
        ("bits compared", lambda r: f"{r['compared']['bits']:,}"),
        ("bit errors", lambda r: f"{r['compared']['bit_errors']}"),
        ("95% upper bound on the error rate from the bits compared", lambda r: f"{r['bound']:.2e}"),
        ("losses of framing (register 0)", lambda r: f"{r['figures']['loss_register']:.0f}"),
        ("re-centring bursts made", lambda r: f"{r['figures']['bursts']:.0f}"),
        ("delay code after training / at the end",
         lambda r: f"{r['figures']['delay_code']:.0f} / {r['figures']['final_delay']:.0f}"),
        ("training from cold (word clocks)", lambda r: f"{r['figures']['train_word_clocks']:.0f}"),
        ("trims A / B", lambda r: f"{r['figures']['trim_a_code']:.0f} / {r['figures']['trim_b_code']:.0f}"),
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
    framing_rows = [
        ("word clocks from the first SOP to the run's last word", lambda o: f"{o['word_clocks']:,}"),
        ("payload words delivered", lambda o: percent(o["delivered_share"])),
        ("lost to headers", lambda o: percent(o["headers_share"])),
        ("lost to session starts (lead and SOP)", lambda o: percent(o["starts_share"])),
        ("lost to re-centring bursts (END and the slots outside a session)", lambda o: percent(o["bursts_share"])),
        ("END words / sessions in the span", lambda o: f"{o['ends']} / {o['sessions']}"),
        ("word clocks from END to the next payload word, mean / most",
         lambda o: f"{o['span_mean']:.1f} / {o['span_most']}" if o["spans"] else "none"),
    ]
    if any(result["overhead"]["dropped_share"] for result in results):
        framing_rows.insert(5, ("lost to words dropped", lambda o: percent(o["dropped_share"])))
    scanned = min(int(r["figures"][f"scanned_{side}"]) for r in results for side in "ab")
    decided = min(int(r["figures"][f"decisions_{side}"]) for r in results for side in "ab")
    errors = sum(r["compared"]["bit_errors"] for r in results)
    words = max(r["compared"]["words"] for r in results)
    interval_source = ("the interval that the datasheet's timing budget sets" if interval == INTERVAL else
                       f"where the datasheet's timing budget sets {INTERVAL:,}")
    lines = ["# PRBS31 payload on the model", "",
             "The RTL of both dies trains from cold on the model fitted at each corner. The bench then sets the "
             f"re-centring interval (register 10) to {interval:,} word clocks, {interval_source}, and the TX carries "
             "PRBS31 (x^31 + x^28 + 1 from all ones, bit 0 of a word first) as framed payload through its additive "
             f"scrambler until the RX has delivered {settings['words']:,} words. Every word accepted at the TX and "
             "every word delivered at the RX is compared one for one. The block runs, the fit and the bench timing "
             "are those of the model bench (`benches/lane.py --model`). Every figure below comes from the model, and "
             "the error rates are model estimates, not measurements of the transistor lane.", "",
             verdict(results), ""]
    lines += noise_text(results, settings) + records.table("Figure", corners, rows, results)
    lines += ["", "## Payload words", "",
              "A word is accepted when `tx_ready` is high at the TX's word clock, and delivered when "
              "`payload_valid` is high at the RX's. Two consecutive PRBS31 words hold 32 bits, and every 31 bits "
              "of PRBS31 occur once in its period of 2^31 - 1 bits, so a delivered word that matches two "
              "consecutive accepted words together with the word before or after it has exactly one place in the "
              "accepted stream. A delivered word without such a place (a wrong word or its neighbour) is paired "
              "with the accepted words between the places of the words around it, by the fewest words left "
              "unpaired or paired wrong, and then the fewest bits in error. The two streams are never assumed to "
              "stay aligned after a fault.", "",
              "| Count | Delivered or accepted word |", "|---|---|",
              "| dropped | accepted in the run and never delivered |",
              "| repeated | delivered with a place before the word expected next (delivered twice, or late and out "
              f"of order), or without a place and equal to one of the {REPEAT_REACH} accepted words before the word "
              "expected next |",
              "| wrong | paired with an accepted word that it differs from, with its bits in error counted |",
              "| extra | delivered, and neither paired nor repeated |", "",
              f"The reach of {REPEAT_REACH} words covers the RX pipeline several times over. A wrong word can fall "
              "on one of those words by chance, about once in a thousand wrong words, and is then counted as "
              "repeated.", "",
              f"The run's words are those accepted by the time the RX has delivered {settings['words']:,}. The run "
              f"then goes on for at least {DRAIN_WORDS} word clocks, several times the pipeline's depth, and until "
              "the RX is back in a payload session, so a word of the run that has not arrived by then counts as "
              "dropped. Words accepted after the run's last are compared when they arrive before the end. The bench "
              "fails when a word is dropped, repeated or extra, on a loss of framing, with fewer than one burst in "
              "two intervals, when the bursts, END words and sessions do not agree, and when the RX does not end "
              "in a payload session. A wrong word shows as bit errors, which enter the bound in the table.", ""]
    lines += ["## Framing overhead", "",
              f"Each block of {block_words} words starts with a header, so by design payload takes "
              f"{block_words - 1} of every {block_words} word clocks of a session ({percent(design['headers_share'])} "
              f"overhead). Each session starts with the lead of {lead_words} alignment words and SOP, "
              f"{design['start_words']} word clocks, which is {percent(design['starts_share'])} with a session every "
              f"{interval:,} word clocks, so the framing takes {percent(design['share'])} by design. Re-centring "
              "bursts come on top, and the design does not fix their length.", "",
              "The measured overhead counts the TX's slots from the first SOP to the word clock of the run's last "
              "accepted word. A burst's share holds its END and every word clock outside a payload session, and "
              "the lead, SOP and header that follow it count as a session start and a header. The span from END to "
              "the next payload word holds all of these.", ""]
    lines += records.table("Figure", corners, framing_rows, [result["overhead"] for result in results])
    lines += ["", "## Eye and error-rate estimate", "",
              f"The eye height and the margin from the threshold are taken at the nominal sampling instant (clock "
              f"edge plus the slicer's aperture) on the noiseless slicer input, over every decision made in DONE at "
              f"the calibrated trims (at least {decided:,} a slicer). The decisions of a re-centring burst are left "
              f"out, because its probes move the trims and the delay code onto the eye's edges on purpose. Each "
              f"decision is labelled by the noiseless side of its slicer's threshold, which is the sent bit while the "
              f"eye is open. The width and the timing margins come from a scan of ±{SCAN_REACH_PS:g} ps in "
              f"{SCAN_STEP_PS:g} ps steps around one decision in {SCAN_EVERY} of each slicer (at least {scanned:,}), "
              f"with the crossings placed by linear interpolation between steps.", "",
              "The estimate takes the worst pattern of the run as present at every bit. The voltage margin against "
              "the noise and the timing margin against the jitter each give a Q, and the estimate is the sum of "
              "their two Gaussian tails, so it ignores how noise and jitter combine near the eye's corners. "
              f"At {TARGET_RATE:.0e} the tail is at Q = {target_q:.2f}, and the last rows give the noise or the "
              "jitter that alone would bring the worse slicer there.", ""]
    if errors == 0:
        lines += [f"No bit error was found at any corner in up to {words:,} words. From the bits compared alone, "
                  f"the error rate lies below the bound in the table with {CONFIDENCE:.0%} confidence, which says "
                  f"nothing about rates near {TARGET_RATE:.0e}.", ""]
    else:
        lines += [f"The run found {errors} bit errors over the corners, so the eye and the estimate above do not "
                  "describe the errors seen; read the run's log before using them.", ""]
    lines += records.run_section(
        origin, "This file and `doc/results/prbs31.csv` were written by `sweeps/prbs31.py` at the end of the run "
        "below. Run `make prbs31` to repeat it. Each corner's block runs, parameters, log and word files are kept "
        "under the run's folder.", [("block decks at once", DECKS)])
    return "\n".join(lines)


def noise_text(results, settings):
    """Where the model's noise and jitter come from, with the noise bench's figures."""
    seed = settings["seed"]
    if settings["assumed"] is not None:
        noise_mv, jitter_ps = settings["assumed"]
        return [f"The model adds noise and jitter that are assumed for this run, not taken from the noise bench. "
                f"Each slicer decision sees {noise_mv:g} mV rms of Gaussian input-referred noise at the slicer input, "
                f"and each sampling instant {jitter_ps:g} ps rms of Gaussian random jitter, both drawn from seed "
                f"{seed} and present from the start of training. Crosstalk from the neighbouring pairs, jitter of "
                "the TX bench clock and supply noise are not modelled.", ""]
    rows = [("rx_afe output noise as the slicer's window sees it (mV rms)", "afe_noise_mv", ".3f"),
            ("slicer input pair over its integration window (mV rms)", "slicer_pair_noise_mv", ".3f"),
            ("slicer integration window (ps)", "slicer_window_ps", ".1f"),
            ("slicer noise at its input, both together (mV rms)", "slicer_noise_mv", ".3f"),
            ("RX clock path, clk_fwd and clk_dly at code 32 (ps rms)", "rx_clock_jitter_ps", ".3f"),
            ("TX clk_rcv, shared by both lanes (ps rms)", "tx_shared_jitter_ps", ".3f"),
            ("TX ser_mux2 and tx_drv of one lane (ps rms)", "tx_lane_jitter_ps", ".3f"),
            ("sampling jitter against the data (ps rms)", "sampling_jitter_ps", ".3f"),
            ("CPU time of the noise bench (s)", "cpu_seconds", ".0f")]
    commands = sorted({result["analysis"]["command"] for result in results})
    lines = ["The model's noise and jitter come from ngspice noise analyses of the schematic at the same corner, "
             f"which this run made with the noise bench before each corner's block runs (`{commands[0]}`"
             + (f" and {len(commands) - 1} more" if len(commands) > 1 else "") + "). Each slicer decision sees "
             "the corner's slicer noise as Gaussian noise at the slicer input, and each sampling instant the "
             f"corner's sampling jitter as Gaussian random jitter, both drawn from seed {seed} and present from the "
             "start of training.", "",
             "The slicer noise adds rx_afe's output noise, weighted by the slicer's integration window, to the "
             "slicer input pair's own noise over that window. The sampling jitter adds the RX clock path's, the "
             "TX ser_mux2 and tx_drv of both the data lane and the clock lane (the same cells), and twice the "
             "variance of the TX clk_rcv that both lanes share, because white jitter is uncorrelated over the "
             "delay between the two paths. The clock path is clk_fwd as the receiver, driven with 40 mV a side, "
             "and clk_dly at code 32. Crosstalk from the neighbouring pairs, jitter of the TX bench clock, the "
             "thermal noise of the route and supply noise are not modelled.", ""]
    lines += records.table("Noise bench figure", [result["corner"] for result in results],
                           [(label, lambda result, key=key, form=form: format(result["analysis"][key], form))
                            for label, key, form in rows], results)
    return lines + [""]


def table_rows(results, settings):
    rows = []
    design = designed_overhead(settings["block_words"], settings["lead_words"], settings["interval"])
    for result in results:
        corner, compared, overhead = result["corner"], result["compared"], result["overhead"]
        common = [("noise_mv_rms", result["noise_mv"]), ("jitter_ps_rms", result["jitter_ps"]),
                  ("noise_source", "assumed" if result["analysis"] is None else "noise bench"),
                  ("noise_seed", settings["seed"]), ("recentre_interval", settings["interval"]),
                  ("words_accepted_in_run", compared["cut"]), ("words_compared", compared["words"]),
                  ("words_dropped", compared["dropped"]), ("words_repeated", compared["repeated"]),
                  ("words_wrong", compared["word_errors"]), ("words_extra", compared["extra"]),
                  ("words_in_flight_at_end", compared["in_flight"]),
                  ("bits_compared", compared["bits"]), ("bit_errors", compared["bit_errors"]),
                  ("rate_bound_95", f"{result['bound']:.4e}"),
                  ("losses_of_framing", int(result["figures"]["loss_register"])),
                  ("bursts", int(result["figures"]["bursts"])),
                  ("sessions", int(result["figures"]["rx_sessions"])),
                  ("train_word_clocks", int(result["figures"]["train_word_clocks"])),
                  ("delay_code", int(result["figures"]["delay_code"])),
                  ("delay_code_at_end", int(result["figures"]["final_delay"])),
                  ("overhead_designed_headers", f"{design['headers_share']:.6f}"),
                  ("overhead_designed_session_starts", f"{design['starts_share']:.6f}"),
                  ("framing_word_clocks", overhead["word_clocks"]),
                  ("payload_delivered_share", f"{overhead['delivered_share']:.6f}"),
                  ("headers_share", f"{overhead['headers_share']:.6f}"),
                  ("session_starts_share", f"{overhead['starts_share']:.6f}"),
                  ("bursts_share", f"{overhead['bursts_share']:.6f}"),
                  ("dropped_share", f"{overhead['dropped_share']:.6f}"),
                  ("burst_span_mean", f"{overhead['span_mean']:.2f}"), ("burst_span_most", overhead["span_most"]),
                  ("passed", 0 if result["reasons"] else 1),
                  ("blocks_cpu_s", round(result["blocks_cpu"], 1)), ("run_cpu_s", round(result["run_cpu"], 1))]
        rows += [(corner, "", name, value) for name, value in common]
        for side, slicer in result["slicers"].items():
            for name in ("height_mv", "width_ui", "voltage_margin_mv", "early_ps", "late_ps", "q_voltage",
                         "q_timing", "log10_rate"):
                rows.append((corner, side.upper(), name, f"{slicer[name]:.4f}"))
    return rows


def main():
    parser = argparse.ArgumentParser(description="PRBS31 payload over the model trained from cold at each corner, "
                                                 "with re-centring bursts, a one-for-one word comparison, the "
                                                 "framing overhead and an error-rate estimate from assumed noise "
                                                 "and jitter.")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--bits", type=int, default=BITS)
    parser.add_argument("--noise-mv", type=float, help="assumed slicer noise at its input (mV rms), in place of "
                                                       "the noise bench's; give --jitter-ps with it")
    parser.add_argument("--jitter-ps", type=float, help="assumed sampling instant jitter (ps rms)")
    parser.add_argument("--seed", type=int, default=NOISE_SEED)
    parser.add_argument("--interval", type=int, default=INTERVAL, help="re-centring interval (word clocks)")
    parser.add_argument("--folder", default=str(ROOT / "build" / "prbs31"))
    parser.add_argument("--results", default=str(ROOT / "doc" / "results" / "prbs31"),
                        help="path of the results without its .md and .csv suffixes")
    args = parser.parse_args()
    started = time.time()
    origin = records.provenance(BENCH)
    corners = [name for name in args.corners.split(",") if name]
    if (args.noise_mv is None) != (args.jitter_ps is None):
        fail("give both --noise-mv and --jitter-ps, or neither")
    assumed = None if args.noise_mv is None else (args.noise_mv, args.jitter_ps)
    if not corners or args.bits < WORD_BITS or (assumed and min(assumed) <= 0):
        fail("give at least one corner, at least one word of bits and a positive noise and jitter")
    if not 0 < args.interval <= 0xFFFF:
        fail("the re-centring interval must lie in 1 .. 65535 word clocks")
    for tool in ("iverilog", "vvp", "ngspice"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")
    try:
        block_words, lead_words = read_package()
    except (OSError, ValueError) as error:
        fail(str(error))
    settings = {"assumed": assumed, "seed": args.seed,
                "interval": args.interval, "block_words": block_words, "lead_words": lead_words,
                "words": -(-args.bits // WORD_BITS)}
    print(f"{BENCH}: {args.bits} bits at {', '.join(corners)}, re-centring every {args.interval} word clocks, "
          f"tree at {origin['commit']} ({origin['state']})", flush=True)

    # Compile once, run each corner in turn
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        image = train.compile_testbench(folder, "prbs31_tb")
    except RuntimeError as error:
        fail(str(error))
    results = [corner_run(corner, image, folder, args.bits, assumed, args.seed, args.interval) for corner in corners]

    # Write the results, failed or not
    records.close(origin, started)
    target_q = inverse_tail(TARGET_RATE)
    results_path = Path(args.results)
    results_path.parent.mkdir(parents=True, exist_ok=True)
    results_path.with_suffix(".md").write_text(report(results, origin, settings, target_q))
    with open(results_path.with_suffix(".csv"), "w", newline="") as handle:
        handle.write(f"# Written by sweeps/prbs31.py (make prbs31) on {origin['date']}, from the tree at commit "
                     f"{origin['commit']}, {origin['state']}. Command: {origin['command']}. Model estimates.\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "slicer", "figure", "value"])
        writer.writerows(table_rows(results, settings))

    print(f"{BENCH}: wrote {results_path.with_suffix('.md')} and {results_path.with_suffix('.csv')}", flush=True)
    print(f"{BENCH}: done in {origin['wall']:.0f} s wall", flush=True)
    print(f"bits_compared = {min(result['compared']['bits'] for result in results)}")
    print(f"bit_errors = {sum(result['compared']['bit_errors'] for result in results)}")
    for name in ("dropped", "repeated", "extra"):
        print(f"words_{name} = {sum(result['compared'][name] for result in results)}")
    print(f"words_wrong = {sum(result['compared']['word_errors'] for result in results)}")
    print(f"losses_of_framing = {sum(int(result['figures']['loss_register']) for result in results)}")
    print(f"bursts = {sum(int(result['figures']['bursts']) for result in results)}")
    print(f"payload_share_lowest = {min(result['overhead']['delivered_share'] for result in results):.6f}")
    print(f"log10_rate_estimate = {max(result['worst']['log10_rate'] for result in results):.1f}")
    print(f"cpu_seconds = {origin['cpu']:.0f}")
    if any(result["reasons"] for result in results):
        fail("the run failed: " + "; ".join(f"{result['corner']}: {', '.join(result['reasons'])}"
                                            for result in results if result["reasons"]))


if __name__ == "__main__":
    main()

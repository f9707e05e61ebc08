"""Quarter-rate streams, receiver order and word framing of the lane"""

import math
from pathlib import Path

import numpy as np

from .bits import as_bits

WORD_BITS = 16
NIBBLE = 4
UNKNOWN = -1


def streams(sequence, order, words):
    """The four quarter-rate streams that a serialiser with the given order turns into sequence.

    order lists, for each of the four bits of a quarter-rate cycle in time order, the
    (stream, delay) that the serialiser sends there: bit 4w + slot of the sequence goes to
    stream order[slot][0] in cycle w + order[slot][1]. Cycles past the sequence carry 0.
    """
    sequence = as_bits(sequence, "sequence")
    if sorted(stream for stream, _ in order) != [0, 1, 2, 3]:
        raise ValueError(f"order {order} does not use each of the four streams once")
    result = [np.zeros(words, dtype=np.uint8) for _ in range(NIBBLE)]
    for slot, (stream, delay) in enumerate(order):
        for word in range(words):
            source = NIBBLE * (word - delay) + slot
            result[stream][word] = sequence[source] if 0 <= source < sequence.size else 0
    return result


def receiver_order(values):
    """Time order of the demux outputs q0..q3 as read at one rising edge of ck4r, from the
    receiver's timing in the model's parameters (ps).

    Relative to the rising edge of ck that starts a ck4r cycle, slicer A samples on ck's
    rising edges (0, 125, ...) and slicer B on ckb's (62.5 + ckb offset, ...), and each
    decision reaches its SR latch output slicer_decision_ps later. ck4r rises rx_div2_ps
    after ck and falls a period later. The demux takes its A and B latches demux_capture_ps
    after each ck4r edge: q0 and q2 at the rising edge, q1 and q3 at the falling edge.
    Each output holds the latest decision that had reached its latch by then. Returns
    [(output, 0)] in time order, as the bit order within one edge's four bits.
    """
    period = values["clock_period_ps"]
    half = period / 2 + values["ckb_offset_ps"]
    decision = values["slicer_decision_ps"]
    captures = {0: values["rx_div2_ps"] + values["demux_capture_ps"],
                1: period + values["rx_div2_ps"] + values["demux_capture_ps"]}
    instants = {}
    for output, (first, edge) in {0: (0.0, 0), 1: (0.0, 1), 2: (half, 0), 3: (half, 1)}.items():
        cycles = math.floor((captures[edge] - decision - first) / period)
        instants[output] = first + cycles * period
    ordered = sorted(instants, key=instants.get)
    gaps = np.diff([instants[output] for output in ordered])
    if np.any(np.abs(gaps - period / 2) > period / 4):
        raise ValueError(f"the receiver's timing gives no order of four consecutive bits: {instants}")
    return [(output, 0) for output in ordered]


def received_bits(data, rises, order, vdd):
    """The serial bits read from the demux outputs v(q0)..v(q3) at the given rising edges of
    ck4r (s), four a edge in the receiver's order. Returns the bits and each one's edge time."""
    samples = np.stack([np.interp(rises, data["time"], data[f"v(q{index})"]) > vdd / 2 for index in range(NIBBLE)],
                       axis=1)
    return _interleave(samples, rises, order)


def read_edges(path):
    """Rising edges of ck4 ('tx TIME_PS') and of ck4r with the demux outputs ('rx TIME_PS
    Q3Q2Q1Q0') written by the model's replay run; times in s. An output that is still unknown
    (x or z, before the demux's first capture) is kept as -1, which no bit comparison accepts."""
    transmitter, receiver, outputs = [], [], []
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "tx" and len(fields) == 2:
            transmitter.append(float(fields[1]) * 1e-12)
        elif fields[0] == "rx" and len(fields) == 3 and len(fields[2]) == NIBBLE and set(fields[2]) <= set("01xz"):
            receiver.append(float(fields[1]) * 1e-12)
            outputs.append([int(character) if character in "01" else UNKNOWN for character in reversed(fields[2])])
        else:
            raise ValueError(f"{path}:{number}: unreadable edge line {line!r}")
    if len(transmitter) < 2 or len(receiver) < 2:
        raise ValueError(f"{path} holds too few quarter-rate edges")
    return {"tx": np.array(transmitter), "rx": np.array(receiver), "q": np.array(outputs, dtype=np.int8)}


def received_bits_from_edges(edges, order):
    """The serial bits of a replay run's demux outputs, four a ck4r edge in the receiver's order,
    with -1 where an output was unknown."""
    return _interleave(edges["q"], edges["rx"], order)


def _interleave(samples, rises, order):
    latest = max(delay for _, delay in order)
    count = len(rises) - latest
    if count < 1:
        raise ValueError("too few edges for the receiver's order")
    bits = np.array([[samples[edge + delay, output] for output, delay in order] for edge in range(count)],
                    dtype=np.int8).reshape(-1)
    moments = np.repeat(np.asarray(rises)[:count], NIBBLE)
    return bits, moments


def sent_word_offset(launch, ck4_rises, word_period, word_phase):
    """Index (0 to 15) in the sent sequence of the first bit of each transmitter word.

    Quarter-rate cycle w of the sequence (bits 4w to 4w + 3) is launched at launch +
    w * word_period and taken by the serialiser at the first rising edge of ck4 after it.
    The gearbox loads a word at the rising edges whose index, counted from ck4's first
    rising edge, is word_phase modulo 4, and its first nibble is taken at the next edge.
    """
    rises = np.asarray(ck4_rises, dtype=float)
    if rises.size < 8 or word_phase not in range(4):
        raise ValueError("sent_word_offset needs at least 8 ck4 edges and a word phase of 0 to 3")
    for cycle in range(64):
        edge = int(np.searchsorted(rises, launch + cycle * word_period, side="right"))
        if edge >= rises.size:
            break
        if edge % NIBBLE == (word_phase + 1) % NIBBLE:
            return (NIBBLE * cycle) % WORD_BITS
    raise ValueError("no quarter-rate cycle starts a word within the first 64")


def received_word_offset(word_phase, slip):
    """Index (0 to 15) in the received bits (four a ck4r rising edge, counted from the first)
    of the first bit of each aligned receiver word. The gearbox's raw word takes the nibbles
    of edges i - 3 to i at edges i with i = word_phase modulo 4, and the aligned word starts
    slip bits into the raw word before it."""
    if word_phase not in range(4) or slip not in range(WORD_BITS):
        raise ValueError(f"word phase {word_phase} or slip {slip} out of range")
    return (NIBBLE * (word_phase + 1) + slip) % WORD_BITS


def aligned_lags(max_lag, sent_offset, received_offset, first):
    """Lags from 0 to max_lag at which received bit first + i, compared with sent bit lag + i,
    puts word boundaries on word boundaries."""
    if max_lag < 0:
        raise ValueError("max_lag is negative")
    residue = (sent_offset - received_offset + first) % WORD_BITS
    return list(range(residue, max_lag + 1, WORD_BITS))


def phase_miss(instants, centre, period):
    """Circular mean of the instants modulo period, less centre, wrapped to +-period/2 (s)."""
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise ValueError("no sampling instants")
    angle = np.angle(np.mean(np.exp(2j * np.pi * instants / period)))
    mean = angle / (2 * np.pi) * period
    return float((mean - centre + period / 2) % period - period / 2)

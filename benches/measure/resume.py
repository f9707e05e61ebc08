"""Latched decisions and word errors after a resumption"""

import numpy as np

from .bits import as_bits
from .eye import check_trace
from .timing import crossings


def latched(t, clock, latch, level, lead):
    """Decisions of a clocked slicer read from its latch.

    The clock's rising crossings of level (V) start the decisions, and decision k is the latch
    read lead (s) before rising crossing k + 1, when the next decision cannot yet have reached
    the latch. Returns the crossings that started a decision (s) and the decisions (0/1); the
    last crossing has no decision of its own.
    """
    t, clock = check_trace(t, clock, "clock")
    _, latch = check_trace(t, latch, "latch")
    lead = float(lead)
    if not np.isfinite(lead) or lead < 0:
        raise ValueError(f"lead must be a non-negative time, got {lead!r}")
    rises = crossings(t, clock, level, rising=True)
    if rises.size < 2:
        raise ValueError(f"the clock rises through {level} V {rises.size} times; at least 2 are needed")
    if lead >= np.min(np.diff(rises)):
        raise ValueError("lead reaches back past the decision's own clock crossing")
    reads = rises[1:] - lead
    if reads[-1] > t[-1]:
        raise ValueError("the trace ends before the last decision is read")
    return rises[:-1], (np.interp(reads, t, latch) > level).astype(np.uint8)


def word_errors(sent, received, word_bits=16):
    """Mismatches (count) in each word of word_bits bits, sent and received aligned bit for bit."""
    sent = as_bits(sent, "sent")
    received = as_bits(received, "received")
    if isinstance(word_bits, bool) or not isinstance(word_bits, (int, np.integer)) or word_bits < 1:
        raise ValueError(f"word_bits must be a positive integer, got {word_bits!r}")
    if sent.size != received.size:
        raise ValueError(f"sent holds {sent.size} bits but received {received.size}")
    if sent.size % word_bits:
        raise ValueError(f"{sent.size} bits are not a whole number of {word_bits}-bit words")
    return np.count_nonzero((sent != received).reshape(-1, word_bits), axis=1).astype(int)


def first_clean_word(errors):
    """The first word, numbered from 1, from which every later word is error-free. When the last
    word has errors this is the number of words plus 1."""
    errors = np.asarray(errors)
    if errors.ndim != 1 or errors.size == 0:
        raise ValueError("errors must be a non-empty 1-D list of counts")
    if errors.dtype.kind not in "iu" or np.any(errors < 0):
        raise ValueError("errors must hold non-negative integer counts")
    bad = np.flatnonzero(errors)
    return int(bad[-1]) + 2 if bad.size else 1

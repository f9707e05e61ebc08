"""PRBS generator"""

import numpy as np

# feedback stages for x^n + x^m + 1, keyed by n
TAPS = {7: 6, 9: 5, 11: 9, 15: 14, 23: 18, 31: 28}


def _whole(value, name, low):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < low:
        raise ValueError(f"{name} must be at least {low}, got {value}")
    return int(value)


def prbs(order, count, seed=None):
    """Return `count` bits of the PRBS of `order` as a uint8 array of 0 and 1.

    The register is a Fibonacci shift register for x^n + x^m + 1, in which x stands
    for one bit of delay: PRBS7 x^7+x^6+1, PRBS9 x^9+x^5+1, PRBS11 x^11+x^9+1,
    PRBS15 x^15+x^14+1, PRBS23 x^23+x^18+1 and PRBS31 x^31+x^28+1. Output bit k is

        b[k] = b[k-n] xor b[k-m]

    In register terms stage 1 holds the newest bit. On every clock the feedback
    (stage n xor stage m) is shifted into stage 1 and that new stage 1 is the output,
    so the bits loaded as the seed are never sent themselves.

    seed is the starting register state, an integer in 1 .. 2^n - 1 (all ones by
    default). Its bit i, counted from the least significant, is stage i + 1, which is
    b[-1-i]: the least significant bit of the seed is the bit just before b[0].
    The sequence repeats every 2^n - 1 bits and holds 2^(n-1) ones per period.
    """
    order = _whole(order, "order", 1)
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order}; known orders are {sorted(TAPS)}")
    count = _whole(count, "count", 1)
    tap = TAPS[order]
    full = (1 << order) - 1
    seed = full if seed is None else _whole(seed, "seed", 1)
    if seed > full:
        raise ValueError(f"seed {seed:#x} does not fit a {order}-stage register")

    # load the seed, oldest bit first
    bits = np.zeros(order + count, dtype=np.uint8)
    bits[:order] = [(seed >> (order - 1 - index)) & 1 for index in range(order)]

    # extend in blocks of m bits, each of which depends only on bits already made
    for first in range(order, order + count, tap):
        last = min(first + tap, order + count)
        span = last - first
        bits[first:last] = bits[first - order:first - order + span] ^ bits[first - tap:first - tap + span]
    return bits[order:].copy()


def longest_run(bits, value):
    """Length (bits) of the longest run of `value` (0 or 1) in a 1-D sequence of bits."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must hold only 0 and 1")
    if value not in (0, 1):
        raise ValueError(f"value must be 0 or 1, got {value!r}")

    # find where each run of the value starts and ends
    hits = np.concatenate(([0], (bits == value).astype(np.int8), [0]))
    edges = np.diff(hits)
    starts = np.flatnonzero(edges == 1)
    ends = np.flatnonzero(edges == -1)
    return int((ends - starts).max()) if starts.size else 0

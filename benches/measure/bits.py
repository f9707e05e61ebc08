"""Bit-stream comparison"""

from dataclasses import dataclass

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

# elements compared per block in compare(), to bound memory on long streams
BLOCK = 1 << 22


@dataclass(frozen=True)
class Comparison:
    """Best alignment of decided bits against sent bits.

    lag is the index into the sent sequence of the first received bit, errors the
    mismatches at that lag and bits the number of received bits compared.
    """

    lag: int
    errors: int
    bits: int


def as_bits(values, name="bits"):
    """Check a 1-D, non-empty sequence of 0 and 1 and return it as a uint8 array."""
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not an array of bits: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be 1-D, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if array.dtype.kind not in "biuf":
        raise ValueError(f"{name} must be numeric, got dtype {array.dtype}")
    if not np.isin(array, (0, 1)).all():
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(np.uint8)


def compare(sent, received, max_lag=None, lags=None):
    """Align received bits against sent bits and count the errors.

    Every lag from 0 to max_lag is tried: received[i] is checked against
    sent[lag + i]. The lag with the fewest mismatches wins, and of equal counts the
    smallest lag. max_lag defaults to len(sent) - len(received), the last lag at which
    the received bits still fit inside the sent ones, and may not exceed it. lags, when
    given, restricts the choice to those lags (for example the ones that keep word
    boundaries on word boundaries); each must lie within 0 .. max_lag.
    Returns a Comparison with lag (bits), errors (count) and bits (len(received)).
    """
    sent = as_bits(sent, "sent")
    received = as_bits(received, "received")
    span = sent.size - received.size
    if span < 0:
        raise ValueError(f"received holds {received.size} bits, more than the {sent.size} sent")
    if max_lag is None:
        max_lag = span
    elif isinstance(max_lag, bool) or not isinstance(max_lag, (int, np.integer)) or max_lag < 0:
        raise ValueError(f"max_lag must be a non-negative integer, got {max_lag!r}")
    elif max_lag > span:
        raise ValueError(f"max_lag {max_lag} runs past the sent bits; at most {span} fits")

    # count mismatches at every lag, a block of lags at a time
    windows = sliding_window_view(sent, received.size)[: max_lag + 1]
    rows = max(1, BLOCK // received.size)
    errors = np.concatenate([np.count_nonzero(windows[first:first + rows] != received, axis=1)
                             for first in range(0, max_lag + 1, rows)])

    if lags is not None:
        allowed = np.asarray(list(lags))
        if allowed.size == 0 or allowed.dtype.kind not in "iu":
            raise ValueError(f"lags must be a non-empty list of integers, got {lags!r}")
        if allowed.min() < 0 or allowed.max() > max_lag:
            raise ValueError(f"lags must lie within 0 .. {max_lag}")
        allowed = np.unique(allowed)
        lag = int(allowed[np.argmin(errors[allowed])])
    else:
        lag = int(np.argmin(errors))
    return Comparison(lag=lag, errors=int(errors[lag]), bits=int(received.size))


def interleave(streams, order):
    """Merge N equal-length parallel bit streams into one serial stream.

    order lists the stream indices in the order their bits are sent, a permutation of
    0 .. N-1: serial[j*N + i] = streams[order[i]][j]. For a 1:4 demux read out as
    streams (d0, d1, d2, d3), order (0, 1, 2, 3) rebuilds the serial bits when d0
    holds the first bit of each word. Returns a uint8 array of N * length bits.
    """
    if isinstance(streams, np.ndarray):
        streams = list(streams)
    if not streams:
        raise ValueError("no streams to interleave")
    arrays = [as_bits(stream, f"stream {index}") for index, stream in enumerate(streams)]
    lengths = {array.size for array in arrays}
    if len(lengths) != 1:
        raise ValueError(f"streams differ in length: {sorted(lengths)}")

    # check that order is a permutation of the stream indices
    order = np.asarray(order)
    if order.ndim != 1 or order.dtype.kind not in "iu":
        raise ValueError(f"order must be a 1-D list of stream indices, got {order!r}")
    order = [int(index) for index in order]
    if sorted(order) != list(range(len(arrays))):
        raise ValueError(f"order {order} is not a permutation of 0..{len(arrays) - 1}")

    return np.stack([arrays[index] for index in order], axis=1).reshape(-1)


def transitions(bits):
    """Number of places where a bit differs from the one before it (count)."""
    bits = as_bits(bits)
    return int(np.count_nonzero(bits[1:] != bits[:-1]))

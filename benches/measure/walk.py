"""Clock edges and high time along a walk of the delay code"""

import math

import numpy as np


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number


def _moments(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be a list of finite moments")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must rise strictly")
    return array


def clocked(rises, end, period, periods, tolerance=0.25):
    """Whether the clock ran through the last `periods` periods before end: over the span of one
    period more, at least `periods` rises lie inside, the first and the last within a period and
    the tolerance of the span's ends, and each within the tolerance of a period after the one
    before it. The tolerance (a share of the period) admits the longer period that a code step
    leaves behind."""
    rises = _moments(rises, "rises")
    end, period = _finite(end, "end"), _finite(period, "period")
    if period <= 0 or isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise ValueError("period must be positive and periods a positive integer")
    start = end - (periods + 1) * period
    inside = rises[(rises > start) & (rises <= end)]
    slack = (1 + tolerance) * period
    if inside.size < periods or inside[0] - start > slack or end - inside[-1] > slack:
        return False
    return bool(np.all(np.abs(np.diff(inside) - period) <= tolerance * period))


def high_fraction(time, signal, level, begin, end):
    """Share (%) of begin to end that signal spends above level, with linear interpolation
    between samples."""
    time = _moments(time, "time")
    signal = np.asarray(signal, dtype=float)
    if signal.shape != time.shape or not np.all(np.isfinite(signal)):
        raise ValueError("signal must be finite and as long as time")
    level, begin, end = _finite(level, "level"), _finite(begin, "begin"), _finite(end, "end")
    if not (time[0] <= begin < end <= time[-1]):
        raise ValueError("the span must lie inside the samples")
    grid = np.union1d(time[(time > begin) & (time < end)], [begin, end])
    values = np.interp(grid, time, signal) - level
    high = 0.0
    for (t0, v0), (t1, v1) in zip(zip(grid[:-1], values[:-1]), zip(grid[1:], values[1:])):
        if v0 > 0 and v1 > 0:
            high += t1 - t0
        elif v0 > 0 or v1 > 0:
            high += (t1 - t0) * max(v0, v1) / abs(v1 - v0)
    return 100.0 * high / (end - begin)


def worst_high(fractions):
    """The high time (%) farthest from 50 % over (code, high) pairs, with its code."""
    pairs = list(fractions)
    if not pairs:
        raise ValueError("no high times given")
    for code, value in pairs:
        _finite(value, f"the high time at code {code}")
    return max(pairs, key=lambda pair: abs(pair[1] - 50.0))

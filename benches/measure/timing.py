"""Edge timing"""

import numpy as np

from .eye import check_trace


def _edges(values, name):
    """Check a list of edge times and return it as a sorted float array (may be empty)."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a list of times: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be 1-D, got shape {array.shape}")
    if not np.isfinite(array).all():
        raise ValueError(f"{name} holds NaN or infinite values")
    if np.any(np.diff(array) < 0):
        raise ValueError(f"{name} is not in time order")
    return array


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return number


def crossings(t, v, level, rising=True):
    """Times (s) at which v crosses level upwards (rising) or downwards, by linear
    interpolation between the trace's points. A point exactly on the level counts
    as above it."""
    t, v = check_trace(t, v, "signal")
    try:
        level = float(level)
    except (TypeError, ValueError):
        raise ValueError(f"level must be a number, got {level!r}") from None
    if not np.isfinite(level):
        raise ValueError(f"level must be finite, got {level}")
    above = v >= level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def all_crossings(t, v, level):
    """Times (s) at which v crosses level either way, in time order."""
    return np.sort(np.concatenate([crossings(t, v, level, rising) for rising in (True, False)]))


def latencies(sources, targets, longest):
    """Pair each target edge with the latest source edge before it and return
    (target times, delays), both in s.

    A target whose latest earlier source edge lies more than `longest` before it, or
    that has none, is left out, so `longest` must be below the source's period for
    the pairing to be unique."""
    sources = _edges(sources, "sources")
    targets = _edges(targets, "targets")
    longest = _positive(longest, "longest")
    index = np.searchsorted(sources, targets, side="left") - 1
    found = index >= 0
    delays = np.full(targets.shape, np.inf)
    delays[found] = targets[found] - sources[index[found]]
    keep = delays <= longest
    return targets[keep], delays[keep]


def follow(starts, stages, longest):
    """Follow each start edge through a chain of stages: at every stage the first
    edge after the previous one is taken, and no hop may exceed `longest`.

    Returns the arrival times at the last stage (s), NaN where the edge was lost or
    a hop was too long. A chain delay may thus be several periods long while each
    hop stays shorter than one."""
    starts = _edges(starts, "starts")
    stages = [_edges(stage, f"stage {index}") for index, stage in enumerate(stages)]
    if not stages:
        raise ValueError("no stages to follow")
    longest = _positive(longest, "longest")
    moments = starts.copy()
    for stage in stages:
        index = np.searchsorted(stage, moments, side="right")
        inside = index < stage.size
        arrival = np.full(moments.shape, np.nan)
        arrival[inside] = stage[index[inside]]
        arrival[~(arrival - moments <= longest)] = np.nan
        moments = arrival
    return moments


def count_between(edges, start, stop):
    """Number of edges in the interval (start, stop]."""
    edges = _edges(edges, "edges")
    start, stop = float(start), float(stop)
    if not (np.isfinite(start) and np.isfinite(stop)) or stop < start:
        raise ValueError(f"interval ({start}, {stop}] is not valid")
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def nearest(moment, edges):
    """Signed distance (s) from moment to the nearest edge, positive when the edge
    comes after the moment. Of two edges at the same distance the earlier wins."""
    edges = _edges(edges, "edges")
    if edges.size == 0:
        raise ValueError("no edges")
    moment = float(moment)
    if not np.isfinite(moment):
        raise ValueError("moment must be finite")
    distance = edges - moment
    return float(distance[np.argmin(np.abs(distance))])


def mean_spread(values, name="values"):
    """Mean and peak-to-peak spread of a non-empty set of finite values."""
    array = np.asarray(values, dtype=float).ravel()
    if array.size == 0:
        raise ValueError(f"{name}: nothing to average")
    if not np.isfinite(array).all():
        raise ValueError(f"{name} holds NaN or infinite values")
    return float(np.mean(array)), float(np.ptp(array))


def phase(moments, period):
    """Circular mean of event times modulo a period, in [0, period)."""
    moments = _edges(np.sort(np.asarray(moments, dtype=float)), "moments")
    period = _positive(period, "period")
    if moments.size == 0:
        raise ValueError("no events")
    angles = 2 * np.pi * moments / period
    return float((np.angle(np.mean(np.exp(1j * angles))) / (2 * np.pi) * period) % period)


def worse_miss(miss_a, miss_b):
    """The worse of two slicers' sampling instants against the eye's centre, by magnitude:
    max(|miss_a|, |miss_b|)."""
    misses = [_finite(miss_a, "miss_a"), _finite(miss_b, "miss_b")]
    return max(abs(miss) for miss in misses)


def clock_settling(edges, period, window, release, warmup_end):
    """Worst distance (s) of a clock's edges from their phase, from the release on and from the
    end of the warm-up on, as {"release": ..., "warmup": ...}.

    The phase is the circular mean of the edges t_k inside window [start, stop), and each edge
    misses it by ((t_k - phase + T/2) mod T) - T/2 for the period T. The worst is max |miss|
    over the edges at or after each moment. At least 8 edges must lie inside the window and
    one before the release."""
    edges = _edges(edges, "edges")
    period = _positive(period, "period")
    start, stop = (_finite(value, "window") for value in window)
    release, warmup_end = _finite(release, "release"), _finite(warmup_end, "warmup_end")
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size < 8 or not np.any(edges < release):
        raise ValueError("the forwarded clock has too few ckr edges before the release or inside the window")
    centre = phase(inside, period)
    miss = (edges - centre + period / 2) % period - period / 2
    worst = {}
    for name, moment in (("release", release), ("warmup", warmup_end)):
        after = miss[edges >= moment]
        if after.size == 0:
            raise ValueError(f"no edge at or after the {name} moment {moment:g} s")
        worst[name] = float(np.max(np.abs(after)))
    return worst


def _finite(value, name):
    if isinstance(value, (bool, str, bytes)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number

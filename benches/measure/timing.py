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


def sampling_errors(samples, crossings, ui, start, stop):
    """Each sampling instant in [start, stop) against the data: the instant less the latest data
    crossing that lies less than one UI before it, less half a UI. An instant with no such crossing
    samples a bit that began without one and is left out. Returns (instants, errors) in s."""
    samples, crossings = _edges(samples, "samples"), _edges(crossings, "crossings")
    ui = _positive(ui, "ui")
    start, stop = _finite(start, "start"), _finite(stop, "stop")
    if stop <= start:
        raise ValueError(f"the window [{start:g}, {stop:g}) is empty")
    samples = samples[(samples >= start) & (samples < stop)]
    index = np.searchsorted(crossings, samples, side="right") - 1
    found = index >= 0
    leading = np.full(samples.shape, -np.inf)
    leading[found] = crossings[index[found]]
    keep = samples - leading < ui
    return samples[keep], samples[keep] - leading[keep] - ui / 2


def excursion(errors):
    """Peak to peak (s) of one slicer's sampling errors, (instants, errors) of sampling_errors; at
    least 8 instants must have a crossing before them."""
    _, errors = errors
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.isfinite(errors).all():
        raise ValueError("the sampling errors must be a list of finite times")
    if errors.size < 8:
        raise ValueError(f"only {errors.size} sampling instants follow a data crossing in the window")
    return float(np.ptp(errors))


def paired_excursion(reference, moved, ui):
    """Peak to peak (s) of the change of each sampling instant's error between two runs of the same
    bits, from sampling_errors of each, (instants, errors). An instant is paired with the
    reference's nearest one when both lie within a quarter UI and take the same crossing, so the
    pattern's own timing cancels and only what moved the second run remains. At least 8 must pair."""
    pairs = []
    for name, (instants, errors) in (("reference", reference), ("moved", moved)):
        instants, errors = _edges(instants, f"{name} instants"), np.asarray(errors, dtype=float)
        if errors.shape != instants.shape or not np.isfinite(errors).all():
            raise ValueError(f"the {name} run needs one finite error an instant")
        pairs.append((instants, errors))
    (base, base_error), (later, later_error) = pairs
    if base.size == 0:
        raise ValueError("the reference run has no sampling instant")
    ui = _positive(ui, "ui")
    right = np.clip(np.searchsorted(base, later), 0, base.size - 1)
    left = np.clip(right - 1, 0, base.size - 1)
    index = np.where(np.abs(later - base[left]) <= np.abs(later - base[right]), left, right)
    leading_base = base[index] - base_error[index]
    leading_later = later - later_error
    keep = (np.abs(later - base[index]) < ui / 4) & (np.abs(leading_later - leading_base) < ui / 4)
    if np.count_nonzero(keep) < 8:
        raise ValueError(f"only {np.count_nonzero(keep)} sampling instants pair up between the two runs")
    return float(np.ptp(later_error[keep] - base_error[index[keep]]))


def duty_spacing(ck, ckb, period, start, stop):
    """Mean spacing (%) of each ck rise in [start, stop) from the next ckb rise, as a share of the
    period: the duty that two slicers on ck and ckb see. At least 4 rises must have a ckb rise
    after them within a period."""
    ck, ckb = _edges(ck, "ck"), _edges(ckb, "ckb")
    period = _positive(period, "period")
    rises = ck[(ck >= _finite(start, "start")) & (ck < _finite(stop, "stop"))]
    index = np.searchsorted(ckb, rises, side="right")
    inside = index < ckb.size
    spacing = ckb[index[inside]] - rises[inside]
    spacing = spacing[spacing < period]
    if spacing.size < 4:
        raise ValueError(f"only {spacing.size} ck rises have a ckb rise within a period after them")
    return float(100.0 * np.mean(spacing) / period)


def circular_spread(phases, period):
    """Largest distance (s) between phases on a circle of the period, each taken against their
    circular mean; the phases must lie within a quarter period of it."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 2 or not np.isfinite(phases).all():
        raise ValueError("a spread needs two or more finite phases")
    period = _positive(period, "period")
    centre = phase(np.sort(phases), period)
    offsets = (phases - centre + period / 2) % period - period / 2
    if np.max(np.abs(offsets)) > period / 4:
        raise ValueError("the phases spread over more than half a period")
    return float(np.ptp(offsets))

"""Eye opening of a sampled waveform"""

from dataclasses import dataclass

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

from .bits import as_bits


@dataclass(frozen=True)
class Eye:
    """Inner eye of a waveform against its sent bits.

    height is the opening at the best sampling point (V, negative when closed),
    width_ui the open span around it (UI, 0 when closed), centre the middle of that
    span (s, None when closed), phase the best sampling point (s) and lag the index
    of the sent bit seen by the first sample (bits). first_height and last_height
    are the opening at the same point over the first and the last period of the
    window (V, None when not asked for). centre and phase are offsets from the
    window start and the bit grid start + n * ui, so centre can lie outside [0, ui).
    """

    height: float
    width_ui: float
    centre: float | None
    phase: float
    lag: int
    first_height: float | None
    last_height: float | None


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    return number


def _count(value, name, low):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < low:
        raise ValueError(f"{name} must be at least {low}, got {value}")
    return int(value)


def check_trace(t, values, name):
    """Check a simulator trace and return (t, values) as float arrays.

    t (s) must be 1-D, finite and non-decreasing with at least two distinct points,
    and values the same length and finite. Repeated time points are accepted.
    """
    try:
        t = np.asarray(t, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"t or {name} is not numeric: {error}") from None
    if t.ndim != 1 or values.ndim != 1:
        raise ValueError(f"t and {name} must be 1-D, got shapes {t.shape} and {values.shape}")
    if t.size != values.size:
        raise ValueError(f"t has {t.size} points but {name} has {values.size}")
    if t.size < 2:
        raise ValueError(f"the trace needs at least two points, got {t.size}")
    if not np.isfinite(t).all():
        raise ValueError("t holds NaN or infinite values")
    if not np.isfinite(values).all():
        raise ValueError(f"{name} holds NaN or infinite values")
    if (np.diff(t) < 0).any():
        raise ValueError("t is not sorted in time")
    if t[-1] <= t[0]:
        raise ValueError("t spans no time")
    return t, values


def _opening(samples, ones):
    """Opening (V) per row of samples: lowest sample labelled 1 less highest labelled 0."""
    return samples[..., ones].min(axis=-1) - samples[..., ~ones].max(axis=-1)


def _crossing(early, late, early_opening, late_opening):
    """Phase (s) where the opening, linear between two scan points, passes zero."""
    return early + (late - early) * early_opening / (early_opening - late_opening)


def measure(t, v, ui, labels, start, stop, phases=64, *, period=127, max_lag=None):
    """Measure the inner eye of a differential waveform against the bits sent.

    t (s) and v (V) are one trace on the simulator's own time steps, resampled by
    linear interpolation. ui is the unit interval (s), labels the sent bits (0/1)
    and [start, stop) the window judged (s). The window holds
    floor((stop - start) / ui) samples, sample n taken at start + n * ui + phase.

    For each of `phases` trial phases on a grid over one UI and each lag k from 0 to
    max_lag, sample n is labelled labels[n + k] and the opening is the lowest sample
    labelled 1 less the highest labelled 0. The best opening sets height (V), phase
    (s) and lag (bits); of equal openings the smallest lag wins, then the smallest
    phase. max_lag defaults to len(labels) - samples.

    With the lag held, the phase is then scanned from phase - ui to phase + ui on the
    same grid. width_ui is the span (UI) around phase where the opening is above zero,
    its ends placed by linear interpolation between grid points, and centre (s) its
    middle. The scan reaches one UI either side of the window, so the trace must
    cover [start - ui, stop + ui].

    first_height and last_height (V) are the opening at the chosen phase and lag over
    only the first and only the last `period` samples (127 by default, one PRBS7
    period). The window must then hold at least 2 * period samples; period=None
    skips both and returns None for them.
    """
    t, v = check_trace(t, v, "v")
    ui = _number(ui, "ui")
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui}")
    if stop <= start:
        raise ValueError(f"window is empty: start {start} s, stop {stop} s")
    phases = _count(phases, "phases", 2)
    labels = as_bits(labels, "labels").astype(bool)

    # count samples in the window, allowing for rounding of a whole number of UI
    samples = int(np.floor((stop - start) / ui + 1e-6))
    if samples < 2:
        raise ValueError(f"window holds {samples} UI; at least 2 are needed")
    if period is not None:
        period = _count(period, "period", 2)
        if samples < 2 * period:
            raise ValueError(f"window holds {samples} samples, fewer than two periods of {period}")

    # bound the lag search by the labels available
    span = labels.size - samples
    if span < 0:
        raise ValueError(f"labels hold {labels.size} bits, fewer than the {samples} samples")
    max_lag = span if max_lag is None else _count(max_lag, "max_lag", 0)
    if max_lag > span:
        raise ValueError(f"max_lag {max_lag} runs past the labels; at most {span} fits")

    # check that the trace covers the width scan
    step = ui / phases
    slack = 1e-6 * ui
    if t[0] > start - ui + slack or t[-1] < start + (samples + 1) * ui - step - slack:
        raise ValueError(f"trace spans {t[0] * 1e9:.4f} ns to {t[-1] * 1e9:.4f} ns but the eye needs "
                         f"{(start - ui) * 1e9:.4f} ns to {(start + (samples + 1) * ui - step) * 1e9:.4f} ns")

    # sample every trial phase
    grid = start + np.arange(samples) * ui
    offsets = np.arange(phases) * step
    sampled = np.interp(grid[None, :] + offsets[:, None], t, v)

    # label every lag, and drop lags whose labels lack a 0 or a 1
    windows = sliding_window_view(labels, samples)[: max_lag + 1]
    usable = windows.any(axis=1) & ~windows.all(axis=1)
    if not usable.any():
        raise ValueError("labels hold only one value over every lag; no eye can be formed")

    # open every phase against every lag
    openings = np.full((max_lag + 1, phases), -np.inf)
    valid = windows[usable]
    for index, row in enumerate(sampled):
        lowest_one = np.where(valid, row, np.inf).min(axis=1)
        highest_zero = np.where(valid, -np.inf, row).max(axis=1)
        openings[usable, index] = lowest_one - highest_zero
    lag, column = np.unravel_index(np.argmax(openings), openings.shape)
    lag = int(lag)
    phase = float(offsets[column])
    ones = windows[lag]

    # scan the phase one UI either side with the lag held
    scan = phase + np.arange(-phases, phases + 1) * step
    profile = _opening(np.interp(grid[None, :] + scan[:, None], t, v), ones)
    height = float(profile[phases])

    # find the open span and its zero crossings
    if height > 0:
        closed_left = np.flatnonzero(profile[:phases] <= 0)
        closed_right = np.flatnonzero(profile[phases + 1:] <= 0)
        if closed_left.size == 0 or closed_right.size == 0:
            raise ValueError("eye stays open over the whole two-UI scan; the labels do not match the trace")
        before = closed_left[-1]
        after = phases + 1 + closed_right[0]
        left = _crossing(scan[before], scan[before + 1], profile[before], profile[before + 1])
        right = _crossing(scan[after - 1], scan[after], profile[after - 1], profile[after])
        width_ui = float((right - left) / ui)
        centre = float((left + right) / 2)
    else:
        width_ui = 0.0
        centre = None

    # open the first and last periods at the chosen point
    first_height = last_height = None
    if period is not None:
        row = sampled[column]
        parts = {"first": slice(0, period), "last": slice(samples - period, samples)}
        heights = {}
        for name, part in parts.items():
            if ones[part].all() or not ones[part].any():
                raise ValueError(f"labels over the {name} period hold only one value")
            heights[name] = float(_opening(row[part], ones[part]))
        first_height, last_height = heights["first"], heights["last"]

    return Eye(height=height, width_ui=width_ui, centre=centre, phase=phase, lag=lag,
               first_height=first_height, last_height=last_height)

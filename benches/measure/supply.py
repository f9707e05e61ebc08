"""Delay against a step of a block's supply"""

from dataclasses import dataclass

import numpy as np

from .timing import _edges, _positive, follow


@dataclass(frozen=True)
class Response:
    """A block's delay after its supply stepped, against a run without the step, in s.

    shift is the settled change of the delay, the mean over each kind of edge (a rising and a
    falling edge, say) weighted alike whatever its count. excursion is the largest change of
    one edge, with its sign, from the step's start on, and excursion_at that edge's arrival in
    the run without the step. before is the largest change of an edge that arrived before the
    step, which two runs that differ only from the step on must give as zero. delay is the
    mean delay without the step over the settled window."""

    shift: float
    excursion: float
    excursion_at: float
    before: float
    delay: float
    edges: int


def edge_delays(starts, stages, longest):
    """Delay of each start edge through a chain of stages: at every stage the first edge after
    the previous one, no hop longer than longest (s). Returns the start times and the delays
    (s) of the edges that arrived; an edge that was lost or took too long a hop is left out."""
    starts = _edges(starts, "starts")
    arrival = follow(starts, stages, longest)
    found = np.isfinite(arrival)
    return starts[found], arrival[found] - starts[found]


def _moment(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    return number


def _kind(name, edges):
    try:
        starts, delays = edges
    except (TypeError, ValueError):
        raise ValueError(f"edges of {name} must be a pair (starts, delays)") from None
    starts = _edges(starts, f"starts of {name}")
    delays = np.asarray(delays, dtype=float)
    if delays.shape != starts.shape:
        raise ValueError(f"{name}: {starts.size} starts against delays of shape {delays.shape}")
    if not np.isfinite(delays).all() or np.any(delays <= 0):
        raise ValueError(f"{name}: every delay must be positive and finite")
    return starts, delays


def matched(reference, other, tolerance):
    """Edges of two runs of one deck paired by their start, kind by kind.

    reference and other map a kind's name to (starts, delays) in s. Each reference edge is
    paired with the other run's edge that starts nearest to it, if that lies within tolerance.
    Returns, by kind, the reference's starts, arrivals and delays and the other run's delay
    less the reference's, for the paired edges."""
    tolerance = _positive(tolerance, "tolerance")
    if not reference:
        raise ValueError("no edges")
    if set(reference) != set(other):
        raise ValueError(f"the runs hold different kinds of edge: {sorted(reference)} and {sorted(other)}")
    pairs = {}
    for name in reference:
        starts, delays = _kind(name, reference[name])
        other_starts, other_delays = _kind(name, other[name])
        if other_starts.size == 0:
            raise ValueError(f"{name}: the other run has no edges")
        right = np.searchsorted(other_starts, starts)
        left = np.clip(right - 1, 0, other_starts.size - 1)
        right = np.clip(right, 0, other_starts.size - 1)
        index = np.where(np.abs(other_starts[left] - starts) <= np.abs(other_starts[right] - starts), left, right)
        near = np.abs(other_starts[index] - starts) <= tolerance
        if np.unique(index[near]).size != np.count_nonzero(near):
            raise ValueError(f"{name}: an edge pairs with two edges of the reference; the tolerance is too wide")
        pairs[name] = (starts[near], starts[near] + delays[near], delays[near],
                       other_delays[index[near]] - delays[near])
    return pairs


def step_response(reference, stepped, step_start, settled, tolerance, minimum=3):
    """The delay's response to a supply step, from a run with the step against one without.

    The settled window holds the edges launched at or after settled, and every kind needs at
    least minimum paired edges there. The excursion is taken over the edges that arrive at or
    after step_start."""
    step_start = _moment(step_start, "step_start")
    settled = _moment(settled, "settled")
    if settled < step_start:
        raise ValueError("the settled window opens before the step")
    shifts, delays, departures, early, count = [], [], [], [0.0], 0
    for name, (starts, arrivals, delay, change) in matched(reference, stepped, tolerance).items():
        late = starts >= settled
        if np.count_nonzero(late) < minimum:
            raise ValueError(f"{name}: {np.count_nonzero(late)} edges in the settled window, fewer than {minimum}")
        shifts.append(float(np.mean(change[late])))
        delays.append(float(np.mean(delay[late])))
        count += int(np.count_nonzero(late))
        after = arrivals >= step_start
        departures += list(zip(change[after], arrivals[after]))
        early += list(np.abs(change[~after]))
    excursion, moment = max(departures, key=lambda item: abs(item[0]))
    return Response(float(np.mean(shifts)), float(excursion), float(moment), float(max(early)),
                    float(np.mean(delays)), count)


def held_shift(reference, held, begin, end, tolerance, minimum=3):
    """The delay's change in a run whose supply sat higher from its operating point on, against
    the reference run: the mean change over the edges that arrive from begin to before end, each
    kind weighted alike. Every kind needs at least minimum paired edges there."""
    begin = _moment(begin, "begin")
    end = _moment(end, "end")
    if end <= begin:
        raise ValueError("the window must end after it begins")
    shifts = []
    for name, (_, arrivals, _, change) in matched(reference, held, tolerance).items():
        inside = (arrivals >= begin) & (arrivals < end)
        if np.count_nonzero(inside) < minimum:
            raise ValueError(f"{name}: {np.count_nonzero(inside)} edges in the window, fewer than {minimum}")
        shifts.append(float(np.mean(change[inside])))
    return float(np.mean(shifts))


def sensitivity(shift, step):
    """ps/mV from a delay change (s) for a supply change (V): positive when the delay grows as the
    supply rises, whichever way the supply stepped."""
    shift = _moment(shift, "shift")
    step = _moment(step, "step")
    if step == 0:
        raise ValueError("the supply did not step")
    return shift * 1e12 / (step * 1e3)

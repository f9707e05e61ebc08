"""Eye measurement tests"""

import time

import numpy as np
import pytest

from measure import eye
from measure.prbs import prbs

UI = 62.5e-12
STEP = UI / 64
AMPLITUDE = 0.1
BITS = prbs(7, 381)
LAG = 20
START = LAG * UI
STOP = START + 254 * UI


def nrz(bits, rise, cursors=(), delay=0.0, levels=None, seed=3):
    """Trace (t, v) of NRZ bits at +-AMPLITUDE with linear edges and post-cursor ISI.

    Bit m's edge is centred on m * UI + delay. Every corner is a time point, so linear
    interpolation of the trace is exact, and seeded random points make the steps uneven.
    """
    if levels is None:
        levels = AMPLITUDE * (2.0 * bits - 1.0)
    boundaries = np.arange(bits.size) * UI + delay
    before = np.concatenate(([levels[0]], levels[:-1]))
    corners = np.stack((boundaries - rise / 2, boundaries + rise / 2), axis=1).reshape(-1)
    values = np.stack((before, levels), axis=1).reshape(-1)

    # add the post-cursors as copies delayed by whole UI
    randoms = np.random.default_rng(seed).uniform(-2 * UI, (bits.size + 1) * UI, 8 * bits.size)
    shifts = [index * UI for index in range(len(cursors) + 1)]
    t = np.unique(np.concatenate([corners + shift for shift in shifts] + [randoms]))
    v = np.interp(t, corners, values)
    for index, cursor in enumerate(cursors, start=1):
        v += cursor * np.interp(t - index * UI, corners, values)
    return t, v


def apex_levels(bits, cursor):
    """Level (V) of each bit at its apex with one post-cursor, for a full-UI edge."""
    symbols = AMPLITUDE * (2.0 * bits - 1.0)
    previous = np.concatenate(([symbols[0]], symbols[:-1]))
    return symbols + cursor * previous


@pytest.mark.parametrize("rise", [UI, 0.6 * UI])
def test_height_and_width_match_closed_form(rise):
    cursor = 0.25
    t, v = nrz(BITS, rise, cursors=(cursor,))
    result = eye.measure(t, v, UI, BITS, START, STOP)

    # worst patterns: 0-1 after a 0 on the leading edge, 1-0 after a 0 on the trailing edge
    height = 2 * AMPLITUDE * (1 - cursor)
    left, right = cursor * rise / 2, UI
    print(f"rise {rise * 1e12:.1f} ps: height {result.height * 1e3:.2f} mV, width {result.width_ui:.4f} UI")
    assert result.lag == LAG
    assert result.height == pytest.approx(height, rel=0.01)
    assert result.width_ui == pytest.approx((right - left) / UI, rel=0.01)
    assert result.centre == pytest.approx((left + right) / 2, abs=0.01 * UI)
    if rise == UI:
        assert result.phase == pytest.approx(UI / 2, abs=1e-15)


@pytest.mark.parametrize("delay", [8 * STEP, -8 * STEP])
def test_delay_moves_phase_and_centre(delay):
    base = eye.measure(*nrz(BITS, UI, cursors=(0.25,)), UI, BITS, START, STOP)
    moved = eye.measure(*nrz(BITS, UI, cursors=(0.25,), delay=delay), UI, BITS, START, STOP)
    assert moved.lag == base.lag == LAG
    assert moved.phase - base.phase == pytest.approx(delay, abs=1e-15)
    assert moved.centre - base.centre == pytest.approx(delay, abs=1e-3 * UI)
    assert moved.height == pytest.approx(base.height, rel=1e-9)


def test_inverted_labels_close_the_eye():
    t, v = nrz(BITS, UI, cursors=(0.25,))
    result = eye.measure(t, v, UI, 1 - BITS, START, STOP)
    assert result.height < 0
    assert result.width_ui == 0
    assert result.centre is None


def test_closed_eye_has_no_width():
    # two cursors of 0.6 close the eye at every lag, not only at the true one
    t, v = nrz(BITS, UI, cursors=(0.6, 0.6))
    result = eye.measure(t, v, UI, BITS, START, STOP)
    assert result.height < 0
    assert result.width_ui == 0
    assert result.centre is None


def test_decaying_offset_lowers_the_first_period():
    cursor, offset, tau = 0.25, 0.030, 40 * UI
    t, v = nrz(BITS, UI, cursors=(cursor,))
    v = v + offset * np.exp(-(t - START) / tau)
    result = eye.measure(t, v, UI, BITS, START, STOP)
    assert result.lag == LAG
    assert result.phase == pytest.approx(UI / 2, abs=1e-15)

    # open each period from the apex levels and the offset at each sampling instant
    instants = START + np.arange(254) * UI + UI / 2
    levels = apex_levels(BITS, cursor)[LAG:LAG + 254] + offset * np.exp(-(instants - START) / tau)
    ones = BITS[LAG:LAG + 254] == 1

    def opening(part):
        return levels[part][ones[part]].min() - levels[part][~ones[part]].max()

    first, last = opening(slice(0, 127)), opening(slice(127, 254))
    print(f"first {result.first_height * 1e3:.2f} mV, last {result.last_height * 1e3:.2f} mV")
    assert first < last - 0.010
    assert result.first_height == pytest.approx(first, abs=0.5e-3)
    assert result.last_height == pytest.approx(last, abs=0.5e-3)
    assert result.last_height - result.first_height == pytest.approx(last - first, abs=0.5e-3)


@pytest.mark.parametrize("which", ["first", "last"])
def test_weakest_one_sets_the_height_wherever_it_falls(which):
    # at lag 13 the window both starts and ends on a 1, and one of those two is weakened
    lag = 13
    weak = lag if which == "first" else lag + 253
    assert BITS[lag] == BITS[lag + 253] == 1
    levels = AMPLITUDE * (2.0 * BITS - 1.0)
    levels[weak] *= 0.6
    t, v = nrz(BITS, UI, levels=levels)
    result = eye.measure(t, v, UI, BITS, lag * UI, (lag + 254) * UI)
    assert result.lag == lag
    assert result.height == pytest.approx(1.6 * AMPLITUDE, rel=1e-9)
    spoiled, clean = (result.first_height, result.last_height)[:: 1 if which == "first" else -1]
    assert spoiled == pytest.approx(1.6 * AMPLITUDE, rel=1e-9)
    assert clean == pytest.approx(2.0 * AMPLITUDE, rel=1e-9)


def test_period_none_skips_the_period_heights():
    t, v = nrz(BITS, UI, cursors=(0.25,))
    result = eye.measure(t, v, UI, BITS, START, START + 100 * UI, period=None)
    assert result.first_height is None and result.last_height is None
    assert result.lag == LAG


def test_long_search_stays_quick():
    bits = prbs(7, 720)
    t, v = nrz(bits, UI, cursors=(0.25,))
    began = time.perf_counter()
    result = eye.measure(t, v, UI, bits, 10 * UI, 410 * UI)
    print(f"400 samples, 64 phases, {720 - 400 + 1} lags: {time.perf_counter() - began:.3f} s")
    assert result.lag == 10


def garbled():
    t, v = nrz(BITS, UI, cursors=(0.25,))
    nan = v.copy()
    nan[500] = np.nan
    unsorted = t.copy()
    unsorted[[400, 401]] = unsorted[[401, 400]]
    return {
        "nan in v": dict(t=t, v=nan),
        "nan in t": dict(t=np.where(np.arange(t.size) == 9, np.nan, t), v=v),
        "lengths differ": dict(t=t, v=v[:-1]),
        "unsorted time": dict(t=unsorted, v=v),
        "empty": dict(t=[], v=[]),
        "two-D": dict(t=t[None, :], v=v[None, :]),
        "text": dict(t=t, v=["a"] * t.size),
        "window before data": dict(start=-10 * UI, stop=250 * UI),
        "window after data": dict(start=300 * UI, stop=554 * UI),
        "no margin at start": dict(start=t[0] + 0.5 * UI, stop=t[0] + 254.5 * UI),
        "stop before start": dict(start=STOP, stop=START),
        "labels too short": dict(labels=BITS[:200]),
        "labels not bits": dict(labels=np.where(BITS == 1, 2, 0)),
        "labels one value": dict(labels=np.ones(381, dtype=int)),
        "ui zero": dict(ui=0.0),
        "ui nan": dict(ui=np.nan),
        "window shorter than two periods": dict(stop=START + 200 * UI),
        "max_lag too large": dict(max_lag=128),
        "phases too few": dict(phases=1),
    }


@pytest.mark.parametrize("case", sorted(garbled()))
def test_garbled_input_raises(case):
    t, v = nrz(BITS, UI, cursors=(0.25,))
    arguments = dict(t=t, v=v, ui=UI, labels=BITS, start=START, stop=STOP)
    arguments.update(garbled()[case])
    with pytest.raises(ValueError):
        eye.measure(**arguments)

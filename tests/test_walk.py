"""Delay walk measurement tests"""

import numpy as np
import pytest

from measure import walk

PERIOD = 125e-12


def rises(count, start=20e-12):
    return start + PERIOD * np.arange(count)


# ---- Edges in a code's last periods

def test_a_running_clock_is_clocked():
    edges = rises(10)
    print(f"walk: {edges.size} rises, last at {edges[-1] * 1e12:.1f} ps")
    assert walk.clocked(edges, edges[-1] + 10e-12, PERIOD, 2)


def test_a_period_stretched_by_a_code_step_is_clocked():
    edges = rises(10)
    edges[-2:] += 15e-12
    assert walk.clocked(edges, edges[-1] + 10e-12, PERIOD, 2)


def test_a_missing_rise_is_not_clocked():
    edges = np.delete(rises(10), 8)
    assert not walk.clocked(edges, rises(10)[-1] + 10e-12, PERIOD, 2)


def test_a_clock_at_half_the_rate_is_not_clocked():
    edges = 20e-12 + 2 * PERIOD * np.arange(6)
    assert not walk.clocked(edges, edges[-1] + 10e-12, PERIOD, 2)


def test_a_clock_at_twice_the_rate_is_not_clocked():
    edges = 20e-12 + PERIOD / 2 * np.arange(20)
    assert not walk.clocked(edges, edges[-1] + 10e-12, PERIOD, 2)


def test_a_clock_that_stopped_before_the_end_is_not_clocked():
    edges = rises(10)
    assert not walk.clocked(edges, edges[-1] + 1.5 * PERIOD, PERIOD, 2)


def test_a_late_edge_is_not_clocked():
    edges = rises(10)
    edges[-1] += 0.3 * PERIOD
    assert not walk.clocked(edges, edges[-1] + 10e-12, PERIOD, 2)


@pytest.mark.parametrize("edges", [[1e-12, float("nan")], [3e-12, 2e-12], "edges", [[1e-12]]])
def test_garbled_rises_fail(edges):
    with pytest.raises(ValueError):
        walk.clocked(edges, 1e-9, PERIOD, 2)


def test_a_bad_period_count_fails():
    with pytest.raises(ValueError):
        walk.clocked(rises(4), 1e-9, PERIOD, 0)


# ---- High time

def square(high_share, periods=4, step=0.5e-12):
    """An 8 GHz wave of 0 and 1 V with 10 ps linear edges, high_share of each period above 0.5 V."""
    time = np.arange(0, periods * PERIOD + step / 2, step)
    phase = np.mod(time, PERIOD)
    high = high_share * PERIOD
    edge = 10e-12
    value = np.clip(np.minimum((phase + edge / 2) / edge, (high + edge / 2 - phase) / edge), 0, 1)
    return time, value


@pytest.mark.parametrize("share", [0.3, 0.5, 0.7])
def test_high_fraction_reads_the_high_time(share):
    time, value = square(share)
    found = walk.high_fraction(time, value, 0.5, PERIOD, 3 * PERIOD)
    print(f"walk: {share * 100:.0f} % high reads {found:.3f} %")
    assert found == pytest.approx(share * 100, abs=0.2)


def test_high_fraction_at_a_level_near_the_top_reads_less():
    time, value = square(0.5)
    assert walk.high_fraction(time, value, 0.9, PERIOD, 3 * PERIOD) < 45


def test_high_fraction_outside_the_samples_fails():
    time, value = square(0.5)
    with pytest.raises(ValueError):
        walk.high_fraction(time, value, 0.5, 0.0, 10 * PERIOD)


def test_high_fraction_of_a_short_signal_fails():
    time, value = square(0.5)
    with pytest.raises(ValueError):
        walk.high_fraction(time, value[:-1], 0.5, PERIOD, 2 * PERIOD)


# ---- Worst high time

@pytest.mark.parametrize("pairs, expected", [([(3, 55.0), (4, 40.0)], (4, 40.0)), ([(3, 40.0), (4, 55.0)], (3, 40.0)),
                                             ([(1, 62.0), (2, 45.0)], (1, 62.0)), ([(1, 45.0), (2, 62.0)], (2, 62.0))])
def test_worst_high_is_the_farthest_from_half(pairs, expected):
    assert walk.worst_high(pairs) == expected


@pytest.mark.parametrize("pairs", [[], [(1, float("nan"))], [(1, "high")]])
def test_worst_high_of_garbled_pairs_fails(pairs):
    with pytest.raises(ValueError):
        walk.worst_high(pairs)

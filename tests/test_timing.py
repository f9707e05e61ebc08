"""Edge timing tests"""

import numpy as np
import pytest

from measure.timing import (all_crossings, circular_spread, clock_settling, count_between, crossings, duty_spacing,
                           excursion, follow, latencies, mean_spread, nearest, paired_excursion, phase,
                           sampling_errors, worse_miss)

PERIOD = 125e-12


def picoseconds(expected, tolerance=1e-3):
    """Absolute match in ps; times are given in s."""
    return pytest.approx(expected, abs=tolerance * 1e-12, rel=0)


def clock(t, first, period=PERIOD, edge=20e-12):
    """A 0 to 1 trapezoid clock whose rising edges cross 0.5 at first + k * period."""
    phase_in = ((t - first + edge / 2) % period)
    rise = np.clip(phase_in / edge, 0, 1)
    fall = np.clip((phase_in - period / 2) / edge, 0, 1)
    return rise - fall


def test_crossings_of_a_clock():
    t = np.arange(0, 1e-9, 1e-12)
    v = clock(t, 30.3e-12)
    up = crossings(t, v, 0.5)
    down = crossings(t, v, 0.5, rising=False)
    assert up == picoseconds(30.3e-12 + np.arange(8) * PERIOD)
    assert down == picoseconds(30.3e-12 + PERIOD / 2 + np.arange(8) * PERIOD)


def test_crossing_between_samples_is_interpolated():
    t = np.array([0.0, 10e-12, 20e-12])
    assert crossings(t, [0.0, 0.2, 1.0], 0.6) == picoseconds([15e-12])
    assert crossings(t, [1.0, 0.8, 0.0], 0.6, rising=False) == picoseconds([12.5e-12])


def test_all_crossings_merge_both_ways_in_order():
    t = np.arange(0, 1e-9, 1e-12)
    v = clock(t, 30.3e-12)
    edges = all_crossings(t, v, 0.5)
    assert edges == picoseconds(30.3e-12 + np.arange(16) * PERIOD / 2)
    assert np.all(np.diff(edges) > 0)


@pytest.mark.parametrize("t, v, level", [
    ([0.0, 1.0], [0.0], 0.5),
    ([0.0, 1.0, np.nan], [0.0, 1.0, 0.0], 0.5),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5),
    ([0.0, 1.0], [0.0, 1.0], "half"),
    ([0.0], [0.0], 0.5),
])
def test_garbled_trace_raises(t, v, level):
    with pytest.raises(ValueError):
        crossings(t, v, level)


def test_latency_pairs_the_latest_earlier_source():
    sources = 100e-12 + np.arange(6) * PERIOD
    targets = sources[1:] + 37e-12
    moments, delays = latencies(sources, targets, PERIOD)
    assert delays == picoseconds(np.full(5, 37e-12))
    assert moments == picoseconds(targets)


def test_latency_longer_than_allowed_is_dropped():
    sources = np.array([0.0, 100e-12])
    targets = np.array([-5e-12, 40e-12, 190e-12])
    moments, delays = latencies(sources, targets, 80e-12)
    # -5 ps has no source before it, 190 ps is 90 ps after its source
    assert moments == picoseconds([40e-12])
    assert delays == picoseconds([40e-12])


def test_latency_sign_follows_the_order_of_the_edges():
    early = np.array([10e-12, 135e-12])
    late = np.array([30e-12, 155e-12])
    assert latencies(early, late, 100e-12)[1] == picoseconds([20e-12, 20e-12])
    # the other way round, each late edge pairs with the early edge a period later
    assert latencies(late, early, 120e-12)[1] == picoseconds([105e-12])


@pytest.mark.parametrize("sources, targets, longest", [
    ([2.0, 1.0], [3.0], 1.0),
    ([1.0], [np.inf], 1.0),
    ([1.0], [[2.0]], 1.0),
    ([1.0], [2.0], 0.0),
    ([1.0], [2.0], -1.0),
    ("abc", [2.0], 1.0),
])
def test_latency_garbage_raises(sources, targets, longest):
    with pytest.raises(ValueError):
        latencies(sources, targets, longest)


def test_follow_counts_a_delay_longer_than_a_period():
    # 290 ps through four hops of 72.5 ps; each stage is a clock with the same period
    start = 20e-12 + np.arange(10) * PERIOD
    stages = [start + hop * 72.5e-12 for hop in range(1, 5)]
    arrival = follow(start[:4], stages, 100e-12)
    assert arrival - start[:4] == picoseconds(np.full(4, 290e-12))


def test_follow_marks_a_lost_edge():
    start = np.array([0.0, 125e-12])
    stage = np.array([50e-12, 400e-12])
    arrival = follow(start, [stage], 100e-12)
    assert arrival[0] == picoseconds(50e-12)
    assert np.isnan(arrival[1])


def test_follow_needs_stages():
    with pytest.raises(ValueError):
        follow([0.0], [], 1.0)


def test_count_between_is_open_at_the_start():
    edges = np.array([1.0, 2.0, 3.0, 4.0])
    assert count_between(edges, 1.0, 3.0) == 2
    assert count_between(edges, 0.5, 4.0) == 4
    assert count_between(edges, 4.0, 9.0) == 0
    with pytest.raises(ValueError):
        count_between(edges, 3.0, 1.0)


def test_nearest_gives_the_signed_distance():
    edges = np.array([100e-12, 225e-12])
    assert nearest(140e-12, edges) == picoseconds(-40e-12)
    assert nearest(190e-12, edges) == picoseconds(35e-12)
    # equal distances: the earlier edge
    assert nearest(2.0, [1.0, 3.0]) == -1.0
    with pytest.raises(ValueError):
        nearest(0.0, [])


def test_mean_spread():
    mean, spread = mean_spread([3.0, 1.0, 2.0, 6.0])
    assert mean == 3.0
    assert spread == 5.0
    with pytest.raises(ValueError):
        mean_spread([])
    with pytest.raises(ValueError):
        mean_spread([1.0, np.nan])


def test_phase_wraps_around_the_period():
    moments = np.array([1e-12, 124e-12 + PERIOD, 2 * PERIOD + 2e-12])
    # +1, -1 and +2 ps from the period grid
    assert phase(moments, PERIOD) == picoseconds(2e-12 / 3, tolerance=0.01)
    assert phase([40e-12, 40e-12 + 3 * PERIOD], PERIOD) == picoseconds(40e-12)
    with pytest.raises(ValueError):
        phase([], PERIOD)


# ---- Phase error pick

@pytest.mark.parametrize("misses", [(1e-12, 3e-12), (3e-12, 1e-12), (-3e-12, 1e-12), (1e-12, -3e-12)])
def test_worse_miss_is_the_larger_magnitude_in_either_order(misses):
    assert worse_miss(*misses) == picoseconds(3.0e-12)


@pytest.mark.parametrize("misses", [(float("nan"), 1e-12), (1e-12, None), ("1e-12", 1e-12), (True, 1e-12)])
def test_worse_miss_of_a_garbled_miss_fails(misses):
    with pytest.raises(ValueError):
        worse_miss(*misses)


# ---- Clock settling

def settling_edges(displaced=None, offset=0.0):
    """Rising edges every PERIOD from 0 to 40 periods, 10 ps past the grid, one of them moved."""
    edges = 10e-12 + PERIOD * np.arange(41)
    if displaced is not None:
        edges[displaced[0]] += displaced[1]
    return edges + offset


WINDOW = (20 * PERIOD, 40 * PERIOD)
RELEASE = 5 * PERIOD
WARMUP_END = 12 * PERIOD


def test_settling_from_the_release_sees_a_miss_before_the_warm_up_ends():
    worst = clock_settling(settling_edges((8, 3e-12)), PERIOD, WINDOW, release=RELEASE, warmup_end=WARMUP_END)
    assert worst["release"] == picoseconds(3.0e-12)
    assert worst["warmup"] == picoseconds(0.0e-12)


def test_settling_skips_edges_before_the_release_and_takes_magnitudes():
    worst = clock_settling(settling_edges((2, 9e-12)), PERIOD, WINDOW, release=RELEASE, warmup_end=WARMUP_END)
    assert worst["release"] == picoseconds(0.0e-12)
    worst = clock_settling(settling_edges((15, -2e-12)), PERIOD, WINDOW, release=RELEASE, warmup_end=WARMUP_END)
    assert worst["release"] == picoseconds(2.0e-12) and worst["warmup"] == picoseconds(2.0e-12)


def test_settling_measures_against_the_phase_of_the_window():
    # edges late by 4 ps outside the window only
    edges = settling_edges()
    edges[:20] += 4e-12
    worst = clock_settling(edges, PERIOD, WINDOW, release=RELEASE, warmup_end=WARMUP_END)
    assert worst["release"] == picoseconds(4.0e-12) and worst["warmup"] == picoseconds(4.0e-12)


@pytest.mark.parametrize("edges, window, release, warmup_end", [
    (settling_edges(), (39 * PERIOD, 40 * PERIOD), RELEASE, WARMUP_END),
    (settling_edges(), WINDOW, 0.0, WARMUP_END),
    (settling_edges(), WINDOW, RELEASE, 50 * PERIOD),
    (settling_edges()[::-1], WINDOW, RELEASE, WARMUP_END),
    (settling_edges(), (WINDOW[0],), RELEASE, WARMUP_END),
    (settling_edges(), WINDOW, float("nan"), WARMUP_END),
    (np.append(settling_edges(), np.nan), WINDOW, RELEASE, WARMUP_END),
])
def test_settling_of_missing_or_garbled_edges_fails(edges, window, release, warmup_end):
    with pytest.raises(ValueError):
        clock_settling(edges, PERIOD, window, release=release, warmup_end=warmup_end)


def test_worse_miss_of_the_datasheet_lane_runs():
    print("timing: slicer A / B at tt -0.40 / -0.38 ps, ff -0.98 / -0.86 ps, ss x2 2.23 / 3.22 ps")
    assert worse_miss(-0.40e-12, -0.38e-12) == picoseconds(0.40e-12)
    assert worse_miss(-0.98e-12, -0.86e-12) == picoseconds(0.98e-12)
    assert worse_miss(2.23e-12, 3.22e-12) == picoseconds(3.22e-12)


# ---- Sampling instants against the data

UI = 62.5e-12


def lane_edges(count=400, wander=None, skip=()):
    """Data crossings at the start of every bit but those in skip, and samples half a UI after each
    bit's start, moved by wander(k) for bit k."""
    starts = np.arange(count) * UI
    crossings_at = np.delete(starts, list(skip))
    moved = np.array([wander(k) if wander else 0.0 for k in range(count)])
    return crossings_at, starts + UI / 2 + moved


def test_sampling_errors_of_a_centred_sampler_are_zero():
    crossings_at, samples = lane_edges()
    instants, errors = sampling_errors(samples, crossings_at, UI, 0.0, 400 * UI)
    assert instants.size == 400 and np.abs(errors).max() < 1e-18


def test_sampling_errors_follow_a_late_sampler_and_skip_bits_without_a_crossing():
    crossings_at, samples = lane_edges(wander=lambda k: 3e-12, skip=(5, 6, 7))
    instants, errors = sampling_errors(samples, crossings_at, UI, 0.0, 400 * UI)
    assert instants.size == 397 and errors == picoseconds(np.full(397, 3e-12))
    assert not np.any(np.isin(instants, samples[[5, 6, 7]]))


def test_sampling_errors_keep_only_the_window():
    crossings_at, samples = lane_edges()
    instants, _ = sampling_errors(samples, crossings_at, UI, 100 * UI, 200 * UI)
    assert instants.size == 100 and instants[0] == pytest.approx(100.5 * UI)


def test_excursion_is_the_peak_to_peak_of_a_wander():
    crossings_at, samples = lane_edges(wander=lambda k: 2e-12 * np.sin(2 * np.pi * k / 16))
    assert excursion(sampling_errors(samples, crossings_at, UI, 0.0, 400 * UI)) == picoseconds(4e-12)


def test_excursion_sees_the_data_move_against_the_sampler():
    starts = np.arange(400) * UI
    crossings_at = starts - 1.5e-12 * np.cos(2 * np.pi * np.arange(400) / 10)
    samples = starts + UI / 2
    assert excursion(sampling_errors(samples, crossings_at, UI, 0.0, 400 * UI)) == picoseconds(3e-12, 1e-2)


def test_excursion_needs_eight_errors():
    crossings_at, samples = lane_edges(count=7)
    with pytest.raises(ValueError):
        excursion(sampling_errors(samples, crossings_at, UI, 0.0, 7 * UI))
    with pytest.raises(ValueError):
        excursion((np.zeros(9), np.full(9, np.nan)))


@pytest.mark.parametrize("arguments", [
    ([2e-12, 1e-12], [0.0], UI, 0.0, 1e-9), ([1e-12], [[0.0]], UI, 0.0, 1e-9), ([1e-12], [0.0], -UI, 0.0, 1e-9),
    ([1e-12], [0.0], UI, 1e-9, 0.0), ([1e-12], [np.nan], UI, 0.0, 1e-9), ("abc", [0.0], UI, 0.0, 1e-9)])
def test_sampling_errors_refuse_garbled_input(arguments):
    with pytest.raises(ValueError):
        sampling_errors(*arguments)


def test_paired_excursion_cancels_the_pattern_and_keeps_the_change():
    pattern = lambda k: 4e-12 * ((k * 7) % 5) / 4  # noqa: E731
    crossings_at, plain = lane_edges(wander=pattern)
    _, noisy = lane_edges(wander=lambda k: pattern(k) + 1e-12 * np.sin(2 * np.pi * k / 12))
    reference = sampling_errors(plain, crossings_at, UI, 0.0, 400 * UI)
    moved = sampling_errors(noisy, crossings_at, UI, 0.0, 400 * UI)
    assert excursion(reference) == picoseconds(4e-12)
    assert paired_excursion(reference, moved, UI) == picoseconds(2e-12)
    assert paired_excursion(moved, reference, UI) == picoseconds(2e-12)


def test_paired_excursion_pairs_only_the_same_bit():
    crossings_at, plain = lane_edges(skip=range(0, 400, 2))
    reference = sampling_errors(plain, crossings_at, UI, 0.0, 400 * UI)
    shifted = (reference[0] + UI, reference[1])
    with pytest.raises(ValueError):
        paired_excursion(reference, shifted, UI)


def test_paired_excursion_refuses_garbled_input():
    crossings_at, plain = lane_edges()
    reference = sampling_errors(plain, crossings_at, UI, 0.0, 400 * UI)
    with pytest.raises(ValueError):
        paired_excursion(reference, (reference[0], reference[1][:-1]), UI)
    with pytest.raises(ValueError):
        paired_excursion((np.array([]), np.array([])), reference, UI)
    with pytest.raises(ValueError):
        paired_excursion(reference, reference, 0.0)


# ---- Duty at the slicers and spreads over stretches

def test_duty_spacing_reads_the_ck_to_ckb_spacing():
    ck = np.arange(40) * PERIOD
    ckb = ck + 0.52 * PERIOD
    assert duty_spacing(ck, ckb, PERIOD, 0.0, 40 * PERIOD) == pytest.approx(52.0)
    assert duty_spacing(ckb, ck + PERIOD, PERIOD, 0.0, 40 * PERIOD) == pytest.approx(48.0)


def test_duty_spacing_keeps_the_window_and_needs_four_rises():
    ck = np.arange(40) * PERIOD
    ckb = ck + np.where(np.arange(40) < 20, 0.5, 0.54) * PERIOD
    assert duty_spacing(ck, ckb, PERIOD, 20 * PERIOD, 40 * PERIOD) == pytest.approx(54.0)
    with pytest.raises(ValueError):
        duty_spacing(ck, ckb, PERIOD, 0.0, 3 * PERIOD)
    with pytest.raises(ValueError):
        duty_spacing(ck, ckb[::-1], PERIOD, 0.0, 40 * PERIOD)


def test_circular_spread_across_the_wrap():
    assert circular_spread([61.5e-12, 1.0e-12], UI) == picoseconds(2e-12)
    assert circular_spread([1.0e-12, 61.5e-12], UI) == picoseconds(2e-12)
    assert circular_spread([10e-12, 13e-12, 11e-12], UI) == picoseconds(3e-12)


def test_circular_spread_refuses_scattered_or_garbled_phases():
    with pytest.raises(ValueError):
        circular_spread([0.0, 20e-12, 40e-12], UI)
    with pytest.raises(ValueError):
        circular_spread([1e-12], UI)
    with pytest.raises(ValueError):
        circular_spread([1e-12, np.nan], UI)

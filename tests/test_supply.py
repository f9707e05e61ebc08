"""Delay against a supply step

The supply bench steps each block's own rail up by 10 mV, and a sensitivity is positive when
the delay grows as the supply rises.
"""

import numpy as np
import pytest

import supply as bench
from measure.supply import edge_delays, held_shift, matched, sensitivity, step_response

PERIOD = 125e-12
STEP_START = 1.0e-9
SETTLED = 1.3e-9
TOLERANCE = PERIOD / 4


def picoseconds(expected, tolerance=1e-4):
    return pytest.approx(expected, abs=tolerance * 1e-12, rel=0)


def kinds(rise, fall, count=20):
    """Rising edges at k periods and falling ones half a period later, each with a delay from
    the function given of its start."""
    rises = np.arange(count) * PERIOD
    falls = rises + PERIOD / 2
    return {"rise": (rises, np.array([rise(moment) for moment in rises])),
            "fall": (falls, np.array([fall(moment) for moment in falls]))}


def stepped(before, after, start=STEP_START, settled=SETTLED, overshoot=None):
    """A delay that moves from before to after as its edge starts from start to settled, with
    an optional (moment, extra) added to the edge that starts nearest moment."""
    def delay(moment):
        if moment < start:
            value = before
        elif moment >= settled:
            value = after
        else:
            value = before + (after - before) * (moment - start) / (settled - start)
        if overshoot and abs(moment - overshoot[0]) < PERIOD / 4:
            value += overshoot[1]
        return value
    return delay


def steady(value):
    return lambda moment: value


def test_bench_steps_by_10_mv_and_counts_a_rising_delay_as_positive():
    assert bench.STEP == 10e-3
    assert sensitivity(0.5e-12, bench.STEP) == pytest.approx(0.05)
    assert sensitivity(-3.6e-12, bench.STEP) == pytest.approx(-0.36)


def test_sensitivity_follows_the_supply_that_fell():
    assert sensitivity(1e-12, -10e-3) == pytest.approx(-0.1)
    assert sensitivity(-1e-12, -10e-3) == pytest.approx(0.1)


@pytest.mark.parametrize("shift, step", [(1e-12, 0.0), (np.nan, 0.01), ("fast", 0.01), (1e-12, None)])
def test_sensitivity_refuses_bad_input(shift, step):
    with pytest.raises(ValueError):
        sensitivity(shift, step)


def test_edge_delays_through_a_chain():
    starts = np.arange(6) * PERIOD
    first = starts + 40e-12
    second = first + 50e-12
    found, delays = edge_delays(starts, [first, second], 0.8 * PERIOD)
    assert found == picoseconds(starts)
    assert delays == picoseconds(np.full(6, 90e-12))


def test_edge_delays_leave_out_a_lost_edge_and_a_long_hop():
    starts = np.arange(6) * PERIOD
    target = np.delete(starts + 30e-12, 2)
    found, delays = edge_delays(starts, [target], 0.8 * PERIOD)
    assert found == picoseconds(np.delete(starts, 2))
    assert delays == picoseconds(np.full(5, 30e-12))
    found, _ = edge_delays(starts, [starts + 110e-12], 0.8 * PERIOD)
    assert found.size == 0


def test_step_response_known_answer():
    reference = kinds(steady(30e-12), steady(34e-12))
    after = kinds(stepped(30e-12, 26.4e-12), stepped(34e-12, 30.4e-12))
    found = step_response(reference, after, STEP_START, SETTLED, TOLERANCE)
    assert found.shift == picoseconds(-3.6e-12)
    assert found.excursion == picoseconds(-3.6e-12)
    assert found.before == 0
    assert found.delay == picoseconds(32e-12)
    assert sensitivity(found.shift, bench.STEP) == pytest.approx(-0.36)


def test_step_response_weights_the_kinds_alike():
    reference = kinds(steady(30e-12), steady(40e-12))
    after = kinds(stepped(30e-12, 28e-12), stepped(40e-12, 34e-12))
    after["fall"] = tuple(values[:-6] for values in after["fall"])
    found = step_response(reference, after, STEP_START, SETTLED, TOLERANCE)
    assert found.shift == picoseconds(-4e-12)


def test_step_response_keeps_each_kind_to_its_own_edges():
    # Rises and falls start half a period apart: pairing a rise with a fall would read
    # a delay change of tens of ps.
    reference = kinds(steady(30e-12), steady(50e-12))
    after = kinds(stepped(30e-12, 31e-12), stepped(50e-12, 51e-12))
    found = step_response(reference, after, STEP_START, SETTLED, TOLERANCE)
    assert found.shift == picoseconds(1e-12)
    assert abs(found.excursion) < 1.01e-12


@pytest.mark.parametrize("first, second, expected", [(-5e-12, 6e-12, 6e-12), (6e-12, -5e-12, 6e-12),
                                                     (-7e-12, 6e-12, -7e-12), (6e-12, -7e-12, -7e-12)])
def test_excursion_is_the_largest_departure_with_its_sign(first, second, expected):
    reference = kinds(steady(30e-12), steady(30e-12))
    rise = stepped(30e-12, 29e-12, overshoot=(12 * PERIOD, first + 1e-12))
    fall = stepped(30e-12, 29e-12, overshoot=(13 * PERIOD + PERIOD / 2, second + 1e-12))
    found = step_response(reference, kinds(rise, fall), STEP_START, SETTLED, TOLERANCE)
    assert found.excursion == picoseconds(expected)
    assert found.excursion_at == picoseconds((12 if expected == first else 13.5) * PERIOD + 30e-12)


def test_step_response_reports_runs_that_differ_before_the_step():
    reference = kinds(steady(30e-12), steady(30e-12))
    after = kinds(stepped(30.5e-12, 29e-12), steady(30e-12))
    found = step_response(reference, after, STEP_START, SETTLED, TOLERANCE)
    assert found.before == picoseconds(0.5e-12)


def test_step_response_pairs_starts_that_moved_a_little():
    reference = kinds(steady(30e-12), steady(30e-12))
    after = kinds(stepped(30e-12, 29e-12), stepped(30e-12, 29e-12))
    after = {name: (starts + 0.3e-12, delays) for name, (starts, delays) in after.items()}
    assert step_response(reference, after, STEP_START, SETTLED, TOLERANCE).shift == picoseconds(-1e-12)


def test_held_shift_known_answer():
    reference = kinds(steady(30e-12), steady(34e-12))
    held = kinds(steady(29.5e-12), steady(33.7e-12))
    assert held_shift(reference, held, 0.5e-9, 1.5e-9, TOLERANCE) == picoseconds(-0.4e-12)


def test_matched_needs_the_same_kinds():
    with pytest.raises(ValueError):
        matched({"rise": ([0.0], [1e-11])}, {"fall": ([0.0], [1e-11])}, TOLERANCE)


def garbled():
    good = kinds(steady(30e-12), steady(30e-12))
    starts, delays = good["rise"]
    unsorted = starts.copy()
    unsorted[[3, 4]] = unsorted[[4, 3]]
    cases = {"nan start": (np.where(np.arange(starts.size) == 2, np.nan, starts), delays),
             "unsorted": (unsorted, delays),
             "short delays": (starts, delays[:-1]),
             "negative delay": (starts, -delays),
             "infinite delay": (starts, np.where(np.arange(starts.size) == 5, np.inf, delays)),
             "not a pair": (starts,),
             "text": ("edges", delays)}
    return [{**good, "rise": value} for value in cases.values()]


@pytest.mark.parametrize("edges", garbled())
def test_garbled_edges_fail(edges):
    good = kinds(steady(30e-12), steady(30e-12))
    with pytest.raises(ValueError):
        step_response(good, edges, STEP_START, SETTLED, TOLERANCE)
    with pytest.raises(ValueError):
        step_response(edges, good, STEP_START, SETTLED, TOLERANCE)


def test_missing_edges_fail():
    good = kinds(steady(30e-12), steady(30e-12))
    with pytest.raises(ValueError):
        step_response({}, {}, STEP_START, SETTLED, TOLERANCE)
    with pytest.raises(ValueError):
        step_response(good, {**good, "rise": (np.array([]), np.array([]))}, STEP_START, SETTLED, TOLERANCE)

    # Too few settled edges of one kind, and of the held window
    short = {name: (starts[:11], delays[:11]) for name, (starts, delays) in good.items()}
    with pytest.raises(ValueError):
        step_response(short, short, STEP_START, SETTLED, TOLERANCE)
    with pytest.raises(ValueError):
        held_shift(good, good, 2.3e-9, 2.6e-9, TOLERANCE)


@pytest.mark.parametrize("start, settled, tolerance", [(1.3e-9, 1.0e-9, TOLERANCE), (np.nan, 1.3e-9, TOLERANCE),
                                                       (1.0e-9, 1.3e-9, 0.0), (1.0e-9, "later", TOLERANCE)])
def test_bad_windows_fail(start, settled, tolerance):
    good = kinds(steady(30e-12), steady(30e-12))
    with pytest.raises(ValueError):
        step_response(good, good, start, settled, tolerance)


def test_held_window_must_be_open():
    good = kinds(steady(30e-12), steady(30e-12))
    with pytest.raises(ValueError):
        held_shift(good, good, 1.5e-9, 1.5e-9, TOLERANCE)


def test_too_wide_a_tolerance_fails():
    good = kinds(steady(30e-12), steady(30e-12))
    sparse = {name: (starts[::2], delays[::2]) for name, (starts, delays) in good.items()}
    assert step_response(good, sparse, STEP_START, SETTLED, TOLERANCE).shift == 0
    with pytest.raises(ValueError):
        step_response(good, sparse, STEP_START, SETTLED, 3 * PERIOD)


def test_supply_network_steps_one_rail_by_10_mv():
    lines, nets = bench.supply_network(("clk_fwd", "clk_dly"), 0.7, 1e-9, stepped="clk_dly")
    assert nets == {"clk_fwd": "vdd_clk_fwd", "clk_dly": "vdd_clk_dly"}
    stepped = next(line for line in lines if line.startswith("Vvdd_clk_dly "))
    steady_line = next(line for line in lines if line.startswith("Vvdd_clk_fwd "))
    assert stepped.endswith("1000.0p 0.7000 1200.0p 0.7100)")
    assert steady_line.endswith("1000.0p 0.7000 1200.0p 0.7000)")


def test_supply_network_holds_a_rail_high():
    lines, _ = bench.supply_network(("rx_afe", "slicer"), 0.63, 1e-9, held="rx_afe")
    assert next(line for line in lines if line.startswith("Vvdd_rx_afe ")).endswith("1200.0p 0.6400)")


def test_supply_network_feeds_the_clock_path_from_a_regulator():
    lines, nets = bench.supply_network(("clk_fwd", "clk_dly", "slicer"), 0.7, 1e-9, stepped="die",
                                       regulator="clk_ldo")
    assert nets["clk_fwd"] == nets["clk_dly"] == "vreg"
    assert nets["slicer"] == "vdd_slicer"
    assert "Xregulator vreg vdd_die 0 clk_ldo" in lines
    assert next(line for line in lines if line.startswith("Vvdd_die ")).endswith("0.7100)")
    assert not any(line.startswith("Vvreg") for line in lines)

"""Trim search tests"""

import pytest

from measure.trim import (bisect, bisection_steps, drive, lockstep, moving_bisection_steps, successive_approximation,
                          successive_approximation_steps)


def slicer(trip_code_zero, step):
    """Decision under cal of a slicer whose trip point rises by step a code: 1 while the trip is below 0."""
    return lambda code: int(trip_code_zero + step * code < 0)


@pytest.mark.parametrize("offset, expected", [(-40.5, 40), (-12.5, 12), (-0.5, 0), (-63.5, 63), (-31.5, 31), (-32.5, 32)])
def test_code_settles_next_to_the_trip(offset, expected):
    assert successive_approximation(slicer(offset, 1.0)) == expected


def test_codes_at_the_rails_are_returned():
    assert successive_approximation(lambda code: 1) == 63
    assert successive_approximation(lambda code: 0) == 0


def test_trials_start_at_the_msb():
    trials = []

    def decide(code):
        trials.append(code)
        return int(code <= 21)

    assert successive_approximation(decide) == 21
    print(f"trials {trials}")
    assert trials == [32, 16, 24, 20, 22, 21]


def test_fewer_bits():
    assert successive_approximation(slicer(-5.5, 1.0), bits=3) == 5


@pytest.mark.parametrize("answer", [2, -1, 0.5, "1", None])
def test_garbled_decision_raises(answer):
    with pytest.raises(ValueError):
        successive_approximation(lambda code: answer)


@pytest.mark.parametrize("bits", [0, -1, 2.0, True])
def test_bad_width_raises(bits):
    with pytest.raises(ValueError):
        successive_approximation(lambda code: 1, bits=bits)


@pytest.mark.parametrize("flip", [-17.3e-3, 0.0049, 61.1e-3])
def test_bisection_brackets_the_flip(flip):
    low, high = bisect(lambda value: value >= flip, -0.1, 0.1, 0.2e-3)
    assert low < flip <= high
    assert high - low <= 0.2e-3
    assert high - low > 0.1e-3


def test_bisection_takes_the_power_of_two_steps():
    trials = []

    def decide(value):
        trials.append(value)
        return value >= 17.3e-3

    low, high = bisect(decide, -0.1024 + 0.0013, 0.1024 + 0.0013, 0.2e-3)
    assert len(trials) == 10
    assert low < 17.3e-3 <= high


def test_bisection_direction_matters():
    # a decision that is True below the flip finds the flip only when inverted
    low, high = bisect(lambda value: not (value < 3.0), 0.0, 10.0, 0.01)
    assert low < 3.0 <= high
    with pytest.raises(ValueError):
        bisect(lambda value: value < 3.0, 0.0, 10.0, 0.01)


@pytest.mark.parametrize("flip", [-0.2, 0.2])
def test_flip_outside_the_bracket_raises(flip):
    with pytest.raises(ValueError):
        bisect(lambda value: value >= flip, -0.1, 0.1, 0.2e-3)


@pytest.mark.parametrize("low, high, resolution", [(1.0, 1.0, 0.1), (2.0, 1.0, 0.1), (0.0, 1.0, 0.0), (0.0, float("nan"), 0.1)])
def test_bad_bracket_raises(low, high, resolution):
    with pytest.raises(ValueError):
        bisect(lambda value: True, low, high, resolution)


def test_lockstep_shares_each_evaluation():
    # two codes with their trips between 45 and 46 and between 9 and 10, and a flip at 0.37
    answers = {"a": lambda code: int(code <= 45), "b": lambda code: int(code <= 9), "c": lambda value: value >= 0.37}
    calls = []

    def evaluate(trials):
        calls.append(sorted(trials))
        return {name: answers[name](trial) for name, trial in trials.items()}

    searches = {"a": successive_approximation_steps(), "b": successive_approximation_steps(),
                "c": bisection_steps(0.0, 1.0, 0.01)}
    results, steps = lockstep(searches, evaluate)
    assert results["a"] == 45
    assert results["b"] == 9
    assert results["c"][0] < 0.37 <= results["c"][1]

    # six steps for both codes and seven for the bisection, so the codes drop out after six
    assert len(calls) == 7
    assert calls[5] == ["a", "b", "c"]
    assert calls[6] == ["c"]
    assert steps[0]["a"] == (32, 1) and steps[0]["b"] == (32, 0)


def test_lockstep_rejects_a_missing_answer():
    with pytest.raises(ValueError):
        lockstep({"a": successive_approximation_steps(), "b": successive_approximation_steps()},
                 lambda trials: {"a": 1})


def moving(flip, centre=0.0, half_width=4.0, resolution=0.25, limit=64.0):
    trials = []

    def decide(value):
        trials.append(value)
        return value > flip

    return drive(moving_bisection_steps(centre, half_width, resolution, limit), decide), trials


@pytest.mark.parametrize("flip", [0.3, -3.6, 2.01, -0.01])
def test_moving_bisection_inside_takes_the_bisection_steps(flip):
    (low, high), trials = moving(flip)
    assert low <= flip < high
    assert high - low == pytest.approx(0.25)
    assert len(trials) == 5


@pytest.mark.parametrize("flip", [3.9, 4.0, 4.1, 9.7, -4.0, -11.2, 40.3])
def test_moving_bisection_follows_a_flip_outside_or_at_the_edge(flip):
    (low, high), trials = moving(flip)
    print(f"flip {flip}: bracket {low} to {high} after {len(trials)} trials")
    assert low <= flip < high
    assert high - low == pytest.approx(0.25)


def test_moving_bisection_tries_an_untried_end_once():
    # a flip in the last cell below the top: the top is tried once and confirms the bracket
    (low, high), trials = moving(3.9)
    assert (low, high) == (3.75, 4.0)
    assert trials[-1] == 4.0 and len(trials) == 6


def test_moving_bisection_stops_at_the_limit():
    with pytest.raises(ValueError, match="above"):
        moving(40.0, limit=16.0)
    with pytest.raises(ValueError, match="below"):
        moving(-40.0, limit=16.0)


@pytest.mark.parametrize("half_width, resolution, limit", [(0.0, 0.1, 1.0), (1.0, 0.0, 1.0), (2.0, 0.1, 1.0),
                                                          (float("nan"), 0.1, 1.0)])
def test_moving_bisection_rejects_a_bad_bracket(half_width, resolution, limit):
    with pytest.raises(ValueError):
        drive(moving_bisection_steps(0.0, half_width, resolution, limit), lambda value: True)

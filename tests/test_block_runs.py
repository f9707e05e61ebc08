"""Searches, nodesets and halting of the block runs"""

import re

import pytest

import blocks
from measure import trim

VDD = 0.7


# ---- Demux change-over

@pytest.mark.parametrize("change", range(15))
def test_change_over_finds_the_last_unit_that_holds(change):
    asked = []

    def holds(index):
        asked.append(index)
        return index <= change

    assert blocks.change_over(16, holds) == (change, change + 1)
    assert asked[:2] == [0, 15]
    assert len(asked) <= 6


@pytest.mark.parametrize("holds", [lambda index: True, lambda index: False, lambda index: index >= 8])
def test_change_over_outside_the_sweep_raises(holds):
    with pytest.raises(ValueError):
        blocks.change_over(16, holds)


@pytest.mark.parametrize("count", [0, 1, 2.0, True, "16"])
def test_change_over_needs_two_indices(count):
    with pytest.raises(ValueError):
        blocks.change_over(count, lambda index: index == 0)


# ---- Trim table between its ends

def ends(trips):
    """Search results of the end codes whose brackets hold the trips given (V) in their middle."""
    return {f"t{code}": (trip - blocks.TRIP_RESOLUTION / 2, trip + blocks.TRIP_RESOLUTION / 2)
            for code, trip in zip(blocks.TRIM_ENDS, trips)}


def whole_bracket(code, trip):
    return trim.bisect(lambda value: value > trip, *blocks.trip_bracket(code), blocks.TRIP_RESOLUTION)


@pytest.mark.parametrize("offset", [0.0, 0.37e-3, -0.91e-3, 2.63e-3, -4.05e-3, 7.7e-3])
def test_codes_between_end_in_the_whole_bracket_cell(offset):
    # trips off the interpolated ones by offset, so that some searches slide; none on a grid point
    known = (-83.55e-3, -0.13e-3, 80.17e-3)
    for name, search in blocks.between_searches(ends(known)).items():
        code = int(name[1:])
        trip = float(blocks.np.interp(code, blocks.TRIM_ENDS, known)) + offset
        found = trim.drive(search, lambda value: value > trip)
        assert found == pytest.approx(whole_bracket(code, trip), abs=1e-12)
        assert found[0] < trip < found[1]
        assert found[1] - found[0] == pytest.approx(blocks.TRIP_RESOLUTION, abs=1e-12)


def test_codes_between_take_fewer_steps():
    known = (-74.6e-3, -0.1e-3, 71.9e-3)
    for name, search in blocks.between_searches(ends(known)).items():
        code = int(name[1:])
        trip = float(blocks.np.interp(code, blocks.TRIM_ENDS, known)) + 0.7e-3
        steps = []
        trim.drive(search, lambda value: steps.append(value) or value > trip)
        whole = []
        trim.bisect(lambda value: whole.append(value) or value > trip, *blocks.trip_bracket(code),
                    blocks.TRIP_RESOLUTION)
        assert len(steps) < len(whole)


@pytest.mark.parametrize("side", [-1, 1])
def test_code_between_outside_its_bracket_raises(side):
    low, high = blocks.trip_bracket(16)
    trip = (low - 1e-3) if side < 0 else (high + 1e-3)
    search = blocks.between_searches(ends((-83.5e-3, -0.1e-3, 80.1e-3)))["t16"]
    with pytest.raises(ValueError):
        trim.drive(search, lambda value: value > trip)


def test_missing_end_result_raises():
    results = ends((-83.5e-3, -0.1e-3, 80.1e-3))
    del results["t63"]
    with pytest.raises(KeyError):
        blocks.between_searches(results)


# ---- Nodesets

def test_trim_bits_go_to_their_rails():
    values = {"pair_t0": 0.3, "xs_pair.tbar0": 0.3, "xs_pair.tbuf5": 0.3, "pair_op": 0.65}
    moved = blocks.trim_nodesets(values, [f"pair_t{bit}" for bit in range(6)], ["xs_pair", "xp_pair"], 37, VDD)
    for bit in range(6):
        high = bool((37 >> bit) & 1)
        assert moved[f"pair_t{bit}"] == (VDD if high else 0.0)
        for instance in ("xs_pair", "xp_pair"):
            assert moved[f"{instance}.tbar{bit}"] == (0.0 if high else VDD)
            assert moved[f"{instance}.tbuf{bit}"] == (VDD if high else 0.0)
    assert moved["pair_op"] == 0.65
    assert values["pair_t0"] == 0.3


def test_held_nodes_are_the_grounded_sources():
    text = "Vtx vdd_tx 0 {vdd}\nVt0 pair_t0_source 0 0.7\nRt0 pair_t0_source pair_t0 1k\nVx a b 1\nXs a b slicer"
    assert blocks.held_nodes(text) == {"vdd_tx", "pair_t0_source"}


def test_nodeset_lines_leave_out_held_nodes_and_instances():
    values = {"vdd_tx": 0.7, "pair_t0": 0.7, "pair_q": 0.0, "xl_pair.kqu": 0.4, "xs_pair.xp": 0.69}
    lines = blocks.nodeset_lines(values, {"vdd_tx"}, ("pair_q", "xl_pair."))
    assert lines.splitlines() == [".nodeset v(pair_t0)=7.0000000000e-01", ".nodeset v(xs_pair.xp)=6.9000000000e-01"]


def test_nodeset_lines_need_values():
    with pytest.raises(ValueError):
        blocks.nodeset_lines({}, set())


# ---- Halting condition

def halting_value(source, voltages, moment):
    """The halting source's value with the node voltages and time given."""
    expression = source.split("V=", 1)[1]
    expression = re.sub(r"v\((\w+)\)", lambda found: repr(voltages[found[1]]), expression)
    expression = expression.replace("time", repr(moment))
    return eval(expression, {"u": lambda value: float(value > 0), "min": min, "max": max})


@pytest.mark.parametrize("op, on, q, qb, moment, expected", [
    (0.70, 0.00, 0.70, 0.00, 100e-12, 0.70),
    (0.00, 0.70, 0.00, 0.70, 100e-12, 0.70),
    (0.70, 0.20, 0.60, 0.10, 100e-12, 0.50),
    (0.70, 0.00, 0.00, 0.70, 100e-12, -0.70),
    (0.40, 0.60, 0.10, 0.50, 100e-12, 0.20),
    (0.70, 0.00, 0.70, 0.00, 60e-12, 0.0)])
def test_halting_needs_slicer_and_latch_to_agree(op, on, q, qb, moment, expected):
    source = blocks.settled("done", "op", "on", "q", "qb", 77.5e-12, VDD)
    value = halting_value(source, {"op": op, "on": on, "q": q, "qb": qb}, moment)
    assert value == pytest.approx(expected, abs=1e-12)

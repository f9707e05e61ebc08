"""Crossed corner runner and receiver reset placement tests"""

import math

import numpy as np
import pytest

import blocks
import crossed

CORNERS = {"ss": {"name": "ss", "vdd": 0.665, "temp": 100, "params": {"rscale": 1.2, "cscale": 0.8, "wirescale": 1.0}},
           "ff": {"name": "ff", "vdd": 0.735, "temp": 0, "params": {"rscale": 0.8, "cscale": 1.2, "wirescale": 1.0}}}


@pytest.mark.parametrize("crossing, expected", [
    ("slow_cold", {"temp": 0}),
    ("fast_hot_low", {"temp": 100, "vdd": 0.665}),
    ("ss_fast_passives", {"rscale": 0.8}),
    ("ff_slow_passives", {"rscale": 1.2}),
])
def test_only_moved_conditions_are_passed(crossing, expected):
    corner_name, conditions = crossed.CROSSINGS[crossing]
    assert crossed.moved(CORNERS[corner_name], conditions) == expected


def test_row_conditions_pinned_to_the_corner():
    rows = [{"name": "eye", "figure": "lane.eye_height_mv", "at": {"wirescale": 2}},
            {"name": "other", "figure": "slicer.offset_trimmed_mv", "at": {"cscale": 2}}]
    assert crossed.pinned(rows, "lane", CORNERS["ss"], {"temp": 0}) == {"wirescale": 1.0}
    assert crossed.pinned(rows, "lane", CORNERS["ss"], {"wirescale": 2}) == {}


def test_figures_read_last_value_and_failed_measures():
    text = ("lane: simulating\nerrors = 3\neye_height_mv = 71.5\nerrors = 0\n"
            "tr                  =  1.234e-10 at=  2.1e-09\nmeas tran tf when v(x)=0.35 failed!\n"
            "word = text\n")
    found = crossed.figures(text)
    assert found["errors"] == 0
    assert found["eye_height_mv"] == 71.5
    assert found["tr"] == pytest.approx(1.234e-10)
    assert math.isnan(found["tf"])
    assert "word" not in found


@pytest.mark.parametrize("value, corner_name, met", [
    (70.0, "ss", "yes"), (50.0, "ss", "no"), (50.0, "ff", "not judged"), (math.nan, "ss", "failed")])
def test_rows_judged_only_at_their_corners(value, corner_name, met):
    row = {"name": "eye_height_slow", "figure": "lane.eye_height_mv", "min": 60, "corners": ["ss"]}
    assert crossed.verdict(row, value, corner_name) == met


def test_rows_with_their_own_conditions_are_not_judged():
    row = {"name": "eye_height_wire2x", "figure": "lane.eye_height_mv", "min": 60, "corners": ["ss"],
           "at": {"wirescale": 2}, "stretch": True}
    assert crossed.verdict(row, 10.0, "ss") == "not judged"


def test_deck_blocks_found_through_instances():
    assert crossed.instantiated("X0 a b c vdd vss clk_dly\n* clk_rcv in a comment\n") == {"clk_dly"}
    assert {"clk_rcv", "div2"} <= crossed.instantiated("Xr a b c d vdd 0 clk_rcv mm_inp_n=1m\n"
                                                        "Xd c d r q qb vdd 0 div2\n")


def test_release_lands_halfway_between_edges():
    edges = 0.1e-9 + np.arange(8) * 125e-12
    release = blocks.centred_release(0.635e-9, 0.651e-9, edges)
    crossing = 0.651e-9 + release - 0.635e-9
    assert min(abs(edges - crossing)) == pytest.approx(62.5e-12)
    assert abs(release - 0.635e-9) <= 62.5e-12

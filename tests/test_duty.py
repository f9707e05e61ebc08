"""Duty cycle and trim step tests"""

import os
import re
import subprocess

import pytest

from measure import duty

# 8 GHz, 5 ps edges: the high time at mid-supply is the pulse width plus one edge
PERIOD = 125e-12
EDGE = 5e-12


def measured(tmp_path, high, cycles=2, source=None):
    """Duty (%) and failure count that the control lines give on a pulse whose high time at
    mid-supply is high seconds."""
    source = source or f"PULSE(0 0.7 20p {EDGE:g} {EDGE:g} {high - EDGE:g} {PERIOD:g})"
    deck = (f"* duty control\nVck ck 0 {source}\nRck ck 0 1k\n.control\nlet half = 0.35\nlet failed = 0\n"
            f"let tmeasure = 300p\ntran 1p 1.5n\n{duty.control('ck', 'duty_ck', cycles)}"
            "echo \"duty $&duty_ck failed $&failed\"\n.endc\n.end\n")
    (tmp_path / "duty.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "duty.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path), OMP_NUM_THREADS="1"))
    found = re.search(r"(?m)^duty (\S+) failed (\S+)\s*$", done.stdout)
    if not found:
        print(f"duty: no duty read from {source}")
        return None, None
    print(f"duty: {high * 1e12:.1f} ps high in {PERIOD * 1e12:.0f} ps reads {float(found[1]):.3f} %")
    return float(found[1]), int(float(found[2]))


# ---- Duty in the deck

@pytest.mark.parametrize("high, expected", [(50e-12, 40.0), (87.5e-12, 70.0)])
def test_duty_is_the_high_time_over_whole_cycles(tmp_path, high, expected):
    value, failed = measured(tmp_path, high)
    assert failed == 0 and value is not None
    assert value == pytest.approx(expected, abs=0.01)


def test_duty_over_more_cycles_keeps_its_value(tmp_path):
    assert measured(tmp_path, 50e-12, cycles=5) == (pytest.approx(40.0, abs=0.01), 0)


def test_a_clock_that_stops_counts_as_failed(tmp_path):
    _, failed = measured(tmp_path, 50e-12, source="PWL(0 0 320p 0 325p 0.7 370p 0.7 375p 0)")
    assert failed > 0


def test_a_clock_that_never_crosses_gives_no_duty(tmp_path):
    assert measured(tmp_path, 50e-12, source="DC 0.1") == (None, None)


@pytest.mark.parametrize("node, result, cycles", [("v(ck)", "duty", 2), ("ck", "duty x", 2), ("ck", "duty", 0),
                                                  ("ck", "duty", 1.5), ("ck", "duty", True), (None, "duty", 2)])
def test_garbled_control_arguments_fail(node, result, cycles):
    with pytest.raises(ValueError):
        duty.control(node, result, cycles)


# ---- Trim steps

def test_steps_only_between_adjacent_codes():
    assert duty.steps([(16, 50.9), (14, 50.2), (13, 49.7)]) == pytest.approx([0.5])


def test_steps_keep_their_sign():
    assert duty.steps([(3, 50.4), (1, 50.0), (2, 49.1)]) == pytest.approx([-0.9, 1.3])


@pytest.mark.parametrize("steps", [[0.3, 0.9], [0.9, 0.3]])
def test_largest_step_in_either_order(steps):
    assert duty.largest_step(steps) == pytest.approx(0.9)


@pytest.mark.parametrize("steps", [[0.5, -0.9], [-0.9, 0.5]])
def test_largest_step_is_not_hidden_by_its_sign(steps):
    assert duty.largest_step(steps) == pytest.approx(0.9)


@pytest.mark.parametrize("segments", [[(16, "fifty")], [(16.0, 50.1), (17, 50.4)], [(16,)], [16], [(16, float("nan"))]])
def test_garbled_segments_fail(segments):
    with pytest.raises(ValueError):
        duty.steps(segments)


@pytest.mark.parametrize("steps", [[], [0.5, None], [0.5, float("inf")], ["0.5"]])
def test_largest_step_of_missing_or_garbled_steps_fails(steps):
    with pytest.raises(ValueError):
        duty.largest_step(steps)

"""Slicer decisions read from a run and a run ended on its stop condition"""

import numpy as np
import pytest

from deck import stopped_on_condition
from slicer import decision

VDD = 0.7


def run(op, on, end=145e-12):
    time = np.linspace(0.0, end, 30)
    return {"time": time, "v(rx_first_op)": np.full(30, VDD), "v(rx_first_on)": np.full(30, VDD),
            "v(rx_second_op)": np.interp(time, [0, end], [VDD, op]),
            "v(rx_second_on)": np.interp(time, [0, end], [VDD, on])}


@pytest.mark.parametrize("op, on, expected", [(0.69, 0.05, 1), (0.05, 0.69, 0), (0.40, 0.38, 1), (0.38, 0.40, 0)])
def test_decision_follows_the_split(op, on, expected):
    assert decision(run(op, on), "rx", "second", VDD) == expected


def test_decision_is_read_at_its_moment():
    data = run(0.05, 0.69)
    data["v(rx_second_op)"][20:], data["v(rx_second_on)"][20:] = 0.69, 0.05
    assert decision(data, "rx", "second", VDD, moment=data["time"][10]) == 0
    assert decision(data, "rx", "second", VDD) == 1


def test_read_after_the_run_ended_fails():
    with pytest.raises(SystemExit):
        decision(run(0.69, 0.05, end=120e-12), "rx", "second", VDD, moment=130e-12)


def test_slicer_that_never_evaluated_fails():
    with pytest.raises(SystemExit):
        decision(run(0.69, 0.05), "rx", "first", VDD)


def test_stop_condition_is_found_in_the_log():
    log = "vdd#branch -6.7e-05\n\n1 : condition met: stop  when v(rx_done) > 0.3325\ndoAnalyses: pause requested\n"
    assert stopped_on_condition(log)
    assert stopped_on_condition(" Reference value :  8.20000e-11\r1 : condition met: stop  when v(rx_done) > 0.3325\n")
    assert not stopped_on_condition("No. of Data Rows : 95\nNote: Simulation executed from .control section\n")
    assert not stopped_on_condition("stop when v(rx_done) > 0.3325\n")

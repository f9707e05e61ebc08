"""Clock-to-data delay tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from measure import clock_delay

CASES = Path(__file__).resolve().parent / "cases"


def write(path, text):
    path.write_text(text)
    return path


def simple_parameters():
    """A lane whose route passes the pad step unchanged into a fast input stage."""
    scalars = {"ui_ps": 62.5, "ser_mux2_ps": 10.0, "tx_drv_ps": 40.0, "tx_drv_amplitude_v": 1.0,
               "tx_drv_edge_ps": 5.0, "crdw_gain": 1.0, "crdw_zero_ps": 100.0, "crdw_pole_ps": 100.0,
               "route_step_ps": 4.0, "afe_gain": 1.0, "afe_pole_ps": 1e-6, "afe_highpass_ps": 1e9,
               "clock_lane_ps": 80.0, "rx_clk_rcv_ps": 25.0, "slicer_aperture_ps": 8.0}
    tables = {"route_tap": [(index, 0.25 if index == 0 else 0.0) for index in range(8)],
              "clk_dly": [(0, 120.0), (63, 246.0)], "rx_duty": [(0, -4.0), (16, 0.0), (31, 4.0)], "trim": []}
    return scalars, tables


def test_simple_lane_has_the_latencies_summed():
    scalars, tables = simple_parameters()
    result = clock_delay.clock_to_data(scalars, tables, 32, 16)

    # The driver's change leads its half-peak by ln 2 edge times, which the step gives back, and the
    # input stage's mid-step sampling and the route's triangle add under a picosecond
    assert 50.0 < result["data_ps"] < 51.0
    assert result["clock_a_ps"] == pytest.approx(80 + 25 + 184 + 8)
    assert result["clock_b_ps"] == pytest.approx(80 + 25 + 184 + 8)
    assert result["delay_ps"] == pytest.approx(297 - result["data_ps"] - 31.25)
    assert result["edges_ui"] == 3 and result["edges_ps"] == 187.5


def test_duty_code_moves_the_two_slicers_apart_and_keeps_their_mean():
    scalars, tables = simple_parameters()
    tables["rx_duty"] = [(0, -4.0), (16, 1.0), (31, 6.0)]
    middle = clock_delay.clock_to_data(scalars, tables, 32, 16)
    high = clock_delay.clock_to_data(scalars, tables, 32, 31)
    assert middle["clock_b_ps"] - middle["clock_a_ps"] == pytest.approx(1.0)
    assert high["clock_a_ps"] == pytest.approx(middle["clock_a_ps"] - 2.5)
    assert high["clock_b_ps"] == pytest.approx(middle["clock_b_ps"] + 2.5)
    assert high["delay_ps"] == pytest.approx(middle["delay_ps"])


def test_delay_code_interpolates_the_table_and_rounds_to_whole_ui():
    scalars, tables = simple_parameters()
    low = clock_delay.clock_to_data(scalars, tables, 0, 16)
    high = clock_delay.clock_to_data(scalars, tables, 63, 16)
    assert high["delay_ps"] - low["delay_ps"] == pytest.approx(126.0)
    assert low["edges_ui"] == round(low["delay_ps"] / 62.5) and high["edges_ui"] == round(high["delay_ps"] / 62.5)
    assert high["edges_ui"] - low["edges_ui"] == 2


@pytest.mark.parametrize("case, codes, data, clock_a, edges", [
    ("model_tt.params", (27, 15), 89.51, 305.05, 187.5),
    ("model_ss.params", (29, 15), 107.13, 385.79, 250.0)])
def test_parameter_files_give_the_jitter_transfer_figures(case, codes, data, clock_a, edges):
    result = clock_delay.from_file(CASES / case, *codes)
    assert result["data_ps"] == pytest.approx(data, abs=0.01)
    assert result["clock_a_ps"] == pytest.approx(clock_a, abs=0.01)
    assert result["edges_ps"] == edges
    assert abs(result["delay_ps"] - edges) < 31.25


def test_half_peak_is_interpolated():
    assert clock_delay.half_peak([0.0, 0.2, 0.6, 1.0, 0.9]) == pytest.approx(1.75)
    with pytest.raises(ValueError):
        clock_delay.half_peak([0.0, -0.1, -0.2])


def test_table_is_linear_and_held_at_its_ends():
    table = [(0, 10.0), (16, 26.0), (63, 120.0)]
    assert clock_delay.table_at(table, 8) == pytest.approx(18.0)
    assert clock_delay.table_at(table, 70) == pytest.approx(120.0)


@pytest.mark.parametrize("codes", [(64, 16), (-1, 16), (32, 32), (32.0, 16), (True, 16), ("32", 16)])
def test_codes_out_of_range_fail(codes):
    scalars, tables = simple_parameters()
    with pytest.raises(ValueError):
        clock_delay.clock_to_data(scalars, tables, *codes)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("clock_lane_ps", "clock_lane"),
    lambda text: text.replace("route_tap 3 ", "route_tap 9 "),
    lambda text: text.replace("clk_dly 15 157.4230", "clk_dly 15 abc"),
    lambda text: text + "ui_ps 62.5\n",
    lambda text: text + "clk_dly 63\n",
    lambda text: text.replace("clk_dly 47 ", "clk_dly 10 "),
    lambda text: text.replace("ui_ps 62.5", "ui_ps nan"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("clk_dly"))])
def test_garbled_parameter_files_fail(tmp_path, change):
    path = write(tmp_path / "model.params", change((CASES / "model_tt.params").read_text()))
    with pytest.raises(ValueError):
        clock_delay.read_parameters(path)


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(OSError):
        clock_delay.read_parameters(tmp_path / "none.params")

"""Flow bench report reading tests"""

import importlib.util
import json
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("flow_run", Path(__file__).resolve().parent.parent / "flow" / "run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

CORNERS_REPORT = """clock ck4 period_ps 250.000
clock word_clk period_ps 1000.000
corner slow setup_slack_ps 12.500
corner slow hold_slack_ps 40.250
corner fast setup_slack_ps 130.000
corner fast hold_slack_ps 8.125
"""
SLOW_REPORT = "\n".join(CORNERS_REPORT.splitlines()[:4]) + "\n"
FAST_REPORT = "\n".join(CORNERS_REPORT.splitlines()[:2] + CORNERS_REPORT.splitlines()[4:]) + "\n"


def die(**changes):
    figures = {"period_ns": 1.0, "derate_pct": 5.0, "route_violations": 0, "cells": 100, "area_um2": 50.0,
               "setup_slack_slow_ns": 0.0125, "hold_slack_slow_ns": 0.04, "setup_slack_fast_ns": 0.13,
               "hold_slack_fast_ns": 0.008}
    figures.update(changes)
    return figures


def test_corner_report_read_in_ps(tmp_path):
    report = tmp_path / "6_corners.rpt"
    report.write_text(CORNERS_REPORT)
    clocks, slack = flow.read_corners(report)
    assert clocks == {"ck4": 250.0, "word_clk": 1000.0}
    assert slack[("slow", "setup")] == 12.5
    assert slack[("slow", "hold")] == 40.25
    assert slack[("fast", "setup")] == 130.0
    assert slack[("fast", "hold")] == 8.125


def test_corner_reports_of_separate_sessions_combine(tmp_path):
    slow, fast = tmp_path / "6_corner_slow.rpt", tmp_path / "6_corner_fast.rpt"
    slow.write_text(SLOW_REPORT)
    fast.write_text(FAST_REPORT)
    clocks, slack = flow.read_corners(slow, fast)
    assert clocks["word_clk"] == 1000.0
    assert slack[("slow", "hold")] == 40.25
    assert slack[("fast", "setup")] == 130.0
    with pytest.raises(flow.FlowError):
        flow.read_corners(slow)


def test_negative_slack_keeps_its_sign(tmp_path):
    report = tmp_path / "6_corners.rpt"
    report.write_text(CORNERS_REPORT.replace("setup_slack_ps 12.500", "setup_slack_ps -242.470"))
    assert flow.read_corners(report)[1][("slow", "setup")] == -242.47


@pytest.mark.parametrize("text", [
    CORNERS_REPORT + "corner slow setup_slack_ps twelve\n",
    CORNERS_REPORT.replace("corner fast hold_slack_ps 8.125\n", ""),
    CORNERS_REPORT.replace("clock word_clk period_ps 1000.000\n", ""),
    "",
])
def test_garbled_or_short_corner_report_fails(tmp_path, text):
    report = tmp_path / "6_corners.rpt"
    report.write_text(text)
    with pytest.raises(flow.FlowError):
        flow.read_corners(report)


def test_missing_corner_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_corners(tmp_path / "6_corners.rpt")


@pytest.mark.parametrize("lines, expected", [
    (["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"], 5.0),
    (["set_timing_derate -early 0.9700", "set_timing_derate -late 1.0500"], 3.0),
    (["set_timing_derate -late 1.0500", "set_timing_derate -early 0.9700"], 3.0),
    (["set_timing_derate -early 0.9000", "set_timing_derate -late 1.0200"], 2.0),
    (["set_timing_derate -late 1.0200", "set_timing_derate -early 0.9000"], 2.0),
])
def test_smallest_derate_in_percent(tmp_path, lines, expected):
    sdc = tmp_path / "6_final.sdc"
    sdc.write_text("create_clock -name ck4 -period 250.0000 [get_ports {ck4}]\n" + "\n".join(lines) + "\n")
    assert flow.read_derate(sdc) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("lines", [
    ["set_timing_derate -early 0.9500"],
    ["set_timing_derate -late 1.0500"],
    ["set_timing_derate -early 0.95 -late 1.05 0.9", "set_timing_derate -late 1.0500"],
    ["set_timing_derate -early x0.95", "set_timing_derate -late 1.0500"],
])
def test_missing_or_garbled_derate_fails(tmp_path, lines):
    sdc = tmp_path / "6_final.sdc"
    sdc.write_text("\n".join(lines) + "\n")
    with pytest.raises(flow.FlowError):
        flow.read_derate(sdc)


def route_folder(tmp_path, errors, report):
    logs, reports = tmp_path / "logs", tmp_path / "reports"
    logs.mkdir()
    reports.mkdir()
    (logs / "5_2_route.json").write_text(json.dumps(errors))
    (reports / "5_route_drc.rpt").write_text(report)
    return {"logs": logs, "reports": reports}


def test_route_violations_from_metrics_and_report(tmp_path):
    assert flow.read_route(route_folder(tmp_path, {"detailedroute__route__drc_errors": 0}, "")) == 0


def test_listed_violations_count_when_the_metric_reads_zero(tmp_path):
    listed = "violation type: Short\n  srcs: net1 net2\nviolation type: Metal Spacing\n  srcs: net3\n"
    assert flow.read_route(route_folder(tmp_path, {"detailedroute__route__drc_errors": 0}, listed)) == 2


def test_route_metric_missing_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_route(route_folder(tmp_path, {"detailedroute__route__wirelength": 10}, ""))


def test_worse_die_judged_in_either_order():
    slow_setup = die(setup_slack_slow_ns=-0.020, hold_slack_fast_ns=0.030, period_ns=1.0, derate_pct=5.0)
    slow_hold = die(setup_slack_slow_ns=0.050, hold_slack_fast_ns=0.004, period_ns=1.25, derate_pct=0.5,
                    route_violations=3)
    for order in ([slow_setup, slow_hold], [slow_hold, slow_setup]):
        judged = flow.combine(order)
        assert judged["setup_slack_slow_ns"] == "-0.0200"
        assert judged["hold_slack_fast_ns"] == "0.0040"
        assert judged["period_ns"] == "1.2500"
        assert judged["derate_pct"] == "0.50"
        assert judged["route_violations"] == "3"


def test_no_die_fails():
    with pytest.raises(flow.FlowError):
        flow.combine([])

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


@pytest.mark.parametrize("cores, expected", [(1, 1), (2, 2), (3, 3), (4, 4), (6, 4), (8, 4), (64, 4)])
def test_threads_follow_the_cores_up_to_four(cores, expected):
    assert flow.threads_per_die(cores) == expected


@pytest.mark.parametrize("cores", [0, -1])
def test_no_cores_fails(cores):
    with pytest.raises(flow.FlowError):
        flow.threads_per_die(cores)


def test_thread_count_reaches_the_make_command(tmp_path):
    command = flow.make_command(tmp_path, "rx", tmp_path / "run", 3)
    assert "NUM_CORES=3" in command
    assert "DIE=rx" in command
    assert f"WORK_HOME={tmp_path / 'run' / 'rx'}" in command


def test_both_dies_by_default_and_the_tx_die_alone():
    assert flow.parse([]).dies == ["tx", "rx"]
    assert flow.parse(["--dies", "tx"]).dies == ["tx"]
    assert flow.parse(["--dies", "rx", "tx"]).dies == ["tx", "rx"]


@pytest.mark.parametrize("argv", [["--dies", "nokit"], ["--dies", "tx", "tx"], ["--dies"]])
def test_unknown_repeated_or_missing_die_fails(argv):
    with pytest.raises(SystemExit):
        flow.parse(argv)


def test_one_die_judged_alone():
    judged = flow.combine([die(setup_slack_slow_ns=0.0003, derate_pct=5.0, route_violations=0)])
    assert judged == {"period_ns": "1.0000", "derate_pct": "5.00", "route_violations": "0",
                      "setup_slack_slow_ns": "0.0003", "hold_slack_slow_ns": "0.0400",
                      "setup_slack_fast_ns": "0.1300", "hold_slack_fast_ns": "0.0080"}


def size_folder(tmp_path, text):
    logs = tmp_path / "logs"
    logs.mkdir()
    (logs / "6_report.json").write_text(text)
    return {"logs": logs}


def test_cells_and_area_from_the_final_metrics(tmp_path):
    metrics = {"finish__design__instance__count__stdcell": 721, "finish__design__instance__area__stdcell": 81.5}
    assert flow.read_size(size_folder(tmp_path, json.dumps(metrics))) == (721, 81.5)


@pytest.mark.parametrize("text", [
    '{"finish__design__instance__count__stdcell": 721',
    '{"finish__design__instance__count__stdcell": 721}',
    '{"finish__design__instance__count__stdcell": "many", "finish__design__instance__area__stdcell": 81.5}',
    "[]",
    "",
])
def test_garbled_or_short_final_metrics_fail(tmp_path, text):
    with pytest.raises(flow.FlowError):
        flow.read_size(size_folder(tmp_path, text))


def test_missing_final_metrics_fail(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_size({"logs": tmp_path})


def test_garbled_route_metrics_fail(tmp_path):
    folder = route_folder(tmp_path, {}, "")
    (folder["logs"] / "5_2_route.json").write_text("{not json")
    with pytest.raises(flow.FlowError):
        flow.read_route(folder)


def test_tx_alone_without_the_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    assert flow.main(["--dies", "tx", "--folder", str(tmp_path / "run")]) == 1
    printed = capsys.readouterr().out
    assert "FLOW_HOME" in printed
    assert " = " not in printed


@pytest.mark.parametrize("errors", ["none", None, 1.5])
def test_route_metric_that_is_no_count_fails(tmp_path, errors):
    with pytest.raises(flow.FlowError):
        flow.read_route(route_folder(tmp_path, {"detailedroute__route__drc_errors": errors}, ""))


ROUTE_LOG = ("[INFO DRT-0199]   Number of violations = 0.\n"
             "Elapsed time: 7:03.22[h:]min:sec. CPU time: user 1214.13 sys 56.11 (300%). Peak memory: 4361408KB.\n")


def effort_folder(tmp_path, metrics, log=ROUTE_LOG):
    logs = tmp_path / "logs"
    logs.mkdir()
    (logs / "5_2_route.json").write_text(json.dumps(metrics))
    (logs / "5_2_route.log").write_text(log)
    return {"logs": logs}


def test_route_effort_from_the_router_metrics_and_log(tmp_path):
    metrics = {"detailedroute__route__drc_errors__iter:0": 1218, "detailedroute__route__drc_errors__iter:1": 68,
               "detailedroute__route__drc_errors__iter:2": 0, "detailedroute__route__drc_errors": 0}
    effort = flow.read_route_effort(effort_folder(tmp_path, metrics))
    assert effort["passes"] == 3
    assert effort["first_pass"] == 1218
    assert effort["wall_s"] == pytest.approx(423.22)
    assert effort["cpu_s"] == pytest.approx(1270.24)


@pytest.mark.parametrize("metrics, log", [
    ({"detailedroute__route__drc_errors": 0}, ROUTE_LOG),
    ({"detailedroute__route__drc_errors__iter:0": 3, "detailedroute__route__drc_errors__iter:2": 0}, ROUTE_LOG),
    ({"detailedroute__route__drc_errors__iter:0": "few"}, ROUTE_LOG),
    ({"detailedroute__route__drc_errors__iter:0": 0}, "Elapsed time: soon\n"),
    ({"detailedroute__route__drc_errors__iter:0": 0}, ROUTE_LOG + ROUTE_LOG),
])
def test_garbled_or_short_route_effort_fails(tmp_path, metrics, log):
    with pytest.raises(flow.FlowError):
        flow.read_route_effort(effort_folder(tmp_path, metrics, log))


def test_hours_in_the_route_time(tmp_path):
    log = "Elapsed time: 1:02:03.50[h:]min:sec. CPU time: user 3000.00 sys 10.00 (100%). Peak memory: 1KB.\n"
    effort = flow.read_route_effort(effort_folder(tmp_path, {"detailedroute__route__drc_errors__iter:0": 0}, log))
    assert effort["wall_s"] == pytest.approx(3723.5)

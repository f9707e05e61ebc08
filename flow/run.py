#!/usr/bin/env python3
"""Logic flow: the dies through the kit's stock OpenROAD flow"""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DIES = ("tx", "rx")
CORNERS = ("slow", "fast")
WORD_CLOCK = "word_clk"

# Eight threads took twice the CPU time of four in the RX die's detailed route and
# finished no sooner, so a die gets four at most
MOST_THREADS = 4

STAGE = re.compile(r"^Running (\S+)\.tcl, stage (\S+)")
CLOCK_LINE = re.compile(r"^clock (\S+) period_ps (-?[\d.]+)$")
CORNER_LINE = re.compile(r"^corner (\S+) (setup|hold)_slack_ps (-?[\d.]+)$")
DERATE_LINE = re.compile(r"^set_timing_derate\s+(.*)$")
VIOLATION_LINE = re.compile(r"^\s*violation type:", re.I)
PASS_KEY = re.compile(r"^detailedroute__route__drc_errors__iter:(\d+)$")
TIME_LINE = re.compile(r"^Elapsed time: ([\d:.]+)\[h:\]min:sec\. CPU time: user ([\d.]+) sys ([\d.]+)")


class FlowError(RuntimeError):
    pass


def tools():
    """The flow's Makefile and the tools that it runs, or a clear failure."""
    home = os.environ.get("FLOW_HOME", "")
    if not home:
        raise FlowError("FLOW_HOME is not set (the OpenROAD flow's folder)")
    if not (Path(home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME={home} does not hold the OpenROAD flow's Makefile")
    if not (Path(home) / "platforms" / "asap7").is_dir():
        raise FlowError(f"FLOW_HOME={home} has no asap7 platform")
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    return Path(home)


def threads_per_die(cores):
    """OpenROAD threads for each die. Each die may take every core, because the dies overlap only
    in their single-threaded stages: the TX die's detailed route ends before the RX die's starts."""
    if cores < 1:
        raise FlowError(f"can't run on {cores} cores")
    return min(MOST_THREADS, cores)


def free_cores():
    """Cores that this process may run on (a taskset or a container narrows them)."""
    return len(os.sched_getaffinity(0))


def make_command(home, die, folder, threads):
    return ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"DIE={die}", f"WORK_HOME={folder / die}",
            f"NUM_CORES={threads}"]


def run_die(home, die, folder, threads, results):
    """Run one die through the flow and report each stage as it starts."""
    log_path = folder / f"{die}.log"
    command = make_command(home, die, folder, threads)
    start = time.time()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            match = STAGE.match(line)
            if match:
                print(f"flow: {die} {match.group(2)} at {time.time() - start:.0f} s", flush=True)
        process.wait()
    results[die] = process.returncode


def paths(folder, die):
    base = folder / die
    design = f"glarcwire_{die}"
    return {"reports": base / "reports" / "asap7" / design / "base",
            "results": base / "results" / "asap7" / design / "base",
            "logs": base / "logs" / "asap7" / design / "base"}


def corner_reports(home, folder, die):
    """Time one die's routed result at each corner in a session of its own, and return the
    reports that the sessions write."""
    where = paths(folder, die)
    reports = []
    for corner in CORNERS:
        variable = f"{corner.upper()}_LIB_FILES"
        done = subprocess.run(["make", "-s", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"DIE={die}",
                               f"WORK_HOME={folder / die}", f"print-{variable}"], cwd=ROOT, capture_output=True,
                              text=True)
        listed = [line for line in done.stdout.splitlines() if line.startswith(f"{variable}:")]
        if done.returncode != 0 or len(listed) != 1 or not listed[0].split(":", 1)[1].split():
            raise FlowError(f"the flow gives no {variable} for {die}")
        report = where["reports"] / f"6_corner_{corner}.rpt"
        environment = dict(os.environ, CORNER_NAME=corner, CORNER_LIBS=listed[0].split(":", 1)[1].strip(),
                           RESULTS=str(where["results"]), REPORT=str(report))
        with open(folder / f"{die}_{corner}.log", "w") as log:
            timed = subprocess.run(["openroad", "-exit", "-no_init", str(ROOT / "flow" / "corners.tcl")], cwd=ROOT,
                                   env=environment, stdout=log, stderr=subprocess.STDOUT)
        if timed.returncode != 0:
            raise FlowError(f"timing {die} at {corner} stopped with status {timed.returncode}; "
                            f"see {folder / (die + '_' + corner + '.log')}")
        reports.append(report)
    return reports


def read_corners(*reports):
    """Clock periods (ps) and worst setup and hold slack (ps) at each corner."""
    clocks, slack = {}, {}
    lines = []
    for report in reports:
        if not report.is_file():
            raise FlowError(f"missing report {report}")
        lines += report.read_text().splitlines()
    for line in lines:
        if not line.strip():
            continue
        clock = CLOCK_LINE.match(line)
        corner = CORNER_LINE.match(line)
        if clock:
            clocks[clock.group(1)] = float(clock.group(2))
        elif corner:
            slack[(corner.group(1), corner.group(2))] = float(corner.group(3))
        else:
            raise FlowError(f"unparsed line in {report}: {line!r}")
    missing = [f"{c} {k}" for c in CORNERS for k in ("setup", "hold") if (c, k) not in slack]
    if WORD_CLOCK not in clocks or missing:
        raise FlowError(f"{', '.join(str(r) for r in reports)} lack {', '.join(missing) or WORD_CLOCK}")
    return clocks, slack


def read_derate(sdc):
    """Smallest early and late derate (%) in the SDC that the flow wrote."""
    if not sdc.is_file():
        raise FlowError(f"missing {sdc}")
    early, late = [], []
    for line in sdc.read_text().splitlines():
        match = DERATE_LINE.match(line.strip())
        if not match:
            continue
        words = match.group(1).split()
        numbers = [word for word in words if re.fullmatch(r"-?[\d.]+(?:[eE][-+]?\d+)?", word)]
        if len(numbers) != 1 or not ({"-early", "-late"} & set(words)):
            raise FlowError(f"unparsed derate in {sdc}: {line!r}")
        value = float(numbers[0])
        if "-early" in words:
            early.append((1.0 - value) * 100)
        if "-late" in words:
            late.append((value - 1.0) * 100)
    if not early or not late:
        raise FlowError(f"{sdc} sets no early and late derate")
    return min(early + late)


def read_json(path):
    try:
        data = json.loads(path.read_text())
    except ValueError as error:
        raise FlowError(f"unreadable {path}: {error}") from None
    if not isinstance(data, dict):
        raise FlowError(f"{path} holds no metrics")
    return data


def read_route(folder_paths):
    """Detailed-route violations from the router's metrics and its report."""
    metrics = folder_paths["logs"] / "5_2_route.json"
    report = folder_paths["reports"] / "5_route_drc.rpt"
    if not metrics.is_file() or not report.is_file():
        raise FlowError(f"missing {metrics if not metrics.is_file() else report}")
    data = read_json(metrics)
    if "detailedroute__route__drc_errors" not in data:
        raise FlowError(f"{metrics} has no detailedroute__route__drc_errors")
    counted = data["detailedroute__route__drc_errors"]
    if isinstance(counted, bool) or not isinstance(counted, int):
        raise FlowError(f"{metrics} gives no count of route violations")
    listed = sum(1 for line in report.read_text().splitlines() if VIOLATION_LINE.match(line))
    return max(counted, listed)


def read_route_effort(folder_paths):
    """Detailed-route passes, violations after the first, and the stage's wall and CPU seconds."""
    metrics = folder_paths["logs"] / "5_2_route.json"
    log = folder_paths["logs"] / "5_2_route.log"
    if not metrics.is_file() or not log.is_file():
        raise FlowError(f"missing {metrics if not metrics.is_file() else log}")
    passes = {}
    for key, value in read_json(metrics).items():
        match = PASS_KEY.match(key)
        if match:
            if isinstance(value, bool) or not isinstance(value, int):
                raise FlowError(f"{metrics} gives no count for {key}")
            passes[int(match.group(1))] = value
    if 0 not in passes or sorted(passes) != list(range(len(passes))):
        raise FlowError(f"{metrics} lacks the violations after some detailed-route pass")
    times = [TIME_LINE.match(line) for line in log.read_text().splitlines()]
    times = [match for match in times if match]
    if len(times) != 1:
        raise FlowError(f"{log} gives the stage's time {len(times)} times")
    wall = 0.0
    for part in times[0].group(1).split(":"):
        wall = wall * 60 + float(part)
    return {"passes": len(passes), "first_pass": passes[0], "wall_s": wall,
            "cpu_s": float(times[0].group(2)) + float(times[0].group(3))}


def read_size(folder_paths):
    """Standard cells and their area (um2) from the flow's final metrics."""
    metrics = folder_paths["logs"] / "6_report.json"
    if not metrics.is_file():
        raise FlowError(f"missing {metrics}")
    data = read_json(metrics)
    try:
        return int(data["finish__design__instance__count__stdcell"]), float(data["finish__design__instance__area__stdcell"])
    except KeyError as key:
        raise FlowError(f"{metrics} has no {key}") from None
    except (TypeError, ValueError):
        raise FlowError(f"{metrics} gives no number of cells or area") from None


def read_die(home, folder, die):
    """One die's judged figures (ns, %, counts) and its size, from the flow's reports."""
    where = paths(folder, die)
    clocks, slack = read_corners(*corner_reports(home, folder, die))
    if not (where["results"] / "6_final.gds").is_file():
        raise FlowError(f"missing {where['results'] / '6_final.gds'}")
    cells, area = read_size(where)
    figures = {"period_ns": clocks[WORD_CLOCK] / 1000, "derate_pct": read_derate(where["results"] / "6_final.sdc"),
               "route_violations": read_route(where), "cells": cells, "area_um2": area,
               "route": read_route_effort(where)}
    for corner in CORNERS:
        for kind in ("setup", "hold"):
            figures[f"{kind}_slack_{corner}_ns"] = slack[(corner, kind)] / 1000
    return figures


def combine(per_die):
    """The figures that the rows judge: the longer period, the smaller derate, every route
    violation, and the worse slack of the dies at each corner."""
    if not per_die:
        raise FlowError("no die to judge")
    judged = {"period_ns": f"{max(d['period_ns'] for d in per_die):.4f}",
              "derate_pct": f"{min(d['derate_pct'] for d in per_die):.2f}",
              "route_violations": f"{sum(d['route_violations'] for d in per_die)}"}
    for corner in CORNERS:
        for kind in ("setup", "hold"):
            name = f"{kind}_slack_{corner}_ns"
            judged[name] = f"{min(d[name] for d in per_die):.4f}"
    return judged


def parse(argv=None):
    parser = argparse.ArgumentParser(description="The dies' logic through the kit's stock OpenROAD flow.")
    parser.add_argument("--folder", default="build/flow", help="run folder, unless signoff gives one")
    parser.add_argument("--dies", nargs="+", choices=DIES, default=list(DIES),
                        help="dies to run side by side (default: both)")
    args = parser.parse_args(argv)
    if len(set(args.dies)) != len(args.dies):
        parser.error("each die may be named once")
    args.dies = [die for die in DIES if die in args.dies]
    return args


def report_die(die, figures):
    print(f"flow: {die}: {figures['cells']} cells, {figures['area_um2']:.1f} um2, word clock "
          f"{figures['period_ns'] * 1000:.0f} ps, derate {figures['derate_pct']:.1f} %, "
          f"{figures['route_violations']} route violations, setup/hold slack "
          f"{figures['setup_slack_slow_ns'] * 1000:.1f}/{figures['hold_slack_slow_ns'] * 1000:.1f} ps slow, "
          f"{figures['setup_slack_fast_ns'] * 1000:.1f}/{figures['hold_slack_fast_ns'] * 1000:.1f} ps fast",
          flush=True)
    route = figures["route"]
    print(f"flow: {die}: detailed route {route['passes']} passes, {route['first_pass']} violations after the first, "
          f"{route['wall_s']:.0f} s wall, {route['cpu_s']:.0f} CPU-s", flush=True)
    print(f"{die}_cells = {figures['cells']}")
    print(f"{die}_area_um2 = {figures['area_um2']:.2f}")
    print(f"{die}_route_first_pass_violations = {route['first_pass']}")
    print(f"{die}_route_cpu_seconds = {route['cpu_s']:.0f}")


def main(argv=None):
    args = parse(argv)
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / args.folder
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        home = tools()
        cores = free_cores()
        threads = threads_per_die(cores)
    except FlowError as error:
        print(f"flow: {error}")
        return 1

    # Run the dies side by side
    print(f"flow: running {', '.join(args.dies)} in {folder}, {threads} OpenROAD thread(s) a die on {cores} core(s)",
          flush=True)
    start = time.time()
    results = {}
    workers = [threading.Thread(target=run_die, args=(home, die, folder, threads, results)) for die in args.dies]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    failed = [die for die in args.dies if results.get(die) != 0]
    if failed:
        for die in failed:
            print(f"flow: {die} stopped with status {results.get(die)}; see {folder / (die + '.log')}")
        return 1

    # Read each die's reports
    per_die = []
    try:
        for die in args.dies:
            figures = read_die(home, folder, die)
            per_die.append(figures)
            report_die(die, figures)
        judged = combine(per_die)
    except FlowError as error:
        print(f"flow: {error}")
        return 1

    # Judge the worse die on each figure
    print(f"flow: {', '.join(args.dies)} done in {time.time() - start:.0f} s wall")
    for name, value in judged.items():
        print(f"{name} = {value}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_seconds = {used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

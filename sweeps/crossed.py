#!/usr/bin/env python3
"""Crossed corners of the lane's benches"""

import argparse
import csv
import contextlib
import datetime
import fcntl
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from corner import CROSSINGS  # noqa: E402

CONFIG = ROOT / "signoff" / "lane.toml"
FOLDER = ROOT / "build" / "crossed"
RESULTS = ROOT / "doc" / "results"
SIMULTANEOUS = int(os.environ.get("CROSSED_JOBS", "4"))

VALUE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)|^(\w+) *= +failed *$")
REFUSED = re.compile(r"SIGNOFF ERROR: the deck of bench \w+ never uses \{(\w+)\}")

printing = threading.Lock()


def say(message):
    with printing:
        print(f"crossed: {message}", flush=True)


def configuration():
    with open(CONFIG, "rb") as handle:
        own = tomllib.load(handle)
    with open(ROOT / own["include"], "rb") as handle:
        locked = tomllib.load(handle)
    corners = {entry["name"]: entry for entry in locked["corner"]}
    return own["bench"], locked.get("spec", []) + own.get("spec", []), corners


def cornered(benches, rows):
    """The benches that some row judges away from the typical corner."""
    chosen = []
    for bench in benches:
        own = [row for row in rows if row["figure"].split(".")[0] == bench["name"]]
        if "no_corners" not in bench and any(row.get("corners", ["every"]) != ["tt"] for row in own):
            chosen.append(bench)
    return chosen


def moved(corner, conditions):
    """The conditions of a crossing that differ from its locked corner."""
    locked = dict(corner.get("params", {}), vdd=corner["vdd"], temp=corner["temp"])
    return {name: value for name, value in conditions.items() if not math.isclose(locked[name], value)}


def pinned(rows, bench, corner, conditions):
    """Hold the corner's own value of a parameter that a row sets with at, so that one crossing is one run."""
    pins = {}
    for row in rows:
        if row["figure"].split(".")[0] == bench:
            for name in row.get("at", {}):
                if name not in conditions:
                    pins[name] = corner.get("params", {}).get(name)
    return {name: value for name, value in pins.items() if value is not None}


def figures(text):
    """The 'name = number' lines that meas, print and the benches write, the last one of a name.
    A failed measure reads as nan."""
    found = {}
    for match in filter(None, map(VALUE.match, text.split("\n"))):
        if NUMBER.fullmatch(match[2]) and match[3].strip() != "bytes.":
            found[match[1].lower()] = float(match[2])
    for match in FAILED_MEASURE.finditer(text):
        found[(match[1] or match[2] or match[3]).lower()] = math.nan
    return found


def instantiated(text):
    """The blocks of circuits/ that a deck's X lines reach, directly or through other blocks."""
    available = {path.stem.lower(): path for path in (ROOT / "circuits").glob("*.sp")}
    found, queue = set(), [text]
    while queue:
        body = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", queue.pop())
        for line in re.findall(r"(?im)^x\S*[ \t]+(.*(?:\n\+.*)*)", body):
            words = [word for word in line.replace("\n+", " ").split() if "=" not in word]
            name = words[-1].lower() if words else ""
            if name in available and name not in found:
                found.add(name)
                queue.append(available[name].read_text())
    return found


def cells_use(deck, name):
    """Whether a block of circuits/ that the deck instantiates uses a parameter."""
    return any(re.search(rf"\b{name}\b", (ROOT / "circuits" / f"{cell}.sp").read_text())
               for cell in instantiated(Path(deck).read_text()))


@contextlib.contextmanager
def slot():
    """Hold one of the simulation slots that every running copy of this script shares."""
    place = FOLDER / ".slots"
    place.mkdir(parents=True, exist_ok=True)
    while True:
        for number in range(SIMULTANEOUS):
            handle = open(place / str(number), "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield
            finally:
                handle.close()
            return
        time.sleep(5)


def execute(command, log):
    """Run a command with its output in a log; return its exit code and the CPU seconds of it and its children."""
    with open(log, "w") as handle:
        # One deck at a time inside the lane and model benches too, so that a slot is one simulation
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, text=True,
                                   env=dict(os.environ, BLOCKS_JOBS="1"))
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def through_signoff(bench, corner_name, at, folder):
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench["name"], "--corner", corner_name, "-j", "1",
               "--out", str(folder)]
    for name, value in at.items():
        command += ["--at", f"{name}={value:g}"]
    code, cpu = execute(command, folder.parent / f"{folder.name}.signoff.log")
    text = (folder.parent / f"{folder.name}.signoff.log").read_text()
    result = {"command": " ".join(command), "cpu_seconds": cpu, "how": "signoff sim"}
    if refused := REFUSED.search(text):
        result.update(refused=refused[1], reason=text.strip().splitlines()[-1].removeprefix("SIGNOFF ERROR: "))
        return result
    summary = re.search(rf"(?m)^{re.escape(bench['name'])} [^:\n]*: (.*)$", text)
    logs = sorted((folder / "spec" / bench["name"]).glob("*/command.log")) + \
        sorted((folder / "spec" / bench["name"]).glob("*/run.log"))
    result["log"] = str(logs[0].relative_to(ROOT)) if logs else ""
    if summary is None or not re.match(r"[\w.]+=", summary[1]):
        reason = summary[1] if summary else (text.strip().splitlines() or [f"exit code {code}"])[-1]
        result.update(failed=reason)
        return result
    result["figures"] = figures(logs[0].read_text()) if logs else {}
    return result


def directly(bench, corner_name, at, folder):
    """Run a deck with corner.py's header, for a crossing that signoff refuses though the deck's circuits feel it."""
    command = [sys.executable, "benches/corner.py", bench["deck"], "--corner", corner_name, "--folder", str(folder)]
    for name, value in at.items():
        command += [f"--{name}", f"{value:g}"]
    folder.mkdir(parents=True, exist_ok=True)
    code, cpu = execute(command, folder / "corner.log")
    result = {"command": " ".join(command), "cpu_seconds": cpu, "how": "benches/corner.py",
              "log": str((folder / "run.log").relative_to(ROOT))}
    text = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
    if code != 0 or not re.search(r"Doing analysis at TEMP|No\. of Data Rows", text):
        last = (folder / "corner.log").read_text().strip().splitlines()
        cause = re.search(r"(?m)^(Transient solution failed|Error: (?!measure|RHS|&|no such).*)", text)
        reason = cause[1].strip(" -") if cause else re.sub(r";? see \S+$", "", (last or [f"exit code {code}"])[-1])
        result.update(failed=f"ngspice: {reason}")
        return result
    result["figures"] = figures(text)
    return result


def run(bench, crossing, rows, corners, folder):
    """One bench at one crossing; a result with figures, or with the reason it failed or does not apply."""
    corner_name, conditions = CROSSINGS[crossing]
    corner = corners[corner_name]
    at = moved(corner, conditions)
    at |= pinned(rows, bench["name"], corner, at)
    with slot():
        return measured(bench, crossing, corner, at, folder)


def measured(bench, crossing, corner, at, folder):
    corner_name = corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    say(f"{bench['name']} at {crossing} ({corner_name}, {', '.join(f'{k}={v:g}' for k, v in at.items())}) started")
    result = through_signoff(bench, corner_name, at, folder)
    if "refused" in result:
        unused = [name for name in at if name not in ("temp", "vdd") and not cells_use(ROOT / bench["deck"], name)]
        if set(unused) == set(at):
            result["not_applicable"] = (f"no block of the deck uses {{{', '.join(unused)}}}, the only condition "
                                        f"this crossing moves, so its circuits run exactly as at {corner_name}")
        else:
            result = {**directly(bench, corner_name, at, folder / "direct"), "refused": result["reason"]}
    result.update(bench=bench["name"], crossing=crossing, corner=corner_name, at=at, commit=commit(),
                  wall_seconds=time.time() - started)
    state = ("not applicable" if "not_applicable" in result else f"failed: {result['failed']}" if "failed" in result
             else f"{len(result['figures'])} figures")
    say(f"{bench['name']} at {crossing} ended in {result['wall_seconds']:.0f} s, "
        f"{result['cpu_seconds']:.0f} CPU s: {state}")
    (folder / "result.json").write_text(json.dumps(result, indent=1, default=str))
    return result


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def stamp(results):
    commits = sorted({result.get("commit", "unknown") for result in results}) or [commit()]
    return (f"Generated by `make crossed` (sweeps/crossed.py) on {datetime.date.today().isoformat()}, "
            f"from the tree at {', '.join(commits)}.")


def limit_text(row):
    if row.get("min") == row.get("max") is not None:
        return f"exactly {row['min']:g} {row.get('unit', '')}".strip()
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {row.get('unit', '')}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {row.get('unit', '')}".strip()
    return f"at most {row['max']:g} {row.get('unit', '')}".strip()


def judged(row, corner_name):
    """Whether a row applies at a crossing built on this locked corner."""
    return not row.get("at") and corner_name in row.get("corners", [corner_name])


def verdict(row, value, corner_name):
    if value is None or math.isnan(value):
        return "failed"
    if not judged(row, corner_name):
        return "not judged"
    inside = row.get("min", -math.inf) <= value <= row.get("max", math.inf)
    return "yes" if inside else ("no, stretch" if row.get("stretch") else "no")


def lines_of(result, rows):
    """The csv lines of one run: each row of its bench, then the run's CPU seconds."""
    bench, crossing, corner_name = result["bench"], result["crossing"], result["corner"]
    lines = []
    for row in rows:
        owner, name = row["figure"].split(".", 1)
        if owner != bench:
            continue
        if "not_applicable" in result:
            value, met = None, "not applicable"
        elif "failed" in result:
            value, met = None, "failed"
        elif row.get("at"):
            value, met = None, "not at its conditions"
        else:
            value = result["figures"].get(name.lower())
            met = verdict(row, value, corner_name)
        lines.append({"bench": bench, "crossing": crossing, "figure": row["figure"],
                      "value": "" if value is None or math.isnan(value) else f"{value:.6g}", "row": row["name"],
                      "limit": limit_text(row), "met": met})
    lines.append({"bench": bench, "crossing": crossing, "figure": "cpu_seconds",
                  "value": f"{result['cpu_seconds']:.0f}", "row": "", "limit": "", "met": ""})
    return lines


def write_csv(path, header, lines):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {header}\n")
        writer = csv.DictWriter(handle, fieldnames=list(lines[0]) if lines else ["bench"])
        writer.writeheader()
        writer.writerows(lines)


def cell(line):
    if line["met"] == "not applicable":
        return "n/a"
    if line["met"] == "failed":
        return "failed"
    if line["met"] == "not at its conditions":
        return "–"
    mark = {"no": " ✗", "no, stretch": " ✗ (stretch)", "not judged": " (not judged)"}.get(line["met"], "")
    return f"{float(line['value']):.4g}{mark}"


def bench_notes(bench, results):
    """One sentence a kind of exception: crossings that do not apply, that ran outside signoff, that failed."""
    def names(chosen):
        return " and ".join(result["crossing"] for result in chosen)

    def parameters(chosen, key):
        return ", ".join(sorted({word for result in chosen for word in re.findall(r"\{(\w+)\}", result[key])}))

    notes = []
    if absent := [result for result in results if "not_applicable" in result]:
        notes.append(f"{bench} at {names(absent)} does not apply. These crossings move only "
                     f"{parameters(absent, 'reason')}, which no block of the deck uses, so the circuits run exactly "
                     "as at the locked corner (signoff refuses them for that reason).")
    if outside := [result for result in results if "refused" in result and "not_applicable" not in result]:
        notes.append(f"{bench} at {names(outside)} ran through benches/corner.py with the same header, because "
                     f"signoff refuses a parameter that the deck's own text never names "
                     f"({parameters(outside, 'refused')}) although a block that the deck instantiates uses it.")
    for result in results:
        if "failed" in result:
            reason = re.sub(r";? see \S+", "", result["failed"])
            notes.append(f"{bench} at {result['crossing']} failed: {reason} "
                         f"(log in {result.get('log') or 'the run folder'}).")
    return notes


def write_markdown(path, header, results, rows, benches):
    crossings = list(CROSSINGS)
    text = ["# Crossed corners", "", header, "",
            "Each bench runs once at each crossing, a locked corner with some conditions moved:", "",
            "| Crossing | Models | Supply | Temperature | rscale | cscale |", "|---|---|---|---|---|---|"]
    for name, (corner_name, conditions) in CROSSINGS.items():
        text.append(f"| {name} | {corner_name} | {conditions['vdd']:g} V | {conditions['temp']:g} C | "
                    f"{conditions['rscale']:g} | {conditions['cscale']:g} |")
    text += ["", "A row is judged at a crossing built on a corner at which the row is stated. A row that sets "
             "its own conditions (the doubled wire loads) is not run at the crossings and shows –. A missed row is "
             "marked ✗.", ""]
    notes = []
    for bench in benches:
        mine = {result["crossing"]: result for result in results if result["bench"] == bench}
        if not mine:
            continue
        text += [f"## {bench}", "", "| Row | Limit | " + " | ".join(crossings) + " |",
                 "|---|---|" + "---|" * len(crossings)]
        table = {crossing: {line["row"]: line for line in lines_of(result, rows)} for crossing, result in mine.items()}
        for row in rows:
            if row["figure"].split(".")[0] != bench:
                continue
            cells = [cell(table[crossing][row["name"]]) if crossing in table else "not run" for crossing in crossings]
            text.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + " |")
        text.append("| CPU seconds a run | | " + " | ".join(
            "n/a" if "not_applicable" in mine.get(crossing, {}) else f"{mine[crossing]['cpu_seconds']:.0f}"
            if crossing in mine else "" for crossing in crossings) + " |")
        text.append("")
        notes += bench_notes(bench, [mine[crossing] for crossing in crossings if crossing in mine])
    if notes:
        text += ["## Notes", ""] + [f"- {note}" for note in notes] + [""]
    path.write_text("\n".join(text))


def main():
    benches, rows, corners = configuration()
    chosen = cornered(benches, rows)
    names = [bench["name"] for bench in chosen]
    parser = argparse.ArgumentParser(description="Run the benches that have corners at the crossed corners.")
    parser.add_argument("--report", action="store_true", help="only write the tables from the stored runs")
    parser.add_argument("names", nargs="*", metavar="NAME", help=f"benches ({', '.join(names)}) or crossings "
                                                                 f"({', '.join(CROSSINGS)}); all when none is given")
    args = parser.parse_args()
    unknown = set(args.names) - set(names) - set(CROSSINGS)
    if unknown:
        parser.error(f"no bench or crossing {', '.join(sorted(unknown))}")
    wanted_benches = [bench for bench in chosen if bench["name"] in args.names] or chosen
    wanted_crossings = [name for name in CROSSINGS if name in args.names] or list(CROSSINGS)

    # Longest benches first, four runs at once
    jobs = sorted(((bench, crossing) for bench in wanted_benches for crossing in wanted_crossings),
                  key=lambda job: -job[0].get("minutes", 5 if "deck" in job[0] else 30))
    say(f"{len(jobs)} runs, {SIMULTANEOUS} at once: {', '.join(b['name'] for b in wanted_benches)} at "
        f"{', '.join(wanted_crossings)}")
    if args.report:
        say("only the tables, from the stored runs")
        jobs = []
    with ThreadPoolExecutor(SIMULTANEOUS) as pool:
        futures = [pool.submit(run, bench, crossing, rows, corners, FOLDER / bench["name"] / crossing)
                   for bench, crossing in jobs]
        for future in futures:
            future.result()

    # Report every stored run of the benches that have corners
    results = []
    for bench in names:
        for crossing in CROSSINGS:
            stored = FOLDER / bench / crossing / "result.json"
            if stored.is_file():
                results.append(json.loads(stored.read_text()))
    header = stamp(results)
    RESULTS.mkdir(parents=True, exist_ok=True)
    write_csv(RESULTS / "crossed.csv", header, [line for result in results for line in lines_of(result, rows)])
    write_markdown(RESULTS / "crossed.md", header, results, rows, names)
    failed = [f"{result['bench']} at {result['crossing']}" for result in results if "failed" in result]
    missed = sorted({f"{line['row']} at {line['crossing']}" for result in results
                     for line in lines_of(result, rows) if line["met"] == "no"})
    say(f"wrote doc/results/crossed.csv and crossed.md; {len(failed)} failed runs, {len(missed)} missed rows")
    for text in failed + missed:
        say(f"  {text}")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main())

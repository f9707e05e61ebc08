"""Run records of the result files"""

import datetime
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def provenance(bench):
    """Commit and state of the tree, the command and the date, at the start of the run. The bench
    stops when git cannot describe the tree."""
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        print(f"{bench}: git cannot describe the tree", file=sys.stderr)
        sys.exit(1)
    changed = [line[3:] for line in status.stdout.splitlines() if line.strip()]
    state = "clean" if not changed else (f"not clean: {len(changed)} paths changed or untracked "
                                         f"({', '.join(sorted(changed))})")
    command = " ".join([Path(sys.executable).name, os.path.relpath(sys.argv[0], ROOT)] + sys.argv[1:])
    return {"date": datetime.date.today().isoformat(), "commit": head.stdout.strip(), "state": state,
            "clean": not changed, "command": command}


def close(origin, started):
    """Add the CPU time of this process and its children and the wall time since started."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    origin["cpu"] = sum(item.ru_utime + item.ru_stime for item in usage)
    origin["wall"] = time.time() - started


def run_section(origin, about, items=()):
    """The Run section of a result file: a paragraph, then the run's date, command, tree, any
    further items as (name, value), and its CPU and wall time."""
    rows = [("date", origin["date"]), ("command", f"`{origin['command']}`"), ("commit", origin["commit"]),
            ("tree", origin["state"]), *items, ("CPU time of the whole run (s)", f"{origin['cpu']:.0f}"),
            ("wall time of the whole run (s)", f"{origin['wall']:.0f}")]
    return ["## Run", "", about, "", "| Item | Value |", "|---|---|"] + [f"| {name} | {value} |"
                                                                       for name, value in rows] + [""]


def table(title, columns, rows, entries):
    """A Markdown table with a column for each entry, headed by columns, and a row for each
    (name, form), whose cells are form(entry)."""
    return (["| " + title + " | " + " | ".join(columns) + " |", "|---" * (len(columns) + 1) + "|"]
            + [f"| {name} | " + " | ".join(form(entry) for entry in entries) + " |" for name, form in rows])

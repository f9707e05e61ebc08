#!/usr/bin/env python3
"""Whole sign-off run on two cores, timed"""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMIT_MIN = 100
VERDICT = re.compile(r"^SIGNOFF (PASS|OPEN|FAIL|ERROR|PARTIAL)\b")


def tree():
    """The commit that runs, and whether the work tree differs from it."""
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


def main():
    parser = argparse.ArgumentParser(description="Time 'signoff run' with its flow and faults on cores 0 and 1.")
    parser.add_argument("--cores", default="0,1")
    parser.add_argument("--log", default="build/two_cores/signoff.log")
    parser.add_argument("--record", default="doc/results/two_cores.md")
    args = parser.parse_args()

    log_path = ROOT / args.log
    log_path.parent.mkdir(parents=True, exist_ok=True)
    commit = tree()
    started = datetime.now(timezone.utc)
    start = time.time()
    verdict = None

    # Run the whole sign-off pinned to two cores, echoing its progress
    command = ["taskset", "-c", args.cores, "signoff", "run", "signoff/lane.toml"]
    print(f"two_cores: {' '.join(command)} on {commit}", flush=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   env=dict(os.environ))
        for line in process.stdout:
            log.write(line)
            log.flush()
            print(f"two_cores: {time.time() - start:7.0f} s  {line.rstrip()}", flush=True)
            match = VERDICT.match(line.strip())
            if match:
                verdict = match.group(0)
        process.wait()
    minutes = (time.time() - start) / 60
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (used.ru_utime + used.ru_stime) / 60
    if verdict is None:
        print(f"two_cores: no verdict in {log_path}; exit status {process.returncode}")
        return 1

    # Record the run
    within = "within" if minutes <= LIMIT_MIN else "over"
    record = ROOT / args.record
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(
        "# Sign-off on two cores\n\n"
        "Written by sweeps/two_cores.py (`make two-cores`) from the run that it timed.\n\n"
        "| item | value |\n|---|---|\n"
        f"| command | `{' '.join(command)}` |\n"
        f"| tree | {commit} |\n"
        f"| started (UTC) | {started:%Y-%m-%d %H:%M} |\n"
        f"| wall time | {minutes:.1f} min ({within} the {LIMIT_MIN} min that CI on two cores allows for it) |\n"
        f"| CPU of signoff and its runs | {cpu_minutes:.1f} CPU-min |\n"
        f"| verdict | {verdict} (exit status {process.returncode}) |\n")
    print(f"two_cores: {minutes:.1f} min wall, {cpu_minutes:.1f} CPU-min, {verdict}; recorded in {record}")
    return 0 if minutes <= LIMIT_MIN and verdict in ("SIGNOFF PASS", "SIGNOFF OPEN") else 1


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Corner set-up for block decks run outside signoff."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lane.limits.toml"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
KIT_MODEL = "asap7/models/osdi/bsimcmg.osdi"
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|unable to find definition|unknown model type|"
                   r"could not find include file", re.I | re.M)

# Each crossing is a locked corner with some conditions moved. Only what differs from that
# corner is passed on, so that signoff refuses a deck only for a condition that really moves.
CROSSINGS = {
    "slow_cold": ("ss", {"temp": 0, "vdd": 0.665, "rscale": 1.2, "cscale": 0.8}),
    "fast_hot_low": ("ff", {"temp": 100, "vdd": 0.665, "rscale": 0.8, "cscale": 1.2}),
    "ss_fast_passives": ("ss", {"temp": 100, "vdd": 0.665, "rscale": 0.8, "cscale": 0.8}),
    "ff_slow_passives": ("ff", {"temp": 0, "vdd": 0.735, "rscale": 1.2, "cscale": 1.2}),
    "ss_slow_caps": ("ss", {"temp": 100, "vdd": 0.665, "rscale": 0.8, "cscale": 1.2}),
}


def kit():
    """The kit's folder from PDK_ROOT. The run stops with one line when the variable is unset or
    does not hold the ASAP7 kit."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        sys.exit("PDK_ROOT is not set (the folder that holds the ASAP7 kit)")
    if not (Path(root) / KIT_MODEL).is_file():
        sys.exit(f"PDK_ROOT={root} does not hold the ASAP7 kit (no {KIT_MODEL})")
    return Path(root)


def corners():
    with open(LIMITS, "rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}


def header(name, vdd=None, temp=None, **overrides):
    """The corner's models, temperature and parameters; vdd and temp may be moved for a crossed corner."""
    corner = dict(corners()[name])
    corner["vdd"] = corner["vdd"] if vdd is None else vdd
    corner["temp"] = corner["temp"] if temp is None else temp
    params = dict(corner.get("params", {}), **overrides)
    lines = [f".include {kit()}/asap7/models/ngspice/{MODELS[corner['process']]}",
             ".option seed=1",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def spice_environment(folder):
    """Write a start-up file that loads the kit's OSDI model and keeps ngspice on one thread."""
    model = kit() / KIT_MODEL
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
                                       f"osdi {model}\n"
                                       f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")


def cells(text):
    """The blocks of circuits/ that a deck instantiates, directly or through other blocks.

    A block whose behavioural twin the deck includes is left out.
    """
    twins = set(re.findall(r"behavioural/(\w+)\.sp", text))
    available = {path.stem: path for path in (ROOT / "circuits").glob("*.sp") if path.stem not in twins}
    wanted, queue = [], [text]
    while queue:
        words = set(re.findall(r"[A-Za-z_]\w*", queue.pop()))
        for name in sorted(words & set(available) - set(wanted)):
            wanted.append(name)
            queue.append(available[name].read_text())
    return "\n".join(available[name].read_text() for name in sorted(wanted))


def check_log(text, analysis="tran"):
    """Raise if ngspice reported an error or stopped before the end of its analysis."""
    found = ERROR.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
        raise RuntimeError(f"ngspice error: {line!r}")
    if analysis and not re.search(r"No\. of Data Rows|Note: Simulation executed", text):
        raise RuntimeError("ngspice stopped before the analysis finished")


def run(deck, corner, folder, **overrides):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    body = Path(deck).read_text().split("\n", 1)
    text = f"{body[0]}\n{header(corner, **overrides)}{cells(body[1])}\n{body[1]}"
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=spice_environment(folder / "spice"))
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    check_log(log, analysis=None)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice exit code {done.returncode}")
    return log


def main():
    parser = argparse.ArgumentParser(description="Run a block deck at one corner, outside signoff.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(MODELS))
    parser.add_argument("--wirescale", type=float)
    parser.add_argument("--rscale", type=float)
    parser.add_argument("--cscale", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--folder")
    args = parser.parse_args()
    overrides = {name: getattr(args, name) for name in ("wirescale", "rscale", "cscale", "vdd", "temp")
                 if getattr(args, name) is not None}
    folder = args.folder or ROOT / "build" / "dev" / Path(args.deck).stem / args.corner
    try:
        log = run(args.deck, args.corner, folder, **overrides)
    except RuntimeError as error:
        print(f"{args.deck} at {args.corner}: {error}; see {folder}/run.log", file=sys.stderr)
        return 1
    print(log)
    return 0


if __name__ == "__main__":
    sys.exit(main())

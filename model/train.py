"""Training runs of the logic on the model"""

import os
import re
import resource
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# package files first, then the rest of each folder
SOURCES = ["model/params.sv", "rtl/link_pkg.sv"]
FOLDERS = ["model", "rtl"]
# Sequencer states of rx_ctrl, and the phase of training that each belongs to
STATE_SEARCH = 3
PHASES = ("wake", "calibration", "search", "duty", "align", "check")
PHASE_OF_STATE = {0: "wake", 1: "wake", 2: "calibration", 4: "align", 5: "check"}
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$", re.M)


@dataclass
class Training:
    figures: dict
    log: str
    eye: dict | None


def sources(testbench):
    """Every model and RTL file in compile order, then the system and the testbench."""
    listed = [ROOT / name for name in SOURCES]
    for folder in FOLDERS:
        listed += sorted(path for path in (ROOT / folder).glob("*.sv") if path not in listed)
    return listed + [ROOT / "tb" / "lane_system.sv", ROOT / "tb" / f"{testbench}.sv"]


def compile_testbench(folder, testbench="train_tb"):
    """Compile the model, the RTL of both dies and a testbench with Icarus into folder."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RuntimeError("Icarus Verilog (iverilog, vvp) is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{testbench}.vvp"
    command = (["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(image)]
               + [str(path) for path in sources(testbench)])
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{testbench}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise RuntimeError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return image


def run_testbench(image, arguments, log_path, folder, show=None):
    """Run a compiled testbench with vvp in folder, writing its log as it comes and handing each
    line to show; return the log and the run's CPU seconds. Raises unless the testbench
    finished without an error."""
    lines = []
    with open(log_path, "w") as log:
        process = subprocess.Popen(["vvp", "-n", str(image)] + arguments, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, cwd=folder)
        for line in process.stdout:
            log.write(line)
            lines.append(line)
            if show is not None:
                show(line)
        _, status, usage = os.wait4(process.pid, 0)
    text = "".join(lines)
    if os.waitstatus_to_exitcode(status) != 0 or "$finish called" not in text or \
            re.search(r"(?m)^(ERROR|FATAL|.*error:)", text):
        raise RuntimeError(f"the testbench failed; see {log_path}")
    return text, usage.ru_utime + usage.ru_stime


def run(image, parameters, folder, name, **plusargs):
    """Run a compiled training testbench and return its figures, and its eye when asked."""
    folder = Path(folder).resolve()
    arguments = [f"+params={Path(parameters).resolve()}"] + [f"+{key}={value}" for key, value in plusargs.items()]
    done = subprocess.run(["vvp", "-n", str(Path(image).resolve())] + arguments, capture_output=True, text=True,
                          cwd=folder)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or "$finish called" not in log or re.search(r"(?m)^(ERROR|FATAL|.*error:)", log):
        raise RuntimeError(f"training run {name} failed; see {folder / (name + '.log')}")
    figures = {key: float(value) for key, value in FIGURE.findall(log)}
    eye = read_eye(folder / plusargs["eye"]) if "eye" in plusargs and figures.get("train_done") == 1 else None
    return Training(figures, log, eye)


def read_eye(prefix):
    """The slicer input, the bits sent and the sampling instants written by a training run."""
    prefix = Path(prefix)
    header = prefix.with_suffix(".bits").read_text().split("\n", 1)[0].split()
    if header[:2] != ["#", "start_ps"] or header[3] != "ui_ps":
        raise RuntimeError(f"{prefix}.bits has no start line")
    bits = np.loadtxt(prefix.with_suffix(".bits"), comments="#", dtype=int)
    wave = np.loadtxt(prefix.with_suffix(".wave"))
    instants = np.loadtxt(prefix.with_suffix(".instants"))
    if wave.ndim != 2 or instants.ndim != 2 or bits.ndim != 1 or bits.size < 256:
        raise RuntimeError(f"the eye files of {prefix} are incomplete")
    return {"start": float(header[2]) * 1e-12, "ui": float(header[4]) * 1e-12, "bits": bits,
            "time": wave[:, 0] * 1e-12, "slicer": wave[:, 1], "instants": instants[:, 0] * 1e-12,
            "side": instants[:, 1].astype(int)}


def phase_word_clocks(trace, log):
    """Word clocks of each phase of training from cold, from a training run's trace (one line a
    word clock, the sequencer's state second) and its log (the word clocks to DONE, and the
    line on which the duty step starts). The reset's wait counts with the wake, and the duty
    step runs from its start to the end of SEARCH, so every word clock falls in one phase."""
    figures = {key: float(value) for key, value in FIGURE.findall(log)}
    if figures.get("train_done") != 1 or "train_word_clocks" not in figures:
        raise RuntimeError("the training log shows no training from cold to DONE")
    clocks = int(figures["train_word_clocks"])
    rows = []
    for line in Path(trace).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        if len(fields) != 7 or not all(re.fullmatch(r"-?\d+", field) for field in fields):
            raise RuntimeError(f"{trace}: unreadable trace line {line!r}")
        rows.append((int(fields[0]), int(fields[1])))
    rows = rows[:clocks]
    if [number for number, _ in rows] != list(range(1, clocks + 1)):
        raise RuntimeError(f"{trace}: the trace does not hold the {clocks} word clocks to DONE, one a line")
    found = re.findall(r"(?m)^train_tb: duty step from trace line (\d+)$", log)
    if any(state == STATE_SEARCH for _, state in rows) and len(found) != 1:
        raise RuntimeError("the training log does not say where the duty step starts")
    duty = int(found[0]) if found else None
    phases = dict.fromkeys(PHASES, 0)
    for number, state in rows:
        if state == STATE_SEARCH:
            phases["duty" if number >= duty else "search"] += 1
        elif state in PHASE_OF_STATE:
            phases[PHASE_OF_STATE[state]] += 1
        else:
            raise RuntimeError(f"{trace}: state {state} before DONE on line {number}")
    return phases


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime

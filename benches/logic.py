#!/usr/bin/env python3
"""Logic bench: both dies' controllers around the lane model, and the reset test"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import train  # noqa: E402

BENCH = "logic"
PARAMETERS = ROOT / "tests" / "cases" / "model_tt.params"
PARAMETERS_SS = ROOT / "tests" / "cases" / "model_ss.params"
PROCESSES = 4
BLOCK_WORDS = 256

# Clock source and reset crossings of the lane bench at tt and ss (its block runs measure
# the crossings), with the logic released at 2 ns as in the lane bench's training
TIMING = {"tx_clock_start_ps": "100", "tx_reset_ps": "566.318", "rx_reset_ps": "1041.32",
          "tx_logic_reset_ps": "2000", "rx_logic_reset_ps": "2000"}
TIMING_SS = dict(TIMING, tx_reset_ps="566.271", rx_reset_ps="988.271")

# Drift of the sampling instant, more than the timing budget's 28.02 ps with the two supplies
# moving apart over their 70 mV and 17.49 ps over 0 to 100 C on the forwarded clock. A burst moves the delay code by one
# step at most (2.6 ps at tt), and a burst with its payload session takes about 420 word clocks,
# so the bench's slew keeps the drift between two bursts under a step: 2.5 ps.
DRIFT_PS = 48.7
DRIFT_SLEW_PS = 0.006

# Duty errors of the RX clock in the duty cases (% of the 125 ps clock period), and the duty
# trim's step in them: 1.0 ps lies inside clk_fwd's range of at least 9% over 16 codes (0.70 ps)
# and its largest step of 1% (1.25 ps). The trim then reaches -16 to +15 ps, short of 20%.
DUTY_PCT = 8.0
DUTY_BEYOND_PCT = 20.0
DUTY_STEP_PS = 1.0

# Slots of a block at which the latency cases ask for their burst, one a latency and divider
# phase: both ends of a block, then every ninth slot from 5
LATENCY_SLOTS = [0, 1, 254, 255] + [5 + 9 * index for index in range(28)]

# Word clocks from the bench's write of the re-centring interval to the TX taking the request,
# at each divider phase (measured; the bench corrects it from each burst's miss)
BURST_DELAY = (8, 7)


@dataclass
class Run:
    name: str
    plusargs: dict
    parameters: str = "tt"
    passed: bool = False
    violations: int = 0
    reason: str = ""
    cpu: float = 0.0
    lines: list = field(default_factory=list)
    slots: list = field(default_factory=list)

    @property
    def failures(self):
        return self.violations if self.violations else (0 if self.passed else 1)


def drift_runs():
    """The budget's drift in each direction at the parameters of tt and of ss. Each run asks
    for its bursts at its own slots of a block, from slot 24 on: a lower slot would already
    have passed when the session is seen to start, and the burst would wait a block more."""
    runs = []
    for number, (corner, sign) in enumerate((("tt", 1), ("tt", -1), ("ss", 1), ("ss", -1))):
        runs.append(Run(f"drift_{corner}_{'plus' if sign > 0 else 'minus'}",
                        {"case": "drift", "drift_full_ps": f"{sign * DRIFT_PS:.1f}",
                         "drift_slew_ps": f"{DRIFT_SLEW_PS}", "burst_first": 5 * number, "burst_step": 19,
                         "burst_low": 24},
                        parameters=corner))
    return runs


def duty_runs():
    """Duty errors put into the model's duty table: 8% each way at tt and at ss, corrected in
    training, one beyond the trim's reach, and the duty code's override."""
    runs = []
    for corner in ("tt", "ss"):
        for sign in (1, -1):
            runs.append(Run(f"duty_{'plus' if sign > 0 else 'minus'}_{corner}",
                            {"case": "duty", "duty_pct": f"{sign * DUTY_PCT:.1f}", "duty_step_ps": DUTY_STEP_PS},
                            parameters=corner))
    runs.append(Run("duty_range", {"case": "duty_range", "duty_pct": f"{DUTY_BEYOND_PCT:.1f}",
                                   "duty_step_ps": DUTY_STEP_PS}))
    runs.append(Run("duty_override", {"case": "duty_override", "duty_step_ps": DUTY_STEP_PS}))
    return runs


def cases():
    """Every run of the bench, the longest first so that four processes finish together."""
    runs = drift_runs()
    runs += [Run(name, {"case": name}) for name in ("resets_tx_late", "errors", "framing_words", "lead_errors")]
    runs += [Run(f"resets_first_block_hold{hold}", {"case": "resets_first_block", "hold_words": hold})
             for hold in (3, 40)]
    runs += [Run(name, {"case": name}) for name in
             ("resets_tx_first", "header_release", "zeros", "cold", "cal_inside", "ends_low", "ends_high", "no_ack",
              "cal_high", "cal_low", "search_start", "search_end")]
    runs += duty_runs()
    for phase in (0, 1):
        for latency in range(16):
            runs.insert(len(runs) - 3, Run(f"latency_ui{latency:02d}_phase{phase}",
                                           {"case": "latency", "latency_ui": latency, "divider_phase": phase,
                                            "burst_first": LATENCY_SLOTS[16 * phase + latency], "burst_count": 1,
                                            "burst_delay": BURST_DELAY[phase]}))
    return runs


def fail(message):
    print(f"{BENCH}: {message}", file=sys.stderr)
    sys.exit(1)


def tools():
    """Icarus Verilog 13 or newer: the model uses statements that older versions reject."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed; the bench needs Icarus Verilog 13 or newer")
    version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout
    found = re.search(r"Icarus Verilog version (\d+)", version)
    if not found or int(found[1]) < 13:
        fail(f"{shutil.which('iverilog')} is not Icarus Verilog 13 or newer")


def compile_image(sources, image):
    """Compile with Icarus; raise RuntimeError with the log when it fails."""
    missing = [str(path) for path in sources if not Path(path).is_file()]
    if missing:
        raise RuntimeError(f"missing source files: {', '.join(missing)}")
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    Path(image).with_suffix(".compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not Path(image).is_file():
        raise RuntimeError(f"iverilog failed on {Path(image).name}:\n{done.stdout}{done.stderr}")


def simulate(image, arguments, log_path):
    """Run vvp to completion; return its exit status, output and CPU seconds."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(["vvp", "-n", str(image)] + arguments, stdout=log, stderr=subprocess.STDOUT,
                                   cwd=Path(image).parent)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, Path(log_path).read_text(errors="replace"), usage.ru_utime + usage.ru_stime


def reset_sources(rtl_folder):
    """The package once, then every other RTL file, then the reset testbench."""
    rtl_folder = Path(rtl_folder)
    package = rtl_folder / "link_pkg.sv"
    return [package] + sorted(path for path in rtl_folder.glob("*.sv") if path != package) + \
        [ROOT / "tb" / "reset_tb.sv"]


def reset_test(rtl_folder, folder):
    """Output bits of both dies' logic ever unknown after the reset's assertion, in Icarus."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    compile_image(reset_sources(rtl_folder), image)
    status, log, _ = simulate(image, [], folder / "reset_tb.log")
    counts = re.findall(r"(?m)^x_outputs = (\d+)$", log)
    if status != 0 or "$finish called" not in log or len(counts) != 1:
        raise RuntimeError(f"the reset test did not finish; see {folder / 'reset_tb.log'}")
    return int(counts[0])


def judge(run, status, log):
    """Read a run's verdict. A crash, a missing or foreign verdict, or an unread count fails."""
    verdicts = re.findall(rf"(?m)^logic_tb: case {re.escape(run.name)} (passed|FAILED: (.*))$", log)
    counts = re.findall(rf"(?m)^logic_tb: case {re.escape(run.name)}: (\d+) assertion violations$", log)
    run.lines = re.findall(r"(?m)^logic_tb: ((?!case ).*)$", log)
    run.slots = [int(slot) for slot in re.findall(r"(?m)^logic_tb: request taken by the TX at slot (\d+) of a block$", log)]
    if status != 0 or "$finish called" not in log or len(verdicts) != 1 or len(counts) != 1:
        run.passed = False
        run.violations = int(counts[0]) if len(counts) == 1 else 0
        run.reason = f"no readable verdict (exit status {status})" if status == 0 else f"vvp exit status {status}"
        return
    run.violations = int(counts[0])
    run.passed = verdicts[0][0] == "passed" and run.violations == 0
    run.reason = verdicts[0][1] if not run.passed else ""
    if verdicts[0][0] == "passed" and run.violations:
        run.reason = "passed with assertion violations"


def report_coverage(runs):
    """Say which slots of a block saw a request in a payload session, and where."""
    covered = set()
    for run in runs:
        covered.update(run.slots)
    latency_runs = [run for run in runs if run.plusargs["case"] in ("latency", "bursts")]
    settings = {(run.plusargs["latency_ui"], run.plusargs["divider_phase"]) for run in latency_runs if run.slots}
    print(f"{BENCH}: requests taken by the TX in a payload session at {len(covered)} of {BLOCK_WORDS} slots of a "
          f"block over all runs", flush=True)
    for run in latency_runs:
        if run.slots:
            print(f"{BENCH}: {run.name}: slots {compact(run.slots)}", flush=True)
    other = sorted(set().union(*[run.slots for run in runs if run not in latency_runs]))
    if other:
        print(f"{BENCH}: other runs (at latency 0, divider phase 0 or the case's own): slots {compact(other)}",
              flush=True)
    missing = sorted(set(range(BLOCK_WORDS)) - covered)
    if missing:
        print(f"{BENCH}: not covered by this run: slots {compact(missing)}; every slot is covered by "
              f"'sweeps/logic_sweep.py' (latency 0, phase 0) and 'sweeps/logic_sweep.py --all' "
              f"(every latency and phase), outside signoff", flush=True)
    print(f"{BENCH}: latencies and divider phases with a burst: {len(settings)} of 32", flush=True)


def compact(slots):
    """Slots as ranges, such as 0-3 5 14."""
    values = sorted(set(slots))
    parts = []
    start = None
    for index, value in enumerate(values):
        if start is None:
            start = value
        if index + 1 == len(values) or values[index + 1] != value + 1:
            parts.append(f"{start}-{value}" if value > start else f"{value}")
            start = None
    return " ".join(parts)


def bench_folder(name, chosen):
    """signoff's run folder, else the one asked for, else build/dev/NAME."""
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = Path(chosen) if chosen else ROOT / "build" / "dev" / name
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_cases(runs, folder, parameters):
    """Compile the model, both dies' logic and logic_tb into folder, then run every case on
    PROCESSES processes and judge each."""
    for corner in sorted({run.parameters for run in runs}):
        if not parameters[corner].is_file():
            fail(f"no model parameter file {parameters[corner]} for the cases at {corner}; "
                 f"'make params' writes the one at tt, and the same block runs and fit at {corner} the other")

    # Compile the testbench
    image = folder / "logic_tb.vvp"
    try:
        compile_image(train.sources("logic_tb"), image)
    except RuntimeError as error:
        fail(str(error))
    print(f"{BENCH}: compiled the model, both dies' logic and logic_tb; {len(runs)} cases on {PROCESSES} processes, "
          f"parameters " + ", ".join(f"{parameters[corner].name} ({corner})"
                                     for corner in sorted({run.parameters for run in runs})), flush=True)

    # Run the cases
    lock = threading.Lock()
    finished = [0]

    def execute(run):
        timing = TIMING_SS if run.parameters == "ss" else TIMING
        arguments = [f"+params={parameters[run.parameters]}", f"+name={run.name}"] + \
                    [f"+{key}={value}" for key, value in timing.items()] + \
                    [f"+{key}={value}" for key, value in run.plusargs.items()]
        status, log, run.cpu = simulate(image, arguments, folder / f"{run.name}.log")
        judge(run, status, log)
        with lock:
            finished[0] += 1
            verdict = "passed" if run.passed else f"FAILED ({run.violations} assertion violations): {run.reason}"
            print(f"{BENCH}: [{finished[0]}/{len(runs)}] {run.name} {verdict}, {run.cpu:.1f} CPU-s", flush=True)

    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        list(pool.map(execute, runs))


def cpu_seconds():
    """CPU seconds of this process and every child it waited for."""
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return cpu.ru_utime + cpu.ru_stime + own.ru_utime + own.ru_stime


def main():
    parser = argparse.ArgumentParser(description="The logic of both dies around the lane model, and the reset test.")
    parser.add_argument("--folder", help="build folder outside signoff (default build/dev/logic)")
    parser.add_argument("--params", default=str(PARAMETERS), help="model parameter file at tt")
    parser.add_argument("--params-ss", default=str(PARAMETERS_SS), help="model parameter file at ss, for the drift")
    parser.add_argument("--only", help="comma-separated case names, outside signoff")
    args = parser.parse_args()
    started = time.time()

    tools()
    folder = bench_folder(BENCH, args.folder)
    parameters = {"tt": Path(args.params).resolve(), "ss": Path(args.params_ss).resolve()}

    runs = cases()
    if args.only:
        wanted = set(args.only.split(","))
        runs = [run for run in runs if run.name in wanted or run.plusargs["case"] in wanted]
        if not runs:
            fail(f"no case named {args.only}")
    run_cases(runs, folder, parameters)
    report_coverage(runs)

    # Reset test
    x_outputs = None
    try:
        x_outputs = reset_test(ROOT / "rtl", folder / "reset")
        print(f"{BENCH}: reset test done, {x_outputs} output bits unknown after the reset's assertion", flush=True)
    except RuntimeError as error:
        print(f"{BENCH}: the reset test could not run: {error}", flush=True)

    failures = sum(run.failures for run in runs) + (1 if x_outputs is None else 0)
    caught = all(any(run.name == name and run.passed and "calibration error caught" in run.lines for run in runs)
                 for name in ("cal_high", "cal_low"))
    print(f"{BENCH}: {sum(run.passed for run in runs)} of {len(runs)} cases passed in {time.time() - started:.0f} s "
          f"wall", flush=True)
    print(f"failures = {failures}")
    print(f"cal_fail_caught = {1 if caught else 0}")
    if x_outputs is not None:
        print(f"x_outputs = {x_outputs}")
    print(f"cases = {len(runs)}")
    print(f"cpu_seconds = {cpu_seconds():.0f}")


if __name__ == "__main__":
    main()

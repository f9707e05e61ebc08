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
PROCESSES = 4

# Clock sources and reset crossings of the lane bench at tt (its block runs measure the
# crossings), with the logic released at 2 ns as in the lane bench's training
TIMING = {"tx_clock_start_ps": "100", "rx_clock_start_ps": "127", "tx_reset_ps": "566.318",
          "rx_reset_ps": "595.318", "tx_logic_reset_ps": "2000", "rx_logic_reset_ps": "2000"}


@dataclass
class Run:
    name: str
    plusargs: dict
    passed: bool = False
    violations: int = 0
    reason: str = ""
    cpu: float = 0.0
    lines: list = field(default_factory=list)

    @property
    def failures(self):
        return self.violations if self.violations else (0 if self.passed else 1)


def cases():
    """Every run of the bench, the longest first so that four processes finish together."""
    runs = [Run(name, {"case": name}) for name in
            ("drift", "resets_tx_first", "resets_tx_late", "zeros", "cold", "cal_inside", "ends_low",
             "ends_high", "no_ack", "cal_high", "cal_low")]
    for phase in (0, 1):
        for latency in range(16):
            runs.insert(len(runs) - 3, Run(f"latency_ui{latency:02d}_phase{phase}",
                                           {"case": "latency", "latency_ui": latency, "divider_phase": phase}))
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


def main():
    parser = argparse.ArgumentParser(description="The logic of both dies around the lane model, and the reset test.")
    parser.add_argument("--folder", help="build folder outside signoff (default build/dev/logic)")
    parser.add_argument("--params", default=str(PARAMETERS), help="model parameter file")
    parser.add_argument("--only", help="comma-separated case names, outside signoff")
    args = parser.parse_args()
    started = time.time()

    tools()
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = Path(args.folder) if args.folder else ROOT / "build" / "dev" / BENCH
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameters = Path(args.params).resolve()
    if not parameters.is_file():
        fail(f"no model parameter file {parameters}")

    runs = cases()
    if args.only:
        wanted = set(args.only.split(","))
        runs = [run for run in runs if run.name in wanted or run.plusargs["case"] in wanted]
        if not runs:
            fail(f"no case named {args.only}")

    # Compile both testbenches
    image = folder / "logic_tb.vvp"
    try:
        compile_image(train.sources("logic_tb"), image)
    except RuntimeError as error:
        fail(str(error))
    print(f"{BENCH}: compiled the model, both dies' logic and logic_tb; {len(runs)} cases on {PROCESSES} processes, "
          f"parameters {parameters.name}", flush=True)

    # Run the cases
    lock = threading.Lock()
    finished = [0]

    def execute(run):
        arguments = [f"+params={parameters}"] + [f"+{key}={value}" for key, value in TIMING.items()] + \
                    [f"+{key}={value}" for key, value in run.plusargs.items()]
        status, log, run.cpu = simulate(image, arguments, folder / f"{run.name}.log")
        judge(run, status, log)
        with lock:
            finished[0] += 1
            verdict = "passed" if run.passed else f"FAILED ({run.violations} assertion violations): {run.reason}"
            print(f"{BENCH}: [{finished[0]}/{len(runs)}] {run.name} {verdict}, {run.cpu:.1f} CPU-s", flush=True)

    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        list(pool.map(execute, runs))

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
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"{BENCH}: {sum(run.passed for run in runs)} of {len(runs)} cases passed in {time.time() - started:.0f} s "
          f"wall", flush=True)
    print(f"failures = {failures}")
    print(f"cal_fail_caught = {1 if caught else 0}")
    if x_outputs is not None:
        print(f"x_outputs = {x_outputs}")
    print(f"cases = {len(runs)}")
    print(f"cpu_seconds = {cpu.ru_utime + cpu.ru_stime + own.ru_utime + own.ru_stime:.0f}")


if __name__ == "__main__":
    main()

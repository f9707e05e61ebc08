"""Reset test of the logic, on the RTL and with a register left out of reset"""

import shutil
import subprocess
from pathlib import Path

import logic

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "register_without_reset.patch"


def test_register_without_reset_leaves_unknown_outputs(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    done = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(PATCH)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (tmp_path / "rtl" / "tx_ctrl.sv").read_text() != (ROOT / "rtl" / "tx_ctrl.sv").read_text()
    print("reset test on the patched copy of rtl/")
    assert logic.reset_test(tmp_path / "rtl", tmp_path / "build") > 0


def test_rtl_leaves_no_unknown_output(tmp_path):
    print("reset test on rtl/")
    assert logic.reset_test(ROOT / "rtl", tmp_path) == 0

"""The slicer bench's trim search against the RTL's calibration, on shared tables of decisions"""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import slicer
from measure import trim

ROOT = Path(__file__).resolve().parent.parent
RTL = ["link_pkg.sv", "reset_sync.sv", "sideband.sv", "scrambler.sv", "align_detect.sv", "rx_framer.sv",
       "rx_duty.sv", "rx_ctrl.sv"]
STATE_ERROR = 8
CAUSE_CAL = 2


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    folder = tmp_path_factory.mktemp("sar")
    target = folder / "sar_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target), *(str(ROOT / "rtl" / name) for name in RTL),
                           str(ROOT / "tb" / "sar_tb.sv")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return target


def rtl_codes(image, folder, table_a, table_b):
    """Codes (A, B), state and cause at the end of the RTL's calibration."""
    words = [sum(int(bool(value)) << code for code, value in enumerate(table)) for table in (table_a, table_b)]
    path = folder / "table.txt"
    path.write_text(f"{words[0]:016x} {words[1]:016x}\n")
    done = subprocess.run(["vvp", "-n", str(image), f"+table={path}"], capture_output=True, text=True)
    found = re.search(r"^sar_tb: codes (\d+) (\d+) state (\d+) cause (\d+)$", done.stdout, re.M)
    assert found, done.stdout + done.stderr
    return tuple(int(value) for value in found.groups())


def bench_codes(table_a, table_b):
    """Codes from the slicer bench's search, driven as the bench drives it, one receiver for both."""
    search = slicer.pair(trim.successive_approximation_steps(), trim.successive_approximation_steps())
    return trim.drive(search, lambda trials: (table_a[trials[0]], table_b[trials[1]]))


def decisions(trips):
    """Decision under cal at each code: 1 while the trip point lies below the shorted input."""
    return [int(value < 0) for value in trips]


def tables():
    generator = np.random.default_rng(7)
    codes = np.arange(64)
    cases = []
    for offset in (-40.5, -31.7, -12.2, -0.4, 0.6, 9.9, 22.3):
        cases.append(decisions(offset + 1.4 * codes - 1.4 * 32))
    for _ in range(6):
        # A trim table with steps of uneven size and a few codes out of order
        steps = generator.uniform(0.2, 2.6, 64)
        trips = np.cumsum(steps) - np.sum(steps[:32]) + generator.normal(0, 12)
        cases.append(decisions(trips + generator.normal(0, 1.5, 64)))
    return cases


CASES = tables()


@pytest.mark.parametrize("index", range(len(CASES) - 1))
def test_bench_search_finds_the_rtl_code(image, tmp_path, index):
    table_a, table_b = CASES[index], CASES[index + 1]
    code_a, code_b, state, cause = rtl_codes(image, tmp_path, table_a, table_b)
    print(f"RTL {code_a} {code_b}, bench {bench_codes(table_a, table_b)}")
    assert bench_codes(table_a, table_b) == (code_a, code_b)
    assert (code_a, code_b) == (trim.successive_approximation(lambda code: table_a[code]),
                                trim.successive_approximation(lambda code: table_b[code]))
    railed = {code_a, code_b} & {0, 63}
    assert (state == STATE_ERROR and cause == CAUSE_CAL) == bool(railed)


@pytest.mark.parametrize("level", [0, 1])
def test_a_code_at_a_rail_ends_calibration_in_error(image, tmp_path, level):
    table = [level] * 64
    code_a, code_b, state, cause = rtl_codes(image, tmp_path, table, CASES[3])
    assert code_a == (63 if level else 0)
    assert bench_codes(table, CASES[3])[0] == code_a
    assert (state, cause) == (STATE_ERROR, CAUSE_CAL)

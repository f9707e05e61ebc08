"""ngspice run checks shared by the benches"""

import re
from pathlib import Path
from types import SimpleNamespace

import pytest

import corner
import deck

DIVIDER = """* divider
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
print v(b)
echo "divider done"
.endc
.end
"""


RC = """* rc
V1 a 0 PWL(0 0 10p 1)
R1 a b 1k
C1 b 0 10f
"""


def folder(tmp_path):
    return SimpleNamespace(folder=Path(tmp_path), corner="tt")


@pytest.fixture
def one_thread(tmp_path, monkeypatch):
    environment = corner.spice_environment(tmp_path / "spice")
    for name in ("SPICE_USERINIT_DIR", "OMP_NUM_THREADS"):
        monkeypatch.setenv(name, environment[name])


def test_clean_run_keeps_its_log(tmp_path):
    deck.check_run(folder(tmp_path), "clean", "No. of Data Rows : 1\nbench done\n", 0, marker="bench done")
    assert (tmp_path / "clean.log").read_text().endswith("bench done\n")


@pytest.mark.parametrize("log, code, marker", [
    ("Error: unknown subckt: xfoo\n", 0, None),
    ("doAnalyses: TRAN:  Timestep too small\n", 0, None),
    ("No. of Data Rows : 1\n", 1, None),
    ("No. of Data Rows : 1\n", 0, "bench done"),
])
def test_failed_run_stops_the_bench(tmp_path, log, code, marker):
    with pytest.raises(SystemExit):
        deck.check_run(folder(tmp_path), "failed", log, code, marker=marker)
    assert (tmp_path / "failed.log").read_text() == log


def test_ngspice_runs_a_deck_to_its_marker(tmp_path, one_thread):
    log = deck.ngspice(folder(tmp_path), "divider", DIVIDER, marker="divider done")
    assert float(re.search(r"(?m)^v\(b\) = (\S+)$", log)[1]) == pytest.approx(0.5)
    assert (tmp_path / "divider.sp").read_text() == DIVIDER
    with pytest.raises(SystemExit):
        deck.ngspice(folder(tmp_path), "divider", DIVIDER, marker="never echoed")


def test_simulate_ends_early_on_its_halt_condition(tmp_path, one_thread):
    data = deck.simulate(folder(tmp_path), "rc", RC, 200e-12, ["v(b)"], from_dc=True, quiet=True, halt="v(b) > 0.5")
    assert 10e-12 < data["time"][-1] < 50e-12
    assert data["v(b)"][-1] > 0.5
    assert deck.stopped_on_condition((tmp_path / "rc.log").read_text())


def test_simulate_runs_to_its_stop(tmp_path, one_thread):
    data = deck.simulate(folder(tmp_path), "rc", RC, 100e-12, ["v(b)"], from_dc=True, quiet=True)
    assert data["time"][-1] == pytest.approx(100e-12)
    assert data["v(b)"][-1] == pytest.approx(1.0, abs=1e-3)

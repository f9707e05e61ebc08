"""Kit and flow paths from the environment"""

import importlib.util
from pathlib import Path

import pytest

import corner
import kitcells

SPEC = importlib.util.spec_from_file_location("flow_run", Path(__file__).resolve().parent.parent / "flow" / "run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def made_up_kit(tmp_path):
    root = tmp_path / "kit"
    (root / corner.KIT_MODEL).parent.mkdir(parents=True)
    (root / corner.KIT_MODEL).write_text("")
    return root


# ---- PDK_ROOT

@pytest.mark.parametrize("call", [lambda tmp_path: corner.header("tt"),
                                  lambda tmp_path: corner.spice_environment(tmp_path / "spice"),
                                  lambda tmp_path: kitcells.extract(["BUFx2_ASAP7_75t_R"], tmp_path / "cells.sp")])
def test_unset_kit_stops_with_the_variable_named(tmp_path, monkeypatch, call):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit) as stopped:
        call(tmp_path)
    assert str(stopped.value) == "PDK_ROOT is not set (the folder that holds the ASAP7 kit)"


@pytest.mark.parametrize("call", [lambda tmp_path: corner.header("ss"),
                                  lambda tmp_path: corner.spice_environment(tmp_path / "spice"),
                                  lambda tmp_path: kitcells.extract(["BUFx2_ASAP7_75t_R"], tmp_path / "cells.sp")])
def test_folder_without_the_kit_stops_with_the_variable_named(tmp_path, monkeypatch, call):
    (tmp_path / "nokit" / "asap7" / "models").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SystemExit) as stopped:
        call(tmp_path)
    message = str(stopped.value)
    assert message.startswith(f"PDK_ROOT={tmp_path / 'nokit'} does not hold the ASAP7 kit")
    assert "bsimcmg.osdi" in message and "\n" not in message
    assert not (tmp_path / "spice").exists() and not (tmp_path / "cells.sp").exists()


def test_header_and_start_up_file_name_the_kit_from_the_environment(tmp_path, monkeypatch):
    root = made_up_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(root))
    assert corner.header("ss").splitlines()[0] == f".include {root}/asap7/models/ngspice/7nm_SS.pm"
    corner.spice_environment(tmp_path / "spice")
    assert f"osdi {root}/asap7/models/osdi/bsimcmg.osdi\n" in (tmp_path / "spice" / ".spiceinit").read_text()


def test_kit_without_the_cell_library_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(made_up_kit(tmp_path)))
    with pytest.raises(FileNotFoundError):
        kitcells.extract(["BUFx2_ASAP7_75t_R"], tmp_path / "cells.sp")


# ---- FLOW_HOME

def test_unset_flow_stops_with_the_variable_named(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError, match=r"^FLOW_HOME is not set"):
        flow.tools()


def test_flow_without_the_asap7_platform_fails(tmp_path, monkeypatch):
    (tmp_path / "noflow").mkdir()
    (tmp_path / "noflow" / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    with pytest.raises(flow.FlowError, match=r"^FLOW_HOME=.*noflow has no asap7 platform$"):
        flow.tools()


def test_flow_without_its_makefile_fails(tmp_path, monkeypatch):
    (tmp_path / "noflow" / "platforms" / "asap7").mkdir(parents=True)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    with pytest.raises(flow.FlowError, match=r"^FLOW_HOME=.*noflow does not hold the OpenROAD flow's Makefile$"):
        flow.tools()

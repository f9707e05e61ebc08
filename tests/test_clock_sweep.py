"""Code schedules of the forwarded clock deck and the duty table they give"""

import sys
from pathlib import Path

import pytest

import blocks
import deck
from deck import CLOCK_PERIOD, DUTY_CODE

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402

RELEASE = 1.0e-9
SWEEPS = {"full": blocks.FULL_SWEEP, "training": blocks.TRAINING_SWEEP}


# ---- Schedules

def test_training_schedule_steps_to_codes_15_and_63_after_the_reset_hold():
    holds, stop = blocks.code_schedule(RELEASE, blocks.TRAINING_SWEEP)
    step = RELEASE + blocks.FIRST_STEP * CLOCK_PERIOD
    later = step + 7.5 * CLOCK_PERIOD
    assert holds == [(0.0, 0, DUTY_CODE, 0.0), (step, 15, 16, step + 2.4 * CLOCK_PERIOD),
                     (later, 63, 16, later + 2.4 * CLOCK_PERIOD)]
    assert stop == pytest.approx(later + 9.5 * CLOCK_PERIOD)


def test_full_schedule_ends_after_every_hold():
    holds, stop = blocks.code_schedule(RELEASE)
    periods = sum(hold[2] for hold in blocks.FULL_SWEEP.holds)
    assert [hold[1:3] for hold in holds] == [(0, DUTY_CODE)] + [hold[:2] for hold in blocks.FULL_SWEEP.holds]
    assert stop == pytest.approx(RELEASE + (blocks.FIRST_STEP + periods) * CLOCK_PERIOD)
    assert all(later[0] > earlier[3] for earlier, later in zip(holds[1:], holds[2:]))


@pytest.mark.parametrize("name", SWEEPS)
def test_sweep_reads_its_listed_codes(name):
    sweep = SWEEPS[name]
    delays = {0} | {delay for delay, duty, _, _ in sweep.holds if duty == DUTY_CODE}
    duties = {duty for delay, duty, _, _ in sweep.holds if delay == sweep.duty_delay_code}
    assert sorted(delays) == list(sweep.delay_codes)
    assert sorted(duties) == list(sweep.duty_codes)


def test_a_code_that_clears_a_bit_raises():
    sweep = blocks.Sweep(holds=((15, 16, 8, 2.4), (32, 16, 6, 2.4)), delay_codes=(0, 15, 32), duty_codes=(16,),
                         duty_delay_code=15)
    with pytest.raises(ValueError, match="clears a bit"):
        blocks.code_schedule(RELEASE, sweep)


# ---- Duty table

def test_duty_table_keeps_the_rows_in_code_order():
    receiver = {"duty_codes": [0, 16, 31], "ckb_offset_ps": [-5.0, 0.4, 5.2]}
    assert fit.duty_table(receiver) == [(0, -5.0), (16, 0.4), (31, 5.2)]


def test_duty_table_of_the_training_sweep_has_one_row():
    assert fit.duty_table({"duty_codes": [16], "ckb_offset_ps": [0.37]}) == [(16, 0.37)]


@pytest.mark.parametrize("receiver", [{"duty_codes": [], "ckb_offset_ps": []},
                                      {"duty_codes": [16, 0], "ckb_offset_ps": [0.4, -5.0]},
                                      {"duty_codes": [0, 16], "ckb_offset_ps": [-5.0]},
                                      {"duty_codes": [16, 16], "ckb_offset_ps": [0.4, 0.4]}])
def test_unusable_duty_table_raises(receiver):
    with pytest.raises(ValueError):
        fit.duty_table(receiver)


# ---- Corners

def test_block_runs_stop_at_a_corner_without_a_release_time(tmp_path, capsys):
    setting = deck.Setting("tt", 0.7, str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"), tmp_path, 2.0)
    with pytest.raises(SystemExit):
        blocks.run(setting, {}, jobs=1)
    assert "no receiver reset release time for corner tt at wirescale 2" in capsys.readouterr().err
    assert not (tmp_path / "kitcells.sp").exists()

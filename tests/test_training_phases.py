"""Word clocks of each training phase from a training trace"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import train  # noqa: E402

# Lines of each state in order: RESET, WAKE, CAL, SEARCH, ALIGN, CHECK, then DONE
LENGTHS = [(0, 4), (1, 40), (2, 50), (3, 300), (4, 16), (5, 86), (6, 20)]
DUTY_LINE = 4 + 40 + 50 + 201


def write_trace(path, lengths=LENGTHS, skip=None, columns=7):
    lines = ["# word_clock state delay trim_a trim_b cal word_errors"]
    number = 0
    for state, length in lengths:
        for _ in range(length):
            number += 1
            if number == skip:
                continue
            lines.append(" ".join([str(number), str(state)] + ["0"] * (columns - 2)))
    path.write_text("\n".join(lines) + "\n")
    return path


def log(duty_line=DUTY_LINE, clocks=496, done=1):
    text = f"train_word_clocks = {clocks}\ntrain_done = {done}\n"
    return text + (f"train_tb: duty step from trace line {duty_line}\n" if duty_line else "")


def test_phases_known_trace(tmp_path):
    phases = train.phase_word_clocks(write_trace(tmp_path / "train.trace"), log())
    assert phases == {"wake": 44, "calibration": 50, "search": 200, "duty": 100, "align": 16, "check": 86}
    assert sum(phases.values()) == 496


def test_duty_boundary_moves_clocks_between_search_and_duty(tmp_path):
    phases = train.phase_word_clocks(write_trace(tmp_path / "train.trace"), log(DUTY_LINE - 50))
    assert (phases["search"], phases["duty"]) == (150, 150)


def test_missing_duty_line_fails(tmp_path):
    with pytest.raises(RuntimeError, match="duty step"):
        train.phase_word_clocks(write_trace(tmp_path / "train.trace"), log(None))


def test_garbled_trace_fails(tmp_path):
    with pytest.raises(RuntimeError, match="unreadable"):
        train.phase_word_clocks(write_trace(tmp_path / "train.trace", columns=6), log())
    path = tmp_path / "bad.trace"
    path.write_text("1 0 0 0 0 0 x\n")
    with pytest.raises(RuntimeError, match="unreadable"):
        train.phase_word_clocks(path, log())


def test_skipped_line_fails(tmp_path):
    with pytest.raises(RuntimeError, match="one a line"):
        train.phase_word_clocks(write_trace(tmp_path / "train.trace", skip=30), log())


def test_training_not_done_fails(tmp_path):
    with pytest.raises(RuntimeError, match="DONE"):
        train.phase_word_clocks(write_trace(tmp_path / "train.trace"), log(done=0))


def test_short_trace_fails(tmp_path):
    with pytest.raises(RuntimeError, match="496 word clocks"):
        train.phase_word_clocks(write_trace(tmp_path / "train.trace", lengths=LENGTHS[:4]), log())


def test_error_before_done_fails(tmp_path):
    lengths = LENGTHS[:3] + [(8, 5)] + LENGTHS[3:]
    with pytest.raises(RuntimeError, match="state 8"):
        train.phase_word_clocks(write_trace(tmp_path / "train.trace", lengths=lengths), log(clocks=501))


def test_missing_trace_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        train.phase_word_clocks(tmp_path / "none.trace", log())

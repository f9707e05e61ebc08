"""Route measurement: S-parameters, FFT pulse and data checks"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import channel_post  # noqa: E402
from measure import channel  # noqa: E402

TAU = 10e-12
DELAY = 27e-12
STEP = 0.5e-12
RISE = 10e-12
START = 20e-12
FLAT = 52.5e-12


def ramp_response(time):
    """RC low-pass response to a unit ramp starting at t = 0."""
    time = np.maximum(time, 0.0)
    return time - TAU * (1 - np.exp(-time / TAU))


def trapezoid(time, response=lambda t: np.maximum(t, 0.0)):
    """Unit 1-UI pulse with linear edges, or an LTI response to it given that of a ramp."""
    fall = START + RISE + FLAT
    return (response(time - START) - response(time - START - RISE)
            - response(time - fall) + response(time - fall - RISE)) / RISE


def write_table(path, header, rows):
    text = " ".join(header) + "\n" + "".join(" ".join(row) + "\n" for row in rows)
    path.write_text(text)
    return path


def test_sdd_matched_divider():
    # 50 ohm series between 50 ohm ends: each side passes a third of its source
    source_p, source_n = np.array([0.5]), np.array([-0.5])
    out = channel.sdd(source_p, source_n, source_p / 3, source_n / 3)
    assert out[0] == pytest.approx(2 / 3)
    assert channel.loss_db(np.array([1e9, 2e9]), np.array([2 / 3, 2 / 3], dtype=complex), 1.5e9) == \
        pytest.approx(3.5218, abs=1e-4)


def test_sdd_sign_follows_polarity():
    source_p, source_n = np.array([0.5]), np.array([-0.5])
    assert channel.sdd(source_p, source_n, source_n / 3, source_p / 3)[0] == pytest.approx(-2 / 3)


def test_pulse_through_delayed_rc_low_pass():
    time = np.arange(0, 2e-9 + STEP / 2, STEP)
    drive = trapezoid(time)
    expected = trapezoid(time - DELAY, ramp_response)
    freq = np.arange(1, 4001) * 50e6
    transfer = np.exp(-2j * np.pi * freq * DELAY) / (1 + 2j * np.pi * freq * TAU)
    predicted = channel.predicted_response(freq, transfer, drive, STEP)
    assert channel.pulse_error_pct(expected, predicted) < 0.5
    assert predicted.max() == pytest.approx(expected.max(), rel=0.005)
    assert time[np.argmax(predicted)] == pytest.approx(time[np.argmax(expected)], abs=1e-12)


def test_group_delay_of_pure_delay():
    freq = np.arange(1, 801) * 50e6
    assert channel.group_delay(freq, np.exp(-2j * np.pi * freq * DELAY), 1e9, 8e9) == pytest.approx(DELAY)


def test_worst_db_over_band():
    freq = np.arange(1, 801) * 50e6
    response = np.full(freq.size, 1e-3, dtype=complex)
    response[freq == 5e9] = -0.01j
    response[freq == 20e9] = 0.5
    assert channel.worst_db(freq, response, 1e9, 12e9) == pytest.approx(-40.0, abs=1e-9)
    assert channel.worst_db(freq, response, 6e9, 12e9) == pytest.approx(-60.0, abs=1e-9)


def test_worst_db_outside_sweep_fails():
    with pytest.raises(channel.DataError):
        channel.worst_db(np.arange(1, 801) * 50e6, np.ones(800), 41e9, 50e9)


def write_complex(path, names, freq, columns):
    """A wrdata file of complex vectors, each as two columns under its name."""
    header = ["frequency"] + [name for name in names for _ in range(2)]
    rows = [[f"{f:.6e}"] + [f"{part:.9e}" for value in values for part in (value.real, value.imag)]
            for f, values in zip(freq, zip(*columns))]
    return write_table(path, header, rows)


def test_clock_pair_figures(tmp_path):
    # 50 ohm series between 50 ohm ends passes a third: 3.52 dB. Pair B reaches the far end
    # at 1% and the near end at 10% of the differential drive, with the wires swapped.
    freq = np.arange(1, 801) * 50e6
    ones = np.ones(freq.size, dtype=complex)
    write_complex(tmp_path / "channel_clock_ac.txt", channel_post.CLOCK_SIGNALS, freq,
                  [0.5 * ones, -0.5 * ones, ones / 6, -ones / 6])
    write_complex(tmp_path / "channel_clock_xtalk_b_ac.txt",
                  ["v(sbp)", "v(sbn)", "v(c_p_tx)", "v(c_n_tx)", "v(c_p_rx)", "v(c_n_rx)"], freq,
                  [0.5 * ones, -0.5 * ones, -0.025 * ones, 0.025 * ones, -0.0025 * ones, 0.0025 * ones])
    loss, far, near = channel_post.clock_pair(tmp_path)
    assert loss == pytest.approx(3.5218, abs=1e-4)
    assert far == pytest.approx(-40.0, abs=1e-6)
    assert near == pytest.approx(-20.0, abs=1e-6)


def test_clock_pair_without_crosstalk_file_fails(tmp_path):
    freq = np.arange(1, 801) * 50e6
    ones = np.ones(freq.size, dtype=complex)
    write_complex(tmp_path / "channel_clock_ac.txt", channel_post.CLOCK_SIGNALS, freq,
                  [0.5 * ones, -0.5 * ones, ones / 6, -ones / 6])
    with pytest.raises(channel.DataError):
        channel_post.clock_pair(tmp_path)


def test_read_complex_and_real_columns(tmp_path):
    path = write_table(tmp_path / "ac.txt", ["frequency", "v(a)", "v(a)", "v(b)"],
                       [["1e9", "0.5", "-0.25", "2"], ["2e9", "0.4", "-0.3", "3"]])
    data = channel.read_columns(path, ["v(a)", "v(b)"])
    assert data["v(a)"][0] == 0.5 - 0.25j
    assert data["v(b)"].tolist() == [2.0, 3.0]
    assert channel.check_grid(data["frequency"], 1e9, 2e9) == pytest.approx(1e9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(channel.DataError):
        channel.read_columns(tmp_path / "absent.txt", ["v(a)"])


@pytest.mark.parametrize("rows", [
    [["1e9", "0.5"], ["2e9", "0.4"], ["3e9"]],
    [["1e9", "0.5"], ["2e9", "0.4x"], ["3e9", "0.3"]],
    [["1e9", "0.5"], ["2e9", "nan"], ["3e9", "0.3"]],
])
def test_truncated_or_garbled_rows_fail(tmp_path, rows):
    path = write_table(tmp_path / "bad.txt", ["frequency", "v(a)"], rows)
    with pytest.raises(channel.DataError):
        channel.read_columns(path, ["v(a)"])


def test_wrong_header_fails(tmp_path):
    path = write_table(tmp_path / "other.txt", ["frequency", "v(b)"], [["1e9", "1"], ["2e9", "1"]])
    with pytest.raises(channel.DataError):
        channel.read_columns(path, ["v(a)"])


def test_short_sweep_fails():
    with pytest.raises(channel.DataError):
        channel.check_grid(np.arange(1, 401) * 50e6, 50e6, 40e9)
    with pytest.raises(channel.DataError):
        channel.check_grid(np.delete(np.arange(1, 801) * 50e6, 300), 50e6, 40e9)


def test_post_script_fails_without_data(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "channel_post.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout

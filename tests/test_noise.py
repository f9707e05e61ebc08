"""Noise and jitter measurement tests"""

import numpy as np
import pytest

from measure import noise

CELL = """* two stages
.subckt pair a y vdd vss
N1 m a vdd vdd pmos_lvt nfin=2
N2 m a vss vss nmos_lvt nfin=2
R1 m y {1k*rscale}
C1 y vss 1f
.ends pair
.subckt level a y vdd vss
X1 a b vdd vss pair
X2 b y vdd vss pair
+ mm=1
.ends level
"""


def test_integrator_noise_known_answer():
    # sqrt(2e-18 / (2 * 20 ps)) = 0.2236 mV; a lost factor of 2 in the bandwidth gives 0.316 or 0.158
    assert noise.integrator_noise(2e-18, 20e-12) == pytest.approx(2.2361e-4, rel=1e-4)
    assert noise.integrator_noise(0.0, 20e-12) == 0.0


@pytest.mark.parametrize("density, window", [(-1e-18, 20e-12), (np.nan, 20e-12), (1e-18, 0.0), (1e-18, -1e-12)])
def test_integrator_noise_refuses_bad_input(density, window):
    with pytest.raises(ValueError):
        noise.integrator_noise(density, window)


def test_node_jitter_known_answer():
    # sqrt(1e-23 * 10 ps / 2) / 50 uA = 0.1414 ps, whichever way the current flows
    assert noise.node_jitter(1e-23, 10e-12, 50e-6) == pytest.approx(1.41421e-13, rel=1e-5)
    assert noise.node_jitter(1e-23, 10e-12, -50e-6) == pytest.approx(1.41421e-13, rel=1e-5)
    assert noise.node_jitter(4e-23, 10e-12, 50e-6) == pytest.approx(2 * 1.41421e-13, rel=1e-5)


@pytest.mark.parametrize("current", [0.0, np.inf])
def test_node_jitter_needs_a_charging_current(current):
    with pytest.raises(ValueError):
        noise.node_jitter(1e-23, 10e-12, current)


def test_windowed_noise_of_a_white_spectrum():
    frequency = np.linspace(0, 2e13, 400001)
    amplitude = np.full(frequency.size, 5e-9)
    # unweighted: 5 nV/rtHz over 20 THz; a 20 ps window passes 1 / (2 T) = 25 GHz, 0.79 mV
    assert noise.windowed_noise(frequency, amplitude) == pytest.approx(5e-9 * np.sqrt(2e13), rel=1e-9)
    assert noise.windowed_noise(frequency, amplitude, 20e-12) == pytest.approx(5e-9 * np.sqrt(25e9), rel=0.01)


@pytest.mark.parametrize("frequency, amplitude", [([1e9], [1e-9]), ([2e9, 1e9], [1e-9, 1e-9]),
                                                  ([1e9, 2e9], [1e-9, np.nan]), ([1e9, 2e9], [1e-9])])
def test_windowed_noise_refuses_garbled_spectra(frequency, amplitude):
    with pytest.raises(ValueError):
        noise.windowed_noise(frequency, amplitude, 20e-12)


def test_root_sum_square():
    assert noise.root_sum_square([3.0, 4.0]) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        noise.root_sum_square([])


def test_shared_gain_known_answers():
    delay = 290e-12
    # 2 at 1 / (2 D), none at zero, 0.18 at 100 MHz and 0.88 at 500 MHz for D = 290 ps
    assert noise.shared_gain(1 / (2 * delay), delay) == pytest.approx(2.0, abs=1e-12)
    assert noise.shared_gain(0.0, delay) == 0.0
    assert noise.shared_gain(100e6, delay) == pytest.approx(0.1820, abs=1e-4)
    assert noise.shared_gain(500e6, delay) == pytest.approx(0.8799, abs=1e-4)
    assert noise.shared_gain(1 / delay, delay) == pytest.approx(0.0, abs=1e-12)


def test_snapshot_and_last_before():
    time = np.array([0.0, 1.0, 2.0])
    values = noise.snapshot(time, {"a": np.array([0.0, 2.0, 4.0]), "b": np.array([1.0, 1.0, 0.0])}, 1.5)
    assert values == {"a": pytest.approx(3.0), "b": pytest.approx(0.5)}
    with pytest.raises(ValueError):
        noise.snapshot(time, {"a": time}, 2.5)
    assert noise.last_before([1.0, 2.0, 3.0], 2.5) == 2.0
    assert noise.last_before([3.0], 2.5) is None


def test_nets_and_instances():
    assert noise.internal_nets(CELL, "pair") == ["m"]
    assert noise.internal_nets(CELL, "level") == ["b"]
    assert noise.instances(CELL, "level") == [("x1", "pair"), ("x2", "pair")]
    with pytest.raises(ValueError):
        noise.subckt(CELL, "nokit")


def test_freeze_adds_the_holds_to_one_subcircuit():
    frozen = noise.freeze(CELL, "pair", {"m": 1.0})
    _, body = noise.subckt(frozen, "pair")
    assert "Lhold_m m hold_m 1" in body
    assert "Rsense_m m hold_m 1 noisy=0" in body
    assert "Vhold_m hold_m vss 0" in body
    assert noise.subckt(frozen, "level") == noise.subckt(CELL, "level")
    with pytest.raises(ValueError):
        noise.freeze(CELL, "nokit", {"m": 1.0})


def test_read_table(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" frequency onoise_spectrum\n 1e9 2e-9\n 2e9 3e-9\n")
    table = noise.read_table(path)
    assert list(table) == ["frequency", "onoise_spectrum"]
    assert table["onoise_spectrum"][1] == 3e-9


@pytest.mark.parametrize("text", ["", " frequency onoise_spectrum\n", " frequency onoise\n 1e9\n",
                                  " frequency onoise\n 1e9 nan\n", " frequency onoise\n 1e9 x\n"])
def test_read_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        noise.read_table(path)


# ---- Sampling jitter

def test_sampling_jitter_counts_each_tx_term_twice():
    assert noise.sampling_jitter(rx_clock=3.0, tx_lane=2.0, tx_shared=1.0) == pytest.approx(np.sqrt(19.0), rel=1e-12)


@pytest.mark.parametrize("terms, expected", [((1.0, 0.0, 0.0), 1.0), ((0.0, 1.0, 0.0), np.sqrt(2.0)),
                                             ((0.0, 0.0, 1.0), np.sqrt(2.0))])
def test_sampling_jitter_weighs_only_the_tx_terms_double(terms, expected):
    assert noise.sampling_jitter(*terms) == pytest.approx(expected, rel=1e-12)


def test_sampling_jitter_of_the_datasheet_noise_table():
    print("noise: tt 1.79 / 0.17 / 0.12 ps and ss 2.23 / 0.30 / 0.15 ps give 1.81 and 2.28 ps rms")
    assert round(noise.sampling_jitter(1.79, 0.17, 0.12), 2) == 1.81
    assert round(noise.sampling_jitter(2.23, 0.30, 0.15), 2) == 2.28


@pytest.mark.parametrize("terms", [(-1.0, 0.1, 0.1), (1.0, float("nan"), 0.1), (1.0, 0.1, None), ("1.0", 0.1, 0.1),
                                   (1.0, True, 0.1)])
def test_sampling_jitter_of_a_garbled_term_fails(terms):
    with pytest.raises(ValueError):
        noise.sampling_jitter(*terms)

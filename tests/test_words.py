"""Word framing tests"""

import numpy as np
import pytest

from measure import words
from measure.bits import compare
from measure.prbs import prbs

TIMING = {"clock_period_ps": 125.0, "ckb_offset_ps": 0.5, "slicer_decision_ps": 25.0, "rx_div2_ps": 20.0,
          "demux_capture_ps": 10.0}


def test_streams_put_each_slot_on_its_stream():
    sequence = prbs(7, 64)
    quarter = words.streams(sequence, [(0, 0), (1, 0), (2, 0), (3, 0)], 16)
    rebuilt = np.stack(quarter, axis=1).reshape(-1)
    assert np.array_equal(rebuilt, sequence)


def test_streams_follow_a_permuted_order():
    sequence = prbs(7, 64)
    quarter = words.streams(sequence, [(2, 0), (0, 0), (3, 0), (1, 0)], 16)
    assert np.array_equal(quarter[2], sequence[0::4]) and np.array_equal(quarter[1], sequence[3::4])


def test_streams_reject_a_repeated_stream():
    with pytest.raises(ValueError):
        words.streams(prbs(7, 16), [(0, 0), (0, 0), (2, 0), (3, 0)], 4)


def test_receiver_order_of_the_transistor_timing():
    assert words.receiver_order(TIMING) == [(2, 0), (0, 0), (3, 0), (1, 0)]


def test_a_slow_decision_moves_the_order():
    slow = dict(TIMING, slicer_decision_ps=40.0)
    assert words.receiver_order(slow) == [(0, 0), (2, 0), (1, 0), (3, 0)]


def test_receiver_order_fails_without_four_consecutive_bits():
    with pytest.raises(ValueError):
        words.receiver_order(dict(TIMING, ckb_offset_ps=50.0))


def test_received_bits_interleave_in_order():
    rises = np.array([1e-9, 1.25e-9])
    data = {"time": np.array([0.0, 2e-9])}
    levels = {0: 0.7, 1: 0.0, 2: 0.7, 3: 0.0}
    for index, level in levels.items():
        data[f"v(q{index})"] = np.array([level, level])
    bits, moments = words.received_bits(data, rises, [(2, 0), (0, 0), (3, 0), (1, 0)], 0.7)
    assert list(bits) == [1, 1, 0, 0, 1, 1, 0, 0] and moments[4] == 1.25e-9


def test_sent_word_offset_follows_the_word_phase():
    rises = 0.2e-9 + np.arange(40) * 250e-12
    # cycle w launched at 0.075 + w * 0.25 ns is taken at edge w, so the first nibble of a
    # word loaded at edge 1 (phase 1) is taken at edge 2, cycle 2, bit 8
    assert words.sent_word_offset(0.075e-9, rises, 250e-12, 1) == 8
    assert words.sent_word_offset(0.075e-9, rises, 250e-12, 3) == 0
    assert words.sent_word_offset(0.325e-9, rises, 250e-12, 1) == 4


def test_sent_word_offset_needs_edges():
    with pytest.raises(ValueError):
        words.sent_word_offset(0.0, [1e-9], 250e-12, 0)


@pytest.mark.parametrize("phase, slip, offset", [(0, 0, 4), (3, 0, 0), (1, 15, 7), (2, 5, 1)])
def test_received_word_offset(phase, slip, offset):
    assert words.received_word_offset(phase, slip) == offset


@pytest.mark.parametrize("phase, slip", [(4, 0), (0, 16), (-1, 0)])
def test_received_word_offset_range(phase, slip):
    with pytest.raises(ValueError):
        words.received_word_offset(phase, slip)


def test_aligned_lags_keep_the_residue():
    lags = words.aligned_lags(100, 8, 4, 33)
    assert lags[0] == 5 and all((lag - 5) % 16 == 0 for lag in lags) and lags[-1] <= 100


def test_phase_miss_signed_and_wrapped():
    period = 62.5e-12
    instants = 10e-12 + np.arange(20) * period
    assert words.phase_miss(instants, 4e-12, period) == pytest.approx(6e-12, abs=1e-16)
    assert words.phase_miss(instants, 16e-12, period) == pytest.approx(-6e-12, abs=1e-16)
    assert words.phase_miss(1e-12 + np.arange(20) * period, 61e-12, period) == pytest.approx(2.5e-12, abs=1e-16)


def test_phase_miss_needs_instants():
    with pytest.raises(ValueError):
        words.phase_miss([], 0.0, 62.5e-12)


def test_read_edges(tmp_path):
    path = tmp_path / "replay.edges"
    path.write_text("tx 100.0\ntx 350.0\nrx 130.0 0101\nrx 380.0 1000\n")
    edges = words.read_edges(path)
    assert list(edges["q"][0]) == [1, 0, 1, 0] and edges["rx"][1] == pytest.approx(380e-12)


def test_unknown_outputs_fail_a_comparison(tmp_path):
    path = tmp_path / "replay.edges"
    path.write_text("tx 100.0\ntx 350.0\nrx 130.0 xxxx\nrx 380.0 1000\n")
    bits, _ = words.received_bits_from_edges(words.read_edges(path), [(2, 0), (0, 0), (3, 0), (1, 0)])
    assert list(bits[4:]) == [0, 0, 1, 0]
    with pytest.raises(ValueError):
        compare(prbs(7, 40), bits)


@pytest.mark.parametrize("text", ["tx 100\nrx 1 0101\nrx 2 01y1\n", "tx 1\ntx 2\nrx 1 0101\n", "tx\n"])
def test_read_edges_fails_on_a_garbled_file(tmp_path, text):
    path = tmp_path / "replay.edges"
    path.write_text(text)
    with pytest.raises(ValueError):
        words.read_edges(path)

"""PRBS31 run measurement tests"""

import math

import numpy as np
import pytest

import prbs31
from measure.prbs import prbs

FIGURES = {name: 0 for name in prbs31.FIGURES}


def log_text(figures=None, instants=None, scans=None):
    figures = dict(FIGURES, **(figures or {}))
    instants = instants or {"a": (120.0, -110.0), "b": (115.0, -118.0)}
    scans = scans or {side: [(-5.0, 10.0, -9.0), (0.0, 20.0, -18.0), (5.0, 9.0, -8.0)] for side in "ab"}
    lines = ["model: input stage step response settles within 766 ps", "prbs31_tb: done after 1190 word clocks"]
    lines += [f"{name} = {value}" for name, value in figures.items()]
    for side in "ab":
        lines.append(f"instant {side} {instants[side][0]} {instants[side][1]}")
        lines += [f"scan {side} {offset} {one} {zero}" for offset, one, zero in scans[side]]
    return "\n".join(lines) + "\n"


def packed(bits):
    return (np.asarray(bits).reshape(-1, 16).astype(np.int64) << np.arange(16)).sum(axis=1)


# Bound from the bits compared

def test_bound_with_no_error_is_three_over_the_bits():
    assert prbs31.rate_bound(0, 1_000_000) == pytest.approx(2.9957e-6, rel=1e-4)


def test_bound_with_one_error_follows_the_poisson_table():
    assert prbs31.rate_bound(1, 1_000_000) == pytest.approx(4.7439e-6, rel=1e-4)


def test_bound_holds_for_many_errors():
    assert prbs31.rate_bound(5000, 1_000_000) == pytest.approx((5000 + 1.645 * math.sqrt(5000)) / 1e6, rel=2e-3)


@pytest.mark.parametrize("errors, bits", [(-1, 100), (0, 0), (1.5, 100), (101, 100)])
def test_bound_refuses_impossible_counts(errors, bits):
    with pytest.raises(ValueError):
        prbs31.rate_bound(errors, bits)


# Gaussian tail and its inverse

def test_tail_known_values():
    assert prbs31.log10_tail(0.0) == pytest.approx(math.log10(0.5), abs=1e-12)
    assert prbs31.log10_tail(10.0) == pytest.approx(math.log10(7.6198530e-24), abs=1e-6)
    assert prbs31.log10_tail(-1.0) == pytest.approx(math.log10(0.8413447), abs=1e-6)


def test_tail_is_continuous_where_the_series_takes_over():
    below = prbs31.log10_tail(30.0 - 1e-9)
    above = prbs31.log10_tail(30.0)
    assert above == pytest.approx(below, abs=1e-5)
    assert prbs31.log10_tail(40.0) == pytest.approx(-349.43, abs=0.01)


def test_inverse_tail_at_1e_12():
    assert prbs31.inverse_tail(1e-12) == pytest.approx(7.0345, abs=1e-3)


# Estimate from the margins

def test_estimate_from_the_voltage_margin():
    result = prbs31.estimate(7.0345, 100.0, 1.0, 0.5)
    assert result["q_voltage"] == pytest.approx(7.0345) and result["log10_rate"] == pytest.approx(-12.0, abs=1e-3)


def test_estimate_from_the_timing_margin():
    result = prbs31.estimate(100.0, 3.51725, 1.0, 0.5)
    assert result["q_timing"] == pytest.approx(7.0345) and result["log10_rate"] == pytest.approx(-12.0, abs=1e-3)


def test_estimate_adds_both_tails():
    result = prbs31.estimate(7.0345, 3.51725, 1.0, 0.5)
    assert result["log10_rate"] == pytest.approx(-12.0 + math.log10(2.0), abs=1e-3)


@pytest.mark.parametrize("voltage, timing, noise, jitter", [(-5.0, 20.0, 1.0, 0.5), (5.0, -20.0, 1.0, 0.5),
                                                           (5.0, 20.0, 0.0, 0.5), (5.0, 20.0, 1.0, 0.0)])
def test_estimate_refuses_a_closed_eye_or_no_noise(voltage, timing, noise, jitter):
    with pytest.raises(ValueError):
        prbs31.estimate(voltage, timing, noise, jitter)


# Eye of a slicer from its scan

def test_open_span_places_unequal_ends():
    offsets = np.arange(-10.0, 10.1, 2.0)
    profile = np.minimum(offsets + 7.0, 3.0 - offsets)
    early, late = prbs31.open_span(offsets, profile)
    assert early == pytest.approx(-7.0) and late == pytest.approx(3.0)
    early, late = prbs31.open_span(offsets, profile[::-1])
    assert early == pytest.approx(-3.0) and late == pytest.approx(7.0)


def test_open_span_fails_when_the_eye_stays_open_or_is_closed():
    offsets = np.arange(-4.0, 4.1, 2.0)
    with pytest.raises(ValueError):
        prbs31.open_span(offsets, np.array([1.0, 2.0, 3.0, 2.0, -1.0]))
    with pytest.raises(ValueError):
        prbs31.open_span(offsets, np.array([-1.0, 2.0, -3.0, 2.0, -1.0]))
    with pytest.raises(ValueError):
        prbs31.open_span(np.arange(1.0, 6.0), np.array([-1.0, 2.0, 3.0, 2.0, -1.0]))


def test_slicer_eye_takes_the_nearer_level_against_the_threshold():
    offsets = np.arange(-20.0, 20.1, 2.5)
    ones = 100.0 - 10.0 * np.abs(offsets + 2.0)
    zeros = -(80.0 - 8.0 * np.abs(offsets - 1.0))
    eye = prbs31.slicer_eye((80.0, -72.0), np.column_stack([offsets, ones, zeros]), 62.5)
    assert eye["height_mv"] == pytest.approx(152.0)
    assert eye["voltage_margin_mv"] == pytest.approx(72.0)
    assert eye["early_ps"] == pytest.approx(9.0) and eye["late_ps"] == pytest.approx(8.0)
    assert eye["timing_margin_ps"] == pytest.approx(8.0)
    # ones less zeros, 180 - 10|x + 2| - 8|x - 1|, closes at -32/3 and +28/3 ps
    assert eye["width_ui"] == pytest.approx(20.0 / 62.5)


def test_worst_picks_the_largest_rate_in_either_order():
    low, high = {"side": "a", "log10_rate": -600.0}, {"side": "b", "log10_rate": -550.0}
    assert prbs31.worst([low, high], "log10_rate")["side"] == "b"
    assert prbs31.worst([high, low], "log10_rate")["side"] == "b"
    with pytest.raises(ValueError):
        prbs31.worst([], "log10_rate")


# Payload comparison

def test_payload_compare_counts_bits_words_and_drops():
    sent = np.array([0x0000, 0x7000, 0x1234, 0xFFFF, 0x8001])
    slots = np.array([[0, 1, 0x0000], [1, 1, 0x7007], [2, 0, 0xED14], [3, 1, 0xFFFF], [4, 1, 0x8000]])
    result = prbs31.compare_payload(sent, slots)
    assert result == {"words": 4, "bits": 64, "bit_errors": 4, "word_errors": 2, "dropped": 1}


@pytest.mark.parametrize("slots", [[[0, 1, 0], [2, 1, 0]], [[1, 1, 0]], [[0, 1, 0], [1, 1, 0], [2, 1, 0]],
                                   [[0, 2, 0]], [[0, 1, 0x10000]]])
def test_payload_compare_refuses_bad_slots(slots):
    with pytest.raises(ValueError):
        prbs31.compare_payload(np.array([0, 0]), np.array(slots))


def test_sent_words_are_prbs31_bit_zero_first():
    bits = prbs(31, 16 * 40)
    prbs31.check_prbs31(packed(bits))
    reversed_words = packed(bits.reshape(-1, 16)[:, ::-1].reshape(-1))
    with pytest.raises(ValueError):
        prbs31.check_prbs31(reversed_words)


# Reading the testbench's output

def test_read_log_takes_figures_instants_and_scans():
    figures, instants, scans = prbs31.read_log(log_text({"bit_errors": 3, "ui_ps": 62.5}))
    assert figures["bit_errors"] == 3 and figures["ui_ps"] == 62.5
    assert instants["b"] == (115.0, -118.0) and scans["a"].shape == (3, 3) and scans["b"][1, 1] == 20.0


def test_read_log_fails_on_a_missing_figure():
    text = log_text().replace("bit_errors = 0\n", "")
    with pytest.raises(ValueError, match="bit_errors"):
        prbs31.read_log(text)


@pytest.mark.parametrize("old, new", [("bit_errors = 0", "bit_errors = x"), ("bit_errors = 0", "bit_errors = nan"),
                                      ("scan a 0.0 20.0 -18.0", "scan a 0.0 20.0"),
                                      ("scan b 5.0 9.0 -8.0", "scan b -5.0 9.0 -8.0"),
                                      ("instant a 120.0 -110.0", "instant a 120.0 -110.0\ninstant a 1 2")])
def test_read_log_fails_on_a_garbled_line(old, new):
    text = log_text()
    assert old in text
    with pytest.raises(ValueError):
        prbs31.read_log(text.replace(old, new))


def test_read_log_fails_on_a_repeated_figure():
    with pytest.raises(ValueError):
        prbs31.read_log(log_text() + "bit_errors = 0\n")


def test_word_files_read_and_refuse_garbled_lines(tmp_path):
    sent = tmp_path / "run.sent"
    sent.write_text("# index word\n0 0000\n1 7000\n")
    assert list(prbs31.read_words(sent)) == [0x0000, 0x7000]
    sent.write_text("# index word\n0 0000\n2 7000\n")
    with pytest.raises(ValueError):
        prbs31.read_words(sent)
    sent.write_text("# index word\n")
    with pytest.raises(ValueError):
        prbs31.read_words(sent)
    received = tmp_path / "run.received"
    received.write_text("# slot valid word\n0 1 0000\n1 0 ed14\n")
    assert prbs31.read_slots(received).tolist() == [[0, 1, 0], [1, 0, 0xED14]]
    received.write_text("# slot valid word\n0 1 00x0\n")
    with pytest.raises(ValueError):
        prbs31.read_slots(received)
    with pytest.raises(OSError):
        prbs31.read_slots(tmp_path / "absent.received")

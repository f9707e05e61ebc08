"""Latched decision and word error tests"""

import numpy as np
import pytest

from measure.resume import first_clean_word, latched, word_errors
from measure.prbs import prbs

PERIOD = 125e-12
VDD = 0.7


def clocked(bits, decision=30e-12, start=20e-12, step=0.5e-12):
    """A square clock rising at start + k * PERIOD and a latch that takes bits[k] decision later."""
    t = np.arange(0.0, start + (len(bits) + 1) * PERIOD, step)
    phase = (t - start) % PERIOD
    clock = np.where((t >= start) & (phase < PERIOD / 2), VDD, 0.0)
    latch = np.zeros_like(t)
    for k, bit in enumerate(bits):
        latch[t >= start + k * PERIOD + decision] = VDD * bit
    return t, clock, latch


def test_each_decision_read_before_the_next_one():
    bits = prbs(7, 20)
    t, clock, latch = clocked(bits)
    starts, decided = latched(t, clock, latch, VDD / 2, 2e-12)
    assert np.array_equal(decided, bits[:starts.size])
    assert starts.size == len(bits)
    assert starts[0] == pytest.approx(20e-12, abs=1e-12)


def test_a_decision_slower_than_the_lead_is_still_its_own():
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    t, clock, latch = clocked(bits, decision=110e-12)
    _, decided = latched(t, clock, latch, VDD / 2, 2e-12)
    assert np.array_equal(decided, bits[:decided.size])


def test_a_lead_past_the_own_crossing_is_refused():
    t, clock, latch = clocked(prbs(7, 8))
    with pytest.raises(ValueError):
        latched(t, clock, latch, VDD / 2, PERIOD)


def test_a_clock_that_never_rises_is_refused():
    t = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(ValueError):
        latched(t, np.zeros_like(t), np.zeros_like(t), VDD / 2, 2e-12)


def test_word_errors_counted_per_word():
    sent = prbs(7, 64)
    received = sent.copy()
    received[[3, 17, 18, 63]] ^= 1
    assert word_errors(sent, received).tolist() == [1, 2, 0, 1]


@pytest.mark.parametrize("sent, received, word_bits", [
    (prbs(7, 32), prbs(7, 31), 16),
    (prbs(7, 30), prbs(7, 30), 16),
    (prbs(7, 32), prbs(7, 32), 0),
    (prbs(7, 32), np.full(32, 2), 16),
])
def test_word_errors_refuse_unaligned_input(sent, received, word_bits):
    with pytest.raises(ValueError):
        word_errors(sent, received, word_bits)


@pytest.mark.parametrize("errors, word", [
    ([0, 0, 0, 0], 1),
    ([3, 1, 0, 0, 0, 0, 0, 0], 3),
    ([0, 2, 0, 0], 3),
    ([0, 0, 0, 1], 5),
    ([4], 2),
])
def test_first_clean_word(errors, word):
    assert first_clean_word(errors) == word


@pytest.mark.parametrize("errors", [[], [0, -1], [0.5, 0], [[0, 1]]])
def test_first_clean_word_refuses_bad_counts(errors):
    with pytest.raises(ValueError):
        first_clean_word(errors)

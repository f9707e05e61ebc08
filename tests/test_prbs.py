"""PRBS generator tests"""

import numpy as np
import pytest

from measure.prbs import TAPS, longest_run, prbs

SMALL = (7, 9, 11, 15)


def bits_of(text):
    return np.array([int(character) for character in text], dtype=np.uint8)


@pytest.mark.parametrize("order", SMALL)
def test_period_and_balance(order):
    length = 2 ** order - 1
    sequence = prbs(order, 2 * length)

    # repeat after one period
    assert np.array_equal(sequence[length:], sequence[:length])

    # visit every non-zero state once, so no shorter period exists
    cyclic = np.concatenate((sequence[:length], sequence[:order - 1]))
    weights = 1 << np.arange(order - 1, -1, -1, dtype=np.int64)
    states = np.lib.stride_tricks.sliding_window_view(cyclic, order) @ weights
    assert np.unique(states).size == length
    assert states.min() > 0

    # hold 2^(n-1) ones per period
    assert int(sequence[:length].sum()) == 2 ** (order - 1)


@pytest.mark.parametrize("order", SMALL)
def test_longest_runs(order):
    length = 2 ** order - 1
    two_periods = prbs(order, 2 * length)
    assert longest_run(two_periods, 1) == order
    assert longest_run(two_periods, 0) == order - 1


def test_first_bits_by_hand():
    # b[k] = b[k-7] xor b[k-6] from seven ones: b0..b5 = 0, b6 = 1, b12 = b5^b6 = 1, b13 = b6^b7 = 1
    assert np.array_equal(prbs(7, 16), bits_of("0000001000001100"))

    # b[k] = b[k-9] xor b[k-5] from nine ones: b5..b8 = 1, b9 = 0, b10..b14 = 1, b15 = b6^b10 = 0
    assert np.array_equal(prbs(9, 16), bits_of("0000011110111110"))

    # seed 1 sets b[-1] only: b5 = 1, b6 = b[-1]^b0 = 1, b11 = b4^b5 = 1, b13 = b6^b7 = 1
    assert np.array_equal(prbs(7, 16, seed=1), bits_of("0000011000010100"))


@pytest.mark.parametrize("order", sorted(TAPS))
def test_recurrence(order):
    tap = TAPS[order]
    sequence = prbs(order, 2000, seed=0x5A5A5A5A & ((1 << order) - 1))
    assert np.array_equal(sequence[order:], sequence[:-order] ^ sequence[order - tap:-tap])


def test_counts_that_are_not_block_multiples():
    # blocks of six bits must join without a seam
    whole = prbs(7, 500)
    for count in (1, 5, 6, 7, 13, 127):
        assert np.array_equal(prbs(7, count), whole[:count])


def test_longest_run_at_either_end():
    assert longest_run([1, 1, 1, 0, 1, 0, 1, 1], 1) == 3
    assert longest_run([1, 1, 0, 1, 0, 1, 1, 1], 1) == 3
    assert longest_run([0, 0, 1, 0, 0, 0, 0], 0) == 4
    assert longest_run([0, 0, 0, 0, 1, 0, 0], 0) == 4
    assert longest_run([1, 1, 1], 0) == 0


@pytest.mark.parametrize("arguments", [
    dict(order=8, count=10),
    dict(order=7, count=0),
    dict(order=7, count=-3),
    dict(order=7, count=10.0),
    dict(order=7, count=10, seed=0),
    dict(order=7, count=10, seed=128),
    dict(order=True, count=10),
    dict(order=7, count=10, seed=1.5),
])
def test_bad_arguments_raise(arguments):
    with pytest.raises(ValueError):
        prbs(**arguments)


@pytest.mark.parametrize("bits, value", [([], 1), ([0, 2, 1], 1), ([[0, 1]], 1), ([0, 1], 2)])
def test_longest_run_rejects_garbage(bits, value):
    with pytest.raises(ValueError):
        longest_run(bits, value)

"""Bit comparison tests"""

import numpy as np
import pytest

from measure.bits import Comparison, compare, interleave, transitions
from measure.prbs import prbs

SENT = prbs(7, 400)


def test_slice_found_at_its_lag():
    result = compare(SENT, SENT[37:37 + 254])
    assert result == Comparison(lag=37, errors=0, bits=254)


def test_flipped_bits_counted_at_the_same_lag():
    received = SENT[37:37 + 254].copy()
    received[[3, 100, 250]] ^= 1
    assert compare(SENT, received) == Comparison(lag=37, errors=3, bits=254)


def test_inverted_stream_is_not_clean():
    result = compare(SENT, 1 - SENT[37:37 + 254])
    assert result.errors > 0


@pytest.mark.parametrize("flips, lag, errors", [
    ((2, 42, 43), 0, 1),
    ((0, 1, 44), 5, 1),
])
def test_fewer_errors_win_in_either_order(flips, lag, errors):
    # a period-5 pattern matches at lags 0 and 5 only, then flips spoil one more than the other
    sent = np.tile([1, 0, 0, 1, 1], 9)
    received = sent[:40].copy()
    sent[list(flips)] ^= 1
    assert compare(sent, received) == Comparison(lag=lag, errors=errors, bits=40)


def test_tie_goes_to_the_smallest_lag():
    assert compare([0, 1, 0, 1, 0, 1], [0, 1]) == Comparison(lag=0, errors=0, bits=2)
    assert compare([1, 0, 1, 0, 1, 0], [0, 1]) == Comparison(lag=1, errors=0, bits=2)


def test_long_streams_searched_in_blocks():
    # 3001 lags of 2000 bits span two blocks, and the true lag lies in the second
    sent = prbs(15, 5000)
    assert compare(sent, sent[2900:4900]) == Comparison(lag=2900, errors=0, bits=2000)


def test_max_lag_limits_the_search():
    result = compare(SENT, SENT[37:37 + 254], max_lag=20)
    assert result.lag <= 20
    assert result.errors > 0


@pytest.mark.parametrize("sent, received, max_lag", [
    (SENT[:10], SENT[:11], None),
    (SENT, [], None),
    ([], [0, 1], None),
    (SENT, [0, 1, 2], None),
    (SENT, [0, 1, np.nan], None),
    (SENT, [[0, 1], [1, 0]], None),
    (SENT, "0101", None),
    (SENT, SENT[:300], 101),
    (SENT, SENT[:300], -1),
    (SENT, SENT[:300], 2.0),
])
def test_garbage_raises(sent, received, max_lag):
    with pytest.raises(ValueError):
        compare(sent, received, max_lag=max_lag)


def test_interleave_rebuilds_the_serial_stream():
    serial = prbs(7, 4 * 60)
    streams = [serial[index::4] for index in range(4)]
    assert np.array_equal(interleave(streams, (0, 1, 2, 3)), serial)

    # swap two streams
    swapped = interleave(streams, (1, 0, 2, 3))
    assert not np.array_equal(swapped, serial)
    assert np.array_equal(swapped[0::4], serial[1::4])
    assert np.array_equal(swapped[1::4], serial[0::4])


def test_interleave_two_streams():
    assert interleave([[0, 0, 0], [1, 1, 1]], [0, 1]).tolist() == [0, 1, 0, 1, 0, 1]
    assert interleave([[0, 0, 0], [1, 1, 1]], [1, 0]).tolist() == [1, 0, 1, 0, 1, 0]


@pytest.mark.parametrize("streams, order", [
    ([], []),
    ([[0, 1], [1]], [0, 1]),
    ([[0, 1], [1, 0]], [0, 0]),
    ([[0, 1], [1, 0]], [0, 1, 2]),
    ([[0, 1], [1, 0]], [0.0, 1.0]),
    ([[0, 1], [1, 3]], [0, 1]),
    ([[0, 1], []], [0, 1]),
])
def test_interleave_garbage_raises(streams, order):
    with pytest.raises(ValueError):
        interleave(streams, order)


def test_transitions():
    assert transitions([0, 1, 1, 0, 0, 0, 1]) == 3
    assert transitions([1]) == 0
    assert transitions(prbs(7, 128)) == 64
    with pytest.raises(ValueError):
        transitions([])
    with pytest.raises(ValueError):
        transitions([0, 1, 5])


def test_restricted_lags_pick_the_best_allowed():
    received = SENT[37:37 + 254]
    assert compare(SENT, received, lags=[5, 21, 37, 53]) == Comparison(lag=37, errors=0, bits=254)
    restricted = compare(SENT, received, lags=[36, 38])
    assert restricted.lag in (36, 38) and restricted.errors > 50


def test_restricted_lags_take_the_smallest_of_equal_counts():
    # a period-5 pattern matches at every fifth lag, so 10 and 20 tie and 10 wins
    sent = np.tile([1, 0, 0, 1, 1], 9)
    assert compare(sent, sent[:20], lags=[20, 10]).lag == 10


@pytest.mark.parametrize("lags", [[], [-1], [400], [1.5]])
def test_bad_lags_fail(lags):
    with pytest.raises(ValueError):
        compare(SENT, SENT[:254], lags=lags)

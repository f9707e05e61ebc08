"""Transmit stimulus of the block runs"""

import numpy as np
import pytest

import blocks
import deck
from deck import UI


class Built(Exception):
    pass


def transmit_deck(tmp_path, monkeypatch, seed):
    """The transmit block run's deck text at one mismatch draw, built but not simulated."""
    def capture(run, name, text, *arguments, **options):
        raise Built(text)

    monkeypatch.setattr(deck, "simulate", capture)
    monkeypatch.setattr(deck, "DRAW_SEED", seed)
    run = deck.setting("tt", tmp_path / f"draw{seed}")
    with pytest.raises(Built) as built:
        blocks.transmit(run, deck.mismatch_draw(), 165e-12)
    return str(built.value).splitlines()


def test_stimulus_does_not_follow_the_draw(tmp_path, monkeypatch):
    # draws 10 and 15 took too few edges from their own seeds before the stimulus was fixed
    decks = {seed: transmit_deck(tmp_path, monkeypatch, seed) for seed in (1, 10, 15)}
    sources = {seed: [line for line in text if line.startswith(("Vd", "+ "))] for seed, text in decks.items()}
    devices = {seed: [line for line in text if line.startswith(("Xtx", "Xafe", "Xsa"))] for seed, text in decks.items()}
    assert len(sources[1]) > 4
    assert sources[1] == sources[10] == sources[15]
    assert devices[1] != devices[10] and devices[10] != devices[15]


def test_stimulus_holds_its_runs_and_edges():
    sequence, end = blocks.serial_sequence(10, 144)
    designed = sequence[10:end]
    assert not np.any(sequence[:10]) and not np.any(sequence[end:])
    runs = np.diff(np.flatnonzero(np.diff(np.concatenate(([2], designed, [2])))))
    assert sorted(runs)[-2:] == [blocks.RUN_BITS, blocks.RUN_BITS]
    assert np.count_nonzero(np.diff(designed)) >= 22
    assert {1, 2, 3} <= set(runs.tolist())


def test_stimulus_too_long_fails():
    with pytest.raises(ValueError):
        blocks.serial_sequence(10, 80)


@pytest.mark.parametrize("pipeline_ui", [0.0, 0.6, 1.3, 2.5, 3.9])
def test_serialiser_order_reads_once_at_any_pipeline(pipeline_ui):
    sequence, end = blocks.serial_sequence(10, 144)
    launch = 290e-12
    quarter = blocks.streams(sequence, blocks.SERIAL_ORDER, 40)
    index = np.arange(12, end + 2)
    delay = blocks.TX_PIPELINE / UI + pipeline_ui
    moments = launch + (index + delay + 0.5) * UI
    order = blocks.serial_order(moments, sequence[index], quarter, launch)

    # Bit n sits in slot (n + k) % 4 of the launch grid, k whole UI after its word's launch
    k = int(np.floor(delay + 0.5))
    shifts = [-(((slot - k) % 4 + k) // 4) for slot in range(4)]
    assert order == [((slot - k) % 4, max(shifts) - shifts[slot]) for slot in range(4)]

"""Supply noise generator tests"""

import numpy as np
import pytest

from measure import supply_noise

DECK = """* lane
Vtx vdd_tx 0 {vdd}
Vrx vdd_rx 0 {vdd}
Vbench vdd_bench 0 {vdd}
Vtxc vdd_txc 0 {vdd}
Vrxc vdd_rxc 0 {vdd}
Vrx_agg agg_rx 0 {vdd/2}
Xrx a b vdd_rxc vdd_rx 0 lane_rx
"""


def spectrum(record, step=supply_noise.STEP):
    return np.fft.rfftfreq(record.size, step), np.abs(np.fft.rfft(record))


def test_band_noise_has_nothing_outside_the_band():
    record = supply_noise.band_noise(3, "Vrx")
    frequencies, magnitude = spectrum(record)
    inside = (frequencies >= 1e6 * (1 - 1e-9)) & (frequencies <= 2e9 * (1 + 1e-9))
    assert magnitude[~inside].max() < 1e-9 * magnitude[inside].max()
    assert magnitude[inside].max() > 0


def test_band_noise_is_flat_inside_the_band_within_a_millionth():
    record = supply_noise.band_noise(3, "Vrx")
    frequencies, magnitude = spectrum(record)
    inside = (frequencies >= 1e6 * (1 - 1e-9)) & (frequencies <= 2e9 * (1 + 1e-9))
    assert magnitude[inside].max() / magnitude[inside].min() < 1 + 1e-6


def test_band_noise_reaches_both_ends_of_the_band():
    record = supply_noise.band_noise(1, "Vtx")
    frequencies, magnitude = spectrum(record)
    assert frequencies[1] == pytest.approx(1e6, rel=1e-9)
    assert magnitude[1] > 0 and magnitude[2] > 0
    top = np.argmin(np.abs(frequencies - 2e9))
    assert magnitude[top] > 0 and magnitude[top + 1] < 1e-9 * magnitude[top]


def test_a_narrow_band_keeps_its_own_bins_only():
    record = supply_noise.band_noise(1, "Vtx", low=10e6, high=50e6, step=1e-9)
    frequencies, magnitude = spectrum(record, 1e-9)
    assert record.size == 100
    kept = frequencies[magnitude > 1e-9 * magnitude.max()]
    assert kept == pytest.approx(np.arange(10e6, 50.1e6, 10e6))


@pytest.mark.parametrize("millivolts", [10.0, 4.0])
def test_waveform_peak_to_peak_is_the_asked_value(millivolts):
    shape = supply_noise.waveform(2, "Vrxc", 22.4e-9, millivolts * 1e-3)
    assert np.ptp(shape["values"]) == pytest.approx(millivolts * 1e-3, rel=1e-12)
    assert shape["times"][0] == 0.0 and shape["times"][-1] >= 22.4e-9
    assert np.diff(shape["times"]) == pytest.approx(25e-12)
    assert shape["noise_pp"] == pytest.approx(millivolts * 1e-3) and shape["tone_pp"] == 0.0


def test_waveform_with_a_tone_gives_the_tone_its_share():
    shape = supply_noise.waveform(2, "Vtx", 22.4e-9, 10e-3, tone=(2.667e9, 0.4))
    assert np.ptp(shape["values"]) == pytest.approx(10e-3, rel=1e-12)
    assert shape["tone_pp"] / shape["noise_pp"] == pytest.approx(4.0, rel=1e-9)
    assert shape["tone_pp"] >= 8e-3

    # The tone stands out at its own frequency
    times, values = shape["times"], shape["values"]
    phasor = abs(np.mean(values * np.exp(-2j * np.pi * 2.667e9 * times))) * 2
    assert phasor == pytest.approx(shape["tone_pp"] / 2, rel=0.05)


def test_same_seed_same_waveform_and_another_seed_or_source_another():
    first = supply_noise.waveform(5, "Vrx", 10e-9, 10e-3)["values"]
    again = supply_noise.waveform(5, "Vrx", 10e-9, 10e-3)["values"]
    seed = supply_noise.waveform(6, "Vrx", 10e-9, 10e-3)["values"]
    source = supply_noise.waveform(5, "Vrxc", 10e-9, 10e-3)["values"]
    assert np.array_equal(first, again)
    assert np.abs(first - seed).max() > 1e-3
    assert np.abs(first - source).max() > 1e-3
    assert abs(np.corrcoef(first, source)[0, 1]) < 0.5


@pytest.mark.parametrize("arguments", [
    dict(seed=-1), dict(seed=1.5), dict(seed=True), dict(seed="1"), dict(stream=""), dict(stream=None),
    dict(duration=0), dict(duration=2e-6), dict(duration=float("nan")), dict(peak_to_peak=-1e-3),
    dict(peak_to_peak="10"), dict(step=300e-12), dict(low=3e9), dict(high=-1.0),
    dict(tone=(0.0, 0.0)), dict(tone=(1e9, float("inf"))), dict(tone=(1e9, 0.0), tone_share=1.0)])
def test_garbled_arguments_fail(arguments):
    call = dict(seed=1, stream="Vtx", duration=20e-9, peak_to_peak=10e-3)
    call.update(arguments)
    with pytest.raises(ValueError):
        supply_noise.waveform(**call)


def test_supply_sources_are_found_by_their_nets():
    assert supply_noise.supply_sources(DECK) == [("Vtx", "vdd_tx", "tx"), ("Vrx", "vdd_rx", "rx"),
                                                 ("Vtxc", "vdd_txc", "tx"), ("Vrxc", "vdd_rxc", "rx")]
    assert supply_noise.supply_sources("VTX VDD_TX 0 0.7\n") == [("VTX", "VDD_TX", "tx")]
    with pytest.raises(ValueError):
        supply_noise.supply_sources(DECK + "vtx vdd_tx2 0 {vdd}\n")


def test_add_noise_adds_each_chosen_supply_its_noise():
    times, values = np.array([0.0, 25e-12, 50e-12]), np.array([1e-3, -2e-3, 0.5e-3])
    deck = supply_noise.add_noise(DECK, {"Vrx": (times, values), "vrxc": (times, -values)})
    lines = deck.splitlines()
    assert "Vrx vdd_rx 0 PWL(" in lines and "Vrxc vdd_rxc 0 PWL(" in lines
    assert "+ 0.0p {vdd+0.0010000} 25.0p {vdd-0.0020000} 50.0p {vdd+0.0005000} )" in lines
    assert "+ 0.0p {vdd-0.0010000} 25.0p {vdd+0.0020000} 50.0p {vdd-0.0005000} )" in lines
    assert "Vtx vdd_tx 0 {vdd}" in lines and "Vrx_agg agg_rx 0 {vdd/2}" in lines
    assert "Xrx a b vdd_rxc vdd_rx 0 lane_rx" in lines


def test_add_noise_keeps_a_numeric_level():
    times, values = np.array([0.0, 25e-12]), np.array([1e-3, -1e-3])
    deck = supply_noise.add_noise("Vtx vdd_tx 0 DC 0.7\n", {"Vtx": (times, values)})
    assert "+ 0.0p {0.7+0.0010000} 25.0p {0.7-0.0010000} )" in deck.splitlines()
    with pytest.raises(ValueError):
        supply_noise.add_noise("Vtx vdd_tx 0 PULSE(0 0.7 1n)\n", {"Vtx": (times, values)})


@pytest.mark.parametrize("waveforms", [
    {}, {"Vbench": ([0, 1e-12], [0, 0])}, {"Vrx": ([0, 1e-12], [0])}, {"Vrx": ([1e-12, 0], [0, 0])},
    {"Vrx": ([0, 1e-12], [0, float("nan")])}])
def test_add_noise_refuses_garbled_waveforms(waveforms):
    with pytest.raises(ValueError):
        supply_noise.add_noise(DECK, waveforms)


def test_peak_to_peak_inside_a_window():
    t = np.linspace(0, 10e-9, 1001)
    v = 0.7 + 5e-3 * np.sin(2 * np.pi * 1e9 * t) + np.where(t > 9e-9, 1.0, 0.0)
    assert supply_noise.peak_to_peak(t, v, 0.0, 8e-9) == pytest.approx(10e-3, rel=1e-3)
    with pytest.raises(ValueError):
        supply_noise.peak_to_peak(t, v, 11e-9, 12e-9)
    with pytest.raises(ValueError):
        supply_noise.peak_to_peak(t, v[:-1], 0.0, 8e-9)

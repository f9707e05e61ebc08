"""Jitter transfer measurement tests"""

import math

import numpy as np
import pytest

import jitter

UI = 62.5


def modulated_edges(count, amplitude, frequency_hz, start=0.0):
    """ck8 edges every UI, displaced by amplitude sin(2 pi f t)."""
    nominal = start + UI * np.arange(count)
    return nominal + amplitude * np.sin(2 * np.pi * frequency_hz * 1e-12 * nominal)


def tone_run(frequency_hz, delay, data_latency=90.0, amplitude=2.0, count=12000):
    """Edges and samples of a lane whose sampling edge precedes its bit's edge by delay ps, a
    whole number of UI, so that each sample is clocked by a sent edge."""
    sent = modulated_edges(count, amplitude, frequency_hz)
    clock_latency = data_latency + UI / 2 + delay
    bits = np.arange(40, count - 40)
    samples = sent[bits - int(round(delay / UI))] + clock_latency
    tone = (0, frequency_hz, sent[0], sent[60], sent[-60])
    return tone, sent, samples, data_latency, clock_latency


def test_sinusoid_known_amplitude():
    moments = np.linspace(0, 1000, 200)
    values = 3.0 + 0.7 * np.cos(2 * np.pi * 0.004 * moments + 0.3)
    amplitude, residual = jitter.sinusoid(moments, values, 0.004)
    assert amplitude == pytest.approx(0.7, abs=1e-9) and residual < 1e-9


def test_sinusoid_with_a_trend():
    index = np.arange(300)
    moments = 62.5 * index
    values = moments + 2.0 * np.sin(2 * np.pi * 1e-4 * moments)
    assert jitter.sinusoid(moments, values, 1e-4, trend=index)[0] == pytest.approx(2.0, abs=1e-6)


def test_sinusoid_refuses_too_few_points():
    with pytest.raises(ValueError):
        jitter.sinusoid([0, 1, 2], [0, 1, 2], 0.1)


@pytest.mark.parametrize("frequency_hz", [50e6, 400e6, 1.2e9])
@pytest.mark.parametrize("delay", [125.0, 187.5, 250.0])
def test_transfer_follows_two_sin(frequency_hz, delay):
    tone, sent, samples, data_latency, clock_latency = tone_run(frequency_hz, delay)
    result = jitter.transfer(tone, sent, {"a": samples}, data_latency, {"a": clock_latency}, UI)
    assert result["applied_ps"] == pytest.approx(2.0, rel=1e-3)
    assert result["delay_ps"] == pytest.approx(delay, abs=1e-3)
    assert result["gain"] == pytest.approx(2 * abs(math.sin(math.pi * frequency_hz * delay * 1e-12)), abs=2e-3)


def test_transfer_at_half_the_inverse_delay_is_two():
    tone, sent, samples, data_latency, clock_latency = tone_run(1 / (2 * 250e-12), 250.0)
    result = jitter.transfer(tone, sent, {"a": samples}, data_latency, {"a": clock_latency}, UI)
    assert result["gain"] == pytest.approx(2.0, abs=2e-3)


def test_transfer_refuses_a_stray_sample():
    tone, sent, samples, data_latency, clock_latency = tone_run(400e6, 187.5)
    samples = samples.copy()
    samples[500] += UI / 2
    with pytest.raises(ValueError, match="strays"):
        jitter.transfer(tone, sent, {"a": samples}, data_latency, {"a": clock_latency}, UI)


def test_half_peak_known_answer():
    step = np.array([0.0, 0.2, 0.6, 1.0, 0.9])
    assert jitter.half_peak(step) == pytest.approx(1.75, abs=1e-12)
    with pytest.raises(ValueError):
        jitter.half_peak(np.zeros(4))


def test_far_step_of_a_plain_wire():
    # a zero equal to the pole, one tap of 1/4 and a 4 ps step: the edge itself, scaled by gain and tap
    scalars = {"tx_drv_amplitude_v": 0.6, "tx_drv_edge_ps": 10.0, "crdw_pole_ps": 100.0, "crdw_zero_ps": 100.0,
               "crdw_gain": 0.5, "route_step_ps": 4.0}
    far = jitter.far_step(scalars, np.array([0.25]), steps=200)
    grid = np.arange(200)
    edge = 0.6 * (1 - np.exp(-grid / 10.0))
    assert far[100] == pytest.approx(0.5 * 0.25 * 4 * edge[100], rel=1e-3)
    assert jitter.half_peak(far) == pytest.approx(10.0 * math.log(2), abs=0.3)


def test_parameters_and_edges_refuse_garbled_files(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("ui_ps 62.5\nroute_tap 1 0.2\n")
    with pytest.raises(ValueError, match="out of order"):
        jitter.read_parameters(path)
    path.write_text("ui_ps 62.5 3\nroute_tap 0 0.2\n")
    with pytest.raises(ValueError, match="unreadable"):
        jitter.read_parameters(path)
    edges = tmp_path / "run.edges"
    edges.write_text("tone 0 1e7 0 10 5\nedge x 1\nedge a 2\nedge b 3\n")
    with pytest.raises(ValueError, match="out of order"):
        jitter.read_edges(edges)
    edges.write_text("tone 0 1e7 0 10 50\nedge x 1\nedge a 2\n")
    with pytest.raises(ValueError, match="lacks"):
        jitter.read_edges(edges)
    edges.write_text("tone 0 1e7 0 10 50\nedge y 1\n")
    with pytest.raises(ValueError, match="unreadable"):
        jitter.read_edges(edges)


def lane_edges(tone, clock_latency, data_latency, seed=3):
    """Edges of a lane as tone.npz holds them, in s: ck8 every UI, slicer crossings at the bit
    boundaries where the data changes, and each slicer's sampling instants every other UI."""
    ui = UI * 1e-12
    amplitude, frequency, phase = tone

    def shift(moments, latency):
        return amplitude * np.sin(2 * np.pi * frequency * (moments - latency) + phase)

    sent = 1e-9 + ui * np.arange(400)
    changes = np.random.default_rng(seed).random(sent.size) < 0.5
    crossing = sent[changes] + data_latency
    sample = sent + data_latency + ui / 2
    return {"ck8": sent + shift(sent, 0.0), "slicer": crossing + shift(crossing, data_latency),
            "sample_a": sample[0::2] + shift(sample[0::2], clock_latency),
            "sample_b": sample[1::2] + shift(sample[1::2], clock_latency),
            "window": np.array([sent[20] + data_latency, sent[380] + data_latency]), "tone": np.array(tone)}


@pytest.mark.parametrize("frequency, delay", [(100e6, 187.5e-12), (1e9, 187.5e-12), (1e9, 250e-12)])
def test_lane_transfer_follows_the_shared_clock(frequency, delay):
    data_latency = 89e-12
    clock_latency = data_latency + UI * 1e-12 / 2 + delay
    plain = lane_edges((0.0, frequency, 0.0), clock_latency, data_latency)
    toned = lane_edges((5e-12, frequency, 0.7), clock_latency, data_latency)
    result = jitter.lane_transfer(plain, toned, UI * 1e-12)
    assert result["applied_ps"] == pytest.approx(5.0, abs=1e-6)
    assert result["gain"] == pytest.approx(2 * math.sin(math.pi * frequency * delay), abs=2e-3)
    assert result["delay_ps"] == pytest.approx(delay * 1e12, abs=0.5)
    assert result["clock_latency_ps"] == pytest.approx(clock_latency * 1e12, abs=0.5)


def test_lane_transfer_with_an_independent_clock():
    plain = lane_edges((0.0, 1e8, 0.0), 300e-12, 89e-12)
    toned = lane_edges((5e-12, 1e8, 0.7), 300e-12, 89e-12)
    for side in ("a", "b"):
        toned[f"sample_{side}"] = plain[f"sample_{side}"]
    result = jitter.lane_transfer(plain, toned, UI * 1e-12)
    assert result["gain"] == pytest.approx(1.0, abs=2e-3)
    assert result["sample_ps"] < 1e-6


def test_lane_transfer_refuses_other_windows():
    plain = lane_edges((0.0, 1e8, 0.0), 300e-12, 89e-12)
    toned = lane_edges((5e-12, 1e8, 0.7), 300e-12, 89e-12)
    toned["window"] = toned["window"] + 62.5e-12
    with pytest.raises(ValueError):
        jitter.lane_transfer(plain, toned, UI * 1e-12)


def test_matched_leaves_out_lone_edges():
    base = np.array([0.0, 62.5, 125.0, 187.5])
    moved = np.array([1.0, 63.0, 100.0, 126.0, 188.0])
    moments, shifts = jitter.matched(base, moved, 15.0)
    assert list(moments) == [0.0, 62.5, 125.0, 187.5]
    assert list(shifts) == [1.0, 0.5, 1.0, 0.5]

"""Seeded supply noise for the lane deck"""

import math
import re
import zlib

import numpy as np

LOW = 1e6
HIGH = 2e9
STEP = 25e-12
TONE_SHARE = 0.8

# A die supply source: its name, the die's supply net (vdd_tx..., vdd_rx...), the other node and the rest
SOURCE = re.compile(r"^(V\S+)[ \t]+(vdd_(tx|rx)\S*)[ \t]+(\S+)[ \t]+(\S.*?)[ \t]*$", re.I | re.M)


def _positive(value, name):
    if isinstance(value, (bool, str, bytes)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return number


def generator(seed, stream):
    """A random generator for one named stream of a seed: the same pair always gives the same
    numbers, and another stream of the same seed other ones."""
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise ValueError(f"the seed must be a whole number of 0 or more, got {seed!r}")
    if not isinstance(stream, str) or not stream:
        raise ValueError(f"the stream must be a name, got {stream!r}")
    return np.random.default_rng([int(seed), zlib.crc32(stream.lower().encode())])


def band_noise(seed, stream, low=LOW, high=HIGH, step=STEP):
    """One record of band-limited noise, sampled every step (s) and long enough for low (Hz): every
    FFT bin from low to high (Hz) has unit magnitude and a random phase, every other bin is zero.
    Returns the record's samples, from time 0."""
    low, high, step = _positive(low, "low"), _positive(high, "high"), _positive(step, "step")
    if high <= low:
        raise ValueError(f"the band's top {high:g} Hz lies at or below its bottom {low:g} Hz")
    if 2 * high * step >= 1:
        raise ValueError(f"a step of {step:g} s cannot carry {high:g} Hz")
    samples = math.ceil(1 / (low * step) - 1e-9)
    frequencies = np.fft.rfftfreq(samples, step)
    inside = (frequencies >= low * (1 - 1e-9)) & (frequencies <= high * (1 + 1e-9))
    spectrum = np.zeros(frequencies.size, dtype=complex)
    spectrum[inside] = np.exp(1j * generator(seed, stream).uniform(0.0, 2 * np.pi, int(inside.sum())))
    return np.fft.irfft(spectrum, samples)


def waveform(seed, stream, duration, peak_to_peak, tone=None, tone_share=TONE_SHARE, low=LOW, high=HIGH, step=STEP):
    """Supply noise over [0, duration] (s) on a grid of step (s), scaled so that its peak to peak over
    the grid's points is exactly peak_to_peak (V). The noise is the start of band_noise's record.

    tone, (frequency Hz, phase rad), adds a sinusoid: the tone and the noise are each brought to a
    unit peak to peak over the points, weighted tone_share and 1 - tone_share, and their sum then
    scaled. Returns a dict of the times, the values and the peak to peak of each part after the
    scaling (noise_pp, tone_pp, V)."""
    duration = _positive(duration, "duration")
    peak_to_peak = _positive(peak_to_peak, "peak_to_peak")
    record = band_noise(seed, stream, low, high, step)
    points = math.ceil(duration / step - 1e-9) + 1
    if points > record.size:
        raise ValueError(f"{duration:g} s is longer than the record of {record.size * step:g} s")
    times = np.arange(points) * step
    noise = record[:points] / np.ptp(record[:points])
    sinusoid = np.zeros(points)
    if tone is not None:
        frequency, phase = tone
        frequency = _positive(frequency, "the tone's frequency")
        if not 0 < tone_share < 1:
            raise ValueError(f"the tone's share must lie between 0 and 1, got {tone_share!r}")
        if not math.isfinite(phase):
            raise ValueError(f"the tone's phase must be finite, got {phase!r}")
        sinusoid = np.sin(2 * np.pi * frequency * times + phase)
        if np.ptp(sinusoid) <= 0:
            raise ValueError("the tone has no swing on the grid")
        sinusoid = tone_share * sinusoid / np.ptp(sinusoid)
        noise = (1 - tone_share) * noise
    scale = peak_to_peak / np.ptp(noise + sinusoid)
    return {"times": times, "values": scale * (noise + sinusoid), "noise_pp": float(scale * np.ptp(noise)),
            "tone_pp": float(scale * np.ptp(sinusoid))}


def supply_sources(deck):
    """The die supply sources of a deck, found by their nets (vdd_tx..., vdd_rx...): a list of
    (source, net, die) in deck order, die 'tx' or 'rx'."""
    found = [(match[1], match[2], match[3].lower()) for match in SOURCE.finditer(deck)]
    names = [name.lower() for name, _, _ in found]
    if len(set(names)) != len(names):
        raise ValueError("a supply source is named twice")
    return found


def add_noise(deck, waveforms):
    """The deck with each named supply source's value replaced by a PWL of that value plus its noise.
    waveforms maps a source's name to (times, values) in s and V. A noise source in series would
    add a branch, and with it KLU stalled the lane's time step at the first clock edges."""
    sources = {name.lower() for name, _, _ in supply_sources(deck)}
    chosen = {key.lower(): value for key, value in waveforms.items()}
    unknown = sorted(set(chosen) - sources)
    if unknown:
        raise ValueError(f"no supply source {', '.join(unknown)} in the deck")
    if not chosen:
        raise ValueError("no supply source to add noise to")

    def replace(match):
        name, net, _, other, rest = match.groups()
        if name.lower() not in chosen:
            return match[0]
        level = re.fullmatch(r"(?i)(?:dc\s+)?(?:\{\s*(.+?)\s*\}|([-+.\deE]+))", rest.strip())
        if not level:
            raise ValueError(f"{name} holds {rest!r}, not a steady level")
        times, values = (np.asarray(part, dtype=float) for part in chosen[name.lower()])
        if times.ndim != 1 or times.shape != values.shape or times.size < 2:
            raise ValueError(f"the noise of {name} needs matching times and values, two or more")
        if not (np.isfinite(times).all() and np.isfinite(values).all()) or np.any(np.diff(times) <= 0):
            raise ValueError(f"the noise of {name} has times out of order or values that are not finite")
        pairs = [f"{moment * 1e12:.1f}p {{{level[1] or level[2]}{value:+.7f}}}" for moment, value in zip(times, values)]
        body = "\n".join("+ " + " ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8))
        return f"{name} {net} {other} PWL(\n{body} )"

    return SOURCE.sub(replace, deck)


def peak_to_peak(t, v, start, stop):
    """Peak to peak (V) of a trace over [start, stop], from the points inside."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("a trace needs finite times and values of one length")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points between {start:g} and {stop:g} s")
    return float(np.ptp(v[inside]))

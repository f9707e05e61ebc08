"""Noise and jitter from small-signal analyses"""

import re

import numpy as np



def _positive(value, name):
    number = float(value)
    if not np.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return number


def integrator_noise(density, window):
    """rms of a one-sided white density (unit^2/Hz) averaged over a window of window seconds.
    A boxcar of length T passes a noise bandwidth of 1 / (2 T)."""
    density = float(density)
    if not np.isfinite(density) or density < 0:
        raise ValueError(f"the density must be finite and not negative, got {density!r}")
    return float(np.sqrt(density / (2.0 * _positive(window, "the window"))))


def windowed_noise(frequency, amplitude, window=None):
    """rms of a noise spectrum (amplitude in unit/sqrt(Hz) at rising frequencies) by the
    trapezoid rule, as a sampler sees it that averages its input over a window of window
    seconds (the density weighted by sinc^2(f T)), or unweighted when window is None."""
    frequency = np.asarray(frequency, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if frequency.ndim != 1 or frequency.shape != amplitude.shape or frequency.size < 2:
        raise ValueError("give a spectrum of at least two points")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(amplitude)) or np.any(amplitude < 0):
        raise ValueError("the frequencies must rise and the amplitudes be finite and not negative")
    weighted = amplitude ** 2
    if window is not None:
        weighted = weighted * np.sinc(frequency * _positive(window, "the window")) ** 2
    return float(np.sqrt(np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(frequency))))


def node_jitter(current_density, window, current):
    """Timing error (s rms) of a node crossing its threshold while a stage charges it.

    The stage's own noise current (one-sided, A^2/Hz) integrates on the node's capacitance C
    for the window T before the crossing, which leaves sigma_v^2 = S T / (2 C^2), and the node
    slews at I / C with I the charging current at the crossing, so sigma_t = sqrt(S T / 2) / I."""
    current_density = float(current_density)
    if not np.isfinite(current_density) or current_density < 0:
        raise ValueError(f"the current density must be finite and not negative, got {current_density!r}")
    window = _positive(window, "the window")
    current = _positive(abs(float(current)), "the charging current")
    return float(np.sqrt(current_density * window / 2.0) / current)


def root_sum_square(values):
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("give at least one finite value")
    return float(np.sqrt(np.sum(values ** 2)))


def sampling_jitter(rx_clock, tx_lane, tx_shared):
    """Random jitter of the sampling instant against the data, in the unit of its inputs:

        sigma^2 = sigma_rx^2 + 2 sigma_lane^2 + 2 sigma_shared^2

    rx_clock is the RX clock path's jitter, tx_lane that of one TX lane's own cells, which the
    data lane and the clock lane each have, and tx_shared that of the TX clock receiver both
    lanes share. Its white jitter is uncorrelated over the delay between the two paths, so it
    counts twice in variance too."""
    terms = {"rx_clock": rx_clock, "tx_lane": tx_lane, "tx_shared": tx_shared}
    for name, value in terms.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise ValueError(f"{name} must be a number, got {value!r}")
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"{name} must be finite and not negative, got {value!r}")
    return float(np.sqrt(rx_clock ** 2 + 2 * tx_lane ** 2 + 2 * tx_shared ** 2))


def shared_gain(frequency, delay):
    """Gain 2 |sin(pi f D)| from the jitter of a clock shared by two paths to their
    difference at the sampler, the two paths' delays D apart."""
    return 2.0 * np.abs(np.sin(np.pi * np.asarray(frequency, dtype=float) * float(delay)))


def snapshot(time, traces, moment):
    """Every trace's value at one moment, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= moment <= time[-1]:
        raise ValueError(f"the moment {moment:g} s lies outside the trace")
    return {name: float(np.interp(moment, time, values)) for name, values in traces.items()}


def last_before(moments, moment):
    """The latest of moments before moment, or None."""
    earlier = np.asarray(moments, dtype=float)
    earlier = earlier[earlier < moment]
    return float(earlier[-1]) if earlier.size else None


# ---- Netlists

def logical_lines(text):
    """SPICE lines with their + continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("a continuation line starts the text")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt(text, name):
    """Ports and device lines of one subcircuit."""
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = [word.lower() for word in words[2:] if "=" not in word]
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return ports, body
                body.append(inner)
            raise ValueError(f"subcircuit {name} has no .ends")
    raise ValueError(f"no subcircuit {name}")


def internal_nets(text, name):
    """Nets of a subcircuit that are not its ports, in order of appearance."""
    ports, body = subckt(text, name)
    nets = []
    for line in body:
        words = line.lower().split()
        if words[0][0] == "n":
            terminals = words[1:5]
        elif words[0][0] in "rc":
            terminals = words[1:3]
        elif words[0][0] == "x":
            terminals = [word for word in words if "=" not in word][1:-1]
        else:
            continue
        for net in terminals:
            if net not in ports and net not in nets and net != "0":
                nets.append(net)
    return nets


def instances(text, name):
    """(instance, subcircuit) of every X line of a subcircuit, in lower case."""
    _, body = subckt(text, name)
    found = []
    for line in body:
        words = [word for word in line.lower().split() if "=" not in word]
        if words[0][0] == "x":
            found.append((words[0], words[-1]))
    return found


def freeze(text, name, holds, ground="vss"):
    """A copy of text in which subcircuit name holds each of its nets (holds: net -> sense
    resistance in ohm) at a DC level: 1 H and a noiseless sense resistor in parallel from the net
    to a source Vhold_NET, which starts at 0 V and is set by alter. At AC the source is ground,
    so the net is open through the inductor and tied through the sense when that is small."""
    lines = text.splitlines()
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() == name.lower()
        elif inside and words and words[0].lower() == ".ends":
            added = []
            for net, ohms in holds.items():
                added += [f"Lhold_{net} {net} hold_{net} 1", f"Rsense_{net} {net} hold_{net} {ohms:g} noisy=0",
                          f"Vhold_{net} hold_{net} {ground} 0"]
            return "\n".join(lines[:index] + added + lines[index:]) + "\n"
    raise ValueError(f"no subcircuit {name} to freeze")


def read_table(path):
    """Columns by name from a file that ngspice's wrdata wrote with wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not names or not rows:
        raise ValueError(f"{path} holds no data")
    values = np.array(rows, dtype=float)
    if values.ndim != 2 or values.shape[1] != len(names) or not np.all(np.isfinite(values)):
        raise ValueError(f"{path} has an unexpected shape or values")
    return {name: values[:, index] for index, name in enumerate(names)}

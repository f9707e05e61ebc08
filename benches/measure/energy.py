"""Supply energy"""

import math
from collections.abc import Mapping

import numpy as np

from .eye import check_trace

# The bundle shares one clock lane between 16 data lanes
BUNDLE_LANES = 16


def supply_energy(t, current, voltage, start, stop):
    """Energy (J) delivered by one supply over [start, stop].

    t (s) and current (A) are the simulator's trace of a voltage source's current,
    signed as ngspice reports it: positive into the + terminal, so a source that
    delivers power shows a negative current. voltage (V) is the source's value, a
    scalar or an array on the same time points. The power -current * voltage is
    integrated by the trapezoidal rule on the trace's own time steps, with the power
    interpolated linearly at the window ends. A supply that delivers energy gives a
    positive result, one that absorbs energy a negative one. The window must lie
    inside the trace.
    """
    t, current = check_trace(t, current, "current")
    try:
        voltage = np.asarray(voltage, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"voltage is not numeric: {error}") from None
    if voltage.ndim == 0:
        voltage = np.full_like(t, voltage)
    if voltage.shape != t.shape:
        raise ValueError(f"voltage must be a scalar or match t's {t.size} points, got shape {voltage.shape}")
    if not np.isfinite(voltage).all():
        raise ValueError("voltage holds NaN or infinite values")

    # check the window
    start, stop = _number(start, "start"), _number(stop, "stop")
    if stop <= start:
        raise ValueError(f"window is empty: start {start} s, stop {stop} s")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start * 1e9:.4f} ns to {stop * 1e9:.4f} ns lies outside the trace, "
                         f"{t[0] * 1e9:.4f} ns to {t[-1] * 1e9:.4f} ns")

    # integrate the delivered power between the window ends
    power = -current * voltage
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, power)], power[inside], [np.interp(stop, t, power)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1])) / 2)


def energy_per_bit(energies, bits):
    """Energy per bit (J/bit): the energies of all supplies (J) summed, over `bits`.

    energies is a sequence of energies or a mapping of supply name to energy. The
    sum is exact to rounding whatever the order of the supplies.
    """
    if isinstance(energies, Mapping):
        energies = list(energies.values())
    try:
        values = np.asarray(list(energies), dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"energies are not numeric: {error}") from None
    if values.ndim != 1 or values.size == 0:
        raise ValueError("energies must be a non-empty list of numbers")
    if not np.isfinite(values).all():
        raise ValueError("energies hold NaN or infinite values")
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits < 1:
        raise ValueError(f"bits must be a positive integer, got {bits!r}")
    return math.fsum(values) / int(bits)


def _energies(values, name):
    if isinstance(values, (str, bytes, Mapping)):
        raise ValueError(f"{name} must be a sequence of energies, got {values!r}")
    try:
        values = list(values)
    except TypeError:
        raise ValueError(f"{name} must be a sequence of energies, got {values!r}") from None
    if not values:
        raise ValueError(f"{name} holds no energies")
    if any(isinstance(value, (bool, str, bytes)) for value in values):
        raise ValueError(f"{name} must hold numbers, got {values!r}")
    return [_number(value, f"an energy of {name}") for value in values]


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    return number


def lane_split(spent, bits, lanes=BUNDLE_LANES):
    """The lane's energies per bit (J/bit): (whole lane, clock lane, bundle share).

    spent maps the lane bench's supplies to their energies (J): vtx, the TX die's supply,
    which also feeds the TX clock lane through the zero-volt source vtxc; vrx, the RX die's
    supply; vrxc, the RX clock rail's regulator input. The whole lane counts vtx, vrx and vrxc.
    The clock lane is vtxc and vrxc. The bundle's share counts the TX clock lane over lanes and
    the RX clock rail whole, because the rail carries each lane's own delay line.
    """
    if not isinstance(spent, Mapping):
        raise ValueError("spent must map supply names to energies")
    missing = {"vtx", "vrx", "vtxc", "vrxc"} - set(spent)
    if missing:
        raise ValueError(f"spent lacks {', '.join(sorted(missing))}")
    if isinstance(lanes, bool) or not isinstance(lanes, (int, np.integer)) or lanes < 1:
        raise ValueError(f"lanes must be a positive integer, got {lanes!r}")
    tx, rx, clock_tx, clock_rx = (_number(spent[name], name) for name in ("vtx", "vrx", "vtxc", "vrxc"))
    if clock_tx > tx:
        raise ValueError(f"the TX clock lane's {clock_tx} J exceeds the TX supply's {tx} J, which includes it")
    whole = energy_per_bit([tx, rx, clock_rx], bits)
    clock_lane = energy_per_bit([clock_tx, clock_rx], bits)
    bundle = energy_per_bit([tx - clock_tx, rx, clock_tx / lanes, clock_rx], bits)
    return whole, clock_lane, bundle

"""Supply energy tests"""

import numpy as np
import pytest

from measure.energy import energy_per_bit, lane_split, supply_energy


def joules(expected, rel=1e-12):
    """Relative match only. pytest.approx also allows 1e-12 absolute by default, as large as the energies here."""
    return pytest.approx(expected, rel=rel, abs=0)


def uneven(stop, points, seed=11):
    """Sorted time points (s) from 0 to stop with seeded, uneven steps."""
    randoms = np.random.default_rng(seed).uniform(0.0, stop, points)
    return np.unique(np.concatenate(([0.0, stop], randoms)))


def test_constant_current_sign_and_size():
    t = uneven(10e-9, 200)
    delivering = supply_energy(t, np.full(t.size, -1e-3), 0.7, 0.0, 10e-9)
    absorbing = supply_energy(t, np.full(t.size, 1e-3), 0.7, 0.0, 10e-9)
    print(f"1 mA from 0.7 V over 10 ns: {delivering * 1e12:.6f} pJ")
    assert delivering == joules(7e-12)
    assert absorbing == joules(-7e-12)


def test_voltage_array_matches_scalar():
    t = uneven(10e-9, 200)
    current = -1e-3 * (1 + np.sin(t / 1e-9))
    scalar = supply_energy(t, current, 0.7, 1e-9, 9e-9)
    array = supply_energy(t, current, np.full(t.size, 0.7), 1e-9, 9e-9)
    assert array == joules(scalar)


def test_triangular_pulse_on_uneven_grid():
    # 2 mA peak at 3 ns, from 1 ns to 6 ns, drawn from 0.7 V
    corners = [1e-9, 3e-9, 6e-9]
    t = np.unique(np.concatenate((uneven(10e-9, 300), corners)))
    current = -np.interp(t, corners, [0.0, 2e-3, 0.0])
    energy = supply_energy(t, current, 0.7, 0.0, 10e-9)
    assert energy == joules(0.5 * 5e-9 * 2e-3 * 0.7)


def test_window_ends_between_samples():
    t = np.arange(11) * 1e-9
    constant = np.full(t.size, -1e-3)
    whole = supply_energy(t, constant, 0.7, 3e-9, 4e-9)
    half = supply_energy(t, constant, 0.7, 3e-9, 3.5e-9)
    assert half == joules(whole / 2)

    # a ramp is linear between samples, so its integral over any window is exact
    ramp = -1e-3 * t / 1e-9
    inside = supply_energy(t, ramp, 0.7, 2.25e-9, 7.6e-9)
    exact = 0.7 * 1e-3 / 1e-9 * (7.6e-9 ** 2 - 2.25e-9 ** 2) / 2
    assert inside == joules(exact)


@pytest.mark.parametrize("pulse", [(1.0e-9, 1.1e-9), (8.9e-9, 9.0e-9)])
def test_pulse_counts_fully_at_either_end(pulse):
    # a 10 mA, 0.1 ns triangle on 1 mA, in the first or the last 0.1 ns of the window
    corners = [pulse[0], sum(pulse) / 2, pulse[1]]
    t = np.unique(np.concatenate((uneven(10e-9, 100), corners)))
    current = -1e-3 - np.interp(t, corners, [0.0, 10e-3, 0.0])
    energy = supply_energy(t, current, 0.7, 1e-9, 9e-9)
    assert energy == joules(0.7 * (1e-3 * 8e-9 + 0.5 * 10e-3 * 0.1e-9))


def test_supplies_sum_in_either_order():
    t = uneven(10e-9, 200, seed=12)
    transmitter = supply_energy(t, np.full(t.size, -2e-3), 0.7, 0.0, 10e-9)
    receiver = supply_energy(t, -1e-3 * (1 + np.cos(t / 0.3e-9)), 0.7, 0.0, 10e-9)
    forward = energy_per_bit([transmitter, receiver], 160)
    backward = energy_per_bit([receiver, transmitter], 160)
    named = energy_per_bit({"vdd_rx": receiver, "vdd_tx": transmitter}, 160)
    assert forward == backward == named
    assert forward == joules((transmitter + receiver) / 160, rel=1e-15)
    assert energy_per_bit([7e-12], 7) == joules(1e-12, rel=1e-15)


def garbled():
    t = uneven(10e-9, 50)
    current = np.full(t.size, -1e-3)
    nan = current.copy()
    nan[7] = np.nan
    return {
        "empty": dict(t=[], current=[]),
        "nan in current": dict(current=nan),
        "nan in voltage": dict(voltage=np.where(np.arange(t.size) == 3, np.nan, 0.7)),
        "nan in t": dict(t=np.where(np.arange(t.size) == 3, np.nan, t)),
        "lengths differ": dict(current=current[:-1]),
        "voltage length": dict(voltage=np.full(t.size - 1, 0.7)),
        "unsorted time": dict(t=t[::-1].copy()),
        "stop equals start": dict(start=2e-9, stop=2e-9),
        "stop before start": dict(start=5e-9, stop=2e-9),
        "window before data": dict(start=-1e-9, stop=2e-9),
        "window after data": dict(start=2e-9, stop=11e-9),
        "start nan": dict(start=np.nan),
    }


@pytest.mark.parametrize("case", sorted(garbled()))
def test_garbled_input_raises(case):
    t = uneven(10e-9, 50)
    arguments = dict(t=t, current=np.full(t.size, -1e-3), voltage=0.7, start=0.0, stop=10e-9)
    arguments.update(garbled()[case])
    with pytest.raises(ValueError):
        supply_energy(**arguments)


@pytest.mark.parametrize("energies, bits", [
    ([], 10),
    ([1e-12, np.nan], 10),
    ([1e-12], 0),
    ([1e-12], 2.5),
    ([1e-12], True),
    (1e-12, 10),
    (["a"], 10),
])
def test_energy_per_bit_rejects_garbage(energies, bits):
    with pytest.raises(ValueError):
        energy_per_bit(energies, bits)


def test_lane_split_takes_the_tx_clock_lane_out_of_the_tx_supply():
    spent = {"vtx": 10e-12, "vrx": 5e-12, "vtxc": 4e-12, "vrxc": 2e-12}
    whole, clock_lane, bundle = lane_split(spent, 10, 16)
    print(f"whole {whole * 1e15:.3f}, clock lane {clock_lane * 1e15:.3f}, bundle {bundle * 1e15:.3f} fJ/b")
    assert whole == joules(1.7e-12)
    assert clock_lane == joules(0.6e-12)
    assert bundle == joules((6e-12 + 5e-12 + 0.25e-12 + 2e-12) / 10)


def test_lane_split_divides_only_the_tx_clock_lane():
    # swapping the two clock supplies' energies must move the bundle's share
    first = lane_split({"vtx": 10e-12, "vrx": 5e-12, "vtxc": 4e-12, "vrxc": 2e-12}, 1, 16)[2]
    second = lane_split({"vtx": 10e-12, "vrx": 5e-12, "vtxc": 2e-12, "vrxc": 4e-12}, 1, 16)[2]
    assert first == joules(6e-12 + 5e-12 + 0.25e-12 + 2e-12)
    assert second == joules(8e-12 + 5e-12 + 0.125e-12 + 4e-12)


@pytest.mark.parametrize("spent", [{"vtx": 1e-12, "vrx": 1e-12, "vtxc": 0.5e-12},
                                   {"vtx": 1e-12, "vrx": 1e-12, "vtxc": 2e-12, "vrxc": 0.0},
                                   {"vtx": 1e-12, "vrx": "x", "vtxc": 0.5e-12, "vrxc": 0.0},
                                   [1e-12, 1e-12, 0.5e-12, 0.0]])
def test_lane_split_refuses_garbled_energies(spent):
    with pytest.raises(ValueError):
        lane_split(spent, 10, 16)


def test_lane_split_shares_the_tx_clock_lane_between_sixteen_lanes():
    # the whole lane 0.2117 pJ/b at tt with 0.1334 in the clock lanes; a sixteenth of the TX clock
    # lane's 3.2 pJ over 32 bits is 6.25 fJ/b, an eighth would be 12.5
    spent = {"vtx": 4.0e-12, "vrx": 1.5e-12, "vtxc": 3.2e-12, "vrxc": 0.8e-12}
    whole, clock_lane, bundle = lane_split(spent, 32)
    assert whole == joules(6.3e-12 / 32)
    assert clock_lane == joules(4.0e-12 / 32)
    assert bundle == joules((0.8e-12 + 1.5e-12 + 0.2e-12 + 0.8e-12) / 32)

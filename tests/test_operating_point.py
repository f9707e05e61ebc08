"""Operating point listings and grid points"""

import pytest

from deck import node_voltages
from measure.trim import on_grid


def test_node_voltages_are_read():
    listing = ("first_source = 0.0000000000e+00\n"
               "rx_padp = 3.3250000000e-01\n"
               "xafe_rx.gp = 4.4362338038e-01\n"
               "\n"
               "rx_ap = -1.2500000000e-03\n")
    assert node_voltages(listing) == {"first_source": 0.0, "rx_padp": 0.3325, "xafe_rx.gp": 0.44362338038,
                                      "rx_ap": -1.25e-3}


def test_internal_nodes_and_currents_are_left_out():
    listing = ("n.xafe_rx.ncalbn#di = 1.2705906403e-13\n"
               "vdd#branch = -2.1067900000e-04\n"
               "rx_an = 6.6500000000e-01\n")
    assert node_voltages(listing) == {"rx_an": 0.665}


@pytest.mark.parametrize("listing", ["", "\n\n", "vdd#branch = -2.1e-04\n",
                                     "rx_ap 0.33\n", "rx_ap = nan\n", "rx_ap = 0.3x\n",
                                     "rx_ap = 0.33\nrx_ap = 0.34\n"])
def test_garbled_listing_raises(listing):
    with pytest.raises(ValueError):
        node_voltages(listing)


@pytest.mark.parametrize("value, origin, spacing, expected", [
    (3.1, 0.0, 2.0, 4.0), (2.9, 0.0, 2.0, 2.0), (-3.1, 0.0, 2.0, -4.0), (0.4, 0.5, 2.0, 0.5),
    (-59.0, -58.5, 2.0, -58.5), (-60.0, -58.5, 2.0, -60.5), (7.0, 1.0, 0.5, 7.0)])
def test_grid_point_is_the_nearest(value, origin, spacing, expected):
    assert on_grid(value, origin, spacing) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("spacing", [0.0, -2.0, float("nan"), float("inf")])
def test_bad_grid_raises(spacing):
    with pytest.raises(ValueError):
        on_grid(1.0, 0.0, spacing)

"""Residual slicer offsets at trained trims"""

import slicer
from measure import trim

RESOLUTION = 0.25e-3
HALF_WIDTH = 4e-3
LIMIT = 0.128


def residual_offsets(run, draw, trim_a, trim_b):
    """Each slicer's trip point at the pads (mV) with its trained trim, through rx_afe, at the
    lane's mismatch draw: the slicer bench's receiver and clocking, one slicer a receiver, its
    partner at its own trained trim with its clock low. cal is low, because its short after the
    coupling capacitors removes any test step at the pads."""
    codes = {"sa": trim_a, "sb": trim_b}
    other = {"sa": "sb", "sb": "sa"}
    print(f"offsets: bisecting both slicers' trip points at trims {trim_a} and {trim_b}", flush=True)
    searches = {unit: trim.moving_bisection_steps(0.0, HALF_WIDTH, RESOLUTION, LIMIT) for unit in codes}
    found = slicer.run_searches(slicer.Rounds(run, "offsets"), slicer.SINGLE, searches, lambda unit, level: (
        (draw, False, {"first": (unit, codes[unit]), "second": (other[unit], codes[other[unit]])}, level),
        ("first",)))
    return {unit[1]: sum(found[unit]) / 2 * 1e3 for unit in codes}

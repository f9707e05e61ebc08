"""Clock-to-data delay of the model"""

import math
from pathlib import Path

import numpy as np

STEPS = 1024
TABLES = ("route_tap", "clk_dly", "rx_duty", "trim")
NEEDED = ("ui_ps", "ser_mux2_ps", "tx_drv_ps", "tx_drv_amplitude_v", "tx_drv_edge_ps", "crdw_gain", "crdw_zero_ps",
          "crdw_pole_ps", "route_step_ps", "afe_gain", "afe_pole_ps", "afe_highpass_ps", "clock_lane_ps",
          "rx_clk_rcv_ps", "slicer_aperture_ps")


def read_parameters(path):
    """Scalars and tables of a model parameter file, as model/params.sv reads it. Returns
    (scalars, tables), each table a list of (index or code, value) in file order."""
    scalars, tables = {}, {name: [] for name in TABLES}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise ValueError(f"{path}: unreadable line {line!r}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise ValueError(f"{path}: a value is not finite in {line!r}")
        if words[0] in TABLES and len(numbers) == 2:
            tables[words[0]].append((numbers[0], numbers[1]))
        elif words[0] not in TABLES and len(numbers) == 1:
            if words[0] in scalars:
                raise ValueError(f"{path}: {words[0]} is given twice")
            scalars[words[0]] = numbers[0]
        else:
            raise ValueError(f"{path}: unreadable line {line!r}")

    # The old single duty offset stands for code 16
    if "ckb_offset_ps" in scalars and not tables["rx_duty"]:
        tables["rx_duty"] = [(16.0, scalars["ckb_offset_ps"])]
    missing = [name for name in NEEDED if name not in scalars]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    if [index for index, _ in tables["route_tap"]] != list(range(len(tables["route_tap"]))):
        raise ValueError(f"{path}: route taps missing or out of order")
    for name, least in (("route_tap", 8), ("clk_dly", 2), ("rx_duty", 1)):
        if len(tables[name]) < least:
            raise ValueError(f"{path} has fewer than {least} {name} lines")
        codes = [code for code, _ in tables[name]]
        if name != "route_tap" and any(later <= earlier for earlier, later in zip(codes, codes[1:])):
            raise ValueError(f"{path}: the {name} codes do not rise")
    return scalars, tables


def table_at(table, code):
    """A code's value in a (code, value) table, linear between codes and held at the ends."""
    codes, values = zip(*table)
    return float(np.interp(float(code), codes, values))


def first_order(signal, decay, mid_step):
    """The model's one-pole low pass on the 1 ps grid, with the input taken at mid-step or not."""
    output, state, previous = np.empty(len(signal)), 0.0, 0.0
    for index, value in enumerate(signal):
        state = decay * state + (1.0 - decay) * (0.5 * (value + previous) if mid_step else value)
        previous = value
        output[index] = state
    return output


def slicer_step(scalars, taps, steps=STEPS):
    """Step at the slicer input for a unit change of the driver's level, on the 1 ps grid, built as
    the model builds it: tx_drv's edge, crdw's zero-pole pair, the route's taps and rx_afe."""
    grid = np.arange(steps)
    drive = scalars["tx_drv_amplitude_v"] * (1.0 - np.exp(-grid / scalars["tx_drv_edge_ps"]))
    share = scalars["crdw_zero_ps"] / scalars["crdw_pole_ps"]
    lowpass = first_order(drive, math.exp(-1.0 / scalars["crdw_pole_ps"]), True)
    wire = scalars["crdw_gain"] * (share * drive + (1.0 - share) * lowpass)

    # Route: a triangle of one tap spacing, then the taps
    width = int(scalars["route_step_ps"])
    if width < 1 or width != scalars["route_step_ps"]:
        raise ValueError("route taps must lie a whole number of ps apart")
    triangle = 1.0 - np.abs(np.arange(1 - width, width)) / width
    smooth = np.convolve(wire, triangle)[width - 1:width - 1 + steps]
    far = np.zeros(steps)
    for index, tap in enumerate(taps):
        if index * width < steps:
            far[index * width:] += tap * smooth[:steps - index * width]

    # rx_afe: gain after its pole, less the coupling's low pass
    amplified = scalars["afe_gain"] * first_order(far, math.exp(-1.0 / scalars["afe_pole_ps"]), True)
    return amplified - first_order(amplified, math.exp(-1.0 / scalars["afe_highpass_ps"]), False)


def half_peak(step):
    """The first time (grid points) at which a step response reaches half its peak, linear
    between grid points."""
    step = np.asarray(step, dtype=float)
    peak = step.max()
    if not peak > 0:
        raise ValueError("the step response never rises")
    index = int(np.flatnonzero(step >= peak / 2)[0])
    if index == 0:
        return 0.0
    return index - 1 + (peak / 2 - step[index - 1]) / (step[index] - step[index - 1])


def clock_to_data(scalars, tables, delay_code, duty_code):
    """The clock path's and the data path's latencies from a TX ck8 edge (ps) and D, the first less
    the second and half a UI, at the given delay and duty codes.

    The data path ends at the slicer input's half-peak crossing: the last multiplexer, the
    driver's level change (ln 2 edge times before its crossing) and the step through crdw, the
    route and rx_afe. The clock path ends at each slicer's sampling instant: the clock lane,
    clk_fwd, clk_dly at the code and the aperture, with ck's rise moved by minus half the duty
    trim's change from code 16 and ckb's by plus half, ckb also by its own offset at code 16.
    D is the mean over the two slicers, and edges_ui is D in whole UI, the spacing of the ck8
    edges that send a bit and sample it."""
    for name, code, last in (("delay", delay_code, 63), ("duty", duty_code, 31)):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= last:
            raise ValueError(f"the {name} code must be a whole number from 0 to {last}, got {code!r}")
    taps = [tap for _, tap in tables["route_tap"]]
    data = (scalars["ser_mux2_ps"] + scalars["tx_drv_ps"] - math.log(2.0) * scalars["tx_drv_edge_ps"]
            + half_peak(slicer_step(scalars, taps)))
    reference = table_at(tables["rx_duty"], 16)
    shift = 0.5 * (table_at(tables["rx_duty"], duty_code) - reference)
    common = (scalars["clock_lane_ps"] + scalars["rx_clk_rcv_ps"] + table_at(tables["clk_dly"], delay_code)
              + scalars["slicer_aperture_ps"])
    clock_a, clock_b = common - shift, common + reference + shift
    ui = scalars["ui_ps"]
    delay = (clock_a + clock_b) / 2 - data - ui / 2
    edges = int(math.floor(delay / ui + 0.5))
    return {"data_ps": float(data), "clock_a_ps": clock_a, "clock_b_ps": clock_b, "delay_ps": float(delay),
            "edges_ui": edges, "edges_ps": edges * ui}


def from_file(path, delay_code, duty_code):
    """clock_to_data from a parameter file."""
    scalars, tables = read_parameters(path)
    return clock_to_data(scalars, tables, delay_code, duty_code)

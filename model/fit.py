"""Fit of the lane model to the block runs

Each function fits one block's equation set to the waveforms of the transmit block run, on the
model's 1 ps grid, and feeds the next block with its own fitted output, so that the errors of
the chain do not add up unseen. Times are in ps and voltages in V unless a name says otherwise.
"""

import argparse
import json
from pathlib import Path

import numpy as np

GRID_PS = 1.0
KNOT_PS = 4.0          # spacing of the route's pulse-response knots
KNOTS = 128            # 512 ps of route response, the model's tap limit
LN2 = float(np.log(2.0))


def first_order(signal, tau_ps):
    """Low pass 1 / (1 + s tau) on the 1 ps grid, the input taken at mid-step (as the model)."""
    decay = np.exp(-GRID_PS / tau_ps)
    output = np.empty_like(signal)
    state, previous = 0.0, 0.0
    for index, value in enumerate(signal):
        state = decay * state + (1.0 - decay) * 0.5 * (value + previous)
        previous = value
        output[index] = state
    return output


def driver_output(grid_ps, change_ps, change, amplitude_v, edge_ps):
    """tx_drv: amplitude * sum(change_k * (1 - exp(-(t - t_k) / edge))), with t_k set ln 2 edge
    times ahead of the measured zero crossing of each change (first-order edges)."""
    output = np.zeros_like(grid_ps)
    for moment, step in zip(change_ps - LN2 * edge_ps, change):
        age = grid_ps - moment
        later = age > 0
        output[later] += step * (1.0 - np.exp(-age[later] / edge_ps))
    return amplitude_v * output


def fit_driver(grid_ps, drive_v, change_ps, change):
    """Amplitude (V) and edge time constant (ps) of tx_drv: least squares over a grid of edges."""
    best = None
    for edge_ps in np.arange(1.0, 30.01, 0.5):
        shape = driver_output(grid_ps, change_ps, change, 1.0, edge_ps)
        amplitude = float(shape @ drive_v / (shape @ shape))
        error = float(np.sum((amplitude * shape - drive_v) ** 2))
        if best is None or error < best[0]:
            best = (error, amplitude, float(edge_ps))
    return {"tx_drv_amplitude_v": best[1], "tx_drv_edge_ps": best[2],
            "rms_mv": 1e3 * np.sqrt(best[0] / drive_v.size)}


def zero_pole(drive_v, gain, zero_ps, pole_ps):
    """crdw: W(s) = gain (1 + s zero) / (1 + s pole) = gain [zero/pole + (1 - zero/pole) / (1 + s pole)]."""
    ratio = zero_ps / pole_ps
    return gain * (ratio * drive_v + (1.0 - ratio) * first_order(drive_v, pole_ps))


def fit_crdw(drive_v, near_v):
    """Gain, zero and pole of crdw against the near-end pads: the gain in closed form for each
    zero and pole on a logarithmic grid, then a finer grid around the best pair."""
    def search(zeros, poles):
        best = None
        for zero_ps in zeros:
            for pole_ps in poles:
                shape = zero_pole(drive_v, 1.0, zero_ps, pole_ps)
                gain = float(shape @ near_v / (shape @ shape))
                error = float(np.sum((gain * shape - near_v) ** 2))
                if best is None or error < best[0]:
                    best = (error, gain, float(zero_ps), float(pole_ps))
        return best

    best = search(np.geomspace(100.0, 20000.0, 16), np.geomspace(100.0, 20000.0, 16))
    for _ in range(2):
        best = search(best[2] * np.geomspace(0.7, 1.43, 9), best[3] * np.geomspace(0.7, 1.43, 9))
    return {"crdw_gain": best[1], "crdw_zero_ps": best[2], "crdw_pole_ps": best[3],
            "rms_mv": 1e3 * np.sqrt(best[0] / near_v.size)}


def knot_basis(signal):
    """signal convolved with each hat function of the route's knot grid: columns of the fit."""
    width = int(KNOT_PS / GRID_PS)
    hat = 1.0 - np.abs(np.arange(-width + 1, width)) / width
    smooth = np.convolve(signal, hat)[width - 1: width - 1 + signal.size]
    columns = np.zeros((signal.size, KNOTS))
    for knot in range(KNOTS):
        shift = knot * width
        columns[shift:, knot] = smooth[: signal.size - shift]
    return columns


def fit_route(wire_v, far_v, ridge=1e-6):
    """route and pads: far(t) = sum_k knot_k smooth(t - k KNOT_PS), an FIR whose taps lie KNOT_PS
    apart and are linear in between (smooth is the wire convolved with the triangle of that
    linear piece), by ridge-regularised least squares."""
    columns = knot_basis(wire_v)
    scale = np.sum(columns ** 2, axis=0).mean()
    knots = np.linalg.solve(columns.T @ columns + ridge * scale * np.eye(KNOTS), columns.T @ far_v)
    model = columns @ knots
    return {"knots": knots, "far": model, "rms_mv": 1e3 * np.sqrt(np.mean((model - far_v) ** 2))}


def afe_output(far_v, gain, pole_ps, highpass_ps):
    """rx_afe: y = gain lowpass(x) - its own low pass of time constant highpass (the coupling)."""
    amplified = gain * first_order(far_v, pole_ps)
    return amplified - first_order(amplified, highpass_ps)


def fit_afe(far_v, slicer_v):
    """Gain, pole and coupling time constant of rx_afe against the slicer input. A constant
    offset is fitted beside them and not kept: the slicers' offsets come from calibration."""
    best = None
    for highpass_ps in np.geomspace(1000.0, 40000.0, 12):
        for pole_ps in np.arange(2.0, 60.1, 2.0):
            shape = afe_output(far_v, 1.0, pole_ps, highpass_ps)
            design = np.column_stack([shape, np.ones_like(shape)])
            (gain, offset), *_ = np.linalg.lstsq(design, slicer_v, rcond=None)
            error = float(np.sum((design @ [gain, offset] - slicer_v) ** 2))
            if best is None or error < best[0]:
                best = (error, float(gain), float(pole_ps), float(highpass_ps), float(offset))
    for highpass_ps in best[3] * np.geomspace(0.75, 1.33, 21):
        for pole_ps in best[2] + np.arange(-1.5, 1.6, 0.5):
            shape = afe_output(far_v, 1.0, pole_ps, highpass_ps)
            design = np.column_stack([shape, np.ones_like(shape)])
            (gain, offset), *_ = np.linalg.lstsq(design, slicer_v, rcond=None)
            error = float(np.sum((design @ [gain, offset] - slicer_v) ** 2))
            if error < best[0]:
                best = (error, float(gain), float(pole_ps), float(highpass_ps), float(offset))
    return {"afe_gain": best[1], "afe_pole_ps": best[2], "afe_highpass_ps": best[3],
            "offset_mv": 1e3 * best[4], "rms_mv": 1e3 * np.sqrt(best[0] / slicer_v.size)}


def serialiser_latency(ser_ps, div2_ps, period_ps):
    """ser_mux2 clock-to-output delay from the serialiser's latency: the last stage takes a nibble
    one 8 GHz period after the ck4 edge that sampled it, which came div2's delay after its ck8 edge."""
    return ser_ps - period_ps + div2_ps


def slicer_offset(code, trim_codes, trim_mv):
    """Whole-path offset (mV at the slicer input) that puts the model's calibration on the code
    that the transistor calibration found: halfway between the trim shifts of code and code + 1."""
    below = np.interp(code, trim_codes, trim_mv)
    if code < 63:
        above = np.interp(code + 1, trim_codes, trim_mv)
    else:
        above = below + below - np.interp(62, trim_codes, trim_mv)
    return -0.5 * (below + above)


def levels(bits):
    """Driver levels of the launched bits: +1 for a one, -1 for a zero, 0 in electrical idle."""
    bits = np.asarray(bits, dtype=float)
    if not np.all(np.isin(bits, (0.0, 0.5, 1.0))):
        raise ValueError("launched bits must be 0, 1 or 0.5 (idle)")
    return np.where(bits == 0.5, 0.0, 2.0 * bits - 1.0)


def level_changes(bit_times_ps, bit_levels):
    """Times (ps) and sizes of the driver's level changes, each at its bit's start."""
    previous = np.concatenate([[0.0], bit_levels[:-1]])
    changed = bit_levels != previous
    return bit_times_ps[changed], (bit_levels - previous)[changed]


def data_path(waves):
    """Fit tx_drv, crdw, the route and rx_afe in turn to the transmit block run's waveforms, up
    to the end of the last launched bit: the driver goes on after it with bits not recorded."""
    bit_ps = (waves["bit_times"] - waves["time"][0]) * 1e12
    change_ps, change = level_changes(bit_ps, levels(waves["bits"]))
    keep = (waves["time"] - waves["time"][0]) * 1e12 <= bit_ps[-1] + float(waves["ui"]) * 1e12
    waves = {name: waves[name][keep] for name in ("time", "drive", "near", "far", "slicer")}
    time_ps = (waves["time"] - waves["time"][0]) * 1e12
    if time_ps.size < 1000 or np.max(np.abs(np.diff(time_ps) - GRID_PS)) > 1e-6:
        raise ValueError("the block run's waveforms are not on a 1 ps grid, or too short")
    driver = fit_driver(time_ps, waves["drive"], change_ps, change)
    drive = driver_output(time_ps, change_ps, change, driver["tx_drv_amplitude_v"], driver["tx_drv_edge_ps"])
    crdw = fit_crdw(drive, waves["near"])
    wire = zero_pole(drive, crdw["crdw_gain"], crdw["crdw_zero_ps"], crdw["crdw_pole_ps"])
    route = fit_route(wire, waves["far"])
    far = route["far"]
    afe = fit_afe(far, waves["slicer"])
    slicer = afe_output(far, afe["afe_gain"], afe["afe_pole_ps"], afe["afe_highpass_ps"]) + 1e-3 * afe["offset_mv"]
    return {"driver": driver, "crdw": crdw, "route": route, "afe": afe, "slicer": slicer,
            "chain_rms_mv": 1e3 * float(np.sqrt(np.mean((slicer - waves["slicer"]) ** 2)))}


def duty_table(receiver):
    """(code, ckb offset in ps) rows of the RX clock's duty trim from the rx_clock block run. A
    run that predates the trim gives one offset, which is kept at code 16 with no slope, and a
    run of the training sweep gives one row, which has none either."""
    if "duty_codes" not in receiver:
        print("fit: the rx_clock block run has no duty table; rx_duty holds its single ckb offset at "
              "code 16 with no slope", flush=True)
        return [(16, float(receiver["ckb_offset_ps"]))]
    codes, offsets = list(receiver["duty_codes"]), list(receiver["ckb_offset_ps"])
    if not codes or len(codes) != len(offsets) or sorted(codes) != codes or len(set(codes)) != len(codes):
        raise ValueError(f"the rx_clock duty table is unusable: codes {codes}, offsets {offsets}")
    return [(int(code), float(offset)) for code, offset in zip(codes, offsets)]


def clock_lane_latency(transmit, receiver):
    """The forwarded clock's latency (ps) from the TX die's ck8 to the RX clock pads, taken from
    the bench clock's edge to the pads in the rx_clock run less the TX clock receiver's latency of
    the transmit run, so that the model's clock reaches the pads exactly when the run's did."""
    if "pad_after_source_ps" not in receiver:
        raise ValueError("the rx_clock block run does not follow the forwarded clock from the TX bench clock")
    return receiver["pad_after_source_ps"] - transmit["clock_rcv_ps"]


def parameters(measured, waves_path, destination, note=()):
    """The model's parameters from the block runs at one corner, written to destination in
    the form model/params.sv reads, after any note lines. Returns the values, the route taps
    and the fit quality."""
    waves = np.load(waves_path)
    chain = data_path(waves)
    transmit, receiver, slicer = measured["transmit"], measured["rx_clock"], measured["slicer"]
    period = 2 * float(waves["ui"]) * 1e12
    values = {
        "ui_ps": period / 2,
        "clock_period_ps": period,
        "tx_clk_rcv_ps": transmit["clock_rcv_ps"],
        "tx_div2_ps": transmit["div2_ps"],
        "tx_div2_reset_edges": transmit["div2_reset_edges"],
        "ser_mux2_ps": serialiser_latency(transmit["ser_ps"], transmit["div2_ps"], period),
        "tx_drv_ps": transmit["drv_ps"],
        "tx_drv_amplitude_v": chain["driver"]["tx_drv_amplitude_v"],
        "tx_drv_edge_ps": chain["driver"]["tx_drv_edge_ps"],
        "rp_code": 4,
        "crdw_gain": chain["crdw"]["crdw_gain"],
        "crdw_zero_ps": chain["crdw"]["crdw_zero_ps"],
        "crdw_pole_ps": chain["crdw"]["crdw_pole_ps"],
        "route_step_ps": KNOT_PS,
        "afe_gain": chain["afe"]["afe_gain"],
        "afe_pole_ps": chain["afe"]["afe_pole_ps"],
        "afe_highpass_ps": chain["afe"]["afe_highpass_ps"],
        "clock_lane_ps": clock_lane_latency(transmit, receiver),
        "rx_clk_rcv_ps": receiver["clock_rcv_ps"],
        "rx_div2_ps": receiver["div2_ps"],
        "rx_div2_reset_edges": receiver["div2_reset_edges"],
        "slicer_aperture_ps": slicer["slicer_aperture_ps"],
        "slicer_decision_ps": slicer["slicer_decision_ps"],
        "slicer_a_offset_mv": slicer_offset(slicer["sar_code_a"], slicer["trim_codes"], slicer["trim_mv"]),
        "slicer_b_offset_mv": slicer_offset(slicer["sar_code_b"], slicer["trim_codes"], slicer["trim_mv"]),
        "demux_capture_ps": receiver["demux_capture_ps"] + measured["demux"]["capture_after_node_ps"],
        "demux_output_ps": receiver["demux_capture_ps"] + 1.0,
    }
    knots = chain["route"]["knots"]
    duty = duty_table(receiver)
    lines = [f"# {line}" for line in note]
    lines += [f"# glarcwire model parameters, corner {measured['corner']}",
              "# written by model/fit.py from the block runs of the bench that runs the model"]
    lines += [f"{name} {value:.6g}" for name, value in values.items()]
    lines += [f"route_tap {index} {knot:.6g}" for index, knot in enumerate(knots)]
    lines += [f"clk_dly {code} {delay:.4f}" for code, delay in zip(receiver["delay_codes"], receiver["delay_ps"])]
    lines += [f"trim {code} {shift:.4f}" for code, shift in zip(slicer["trim_codes"], slicer["trim_mv"])]
    lines += [f"rx_duty {code} {offset:.4f}" for code, offset in duty]
    destination.write_text("\n".join(lines) + "\n")

    # The receiver's bit order needs ckb's offset, taken at mid-code: a duty code moves it by a
    # few ps at most, far inside the quarter period that the order allows
    values["ckb_offset_ps"] = float(np.interp(16, [code for code, _ in duty], [offset for _, offset in duty]))
    quality = {"driver_rms_mv": chain["driver"]["rms_mv"], "crdw_rms_mv": chain["crdw"]["rms_mv"],
               "route_rms_mv": chain["route"]["rms_mv"], "afe_rms_mv": chain["afe"]["rms_mv"],
               "chain_rms_mv": chain["chain_rms_mv"]}
    return {"values": values, "knots": knots, "quality": quality, "chain": chain}


def main():
    parser = argparse.ArgumentParser(description="Fit the lane model to a finished block run.")
    parser.add_argument("blocks", help="folder holding blocks.json and blocks.npz")
    parser.add_argument("destination", help="parameter file to write")
    parser.add_argument("--note", action="append", default=[], help="comment line to put first")
    args = parser.parse_args()
    folder = Path(args.blocks)
    measured = json.loads((folder / "blocks.json").read_text())
    result = parameters(measured, folder / "blocks.npz", Path(args.destination), args.note)
    for name, value in result["quality"].items():
        print(f"fit: {name} {value:.3f}")
    print(f"fit: wrote {args.destination}")


if __name__ == "__main__":
    main()

"""Route S-parameters and pulse response from ngspice data"""

from pathlib import Path

import numpy as np


class DataError(ValueError):
    """A data file is missing, truncated or garbled."""


def read_columns(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    names lists the vectors after the scale; a vector written as real and
    imaginary columns (two columns under the same name) comes back complex.
    Returns a dict from the scale's name and each vector name to an array.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise DataError(f"{path}: {len(lines)} lines, too short")
    header = lines[0].split()

    # Header against the expected vectors
    layout, position = [], 1
    for name in names:
        width = 2 if header[position + 1:position + 2] == [name] else 1
        if header[position:position + 1] != [name]:
            raise DataError(f"{path}: column {position} is not {name}")
        layout.append((name, position, width))
        position += width
    if position != len(header):
        raise DataError(f"{path}: {len(header)} columns in the header, expected {position}")

    # Rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise DataError(f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise DataError(f"{path}: line {number}: {error}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: value not finite")

    columns = {header[0]: table[:, 0]}
    for name, position, width in layout:
        columns[name] = table[:, position] + 1j * table[:, position + 1] if width == 2 else table[:, position]
    return columns


def check_grid(values, first, last, tolerance=1e-6):
    """Raise DataError unless values run on a uniform grid from first to last."""
    values = np.asarray(values)
    step = np.diff(values)
    if values.size < 2 or np.any(step <= 0):
        raise DataError("grid not increasing")
    span = abs(last - first)
    if abs(values[0] - first) > tolerance * span or abs(values[-1] - last) > tolerance * span:
        raise DataError(f"grid runs {values[0]:g} to {values[-1]:g}, expected {first:g} to {last:g}")
    if np.max(np.abs(step - step.mean())) > 1e-3 * step.mean():
        raise DataError("grid not uniform")
    return step.mean()


def sdd(source_p, source_n, port_p, port_n):
    """Differential S-parameter from the driven port to an observed port.

    Every wire end sees the reference impedance Z0 (the driven ends through
    their sources, of open-circuit voltages source_p and source_n), so the
    incident differential wave is (source_p - source_n)/(2*sqrt(2*Z0)) and the
    wave leaving the observed port is (port_p - port_n)/sqrt(2*Z0). The ratio is
    2*(port_p - port_n)/(source_p - source_n) with a 2*Z0 differential reference.
    """
    return 2 * (np.asarray(port_p) - np.asarray(port_n)) / (np.asarray(source_p) - np.asarray(source_n))


def value_at(freq, response, at):
    """Complex response at one frequency, interpolated linearly."""
    freq = np.asarray(freq)
    if not freq[0] <= at <= freq[-1]:
        raise DataError(f"{at:g} Hz lies outside the sweep")
    return np.interp(at, freq, response.real) + 1j * np.interp(at, freq, response.imag)


def loss_db(freq, response, at):
    """Insertion loss in positive dB at one frequency."""
    return -20 * np.log10(abs(value_at(freq, response, at)))


def worst_db(freq, response, low, high):
    """Largest magnitude (dB) of a response between two frequencies, both included."""
    freq = np.asarray(freq)
    band = (freq >= low) & (freq <= high)
    if np.count_nonzero(band) < 2:
        raise DataError("fewer than two points in the band")
    return float(20 * np.log10(np.max(np.abs(np.asarray(response)[band]))))


def group_delay(freq, response, low, high):
    """Mean group delay (s) between two frequencies, from the slope of the unwrapped phase."""
    freq = np.asarray(freq)
    band = (freq >= low) & (freq <= high)
    if np.count_nonzero(band) < 2:
        raise DataError("fewer than two points in the delay band")
    phase = np.unwrap(np.angle(response))[band]
    return -np.polyfit(2 * np.pi * freq[band], phase, 1)[0]


def transfer_on_grid(freq, transfer, grid):
    """Transfer function on another frequency grid.

    Below the first swept point it runs linearly to the real DC value taken
    from that point, and above the last one it is zero, so the sweep must
    reach well past the drive's spectrum.
    """
    freq = np.concatenate([[0.0], np.asarray(freq)])
    transfer = np.concatenate([[transfer[0].real], np.asarray(transfer)])
    inside = grid <= freq[-1]
    result = np.zeros(grid.size, dtype=complex)
    result[inside] = (np.interp(grid[inside], freq, transfer.real)
                      + 1j * np.interp(grid[inside], freq, transfer.imag))
    return result


def predicted_response(freq, transfer, drive, step):
    """Response to a sampled drive, from the transfer function by FFT.

    drive is sampled every step seconds from t = 0 and must settle to zero
    with the response inside its window; it is padded to twice its length so
    that the tail does not wrap round.
    """
    drive = np.asarray(drive, dtype=float)
    size = 2 * drive.size
    spectrum = np.fft.rfft(drive, size)
    grid = np.fft.rfftfreq(size, step)
    return np.fft.irfft(spectrum * transfer_on_grid(freq, transfer, grid), size)[:drive.size]


def pulse_error_pct(simulated, predicted):
    """Largest difference between two responses, in % of the simulated peak."""
    simulated = np.asarray(simulated)
    peak = np.max(np.abs(simulated))
    if not peak > 0:
        raise DataError("simulated response is zero")
    return 100 * np.max(np.abs(simulated - np.asarray(predicted))) / peak

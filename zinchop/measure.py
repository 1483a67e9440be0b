"""Figures of the modulator benches, read from ngspice wrdata tables."""

import math

import numpy as np

FULL_SCALE_PEAK = 0.4  # V differential, so +0.5 FS is +0.2 V between INP and INN


class MeasureError(Exception):
    pass


def read_table(path, columns, min_rows=2):
    """Read a wrdata table written with wr_vecnames and wr_singlescale.

    Returns a dict of column name to array. Every named column must be present,
    every row complete and numeric, and time strictly increasing.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")

    header = [name.lower() for name in lines[0]]
    for name in columns:
        if name.lower() not in header:
            raise MeasureError(f"{path} has no column {name} (has {' '.join(header)})")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {error}") from error
    if len(rows) < min_rows:
        raise MeasureError(f"{path} has {len(rows)} rows, needs {min_rows}")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    table = {name: data[:, header.index(name.lower())] for name in columns}
    if "time" in table and np.any(np.diff(table["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return table


def sample(time, values, instants):
    """Values at the given instants, by linear interpolation inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError(
            f"sample instants {instants.min():.4g} to {instants.max():.4g} s "
            f"leave the record {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(instants, time, values)


def logic_levels(voltages, vdd):
    """+1 above 70 % of vdd, -1 below 30 %; anything between is an undecided bit."""
    voltages = np.asarray(voltages, dtype=float)
    high = voltages > 0.7 * vdd
    low = voltages < 0.3 * vdd
    undecided = np.flatnonzero(~(high | low))
    if undecided.size:
        raise MeasureError(
            f"{undecided.size} samples between logic levels, first at index {undecided[0]} "
            f"({voltages[undecided[0]]:.3f} V)")
    return np.where(high, 1, -1)


def density_error(bits, differential_input):
    """|mean of the +-1 bitstream - mean differential input / full-scale peak|, in FS."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise MeasureError("no bits")
    if not np.all(np.isin(bits, (-1, 1))):
        raise MeasureError("bits must be +1 or -1")
    input_fs = float(np.mean(differential_input)) / FULL_SCALE_PEAK
    return abs(float(np.mean(bits)) - input_fs), float(np.mean(bits)), input_fs


def edges_per_period(time, phases, period_starts, vdd):
    """Count threshold crossings of every phase inside each period.

    period_starts holds N + 1 instants that bound N periods. Returns an array of N
    counts, all phases added, so a correct chopping sequence gives exactly one in
    every period.
    """
    period_starts = np.asarray(period_starts, dtype=float)
    if period_starts.size < 2:
        raise MeasureError("need at least one whole period")
    counts = np.zeros(period_starts.size - 1, dtype=int)
    for values in phases:
        above = np.asarray(values) > vdd / 2
        crossings = np.flatnonzero(above[1:] != above[:-1])
        # crossing instant taken at the later point of the pair
        instants = time[crossings + 1]
        inside = (instants >= period_starts[0]) & (instants < period_starts[-1])
        index = np.searchsorted(period_starts, instants[inside], side="right") - 1
        np.add.at(counts, index, 1)
    return counts


def average_power(time, pairs, start, stop):
    """Mean of the sum of v*i over [start, stop] for (voltage, current) pairs.

    Currents are taken as delivered by the sources (positive out of the source).
    """
    if not start < stop:
        raise MeasureError("empty power window")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("power window leaves the record")
    grid = np.linspace(start, stop, 20001)
    total = np.zeros_like(grid)
    for voltage, current in pairs:
        total += np.interp(grid, time, voltage) * np.interp(grid, time, current)
    return float(np.trapezoid(total, grid) / (stop - start))


def window_means(time, values, starts, stops):
    """Time average of a piecewise-linear record over each [start, stop] window."""
    starts = np.atleast_1d(np.asarray(starts, dtype=float))
    stops = np.atleast_1d(np.asarray(stops, dtype=float))
    if starts.size == 0 or starts.shape != stops.shape:
        raise MeasureError("windows need as many starts as stops, and at least one")
    if np.any(stops <= starts):
        raise MeasureError("empty averaging window")
    if starts.min() < time[0] or stops.max() > time[-1]:
        raise MeasureError("averaging window leaves the record")
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])

    def integral(instants):
        index = np.clip(np.searchsorted(time, instants, side="right") - 1, 0, time.size - 2)
        inside = np.interp(instants, time, values)
        return area[index] + (instants - time[index]) * (values[index] + inside) / 2

    return (integral(stops) - integral(starts)) / (stops - starts)


def worst(values, largest=True):
    """The worst of several figures: the largest, or the smallest."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no figures to pick from")
    if any(math.isnan(value) for value in values):
        raise MeasureError("a figure is not a number")
    return max(values) if largest else min(values)

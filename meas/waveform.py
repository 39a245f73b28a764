"""Reading ngspice `wrdata` files and taking held samples of a clocked output."""
import math
from pathlib import Path

import numpy as np

from . import MeasureError


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file as {name: array}, with 'time' first.

    wrdata writes a time column before each vector; `names` lists the vectors in the order written.
    Every time column must be the same, and every value a finite number.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
    width = 2 * len(names)
    if len(rows) < 3 or any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: expected at least 3 rows of {width} numbers (time and value of {', '.join(names)})")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not a finite number")
    time = table[:, 0]
    if any(not np.array_equal(time, table[:, 2 * k]) for k in range(len(names))):
        raise MeasureError(f"{path}: the vectors were not written on one time axis")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {"time": time} | {name: table[:, 2 * k + 1] for k, name in enumerate(names)}


def held_samples(time, value, first, period, count=None):
    """The value at first + n * period for n = 0, 1, ..., interpolated linearly, within the record."""
    if period <= 0:
        raise MeasureError("the sampling period must be positive")
    last = time[-1] if count is None else first + (count - 1) * period
    if first < time[0] or last > time[-1] * (1 + 1e-12):
        raise MeasureError(f"samples from {first:g} s to {last:g} s lie outside the record ({time[0]:g} to {time[-1]:g} s)")
    n = int(math.floor((last - first) / period + 1e-9)) + 1
    return np.interp(first + period * np.arange(n), time, value)


def mean_over_periods(time, value, start, period, periods):
    """The mean of a waveform over whole periods from start, by the trapezoid rule on its own points."""
    if periods < 1 or period <= 0:
        raise MeasureError("the mean needs at least one whole period")
    stop = start + periods * period
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError(f"the window {start:g} s to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))

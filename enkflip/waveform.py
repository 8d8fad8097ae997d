import math
from pathlib import Path

import numpy as np

from . import MeasurementError


class Waveforms:
    """Columns of one ngspice wrdata table, written with wr_singlescale and wr_vecnames."""

    def __init__(self, names, rows, source="table"):
        self.source = source
        self.names = [name.lower() for name in names]
        data = np.asarray(rows, dtype=float)
        if data.ndim != 2 or data.shape[0] < 2:
            raise MeasurementError(f"{source}: fewer than two rows of data")
        if data.shape[1] != len(self.names):
            raise MeasurementError(f"{source}: {data.shape[1]} columns under {len(self.names)} names")
        if not np.all(np.isfinite(data)):
            raise MeasurementError(f"{source}: a value is not finite")
        self.data = data
        self.time = data[:, 0]
        if np.any(np.diff(self.time) < 0):
            raise MeasurementError(f"{source}: time runs backwards")

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.names:
            raise MeasurementError(f"{self.source}: no column {name} (has {', '.join(self.names)})")
        return self.data[:, self.names.index(key)]

    def at(self, name, time):
        if not self.time[0] <= time <= self.time[-1]:
            raise MeasurementError(f"{self.source}: {time:g} s lies outside the run")
        return float(np.interp(time, self.time, self[name]))


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty waveform file")
    names, rows = lines[0], []
    if names[0].lower() != "time":
        raise MeasurementError(f"{path}: the first column is {names[0]}, not time")
    for number, words in enumerate(lines[1:], start=2):
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path}: line {number} is not numeric") from None
        if len(words) != len(names):
            raise MeasurementError(f"{path}: line {number} has {len(words)} values under {len(names)} names")
    return Waveforms(names, rows, str(path))


def window(time, values, start, stop):
    """Samples inside [start, stop], with the ends interpolated in."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return t, y


def integral(time, values, start, stop):
    t, y = window(time, values, start, stop)
    return float(np.trapezoid(y, t)) if hasattr(np, "trapezoid") else float(np.trapz(y, t))


def mean(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def finite(value, what):
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is not finite")
    return value

"""Reading ngspice wrdata files written with wr_singlescale and wr_vecnames."""
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    """A waveform or measurement that cannot give a figure."""


@dataclass
class Waveform:
    time: np.ndarray
    columns: dict

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise MeasurementError(f"no column {name!r}; have {', '.join(self.columns)}") from None

    def window(self, start, stop):
        keep = (self.time >= start) & (self.time <= stop)
        return Waveform(self.time[keep], {k: v[keep] for k, v in self.columns.items()})


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no samples")

    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasurementError(f"{path}: first line must name the columns, starting with time")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line!r}") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite sample")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return Waveform(time, {n: data[:, i] for i, n in enumerate(names) if i})


def resample(time, value, step):
    """Uniform grid for spectra; ngspice steps are adaptive."""
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, value)

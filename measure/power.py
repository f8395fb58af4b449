"""Supply power over whole periods."""
import numpy as np

from .waveform import MeasurementError


def mean_power(time, current, vdd, start, periods, period):
    """Mean of vdd times the supply current over an integer number of periods."""
    if periods < 1 or int(periods) != periods:
        raise MeasurementError("power needs a whole number of periods")
    stop = start + periods * period
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 2 or time[0] > start or time[-1] < stop:
        raise MeasurementError("current waveform does not cover the power window")
    grid = np.linspace(start, stop, int(periods * period / 0.5e-12) + 1)
    sampled = np.interp(grid, time, current)
    return vdd * np.trapezoid(sampled, grid) / (stop - start)

"""Threshold crossings and tap timing."""
import numpy as np

from .waveform import MeasurementError


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, linearly interpolated."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def tap_intervals(edge_times):
    """Adjacent intervals of one cycle's tap edges, ck0 to ck16 in order."""
    edges = np.asarray(edge_times, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise MeasurementError("need at least two tap edges")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError("a tap edge is missing")
    intervals = np.diff(edges)
    if np.any(intervals <= 0):
        raise MeasurementError("tap edges are out of order")
    return intervals


def line_delays(ck0_edges, ck16_edges):
    """Delay from each ck0 edge to the ck16 edge it launched.

    The line passes edges in order, so the k-th ck16 edge after enable
    belongs to the k-th ck0 edge. Returns the delays and the phase errors
    against the next ck0 edge (positive: ck16 late, line too long).
    """
    ck0 = np.asarray(ck0_edges, dtype=float)
    ck16 = np.asarray(ck16_edges, dtype=float)
    if ck0.size < 2 or ck16.size < 1:
        raise MeasurementError("too few ck0 or ck16 edges")
    if ck16[0] <= ck0[0]:
        raise MeasurementError("first ck16 edge comes before the first ck0 edge")
    count = min(ck0.size - 1, ck16.size)
    delays = ck16[:count] - ck0[:count]
    errors = ck16[:count] - ck0[1:count + 1]
    return delays, errors

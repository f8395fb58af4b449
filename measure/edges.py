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


def line_delays(tap_edges):
    """Delay from ck0 to each ck16 edge, traced back through intermediate taps.

    tap_edges holds the rising edges of ck0, some intermediate taps and ck16,
    in line order, with each section shorter than one period, so the edge
    that launched a later one is the latest edge before it on the tap ahead.
    Tracing by time keeps the pairing right when the line swallows an edge
    during start-up. Returns the ck16 edge times, the delays and the phase
    errors against the ck0 edge that follows the launching one (positive:
    ck16 late, line too long).
    """
    taps = [np.asarray(edges, dtype=float) for edges in tap_edges]
    if len(taps) < 2 or any(edges.ndim != 1 for edges in taps):
        raise MeasurementError("need edges of ck0 and ck16 at least")
    if taps[0].size < 2 or taps[-1].size < 1:
        raise MeasurementError("too few ck0 or ck16 edges")

    ends, delays, errors = [], [], []
    for end in taps[-1]:
        origin = end
        for edges in reversed(taps[:-1]):
            earlier = edges[edges < origin]
            if earlier.size == 0:
                origin = None
                break
            origin = earlier[-1]
        if origin is None:
            continue
        following = taps[0][taps[0] > origin]
        if following.size == 0:
            continue
        ends.append(end)
        delays.append(end - origin)
        errors.append(end - following[0])
    if not ends:
        raise MeasurementError("no ck16 edge traces back to a ck0 edge")
    return np.array(ends), np.array(delays), np.array(errors)


def slope_at(time, value, at):
    """dV/dt at one instant, from the samples either side of it."""
    time = np.asarray(time, dtype=float)
    index = int(np.searchsorted(time, at))
    if index < 1 or index >= time.size:
        raise MeasurementError(f"no samples around {at:.4g} s")
    return (value[index] - value[index - 1]) / (time[index] - time[index - 1])


def launched_taps(time, taps, level, start):
    """Rising edges of ck0 to ck16 launched by the first ck0 edge after start.

    taps holds the 17 tap waveforms in line order; each edge is the first one
    on its tap after the edge of the tap ahead.
    """
    if len(taps) != 17:
        raise MeasurementError(f"need 17 tap waveforms, have {len(taps)}")
    ck0 = crossings(time, taps[0], level)
    ck0 = ck0[ck0 > start]
    if ck0.size == 0:
        raise MeasurementError(f"no ck0 edge after {start * 1e9:.2f} ns")
    found = [ck0[0]]
    for tap in range(1, 17):
        rising = crossings(time, taps[tap], level)
        later = rising[rising > found[-1]]
        if later.size == 0:
            raise MeasurementError(f"no ck{tap} edge after ck{tap - 1}")
        found.append(later[0])
    return np.array(found)

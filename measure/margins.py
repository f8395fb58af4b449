"""Setup and hold of a rising-edge flop, from its clock and data edges."""
import numpy as np

from .waveform import MeasurementError


def flop_margins(clock_edges, data_edges, period):
    """Smallest setup and hold over every data edge.

    A data edge's setup is the time to the next rising clock edge, its hold the
    time since the clock edge before it. Edges with no clock edge within one
    period on that side are left out of that side. Returns (setup, hold), with
    inf for a side that no data edge has.
    """
    clocks = np.asarray(clock_edges, dtype=float)
    data = np.asarray(data_edges, dtype=float)
    if clocks.ndim != 1 or data.ndim != 1:
        raise MeasurementError("clock and data edges must be lists of times")
    if clocks.size == 0:
        raise MeasurementError("no clock edge")
    if data.size == 0:
        raise MeasurementError("no data edge")
    if not (np.all(np.isfinite(clocks)) and np.all(np.isfinite(data))):
        raise MeasurementError("an edge time is not finite")
    clocks = np.sort(clocks)

    setup, hold = np.inf, np.inf
    for edge in data:
        after = clocks[clocks >= edge]
        before = clocks[clocks < edge]
        if after.size and after[0] - edge < period:
            setup = min(setup, after[0] - edge)
        if before.size and edge - before[-1] < period:
            hold = min(hold, edge - before[-1])
    return setup, hold

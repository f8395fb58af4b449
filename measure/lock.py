"""Lock time, fundamental check and overshoot from ck0, ck16 and the lock pin."""
from dataclasses import dataclass

import numpy as np

from .edges import crossings, line_delays
from .waveform import MeasurementError

ALIGNED_PS = 12.0
FALSE_LOCK_PS = 90.0
FALSE_LOCK_CYCLES = 999


@dataclass
class LockResult:
    lock_cycles: float
    delay_periods: float
    overshoot_ps: float
    false_lock: bool
    aligned_cycle: int
    lock_rise: float


def analyse(ck0_edges, ck16_edges, lock_time, lock_value, release, period, threshold, stop=None):
    """Figures of one start-up from reset release.

    The line counts as locked from the first ck16 edge after which every
    phase error stays within ALIGNED_PS. lock_cycles is the later of that
    edge and the last rise of the lock pin, in periods after release. If the
    pin is ever high while a phase error exceeds FALSE_LOCK_PS, lock_cycles
    is FALSE_LOCK_CYCLES, which no limit passes.
    """
    ck0 = np.asarray(ck0_edges, dtype=float)
    ck16 = np.asarray(ck16_edges, dtype=float)
    if stop is not None:
        ck0 = ck0[ck0 <= stop]
        ck16 = ck16[ck16 <= stop]
    ck0 = ck0[ck0 >= release]
    ck16 = ck16[ck16 > ck0[0]] if ck0.size else ck16
    delays, errors = line_delays(ck0, ck16)
    edge_time = ck16[: errors.size]
    errors_ps = errors * 1e12

    outside = np.nonzero(np.abs(errors_ps) > ALIGNED_PS)[0]
    aligned = 0 if outside.size == 0 else int(outside[-1]) + 1
    if aligned >= errors.size:
        raise MeasurementError("the line never stays within the lock window")

    lock_time = np.asarray(lock_time, dtype=float)
    lock_value = np.asarray(lock_value, dtype=float)
    if lock_time.size < 2:
        raise MeasurementError("no lock waveform")
    rises = crossings(lock_time, lock_value, threshold, rising=True)
    rises = rises[rises >= release]
    high_at_end = lock_value[-1] > threshold
    if rises.size == 0 or not high_at_end:
        raise MeasurementError("the lock pin does not rise and stay high")
    lock_rise = rises[-1]

    high = np.interp(edge_time, lock_time, lock_value) > threshold
    false_lock = bool(np.any(high & (np.abs(errors_ps) > FALSE_LOCK_PS)))

    locked_at = max(edge_time[aligned], lock_rise)
    cycles = (locked_at - release) / period
    if false_lock:
        cycles = FALSE_LOCK_CYCLES

    start_sign = np.sign(errors_ps[0])
    crossed = np.nonzero(np.sign(errors_ps) != start_sign)[0]
    overshoot = 0.0
    if start_sign != 0 and crossed.size:
        overshoot = max(0.0, float(np.max(-start_sign * errors_ps[crossed[0]:])))

    delay_periods = float(np.mean(delays[aligned:]) / period)
    return LockResult(cycles, delay_periods, overshoot, false_lock, aligned, lock_rise)

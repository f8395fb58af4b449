"""Lock time, fundamental check and overshoot from ck0, ck16 and the lock pin."""
from dataclasses import dataclass

import numpy as np

from .edges import crossings, line_delays
from .waveform import MeasurementError

ALIGNED_PS = 12.0
FALSE_LOCK_PS = 90.0
FALSE_LOCK_CYCLES = 999
NO_LOCK_CYCLES = 999
SETTLED_CYCLES = 8
START_CYCLES = 8


@dataclass
class LockResult:
    lock_cycles: float
    delay_periods: float
    overshoot_ps: float
    false_lock: bool
    aligned_cycle: int
    lock_rise: float


def analyse(tap_edges, lock_time, lock_value, release, period, threshold, stop=None):
    """Figures of one start-up from reset release.

    tap_edges holds rising edges of ck0, intermediate taps and ck16, as
    edges.line_delays takes them.

    The line counts as locked from the first ck16 edge after which every
    phase error stays within ALIGNED_PS. lock_cycles is the later of that
    edge and the last rise of the lock pin, in periods after release. If the
    pin is ever high while a phase error exceeds FALSE_LOCK_PS, lock_cycles
    is FALSE_LOCK_CYCLES, which no limit passes. A line that never stays
    within ALIGNED_PS, or a pin that does not rise and stay high, gives
    NO_LOCK_CYCLES, and the delay is then taken over the last SETTLED_CYCLES.
    """
    taps = [np.asarray(edges, dtype=float) for edges in tap_edges]
    if stop is not None:
        taps = [edges[edges <= stop] for edges in taps]
    taps[0] = taps[0][taps[0] >= release]
    edge_time, delays, errors = line_delays(taps)
    errors_ps = errors * 1e12
    outside = np.nonzero(np.abs(errors_ps) > ALIGNED_PS)[0]
    aligned = 0 if outside.size == 0 else int(outside[-1]) + 1
    settled = aligned < errors.size

    lock_time = np.asarray(lock_time, dtype=float)
    lock_value = np.asarray(lock_value, dtype=float)
    if lock_time.size < 2:
        raise MeasurementError("no lock waveform")
    rises = crossings(lock_time, lock_value, threshold, rising=True)
    rises = rises[rises >= release]
    high_at_end = lock_value[-1] > threshold
    pin_locked = rises.size > 0 and high_at_end
    lock_rise = rises[-1] if pin_locked else float("nan")

    high = np.interp(edge_time, lock_time, lock_value) > threshold
    false_lock = bool(np.any(high & (np.abs(errors_ps) > FALSE_LOCK_PS)))

    if settled and pin_locked:
        cycles = (max(edge_time[aligned], lock_rise) - release) / period
    else:
        cycles = NO_LOCK_CYCLES
        aligned = max(0, errors.size - SETTLED_CYCLES)
    if false_lock:
        cycles = FALSE_LOCK_CYCLES

    # the median of the first cycles, because a line that starts from a
    # stalled bias passes its first edges late whatever the start-up error
    start_sign = np.sign(np.median(errors_ps[:START_CYCLES]))
    crossed = np.nonzero(np.sign(errors_ps) == -start_sign)[0]
    started = np.nonzero(np.sign(errors_ps) == start_sign)[0]
    crossed = crossed[crossed > started[0]] if started.size else crossed[:0]
    overshoot = 0.0
    if start_sign != 0 and crossed.size:
        overshoot = max(0.0, float(np.max(-start_sign * errors_ps[crossed[0]:])))

    delay_periods = float(np.mean(delays[aligned:]) / period)
    return LockResult(cycles, delay_periods, overshoot, false_lock, aligned, lock_rise)


@dataclass
class HoldResult:
    rise_cycles: float
    drops: int
    restarts: int

    @property
    def held(self):
        return self.rise_cycles != NO_LOCK_CYCLES and self.drops == 0 and self.restarts == 0


def hold(time, lock_value, preset_value, threshold, release, period):
    """Whether the lock pin stays high from its first rise to the end of the run.

    rise_cycles is the first rise after release in periods, NO_LOCK_CYCLES if
    the pin never rises. drops counts the pin's falls after that rise, and
    restarts the rises of preset after its first fall, each a restart of the
    loop by the controller, wherever in the run.
    """
    time = np.asarray(time, dtype=float)
    lock_value = np.asarray(lock_value, dtype=float)
    preset_value = np.asarray(preset_value, dtype=float)
    if time.size < 2 or lock_value.shape != time.shape or preset_value.shape != time.shape:
        raise MeasurementError("the lock and preset waveforms must have one sample a time point")
    if not (np.all(np.isfinite(lock_value)) and np.all(np.isfinite(preset_value))):
        raise MeasurementError("a lock or preset sample is not finite")
    if time[-1] <= release:
        raise MeasurementError("the run ends before release")
    rises = crossings(time, lock_value, threshold, rising=True)
    rises = rises[rises >= release]
    if rises.size == 0:
        rise_cycles, drops = NO_LOCK_CYCLES, 0
    else:
        rise_cycles = (rises[0] - release) / period
        falls = crossings(time, lock_value, threshold, rising=False)
        drops = int(np.count_nonzero(falls > rises[0]))
    preset_falls = crossings(time, preset_value, threshold, rising=False)
    preset_rises = crossings(time, preset_value, threshold, rising=True)
    restarts = 0
    if preset_falls.size:
        restarts = int(np.count_nonzero(preset_rises > preset_falls[0]))
    return HoldResult(rise_cycles, drops, restarts)

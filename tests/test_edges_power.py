import numpy as np
import pytest

from measure import edges, lock, power
from measure.waveform import MeasurementError, read_wrdata

PERIOD = 960e-12


def ramp_clock(delay, period=PERIOD, cycles=4, step=1e-12, edge=20e-12):
    time = np.arange(0.0, cycles * period, step)
    phase = np.mod(time - delay, period)
    high = np.clip(phase / edge, 0, 1)
    low = np.clip(1 - (phase - period / 2) / edge, 0, 1)
    value = np.where(phase < period / 2, high, low)
    value[time < delay] = 0.0
    return time, 1.2 * value


def test_rising_and_falling_crossings():
    time, value = ramp_clock(100e-12)
    rising = edges.crossings(time, value, 0.6, rising=True)
    falling = edges.crossings(time, value, 0.6, rising=False)
    assert rising[0] == pytest.approx(110e-12, abs=0.5e-12)
    assert falling[0] == pytest.approx(100e-12 + 480e-12 + 10e-12, abs=0.5e-12)


def test_tap_intervals_keep_order():
    intervals = edges.tap_intervals([0, 55e-12, 120e-12, 185e-12])
    assert intervals * 1e12 == pytest.approx([55, 65, 65])
    with pytest.raises(MeasurementError):
        edges.tap_intervals([0, 60e-12, 50e-12])
    with pytest.raises(MeasurementError):
        edges.tap_intervals([0, np.nan])


def test_line_delay_sign():
    ck0 = np.arange(10) * PERIOD
    long_line = edges.line_delays([ck0, ck0 + 490e-12, ck0[:9] + PERIOD + 20e-12])[2]
    short_line = edges.line_delays([ck0, ck0 + 470e-12, ck0[:9] + PERIOD - 20e-12])[2]
    assert long_line * 1e12 == pytest.approx([20] * 9)
    assert short_line * 1e12 == pytest.approx([-20] * 9)


def test_line_delay_survives_a_swallowed_edge():
    ck0 = np.arange(12) * PERIOD
    ck8 = np.delete(ck0 + 500e-12, 3)
    ck16 = np.delete(ck0[:11] + PERIOD + 30e-12, 3)
    ends, delays, errors = edges.line_delays([ck0, ck8, ck16])
    assert ends.size == 10
    assert delays * 1e12 == pytest.approx([990] * 10)
    assert errors * 1e12 == pytest.approx([30] * 10)


def test_line_delay_needs_both_ends():
    ck0 = np.arange(5) * PERIOD
    with pytest.raises(MeasurementError):
        edges.line_delays([ck0])
    with pytest.raises(MeasurementError):
        edges.line_delays([ck0, ck0[:0]])


def acquisition(errors_ps, lock_rise_cycle, period=PERIOD):
    count = len(errors_ps)
    ck0 = np.arange(count + 1) * period
    ck16 = ck0[:count] + period + np.asarray(errors_ps) * 1e-12
    ck8 = (ck0[:count] + ck16) / 2
    time = np.linspace(0, (count + 1) * period, 20 * (count + 1))
    value = np.where(time >= lock_rise_cycle * period, 1.2, 0.0)
    return [ck0, ck8, ck16], time, value


def test_lock_from_short_line():
    errors = list(np.linspace(-300, -20, 30)) + [8, 3, -2, 1] + [0] * 30
    taps, time, value = acquisition(errors, 50)
    result = lock.analyse(taps, time, value, 0.0, PERIOD, 0.6)
    assert result.aligned_cycle == 30
    assert result.lock_cycles == pytest.approx(50, abs=0.05)
    assert result.overshoot_ps == pytest.approx(8)
    assert result.delay_periods == pytest.approx(1.0, abs=0.001)
    assert not result.false_lock


def test_lock_takes_later_of_alignment_and_pin():
    errors = list(np.linspace(-80, -20, 60)) + [0] * 30
    taps, time, value = acquisition(errors, 20)
    result = lock.analyse(taps, time, value, 0.0, PERIOD, 0.6)
    assert result.lock_cycles == pytest.approx(61, abs=0.05)
    assert not result.false_lock
    errors = list(np.linspace(-30, -13, 20)) + [0] * 40
    taps, time, value = acquisition(errors, 45)
    result = lock.analyse(taps, time, value, 0.0, PERIOD, 0.6)
    assert result.lock_cycles == pytest.approx(45, abs=0.05)


def test_false_lock_fails_the_figure():
    errors = list(np.linspace(-300, -150, 20)) + list(np.linspace(-150, 0, 20)) + [0] * 20
    taps, time, value = acquisition(errors, 10)
    result = lock.analyse(taps, time, value, 0.0, PERIOD, 0.6)
    assert result.lock_cycles == lock.FALSE_LOCK_CYCLES


def test_lock_never_aligned_fails():
    errors = list(np.linspace(-300, -100, 40)) + [25] * 20
    taps, time, value = acquisition(errors, 10)
    result = lock.analyse(taps, time, value, 0.0, PERIOD, 0.6)
    assert result.lock_cycles == lock.NO_LOCK_CYCLES
    assert result.delay_periods == pytest.approx(1 + 25e-12 / PERIOD)
    assert result.overshoot_ps == pytest.approx(25)


def test_lock_pin_never_high_fails():
    errors = list(np.linspace(-300, 0, 20)) + [0] * 20
    taps, time, value = acquisition(errors, 100)
    assert lock.analyse(taps, time, value, 0.0, PERIOD, 0.6).lock_cycles == lock.NO_LOCK_CYCLES


def test_lock_without_edges_fails():
    taps, time, value = acquisition([0] * 10, 5)
    with pytest.raises(MeasurementError):
        lock.analyse([taps[0], taps[1], taps[2][:0]], time, value, 0.0, PERIOD, 0.6)


def test_overshoot_ignores_a_stalled_first_edge():
    errors = [390, 91] + list(np.linspace(-300, -10, 20)) + [55, 20, -37, 0] + [0] * 20
    taps, time, value = acquisition(errors, 60)
    assert lock.analyse(taps, time, value, 0.0, PERIOD, 0.6).overshoot_ps == pytest.approx(55)


def test_overshoot_sign_follows_start():
    errors = list(np.linspace(200, 10, 20)) + [-15, -6, 0] + [0] * 20
    taps, time, value = acquisition(errors, 40)
    assert lock.analyse(taps, time, value, 0.0, PERIOD, 0.6).overshoot_ps == pytest.approx(15)


def test_mean_power_known_current():
    time = np.linspace(0, 20e-9, 2001)
    current = np.full_like(time, 2e-3)
    current[(time > 1e-9) & (time < 1.1e-9)] = 12e-3
    # 10 mA extra for 0.1 ns inside 9.6 ns adds 0.104 mA
    watts = power.mean_power(time, current, 1.2, 0.5e-9, 10, PERIOD)
    assert watts == pytest.approx(1.2 * (2e-3 + 10e-3 * 0.1e-9 / 9.6e-9), rel=0.01)
    with pytest.raises(MeasurementError):
        power.mean_power(time, current, 1.2, 15e-9, 10, PERIOD)
    with pytest.raises(MeasurementError):
        power.mean_power(time, current, 1.2, 0.0, 2.5, PERIOD)


@pytest.mark.parametrize("name", ["empty.txt", "garbled.txt", "short_row.txt", "no_header.txt"])
def test_bad_wrdata_fails(name):
    from pathlib import Path
    with pytest.raises(MeasurementError):
        read_wrdata(Path(__file__).parent / "cases" / name)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "none.txt")


def test_good_wrdata(tmp_path):
    from pathlib import Path
    wave = read_wrdata(Path(__file__).parent / "cases" / "good.txt")
    assert list(wave.columns) == ["v(outp)", "v(outn)"]
    assert wave["v(outp)"][1] == pytest.approx(0.25)


def test_launched_taps_follow_the_line():
    # taps 60 ps apart, ck0 crossing mid-rail 110 ps into each period
    time = ramp_clock(0.0, cycles=3)[0]
    taps = [ramp_clock(100e-12 + 60e-12 * tap, cycles=3)[1] for tap in range(17)]
    found = edges.launched_taps(time, taps, 0.6, 0.5e-9)
    assert (found - found[0]) * 1e12 == pytest.approx(60.0 * np.arange(17), abs=0.5)
    assert found[0] == pytest.approx(1.07e-9, abs=1e-12)
    with pytest.raises(MeasurementError, match="17"):
        edges.launched_taps(time, taps[:16], 0.6, 0.5e-9)
    with pytest.raises(MeasurementError, match="ck0"):
        edges.launched_taps(time, taps, 0.6, 2.4e-9)


def step_wave(time, moves, start=0.0):
    """A 0/1.2 V level that starts at start (in V) and toggles at each time in moves."""
    value = np.full_like(time, start)
    level = start
    for at in moves:
        level = 1.2 - level
        value[time >= at] = level
    return value


def test_lock_hold_known_answers():
    time = np.arange(0.0, 200 * PERIOD, 5e-12)
    release = 1e-9
    preset = step_wave(time, [release + 10 * PERIOD], start=1.2)
    held = lock.hold(time, step_wave(time, [release + 42 * PERIOD]), preset, 0.6, release, PERIOD)
    assert held.rise_cycles == pytest.approx(42, abs=0.01)
    assert (held.drops, held.restarts, held.held) == (0, 0, True)
    # risen at 42, fallen at 46: one drop, not held
    dropped = lock.hold(time, step_wave(time, [release + 42 * PERIOD, release + 46 * PERIOD]), preset, 0.6,
                        release, PERIOD)
    assert dropped.rise_cycles == pytest.approx(42, abs=0.01)
    assert (dropped.drops, dropped.held) == (1, False)
    # a restart from preset at cycle 106, after the lock pin fell
    restarted = lock.hold(time, step_wave(time, [release + 42 * PERIOD, release + 46 * PERIOD]),
                          step_wave(time, [release + 10 * PERIOD, release + 106 * PERIOD], start=1.2),
                          0.6, release, PERIOD)
    assert (restarted.restarts, restarted.held) == (1, False)
    never = lock.hold(time, np.zeros_like(time), preset, 0.6, release, PERIOD)
    assert never.rise_cycles == lock.NO_LOCK_CYCLES and not never.held


def test_lock_hold_refuses_garbled_input():
    time = np.arange(0.0, 20 * PERIOD, 5e-12)
    good = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        lock.hold(time, good[:-1], good, 0.6, 1e-9, PERIOD)
    with pytest.raises(MeasurementError):
        lock.hold(time, np.where(time > 5e-9, np.nan, good), good, 0.6, 1e-9, PERIOD)
    with pytest.raises(MeasurementError):
        lock.hold(time[:1], good[:1], good[:1], 0.6, 1e-9, PERIOD)
    with pytest.raises(MeasurementError):
        lock.hold(time, good, good, 0.6, 1.0, PERIOD)

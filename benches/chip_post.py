"""Figures of the chip bench from chip.txt in the run folder."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import edges, lock, power, pulse, terms  # noqa: E402
from measure.margins import flop_margins  # noqa: E402
from measure.deck import cycle_params  # noqa: E402
from measure.waveform import MeasurementError, read_wrdata  # noqa: E402

PERIOD = 960e-12
REF_START = 0.5e-9
RELEASE = 1.0e-9
CONTROLLER_POWER = Path(__file__).resolve().parent.parent / "flow" / "controller" / "power_mw.txt"

# firing flops and gate flops as (name, clock, data)
FLOPS = [
    ("fire_early", "v(xdut.tck4)", "v(xdut.xwindow.arm)"),
    ("fire_late", "v(xdut.tck10)", "v(xdut.fire_early)"),
    ("fire_tail", "v(xdut.tck2)", "v(xdut.fire_late)"),
    ("pol_q", "v(xdut.xwindow.k4)", "v(xdut.xwindow.pol_d)"),
    ("range_q", "v(xdut.xwindow.k4)", "v(xdut.xwindow.rng_d)"),
    ("gate1", "v(xdut.xdll.xgate_1.clkd)", "v(xdut.fire_early)"),
] + [(f"gate{k}", f"v(xdut.xdll.kn{k})", "v(xdut.fire_early)") for k in (2, 4, 6, 8)] + [
    (f"gate{k}", f"v(xdut.xdll.kn{k})", "v(xdut.fire_late)") for k in (10, 12, 14)]

# (first lobe negative, high range) of fire1 to fire4, whose cycles the deck sets
KINDS = [(False, True), (True, True), (False, False), (True, False)]


def fire_cycles(deck):
    """fire1 to fire4 from the deck's .param line."""
    names = [f"fire{k}" for k in range(1, 5)]
    found = cycle_params(deck, names)
    return [found[name] for name in names]


def controller_mw(path=CONTROLLER_POWER):
    """The routed controller's power, recorded from the flow's report."""
    if not path.is_file():
        raise MeasurementError(f"missing {path}")
    found = re.findall(r"^power_mw = (\S+)$", path.read_text(), re.M)
    if len(found) != 1:
        raise MeasurementError(f"{path} must hold one 'power_mw = X' line")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"{path}: {found[0]!r} is not a number") from None
    if not 0 < value < 100:
        raise MeasurementError(f"{path}: {value} mW is out of range")
    return value


def cycle_start(cycle):
    return REF_START + cycle * PERIOD


def pulse_window(wave, cycle):
    # the last lobe ends up to about 1.7 ns after the firing cycle's ref edge, so the window runs into the next cycle
    return wave.window(cycle_start(cycle) - 0.1e-9, cycle_start(cycle + 1) + 0.8e-9)


def show(name, value):
    print(f"{name} = {value:.6g}")


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    wave = read_wrdata(run / "chip.txt")
    pulses = [(cycle, *kind) for cycle, kind in zip(fire_cycles(run / "run.sp"), KINDS)]

    # lock
    try:
        taps = [edges.crossings(wave.time, wave[f"v(xdut.xdll.p{tap})"], vdd / 2)
                for tap in (0, 4, 8, 12, 16)]
        result = lock.analyse(taps, wave.time, wave["v(lock)"], RELEASE, PERIOD, vdd / 2,
                              stop=cycle_start(pulses[0][0] - 1))
        show("lock_cycles", result.lock_cycles)
        show("delay_periods", result.delay_periods)
        show("lock_overshoot_ps", result.overshoot_ps)
        if result.false_lock:
            print("note: lock was high while ck16 was more than 1.5 taps from ck0")
        elif result.lock_cycles == lock.NO_LOCK_CYCLES:
            print(f"note: no lock, the line never stayed within {lock.ALIGNED_PS:g} ps of ck0 "
                  "or the lock pin did not stay high")
    except MeasurementError as error:
        print(f"note: no lock figures: {error}")

    # pulses
    measured, windows = [], []
    for cycle, first_negative, high in pulses:
        # lock sampled in the middle of the trigger cycle
        lock_at_trigger = np.interp(cycle_start(cycle - 0.5), wave.time, wave["v(lock)"])
        if lock_at_trigger < vdd / 2:
            print(f"note: the pulse of cycle {cycle} was triggered while lock was low")
        window = pulse_window(wave, cycle)
        windows.append(window)
        measured.append((first_negative, high, window.time, window["v(outp)"] - window["v(outn)"]))
    figures, notes = pulse.pulse_set(measured)
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        show(name, value)

    # each term's dip on its combiner node and the pulse its predriver makes of it
    try:
        figures, notes = terms.pulse_figures(windows, lambda name: f"v(xdut.{name})", vdd / 2)
        for note in notes:
            print(f"note: {note}")
        for name, value in figures.items():
            show(name, value)
    except MeasurementError as error:
        print(f"note: no term figures: {error}")

    # setup and hold of the firing path, over the data edges from the first trigger cycle on
    try:
        start = cycle_start(pulses[0][0] - 1.5)
        worst = {}
        for name, clock, data in FLOPS:
            keep = wave.time >= start
            clocks = edges.crossings(wave.time[keep], wave[clock][keep], vdd / 2)
            moves = np.concatenate([edges.crossings(wave.time[keep], wave[data][keep], vdd / 2, rising)
                                    for rising in (True, False)])
            worst[name] = flop_margins(clocks, moves, PERIOD)
        setup_name = min(worst, key=lambda name: worst[name][0])
        hold_name = min(worst, key=lambda name: worst[name][1])
        show("firing_setup_min_ps", worst[setup_name][0] * 1e12)
        show("firing_hold_min_ps", worst[hold_name][1] * 1e12)
        print(f"note: smallest setup at {setup_name}, smallest hold at {hold_name}, against a 100 ps budget")
    except (MeasurementError, KeyError) as error:
        print(f"note: no setup and hold figures: {error}")

    # power over the ten cycles around the first pulse, the only one in them, plus the controller's budget
    try:
        supply = -wave["i(vsupply)"]
        first = pulses[0][0]
        if not pulses[0][2] or pulses[1][0] - 1 < first + 7:
            raise MeasurementError("the first pulse must be high range and alone in its ten cycles")
        transistors_mw = 1e3 * power.mean_power(wave.time, supply, vdd, cycle_start(first - 3), 10, PERIOD)
        show("power_blocks_mw", transistors_mw)
        controller = controller_mw()
        show("power_controller_mw", controller)
        print(f"note: power_mw adds the routed controller's {controller:.3g} mW from the flow's report "
              f"({CONTROLLER_POWER.relative_to(CONTROLLER_POWER.parents[2])})")
        show("power_mw", transistors_mw + controller)
    except MeasurementError as error:
        print(f"note: no power figure: {error}")

    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"chip_post: {error}", file=sys.stderr)
        sys.exit(1)

"""Figures of the taps bench from taps.txt in the run folder."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import edges  # noqa: E402
from measure.waveform import MeasurementError, read_wrdata  # noqa: E402

PERIOD = 960e-12
LOCKED_BY = 40e-9
STEP_UP = 42e-9
STEP_DOWN = 46e-9


def tap_edges_after(wave, vdd, start):
    """Rising edges of ck0 to ck16 launched by the first ck0 edge after start."""
    ck0 = edges.crossings(wave.time, wave["v(xdll.p0)"], vdd / 2)
    ck0 = ck0[ck0 > start]
    if ck0.size == 0:
        raise MeasurementError(f"no ck0 edge after {start * 1e9:.2f} ns")
    found = [ck0[0]]
    for tap in range(1, 17):
        rising = edges.crossings(wave.time, wave[f"v(xdll.p{tap})"], vdd / 2)
        later = rising[rising > found[-1]]
        if later.size == 0:
            raise MeasurementError(f"no ck{tap} edge after ck{tap - 1}")
        found.append(later[0])
    return np.array(found)


def ck15_delay(wave, vdd, start):
    """ck15 edge against the ref pin edge that launched it."""
    taps = tap_edges_after(wave, vdd, start)
    ref = edges.crossings(wave.time, wave["v(ref)"], vdd / 2)
    launch = ref[ref < taps[0]]
    if launch.size == 0:
        raise MeasurementError("no ref edge before ck0")
    return taps[15] - launch[-1]


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    wave = read_wrdata(run / "taps.txt")

    start = LOCKED_BY - 3 * PERIOD
    taps = tap_edges_after(wave, vdd, start)
    intervals = edges.tap_intervals(taps) * 1e12
    print(f"spacing_min_ps = {intervals.min():.4g}")
    print(f"spacing_max_ps = {intervals.max():.4g}")
    print(f"line_delay_ps = {(taps[16] - taps[0]) * 1e12:.5g}")
    window = wave.window(start, start + 2 * PERIOD)
    print(f"vctrl_lock_v = {np.mean(window['v(vctrl)']):.4g}")

    high = ck15_delay(wave, vdd, STEP_DOWN - 2 * PERIOD)
    low = ck15_delay(wave, vdd, STEP_DOWN + 2 * PERIOD)
    print(f"vdd_sensitivity_ps_per_mv = {abs(high - low) * 1e12 / 30.0:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"taps_post: {error}", file=sys.stderr)
        sys.exit(1)

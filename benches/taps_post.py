"""Figures of the taps bench from taps.txt in the run folder."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import edges, lock  # noqa: E402
from measure.deck import cycle_params  # noqa: E402
from measure.waveform import MeasurementError, read_wrdata  # noqa: E402

PERIOD = 960e-12
FIRST = 0.5e-9


def tap_edges_after(wave, vdd, start):
    """Rising edges of ck0 to ck16 launched by the first ck0 edge after start."""
    return edges.launched_taps(wave.time, [wave[f"v(xdll.p{tap})"] for tap in range(17)], vdd / 2, start)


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

    cycle = cycle_params(run / "run.sp", ["measure"])["measure"]
    start = FIRST + cycle * PERIOD
    disarm = FIRST + (cycle + 1) * PERIOD + 0.2e-9

    # the line counts as locked from the first ck16 edge after which every phase error stays
    # within the lock figure's 12 ps, and that edge must come before the measured cycle
    taps = [edges.crossings(wave.time, wave[f"v(xdll.p{tap})"], vdd / 2) for tap in (0, 4, 8, 12, 16)]
    ends, _, errors = edges.line_delays([tap[tap < disarm] for tap in taps])
    errors_ps = errors * 1e12
    outside = np.nonzero(np.abs(errors_ps) > lock.ALIGNED_PS)[0]
    aligned = 0 if outside.size == 0 else int(outside[-1]) + 1
    if aligned >= errors.size or ends[aligned] > start:
        raise MeasurementError(f"the line was not locked before cycle {cycle}, "
                               f"last phase errors {np.round(errors_ps[-4:], 1)} ps")
    print(f"locked_cycle = {(ends[aligned] - FIRST) / PERIOD:.3g}")
    print(f"static_error_ps = {np.mean(errors_ps[-3:]):.3g}")

    taps = tap_edges_after(wave, vdd, start)
    intervals = edges.tap_intervals(taps) * 1e12
    print(f"spacing_min_ps = {intervals.min():.4g}")
    print(f"spacing_max_ps = {intervals.max():.4g}")
    print(f"line_delay_ps = {(taps[16] - taps[0]) * 1e12:.5g}")
    window = wave.window(start, start + PERIOD)
    print(f"vctrl_lock_v = {np.mean(window['v(vctrl)']):.4g}")

    # open loop, one ck15 edge launched 250 ps after each supply step
    high = ck15_delay(wave, vdd, FIRST + (cycle + 2) * PERIOD - 0.1e-9)
    low = ck15_delay(wave, vdd, FIRST + (cycle + 3) * PERIOD - 0.1e-9)
    print(f"vdd_sensitivity_ps_per_mv = {abs(high - low) * 1e12 / 30.0:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"taps_post: {error}", file=sys.stderr)
        sys.exit(1)

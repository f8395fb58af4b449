"""Figure of the ripple bench from ripple.txt in the run folder."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import edges  # noqa: E402
from measure.deck import cycle_params  # noqa: E402
from measure.waveform import MeasurementError, read_wrdata  # noqa: E402

PERIOD = 960e-12
FIRST = 0.5e-9
RIPPLE_PERIOD = 20e-9
# beyond a tap from ck0 the line is not tracking the reference, and the shift means nothing
TRACKING_PS = 60.0


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    wave = read_wrdata(run / "ripple.txt")
    start = FIRST + cycle_params(run / "run.sp", ["measure"])["measure"] * PERIOD
    stop = start + RIPPLE_PERIOD

    taps = [edges.crossings(wave.time, wave[f"v(xdll.p{tap})"], vdd / 2) for tap in (0, 4, 8, 12, 16)]
    ends, _, errors = edges.line_delays(taps)
    inside = (ends > start) & (ends <= stop)
    if not np.any(inside):
        raise MeasurementError("no ck16 edge in the measured ripple period")
    errors_ps = errors[inside] * 1e12
    if np.max(np.abs(errors_ps)) > TRACKING_PS:
        raise MeasurementError(f"the line was not tracking ck0 in the measured period "
                               f"(phase errors up to {np.max(np.abs(errors_ps)):.0f} ps)")
    print(f"mean_error_ps = {np.mean(errors_ps):.3g}")

    ref = edges.crossings(wave.time, wave["v(ref)"], vdd / 2)
    ck15 = edges.crossings(wave.time, wave["v(xdll.p15)"], vdd / 2)
    ck15 = ck15[(ck15 > start) & (ck15 <= stop)]
    if ck15.size < 18:
        raise MeasurementError(f"only {ck15.size} ck15 edges in the measured ripple period")
    # ck15 sits near a ref edge, so fold each offset to within half a period of the median
    offsets = np.array([edge - ref[ref < edge][-1] for edge in ck15])
    median = np.median(offsets)
    offsets = (offsets - PERIOD * np.round((offsets - median) / PERIOD)) * 1e12
    print(f"shift_pp_ps = {offsets.max() - offsets.min():.4g}")
    print(f"ck15_offset_mean_ps = {offsets.mean():.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"ripple_post: {error}", file=sys.stderr)
        sys.exit(1)

"""Figure of the ripple bench from ripple.txt in the run folder."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import edges  # noqa: E402
from measure.waveform import MeasurementError, read_wrdata  # noqa: E402

PERIOD = 960e-12
FROM = 40e-9


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    wave = read_wrdata(run / "ripple.txt")
    ref = edges.crossings(wave.time, wave["v(ref)"], 0.6)
    ck15 = edges.crossings(wave.time, wave["v(xdll.p15)"], vdd / 2)
    ck15 = ck15[ck15 > FROM]
    if ck15.size < 30:
        raise MeasurementError(f"only {ck15.size} ck15 edges after {FROM * 1e9:.0f} ns")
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

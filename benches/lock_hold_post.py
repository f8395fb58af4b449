"""Figures of the lock hold bench from lock_hold.txt in the run folder."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import edges, lock  # noqa: E402
from measure.waveform import MeasurementError, read_wrdata  # noqa: E402

PERIOD = 960e-12
REF_START = 0.5e-9
RELEASE = 1.0e-9


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    wave = read_wrdata(run / "lock_hold.txt")
    result = lock.hold(wave.time, wave["v(lock)"], wave["v(xdut.preset)"], vdd / 2, RELEASE, PERIOD)
    cycles = (wave.time[-1] - RELEASE) / PERIOD
    print(f"run_cycles = {cycles:.6g}")
    print(f"lock_rise_cycles = {result.rise_cycles:.6g}")
    print(f"lock_drops = {result.drops}")
    print(f"restarts = {result.restarts}")
    print(f"lock_held = {1 if result.held else 0}")
    if result.rise_cycles == lock.NO_LOCK_CYCLES:
        print("note: the lock pin never rose")

    # the lock detector's window over the last ten cycles: ck16 and ck1 after ckin
    start = wave.time[-1] - 10 * PERIOD
    ckin = edges.crossings(wave.time, wave["v(xdut.ckin)"], vdd / 2)
    ckin = ckin[ckin >= start]
    late = []
    for name in ("v(xdut.tck16)", "v(xdut.tck1)"):
        rising = edges.crossings(wave.time, wave[name], vdd / 2)
        after = [rising[rising > t][0] - t for t in ckin[:-1] if np.any(rising > t)]
        late.append(np.array(after) * 1e12)
    if all(a.size for a in late):
        print(f"note: over the last ten cycles ck16 rises {late[0].min():.0f} to {late[0].max():.0f} ps "
              f"and ck1 {late[1].min():.0f} to {late[1].max():.0f} ps after ckin")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"lock_hold_post: {error}", file=sys.stderr)
        sys.exit(1)

"""Lobes and pulse figures of the fire-line bench from fire_line.txt in the run folder."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import pulse  # noqa: E402
from measure.waveform import MeasurementError, read_wrdata  # noqa: E402

PERIOD = 960e-12
REF_START = 0.5e-9
# firing cycles of the deck as (cycle, first lobe negative, high range)
PULSES = [(4, False, True), (6, True, True), (8, False, False), (10, True, False)]


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = read_wrdata(run / "fire_line.txt")
    measured = []
    for cycle, first_negative, high in PULSES:
        start = REF_START + cycle * PERIOD
        # the last lobe ends up to about 1.7 ns after the firing cycle's ref edge
        window = wave.window(start - 0.1e-9, start + PERIOD + 0.8e-9)
        measured.append((first_negative, high, window.time, window["vd"]))
    figures, notes = pulse.pulse_set(measured)
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"fire_line_post: {error}", file=sys.stderr)
        sys.exit(1)

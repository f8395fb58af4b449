"""Lobes and pulse figures of the fire-line bench from fire_line.txt in the run folder."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import pulse, terms  # noqa: E402
from measure.waveform import MeasurementError, read_wrdata  # noqa: E402
from model_bench import PATH_PULSES, pulse_window  # noqa: E402


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = read_wrdata(run / "fire_line.txt")
    measured, windows = [], []
    for cycle, first_negative, high in PATH_PULSES:
        window = pulse_window(wave, cycle)
        windows.append(window)
        measured.append((first_negative, high, window.time, window["vd"]))
    figures, notes = pulse.pulse_set(measured)
    try:
        more, term_notes = terms.pulse_figures(windows, lambda name: f"v({name})",
                                               float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2)
        figures.update(more)
        notes.extend(term_notes)
    except MeasurementError as error:
        notes.append(f"no term figures: {error}")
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

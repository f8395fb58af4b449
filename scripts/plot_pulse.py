#!/usr/bin/env python3
"""Plot the chip bench's four pulses and their spectra: plot_pulse.py RUNDIR OUT.png"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from chip_post import KINDS, fire_cycles, pulse_window  # noqa: E402
from measure import pulse  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402


def main(run, out):
    wave = read_wrdata(Path(run) / "chip.txt")
    pulses = [(cycle, *kind) for cycle, kind in zip(fire_cycles(Path(run) / "run.sp"), KINDS)]
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3), dpi=100)
    for cycle, first_negative, high in pulses:
        window = pulse_window(wave, cycle)
        value = window["v(outp)"] - window["v(outn)"]
        label = f"{'high' if high else 'low'} range, first lobe {'negative' if first_negative else 'positive'}"
        left.plot((window.time - window.time[0]) * 1e12, value, label=label, linewidth=1)
        frequency, density = pulse.spectrum(window.time, value)
        keep = frequency < 10e9
        level = 10 * np.log10(np.maximum(density[keep], 1e-300) / density.max())
        right.plot(frequency[keep] / 1e9, level, linewidth=1)

    left.set_xlabel("time in window (ps)")
    left.set_ylabel("v(outp) - v(outn) (V)")
    left.legend(fontsize=6)
    right.axhline(-10, color="grey", linewidth=0.5)
    right.axvspan(3.1, 5.0, color="grey", alpha=0.15)
    right.set_ylim(-40, 2)
    right.set_xlabel("frequency (GHz)")
    right.set_ylabel("energy density (dB)")
    figure.suptitle("chip bench at tt, extracted edge combiner with schematic blocks", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_pulse.py RUNDIR OUT.png")
    main(sys.argv[1], sys.argv[2])

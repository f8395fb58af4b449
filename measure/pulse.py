"""Lobes, spectrum, amplitude and net area of one output pulse."""
from dataclasses import dataclass

import numpy as np

from .edges import crossings, slope_at
from .waveform import MeasurementError, resample

STEP = 0.5e-12
LOBE_FLOOR = 0.2
# a tenth of the smallest expected lobe, the low range at a slow corner (about 0.18 V)
PEAK_FLOOR = 0.02


@dataclass
class Lobe:
    start: float
    stop: float
    peak: float
    area: float

    @property
    def width(self):
        return self.stop - self.start

    @property
    def sign(self):
        return 1 if self.peak > 0 else -1


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 16 or time.shape != value.shape:
        raise MeasurementError("pulse window holds too few samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("pulse window holds a non-finite sample")
    return time, value


def _check_pulse(time, value):
    """As _check, and refuses a window with no pulse in it.

    Without the floor, numerical noise of a few microvolts gives lobes,
    a centre and a net area that could pass a row by chance.
    """
    time, value = _check(time, value)
    largest = float(np.max(np.abs(value)))
    if largest < PEAK_FLOOR:
        raise MeasurementError(f"no pulse: largest peak {largest:.3g} V is under the {PEAK_FLOOR} V floor")
    return time, value


def segments(time, value):
    """Pieces between zero crossings, each with its signed peak and area."""
    time, value = _check_pulse(time, value)
    grid, wave = resample(time, value, STEP)
    sign = np.sign(wave)
    sign[sign == 0] = 1
    cuts = np.nonzero(np.diff(sign))[0] + 1
    bounds = np.concatenate(([0], cuts, [wave.size]))
    pieces = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        chunk = wave[first:last]
        peak = chunk[np.argmax(np.abs(chunk))]
        # width spans the samples above 5 % of the piece's own peak, so quiet tails do not count
        loud = np.nonzero(np.abs(chunk) >= 0.05 * abs(peak))[0]
        start = grid[first + loud[0]]
        stop = grid[first + loud[-1]] + STEP
        pieces.append(Lobe(start, stop, peak, chunk.sum() * STEP))
    return pieces


def lobes(time, value):
    """Alternating lobes above LOBE_FLOOR of the largest.

    Smaller pieces are dropped, and neighbours of one sign left behind by a
    dropped piece are merged into one lobe.
    """
    pieces = segments(time, value)
    largest = max(abs(p.peak) for p in pieces)
    kept = [p for p in pieces if abs(p.peak) >= LOBE_FLOOR * largest]
    merged = []
    for piece in kept:
        if merged and merged[-1].sign == piece.sign:
            last = merged[-1]
            peak = last.peak if abs(last.peak) >= abs(piece.peak) else piece.peak
            merged[-1] = Lobe(last.start, piece.stop, peak, last.area + piece.area)
        else:
            merged.append(piece)
    return merged


def lobe_count(time, value, first_negative):
    """Number of lobes, or 0 when the first lobe has the wrong sign."""
    found = lobes(time, value)
    if not found:
        return 0
    wanted = -1 if first_negative else 1
    return len(found) if found[0].sign == wanted else 0


def inner_lobes(found):
    """The 120 ps lobes: every lobe but the first and the last."""
    if len(found) < 4:
        raise MeasurementError(f"only {len(found)} lobes, no inner lobes to measure")
    return found[1:-1]


def peak_to_peak(time, value):
    """Smallest positive minus smallest negative inner-lobe peak, so every inner lobe reaches it."""
    inner = inner_lobes(lobes(time, value))
    positive = [l.peak for l in inner if l.peak > 0]
    negative = [l.peak for l in inner if l.peak < 0]
    if not positive or not negative:
        raise MeasurementError("inner lobes lack one polarity")
    return min(positive) - max(negative)


def net_area_pct(time, value):
    """Net area of the pulse as a share of the mean inner-lobe area."""
    time, value = _check_pulse(time, value)
    inner = inner_lobes(lobes(time, value))
    grid, wave = resample(time, value, STEP)
    mean_lobe = np.mean([abs(l.area) for l in inner])
    return 100.0 * abs(wave.sum() * STEP) / mean_lobe


def spectrum(time, value, points=1 << 16):
    """Energy spectral density of the window, zero padded."""
    time, value = _check_pulse(time, value)
    grid, wave = resample(time, value, STEP)
    if wave.size > points:
        raise MeasurementError("pulse window longer than the transform")
    density = np.abs(np.fft.rfft(wave, n=points)) ** 2
    frequency = np.fft.rfftfreq(points, STEP)
    return frequency, density


def _crossing(frequency, level_db, inside, outside):
    """Frequency where the level passes -10 dB between two neighbouring grid points."""
    a, b = level_db[inside], level_db[outside]
    return frequency[inside] + (-10.0 - a) / (b - a) * (frequency[outside] - frequency[inside])


def band_10db(time, value):
    """-10 dB band of the pulse's energy density: (low, high, centre, width) in Hz."""
    return band_edges(*spectrum(time, value))


def band_edges(frequency, density):
    """The -10 dB band of an energy or power density given on a frequency grid.

    The band runs from the lowest to the highest frequency at which the
    density lies within 10 dB of its peak, as 47 CFR 15.503 defines fL and
    fH, so a second lobe of the density above -10 dB widens it, whatever lies
    between. The centre is their mean. The zero-frequency bin is no emission
    and is left out of the peak.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 3 or frequency.shape != density.shape or not np.all(np.isfinite(density)):
        raise MeasurementError("spectrum grid and density do not match")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("spectrum grid does not rise")
    peak = int(np.argmax(density[1:])) + 1
    if density[peak] <= 0:
        raise MeasurementError("empty spectrum")
    level_db = 10 * np.log10(np.maximum(density, 1e-300) / density[peak])
    within = np.nonzero(level_db[1:] > -10.0)[0] + 1
    lowest, highest = within[0], within[-1]
    if lowest == 1 or highest == frequency.size - 1:
        raise MeasurementError("spectrum never falls 10 dB below its peak at an end of the grid")
    low = _crossing(frequency, level_db, lowest, lowest - 1)
    high = _crossing(frequency, level_db, highest, highest + 1)
    return low, high, 0.5 * (low + high), high - low


def band_energy_pct(time, value, low, high):
    frequency, density = spectrum(time, value)
    inside = (frequency >= low) & (frequency <= high)
    return 100.0 * density[inside].sum() / density.sum()


def pulse_set(pulses):
    """Figures of a bench's pulses, each given as (first_negative, high, time, value).

    Returns the figures in print order and the notes of pulses that gave none.
    Every pulse must be measured for the band and area figures, and both
    polarities of a range for its amplitude and ratio figures.
    """
    figures, notes = {}, []
    counts, vpp, areas, centres, widths = [], {}, [], [], []
    for first_negative, high, time, value in pulses:
        label = f"{'hi' if high else 'lo'}_{'neg' if first_negative else 'pos'}"
        try:
            count = lobe_count(time, value, first_negative)
        except MeasurementError as error:
            notes.append(f"pulse {label}: {error}")
            count = 0
        counts.append(count)
        figures[f"lobes_{label}"] = count
        try:
            vpp[(high, first_negative)] = peak_to_peak(time, value)
            areas.append(net_area_pct(time, value))
            _, _, centre, width = band_10db(time, value)
            centres.append(centre)
            widths.append(width)
            figures[f"vpp_{label}_v"] = vpp[(high, first_negative)]
            figures[f"fc_{label}_ghz"] = centre / 1e9
        except MeasurementError as error:
            notes.append(f"pulse {label}: {error}")

    if not counts:
        raise MeasurementError("no pulse to measure")
    figures["lobes"] = min(counts)
    if len(centres) == len(counts):
        figures["bw_ghz"] = min(widths) / 1e9
        figures["fc_min_ghz"] = min(centres) / 1e9
        figures["fc_max_ghz"] = max(centres) / 1e9
        figures["net_area_pct"] = max(areas)
    if all((True, negative) in vpp for negative in (False, True)):
        figures["vpp_high_v"] = min(vpp[(True, negative)] for negative in (False, True))
        if all((False, negative) in vpp for negative in (False, True)):
            ratios = [vpp[(False, negative)] / vpp[(True, negative)] for negative in (False, True)]
            figures["range_ratio_min"] = min(ratios)
            figures["range_ratio_max"] = max(ratios)
    return figures, notes


# a Gaussian step's 10 to 90 % time is 2.563 sigma, and its midpoint slope is height / (sigma sqrt(2 pi))
GAUSS_10_90_PER_SLOPE = 2.5631 / np.sqrt(2 * np.pi)


@dataclass
class EdgeProfile:
    instants: np.ndarray
    transitions: np.ndarray
    heights: np.ndarray


def edge_profile(time, value, lobes_expected=8):
    """Edges of a pulse of alternating lobes, as steps between the lobe peaks.

    Each edge lies where the waveform crosses halfway between the peaks on
    either side of it (zero before the first lobe and after the last). Its
    transition is the 10 to 90 % time of a Gaussian step with the same
    height and midpoint slope. A lobe's height is its area over the time
    between its two edges, so the lobe's area is kept.
    """
    time, value = _check_pulse(time, value)
    found = lobes(time, value)
    if len(found) != lobes_expected:
        raise MeasurementError(f"{len(found)} lobes, expected {lobes_expected}")
    grid, wave = resample(time, value, STEP)
    peaks = [grid[0]]
    for lobe in found:
        inside = (grid >= lobe.start) & (grid <= lobe.stop)
        peaks.append(grid[inside][np.argmax(np.abs(wave[inside]))])
    peaks.append(grid[-1])
    levels = [0.0] + [l.peak for l in found] + [0.0]

    instants, transitions = [], []
    for index in range(lobes_expected + 1):
        before, after = levels[index], levels[index + 1]
        keep = (grid >= peaks[index]) & (grid <= peaks[index + 1])
        middle = 0.5 * (before + after)
        at = crossings(grid[keep], wave[keep], middle, rising=after > before)
        if at.size == 0:
            raise MeasurementError(f"edge {index} never crosses {middle:.3g} V")
        # nearest the lobe: the last crossing before the first one, the first crossing after the others
        instant = at[-1] if index == 0 else at[0]
        slope = abs(slope_at(grid, wave, instant))
        if slope <= 0:
            raise MeasurementError(f"edge {index} has no slope")
        instants.append(instant)
        transitions.append(GAUSS_10_90_PER_SLOPE * abs(after - before) / slope)
    instants = np.array(instants)
    heights = np.array([abs(l.area) for l in found]) / np.diff(instants)
    return EdgeProfile(instants, np.array(transitions), heights)

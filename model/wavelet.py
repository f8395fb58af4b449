"""Energy spectrum of the eight-lobe wavelet as a sum of shaped rectangles.

Tap k rises at T_k = d_0 + ... + d_(k-1) after ck0, from the 16 tap
intervals d. Edge e of the pulse sits at its tap plus the pulse path's
offset, t_e = T(tap_e) + o_e, and lobe k runs from edge k to edge k+1
with height s_k A_k, where s_k alternates and s_0 = -1 when the first lobe
is negative. A Gaussian edge with a 10 to 90 % time tau has the transform
G(f) = exp(-(2 pi f sigma)^2 / 2) with sigma = tau / 2.563, so

    V(f) = sum_k s_k A_k (G_k e^(-j w t_k) - G_(k+1) e^(-j w t_(k+1))) / (j w)

Independent Gaussian edge jitter of rms sigma_j leaves the expected
energy density |V(f)|^2 exp(-(2 pi f sigma_j)^2).
"""
import numpy as np

from measure.pulse import band_edges

# the specification's terms in time order: N ck1 ck2', P ck2 ck4', N ck4 ck6', ..., P ck14 ck15'
EDGE_TAPS = (1, 2, 4, 6, 8, 10, 12, 14, 15)
GAUSS_10_90 = 2.5631


def tap_times(intervals):
    return np.concatenate(([0.0], np.cumsum(intervals)))


def edge_times(params):
    taps = tap_times(np.asarray(params.intervals_ps) * 1e-12)
    return taps[list(EDGE_TAPS)] + np.asarray(params.offsets_ps) * 1e-12


def lobe_signs(first_negative=True):
    start = -1.0 if first_negative else 1.0
    return start * (-1.0) ** np.arange(len(EDGE_TAPS) - 1)


def transform(params, frequency, level="high", first_negative=True):
    """V(f) of one pulse in V s, at frequencies above zero."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)[:, None]
    times = edge_times(params)
    sigma = np.asarray(params.transitions_ps) * 1e-12 / GAUSS_10_90
    shaped = np.exp(-0.5 * (omega * sigma) ** 2) * np.exp(-1j * omega * times)
    heights = lobe_signs(first_negative) * np.asarray(params.amplitudes_v[level])
    rectangles = heights * (shaped[:, :-1] - shaped[:, 1:]) / (1j * omega)
    return rectangles.sum(axis=1)


def energy_density(params, frequency, level="high", first_negative=True, jitter_ps=None):
    """|V(f)|^2 in V^2 s^2, rolled off by the edge jitter."""
    sigma_j = (params.jitter_ps if jitter_ps is None else jitter_ps) * 1e-12
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return np.abs(transform(params, frequency, level, first_negative)) ** 2 * np.exp(-(omega * sigma_j) ** 2)


def grid(stop=40e9, step=2e6):
    return np.arange(step, stop, step)


def band(params, level="high"):
    """-10 dB band (low, high, centre, width) in Hz."""
    frequency = grid()
    return band_edges(frequency, energy_density(params, frequency, level))


def inband_pct(params, low=3.1e9, high=5.0e9, level="high"):
    frequency = grid()
    density = energy_density(params, frequency, level)
    inside = (frequency >= low) & (frequency <= high)
    return 100.0 * density[inside].sum() / density.sum()

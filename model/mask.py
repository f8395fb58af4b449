"""Average emission of a BPSK pulse train against the FCC indoor UWB mask.

Limits of average EIRP in dBm per MHz, from the FCC rules for indoor UWB
devices (47 CFR 15.517(c)); under 960 MHz the general limit of 15.209
comes to about the same -41.3 dBm/MHz.
"""
import numpy as np

from .wavelet import energy_density, grid

INDOOR_MASK = (
    (0.0, 0.96e9, -41.3),
    (0.96e9, 1.61e9, -75.3),
    (1.61e9, 1.99e9, -53.3),
    (1.99e9, 3.1e9, -51.3),
    (3.1e9, 10.6e9, -41.3),
    (10.6e9, np.inf, -51.3),
)
PULSE_RATE = 104.2e6
LOAD_OHM = 100.0


def limit_dbm_per_mhz(frequency):
    frequency = np.asarray(frequency, dtype=float)
    limit = np.empty_like(frequency)
    for low, high, level in INDOOR_MASK:
        limit[(frequency >= low) & (frequency < high)] = level
    return limit


def dbm_per_mhz(energy, rate=PULSE_RATE, load=LOAD_OHM):
    """One-sided average power density of a pulse train into the load, radiated by a 0 dBi antenna.

    energy is |V(f)|^2 of one pulse in V^2 s^2. Random polarity leaves no
    spectral lines, so the density is 2 rate |V(f)|^2 / R.
    """
    watts_per_hz = 2 * rate * np.asarray(energy, dtype=float) / load
    return 10 * np.log10(np.maximum(watts_per_hz * 1e6 / 1e-3, 1e-30))


def average_dbm_per_mhz(params, frequency, level="high", rate=PULSE_RATE, load=LOAD_OHM):
    return dbm_per_mhz(energy_density(params, frequency, level), rate, load)


def margin_db(params, level="high", rate=PULSE_RATE):
    """Smallest distance under the mask over 0 to 40 GHz, and the frequency where it lies."""
    frequency = grid()
    margin = limit_dbm_per_mhz(frequency) - average_dbm_per_mhz(params, frequency, level, rate)
    worst = int(np.argmin(margin))
    return float(margin[worst]), float(frequency[worst])

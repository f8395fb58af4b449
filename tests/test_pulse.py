import math

import numpy as np
import pytest

from measure import pulse
from measure.waveform import MeasurementError
from signals import gaussian_tone, wavelet


def test_gaussian_tone_band():
    # energy density exp(-(f - f0)^2 (2 pi sigma)^2), so -10 dB lies sqrt(ln 10) / (2 pi sigma) away
    sigma = 200e-12
    time, value = gaussian_tone(sigma=sigma, frequency=4.0e9)
    low, high, centre, width = pulse.band_10db(time, value)
    expected = 2 * math.sqrt(math.log(10)) / (2 * math.pi * sigma)
    assert centre == pytest.approx(4.0e9, rel=0.01)
    assert width == pytest.approx(expected, rel=0.02)


def test_band_scales_with_envelope():
    narrow = pulse.band_10db(*gaussian_tone(sigma=400e-12))[3]
    wide = pulse.band_10db(*gaussian_tone(sigma=200e-12))[3]
    assert wide / narrow == pytest.approx(2.0, rel=0.03)


def test_wavelet_lobes_and_polarity():
    time, value = wavelet(first_negative=True)
    assert pulse.lobe_count(time, value, first_negative=True) == 8
    assert pulse.lobe_count(time, value, first_negative=False) == 0
    time, value = wavelet(first_negative=False)
    assert pulse.lobe_count(time, value, first_negative=False) == 8
    assert pulse.lobe_count(time, value, first_negative=True) == 0


def test_wavelet_lobe_widths():
    found = pulse.lobes(*wavelet())
    widths = [l.width * 1e12 for l in found]
    assert widths == pytest.approx([60, 120, 120, 120, 120, 120, 120, 60], abs=2.0)


def test_wavelet_centre_near_design():
    # with edges about as slow as the bridge's, a burst of 120 ps half cycles sits near 1 / 240 ps
    low, high, centre, width = pulse.band_10db(*wavelet(edge=40e-12))
    assert 3.8e9 < centre < 4.5e9
    assert high < 6e9


def test_sharp_burst_band_reaches_its_third_harmonic():
    # with 10 ps edges the lobes are nearly square, so the third harmonic near 12.5 GHz lies about
    # 9.8 dB under the fundamental, and the band runs on to it
    low, high, centre, width = pulse.band_10db(*wavelet(edge=10e-12))
    assert 12.5e9 < high < 14e9
    assert low < 4.2e9


def two_lobe_density(second_at, second_db, main_width=0.5e9, second_width=0.3e9):
    frequency = np.linspace(0.0, 20e9, 20001)
    main = np.exp(-((frequency - 4e9) / main_width) ** 2)
    second = 10 ** (second_db / 10) * np.exp(-((frequency - second_at) / second_width) ** 2)
    return frequency, main + second


def test_second_lobe_within_10_db_widens_the_band_in_both_orders():
    # main lobe at 4 GHz falls 10 dB at 0.5 sqrt(ln 10) GHz from it; a lobe at -8 dB stays within
    # 10 dB of the peak for 0.3 sqrt(0.2 ln 10) GHz either side of its own centre
    main = 0.5e9 * math.sqrt(math.log(10))
    second = 0.3e9 * math.sqrt(0.2 * math.log(10))
    low, high, centre, width = pulse.band_edges(*two_lobe_density(1e9, -8.0))
    assert low == pytest.approx(1e9 - second, rel=1e-3)
    assert high == pytest.approx(4e9 + main, rel=1e-3)
    assert centre == pytest.approx(0.5 * (1e9 - second + 4e9 + main), rel=1e-3)
    low, high, centre, width = pulse.band_edges(*two_lobe_density(8e9, -8.0))
    assert low == pytest.approx(4e9 - main, rel=1e-3)
    assert high == pytest.approx(8e9 + second, rel=1e-3)


def test_second_lobe_under_10_db_leaves_the_band():
    main = 0.5e9 * math.sqrt(math.log(10))
    low, high, centre, width = pulse.band_edges(*two_lobe_density(1e9, -12.0))
    assert low == pytest.approx(4e9 - main, rel=1e-3)
    assert high == pytest.approx(4e9 + main, rel=1e-3)


def test_second_tone_within_10_db_moves_the_centre():
    # tones of equal envelope at 1 and 4 GHz, the lower one 8 dB down in energy
    sigma = 400e-12
    time, main = gaussian_tone(sigma=sigma, frequency=4.0e9, centre=2e-9, length=4e-9)
    _, second = gaussian_tone(sigma=sigma, frequency=1.0e9, centre=2e-9, length=4e-9)
    low, high, centre, width = pulse.band_10db(time, main + 10 ** (-0.4) * second)
    main_half = math.sqrt(math.log(10)) / (2 * math.pi * sigma)
    second_half = math.sqrt(0.2 * math.log(10)) / (2 * math.pi * sigma)
    assert low == pytest.approx(1e9 - second_half, rel=0.01)
    assert high == pytest.approx(4e9 + main_half, rel=0.01)
    assert centre == pytest.approx(0.5 * (1e9 - second_half + 4e9 + main_half), rel=0.01)


def test_band_of_a_bad_grid_fails():
    frequency, density = two_lobe_density(1e9, -8.0)
    with pytest.raises(MeasurementError):
        pulse.band_edges(frequency[::-1], density[::-1])
    with pytest.raises(MeasurementError):
        pulse.band_edges(frequency[:4000], density[:4000])


def test_small_lobe_is_not_counted():
    heights = [0.5, 0.5, 0.5, 0.05, 0.5, 0.5, 0.5, 0.5]
    time, value = wavelet(heights=heights)
    assert pulse.lobe_count(time, value, first_negative=True) == 6


def test_peak_to_peak_takes_weakest_lobes_in_both_orders():
    heights = [0.5, 0.6, 0.5, 0.4, 0.5, 0.5, 0.5, 0.5]
    low_positive = pulse.peak_to_peak(*wavelet(first_negative=True, heights=heights))
    # first negative: lobes 2, 4, 6 are positive, so the 0.4 lobe (index 3) is negative
    assert low_positive == pytest.approx(0.5 + 0.4, abs=0.005)
    heights = [0.5, 0.5, 0.5, 0.5, 0.5, 0.3, 0.5, 0.5]
    assert pulse.peak_to_peak(*wavelet(heights=heights)) == pytest.approx(0.3 + 0.5, abs=0.005)


def test_peak_to_peak_full_scale():
    assert pulse.peak_to_peak(*wavelet()) == pytest.approx(1.0, abs=0.005)


def test_balanced_wavelet_has_no_net_area():
    assert pulse.net_area_pct(*wavelet()) < 0.5


def test_net_area_of_offset_lobe():
    # one inner lobe 10 % higher leaves 10 % of a lobe's area, less the edge ramps
    heights = [0.5, 0.55, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5]
    area = pulse.net_area_pct(*wavelet(heights=heights))
    assert area == pytest.approx(10.0, rel=0.1)


def test_in_band_energy():
    time, value = gaussian_tone(sigma=300e-12, frequency=4.0e9)
    assert pulse.band_energy_pct(time, value, 3.1e9, 5.0e9) > 90
    assert pulse.band_energy_pct(time, value, 6.0e9, 8.0e9) < 1


def test_garbled_inputs_fail():
    time, value = wavelet()
    with pytest.raises(MeasurementError):
        pulse.band_10db(time[:5], value[:5])
    bad = value.copy()
    bad[100] = np.nan
    with pytest.raises(MeasurementError):
        pulse.lobes(time, bad)
    with pytest.raises(MeasurementError):
        pulse.peak_to_peak(time, np.zeros_like(value))


def test_microvolt_window_gives_no_figure():
    time, value = wavelet()
    quiet = value * 1e-5
    with pytest.raises(MeasurementError, match="no pulse"):
        pulse.lobe_count(time, quiet, first_negative=True)
    with pytest.raises(MeasurementError, match="no pulse"):
        pulse.band_10db(time, quiet)
    with pytest.raises(MeasurementError, match="no pulse"):
        pulse.net_area_pct(time, quiet)


def test_small_pulse_above_floor_is_measured():
    time, value = wavelet(heights=[0.03] * 8)
    assert pulse.lobe_count(time, value, first_negative=True) == 8
    assert pulse.peak_to_peak(time, value) == pytest.approx(0.06, abs=0.001)


def test_pulse_set_ratios_and_missing_pulse():
    high = [0.5] * 8
    low = [0.25] * 8
    pulses = [(False, True, *wavelet(False, high)), (True, True, *wavelet(True, high)),
              (False, False, *wavelet(False, low)), (True, False, *wavelet(True, low))]
    figures, notes = pulse.pulse_set(pulses)
    assert notes == []
    assert figures["lobes"] == 8
    assert figures["range_ratio_min"] == pytest.approx(0.5, rel=0.02)
    assert figures["range_ratio_max"] == pytest.approx(0.5, rel=0.02)
    assert figures["vpp_high_v"] == pytest.approx(1.0, rel=0.02)

    # a swapped polarity loses its lobes, and a microvolt window gives no band or ratio
    time, value = wavelet(False, high)
    figures, notes = pulse.pulse_set([(True, True, time, value), (False, False, time, value * 1e-6)])
    assert figures["lobes"] == 0
    assert "bw_ghz" not in figures and "range_ratio_min" not in figures
    assert any("lo_pos" in note for note in notes)
    with pytest.raises(MeasurementError):
        pulse.pulse_set([])

import json
import math

import numpy as np
import pytest

from measure import pulse
from model import mask, wavelet
from model.parameters import ParameterError, Parameters, load
from signals import wavelet as trapezoid_wavelet

SHARP_PS = 0.01


def params(heights=None, intervals=None, offsets=None, transitions=None, jitter=0.0):
    heights = heights if heights is not None else [0.5] * 8
    return Parameters(
        intervals_ps=tuple(intervals if intervals is not None else [60.0] * 16),
        offsets_ps=tuple(offsets if offsets is not None else [0.0] * 9),
        transitions_ps=tuple(transitions if transitions is not None else [SHARP_PS] * 9),
        amplitudes_v={"high": tuple(heights), "low": tuple(0.5 * h for h in heights)},
        jitter_ps=jitter,
    )


def only(lobe, height=1.0):
    return [height if k == lobe else 0.0 for k in range(8)]


def test_single_rectangle_spectrum():
    # lobe 1 runs from ck2 to ck4, 120 ps: |V| = A w |sinc(f w)|
    frequency = np.array([0.5e9, 2e9, 4.2e9, 6e9])
    density = wavelet.energy_density(params(heights=only(1, 0.8)), frequency)
    width = 120e-12
    expected = (0.8 * width * np.sinc(frequency * width)) ** 2
    assert density == pytest.approx(expected, rel=1e-4)


def test_rectangle_sits_at_its_taps():
    # a 60 ps first lobe from ck1 to ck2, with the phase of its centre at 90 ps
    frequency = np.array([1e9, 3e9])
    value = wavelet.transform(params(heights=only(0)), frequency)
    centre = 90e-12
    expected = -60e-12 * np.sinc(frequency * 60e-12) * np.exp(-2j * np.pi * frequency * centre)
    assert value == pytest.approx(expected, rel=1e-4)


def test_opposite_lobes_null():
    # lobes 1 and 2 are 120 ps and of opposite sign: a null at 1 / 120 ps and none at 1 / 240 ps
    both = params(heights=[0, 1, 1, 0, 0, 0, 0, 0])
    single = params(heights=only(1))
    null = wavelet.energy_density(both, np.array([1 / 120e-12]))[0]
    peak = wavelet.energy_density(single, np.array([1e9]))[0]
    assert null < 1e-8 * peak
    at_half = wavelet.energy_density(both, np.array([1 / 240e-12]))[0]
    alone = wavelet.energy_density(single, np.array([1 / 240e-12]))[0]
    assert at_half == pytest.approx(4 * alone, rel=1e-4)


def test_doubled_jitter_rolls_off_four_times_in_decibels():
    frequency = np.array([4.2e9])
    clean = wavelet.energy_density(params(), frequency)[0]
    single = wavelet.energy_density(params(jitter=20.0), frequency)[0] / clean
    double = wavelet.energy_density(params(jitter=40.0), frequency)[0] / clean
    assert single == pytest.approx(math.exp(-(2 * math.pi * 4.2e9 * 20e-12) ** 2), rel=1e-6)
    assert double == pytest.approx(single ** 4, rel=1e-6)


def test_ideal_burst_matches_the_pulse_measurement():
    # the same burst from the time domain, with 10 ps linear edges, gives the same band, which
    # runs on to the third harmonic because the nearly square lobes keep it within 10 dB
    model_band = wavelet.band(params(transitions=[10.0] * 9))
    time, value = trapezoid_wavelet(edge=10e-12)
    measured_band = pulse.band_10db(time, value)
    assert model_band[2] == pytest.approx(measured_band[2], rel=0.01)
    assert model_band[3] == pytest.approx(measured_band[3], rel=0.03)
    assert model_band[1] > 12.5e9


def test_slow_edges_keep_the_band_on_the_fundamental():
    low, high, centre, width = wavelet.band(params(transitions=[40.0] * 9))
    assert 4.0e9 < centre < 4.4e9
    assert high < 6e9


def test_longer_taps_lower_the_centre():
    nominal = wavelet.band(params())[2]
    slow = wavelet.band(params(intervals=[66.0] * 16))[2]
    assert slow == pytest.approx(nominal / 1.1, rel=0.01)


def test_path_offset_moves_one_edge():
    # a 30 ps later ck2 edge makes the first lobe 90 ps and the second 90 ps
    late = wavelet.edge_times(params(offsets=[0, 30, 0, 0, 0, 0, 0, 0, 0]))
    assert np.diff(late)[:2] * 1e12 == pytest.approx([90.0, 90.0])


def test_polarity_flips_the_transform():
    frequency = np.array([2e9, 4e9])
    positive = wavelet.transform(params(), frequency, first_negative=False)
    negative = wavelet.transform(params(), frequency, first_negative=True)
    assert positive == pytest.approx(-negative)


def test_inband_share_of_a_narrow_tone():
    # equal lobes of 120 ps put most energy near 4.17 GHz, a single 60 ps lobe far less
    burst = wavelet.inband_pct(params(heights=[1, 1, 1, 1, 1, 1, 1, 1], transitions=[10.0] * 9))
    single = wavelet.inband_pct(params(heights=only(0)))
    assert burst > 60
    assert single < 25


def test_mask_limits():
    limits = mask.limit_dbm_per_mhz(np.array([0.5e9, 1.2e9, 1.8e9, 2.5e9, 4.0e9, 12e9]))
    assert list(limits) == [-41.3, -75.3, -53.3, -51.3, -41.3, -51.3]


def test_average_density_of_a_rectangle():
    # 1 V for 100 ps has |V|^2 = 1e-20 V^2 s^2 near DC: 2 x 104.2 MHz x 1e-20 / 100 ohm = 2.084e-14 W/Hz
    shape = params(heights=only(0, 1.0), intervals=[100.0] * 16)
    level = mask.average_dbm_per_mhz(shape, np.array([1e6]))[0]
    assert level == pytest.approx(10 * math.log10(2.084e-14 * 1e6 / 1e-3), abs=0.01)


def test_margin_follows_amplitude():
    # halving every lobe lowers the density by 6.02 dB, whichever band binds
    full, at_full = mask.margin_db(params())
    half, at_half = mask.margin_db(params(heights=[0.25] * 8))
    assert half - full == pytest.approx(20 * math.log10(2), abs=0.01)
    assert at_full == at_half
    low, _ = mask.margin_db(params(), level="low")
    assert low == pytest.approx(half, abs=0.01)


def test_margin_finds_the_worst_band():
    # a lone 60 ps lobe spreads energy over the 0.96 to 1.61 GHz band, whose limit is the lowest
    margin, at = mask.margin_db(params(heights=only(0)))
    assert 0.96e9 <= at < 1.61e9
    frequency = wavelet.grid()
    levels = mask.average_dbm_per_mhz(params(heights=only(0)), frequency)
    assert margin == pytest.approx(np.min(mask.limit_dbm_per_mhz(frequency) - levels))


def write(path, table):
    path.write_text(json.dumps(table))
    return path


def good_table():
    return json.loads(params(heights=[0.5] * 8, jitter=0.3).to_json())


def test_parameter_file_round_trip(tmp_path):
    loaded = load(write(tmp_path / "p.json", good_table()))
    assert loaded == params(heights=[0.5] * 8, jitter=0.3)


def test_missing_parameter_file(tmp_path):
    with pytest.raises(ParameterError, match="missing"):
        load(tmp_path / "none.json")


def test_garbled_parameter_file(tmp_path):
    path = tmp_path / "p.json"
    path.write_text('{"intervals_ps": [60, 60,')
    with pytest.raises(ParameterError, match="not JSON"):
        load(path)


@pytest.mark.parametrize("key, value, match", [
    ("intervals_ps", [60.0] * 15, "16 numbers"),
    ("offsets_ps", [0.0] * 8 + ["x"], "not a finite number"),
    ("transitions_ps", [10.0] * 8 + [-1.0], "positive"),
    ("jitter_ps", None, "jitter_ps"),
    ("amplitudes_v", {"high": [0.5] * 8}, "ranges"),
])
def test_bad_parameters(tmp_path, key, value, match):
    table = good_table()
    table[key] = value
    with pytest.raises(ParameterError, match=match):
        load(write(tmp_path / "p.json", table))

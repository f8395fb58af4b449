import numpy as np
import pytest

from measure import edges, pulse
from measure.deck import set_params
from measure.waveform import MeasurementError
from signals import wavelet

# signals.wavelet starts at 200 ps with 10 ps linear edges
BOUNDARIES_PS = [200, 260, 380, 500, 620, 740, 860, 980, 1040]


def test_edges_at_the_lobe_boundaries():
    profile = pulse.edge_profile(*wavelet(first_negative=True))
    # the first and last edges reach half height 5 ps into their ramps
    expected = [205] + BOUNDARIES_PS[1:-1] + [1035]
    assert profile.instants * 1e12 == pytest.approx(expected, abs=0.5)


def test_transitions_from_the_midpoint_slope():
    # a 10 ps ramp of height h has slope h / 10 ps; a step between two lobes is twice as high
    profile = pulse.edge_profile(*wavelet(first_negative=False))
    gaussian = pulse.GAUSS_10_90_PER_SLOPE * 10.0
    assert profile.transitions * 1e12 == pytest.approx([gaussian] + [2 * gaussian] * 7 + [gaussian], rel=0.02)


def test_heights_keep_each_lobe_area():
    heights = [0.3, 0.5, 0.5, 0.5, 0.4, 0.5, 0.5, 0.2]
    time, value = wavelet(heights=heights)
    profile = pulse.edge_profile(time, value)
    found = pulse.lobes(time, value)
    widths = np.diff(profile.instants)
    assert profile.heights * widths == pytest.approx([abs(l.area) for l in found], rel=1e-6)
    # a taller lobe reads taller, in either order
    assert profile.heights[0] > profile.heights[7]
    assert profile.heights[4] < profile.heights[3]


def test_profile_needs_eight_lobes():
    heights = [0.5, 0.5, 0.5, 0.02, 0.5, 0.5, 0.5, 0.5]
    with pytest.raises(MeasurementError, match="lobes"):
        pulse.edge_profile(*wavelet(heights=heights))


def test_profile_refuses_an_empty_window():
    time = np.linspace(0, 1e-9, 2001)
    with pytest.raises(MeasurementError, match="no pulse"):
        pulse.edge_profile(time, 1e-6 * np.sin(2e10 * time))


def test_slope_of_a_ramp():
    time = np.linspace(0, 100e-12, 101)
    assert edges.slope_at(time, 0.012e12 * time, 40.5e-12) == pytest.approx(0.012e12)
    assert edges.slope_at(time, -0.012e12 * time, 40.5e-12) == pytest.approx(-0.012e12)
    with pytest.raises(MeasurementError):
        edges.slope_at(time, time, 200e-12)


def test_set_params_once():
    deck = "title\n.param vctl=0.515\nv1 a 0 {vctl}\n.end\n"
    assert ".param vctl=0.61234\n" in set_params(deck, {"vctl": 0.61234})
    with pytest.raises(MeasurementError, match="found 0"):
        set_params(deck, {"trim": 1.0})
    with pytest.raises(MeasurementError, match="found 2"):
        set_params(deck + ".param vctl=0.6\n", {"vctl": 0.5})

import numpy as np
import pytest

from measure import terms
from measure.waveform import MeasurementError

STEP = 0.5e-12
TIME = np.arange(0.0, 1.6e-9, STEP)
VDD = 1.2


def trapezoid(intervals, high, edge=20e-12):
    """A level that leaves `high` for the other rail over each (start, stop), with linear edges
    that cross half the supply at start and stop."""
    value = np.full_like(TIME, VDD if high else 0.0)
    for start, stop in intervals:
        ramp = np.minimum(np.clip((TIME - start) / edge + 0.5, 0, 1), np.clip((stop - TIME) / edge + 0.5, 0, 1))
        value = value - ramp * VDD if high else value + ramp * VDD
    return value


# nominal term windows (ps) of lobes 1 to 8 from a burst starting at 100 ps
WINDOWS = {1: (160, 220), 2: (220, 340), 3: (340, 460), 4: (460, 580),
           5: (580, 700), 6: (700, 820), 7: (820, 940), 8: (940, 1000)}


def burst(widths=None, passed=None, delay=220e-12, pol_high=False):
    """Combiner nodes with each lobe's dip, and predriver outputs with the pulse it passes."""
    widths = widths or {}
    passed = passed or {}
    per_node = {node: [] for node in terms.NODES}
    per_output = {"dp": [], "dn": []}
    for lobe, (start, stop) in WINDOWS.items():
        start, stop = start * 1e-12, stop * 1e-12
        width = widths.get(lobe, stop - start)
        node = terms.TERMS[lobe][0]
        per_node[node].append((start, start + width))
        out_width = passed.get(lobe, width)
        if out_width:
            per_output[terms.output_of(node, pol_high)].append((start + delay, start + delay + out_width))
    nodes = {n: trapezoid(d, high=True) for n, d in per_node.items()}
    outputs = {n: trapezoid(p, high=False) for n, p in per_output.items()}
    return nodes, outputs


def test_known_widths_and_outputs():
    nodes, outputs = burst(widths={3: 109e-12}, passed={3: 20e-12, 6: 78e-12})
    found = terms.terms(TIME, nodes, outputs, VDD / 2, pol_high=False)
    by_lobe = {t.lobe: t for t in found}
    assert by_lobe[1].dip == pytest.approx(60e-12, abs=1e-12)
    assert by_lobe[2].dip == pytest.approx(120e-12, abs=1e-12)
    assert by_lobe[3].dip == pytest.approx(109e-12, abs=1e-12)
    assert by_lobe[3].passed == pytest.approx(20e-12, abs=1e-12)
    assert by_lobe[6].passed == pytest.approx(78e-12, abs=1e-12)
    # pol_q low: the n nodes go to dp, the p nodes to dn
    assert by_lobe[1].output == "dp" and by_lobe[2].output == "dn"


def test_delay_longer_than_the_dip_spacing():
    # a 230 ps delay: lobe 4's pulse starts after lobe 6's dip has started
    nodes, outputs = burst(passed={4: 93e-12, 6: 124e-12}, delay=230e-12)
    found = {t.lobe: t for t in terms.terms(TIME, nodes, outputs, VDD / 2, pol_high=False)}
    assert found[4].passed == pytest.approx(93e-12, abs=1e-12)
    assert found[6].passed == pytest.approx(124e-12, abs=1e-12)
    nodes, outputs = burst(passed={4: 0, 6: 124e-12}, delay=230e-12)
    found = {t.lobe: t for t in terms.terms(TIME, nodes, outputs, VDD / 2, pol_high=False)}
    assert found[4].passed == 0.0
    assert found[6].passed == pytest.approx(124e-12, abs=1e-12)


def test_lost_pulse_passes_zero():
    nodes, outputs = burst(passed={6: 0})
    found = terms.terms(TIME, nodes, outputs, VDD / 2, pol_high=False)
    assert [t.passed for t in found if t.lobe == 6] == [0.0]
    assert all(t.passed > 50e-12 for t in found if t.lobe != 6)


def test_polarity_picks_the_other_output():
    nodes, outputs = burst(passed={2: 30e-12}, pol_high=True)
    high = terms.terms(TIME, nodes, outputs, VDD / 2, pol_high=True)
    assert [t.passed for t in high if t.lobe == 2] == [pytest.approx(30e-12, abs=1e-12)]
    assert {t.output for t in high if t.node[0] == "p"} == {"dp"}
    # read with the wrong polarity, lobe 2's width comes from another pulse
    low = terms.terms(TIME, nodes, outputs, VDD / 2, pol_high=False)
    assert [t.passed for t in low if t.lobe == 2] != [pytest.approx(30e-12, abs=1e-12)]


def test_excursions_above_and_below():
    value = trapezoid([(100e-12, 300e-12)], high=True)
    below = terms.excursions(TIME, value, VDD / 2, below=True)
    assert len(below) == 1
    start, stop = below[0]
    assert start < stop
    assert stop - start == pytest.approx(200e-12, abs=1e-12)
    above = terms.excursions(TIME, VDD - value, VDD / 2, below=False)
    assert np.array(above) == pytest.approx(np.array(below))
    assert terms.excursions(TIME, value, VDD / 2, below=False) == []
    # cut by the end of the window: not a whole dip
    assert terms.excursions(TIME[TIME < 200e-12], value[TIME < 200e-12], VDD / 2) == []


def test_slots_between_pulses():
    out = trapezoid([(100e-12, 220e-12), (340e-12, 460e-12), (560e-12, 700e-12)], high=False)
    assert np.array(terms.slots(TIME, out, VDD / 2)) * 1e12 == pytest.approx([120, 100], abs=1)


def test_narrowest_in_both_orders():
    nodes, outputs = burst()
    wide = terms.terms(TIME, nodes, outputs, VDD / 2, pol_high=False)
    nodes, outputs = burst(widths={5: 100e-12}, passed={5: 40e-12})
    narrow = terms.terms(TIME, nodes, outputs, VDD / 2, pol_high=False)
    for order in ([wide, narrow], [narrow, wide]):
        dip, passed = terms.narrowest(order)
        assert dip[5] == pytest.approx(100e-12, abs=1e-12)
        assert passed[5] == pytest.approx(40e-12, abs=1e-12)
        assert dip[4] == pytest.approx(120e-12, abs=1e-12)


def test_missing_or_garbled_input_fails():
    nodes, outputs = burst()
    with pytest.raises(MeasurementError):
        terms.terms(TIME, {k: v for k, v in nodes.items() if k != "pb2"}, outputs, VDD / 2, False)
    with pytest.raises(MeasurementError):
        terms.terms(TIME, nodes, {"dp": outputs["dp"]}, VDD / 2, False)
    garbled = dict(nodes, nb1=np.where(TIME > 500e-12, np.nan, nodes["nb1"]))
    with pytest.raises(MeasurementError):
        terms.terms(TIME, garbled, outputs, VDD / 2, False)
    # a node with one dip, as when a term never pulls it under the level
    flat = dict(nodes, pb1=trapezoid([(210e-12, 330e-12)], high=True))
    with pytest.raises(MeasurementError):
        terms.terms(TIME, flat, outputs, VDD / 2, False)
    with pytest.raises(MeasurementError):
        terms.narrowest([])
    with pytest.raises(MeasurementError):
        terms.output_of("xb1", True)

import math

import pytest

from measure.margins import flop_margins
from measure.waveform import MeasurementError

PERIOD = 960e-12


def test_setup_and_hold_of_one_edge():
    clocks = [0.0, PERIOD, 2 * PERIOD]
    setup, hold = flop_margins(clocks, [PERIOD - 150e-12], PERIOD)
    assert setup == pytest.approx(150e-12)
    assert hold == pytest.approx(PERIOD - 150e-12)


def test_worst_edge_wins_in_either_order():
    clocks = [0.0, PERIOD, 2 * PERIOD]
    early, late = PERIOD - 300e-12, 2 * PERIOD - 80e-12
    for data in ([early, late], [late, early]):
        setup, hold = flop_margins(clocks, data, PERIOD)
        assert setup == pytest.approx(80e-12)
        assert hold == pytest.approx(PERIOD - 300e-12)


def test_hold_after_clock():
    clocks = [0.0, PERIOD]
    setup, hold = flop_margins(clocks, [40e-12, PERIOD + 700e-12], PERIOD)
    assert hold == pytest.approx(40e-12)
    assert setup == pytest.approx(PERIOD - 40e-12)


def test_edge_far_from_any_clock_is_left_out():
    setup, hold = flop_margins([0.0], [5 * PERIOD], PERIOD)
    assert math.isinf(setup) and math.isinf(hold)


def test_missing_or_garbled_edges_fail():
    with pytest.raises(MeasurementError):
        flop_margins([], [1e-9], PERIOD)
    with pytest.raises(MeasurementError):
        flop_margins([0.0], [], PERIOD)
    with pytest.raises(MeasurementError):
        flop_margins([0.0, float("nan")], [1e-10], PERIOD)

from pathlib import Path

import pytest

from measure.deck import cycle_params
from measure.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"


def test_reads_cycle_numbers():
    found = cycle_params(CASES / "deck_params.sp", ["measure", "fire1", "fire4"])
    assert found == {"measure": 31, "fire1": 46, "fire4": 58}


def test_expressions_naming_a_param_are_not_its_value():
    # tdisarm uses measure+1 and tstop sits on a .csparam line, neither may count as a second value
    assert cycle_params(CASES / "deck_params.sp", ["measure"])["measure"] == 31


def test_missing_deck_fails():
    with pytest.raises(MeasurementError, match="missing deck"):
        cycle_params(CASES / "no_such_deck.sp", ["measure"])


def test_missing_name_fails():
    with pytest.raises(MeasurementError, match="fire5"):
        cycle_params(CASES / "deck_params.sp", ["fire5"])


def test_twice_set_or_not_whole_fails():
    with pytest.raises(MeasurementError, match="found 2"):
        cycle_params(CASES / "deck_garbled.sp", ["measure"])
    with pytest.raises(MeasurementError, match="not a cycle number"):
        cycle_params(CASES / "deck_garbled.sp", ["fire1"])

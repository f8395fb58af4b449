import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import chip_post  # noqa: E402
from measure.waveform import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_recorded_power():
    assert chip_post.controller_mw(CASES / "controller_power.txt") == pytest.approx(0.35)


@pytest.mark.parametrize("name", ["controller_power_garbled.txt", "empty.txt", "missing.txt"])
def test_bad_power_record(name):
    with pytest.raises(MeasurementError):
        chip_post.controller_mw(CASES / name)

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import block_areas  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_device_rule():
    cells = block_areas.read_subcircuits(CASES / "areas")
    # pmos: 2 fingers of (1 + 0.6) by (0.4 + 0.6), nmos: one of (1.4 + 0.6) by 1.0; the wire cap takes none
    assert block_areas.raw_area(cells, "inverter") == pytest.approx(3.2 + 2.0)


def test_hierarchy_and_parameters():
    cells = block_areas.read_subcircuits(CASES / "areas")
    bank = 3 * (2.0 + 0.6) * 1.0
    capacitor = (8.8 + 1.2) * (3.8 + 1.2)
    assert block_areas.raw_area(cells, "bank", {"units": "3"}) == pytest.approx(bank)
    assert block_areas.raw_area(cells, "bank") == pytest.approx(bank / 3)
    assert block_areas.raw_area(cells, "pair") == pytest.approx(2 * 5.2 + bank + capacitor)


def test_garbled_netlist_fails():
    cells = block_areas.read_subcircuits(CASES / "areas_garbled")
    with pytest.raises(block_areas.NetlistError, match="not a number"):
        block_areas.raw_area(cells, "broken")


def test_missing_netlists_fail(tmp_path):
    with pytest.raises(block_areas.NetlistError, match="no netlists"):
        block_areas.read_subcircuits(tmp_path)

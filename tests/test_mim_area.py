import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import mim_area  # noqa: E402

CASES = ROOT / "tests" / "cases"


def capacitance_pf(length, width):
    return (length*width*1.5e-15 + 2*(length + width)*40e-18)*1e12


def test_known_sizes():
    banks, count = mim_area.mim_of((CASES / "mim_listing.txt").read_text())
    assert count == 10
    assert banks["C1"]["fixed"][0] == pytest.approx(capacitance_pf(10, 10), rel=1e-9)
    assert banks["C3"]["fixed"][1] == pytest.approx(900)
    assert banks["C5"]["fixed"][0] == pytest.approx(capacitance_pf(50, 50), rel=1e-9)
    assert banks["CL2"]["range"][1] == pytest.approx(200)


def test_other_capacitors_left_out():
    banks, _ = mim_area.mim_of((CASES / "mim_listing.txt").read_text())
    total = sum(part[1] for bank in banks.values() for part in bank.values())
    assert total == pytest.approx(sum((10*k)**2 for k in range(1, 6)) + 5*200)


def test_table_total():
    banks, _ = mim_area.mim_of((CASES / "mim_listing.txt").read_text())
    text, total_pf, total_um2 = mim_area.table(banks)
    assert total_um2 == pytest.approx(6500)
    assert text.splitlines()[-1].startswith("| all five |")


def test_parts_by_name():
    assert mim_area.part_of("XCr2h") == "range"
    assert mim_area.part_of("XCf2") == "fixed"
    assert mim_area.part_of("XCcm") == "common mode"
    assert mim_area.part_of("XCcpa") == "common mode"
    assert mim_area.part_of("XCp1b") == "trim"
    with pytest.raises(ValueError):
        mim_area.part_of("XCq1")


def test_garbled_size_fails():
    with pytest.raises(ValueError):
        mim_area.mim_of((CASES / "mim_listing_garbled.txt").read_text())


def test_missing_bank_fails():
    with pytest.raises(ValueError, match="C3"):
        mim_area.mim_of((CASES / "mim_listing_missing.txt").read_text())


def test_empty_listing_fails():
    with pytest.raises(ValueError):
        mim_area.mim_of("")


def test_filter_netlist_near_plan():
    banks, _ = mim_area.mim_of(mim_area.expanded_listing())
    _, total_pf, _ = mim_area.table(banks)
    assert 100 < total_pf < 125

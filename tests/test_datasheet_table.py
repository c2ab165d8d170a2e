# ----------------------------------------------------------------------------
# test_datasheet_table.py   worst figure and margin of a row
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_table  # noqa: E402


def test_worst_of_a_lower_limit_in_both_orders():
    row = {"min": 2150}
    assert datasheet_table.worst(row, [("tt", 2259.0), ("slow", 2185.0)]) == ("slow", 2185.0, 35.0)
    assert datasheet_table.worst(row, [("slow", 2185.0), ("tt", 2259.0)]) == ("slow", 2185.0, 35.0)


def test_worst_of_an_upper_limit_in_both_orders():
    row = {"max": 150}
    assert datasheet_table.worst(row, [("tt", 124.7), ("slow", 134.4)])[:2] == ("slow", 134.4)
    assert datasheet_table.worst(row, [("slow", 134.4), ("tt", 124.7)])[:2] == ("slow", 134.4)


def test_worst_of_a_window_takes_the_nearer_limit():
    row = {"min": 0.4, "max": 1.1}
    where, value, margin = datasheet_table.worst(row, [("fast", 0.96), ("slow", 0.53)])
    assert (where, value) == ("slow", 0.53) and margin == pytest.approx(0.13)
    where, value, margin = datasheet_table.worst(row, [("slow", 0.53), ("fast", 1.05)])
    assert (where, value) == ("fast", 1.05) and margin == pytest.approx(0.05)


def test_a_missed_row_has_a_negative_margin():
    assert datasheet_table.worst({"min": 5}, [("fast", 4.81)])[2] == pytest.approx(-0.19)


def test_values_skip_empty_and_refuse_garbled(tmp_path):
    good = tmp_path / "values.csv"
    good.write_text("row,where,value,unit,netlist\nkvco_low,tt,74.1,MHz/V,x\nmodel_agreement,,,%,x\n")
    assert datasheet_table.values(good) == {"kvco_low": [("tt", 74.1)]}
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value\nkvco_low,tt,7x4\n")
    with pytest.raises(ValueError):
        datasheet_table.values(garbled)
    headless = tmp_path / "headless.csv"
    headless.write_text("kvco_low;tt;74.1\n")
    with pytest.raises(ValueError):
        datasheet_table.values(headless)
    with pytest.raises(OSError):
        datasheet_table.values(tmp_path / "absent.csv")

"""Datasheet figure tables."""

from pathlib import Path

import pytest

from cml_slices import datasheet

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_both_orders(order):
    entries = [("cold", 1025.0, "uA", "extracted"), ("hot", 868.5, "uA", "extracted"), ("warm", 950.0, "uA", "extracted")][::order]
    least, greatest = datasheet.extremes(entries)
    print("least", least, "greatest", greatest)
    assert least == ("hot", 868.5)
    assert greatest == ("cold", 1025.0)


def test_good_values():
    values = datasheet.read_values(CASES / "values_good.csv")
    assert len(values["tail_current"]) == 2
    assert values["bias_load_regulation"][1][1] == pytest.approx(1.23)


def test_garbled_value_fails():
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_values(CASES / "values_garbled.csv")


def test_wrong_columns_fail():
    with pytest.raises(datasheet.DatasheetError, match="columns"):
        datasheet.read_values(CASES / "values_columns.csv")


def test_missing_file_fails():
    with pytest.raises(datasheet.DatasheetError, match="no values file"):
        datasheet.read_values(CASES / "absent.csv")


def test_schematic_figures_are_refused():
    values = datasheet.read_values(CASES / "values_schematic.csv")
    with pytest.raises(datasheet.DatasheetError, match="schematic"):
        datasheet.table("cml_term50", values, {}, "a test")


def test_missing_row_fails():
    values = datasheet.read_values(CASES / "values_good.csv")
    with pytest.raises(datasheet.DatasheetError, match="vce_max"):
        datasheet.table("cml_bias", values, {}, "a test")


def test_fill_needs_one_block():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill("no block here", "table")
    text = f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n"
    filled = datasheet.fill(text, "new")
    assert "old" not in filled and "new" in filled and filled.endswith("tail\n")

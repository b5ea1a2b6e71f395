"""Liberty writer."""

from pathlib import Path

import numpy as np
import pytest

from cml_slices import liberty_file
from cml_slices.liberty_file import Arc, Cell, LibertyError
from cml_slices.logic import Latch

CORNER = {"name": "typ", "process": "tt", "vdd": 3.3, "temp": 25}
SLEWS = (5e-12, 15e-12, 40e-12)
LOADS = (6e-15, 25e-15, 75e-15)


def latch_cell():
    """Return a made-up latch with one delay arc and one 2 by 2 setup."""
    cell = Cell("cml_nokit_1", Latch(), SLEWS, LOADS, (5e-12, 40e-12))
    delay = Arc("Q", "CK", timing_type="rising_edge")
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        delay.tables[kind] = np.arange(9, dtype=float).reshape(3, 3) * 1e-12 + 1e-12
    setup = Arc("D", "CK", timing_type="setup_falling")
    setup.tables["rise_constraint"] = np.array([[4.25e-12, 9.5e-12], [-1.75e-12, 12.0e-12]])
    setup.tables["fall_constraint"] = np.array([[4.0e-12, 9.0e-12], [-2.0e-12, 11.0e-12]])
    cell.arcs = [delay, setup]
    cell.capacitance = {rail: 6e-15 for rail in ("D", "D_N", "CK", "CK_N")}
    cell.leakage = [({"D": 1, "CK": 0}, {}, 3.5e-3), ({"D": 0, "CK": 0}, {}, 3.6e-3)]
    return cell


def groups(group, kind):
    return [child for child in group.groups if child.group_name == kind]


def test_two_by_two_table_round_trips(tmp_path):
    path = tmp_path / "round.lib"
    path.write_text(liberty_file.write([latch_cell()], CORNER, {"cml_nokit_1": 100.0}))
    parsed = liberty_file.read(path)
    cell = groups(parsed, "cell")[0]
    pin = next(pin for pin in groups(cell, "pin") if pin.args[0] == "D")
    timing = groups(pin, "timing")[0]
    for kind, expected in (("rise_constraint", [[4.25, 9.5], [-1.75, 12.0]]), ("fall_constraint", [[4.0, 9.0], [-2.0, 11.0]])):
        table = groups(timing, kind)[0]
        print(kind, table.get_array("values").tolist())
        assert table.get_array("values").tolist() == expected
        assert table.get_array("index_1").tolist() == [[5.0, 40.0]]
        assert table.get_array("index_2").tolist() == [[5.0, 40.0]]
    assert str(timing["timing_type"]) == "setup_falling"


def test_units_and_leakage_are_written(tmp_path):
    text = liberty_file.write([latch_cell()], CORNER, {"cml_nokit_1": 100.0})
    print(text[:600])
    assert 'time_unit : "1ps";' in text and "capacitive_load_unit (1, ff);" in text
    assert "cell_leakage_power : 3550.0;" in text
    assert 'enable : "(CK & !CK_N)";' in text and 'data_in : "(D & !D_N)";' in text


def test_cell_with_no_capacitance_fails():
    cell = latch_cell()
    del cell.capacitance["CK_N"]
    with pytest.raises(LibertyError, match="no capacitance of CK_N"):
        liberty_file.write([cell], CORNER, {"cml_nokit_1": 100.0})


def test_cell_with_no_area_fails():
    with pytest.raises(LibertyError, match="no area for cml_nokit_1"):
        liberty_file.write([latch_cell()], CORNER, {})


def test_lef_area(tmp_path):
    good = tmp_path / "good.lef"
    good.write_text("MACRO x\n  SIZE 14.4 BY 30.24 ;\nEND x\n")
    assert liberty_file.lef_area(good) == pytest.approx(435.456)
    garbled = tmp_path / "garbled.lef"
    garbled.write_text("MACRO x\n  SIZE 14.4 30.24 ;\n")
    with pytest.raises(LibertyError, match="no SIZE line"):
        liberty_file.lef_area(garbled)
    with pytest.raises(LibertyError, match="no LEF"):
        liberty_file.lef_area(tmp_path / "missing.lef")


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (x) {\n  cell (y) {\n    area : 1;\n")
    with pytest.raises(LibertyError, match="garbled.lib"):
        liberty_file.read(path)
    with pytest.raises(LibertyError, match="no Liberty file"):
        liberty_file.read(Path(tmp_path / "missing.lib"))

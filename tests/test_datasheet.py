"""Datasheet figure tables."""

import hashlib
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT
from cml_slices import datasheet, levels, library

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
LIBRARY = CASES / "library.toml"
BIAS_ROWS = ["tail_current", "bias_load_regulation", "bias_supply_current", "bias_startup", "vce_max", "vbc_max"]


# Set-up
@pytest.fixture(autouse=True)
def project_datasheets_untouched():
    """Fail a test that changed a datasheet of the project."""
    paths = sorted(ROOT.glob("cells/*/*.rst"))
    before = {path: hashlib.sha256(path.read_bytes()).hexdigest() for path in paths}
    yield
    after = {path: hashlib.sha256(path.read_bytes()).hexdigest() for path in sorted(ROOT.glob("cells/*/*.rst"))}
    assert after == before, "a test changed a datasheet in cells/"


@pytest.fixture
def sheets(tmp_path):
    """Return copies of the library's datasheets, in the library's order."""
    folder = tmp_path / "cells"
    folder.mkdir()
    copies = []
    for path in datasheet.datasheets(library.read(LIBRARY)):
        copies.append(Path(shutil.copy(path, folder / path.name)))
    print("copied", ", ".join(copy.name for copy in copies))
    return copies


def make_run(tmp_path, values, report="report_good.json"):
    """Return a run folder with a case's report.json and values.csv."""
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    if report:
        shutil.copy(CASES / report, run / "report.json")
    shutil.copy(CASES / values, run / "spec" / "values.csv")
    print(f"run folder with {report or 'no report.json'} and {values}")
    return run


def texts(paths):
    """Return the text of each datasheet."""
    return {path: path.read_text() for path in paths}


def head():
    """Return the project's HEAD commit."""
    return subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


# Values and extremes
@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_both_orders(order):
    entries = [("cold", 1025.0, "uA", "extracted"), ("hot", 868.5, "uA", "extracted"), ("warm", 950.0, "uA", "extracted")][::order]
    least, greatest = datasheet.extremes(entries)
    print("least", least, "greatest", greatest)
    assert least == ("hot", 868.5)
    assert greatest == ("cold", 1025.0)


def test_good_values():
    values = datasheet.read_values(CASES / "values_good.csv")
    assert len(values["tail_current"]) == 3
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


# Tables
def test_schematic_figures_are_refused():
    values = datasheet.read_values(CASES / "values_schematic.csv")
    _, spec = datasheet.specification()
    with pytest.raises(datasheet.DatasheetError, match="schematic"):
        datasheet.table("cml_term50", ["termination_resistance", "termination_return_loss"], values, spec, "a test")


def test_missing_row_fails():
    values = datasheet.read_values(CASES / "values_good.csv")
    _, spec = datasheet.specification()
    with pytest.raises(datasheet.DatasheetError, match="no figure of row vce_max"):
        datasheet.table("cml_bias", BIAS_ROWS, values, spec, "a test")


def test_row_outside_the_specification_fails():
    values = datasheet.read_values(CASES / "values_good.csv")
    _, spec = datasheet.specification()
    with pytest.raises(datasheet.DatasheetError, match="row tail_currant is not in the specification"):
        datasheet.table("cml_bias", ["tail_currant"], values, spec, "a test")


def test_corners_of_the_specification():
    corners, spec = datasheet.specification()
    print("corners", corners)
    assert corners == ["typ", "slow", "fast"]
    assert spec["swing"].corners == ["typ", "slow", "fast"]


def test_a_row_judged_at_fewer_corners(tmp_path):
    corners, spec = datasheet.specification([CASES / "limits_typ_row.toml"])
    values = datasheet.read_values(CASES / "values_typ_only.csv")
    print("swing is judged at", spec["swing"].corners, "of", corners)
    assert "307.8 (typ vdd=3.135)" in datasheet.table("case", ["swing"], values, spec, "a test")
    with pytest.raises(datasheet.DatasheetError, match="row tail_current has no figure at corner slow"):
        datasheet.table("case", ["tail_current"], values, spec, "a test")


def test_unknown_corner_of_a_row_fails():
    with pytest.raises(datasheet.DatasheetError, match="row swing names unknown corners fast"):
        datasheet.specification([CASES / "limits_unknown_corner.toml"])


# Figure blocks and row lists
@pytest.mark.parametrize("text", [
    "no block here\n.. figures: swing\n",
    f".. figures: swing\n{datasheet.BEGIN}\none\n{datasheet.END}\n{datasheet.BEGIN}\ntwo\n{datasheet.END}\n",
    f".. figures: swing\n{datasheet.END}\nold\n{datasheet.BEGIN}\n",
    f".. figures: swing\n{datasheet.BEGIN}\nold\n",
])
def test_fill_needs_one_block(text):
    with pytest.raises(datasheet.DatasheetError, match="the datasheet needs one figure block"):
        datasheet.fill(text, "table", "stamp")


def test_fill_replaces_the_block():
    text = f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n"
    filled = datasheet.fill(text, "new", "a stamp")
    print(filled)
    assert "old" not in filled and "new" in filled and filled.endswith("tail\n")
    assert f"{datasheet.BEGIN}\n   a stamp\n" in filled


def test_row_list_before_the_block():
    text = f"Figures\n\n.. figures: swing vce_max\n\n{datasheet.BEGIN}\nold\n{datasheet.END}\n"
    assert datasheet.row_list(text) == ["swing", "vce_max"]
    assert datasheet.row_list("A datasheet with no figures.\n") is None


@pytest.mark.parametrize("text, message", [
    (f"{datasheet.BEGIN}\nold\n{datasheet.END}\n", "needs one row list"),
    (f".. figures: swing\n.. figures: swing\n{datasheet.BEGIN}\n{datasheet.END}\n", "needs one row list"),
    (f"{datasheet.BEGIN}\n.. figures: swing\n{datasheet.END}\n", "must come before"),
    (".. figures: swing\nno block\n", "no figure block"),
    (f".. figures:\n{datasheet.BEGIN}\n{datasheet.END}\n", "name each row once"),
    (f".. figures: swing swing\n{datasheet.BEGIN}\n{datasheet.END}\n", "name each row once"),
])
def test_broken_row_list_fails(text, message):
    print("expecting", message)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.row_list(text)


def test_each_datasheet_once():
    paths = datasheet.datasheets(library.read(LIBRARY))
    print("datasheets", [path.name for path in paths])
    assert [path.name for path in paths] == ["cml_fill.rst", "cml_bias.rst", "cml_term50.rst", "cml_buf_1.rst"]


# Whole runs, all or nothing
def test_a_good_run_fills_every_datasheet_with_a_stamp(tmp_path, sheets):
    before = texts(sheets)
    run = make_run(tmp_path, "values_run.csv")
    datasheet.make(run, sheets)
    after = texts(sheets)
    stamp = f"Generated by make datasheets from signoff 1.6c on commit {head()[:12]}; do not edit."
    print(stamp)
    fill, bias, term, buffer = sheets
    assert after[fill] == before[fill]
    for path in (bias, term, buffer):
        assert after[path].count(stamp) == 1
    assert "904.4 (slow temp=125 vdd=3.135)" in after[bias]
    assert after[bias].count("Every figure of the row tail_current") == 1
    assert "29.55 (slow)" in after[term]
    assert "280.9 (slow vdd=3.135)" in after[buffer]
    assert not list(tmp_path.glob("cells/.*.partial"))


@pytest.mark.parametrize("values, message", [
    ("values_no_swing.csv", "cml_buf_1.rst: cml_buf_1: no figure of row swing"),
    ("values_typ_only.csv", "cml_bias.rst: cml_bias: row tail_current has no figure at corner slow"),
])
def test_a_run_lacking_figures_writes_nothing(tmp_path, sheets, values, message):
    before = texts(sheets)
    run = make_run(tmp_path, values)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.make(run, sheets)
    assert texts(sheets) == before


@pytest.mark.parametrize("report, message", [
    (None, "no report.json in"),
    ("report_garbled.json", "is not readable JSON"),
    ("report_no_version.json", "has no signoff version"),
    ("report_untracked.json", "no input of the run .* is tracked at HEAD"),
    ("report_changed.json", "tests/cases/datasheet/values_good.csv at HEAD .* differs from the one the run"),
])
def test_a_run_that_cannot_be_tied_to_a_commit_writes_nothing(tmp_path, sheets, report, message):
    before = texts(sheets)
    run = make_run(tmp_path, "values_run.csv", report)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.make(run, sheets)
    assert texts(sheets) == before


def test_a_datasheet_without_its_row_list_fails(tmp_path, sheets):
    before = texts(sheets)
    term = sheets[2]
    term.write_text(term.read_text().replace(".. figures: ", ".. figure rows: "))
    before[term] = term.read_text()
    run = make_run(tmp_path, "values_run.csv")
    with pytest.raises(datasheet.DatasheetError, match="cml_term50.rst: the datasheet needs one row list"):
        datasheet.make(run, sheets)
    assert texts(sheets) == before


def test_command_refuses_a_run_without_report(tmp_path, capsys):
    run = make_run(tmp_path, "values_run.csv", None)
    assert datasheet.main([str(run)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "no report.json in" in error and "no datasheet was written" in error
    assert datasheet.main([]) == 2


# Every figure of a row
def test_grid_holds_every_figure_of_a_row():
    values = datasheet.read_values(CASES / "values_run.csv")
    _, spec = datasheet.specification()
    text = datasheet.grid("cml_bias", "tail_current", values["tail_current"], spec["tail_current"])
    print(text)
    assert "     - VCC = 3.135 V" in text and "     - VCC = 3.465 V" in text
    assert text.count("   * - fast") == 2 and text.count("   * - slow") == 2
    for _, value, _, _ in values["tail_current"]:
        assert f"     - {value:.4g}" in text
    assert text.index("   * - typ") < text.index("   * - slow") < text.index("   * - fast")


@pytest.mark.parametrize("where, message", [
    ("fast temp -40", "cannot read 'temp'"),
    ("fast temp=", "cannot read 'temp='"),
    ("fast temp=-40 temp=125", "cannot read 'temp=125'"),
])
def test_garbled_place_fails(where, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.where_parts(where)


def test_two_figures_at_one_place_fail():
    values = datasheet.read_values(CASES / "values_run.csv")
    _, spec = datasheet.specification()
    entries = values["tail_current"] + values["tail_current"][:1]
    with pytest.raises(datasheet.DatasheetError, match="two figures at"):
        datasheet.grid("cml_bias", "tail_current", entries, spec["tail_current"])


@pytest.mark.parametrize("text, message", [
    (".. every figure: a\n.. every figure: b\n", "more than one line"),
    (".. every figure:\n", "must name each row once"),
    (".. every figure: a a\n", "must name each row once"),
])
def test_broken_grid_list_fails(text, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.grid_list(text)


def test_grid_of_an_unlisted_row_writes_nothing(tmp_path, sheets):
    before = texts(sheets)
    bias = sheets[1]
    bias.write_text(bias.read_text().replace(".. every figure: tail_current", ".. every figure: swing"))
    edited = texts(sheets)
    run = make_run(tmp_path, "values_run.csv")
    with pytest.raises(datasheet.DatasheetError, match="row swing of '.. every figure:' is not in the row list"):
        datasheet.make(run, sheets)
    assert texts(sheets) == edited != before


def test_grid_orders_temperatures_by_number():
    entries = [("typ temp=125", 2.0, "uA", "layout"), ("typ temp=25", 1.0, "uA", "layout"), ("typ temp=-40", 0.5, "uA", "layout")]
    text = datasheet.grid("case", "tail_current", entries, datasheet.Row(None, None, "case", ["typ"]))
    print(text)
    assert text.index("-40 C") < text.index("     - 25 C") < text.index("125 C")


def test_grid_with_a_garbled_condition_fails():
    entries = [("typ temp=hot", 2.0, "uA", "layout")]
    with pytest.raises(datasheet.DatasheetError, match="cannot read the condition value 'hot'"):
        datasheet.grid("case", "tail_current", entries, datasheet.Row(None, None, "case", ["typ"]))


# Port tables
PORT_SHEETS = ["cml_bias.rst", "cml_term50.rst", "cml_buf_1.rst", "cml_latch_1.rst", "cml_dff_1.rst"]


def cell(name):
    """Return a cell of the library."""
    return next(cell for cell in library.read() if cell.name == name)


def test_committed_port_tables_are_the_generated_ones():
    found = datasheet.port_texts()
    assert [path.name for path in found] == PORT_SHEETS
    for path, text in found.items():
        print("comparing the port table of", path.name)
        assert path.read_text() == text, f"{path.name}: run python -m cml_slices.datasheet --ports"


def test_term_port_table_by_hand():
    text = datasheet.port_table(cell("cml_term50"))
    print(text)
    assert "   * - Port\n     - Direction\n     - Level\n     - Where\n" in text
    assert "   * - P, P_N\n     - input\n     - L1\n     - DATA1 tracks (Metal3, y = 18.48 and 18.90), x = 0.11 to 7.09\n" in text
    assert "   * - VB\n     - passes through\n     -\n     - Metal5 track, y = 3.70 to 4.70, to both sides" in text


def test_bias_port_table_has_no_level_column():
    text = datasheet.port_table(cell("cml_bias"))
    print(text)
    assert "Level" not in text
    assert "   * - VB\n     - bias output\n     - Metal5 track" in text


def test_level_column_reads_levels(monkeypatch):
    monkeypatch.setattr(library, "levels", lambda cell: {"A": "L2", "Y": "L1"})
    text = datasheet.port_table(cell("cml_buf_1"))
    print(text)
    assert "   * - A, A_N\n     - input\n     - L2\n" in text
    assert "   * - Y, Y_N\n     - output\n     - L1\n" in text


def signal_pin(name, box):
    """Return a signal pin of one Metal3 rectangle."""
    return levels.Pin(name, "INPUT", "SIGNAL", [("Metal3", box)])


def test_a_pair_on_its_tracks():
    positive, negative = signal_pin("A", (0.11, 18.38, 2.95, 18.58)), signal_pin("A_N", (0.11, 18.80, 2.95, 19.00))
    named = set()
    assert datasheet.pair_place(positive, negative, named) == "DATA1 tracks (Metal3, y = 18.48 and 18.90), x = 0.11 to 2.95"
    assert datasheet.pair_place(positive, negative, named) == "DATA1 tracks, x = 0.11 to 2.95"


@pytest.mark.parametrize("box", [
    (0.11, 18.805, 2.95, 19.005),
    (0.11, 9.98, 2.95, 10.18),
    (0.11, 18.38, 2.95, 18.58),
], ids=["just_off", "other_pair", "on_the_p_track"])
def test_a_pair_off_its_tracks_fails(box):
    print("A_N at", box)
    with pytest.raises(datasheet.DatasheetError, match="do not lie on the P and N tracks of one pair"):
        datasheet.pair_place(signal_pin("A", (0.11, 18.38, 2.95, 18.58)), signal_pin("A_N", box), set())


def test_port_tables_are_rewritten(sheets):
    before = texts(sheets)
    buffer = sheets[3]
    buffer.write_text(before[buffer].replace("     - L1\n", "     - L9\n"))
    datasheet.write_ports(sheets)
    assert texts(sheets) == before


@pytest.mark.parametrize("index, edit, message", [
    (2, lambda text: text.replace(datasheet.PORTS_END, "end"), "cml_term50.rst: the datasheet needs one port block"),
    (2, lambda text: text + datasheet.PORTS_BEGIN + "\n", "cml_term50.rst: the datasheet needs one port block"),
    (0, lambda text: text + f"{datasheet.PORTS_BEGIN}\n{datasheet.PORTS_END}\n", "cml_fill.rst: a port block needs a datasheet of one cell, and cml_fill has 3"),
], ids=["no_end", "two_begins", "family"])
def test_a_broken_port_block_writes_nothing(sheets, index, edit, message):
    sheets[index].write_text(edit(sheets[index].read_text()))

    # Stale the bias sheet's table too, which a partial write would mend
    sheets[1].write_text(sheets[1].read_text().replace("bias output", "bias out"))
    edited = texts(sheets)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.write_ports(sheets)
    assert texts(sheets) == edited


def test_port_command_refuses_other_options():
    assert datasheet.main(["--port"]) == 2
    assert datasheet.main(["--ports", "extra"]) == 2

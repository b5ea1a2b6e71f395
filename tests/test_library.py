"""Cell list of the library."""

import tomllib

import pytest

from cml_slices import library
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "library"


def test_project_list_is_the_configuration():
    with open(library.CONFIG, "rb") as handle:
        names = tomllib.load(handle)["library"]["cells"]
    cells = library.read()
    print("cells:", ", ".join(cell.name for cell in cells))
    assert [cell.name for cell in cells] == names


def test_every_cell_has_its_files():
    for cell in library.read():
        print(cell.name, library.relative(cell.generator), library.relative(cell.datasheet))
        assert cell.schematic.is_file()
        assert cell.lef.is_file()
        assert cell.datasheet.is_file()
        assert cell.name in library.generator(cell).CELLS


def test_patterns_and_blocks():
    cells = {cell.name: cell for cell in library.read(CASES / "good.toml")}
    assert library.relative(cells["cml_buf_1"].schematic) == "cells/cml_buf_1/cml_buf_1.spice"
    assert library.relative(cells["cml_buf_1"].verilog) == "cells/cml_buf_1/cml_buf_1.v"
    fill = cells["cml_fill_2"]
    assert fill.family == "cml_fill"
    assert library.relative(fill.generator) == "cells/cml_fill/cml_fill.py"
    assert library.relative(fill.lef) == "cells/cml_fill/cml_fill_2.lef"
    assert fill.verilog is None


def test_family_member_is_drawn_by_its_family():
    fill = {cell.name: cell for cell in library.read(CASES / "good.toml")}["cml_fill_2"]
    drawn = library.draw(fill)
    print("drew", drawn.name, "of", drawn.sites, "sites")
    assert (drawn.name, drawn.sites) == ("cml_fill_2", 2)


def test_make_rules_name_each_cell():
    text = library.makefile(library.read(CASES / "good.toml"), ["typ", "slow"])
    print(text)
    assert "CELLS := cml_buf_1 cml_fill_2" in text
    assert "CORNERS := typ slow" in text
    assert "cells/cml_fill/cml_fill.py --cell cml_fill_2 --gds build/gds --lef build/lef" in text
    assert "build/extracted/cml_fill_2.spice: build/gds/cml_fill_2.gds" in text
    assert "cp build/lef/cml_fill_2.lef cells/cml_fill/cml_fill_2.lef" in text


# Inputs that must fail
@pytest.mark.parametrize("case, message", [
    ("garbled.toml", "garbled.toml"),
    ("not_a_list.toml", "must be a list"),
    ("twice.toml", "names a cell twice"),
    ("stray_block.toml", "'cml_nokit_1' is not in"),
    ("no_lef.toml", "has no schematic or lef"),
    ("missing.toml", "cannot read"),
])
def test_bad_configuration_fails(case, message):
    with pytest.raises(library.LibraryError, match=message) as error:
        library.read(CASES / case)
    print(case, "->", error.value)


@pytest.mark.parametrize("case, message", [
    ("no_generator.toml", "has no generator cells/cml_nocell_1/cml_nocell_1.py"),
    ("not_drawn.toml", "draws no cml_fill_3"),
])
def test_cell_without_its_generator_fails(case, message):
    cell = library.read(CASES / case)[0]
    with pytest.raises(library.LibraryError, match=message) as error:
        library.draw(cell)
    print(case, "->", error.value)

"""Swing bench generator."""

import pytest

from cml_slices import library
from conftest import ROOT, load_script

CASES = ROOT / "tests" / "cases" / "swing"
vce = load_script(ROOT / "benches" / "vce.py")
swing = load_script(ROOT / "benches" / "swing.py")


def cells():
    """Return the library's cells by name."""
    return {cell.name: cell for cell in library.read()}


def rails_of(case, lef=None):
    """Return the measured rails of one fixture case of cml_buf_1."""
    found = cells()
    if lef:
        found["cml_buf_1"].lef = CASES / lef
    blocks = {"cml_buf_1": (CASES / case).read_text()}
    return swing.rails(blocks, vce.read_cells(), found)


def test_committed_deck_is_current():
    committed = (ROOT / "benches" / "swing.sp").read_text()
    print("committed deck", len(committed.splitlines()), "lines")
    assert committed == swing.deck(), "run make benches"


def test_both_benches_hold_each_fixture():
    for name, text in vce.fixtures().items():
        print("fixture", name, len(text.splitlines()), "lines")
        assert text in (ROOT / "benches" / "vce.sp").read_text()
        assert text in (ROOT / "benches" / "swing.sp").read_text()


def test_rails_are_the_outputs_of_the_cell_under_test():
    blocks = {"cml_buf_1": vce.fixtures()["cml_buf_1"]}
    found = swing.rails(blocks, vce.read_cells(), cells())
    print("rails", found)
    assert found == ["buf_y", "buf_y_n"]


def test_rails_follow_the_ports_not_the_net_names():
    found = rails_of("swapped_outputs.sp")
    print("rails", found)
    assert found == ["out_second", "out_first"]


# Inputs that must fail
@pytest.mark.parametrize("case, message", [
    ("no_dut.sp", "found 0"),
    ("two_duts.sp", "found 2"),
    ("other_cell.sp", "is a cml_term50, not a cml_buf_1"),
])
def test_bad_fixture_fails(case, message):
    with pytest.raises(vce.NetlistError, match=message) as error:
        rails_of(case)
    print(case, "->", error.value)


def test_cell_without_outputs_fails():
    with pytest.raises(vce.NetlistError, match="declares no output pin"):
        rails_of("swapped_outputs.sp", lef="no_output.lef")


def test_fixture_of_a_cell_outside_the_library_fails():
    with pytest.raises(vce.NetlistError, match="cml_nokit_1, which is not in"):
        vce.fixtures(CASES / "stray")

"""Fault patches."""

import shutil
import subprocess

import pytest

from conftest import ROOT, load_script

CASES = ROOT / "tests" / "cases" / "faults"
FAULTS = ROOT / "tests" / "faults"
half = load_script(FAULTS / "liberty_half_delay.py")
sheet_half = load_script(FAULTS / "datasheet_half_delay.py")


def small(least):
    return (CASES / "small.lib").read_text().replace("LEAST", f"{least:.6f}")


def test_only_clock_to_q_delays_are_halved():
    text, halved = half.halve(small(9.0))
    print("halved", halved)
    assert sorted(halved) == [8.0, 9.0, 10.0, 12.0]
    assert '"20.000000, 30.000000"' in text and '"6.000000, 7.000000"' in text
    assert '"4.000000, 6.000000"' in text and '"4.500000, 5.000000"' in text


@pytest.mark.parametrize("least, refused", [(4.0, True), (4.001, False)])
def test_an_entry_at_4_ps_is_refused(tmp_path, least, refused):
    (tmp_path / "lib").mkdir()
    (tmp_path / half.LIBERTY).write_text(small(least))
    if refused:
        with pytest.raises(half.FaultError, match="not above 4.0 ps"):
            half.patch_text(tmp_path)
    else:
        text, halved = half.patch_text(tmp_path)
        assert min(halved) == pytest.approx(least)


def test_a_cell_with_no_clock_to_q_table_fails():
    with pytest.raises(half.FaultError, match="cml_dff_1 has no clock-to-Q delay table"):
        half.halve(small(9.0).replace("rising_edge", "combinational"))


def test_the_committed_patch_is_current():
    text, halved = half.patch_text()
    print(len(halved), "entries halved, the least", min(halved), "ps")
    assert (FAULTS / "liberty_half_delay.patch").read_text() == text, "run python tests/faults/liberty_half_delay.py"


# Datasheet half delay
def small_table(least):
    return (CASES / "small_table.rst").read_text().replace("LEAST", f"{least:g}")


def test_only_the_typ_clock_to_q_entries_are_halved():
    text, halved = sheet_half.halve(small_table(9.0))
    print(text)
    assert halved == [9.0, 12.0]
    assert "     - 4.5\n" in text and "     - 6\n" in text
    assert "     - 14\n" in text and "     - 15\n" in text and "     - 0.5\n" in text


@pytest.mark.parametrize("least, refused", [(4.0, True), (4.001, False)])
def test_a_table_entry_at_4_ps_is_refused(tmp_path, least, refused):
    (tmp_path / "cells" / "cml_dff_1").mkdir(parents=True)
    (tmp_path / sheet_half.DATASHEET).write_text(small_table(least))
    if refused:
        with pytest.raises(sheet_half.FaultError, match="not above 4.0 ps"):
            sheet_half.patch_text(tmp_path)
    else:
        _, halved = sheet_half.patch_text(tmp_path)
        assert min(halved) == pytest.approx(least)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".. begin table", ".. start table"), "no table block"),
    (lambda text: text.replace("   * - ck_q_fall", "   * - ck_q_later"), "no entry ck_q_fall"),
    (lambda text: text.replace("     - typ", "     - nominal"), "no column typ"),
])
def test_a_table_without_its_block_entry_or_corner_fails(change, message):
    with pytest.raises(sheet_half.FaultError, match=message):
        sheet_half.halve(change(small_table(9.0)))


def test_the_committed_table_patch_is_current():
    text, halved = sheet_half.patch_text()
    print(len(halved), "entries halved, the least", min(halved), "ps")
    assert (FAULTS / "datasheet_half_delay.patch").read_text() == text, "run python tests/faults/datasheet_half_delay.py"


@pytest.mark.parametrize("name", ["liberty_half_delay", "latch_swap_clock_data", "datasheet_half_delay"])
def test_each_patch_applies_and_says_what_it_is(tmp_path, name):
    patch = FAULTS / f"{name}.patch"
    assert "deliberate test bug" in "".join(patch.read_text().splitlines(keepends=True)[:10]).lower()
    for path in ("lib", "cells", "signoff"):
        shutil.copytree(ROOT / path, tmp_path / path)
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0, done.stdout + done.stderr

"""Fault patches."""

import shutil
import subprocess

import pytest

from conftest import ROOT, load_script

CASES = ROOT / "tests" / "cases" / "faults"
FAULTS = ROOT / "tests" / "faults"
half = load_script(FAULTS / "liberty_half_delay.py")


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


@pytest.mark.parametrize("name", ["liberty_half_delay", "latch_swap_clock_data"])
def test_each_patch_applies_and_says_what_it_is(tmp_path, name):
    patch = FAULTS / f"{name}.patch"
    assert "deliberate test bug" in "".join(patch.read_text().splitlines(keepends=True)[:10]).lower()
    for path in ("lib", "cells", "signoff"):
        shutil.copytree(ROOT / path, tmp_path / path)
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0, done.stdout + done.stderr

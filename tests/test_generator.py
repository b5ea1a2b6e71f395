"""Generator errors."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import load_script
from cml_slices import devices, lef
from cml_slices.drawing import Slice
from cml_slices.generate import main

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("nx", [0, 11, -1, 2.5, "2"])
def test_npn_outside_range_fails(nx):
    with pytest.raises(devices.GeneratorError, match=f"Nx={nx!r}"):
        devices.cell(db.Layout(), "npn13G2", Nx=nx)


@pytest.mark.parametrize("nx", [1, 10])
def test_npn_at_range_ends_passes(nx):
    layout = db.Layout()
    variant = devices.cell(layout, "npn13G2", Nx=nx)
    print("npn13G2 Nx", nx, "bbox", variant.dbbox())
    assert not variant.bbox().empty()


def test_unknown_device_fails():
    with pytest.raises(devices.GeneratorError, match="'nokit_npn'"):
        devices.cell(db.Layout(), "nokit_npn")


def test_unknown_parameter_fails():
    with pytest.raises(devices.GeneratorError, match="'Ny'"):
        devices.cell(db.Layout(), "npn13G2", Ny=2)


def test_bad_length_fails():
    with pytest.raises(devices.GeneratorError, match="l=-1"):
        devices.cell(db.Layout(), "rppd", w=1.0, l=-1)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(devices.GeneratorError, match="PDK_ROOT is not set"):
        devices.kit_root()


def test_wrong_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(devices.GeneratorError, match="nokit"):
        devices.kit_root()


def test_failed_build_writes_no_gds(tmp_path, capsys):
    def broken():
        drawn = Slice("broken", 2)
        drawn.device("npn13G2", 2.4, 15.0, Nx=12)
        return drawn

    status = main({"broken": broken}, ["--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef")])
    error = capsys.readouterr().err
    print("generator said:", error.strip())
    assert status == 1
    assert error.count("\n") == 1 and "Nx=12" in error
    assert not list(tmp_path.rglob("*.gds"))
    assert not list(tmp_path.rglob("*.lef"))


def test_generator_without_pdk_root_stops_in_one_line(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run(
        [sys.executable, str(ROOT / "cells" / "cml_buf_1" / "cml_buf_1.py"), "--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef")],
        capture_output=True, text=True, env=environment, cwd=ROOT,
    )
    print("exit", result.returncode, "stderr:", result.stderr.strip())
    assert result.returncode == 1
    assert result.stderr.strip() == "error: PDK_ROOT is not set"
    assert not list(tmp_path.rglob("*.gds"))


def fill(sites):
    """Return a builder of a plain slice of some sites."""
    return lambda: Slice(f"plain_{sites}", sites)


def run_main(tmp_path, gds, lef, capsys):
    """Run the generator command line on two slices; return its status and its error."""
    status = main({"plain_1": fill(1), "plain_2": fill(2)}, ["--gds", str(gds), "--lef", str(lef)])
    error = capsys.readouterr().err.strip()
    print("exit", status, "error:", error)
    return status, error


def test_generator_writes_every_file(tmp_path, capsys):
    status, error = run_main(tmp_path, tmp_path / "gds", tmp_path / "lef", capsys)
    assert (status, error) == (0, "")
    found = sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*.*"))
    assert found == ["gds/plain_1.gds", "gds/plain_2.gds", "lef/plain_1.lef", "lef/plain_2.lef"]


def test_gds_folder_that_is_a_file_writes_nothing(tmp_path, capsys):
    blocker = tmp_path / "gds"
    blocker.write_text("not a folder\n")
    status, error = run_main(tmp_path, blocker, tmp_path / "lef", capsys)
    assert status == 1
    assert error == f"error: cannot write {blocker}/plain_1.gds"
    assert not list(tmp_path.rglob("*.lef")) and not list(tmp_path.rglob("*.partial"))


def test_lef_folder_that_is_a_file_leaves_no_gds(tmp_path, capsys):
    blocker = tmp_path / "lef"
    blocker.write_text("not a folder\n")
    status, error = run_main(tmp_path, tmp_path / "gds", blocker, capsys)
    assert status == 1
    assert error == f"error: cannot write {blocker}/plain_1.lef"
    assert not list(tmp_path.rglob("*.gds")) and not list(tmp_path.rglob("*.partial"))


def test_output_that_is_a_folder_keeps_the_others(tmp_path, capsys):
    (tmp_path / "lef" / "plain_2.lef").mkdir(parents=True)
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "plain_1.gds").write_text("old\n")
    status, error = run_main(tmp_path, tmp_path / "gds", tmp_path / "lef", capsys)
    assert status == 1
    assert error.startswith("error: cannot write")
    assert (tmp_path / "gds" / "plain_1.gds").read_text() == "old\n"
    assert not list(tmp_path.rglob("*.partial"))


def test_equal_slices_write_equal_files(tmp_path):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    Slice("same", 1).write(str(first))
    Slice("same", 1).write(str(second))
    print("GDS sizes", first.stat().st_size, second.stat().st_size)
    assert first.read_bytes() == second.read_bytes()


# Bias plates at the wide-metal spacing
BIAS = ROOT / "cells" / "cml_bias" / "cml_bias.py"


@pytest.mark.parametrize(
    "name, value, side",
    [("VEE_MIM_LEFT", 0.895, "left"), ("VCC_MIM_LEFT", 0.895, "left"), ("VEE_MIM_SIZE", (22.205, 7.87), "right")],
)
def test_bias_plate_past_half_the_wide_spacing_fails(monkeypatch, name, value, side):
    bias = load_script(BIAS)
    monkeypatch.setattr(bias, name, value)
    print(f"drawing cml_bias with {name} = {value}, 0.005 um past the {side} limit")
    with pytest.raises(ValueError, match="under half of M5.f"):
        bias.build()


def test_bias_plates_at_half_the_wide_spacing_pass():
    bias = load_script(BIAS)
    drawn = bias.build()
    dbu = drawn.layout.dbu

    # Keep the parts of Metal5 wider than 10 um
    half = round(lef.WIDE_SPACING[-1][0] / 2 / dbu)
    metal5 = db.Region(drawn.top.begin_shapes_rec(drawn.layer("Metal5"))).merged()
    wide = metal5.sized(-half).sized(half).bbox().to_dtype(dbu)
    left, right = wide.left, drawn.width - wide.right
    print(f"wide Metal5 of cml_bias: {wide}, {left:.3f} um from the left side and {right:.3f} um from the right")
    assert left == pytest.approx(0.30, abs=1e-6)
    assert right == pytest.approx(0.30, abs=1e-6)

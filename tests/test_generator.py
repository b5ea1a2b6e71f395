"""Generator errors."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cml_slices import devices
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


def test_write_is_whole(tmp_path):
    drawn = Slice("whole", 1)
    path = tmp_path / "whole.gds"
    drawn.write(str(path))
    assert path.exists()
    assert not list(tmp_path.glob("*.partial*"))

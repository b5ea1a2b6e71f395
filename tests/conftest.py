"""Test set-up."""

import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="session")
def ngspice():
    """Return the path of ngspice; a test that simulates fails without it."""
    path = shutil.which("ngspice")
    assert path, "ngspice is not on PATH; the tests that simulate need it"
    print("ngspice:", path)
    return path

"""Test set-up."""

import importlib.util
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
os.environ.setdefault("PDK_ROOT", "/opt/pdk")


def load_script(path):
    """Import a script that is not in a package, under its file's stem, once."""
    path = Path(path)
    if path.stem not in sys.modules:
        spec = importlib.util.spec_from_file_location(path.stem, path)
        module = importlib.util.module_from_spec(spec)
        sys.modules[path.stem] = module
        spec.loader.exec_module(module)
    return sys.modules[path.stem]


@pytest.fixture(scope="session")
def ngspice():
    """Return the path of ngspice; a test that simulates fails without it."""
    path = shutil.which("ngspice")
    assert path, "ngspice is not on PATH; the tests that simulate need it"
    print("ngspice:", path)
    return path

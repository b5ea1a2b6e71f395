"""Test set-up."""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

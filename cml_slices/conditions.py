"""Bench conditions of the library."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Extracted netlists
EXTRACTED = ROOT / "build" / "extracted"

# Bias slice of every copy
BIAS = "cml_bias"

# Typical load: two inputs of the cell's own size and 10 fF a rail
FANOUT = 2
WIRE_LOAD = 10e-15

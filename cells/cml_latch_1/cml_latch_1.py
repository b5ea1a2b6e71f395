"""CML D latch slice."""

import sys

from cml_slices import latch
from cml_slices.drawing import Slice
from cml_slices.generate import main
from cml_slices.logic import Latch

NAME = "cml_latch_1"
PORTS = ["D", "D_N", "CK", "CK_N", "Q", "Q_N", "VCC", "VEE", "VB"]


def build():
    """Draw cml_latch_1."""
    s = Slice(NAME, latch.SITES, ports=PORTS)
    s.directions = {"D": "INPUT", "D_N": "INPUT", "CK": "INPUT", "CK_N": "INPUT", "Q": "OUTPUT", "Q_N": "OUTPUT"}

    # The latch, passing D while CK is high, and its pins
    drops = latch.draw(s, 0.0, "CK")
    latch.pins(s, drops, drops)
    return s


# Cells this generator draws, their logic and the level of each pair; X_N takes the level of X
CELLS = {NAME: build}
LOGIC = {NAME: Latch(data="D", clock="CK", output="Q")}
LEVELS = {NAME: {"D": "L1", "CK": "L2", "Q": "L1"}}

if __name__ == "__main__":
    sys.exit(main(CELLS))

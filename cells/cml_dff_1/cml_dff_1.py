"""CML master-slave flip-flop slice."""

import sys

from cml_slices import latch, template
from cml_slices.drawing import Slice
from cml_slices.generate import main
from cml_slices.logic import FlipFlop

NAME = "cml_dff_1"
PORTS = ["D", "D_N", "CK", "CK_N", "Q", "Q_N", "VCC", "VEE", "VB"]

# The slave latch stands right of the master
SLAVE_LEFT = template.width(latch.SITES)


def build():
    """Draw cml_dff_1."""
    s = Slice(NAME, 2 * latch.SITES, ports=PORTS)
    s.directions = {"D": "INPUT", "D_N": "INPUT", "CK": "INPUT", "CK_N": "INPUT", "Q": "OUTPUT", "Q_N": "OUTPUT"}

    # Master passes D while CK is low, slave passes M while CK is high
    master = latch.draw(s, 0.0, "CK_N")
    slave = latch.draw(s, SLAVE_LEFT, "CK")

    # M and M_N stay inside on DATA1 segments of their own, between the
    # master's output drops and the slave's input drops, apart from the pins.
    start = min(master["Q"], master["Q_N"]) - 0.25
    end = max(slave["D"], slave["D_N"]) + 0.25
    for polarity in ("P", "N"):
        y = template.track("DATA1", polarity)
        s.box("Metal3", start, y - 0.1, end, y + 0.1)

    # Pins: D into the master, CK across both, Q out of the slave
    latch.pins(s, master, slave)
    return s


# Cells this generator draws, their logic and the level of each pair; X_N takes the level of X
CELLS = {NAME: build}
LOGIC = {NAME: FlipFlop(data="D", clock="CK", output="Q")}
LEVELS = {NAME: {"D": "L1", "CK": "L2", "Q": "L1"}}

if __name__ == "__main__":
    sys.exit(main(CELLS))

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
    left_side = template.SIDE_KEEPOUT
    right_side = s.width - template.SIDE_KEEPOUT

    # Master passes D while CK is low, slave passes M while CK is high
    master = latch.draw(s, 0.0, "CK_N")
    slave = latch.draw(s, SLAVE_LEFT, "CK")

    # Input pins over their whole Metal3 runs, to just past the later drop
    inner = max(master["D"], master["D_N"]) + 0.25
    for net, polarity in (("D", "P"), ("D_N", "N")):
        y = template.track("DATA1", polarity)
        s.pin(net, "Metal3", left_side, y - 0.1, inner, y + 0.1)

    # M and M_N stay inside on DATA1 segments of their own, between the
    # master's output drops and the slave's input drops, apart from the pins.
    start = min(master["Q"], master["Q_N"]) - 0.25
    end = max(slave["D"], slave["D_N"]) + 0.25
    for polarity in ("P", "N"):
        y = template.track("DATA1", polarity)
        s.box("Metal3", start, y - 0.1, end, y + 0.1)

    # Clock pins across the whole slice
    for net, polarity in (("CK", "P"), ("CK_N", "N")):
        y = template.track("CLOCK", polarity)
        s.pin(net, "Metal3", left_side, y - 0.1, right_side, y + 0.1)

    # Output pins over their whole Metal3 runs, from just before the earlier drop
    inner = min(slave["Q"], slave["Q_N"]) - 0.25
    for net, polarity in (("Q", "P"), ("Q_N", "N")):
        y = template.track("DATA1", polarity)
        s.pin(net, "Metal3", inner, y - 0.1, right_side, y + 0.1)
    return s


# Cells this generator draws, and their logic
CELLS = {NAME: build}
LOGIC = {NAME: FlipFlop(data="D", clock="CK", output="Q")}

if __name__ == "__main__":
    sys.exit(main(CELLS))

"""CML D latch slice."""

import sys

from cml_slices import latch, template
from cml_slices.drawing import Slice
from cml_slices.generate import main
from cml_slices.logic import Latch

NAME = "cml_latch_1"
PORTS = ["D", "D_N", "CK", "CK_N", "Q", "Q_N", "VCC", "VEE", "VB"]


def build():
    """Draw cml_latch_1."""
    s = Slice(NAME, latch.SITES, ports=PORTS)
    s.directions = {"D": "INPUT", "D_N": "INPUT", "CK": "INPUT", "CK_N": "INPUT", "Q": "OUTPUT", "Q_N": "OUTPUT"}
    left_side = template.SIDE_KEEPOUT
    right_side = s.width - template.SIDE_KEEPOUT

    # The latch, passing D while CK is high
    drops = latch.draw(s, 0.0, "CK")

    # Input pins over their whole Metal3 runs, to just past the later drop
    inner = max(drops["D"], drops["D_N"]) + 0.25
    for net, polarity in (("D", "P"), ("D_N", "N")):
        y = template.track("DATA1", polarity)
        s.pin(net, "Metal3", left_side, y - 0.1, inner, y + 0.1)

    # Clock pins across the whole slice
    for net, polarity in (("CK", "P"), ("CK_N", "N")):
        y = template.track("CLOCK", polarity)
        s.pin(net, "Metal3", left_side, y - 0.1, right_side, y + 0.1)

    # Output pins over their whole Metal3 runs, from just before the earlier drop
    inner = min(drops["Q"], drops["Q_N"]) - 0.25
    for net, polarity in (("Q", "P"), ("Q_N", "N")):
        y = template.track("DATA1", polarity)
        s.pin(net, "Metal3", inner, y - 0.1, right_side, y + 0.1)
    return s


# Cells this generator draws, and their logic
CELLS = {NAME: build}
LOGIC = {NAME: Latch(data="D", clock="CK", output="Q")}

if __name__ == "__main__":
    sys.exit(main(CELLS))

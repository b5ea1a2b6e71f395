"""50 ohm termination slice."""

import sys

from cml_slices import template
from cml_slices.drawing import Slice
from cml_slices.generate import main

NAME = "cml_term50"
SITES = 3
PORTS = ["P", "P_N", "VCC", "VEE", "VB"]

# Resistor size, as in the schematic. The body lies on its side: w runs
# up the slice and l across it, so each head is a Metal1 bar w long and
# the contact resistance (35 ohm um a head) stays small.
RESISTOR = (10.0, 1.6)

# Body of the P resistor: left edge and bottom; P_N mirrors it
BODY_LEFT = 0.95
BODY_BOTTOM = 17.0


def build():
    """Draw cml_term50."""
    s = Slice(NAME, SITES, ports=PORTS)
    s.directions = {"P": "INPUT", "P_N": "INPUT"}
    w, l = RESISTOR
    middle = s.width / 2
    right_side = s.width - template.SIDE_KEEPOUT

    # Resistors, mirrored about the middle
    r1 = s.sideways_resistor("rppd", BODY_LEFT, BODY_BOTTOM, w, l)
    r2 = s.sideways_resistor("rppd", s.width - BODY_LEFT - l, BODY_BOTTOM, w, l, mirror=True)

    # Inner heads to VCC
    pad = s.vcc_tap(middle)
    strap = r1["right"].top - 0.3
    s.box("Metal1", r1["right"].left, strap, r2["left"].right, r1["right"].top)
    s.box("Metal1", pad.left, strap, pad.right, pad.bottom)

    # Outer heads to the DATA1 through pins
    for net, polarity, head in (("P", "P", r1["left"]), ("P_N", "N", r2["right"])):
        y = template.track("DATA1", polarity)
        s.drop(head.center().x, y)
        s.pin(net, "Metal3", template.SIDE_KEEPOUT, y - 0.1, right_side, y + 0.1)

    # Substrate tie to VEE in the middle
    tie = s.tap(middle - s.variant("ptap1").dbbox().center().x, 2.3)
    pad = s.vee_tap(middle)
    s.box("Metal1", middle - 0.15, pad.top, middle + 0.15, tie.bottom + 0.1)
    return s


# Cells this generator draws, and the level of each pair; P_N takes the level of P
CELLS = {NAME: build}
LEVELS = {NAME: {"P": "L1"}}

if __name__ == "__main__":
    sys.exit(main(CELLS))

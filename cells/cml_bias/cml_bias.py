"""Bias slice."""

import sys

from cml_slices import rules, template
from cml_slices.drawing import Slice
from cml_slices.generate import main
from cml_slices.logic import Bias

NAME = "cml_bias"
SITES = 5
PORTS = ["VCC", "VEE", "VB"]

# Resistor sizes (w, l), as in the schematic
FEED = (0.5, 5.0)
COLLECTOR = (0.5, 2.0)
UPPER_ARM = (0.5, 3.0)
LOWER_ARM = (0.5, 6.5)
AMPLIFIER_EMITTER = (1.0, 0.93)
HELPER_BASE = (1.0, 0.74)

# The npn13G2 column: emitter centres, bottom to top, 7.5 um apart
COLUMN = 3.65
AMPLIFIER_ROW, SHIFT_ROW, HELPER_ROW, HELPER_DIODE_ROW = 3.65, 11.15, 18.65, 26.15

# Resistor columns right of the npn13G2 column
NEAR, INNER, OUTER = 7.55, 9.0, 10.7

# MIM capacitor. Its Metal5 plate reaches 0.11 um from each side. The PCell
# centres its TopMetal1 plate on a 1.26 um grid of Vmim cuts, so a length of
# 19 pitches less 0.12 um puts that plate 0.06 um past the MIM's ends, 1.64 um
# (TM1.b) below the VCC stripe; the MIM then keeps MIM.e (0.6 um) from the VEE rail.
MIM_LEFT, MIM_BOTTOM, MIM_RIGHT, MIM_TOP = 0.71, 2.72, 11.29, 26.54


def build():
    """Draw cml_bias."""
    s = Slice(NAME, SITES, ports=PORTS)
    s.directions = {"VB": "OUTPUT"}

    # Devices
    amplifier = s.npn(COLUMN, AMPLIFIER_ROW)
    shift = s.npn(COLUMN, SHIFT_ROW)
    helper = s.npn(COLUMN, HELPER_ROW)
    helper_diode = s.npn(COLUMN, HELPER_DIODE_ROW)
    lower_arm = s.resistor("rppd", OUTER, 2.2, *LOWER_ARM)
    upper_arm = s.resistor("rppd", INNER, 5.9, *UPPER_ARM)
    collector = s.resistor("rppd", NEAR, 6.0, *COLLECTOR)
    feed = s.resistor("rppd", INNER, 19.5, *FEED)
    degeneration = s.sideways_resistor("rppd", 7.95, 1.95, *AMPLIFIER_EMITTER)
    stopper = s.sideways_resistor("rppd", 7.95, 17.0, *HELPER_BASE)
    tie = s.tap(7.5, 0.6)
    capacitor, place = s.device("cmim", MIM_LEFT, MIM_BOTTOM, w=MIM_RIGHT - MIM_LEFT, l=MIM_TOP - MIM_BOTTOM)
    plate = capacitor.dbbox_per_layer(s.layer("TopMetal1")).transformed(place)

    # VEE: degeneration resistor, lower arm and substrate tie
    x = OUTER + LOWER_ARM[0] / 2
    pad = s.vee_tap(x)
    s.box("Metal1", x - 0.15, pad.top - 0.1, x + 0.15, lower_arm["bottom"].top)
    s.box("Metal1", tie.left, tie.bottom, pad.left, tie.top)
    head = degeneration["right"]
    s.box("Metal1", head.left, tie.bottom, head.right, head.top)

    # Node EM: amplifier emitter to the degeneration resistor
    y = 2.05
    s.box("Metal2", COLUMN - 0.15, y - 0.15, COLUMN + 0.15, amplifier["E"].bottom + 0.1)
    s.cut("Via1", COLUMN, y)
    s.box("Metal1", COLUMN - 0.25, y - 0.15, degeneration["left"].right, y + 0.15)

    # Node BM: amplifier base between the arms
    x, y = 5.1, (amplifier["B"].bottom + amplifier["B"].top) / 2
    base = amplifier["B"]
    s.box("Metal1", base.right - 0.1, base.bottom, x + 0.25, base.top)
    s.cut("Via1", x, y)
    top = upper_arm["top"]
    middle = (top.bottom + top.top) / 2
    s.box("Metal2", x - 0.15, y - 0.15, x + 0.15, middle + 0.15)
    s.box("Metal2", x - 0.15, middle - 0.15, 8.6, middle + 0.15)
    x = 8.45
    s.box("Metal1", x - 0.25, lower_arm["top"].bottom, lower_arm["top"].right, top.top)
    s.cut("Via1", x, middle)

    # Node CM: amplifier collector to the collector resistor
    x = NEAR + COLLECTOR[0] / 2
    s.box("Metal1", amplifier["C"].right - 0.1, amplifier["C"].bottom, x + 0.15, amplifier["C"].top)
    s.box("Metal1", x - 0.15, amplifier["C"].bottom, x + 0.15, collector["bottom"].top)

    # Node CC: collector resistor to the shift diode's emitter
    y = (shift["E"].bottom + shift["E"].top) / 2
    s.box("Metal1", x - 0.15, collector["top"].bottom, x + 0.15, y + 0.25)
    s.cut("Via1", x, y)
    s.box("Metal2", shift["E"].right - 0.1, y - 0.15, x + 0.15, y + 0.15)

    # Node X: shift diode, feed and base stopper
    x = 1.8
    s.box("Metal1", x - 0.15, shift["B"].bottom, shift["B"].left, shift["B"].top)
    s.box("Metal1", x - 0.15, shift["C"].bottom, shift["C"].left, shift["C"].top)
    s.box("Metal1", x - 0.15, shift["B"].bottom, x + 0.15, shift["C"].top)
    x = INNER + FEED[0] / 2
    s.box("Metal1", shift["C"].right - 0.1, shift["C"].bottom, x + 0.15, shift["C"].top)
    s.box("Metal1", x - 0.15, shift["C"].bottom, x + 0.15, feed["bottom"].top)
    s.box("Metal1", stopper["right"].left, stopper["right"].bottom, x + 0.15, stopper["right"].top)

    # Node XB: base stopper to the helper base
    s.box("Metal1", helper["B"].right - 0.1, helper["B"].bottom, stopper["left"].right, helper["B"].top)

    # VCC: helper diode collector and base, feed
    x = 1.8
    s.box("Metal1", x - 0.15, helper_diode["B"].bottom, helper_diode["B"].left, helper_diode["B"].top)
    s.box("Metal1", x - 0.15, helper_diode["C"].bottom, helper_diode["C"].left, helper_diode["C"].top)
    pad = s.vcc_tap(x + 0.15)
    s.box("Metal1", x - 0.15, helper_diode["B"].bottom, x + 0.15, pad.top)
    x = INNER + FEED[0] / 2
    pad = s.vcc_tap(x)
    s.box("Metal1", x - 0.15, feed["top"].bottom, x + 0.15, pad.bottom + 0.1)

    # Node HC: helper diode emitter to the helper collector
    x = 5.25
    y = (helper["C"].bottom + helper["C"].top) / 2
    s.box("Metal1", helper["C"].right - 0.1, helper["C"].bottom, x + 0.25, helper["C"].top)
    s.cut("Via1", x, y)
    s.box("Metal2", x - 0.15, y - 0.15, x + 0.15, helper_diode["E"].bottom + 0.5)
    s.box("Metal2", helper_diode["E"].right - 0.1, helper_diode["E"].bottom, x + 0.15, helper_diode["E"].bottom + 0.5)

    # VB: helper emitter and upper arm up to the capacitor's Metal5 plate
    s.box("Metal2", 0.4, 16.4, helper["E"].left + 0.1, helper["E"].bottom + 0.5)
    s.stack("Metal2", "Metal5", 0.4, 16.4, 1.2, 17.2)
    head = upper_arm["bottom"]
    s.stack("Metal1", "Metal5", head.left - 0.07, head.top - 0.6, head.right + 0.07, head.top)

    # Capacitor top plate to the VEE rail; its Metal5 plate overlaps the VB track.
    # Draw the strap as wide as the top plate: a narrower one leaves a notch
    # under TM1.b between the plate and the rail.
    space = rules.get("TopMetal1.space")
    if template.VCC_RAIL[0] - plate.top < space - 1e-6 or plate.left < space / 2 - 1e-6:
        raise ValueError(f"{NAME}: the MIM top plate {plate} breaks TM1.b")
    s.box("TopMetal1", plate.left, template.VEE_RAIL[0], plate.right, plate.bottom + 0.5)
    return s


# Cells this generator draws, and their logic
CELLS = {NAME: build}
LOGIC = {NAME: Bias(output="VB")}

if __name__ == "__main__":
    sys.exit(main(CELLS))

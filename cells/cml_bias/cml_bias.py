"""Bias slice."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cml_slices import template  # noqa: E402
from cml_slices.drawing import Slice  # noqa: E402
from cml_slices.generate import main  # noqa: E402

NAME = "cml_bias"
SITES = 5
PORTS = ["VCC", "VEE", "VB"]

# Resistor sizes (w, l), as in the schematic
FEED = (1.0, 3.8)
COLLECTOR = (1.0, 1.0)
UPPER_ARM = (0.5, 4.4)
LOWER_ARM = (0.5, 6.5)
PULL_DOWN = (2.0, 2.4)

# The npn13G2 column: emitter centres, bottom to top, 7.5 um apart
COLUMN = 3.65
DIODE_ROW, MULTIPLIER_ROW, HELPER_ROW, HELPER_DIODE_ROW = 3.65, 11.15, 18.65, 26.15

# The resistor column right of the npn13G2 column
INNER, OUTER = 9.4, 10.8

# MIM capacitor. Its Metal5 plate reaches 0.11 um from each side. The PCell
# centres its TopMetal1 plate on a 1.26 um grid of Vmim cuts, so a length of
# 19 pitches less 0.12 um puts that plate 0.06 um past the MIM's ends, 1.64 um
# (TM1.b) below the VCC stripe; the MIM then keeps MIM.e (0.6 um) from the VEE rail.
MIM_LEFT, MIM_BOTTOM, MIM_RIGHT, MIM_TOP = 0.71, 2.72, 11.29, 26.54
TM1_SPACE = 1.64


def build():
    """Draw cml_bias."""
    s = Slice(NAME, SITES, ports=PORTS)

    # Devices
    diode = s.npn(COLUMN, DIODE_ROW)
    multiplier = s.npn(COLUMN, MULTIPLIER_ROW)
    helper = s.npn(COLUMN, HELPER_ROW, nx=2)
    helper_diode = s.npn(COLUMN, HELPER_DIODE_ROW, nx=2)
    pull_down = s.resistor("rppd", 9.3, 1.43, *PULL_DOWN)
    lower_arm = s.resistor("rppd", INNER, 5.4, *LOWER_ARM)
    upper_arm = s.resistor("rppd", OUTER, 12.46, *UPPER_ARM)
    collector = s.resistor("rppd", 7.55, 13.2, *COLLECTOR)
    feed = s.resistor("rppd", INNER, 24.9, *FEED)
    tie = s.tap(7.5, 0.6)
    capacitor, place = s.device("cmim", MIM_LEFT, MIM_BOTTOM, w=MIM_RIGHT - MIM_LEFT, l=MIM_TOP - MIM_BOTTOM)
    plate = capacitor.dbbox_per_layer(s.layer("TopMetal1")).transformed(place)

    # VEE: diode emitter, pull-down and substrate tie
    pad = s.vee_tap(COLUMN)
    s.box("Metal2", COLUMN - 0.15, pad.bottom, COLUMN + 0.15, diode["E"].bottom + 0.1)
    pad = s.vee_tap(10.3)
    s.box("Metal1", tie.left, tie.bottom, pad.left, tie.top)

    # Node M: diode collector and base, multiplier emitter, lower arm
    x = 1.8
    s.box("Metal1", x - 0.15, diode["B"].bottom, diode["B"].left, diode["B"].top)
    s.box("Metal1", x - 0.15, diode["C"].bottom, diode["C"].left, diode["C"].top)
    s.box("Metal1", x - 0.15, diode["B"].bottom, x + 0.15, diode["C"].top)
    s.box("Metal1", diode["C"].right - 0.1, diode["C"].bottom, lower_arm["bottom"].right, lower_arm["bottom"].top)
    y = (diode["C"].bottom + diode["C"].top) / 2
    s.cut("Via1", COLUMN, y)
    s.box("Metal2", COLUMN - 0.15, diode["C"].bottom - 0.01, COLUMN + 0.15, multiplier["E"].bottom + 0.1)

    # Node BM: multiplier base between the arms
    x = 8.65
    s.box("Metal1", multiplier["B"].right - 0.1, multiplier["B"].bottom, x + 0.15, multiplier["B"].top)
    s.box("Metal1", x - 0.15, multiplier["B"].bottom, x + 0.15, lower_arm["top"].top)
    s.box("Metal1", x - 0.15, lower_arm["top"].bottom, upper_arm["bottom"].right, lower_arm["top"].top)

    # Node CM: multiplier collector to the collector resistor
    x = 8.05
    s.box("Metal1", multiplier["C"].right - 0.1, multiplier["C"].bottom, x + 0.15, multiplier["C"].top)
    s.box("Metal1", x - 0.15, multiplier["C"].bottom, x + 0.15, collector["bottom"].top)

    # Node T: helper base, feed, upper arm and collector resistor
    base = helper["B"]
    s.box("Metal1", base.right - 0.1, base.bottom, upper_arm["top"].right, base.top)
    s.box("Metal1", upper_arm["top"].left, upper_arm["top"].bottom, upper_arm["top"].right, base.top)
    s.box("Metal1", x - 0.15, collector["top"].bottom, x + 0.15, base.top)
    x = INNER + FEED[0] / 2
    s.box("Metal1", x - 0.15, base.bottom, x + 0.15, feed["bottom"].top)

    # VCC: helper diode collector and base, feed
    x = 1.8
    s.box("Metal1", x - 0.15, helper_diode["B"].bottom, helper_diode["B"].left, helper_diode["B"].top)
    s.box("Metal1", x - 0.15, helper_diode["C"].bottom, helper_diode["C"].left, helper_diode["C"].top)
    pad = s.vcc_tap(x + 0.15)
    s.box("Metal1", x - 0.15, helper_diode["B"].bottom, x + 0.15, pad.top)
    s.vcc_tap(INNER + FEED[0] / 2)

    # Node HC: helper diode emitter to the helper collector
    x = 5.65
    y = (helper["C"].bottom + helper["C"].top) / 2
    s.cut("Via1", x, y)
    s.box("Metal2", x - 0.15, y - 0.15, x + 0.15, helper_diode["E"].bottom + 0.1)

    # VB: helper emitter and pull-down up to the capacitor's Metal5 plate
    # Use via arrays, because the helper's whole emitter current passes here.
    s.box("Metal2", 0.4, 16.4, helper["E"].left + 0.1, helper["E"].bottom + 0.5)
    s.stack("Metal2", "Metal5", 0.4, 16.4, 1.2, 17.2)
    head = pull_down["top"]
    s.stack("Metal1", "Metal5", head.left, head.bottom, head.right, head.top)

    # Capacitor top plate to the VEE rail; its Metal5 plate overlaps the VB track.
    # Draw the strap as wide as the top plate: a narrower one leaves a notch
    # under TM1.b between the plate and the rail.
    if template.VCC_RAIL[0] - plate.top < TM1_SPACE - 1e-6 or plate.left < TM1_SPACE / 2 - 1e-6:
        raise ValueError(f"{NAME}: the MIM top plate {plate} breaks TM1.b")
    s.box("TopMetal1", plate.left, template.VEE_RAIL[0], plate.right, plate.bottom + 0.5)
    return s


if __name__ == "__main__":
    sys.exit(main({NAME: build}))

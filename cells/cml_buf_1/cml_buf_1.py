"""CML buffer slice."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cml_slices import template  # noqa: E402
from cml_slices.drawing import Slice  # noqa: E402
from cml_slices.generate import main  # noqa: E402

NAME = "cml_buf_1"
SITES = 6
PORTS = ["A", "A_N", "Y", "Y_N", "VCC", "VEE", "VB"]

# Device sizes, as in the schematic
LOAD = (1.0, 0.9)
EMITTER = (1.0, 1.665)

# Columns and rows of the four npn13G2
LEFT, RIGHT = 3.6, 10.8
LOWER, UPPER = 9.0, 16.5

# Internal Metal3 row for the crossing input
CROSS = 14.2


def build():
    """Draw cml_buf_1."""
    s = Slice(NAME, SITES, ports=PORTS)
    s.directions = {"A": "INPUT", "A_N": "INPUT", "Y": "OUTPUT", "Y_N": "OUTPUT"}
    p_track = template.track("DATA1", "P")
    n_track = template.track("DATA1", "N")
    right_side = s.width - template.SIDE_KEEPOUT

    # Devices
    q1 = s.npn(LEFT, UPPER)
    q2 = s.npn(RIGHT, UPPER)
    diode = s.npn(LEFT, LOWER)
    tail = s.npn(RIGHT, LOWER)
    r1 = s.resistor("rppd", LEFT - LOAD[0] / 2, 23.5, *LOAD)
    r2 = s.resistor("rppd", RIGHT - LOAD[0] / 2, 23.5, *LOAD)
    emitter = s.resistor("rppd", 11.8, 2.95, *EMITTER)
    tie = s.tap(0.61, 2.3)

    # Substrate tie to VEE
    pad = s.vee_tap(1.0)
    s.box("Metal1", 0.85, pad.top, 1.15, tie.bottom + 0.1)

    # Loads from VCC
    for x, load in ((LEFT, r1), (RIGHT, r2)):
        pad = s.vcc_tap(x + 1.2)
        s.box("Metal1", x - 0.15, load["top"].bottom, x + 0.15, 29.39)
        s.box("Metal1", x - 0.15, 29.09, x + 1.2, 29.39)

    # Collectors to loads: Y_N from Q1, Y from Q2
    for x, device, load in ((LEFT, q1, r1), (RIGHT, q2, r2)):
        s.box("Metal1", x - 0.15, device["C"].bottom, x + 0.15, load["bottom"].top)

    # Outputs on DATA1 to the right side
    s.drop(LEFT, n_track)
    s.box("Metal3", LEFT, n_track - 0.1, right_side, n_track + 0.1)
    s.drop(RIGHT, p_track)
    s.box("Metal3", RIGHT, p_track - 0.1, right_side, p_track + 0.1)
    s.pin("Y", "Metal3", right_side - 0.6, p_track - 0.1, right_side, p_track + 0.1)
    s.pin("Y_N", "Metal3", right_side - 0.6, n_track - 0.1, right_side, n_track + 0.1)

    # Input A to the base of Q1
    x = LEFT - 1.6
    s.box("Metal1", x - 0.15, q1["B"].bottom, q1["B"].left, q1["B"].top)
    s.box("Metal1", x - 0.15, q1["B"].bottom, x + 0.15, p_track)
    s.drop(x, p_track)
    s.box("Metal3", template.SIDE_KEEPOUT, p_track - 0.1, x, p_track + 0.1)
    s.pin("A", "Metal3", template.SIDE_KEEPOUT, p_track - 0.1, template.SIDE_KEEPOUT + 0.6, p_track + 0.1)

    # Input A_N to the base of Q2, under the Y_N output
    jog = 1.0
    s.pin("A_N", "Metal3", template.SIDE_KEEPOUT, n_track - 0.1, template.SIDE_KEEPOUT + 0.6, n_track + 0.1)
    s.box("Metal3", template.SIDE_KEEPOUT, n_track - 0.1, jog + 0.25, n_track + 0.1)
    s.cut("Via2", jog, n_track)
    s.box("Metal2", jog - 0.15, CROSS - 0.25, jog + 0.15, n_track + 0.15)
    s.cut("Via2", jog, CROSS)
    x = RIGHT - 1.6
    s.box("Metal3", jog - 0.25, CROSS - 0.15, x + 0.25, CROSS + 0.15)
    s.drop(x, CROSS)
    s.box("Metal1", x - 0.15, CROSS, x + 0.15, q2["B"].top)
    s.box("Metal1", x - 0.15, q2["B"].bottom, q2["B"].left, q2["B"].top)

    # Pair emitters to the series diode
    s.box("Metal2", LEFT, UPPER - 0.25, RIGHT, UPPER + 0.25)
    x = LEFT + 1.6
    s.box("Metal1", diode["B"].right, diode["B"].bottom, x + 0.15, diode["B"].top)
    s.box("Metal1", diode["C"].right, diode["C"].bottom, x + 0.15, diode["C"].top)
    s.box("Metal1", x - 0.15, diode["B"].bottom, x + 0.15, UPPER + 0.15)
    s.box("Metal1", x - 0.25, UPPER - 0.15, x + 0.25, UPPER + 0.15)
    s.cut("Via1", x, UPPER)

    # Diode emitter to the tail collector
    x = RIGHT - 2.0
    s.box("Metal2", LEFT, LOWER - 0.25, x + 0.15, LOWER + 0.25)
    s.box("Metal1", x - 0.15, LOWER - 0.15, x + 0.15, tail["C"].top)
    s.cut("Via1", x, LOWER)
    s.box("Metal1", x - 0.15, tail["C"].bottom, tail["C"].left, tail["C"].top)

    # Tail base to VB
    x = RIGHT - 2.2
    vb = template.VB_CENTRE
    s.box("Metal1", x - 0.15, tail["B"].bottom, tail["B"].left, tail["B"].top)
    s.box("Metal1", x - 0.15, vb, x + 0.15, tail["B"].top)
    s.drop(x, vb, high="Metal5")

    # Tail emitter to the emitter resistor
    x = 12.2
    s.box("Metal2", tail["E"].right - 0.1, LOWER - 0.75, x + 0.15, LOWER - 0.45)
    s.box("Metal2", x - 0.15, emitter["top"].bottom, x + 0.15, LOWER - 0.45)
    s.cut("Via1", x, (emitter["top"].bottom + emitter["top"].top) / 2)

    # Emitter resistor to VEE
    pad = s.vee_tap(x)
    s.box("Metal1", x - 0.15, pad.top, x + 0.15, emitter["bottom"].top)
    return s


if __name__ == "__main__":
    sys.exit(main({NAME: build}))

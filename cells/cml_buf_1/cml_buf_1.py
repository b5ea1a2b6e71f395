"""CML buffer slice."""

import sys

from cml_slices import template
from cml_slices.drawing import WIRE, Slice
from cml_slices.generate import main
from cml_slices.logic import Buffer

NAME = "cml_buf_1"
SITES = 6
PORTS = ["A", "A_N", "Y", "Y_N", "VCC", "VEE", "VB"]

# Device sizes, as in the schematic
LOAD = (1.0, 0.9)
EMITTER = (1.0, 1.665)

# Series diode and tail, lower row
LEFT, RIGHT = 3.6, 10.8
LOWER = 7.0

# Emitter resistor, lower left corner
EMITTER_AT = (11.7, 0.86)

# Pair row and shift
# Q2 is Q1 mirrored about the DATA1 tracks and moved right by SHIFT with its wiring,
# so that the two via stacks of each pair, one on each track, stand clear of each other.
PAIR = 14.6
SHIFT = 0.7

# Wiring columns, lower half
INPUT_X = LEFT - 1.6
STRAP_X = LEFT + 0.6
DIODE_X = LEFT + 1.6
LOAD_X = 8.4
VCC_X = 10.4
OUTPUT_X = 12.4

# Half a wire's width
HALF = WIRE / 2


class Half:
    """One half of the pair. The upper half is the lower one mirrored about the DATA1 tracks and shifted."""

    def __init__(self, drawn, axis, upper):
        self.drawn = drawn
        self.axis = axis
        self.upper = upper

    def x(self, x):
        """Return a lower-half column in this half."""
        return x + SHIFT if self.upper else x

    def y(self, y):
        """Return a lower-half height in this half."""
        return 2 * self.axis - y if self.upper else y

    def box(self, name, x1, y1, x2, y2):
        """Draw a lower-half box in this half."""
        y1, y2 = sorted((self.y(y1), self.y(y2)))
        return self.drawn.box(name, self.x(x1), y1, self.x(x2), y2)

    def drop(self, x, y):
        """Join Metal1 up to a DATA1 track at a lower-half point."""
        self.drawn.drop(self.x(x), self.y(y))


def build():
    """Draw cml_buf_1."""
    s = Slice(NAME, SITES, ports=PORTS)
    s.directions = {"A": "INPUT", "A_N": "INPUT", "Y": "OUTPUT", "Y_N": "OUTPUT"}
    p_track = template.track("DATA1", "P")
    n_track = template.track("DATA1", "N")
    axis = (p_track + n_track) / 2
    left_side = template.SIDE_KEEPOUT
    right_side = s.width - template.SIDE_KEEPOUT
    lower, upper = Half(s, axis, False), Half(s, axis, True)

    # Devices
    q1 = s.npn(LEFT, PAIR)
    s.npn(upper.x(LEFT), upper.y(PAIR), mirror=True)
    diode = s.npn(LEFT, LOWER)
    tail = s.npn(RIGHT, LOWER)
    emitter = s.resistor("rppd", *EMITTER_AT, *EMITTER)

    # Put each load's signal head on its collector row
    reach = s.heads(s.variant("rppd", w=LOAD[0], l=LOAD[1]))["top"].top
    load_y = q1["C"].top - reach
    r1 = s.resistor("rppd", LOAD_X, load_y, *LOAD)
    r2 = s.resistor("rppd", LOAD_X, upper.y(load_y + LOAD[1]), *LOAD)
    tie = s.tap(0.61, 2.3)

    # Substrate tie to VEE
    pad = s.vee_tap(1.0)
    s.box("Metal1", 0.85, pad.top, 1.15, tie.bottom + 0.1)

    # Pair halves, in lower-half numbers
    base, collector, emitter_pad = q1["B"], q1["C"], q1["E"]
    for half in (lower, upper):
        # Input to base
        half.drop(INPUT_X, p_track)
        half.box("Metal1", INPUT_X - HALF, base.bottom, INPUT_X + HALF, p_track)
        half.box("Metal1", INPUT_X - HALF, base.bottom, base.left, base.top)

        # Collector to output
        half.box("Metal1", collector.right - 0.1, collector.bottom, OUTPUT_X + HALF, collector.top)
        half.box("Metal1", OUTPUT_X - HALF, collector.bottom, OUTPUT_X + HALF, n_track)
        half.drop(OUTPUT_X, n_track)

        # Emitter strap and stub
        # Only the lower stub meets the diode. The upper one is there to keep the halves alike.
        half.box("Metal2", STRAP_X - 0.3, emitter_pad.top, STRAP_X + 0.3, axis + 0.2)
        half.box("Metal2", emitter_pad.right - 0.1, PAIR - HALF, DIODE_X + 0.25, PAIR + HALF)

    # Join the two emitter straps between the tracks
    s.box("Metal2", STRAP_X - 0.3, axis - 0.2, upper.x(STRAP_X) + 0.3, axis + 0.2)

    # Pin the inputs over their whole Metal3 runs
    inner = upper.x(INPUT_X) + 0.25
    s.pin("A", "Metal3", left_side, p_track - 0.1, inner, p_track + 0.1)
    s.pin("A_N", "Metal3", left_side, n_track - 0.1, inner, n_track + 0.1)

    # Pin the outputs over their whole Metal3 runs
    # Y_N rises from Q1 and Y falls from Q2.
    inner = OUTPUT_X - 0.25
    s.pin("Y", "Metal3", inner, p_track - 0.1, right_side, p_track + 0.1)
    s.pin("Y_N", "Metal3", inner, n_track - 0.1, right_side, n_track + 0.1)

    # Loads to collectors
    # Each load's VCC head faces away from the tracks.
    top, bottom = r1["top"], r2["bottom"]
    s.box("Metal1", top.left, top.bottom, top.right, collector.top)
    s.box("Metal1", bottom.left, upper.y(collector.top), bottom.right, bottom.top)

    # VCC strap to loads
    pad = s.vcc_tap(VCC_X)
    for head in (r1["bottom"], r2["top"]):
        s.box("Metal1", head.right - 0.1, head.bottom, VCC_X + 0.25, head.top)
        s.cut("Via1", VCC_X, head.center().y)
    s.box("Metal2", VCC_X - HALF, r1["bottom"].center().y - 0.25, VCC_X + HALF, pad.bottom + 0.1)

    # Pair emitters to diode
    s.box("Metal1", diode["B"].right - 0.1, diode["B"].bottom, DIODE_X + HALF, diode["B"].top)
    s.box("Metal1", diode["C"].right - 0.1, diode["C"].bottom, DIODE_X + HALF, diode["C"].top)
    s.box("Metal1", DIODE_X - HALF, diode["B"].bottom, DIODE_X + HALF, PAIR + HALF)
    s.box("Metal1", DIODE_X - 0.25, PAIR - HALF, DIODE_X + 0.25, PAIR + HALF)
    s.cut("Via1", DIODE_X, PAIR)

    # Diode emitter to tail collector
    x = RIGHT - 2.0
    s.box("Metal2", LEFT, LOWER - 0.25, x + HALF, LOWER + 0.25)
    s.box("Metal1", x - HALF, LOWER - HALF, x + HALF, tail["C"].top)
    s.cut("Via1", x, LOWER)
    s.box("Metal1", x - HALF, tail["C"].bottom, tail["C"].left, tail["C"].top)

    # Tail base to VB
    x = RIGHT - 2.2
    vb = template.VB_CENTRE
    s.box("Metal1", x - HALF, tail["B"].bottom, tail["B"].left, tail["B"].top)
    s.box("Metal1", x - HALF, vb, x + HALF, tail["B"].top)
    s.drop(x, vb, high="Metal5")

    # Tail emitter to resistor
    x = emitter["top"].center().x
    s.box("Metal2", tail["E"].right - 0.1, LOWER - 0.75, x + HALF, LOWER - 0.45)
    s.box("Metal2", x - HALF, emitter["top"].bottom, x + HALF, LOWER - 0.45)
    s.cut("Via1", x, emitter["top"].center().y)

    # Emitter resistor to VEE
    pad = s.vee_tap(RIGHT - 0.2)
    s.box("Metal1", pad.left, emitter["bottom"].bottom, emitter["bottom"].left + 0.1, emitter["bottom"].top)
    return s


# Cells, logic and levels
# X_N takes the level of X.
CELLS = {NAME: build}
LOGIC = {NAME: Buffer(data="A", output="Y")}
LEVELS = {NAME: {"A": "L1", "Y": "L1"}}

if __name__ == "__main__":
    sys.exit(main(CELLS))

"""Series-gated latch drawing."""

from . import template
from .drawing import WIRE

# Width of one latch
SITES = 6

# Device sizes, as in the schematics
LOAD = (1.0, 0.9)
EMITTER = (1.0, 1.665)

# Two columns of npn13G2 whose pSD outlines touch, so that two fit in six sites
LEFT, RIGHT = 3.6, 10.3

# Rows of emitter centres. The data pair stands in the left column and the hold
# pair in the right one, each upper device the lower one mirrored about the
# DATA1 tracks and moved right by SHIFT, so that Q_N and Q can cross the tracks
# side by side. The clock pair stands mirrored in the lowest row, and the tail
# in the left column between the pairs, with the resistors beside it.
# Between two rows of a column the Activ rings are either 0.215 um apart, so
# that their pSD outlines overlap, or at least 0.86 um, so that the pSD
# outlines keep their 0.31 um space.
CLOCK_ROW = 4.0
PAIR_ROW = 11.54
TAIL_ROW = 18.465
SHIFT = 0.55

# Columns of the vertical wires, in the lower half. The hold pair's emitters
# cross the tracks through the middle of the right column, over its collector
# bars and the loads, far from the output columns.
INPUT_X = 1.2
CLOCK_X = LEFT - 1.4
EMITTER_X = LEFT + 1.35
TAIL_X = LEFT + 2.45
BIAS_X = LEFT + 3.0
VEE_X = LEFT + 3.55
VCC_X = RIGHT - 1.3
HOLD_X = RIGHT + 1.35
OUTPUT_X = RIGHT + 2.45

# Rows of the tail's emitter wire, below its base, and of the tail current wire
SOURCE_Y = 16.75
TAIL_Y = 2.2

# Lower left corners of the resistor bodies and of the tie
EMITTER_AT = (7.55, 17.03)
LOAD_AT = (9.4, 16.5)
TIE_AT = (7.56, 19.7)

# Half a wire, and the reach of a wire end past the centre of its cut
HALF = WIRE / 2
END = 0.145


class Half:
    """One half of the latch; the upper half is the lower one mirrored about the DATA1 tracks and moved right.

    Methods take latch columns and lower-half rows.
    """

    def __init__(self, drawn, left, upper):
        self.drawn = drawn
        self.left = left
        self.upper = upper
        self.axis = sum(template.PAIRS["DATA1"][1]) / 2

    def x(self, x):
        """Return a latch column of this half in the slice."""
        return self.left + x + (SHIFT if self.upper else 0.0)

    def y(self, y):
        """Return a lower-half row in this half."""
        return 2 * self.axis - y if self.upper else y

    def box(self, name, x1, y1, x2, y2):
        """Draw a lower-half box in this half."""
        y1, y2 = sorted((self.y(y1), self.y(y2)))
        return self.drawn.box(name, self.x(x1), y1, self.x(x2), y2)

    def cut(self, via, x, y):
        """Draw one cut centred on a lower-half point in this half."""
        self.drawn.cut(via, self.x(x), self.y(y))

    def npn(self, x, y):
        """Place a pair device of this half; return its terminals in the slice."""
        return self.drawn.npn(self.x(x), self.y(y), mirror=self.upper)

    def load(self):
        """Place the load of this half, its VCC head away from the tracks; return its heads."""
        y = LOAD_AT[1] + LOAD[1] if self.upper else LOAD_AT[1]
        return self.drawn.resistor("rppd", self.x(LOAD_AT[0]), self.y(y), *LOAD)


def draw(drawn, left, data_clock):
    """Draw one latch with its left side at x = left; return the columns at which its pins drop to DATA1.

    data_clock names the clock rail, CK or CK_N, on the base of the device that passes D.
    """
    if data_clock not in ("CK", "CK_N"):
        raise ValueError(f"data_clock must be CK or CK_N, got {data_clock}")
    lower, upper = Half(drawn, left, False), Half(drawn, left, True)

    # Data and hold pairs, and their loads
    q1 = lower.npn(LEFT, PAIR_ROW)
    upper.npn(LEFT, PAIR_ROW)
    q3, q4 = lower.npn(RIGHT, PAIR_ROW), upper.npn(RIGHT, PAIR_ROW)
    r1, r2 = lower.load(), upper.load()

    # Clock pair: the device on the N track stands one track pitch higher, so that its base wire is the other's moved
    pitch = template.track("CLOCK", "N") - template.track("CLOCK", "P")
    data_raise = pitch if data_clock == "CK_N" else 0.0
    q5 = drawn.npn(left + LEFT, CLOCK_ROW + data_raise, mirror=True)
    q6 = drawn.npn(left + RIGHT, CLOCK_ROW + pitch - data_raise, mirror=True)

    # Tail, its emitter resistor and the substrate tie
    tail = drawn.npn(left + LEFT, TAIL_ROW)
    emitter = drawn.resistor("rppd", left + EMITTER_AT[0], EMITTER_AT[1], *EMITTER)
    tie = drawn.tap(left + TIE_AT[0], TIE_AT[1])

    # Wiring
    wire_inputs(lower, upper, q1)
    wire_emitters(lower, upper, q1, q5, EMITTER_X, EMITTER_X)
    wire_emitters(lower, upper, q3, q6, RIGHT, HOLD_X)
    wire_clock(drawn, left, q5, q6, data_clock)
    wire_outputs(drawn, lower, upper, q1, q3, q4, r1)
    wire_tail(drawn, left, q5, q6, tail, emitter, tie)
    wire_loads(drawn, left, r1, r2)
    return {"D": lower.x(INPUT_X), "D_N": upper.x(INPUT_X), "Q_N": lower.x(OUTPUT_X), "Q": upper.x(OUTPUT_X)}


def wire_inputs(lower, upper, q1):
    """Bring D to Q1's base and D_N to Q2's base, each from its own DATA1 track."""
    p_track = template.track("DATA1", "P")
    base = q1["B"]
    row = base.center().y
    for half in (lower, upper):
        # Base out to the input column
        half.box("Metal1", INPUT_X - END, base.bottom, base.left - lower.left, base.top)
        half.cut("Via1", INPUT_X, row)

        # Input column up to the near edge of its track
        half.box("Metal2", INPUT_X - HALF, row - END, INPUT_X + HALF, p_track + 0.1)
        half.cut("Via2", INPUT_X, p_track)


def wire_emitters(lower, upper, lower_device, clock_device, crossing, link):
    """Join a pair's emitters across the tracks in one column, and down to its clock device's collector in another."""
    axis = lower.axis
    emitter = lower_device["E"]
    row = emitter.center().y
    left = lower.left
    for half in (lower, upper):
        # Emitter out to the crossing column, and the column to the tracks
        half.box("Metal2", min(emitter.left - left, crossing - HALF), row - HALF,
                 max(emitter.right - left, crossing + HALF), row + HALF)
        half.box("Metal2", crossing - HALF, row, crossing + HALF, axis + 0.2)

    # Join the two halves between the tracks
    lower.drawn.box("Metal2", lower.x(crossing) - HALF, axis - 0.2, upper.x(crossing) + HALF, axis + 0.2)

    # Link column from the lower emitter down to the clock device's collector
    collector = clock_device["C"]
    low = collector.center().y
    x = lower.x(link)
    lower.box("Metal2", min(emitter.left - left, link - HALF), row - HALF, max(emitter.right - left, link + HALF), row + HALF)
    lower.drawn.box("Metal1", collector.right - 0.1, collector.bottom, x + END, collector.top)
    lower.drawn.cut("Via1", x, low)
    lower.drawn.box("Metal2", x - HALF, low - END, x + HALF, row)


def wire_clock(drawn, left, q5, q6, data_clock):
    """Take each clock device's base up to its CLOCK track."""
    hold_clock = "CK_N" if data_clock == "CK" else "CK"
    for device, x, rail in ((q5, CLOCK_X, data_clock), (q6, CLOCK_X + RIGHT - LEFT, hold_clock)):
        track = template.track("CLOCK", "P" if rail == "CK" else "N")
        base = device["B"]
        row = base.center().y
        x += left

        # Base out to the clock column, and the column up to its track
        drawn.box("Metal1", x - END, base.bottom, base.left + 0.1, base.top)
        drawn.cut("Via1", x, row)
        drawn.box("Metal2", x - HALF, row - END, x + HALF, track + 0.1)
        drawn.cut("Via2", x, track)


def wire_outputs(drawn, lower, upper, q1, q3, q4, r1):
    """Join collectors, cross-coupled bases and loads of Q_N and Q, and drop each to its track."""
    n_track = template.track("DATA1", "N")
    collector = q1["C"]
    row = collector.center().y
    base_row = q4["B"].center().y
    head = r1["top"]
    for half in (lower, upper):
        # Collector row of both columns out to the output column
        half.box("Metal1", collector.left - lower.left, collector.bottom, OUTPUT_X + END, collector.top)
        half.cut("Via1", OUTPUT_X, row)

        # Output column across the tracks to the far pair's base row, dropping to its own track
        half.box("Metal2", OUTPUT_X - HALF, row - END, OUTPUT_X + HALF, base_row + END)
        half.cut("Via2", OUTPUT_X, n_track)
        half.cut("Via1", OUTPUT_X, base_row)

        # Load's signal head out to the output column
        half.box("Metal1", head.right - lower.left - 0.1, head.bottom, OUTPUT_X + END, head.top)
        half.cut("Via1", OUTPUT_X, head.center().y)

    # Base landings of equal length. Q4 stands SHIFT right of Q3's mirror image
    # and so does the Q column of Q_N's, so the Q_N landing runs past its column.
    x = upper.x(OUTPUT_X) + END
    length = x - q3["B"].right
    drawn.box("Metal1", q3["B"].right - 0.1, q3["B"].bottom, x, q3["B"].top)
    drawn.box("Metal1", q4["B"].right - 0.1, q4["B"].bottom, q4["B"].right + length, q4["B"].top)


def wire_tail(drawn, left, q5, q6, tail, emitter, tie):
    """Join the clock pair's emitters to the tail, the tail's base to VB and its emitter resistor to VEE."""
    # Clock pair emitters down over their collectors to the tail current wire
    for device in (q5, q6):
        x = device["E"].center().x
        drawn.box("Metal2", x - HALF, TAIL_Y - END, x + HALF, device["E"].center().y)
        drawn.cut("Via1", x, TAIL_Y)
    drawn.box("Metal1", q5["E"].center().x - END, TAIL_Y - HALF, q6["E"].center().x + END, TAIL_Y + HALF)

    # Tail current wire up to the tail's collector
    collector = tail["C"]
    x = left + TAIL_X
    drawn.cut("Via1", x, TAIL_Y)
    drawn.box("Metal2", x - HALF, TAIL_Y - END, x + HALF, collector.center().y + END)
    drawn.cut("Via1", x, collector.center().y)
    drawn.box("Metal1", collector.right - 0.1, collector.bottom, x + END, collector.top)

    # Tail base to VB
    base = tail["B"]
    x = left + BIAS_X
    drawn.box("Metal1", base.right - 0.1, base.bottom, x + END, base.top)
    drawn.cut("Via1", x, base.center().y)
    drawn.box("Metal2", x - HALF, template.VB_CENTRE, x + HALF, base.center().y + END)
    drawn.drop(x, template.VB_CENTRE, high="Metal5")

    # Tail emitter down over its base to the emitter resistor's lower head
    x = tail["E"].center().x
    drawn.box("Metal2", x - HALF, SOURCE_Y - END, x + HALF, tail["E"].bottom + 0.1)
    drawn.cut("Via1", x, SOURCE_Y)
    head = emitter["bottom"]
    drawn.box("Metal1", x - END, head.bottom, head.left + 0.1, head.top)

    # Emitter resistor's upper head and the tie down to VEE
    head = emitter["top"]
    x = left + VEE_X
    drawn.box("Metal1", x - END, head.bottom, head.left + 0.1, head.top)
    drawn.box("Metal1", tie.left, head.top - 0.1, tie.right, tie.bottom + 0.1)
    drawn.cut("Via1", x, head.center().y)
    pad = drawn.vee_tap(x)
    drawn.box("Metal2", x - HALF, pad.bottom, x + HALF, head.center().y + END)


def wire_loads(drawn, left, r1, r2):
    """Join the VCC heads of both loads to the VCC rail."""
    x = left + VCC_X
    pad = drawn.vcc_tap(x)
    for head in (r1["bottom"], r2["top"]):
        drawn.box("Metal1", x - END, head.bottom, head.left + 0.1, head.top)
        drawn.cut("Via1", x, head.center().y)
    drawn.box("Metal2", x - HALF, r1["bottom"].center().y - END, x + HALF, pad.bottom + 0.1)


def pins(drawn, first, last, data="D", clock="CK", output="Q"):
    """Draw a clocked slice's pins from the drops of its first and last latch.

    The data pair runs on DATA1 from the left side to just past the first latch's input drops,
    the clock pair on CLOCK across the whole slice, and the output pair on DATA1 from just before
    the last latch's output drops to the right side."""
    left_side = template.SIDE_KEEPOUT
    right_side = drawn.width - template.SIDE_KEEPOUT

    # Input pins over their whole Metal3 runs, to just past the later drop
    inner = max(first["D"], first["D_N"]) + 0.25
    for net, polarity in ((data, "P"), (data + "_N", "N")):
        y = template.track("DATA1", polarity)
        drawn.pin(net, "Metal3", left_side, y - 0.1, inner, y + 0.1)

    # Clock pins across the whole slice
    for net, polarity in ((clock, "P"), (clock + "_N", "N")):
        y = template.track("CLOCK", polarity)
        drawn.pin(net, "Metal3", left_side, y - 0.1, right_side, y + 0.1)

    # Output pins over their whole Metal3 runs, from just before the earlier drop
    inner = min(last["Q"], last["Q_N"]) - 0.25
    for net, polarity in ((output, "P"), (output + "_N", "N")):
        y = template.track("DATA1", polarity)
        drawn.pin(net, "Metal3", inner, y - 0.1, right_side, y + 0.1)


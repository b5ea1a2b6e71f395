"""Bias slice."""

import sys

from cml_slices import lef, rules, template
from cml_slices.drawing import WIRE, Slice
from cml_slices.generate import main
from cml_slices.logic import Bias

NAME = "cml_bias"

# Ten sites. Each npn13G2 ring of one emitter is 6.70 um wide and Q2's, of
# eight, is 19.65 um long. Eight sites hold two rings side by side, and so
# only five of the six rings of one emitter beside Q2. The tenth site holds the bleed RC.
SITES = 10
PORTS = ["VCC", "VEE", "VB"]

# Resistor sizes (w, l), as in the schematic
FEED = (0.5, 6.0)
DIODE_FEED = (1.0, 0.9)
HELPER_BASE = (1.0, 0.74)
HELPER_BYPASS = (0.5, 5.0)
BLEED = (0.5, 12.0)
SHIFT_DROP = (0.5, 2.0)
MILLER_ZERO = (0.5, 8.0)
SENSE_LOAD = (0.5, 20.0)
SENSE_EMITTER = (0.5, 5.0)
UPPER_ARM = (0.5, 4.0)
LOWER_ARM = (0.5, 13.0)
REFERENCE_LOAD = (0.5, 7.0)
DELTA = (1.0, 1.0)
EMITTER = (1.0, 3.0)

# Emitter rows of the npn13G2, 7.5 um apart; the eight-emitter Q2 fills the lowest
LOWER_ROW, MIDDLE_ROW, UPPER_ROW, TOP_ROW = 3.65, 11.15, 18.65, 26.15
LEFT, RIGHT = 3.55, 10.65

# Resistor columns right of the npn13G2, as the left edges of their bodies.
# Each keeps 0.45 um of SalBlock (Sal.b) from the next. BAND is the lowest
# body edge above Q2, whose ring keeps EXTB.c from the resistors' EXTBlock.
COLUMN_A, COLUMN_B, COLUMN_C, COLUMN_D, COLUMN_E, COLUMN_F = 14.6, 16.45, 17.8, 19.15, 20.5, 21.85
BAND = 8.45

# Vertical Metal3 runs: BM down to Q2, VEE up to QA, E2 down to Q2, X up to the Miller MIM
BM_X, VEE_X, E2_X = 12.2, 13.4, 15.1

# Horizontal runs: the VEE bus in Metal2, the BM run in Metal2, the X run in
# Metal3, the DA run in Metal1 over the top row, and the D run in Metal2 below RS's rail tap
VEE_BUS, BM_RUN, X_RUN = 7.5, 16.6, 20.92
DA_RUN, D_RUN = 27.9, 28.0

# VB MIMs of equal area. Their Metal5 plates are wider than 10 um, so each
# keeps half of M5.f (0.60 um) from both sides, and each TopMetal1 plate
# keeps half of TM1.b, so that two bias slices abut in every flip. The
# VEE-side MIM's lower edge keeps MIM.e (0.6 um) from the VEE rail, and the
# VCC-side MIM's upper edge as much from the VCC rail's TopMetal1.
VEE_MIM_LEFT, VEE_MIM_BOTTOM = 0.9, 2.6
VEE_MIM_SIZE = (22.2, 7.87)
VCC_MIM_LEFT, VCC_MIM_BOTTOM = 0.9, 11.64
VCC_MIM_SIZE = (10.92, 16.0)

# Top of the Metal5 sheet that joins the VB plates to the VB stacks of RL and RA
VB_SHEET_TOP = 19.8

# Miller MIM, over the resistor columns. Its Metal5 plate keeps M5.b from the
# landing's pad on its left and covers the top of RZ, and its TopMetal1 plate
# takes the landing's tab.
MILLER_LEFT, MILLER_BOTTOM = 15.36, 22.6
MILLER_SIZE = (4.6, 3.55)

# TopVia1 from the Miller MIM's top plate down to node D, left of the MIM
LANDING = (14.0, 24.1)

# Half a wire's width
HALF = WIRE / 2


def horizontal(s, layer, x1, x2, y, width=WIRE):
    """Draw a wire of a metal along y from x1 to x2."""
    return s.box(layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vertical(s, layer, x, y1, y2, width=WIRE):
    """Draw a wire of a metal along x from y1 to y2."""
    return s.box(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def via(s, cut, x, y):
    """Draw one cut with square pads of both its metals."""
    metals = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}[cut]
    for metal in metals:
        s.box(metal, x - HALF, y - HALF, x + HALF, y + HALF)
    s.cut(cut, x, y)


def middle(box):
    """Return the centre of a box as (x, y)."""
    centre = box.center()
    return centre.x, centre.y


def mim(s, x, y, size):
    """Place a cap_cmim with its MIM's lower left at (x, y); return its TopMetal1 and Metal5 plates."""
    capacitor, place = s.device("cmim", x, y, w=size[0], l=size[1])
    top = capacitor.dbbox_per_layer(s.layer("TopMetal1")).transformed(place)
    bottom = capacitor.dbbox_per_layer(s.layer("Metal5")).transformed(place)
    return top, bottom


def build():
    """Draw cml_bias."""
    s = Slice(NAME, SITES, ports=PORTS)
    s.directions = {"VB": "OUTPUT"}

    # Devices: DH and QH on top, then QC and QA, QR and Q1, and Q2 at the foot
    helper_diode = s.npn(LEFT, TOP_ROW)
    helper = s.npn(RIGHT, TOP_ROW)
    shift = s.npn(LEFT, UPPER_ROW)
    amplifier = s.npn(RIGHT, UPPER_ROW)
    sense = s.npn(LEFT, MIDDLE_ROW)
    reference = s.npn(RIGHT, MIDDLE_ROW)
    ratio = s.npn(LEFT, LOWER_ROW, nx=8)

    # Resistors, bottom to top in each column
    delta = s.resistor("rppd", COLUMN_A, BAND, *DELTA)
    emitter = s.resistor("rppd", COLUMN_A, 11.07, *EMITTER)
    helper_base = s.resistor("rppd", COLUMN_A, 25.29, *HELPER_BASE)
    diode_feed = s.resistor("rppd", COLUMN_A, 27.65, *DIODE_FEED)
    reference_load = s.resistor("rppd", COLUMN_B, BAND, *REFERENCE_LOAD)
    sense_emitter = s.resistor("rppd", COLUMN_C, BAND, *SENSE_EMITTER)
    upper_arm = s.resistor("rppd", COLUMN_C, 15.07, *UPPER_ARM)
    helper_bypass = s.resistor("rppd", COLUMN_C, 20.69, *HELPER_BYPASS)
    sense_load = s.resistor("rppd", COLUMN_D, BAND, *SENSE_LOAD)
    lower_arm = s.resistor("rppd", COLUMN_E, 2.05, *LOWER_ARM)
    feed = s.resistor("rppd", COLUMN_E, 21.2, *FEED)
    bleed = s.resistor("rppd", COLUMN_F, 7.78, *BLEED)
    shift_drop = s.resistor("rppd", COLUMN_A, 17.78, *SHIFT_DROP)
    miller_zero = s.resistor("rppd", COLUMN_B, 17.5, *MILLER_ZERO)
    tie = s.tap(COLUMN_E, 0.3)

    # MIMs and their plates: C to VEE at the foot, CU to VCC at the top left, CM at the top right
    vee_plate, vee_bottom = mim(s, VEE_MIM_LEFT, VEE_MIM_BOTTOM, VEE_MIM_SIZE)
    vcc_plate, vcc_bottom = mim(s, VCC_MIM_LEFT, VCC_MIM_BOTTOM, VCC_MIM_SIZE)
    miller_plate, miller_bottom = mim(s, MILLER_LEFT, MILLER_BOTTOM, MILLER_SIZE)

    # Node DA: helper diode collector and base, over the top row to RS
    x = 1.5
    s.box("Metal1", x - HALF, helper_diode["B"].bottom, helper_diode["B"].left, helper_diode["B"].top)
    s.box("Metal1", x - HALF, helper_diode["C"].bottom, helper_diode["C"].left, helper_diode["C"].top)
    vertical(s, "Metal1", x, helper_diode["B"].bottom, DA_RUN + HALF)
    head = diode_feed["bottom"]
    x_end = head.left - 0.3
    horizontal(s, "Metal1", x - HALF, x_end + HALF, DA_RUN)
    vertical(s, "Metal1", x_end, head.bottom, DA_RUN + HALF)
    s.box("Metal1", x_end - HALF, head.bottom, head.left + 0.1, head.top)

    # VCC: rail taps of RS and RF
    head = diode_feed["top"]
    s.vcc_tap(middle(head)[0])
    head = feed["top"]
    pad = s.vcc_tap(middle(head)[0])
    s.box("Metal1", head.left, head.bottom, head.right, pad.top)

    # Node HC: helper diode emitter to the helper collector
    x, y = 8.0, middle(helper["C"])[1]
    s.box("Metal2", helper_diode["E"].right - 0.1, 25.5, x + HALF, 25.8)
    vertical(s, "Metal2", x, 25.5, y + HALF)
    via(s, "Via1", x, y)
    horizontal(s, "Metal1", x, helper["C"].left + 0.1, y, width=0.24)

    # Node HC: on in Metal3 to the top of RP
    via(s, "Via2", x, y)
    head = helper_bypass["top"]
    x_end, y_end = middle(head)
    horizontal(s, "Metal3", x - HALF, x_end + HALF, y)
    vertical(s, "Metal3", x_end, y_end, y + HALF)
    s.drop(x_end, y_end)

    # Node XB: helper base to the base stopper
    head = helper_base["bottom"]
    s.box("Metal1", helper["B"].right - 0.1, helper["B"].bottom, head.left + 0.1, helper["B"].top)

    # VB: helper emitter up to the VCC-side MIM's Metal5 plate
    x = 12.3
    s.box("Metal2", helper["E"].right - 0.1, 25.5, x + 0.25, 25.8)
    s.stack("Metal2", "Metal5", x - 0.25, 25.4, x + 0.25, 25.9)

    # VB: Q2 collector, and the VB ends of RD, RL and RA, each up to the plate
    for x in (6.0, 9.0):
        s.stack("Metal1", "Metal5", x - 0.3, ratio["C"].bottom, x + 0.3, ratio["C"].bottom + 0.6)
    head = sense_load["bottom"]
    s.stack("Metal1", "Metal5", head.left - 0.02, head.bottom, head.right + 0.02, head.bottom + 0.5)
    head = reference_load["top"]
    s.stack("Metal1", "Metal5", head.left - 0.02, head.bottom - 0.1, head.right + 0.02, head.top + 0.1)
    head = upper_arm["top"]
    s.stack("Metal1", "Metal5", head.left - 0.02, head.bottom - 0.1, head.right + 0.02, head.top + 0.1)

    # VB: lower end of RP onto the top of RA
    s.box("Metal1", head.left, head.bottom, head.right, helper_bypass["bottom"].top)

    # Node X: QC collector and base, then the X run to RF, RH and the Miller MIM
    x = 1.5
    s.box("Metal1", x - HALF, shift["B"].bottom, shift["B"].left, shift["B"].top)
    s.box("Metal1", x - HALF, shift["C"].bottom, shift["C"].left, shift["C"].top)
    s.box("Metal1", x - HALF, shift["B"].bottom, x + HALF, shift["C"].top)
    x = 5.5
    s.box("Metal1", shift["C"].right - 0.1, shift["C"].bottom, x + HALF, shift["C"].top)
    vertical(s, "Metal1", x, shift["C"].bottom, X_RUN)
    s.drop(x, X_RUN)
    x_end = middle(feed["bottom"])[0]
    horizontal(s, "Metal3", x - 0.25, x_end + 0.25, X_RUN, width=0.2)
    s.drop(x_end, X_RUN)

    # Node X: the X run up to the base stopper's X end
    head = helper_base["top"]
    x, y = E2_X, middle(head)[1]
    vertical(s, "Metal3", x, X_RUN, y)
    s.stack("Metal1", "Metal3", x - 0.35, head.bottom - 0.1, x + 0.35, head.top + 0.1)

    # Node X: down from the X run in Metal2 to the foot of RZ
    head = miller_zero["bottom"]
    x, y = middle(head)
    via(s, "Via2", x, X_RUN)
    vertical(s, "Metal2", x, y, X_RUN)
    via(s, "Via1", x, y)

    # Node XZ: the top of RZ up to the Miller MIM's Metal5 plate
    head = miller_zero["top"]
    s.stack("Metal1", "Metal5", head.left - 0.02, head.bottom - 0.1, head.right + 0.02, head.top + 0.1)

    # Node CQ: QC emitter, down and across in Metal2 to the foot of RQ
    # The run lies 0.1 um below RQ's head, to keep M2.e from QA's emitter.
    x, y = 5.0, UPPER_ROW
    head = shift_drop["bottom"]
    x_end, y_end = middle(head)
    y_run = y_end - 0.1
    s.box("Metal2", shift["E"].right - 0.1, y - HALF, x + HALF, y + HALF)
    vertical(s, "Metal2", x, y_run - HALF, y + HALF)
    horizontal(s, "Metal2", x - HALF, x_end + HALF, y_run)
    via(s, "Via1", x_end, y_end)

    # Node CC: QA collector up to the Metal3 run, on a Metal2 pad of M2.d's area
    x, y = 8.5, UPPER_ROW
    via(s, "Via1", x, y)
    s.box("Metal2", x - HALF, y - HALF, x + HALF, y + 2.5 * HALF)
    vertical(s, "Metal1", x, y, middle(amplifier["C"])[1])
    s.box("Metal1", x - HALF, amplifier["C"].bottom, amplifier["C"].left + 0.1, amplifier["C"].top)

    # Node CC: the Metal3 run across to the tops of RQ and RC
    via(s, "Via2", x, y)
    head = bleed["top"]
    x_end, y_end = middle(head)
    vertical(s, "Metal3", x, y, y_end + HALF)
    horizontal(s, "Metal3", x - HALF, x_end + HALF, y_end)
    s.drop(x_end, y_end)
    s.drop(middle(shift_drop["top"])[0], y_end)

    # Node D: QR collector, QA base, RD and the Miller MIM's top plate
    x = 6.2
    s.box("Metal1", sense["C"].right - 0.1, sense["C"].bottom, x + HALF, sense["C"].top)
    s.box("Metal1", x - HALF, sense["C"].bottom, x + HALF, amplifier["B"].top)
    s.box("Metal1", x - HALF, amplifier["B"].bottom, amplifier["B"].left + 0.1, amplifier["B"].top)
    x = 13.0
    landing_x, landing_y = LANDING
    s.box("Metal1", amplifier["B"].right - 0.1, amplifier["B"].bottom, x + HALF, amplifier["B"].top)
    vertical(s, "Metal1", x, amplifier["B"].bottom, landing_y + HALF)
    horizontal(s, "Metal1", x - HALF, landing_x, landing_y)
    s.cut("TopVia1", landing_x, landing_y)
    half = rules.get("TopVia1.width") / 2 + rules.get("TopVia1.below") + 0.04
    s.stack("Metal1", "Metal5", landing_x - half, landing_y - half, landing_x + half, landing_y + half)
    reach = rules.get("TopVia1.width") / 2 + rules.get("TopVia1.above") + 0.05
    tab = rules.get("TopMetal1.width") / 2 + 0.02
    s.box("TopMetal1", landing_x - reach, landing_y - tab, miller_plate.left + 0.1, landing_y + tab)
    head = sense_load["top"]
    x, y = middle(head)
    via(s, "Via1", x, y)
    vertical(s, "Metal2", x, D_RUN, y)
    horizontal(s, "Metal2", landing_x - HALF, x + HALF, D_RUN)
    vertical(s, "Metal2", landing_x, landing_y, D_RUN)

    # Node C1: QR base, Q1 collector and RL
    x = 7.0
    s.box("Metal1", sense["B"].right - 0.1, sense["B"].bottom, x + HALF, sense["B"].top)
    s.box("Metal1", x - HALF, sense["B"].bottom, x + HALF, reference["C"].top)
    s.box("Metal1", x - HALF, reference["C"].bottom, reference["C"].left + 0.1, reference["C"].top)
    head = reference_load["bottom"]
    x = middle(head)[0]
    s.box("Metal1", reference["C"].right - 0.1, reference["C"].bottom, x + HALF, reference["C"].top)
    vertical(s, "Metal1", x, head.bottom, reference["C"].top)

    # Node ER: QR emitter to RT, over Q1's collector
    x, y = 7.6, middle(sense_emitter["top"])[1]
    s.box("Metal2", sense["E"].right - 0.1, 10.85, x + HALF, 11.15)
    vertical(s, "Metal2", x, 10.85, y + HALF)
    via(s, "Via1", x, y)
    horizontal(s, "Metal1", x - HALF, sense_emitter["top"].right, y)

    # Node E: Q1 emitter to R1 and R2
    x = E2_X
    s.box("Metal2", reference["E"].right - 0.1, 10.5, x + 0.35, 10.8)
    s.box("Metal2", x - 0.35, delta["top"].bottom, x + 0.35, emitter["bottom"].top)
    via(s, "Via1", x, middle(delta["top"])[1])
    via(s, "Via1", x, middle(emitter["bottom"])[1])

    # Node E2: R2 down to Q2's emitter
    x, y = E2_X, middle(delta["bottom"])[1]
    s.drop(x, y)
    vertical(s, "Metal3", x, LOWER_ROW, y)
    s.box("Metal3", x - 0.25, LOWER_ROW - HALF, x + 0.25, LOWER_ROW + HALF)
    s.cut("Via2", x, LOWER_ROW)

    # Node BM: Q1 and Q2 bases, RA and RB
    x = BM_X
    s.box("Metal1", reference["B"].right - 0.1, reference["B"].bottom, x, reference["B"].top)
    s.drop(x, middle(reference["B"])[1])
    s.drop(x, middle(ratio["B"])[1] - 0.15)
    vertical(s, "Metal3", x, middle(ratio["B"])[1] - 0.15, BM_RUN)
    via(s, "Via2", x, BM_RUN)
    x_end = middle(lower_arm["top"])[0]
    horizontal(s, "Metal2", x - HALF, x_end + HALF, BM_RUN)
    head = lower_arm["top"]
    s.box("Metal1", head.left, head.bottom, head.right, BM_RUN + HALF)
    via(s, "Via1", x_end, BM_RUN)
    head = upper_arm["bottom"]
    x, y = middle(head)
    s.cut("Via1", x, y)
    vertical(s, "Metal2", x, head.bottom, BM_RUN)

    # VEE: substrate tie, RB and the rail tap at the bottom right
    pad = s.vee_tap(19.7)
    head = lower_arm["bottom"]
    s.box("Metal1", pad.right - 0.1, pad.bottom, tie.left + 0.1, tie.top)
    s.box("Metal1", head.left, tie.bottom, head.right, head.top)

    # VEE: bus along the foot of the resistor columns, to RT, R1, RC and QA's emitter
    x, y = middle(head)
    s.cut("Via1", x, y)
    vertical(s, "Metal2", x, head.bottom, VEE_BUS)
    head = bleed["bottom"]
    x_end, y_end = middle(head)
    horizontal(s, "Metal2", VEE_X - HALF, x_end + HALF, VEE_BUS)
    s.cut("Via1", x_end, y_end)
    head = sense_emitter["bottom"]
    x, y = middle(head)
    s.cut("Via1", x, y)
    vertical(s, "Metal2", x, VEE_BUS, head.top)
    via(s, "Via2", VEE_X, VEE_BUS)
    vertical(s, "Metal3", VEE_X, VEE_BUS, UPPER_ROW)
    head = emitter["top"]
    y = middle(head)[1]
    s.box("Metal1", VEE_X, head.bottom, head.left + 0.1, head.top)
    s.drop(VEE_X, y)
    s.box("Metal2", amplifier["E"].right - 0.1, UPPER_ROW - HALF, VEE_X + HALF, UPPER_ROW + HALF)
    via(s, "Via2", VEE_X, UPPER_ROW)

    # MIM plates against the rails, the sides and each other
    space = rules.get("TopMetal1.space")
    tab_left = landing_x - reach
    if template.VCC_RAIL[0] - miller_plate.top < space - 1e-6 or miller_plate.bottom - vee_plate.top < space - 1e-6:
        raise ValueError(f"{NAME}: the MIM top plates {vee_plate} and {miller_plate} break TM1.b")
    if vcc_plate.bottom - vee_plate.top < space - 1e-6 or tab_left - vcc_plate.right < space - 1e-6:
        raise ValueError(f"{NAME}: the VCC-side MIM's top plate {vcc_plate} breaks TM1.b")
    for top in (vee_plate, vcc_plate, miller_plate):
        if top.left < space / 2 - 1e-6 or s.width - top.right < space / 2 - 1e-6:
            raise ValueError(f"{NAME}: the MIM top plate {top} lies under half of TM1.b from a side")
    metal5_space = rules.get("Metal5.space")
    if miller_bottom.bottom - VB_SHEET_TOP < metal5_space - 1e-6 or miller_bottom.left - vcc_bottom.right < metal5_space - 1e-6:
        raise ValueError(f"{NAME}: the Miller MIM's Metal5 plate meets a VB plate")
    plate_side = lef.WIDE_SPACING[-1][1] / 2
    for bottom in (vee_bottom, vcc_bottom, miller_bottom):
        if bottom.left < plate_side - 1e-6 or s.width - bottom.right < plate_side - 1e-6:
            raise ValueError(f"{NAME}: the MIM's Metal5 plate {bottom} lies under half of M5.f from a side")

    # VB: Metal5 sheet over the VEE-side plate, up to the VB stacks of RL and RA
    s.box("Metal5", vee_bottom.left, vee_bottom.bottom, vee_bottom.right, VB_SHEET_TOP)

    # VEE-side MIM: top plate to the VEE rail. Draw the strap as wide as the top
    # plate: a narrower one leaves a notch under TM1.b between the plate and the rail.
    s.box("TopMetal1", vee_plate.left, template.VEE_RAIL[0], vee_plate.right, vee_plate.bottom + 0.5)

    # VCC-side MIM: top plate up to the TopMetal1 under the VCC rail, as wide as the plate
    s.box("TopMetal1", vcc_plate.left, vcc_plate.top - 0.5, vcc_plate.right, template.VCC_RAIL[0])
    return s


# Cells this generator draws, their logic and their levels. VB is the bias, not a signal pair.
CELLS = {NAME: build}
LOGIC = {NAME: Bias(output="VB")}
LEVELS = {NAME: {}}

if __name__ == "__main__":
    sys.exit(main(CELLS))

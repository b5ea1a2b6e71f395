"""Slice template."""

# All numbers in um, from the slice's lower left corner, unflipped.

SITE_NAME = "CmlSite"
SITE_WIDTH = 2.40
HEIGHT = 30.24
TRACK_PITCH = 0.42
METAL2_PITCH = 0.48

# Supply rails
RAIL_INSIDE = 2.00
VEE_LAYER = "TopMetal1"
VCC_LAYER = "TopMetal2"
VEE_RAIL = (0.0, RAIL_INSIDE)
VCC_RAIL = (HEIGHT - RAIL_INSIDE, HEIGHT)

# Bias track
VB_LAYER = "Metal5"
VB_CENTRE = 4.20
VB_WIDTH = 1.00
VB_TRACK = (VB_CENTRE - VB_WIDTH / 2, VB_CENTRE + VB_WIDTH / 2)

# Signal track pairs on Metal3: name, level, (P centre, N centre)
TRACK_LAYER = "Metal3"
TRACK_WIDTH = 0.20
PAIRS = {
    "CLOCK": ("L2", (9.66, 10.08)),
    "DATA2": ("L2", (11.34, 11.76)),
    "DATA1": ("L1", (18.48, 18.90)),
    "SPARE": ("L1", (20.16, 20.58)),
}

# Signal shapes stay this far inside a slice's left and right sides.
SIDE_KEEPOUT = 0.11

# Device layers stay this far inside every side, so flipped rows and
# neighbours never bring two unrelated diffusions or implants together.
DEVICE_KEEPOUT = 0.20
DEVICE_LAYERS = ("Activ", "pSD", "GatPoly", "EXTBlock")


def width(sites):
    """Return the width of a slice of whole sites."""
    if int(sites) != sites or sites < 1:
        raise ValueError(f"slice width must be a whole number of sites, got {sites}")
    return round(sites * SITE_WIDTH, 3)


def track(pair, polarity):
    """Return the centre of the P or N track of a pair."""
    if pair not in PAIRS:
        raise ValueError(f"unknown track pair {pair}")
    if polarity not in ("P", "N"):
        raise ValueError(f"polarity must be P or N, got {polarity}")
    return PAIRS[pair][1][0 if polarity == "P" else 1]

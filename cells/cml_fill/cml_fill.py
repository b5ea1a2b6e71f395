"""Fill slice."""

import functools
import sys

from cml_slices.drawing import Slice
from cml_slices.generate import main

WIDTHS = (1, 2, 4)


def build(sites):
    """Draw a fill slice of a number of sites: rails, VB and a substrate tie."""
    s = Slice(f"cml_fill_{sites}", sites, ports=["VCC", "VEE", "VB"])

    # Substrate tie on VEE, centred
    x = s.width / 2
    pad = s.vee_tap(x)
    tie = s.tap(x - s.variant("ptap1").dbbox().center().x, pad.top + 0.3)
    s.box("Metal1", x - 0.15, pad.top - 0.1, x + 0.15, tie.bottom + 0.1)
    return s


# Cells this generator draws, one for each width, and their levels: a fill slice has no signal pair
CELLS = {f"cml_fill_{sites}": functools.partial(build, sites) for sites in WIDTHS}
LEVELS = {name: {} for name in CELLS}

if __name__ == "__main__":
    sys.exit(main(CELLS))

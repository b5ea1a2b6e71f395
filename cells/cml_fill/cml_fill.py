"""Fill slice."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cml_slices.drawing import Slice  # noqa: E402
from cml_slices.generate import main  # noqa: E402

WIDTHS = (1, 2, 4)


def build(sites):
    """Draw a fill slice of a number of sites: rails and VB only."""
    return Slice(f"cml_fill_{sites}", sites, ports=["VCC", "VEE", "VB"])


if __name__ == "__main__":
    sys.exit(main({f"cml_fill_{sites}": (lambda sites=sites: build(sites)) for sites in WIDTHS}))

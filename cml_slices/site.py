"""Site LEF writer."""

import os
import sys

from . import lef


def main(argv=None):
    """Write the LEF of CmlSite to the path given."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m cml_slices.site OUTPUT.lef", file=sys.stderr)
        return 2
    os.makedirs(os.path.dirname(argv[0]) or ".", exist_ok=True)
    with open(argv[0], "w") as handle:
        handle.write(lef.site_lef("make update-views"))
    print(f"wrote {argv[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Command line of the cell generators."""

import argparse
import os
import sys

from . import lef
from .devices import GeneratorError
from .rules import RuleError


def main(builders, argv=None):
    """Build each named slice and write its GDS and LEF, or fail in one line."""
    parser = argparse.ArgumentParser(description="Draw slices and write their GDS and LEF.")
    parser.add_argument("--gds", default="build/gds", help="folder for GDS")
    parser.add_argument("--lef", default="build/lef", help="folder for LEF")
    arguments = parser.parse_args(argv)
    command = "make cells"
    try:
        for name, build in builders.items():
            print(f"drawing {name}", flush=True)
            drawn = build()
            text = lef.cell_lef(drawn, command)
            drawn.write(os.path.join(arguments.gds, f"{name}.gds"))
            os.makedirs(arguments.lef, exist_ok=True)
            with open(os.path.join(arguments.lef, f"{name}.lef"), "w") as handle:
                handle.write(text)
    except (GeneratorError, RuleError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0

"""Command line of the cell generators."""

import argparse
import os
import sys

from . import lef
from .devices import GeneratorError
from .rules import RuleError

# The command a user runs to refresh the committed views
COMMAND = "make update-views"


class WriteError(Exception):
    """An output file that cannot be written."""


def _write_all(files):
    """Write every (path, writer) pair whole, or leave every path as it was."""
    written = []
    try:
        for path, writer in files:
            partial = f"{path}.partial"
            try:
                os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
                writer(partial)
            except (OSError, RuntimeError):
                raise WriteError(path) from None
            written.append((partial, path))

        # Refuse a target that a rename cannot replace, such as a folder, before any file moves.
        for _, path in written:
            if os.path.lexists(path) and not os.path.isfile(path):
                raise WriteError(path)

        # Put every file in place only once all are written.
        for partial, path in written:
            try:
                os.replace(partial, path)
            except OSError:
                raise WriteError(path) from None
    finally:
        for partial, _ in written:
            if os.path.exists(partial):
                os.remove(partial)


def _text_writer(text):
    """Return a writer of a text file."""
    def write(path):
        with open(path, "w") as handle:
            handle.write(text)
    return write


def main(builders, argv=None):
    """Build the slices and write their GDS and LEF, all or none, or fail in one line."""
    parser = argparse.ArgumentParser(description="Draw slices and write their GDS and LEF.")
    parser.add_argument("--gds", default="build/gds", help="folder for GDS")
    parser.add_argument("--lef", default="build/lef", help="folder for LEF")
    parser.add_argument("--cell", action="append", choices=sorted(builders), help="draw only this cell (repeatable)")
    arguments = parser.parse_args(argv)
    names = arguments.cell or list(builders)
    try:
        # Draw every slice before writing any file
        files = []
        for name in names:
            print(f"drawing {name}", flush=True)
            drawn = builders[name]()
            text = lef.cell_lef(drawn, COMMAND)
            files.append((os.path.join(arguments.gds, f"{name}.gds"), drawn.write))
            files.append((os.path.join(arguments.lef, f"{name}.lef"), _text_writer(text)))
        _write_all(files)
    except (GeneratorError, RuleError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except WriteError as error:
        print(f"error: cannot write {error}", file=sys.stderr)
        return 1
    for path, _ in files:
        print(f"wrote {path}")
    return 0

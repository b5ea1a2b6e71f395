"""Reader of a datasheet's table."""

import math
import re
from pathlib import Path

from . import cells

BEGIN = ".. begin table"
END = ".. end table"

# A plain decimal number, signed, with an optional exponent
NUMBER = re.compile(r"[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?")


class SheetError(Exception):
    """A datasheet or table that cannot be read."""


class Table:
    """The entries of one cell's table: values[entry][corner] and units[entry], in table order."""

    def __init__(self, path, corners, values, units):
        self.path = path
        self.corners = corners
        self.values = values
        self.units = units


def block(path):
    """Return the lines between the one begin and end table marker of a datasheet."""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no datasheet")
    lines = path.read_text().splitlines()
    begins = [at for at, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [at for at, line in enumerate(lines) if line.strip() == END]
    if not begins:
        raise SheetError(f"{path}: no '{BEGIN}' block")
    if len(begins) > 1 or len(ends) > 1:
        raise SheetError(f"{path}: {len(begins)} '{BEGIN}' and {len(ends)} '{END}' lines; a datasheet has one table block")
    if not ends or ends[0] < begins[0]:
        raise SheetError(f"{path}: the table block has no '{END}' line after its begin")
    return lines[begins[0] + 1:ends[0]]


def rows(path, lines):
    """Return the rows of the one list-table in a block, each a list of cell texts."""
    starts = [at for at, line in enumerate(lines) if line.strip() == ".. list-table::"]
    if len(starts) != 1:
        raise SheetError(f"{path}: the table block holds {len(starts)} list-tables; it must hold one")

    # Read the options, then the rows
    at = starts[0] + 1
    options = []
    while at < len(lines) and lines[at].strip().startswith(":"):
        options.append(lines[at].strip())
        at += 1
    if ":header-rows: 1" not in options:
        raise SheetError(f"{path}: the list-table has no ':header-rows: 1'")
    found = []
    column = None
    for line in lines[at:]:
        text = line.strip()
        indent = len(line) - len(line.lstrip())
        if not text:
            continue
        if text.startswith("* -"):
            found.append([text[3:].strip()])
            column = indent + 2
        elif found and (text.startswith("- ") or text == "-"):
            found[-1].append(text[1:].strip())
            column = indent
        elif found and indent > column:
            # Join a wrapped cell's next line to the cell
            found[-1][-1] = f"{found[-1][-1]} {text}".strip()
        else:
            raise SheetError(f"{path}: garbled table line {line!r}")
    if not found:
        raise SheetError(f"{path}: the list-table has no rows")
    return found


def read(path, cell, specified):
    """Return the Table of a cell's datasheet, checked against the cell's entries and the specified corners."""
    path = Path(path)
    found = rows(path, block(path))
    expected = cells.entries(cell)

    # Check the header
    header = found[0]
    if len(header) < 4 or header[:2] != ["Entry", "What"] or header[-1] != "Unit":
        raise SheetError(f"{path}: the header is {' | '.join(header)}; it must be Entry | What | one column a corner | Unit")
    corners = header[2:-1]
    for corner in corners:
        if corner not in specified:
            raise SheetError(f"{path}: corner {corner!r} is not in the specification ({', '.join(specified)})")
    if len(set(corners)) != len(corners):
        raise SheetError(f"{path}: the header names a corner twice")

    # Check each row's entry, unit and values
    values, units = {}, {}
    for row in found[1:]:
        if len(row) != len(header):
            raise SheetError(f"{path}: row {' | '.join(row)} has {len(row)} cells where the header has {len(header)}")
        entry, unit = row[0], row[-1]
        if entry not in expected:
            raise SheetError(f"{path}: entry {entry!r} is not an entry of {cell} ({', '.join(expected)})")
        if entry in values:
            raise SheetError(f"{path}: entry {entry} is in the table twice")
        if unit != expected[entry]:
            raise SheetError(f"{path}: entry {entry} is in {unit!r}; its unit is {expected[entry]}")
        values[entry] = {}
        for corner, text in zip(corners, row[2:-1]):
            if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
                raise SheetError(f"{path}: {entry} at {corner} is {text!r}, not a finite plain number")
            values[entry][corner] = float(text)
        units[entry] = unit
    missing = [entry for entry in expected if entry not in values]
    if missing:
        raise SheetError(f"{path}: the table of {cell} has no {', '.join(missing)}")
    for corner in corners:
        if values["toggle"][corner] <= 0:
            raise SheetError(f"{path}: toggle at {corner} is {values['toggle'][corner]:g} GHz; it must be above zero")
    return Table(path, corners, values, units)

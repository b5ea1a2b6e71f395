"""Logic cells and their entries."""

# Kind of each logic cell; a new cell adds a row
KINDS = {
    "cml_buf_1": "buffer",
    "cml_latch_1": "latch",
    "cml_dff_1": "flip-flop",
}

# Pins of each kind, in subcircuit order
PINS = {
    "buffer": ("A", "A_N", "Y", "Y_N", "VCC", "VEE", "VB"),
    "latch": ("D", "D_N", "CK", "CK_N", "Q", "Q_N", "VCC", "VEE", "VB"),
    "flip-flop": ("D", "D_N", "CK", "CK_N", "Q", "Q_N", "VCC", "VEE", "VB"),
}

# Entries of every logic cell, with units
COMMON = {"swing": "mV", "tail_current": "mA", "toggle": "GHz", "jitter": "ps"}

# Delay entries of each kind
DELAYS = {
    "buffer": ("a_y",),
    "latch": ("d_q", "ck_q"),
    "flip-flop": ("ck_q",),
}


class CellError(Exception):
    """A cell that this tool cannot judge."""


def kind(cell):
    """Return the kind of a logic cell."""
    if cell not in KINDS:
        raise CellError(f"{cell} is not a logic cell this tool knows; add it to KINDS in remeasure/cells.py ({', '.join(KINDS)})")
    return KINDS[cell]


def entries(cell):
    """Return {entry: unit} of a cell, in table order."""
    found = dict(COMMON)
    for arc in DELAYS[kind(cell)]:
        for edge in ("rise", "fall", "mismatch"):
            found[f"{arc}_{edge}"] = "ps"
    return found

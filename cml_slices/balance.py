"""Pair balance check."""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "cml.toml"
EXTRACTED = ROOT / "build" / "extracted"

# Balance limit: the rails of a pair may differ by the larger of these
RELATIVE_LIMIT = 0.05      # of the larger rail
ABSOLUTE_LIMIT = 0.1e-15   # farads

# Netlist words
NEGATIVE = "_N"
FEMTO = 1e-15
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fpnum]?)", re.I)

# The kit's capacitor devices. The check cannot size them, so one on a rail fails the pair.
DEVICE_CAPACITORS = {"cap_cmim", "cap_rfcmim"}


class BalanceError(Exception):
    """A cell list or netlist the check cannot read."""


@dataclass
class Subcircuit:
    """The ports and capacitors of one extracted cell."""

    name: str
    ports: list
    capacitors: list = field(default_factory=list)
    devices: list = field(default_factory=list)


@dataclass
class Pair:
    """The verdict on one port pair."""

    positive: str
    negative: str
    positive_total: float
    negative_total: float
    difference: float
    allowance: float
    passed: bool
    reason: str = ""


def cells(path):
    """Return the cell list [library].cells of a sign-off configuration."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise BalanceError(f"no configuration {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise BalanceError(f"{path}: {error}") from None
    library = table.get("library")
    listed = library.get("cells") if isinstance(library, dict) else None
    if not isinstance(listed, list) or not listed:
        raise BalanceError(f"{path} has no [library].cells list")
    if not all(isinstance(cell, str) and cell for cell in listed):
        raise BalanceError(f"{path}: [library].cells holds something other than cell names")
    return listed


def capacitance(text):
    """Return a capacitor value in farads, or fail on a garbled one."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise BalanceError(f"garbled capacitor value {text!r}")
    farads = float(match.group(1)) * SCALE[match.group(2).lower()]
    if not math.isfinite(farads) or farads < 0:
        raise BalanceError(f"capacitor value {text!r} is negative or not finite")
    return farads


def logical_lines(text, source):
    """Return (line number, words) of each statement, with continuations joined."""
    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()

        # Skip blank and comment lines
        if not words or words[0].startswith("*"):
            continue

        # Join a continuation to the statement above
        if words[0].startswith("+"):
            if not statements:
                raise BalanceError(f"{source}:{number}: continuation with no statement above")
            rest = [words[0][1:]] if words[0] != "+" else []
            statements[-1][1].extend(rest + words[1:])
            continue
        statements.append((number, words))
    return statements


def parse(text, cell, source):
    """Return the subcircuit of one cell from a netlist's text; fail on any line it cannot read."""
    found = None
    inside = None
    mine = False
    for number, words in logical_lines(text, source):
        where = f"{source}:{number}"
        keyword = words[0].lower()

        # Subcircuit bounds
        if keyword == ".subckt":
            if inside is not None:
                raise BalanceError(f"{where}: .subckt inside .subckt {inside}")
            if len(words) < 2:
                raise BalanceError(f"{where}: .subckt with no name")
            if any("=" in word for word in words[2:]):
                raise BalanceError(f"{where}: parameters on a .subckt line are not read")
            inside = words[1]
            mine = inside.lower() == cell.lower()
            if mine:
                if found is not None:
                    raise BalanceError(f"{where}: a second .subckt {cell}")
                found = Subcircuit(inside, words[2:])
            continue
        if keyword == ".ends":
            if inside is None:
                raise BalanceError(f"{where}: .ends with no .subckt")
            if len(words) > 1 and words[1].lower() != inside.lower():
                raise BalanceError(f"{where}: .ends {words[1]} closes .subckt {inside}")
            inside = None
            mine = False
            continue
        if keyword == ".end":
            continue
        if keyword.startswith("."):
            raise BalanceError(f"{where}: unread control line {words[0]}")

        # Devices
        if inside is None:
            raise BalanceError(f"{where}: device {words[0]} outside any .subckt")
        letter = keyword[0]
        if letter == "c":
            if len(words) != 4:
                raise BalanceError(f"{where}: capacitor {words[0]} needs two nets and a value, has {' '.join(words[1:])!r}")
            if words[1].lower() == words[2].lower():
                raise BalanceError(f"{where}: capacitor {words[0]} has both ends on {words[1]}")
            try:
                farads = capacitance(words[3])
            except BalanceError as error:
                raise BalanceError(f"{where}: {words[0]}: {error}") from None
            if mine:
                found.capacitors.append((words[0], words[1], words[2], farads))
        elif letter == "r":
            if len(words) < 4:
                raise BalanceError(f"{where}: resistor {words[0]} needs two nets and a value")
        elif letter == "x":
            first = next((index for index, word in enumerate(words) if "=" in word), len(words))
            if first < 3 or any("=" not in word for word in words[first:]):
                raise BalanceError(f"{where}: instance {words[0]} needs nodes, a model and then parameters")
            model = words[first - 1]
            if mine and model.lower() in DEVICE_CAPACITORS:
                found.devices.append((words[0], model, words[1:first - 1]))
        else:
            raise BalanceError(f"{where}: unread element {words[0]}")

    if inside is not None:
        raise BalanceError(f"{source}: .subckt {inside} has no .ends")
    if found is None:
        raise BalanceError(f"{source} has no .subckt {cell}")
    return found


def read_netlist(folder, cell):
    """Return the subcircuit of one cell from its extracted netlist."""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise BalanceError(f"no extracted netlist {path}")
    return parse(path.read_text(), cell, path.name)


def pairs(ports):
    """Return the port pairs (X, X_N) of a port list, in port order."""
    names = {port.lower(): port for port in ports}
    return [(port, names[(port + NEGATIVE).lower()]) for port in ports if (port + NEGATIVE).lower() in names]


def rail(subcircuit, net):
    """Return the total capacitance on a net and the number of capacitors touching it."""
    touching = [farads for _, a, b, farads in subcircuit.capacitors if net.lower() in (a.lower(), b.lower())]
    return sum(touching), len(touching)


def allowance(positive, negative):
    """Return the difference a pair may have."""
    return max(RELATIVE_LIMIT * max(positive, negative), ABSOLUTE_LIMIT)


def judge(subcircuit, positive, negative):
    """Return the verdict on one port pair."""
    positive_total, positive_count = rail(subcircuit, positive)
    negative_total, negative_count = rail(subcircuit, negative)
    difference = abs(positive_total - negative_total)
    limit = allowance(positive_total, negative_total)
    reasons = []

    # Fail a rail the wiring does not reach
    for net, count in ((positive, positive_count), (negative, negative_count)):
        if count == 0:
            reasons.append(f"{net} has no capacitor")

    # Fail a device capacitor the check cannot size
    for name, model, nodes in subcircuit.devices:
        for net in (positive, negative):
            if net.lower() in (node.lower() for node in nodes):
                reasons.append(f"{name} {model} on {net} is not counted")

    passed = difference <= limit and not reasons
    return Pair(positive, negative, positive_total, negative_total, difference, limit, passed, "; ".join(reasons))


def judge_cell(cell, folder):
    """Return the verdicts on every port pair of one cell."""
    subcircuit = read_netlist(folder, cell)
    return [judge(subcircuit, positive, negative) for positive, negative in pairs(subcircuit.ports)]


def report(cell, pair):
    """Return the printed line of one pair."""
    verdict = "pass" if pair.passed else "fail"
    if pair.reason:
        verdict += f": {pair.reason}"
    return (f"{cell}  {pair.positive}/{pair.negative}"
            f"  {pair.positive} {pair.positive_total / FEMTO:.4f} fF"
            f"  {pair.negative} {pair.negative_total / FEMTO:.4f} fF"
            f"  difference {pair.difference / FEMTO:.4f} fF"
            f"  allowance {pair.allowance / FEMTO:.4f} fF  {verdict}")


def check_cell(cell, folder, out=None):
    """Print the verdicts of one cell and return whether it passes."""
    out = out or sys.stdout
    try:
        verdicts = judge_cell(cell, folder)
    except BalanceError as error:
        print(f"{cell}  fail: {error}", file=out, flush=True)
        return False
    if not verdicts:
        print(f"{cell}  no port pair  pass", file=out, flush=True)
        return True
    for pair in verdicts:
        print(report(cell, pair), file=out, flush=True)
    return all(pair.passed for pair in verdicts)


def main(argv=None, out=None):
    """Check the pair balance of every listed cell's extracted netlist."""
    out = out or sys.stdout
    parser = argparse.ArgumentParser(prog="python -m cml_slices.balance", description=main.__doc__)
    parser.add_argument("config", nargs="?", default=CONFIG, help="sign-off configuration with [library].cells")
    parser.add_argument("--extracted", default=EXTRACTED, help="folder of the extracted CELL.spice netlists")
    arguments = parser.parse_args(argv)

    # Cell list
    try:
        listed = cells(arguments.config)
    except BalanceError as error:
        print(f"balance: fail: {error}", file=out, flush=True)
        return 2

    # Every cell, failures included
    print(f"== pair balance: the rails of X and X_N may differ by {RELATIVE_LIMIT:.0%} of the larger"
          f" or {ABSOLUTE_LIMIT / FEMTO:g} fF, whichever is larger", file=out, flush=True)
    failed = [cell for cell in listed if not check_cell(cell, arguments.extracted, out)]
    if failed:
        print(f"balance: FAIL in {len(failed)} of {len(listed)} cells: {', '.join(failed)}", file=out)
        return 1
    print(f"balance: PASS in all {len(listed)} cells", file=out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Routed pair lengths."""

import argparse
import math
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

COMMAND = "python -m cml_slices.pairs"

# Net names: X pairs with X_N; the bias and supply nets are single nets, not pairs
NEGATIVE = "_N"
SINGLE_NETS = {"VB", "VCC", "VEE"}

# Load resistor of every cml_buf_1, cml_dff_1 and cml_latch_1 output rail: rppd w=1u l=0.9u.
# 301.3 ohm is the kit's model at typ (25 C, res_typ) with 0.3 V across it, simulated in ngspice;
# by hand, 260 ohm/sq over 0.9 um by 1.006 um is 232.6 ohm, plus two 35 ohm heads, 302.6 ohm.
LOAD_OHM = 301.3

# Delay of an RC step to its 50 % point, in time constants (ln 2)
HALF_POINT = 0.69
PICO_PER_OHM_FEMTO = 1e-3

# DEF words
SECTIONS = {"PROPERTYDEFINITIONS", "VIAS", "NONDEFAULTRULES", "STYLES", "REGIONS", "COMPONENTS", "PINS",
            "PINPROPERTIES", "BLOCKAGES", "SLOTS", "FILLS", "SPECIALNETS", "SCANCHAINS", "GROUPS"}
WIRING = {"ROUTED", "FIXED", "COVER", "NOSHIELD"}
ONE_WORD = {"USE", "SOURCE", "ORIGINAL", "PATTERN", "ESTCAP", "WEIGHT", "XTALK", "NONDEFAULTRULE",
            "FREQUENCY", "SHIELDNET"}
NO_WORD = {"FIXEDBUMP", "SYNTHESIZED"}
ORIENTATIONS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}
INTEGER = re.compile(r"[+-]?\d+")
TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|\S+')

# SPEF words
FEMTO_PER_UNIT = {"FF": 1.0, "PF": 1e3}
NAME_INDEX = re.compile(r"\*\d+")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class PairError(Exception):
    """A DEF or SPEF the report cannot read."""


@dataclass
class Net:
    """The wiring of one routed net, in DEF units."""

    name: str
    line: int
    length: float = 0.0
    vias: int = 0
    segments: int = 0
    patches: int = 0
    statements: int = 0


@dataclass
class Layout:
    """The nets of one DEF."""

    design: str
    units: int
    nets: dict


@dataclass
class Pair:
    """The lengths and vias of the two rails of one pair."""

    positive: str
    negative: str
    positive_um: float
    negative_um: float
    positive_vias: int
    negative_vias: int
    positive_ff: float | None = None
    negative_ff: float | None = None

    @property
    def name(self):
        return f"{self.positive}/{self.negative}"

    @property
    def difference_um(self):
        return abs(self.positive_um - self.negative_um)

    @property
    def percent(self):
        longer = max(self.positive_um, self.negative_um)
        return 100.0 * self.difference_um / longer if longer > 0 else 0.0

    @property
    def longer(self):
        if self.positive_um == self.negative_um:
            return "equal"
        return "P" if self.positive_um > self.negative_um else "N"

    @property
    def difference_ff(self):
        if self.positive_ff is None or self.negative_ff is None:
            return None
        return abs(self.positive_ff - self.negative_ff)


def delay_cost_ps(delta_c_ff, load_ohm):
    """Return the extra delay in ps of the heavier rail of a pair at its load resistor.

    Each output rail of a cml_buf_1, cml_dff_1 or cml_latch_1 pulls up to VCC through its own
    rppd load, w = 1 um and l = 0.9 um, 301 ohm at typ. A rail's swing is an RC step, which
    reaches its 50 % point after 0.69 R C, so a rail that carries dC more wiring capacitance
    crosses later by 0.69 R dC. At 301 ohm that is 0.21 ps for each fF of difference, and you
    read the cost of a routed pair from its P and N capacitances in the pair-length report.
    """
    # Refuse a value that is not a size
    for name, value in (("capacitance difference", delta_c_ff), ("load resistance", load_ohm)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PairError(f"{name} {value!r} is not a finite number")
    if delta_c_ff < 0:
        raise PairError(f"capacitance difference {delta_c_ff} fF is negative; give its size")
    if load_ohm <= 0:
        raise PairError(f"load resistance {load_ohm} ohm is not positive")

    # Scale ohm times fF to ps
    return HALF_POINT * load_ohm * delta_c_ff * PICO_PER_OHM_FEMTO


def tokens(text):
    """Return (word, line number) of every DEF word, with comments dropped."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        for match in TOKEN.finditer(line):
            word = match.group(0)
            if word.startswith("#"):
                break
            found.append((word, number))
    return found


def statement(words, index, source):
    """Return the words of the statement at index, up to its ';', and the index after it."""
    start = index
    while index < len(words) and words[index][0] != ";":
        index += 1
    if index == len(words):
        raise PairError(f"{source}:{words[start][1]}: {words[start][0]} statement has no ';' (file cut off?)")
    return words[start:index], index + 1


def skip_section(words, index, source):
    """Return the index after the END of the section at index."""
    name, line = words[index]
    for end in range(index + 1, len(words) - 1):
        if words[end][0] == "END" and words[end + 1][0] == name:
            return end + 2
    raise PairError(f"{source}:{line}: {name} section has no END {name} (file cut off?)")


def integer(word, source):
    """Return a DEF coordinate; fail on anything else."""
    text, line = word
    if not INTEGER.fullmatch(text):
        raise PairError(f"{source}:{line}: {text!r} is not a DEF integer")
    return int(text)


def point(words, index, current, net, source, extension=True):
    """Return the point ( x y [ext] ) at index, with * taken from the current point, and the index after it."""
    line = words[index][1]
    where = f"{source}:{line}: net {net.name}"

    # Find the closing parenthesis
    longest = 4 if extension else 3
    close = next((end for end in range(index + 1, min(index + longest + 1, len(words))) if words[end][0] == ")"), None)
    inside = words[index + 1:close] if close is not None else []
    if close is None or len(inside) not in ((2, 3) if extension else (2,)):
        shown = " ".join(word for word, _ in words[index:index + longest + 1])
        raise PairError(f"{where}: garbled point {shown!r}")

    # Take * from the point before
    coordinates = []
    for axis, word in enumerate(inside[:2]):
        if word[0] == "*":
            if current is None:
                raise PairError(f"{where}: '*' in the first point of a wiring statement")
            coordinates.append(current[axis])
        else:
            coordinates.append(integer(word, source))

    # Check the extension; it adds no length
    if len(inside) == 3:
        integer(inside[2], source)
    return tuple(coordinates), close + 1


def segment(net, start, end, where):
    """Add one wire segment to a net's length."""
    dx, dy = end[0] - start[0], end[1] - start[1]
    if dx and dy and abs(dx) != abs(dy):
        raise PairError(f"{where}: net {net.name}: segment {start} to {end} is neither orthogonal nor at 45 degrees")
    if dx or dy:
        net.length += math.hypot(dx, dy)
        net.segments += 1


def layer(words, index, net, source):
    """Return the index after a wiring statement's layer and its TAPER, TAPERRULE or STYLE."""
    if index >= len(words) or words[index][0] in {"(", "+", "NEW", ";"}:
        line = words[min(index, len(words) - 1)][1]
        raise PairError(f"{source}:{line}: net {net.name}: wiring statement with no layer")
    name = words[index][0]
    index += 1

    # Skip the width options
    while index < len(words) and words[index][0] in {"TAPER", "TAPERRULE", "STYLE"}:
        index += 1 if words[index][0] == "TAPER" else 2
    if index >= len(words) or words[index][0] != "(":
        line = words[min(index, len(words) - 1)][1]
        raise PairError(f"{source}:{line}: net {net.name}: wiring on {name} does not start with a point")
    net.statements += 1
    return index


def wiring(words, index, net, source):
    """Add the regular wiring that starts at index to a net; return the index after it.

    Length is the centreline between successive points. An extension value ( x y ext ) only
    says how far the drawn wire runs past its point, so it adds no length, and a RECT patch is
    metal at a point rather than a wire, so it is counted as a patch and adds no length either.
    A via name places a via at the current point and the wire goes on from there on the via's
    other layer. VIRTUAL ( x y ) moves the current point without drawing a wire.
    """
    index = layer(words, index, net, source)
    current = None
    while index < len(words):
        word, line = words[index]
        where = f"{source}:{line}"

        # Next wiring or net option
        if word == "+":
            break

        # New statement
        if word == "NEW":
            index = layer(words, index + 1, net, source)
            current = None
            continue

        # Skip a mask number
        if word == "MASK":
            if index + 1 >= len(words):
                raise PairError(f"{where}: net {net.name}: MASK with no number")
            integer(words[index + 1], source)
            index += 2
            continue

        # Points
        if word == "(":
            following, index = point(words, index, current, net, source)
            if current is not None:
                segment(net, current, following, where)
            current = following
            continue
        if word == "VIRTUAL":
            if current is None or index + 1 >= len(words) or words[index + 1][0] != "(":
                raise PairError(f"{where}: net {net.name}: VIRTUAL needs a point before and after it")
            current, index = point(words, index + 1, current, net, source, extension=False)
            continue

        # Patches
        if word == "RECT":
            box = words[index + 1:index + 7]
            if current is None or len(box) != 6 or box[0][0] != "(" or box[5][0] != ")":
                shown = " ".join(part for part, _ in words[index:index + 7])
                raise PairError(f"{where}: net {net.name}: garbled patch {shown!r}")
            for corner in box[1:5]:
                integer(corner, source)
            net.patches += 1
            index += 7
            continue

        # Vias
        if word in {")", ";"} or INTEGER.fullmatch(word) or word.startswith("*"):
            raise PairError(f"{where}: net {net.name}: unexpected {word!r} in wiring")
        if current is None:
            raise PairError(f"{where}: net {net.name}: via {word} before any point")
        net.vias += 1
        index += 1
        if index < len(words) and words[index][0] in ORIENTATIONS:
            index += 1
    return index


def read_net(words, source):
    """Return the wiring of one net from its statement, without the ';'."""
    name, line = words[1] if len(words) > 1 else ("", words[0][1])
    if not name or name in {";", "+", "("}:
        raise PairError(f"{source}:{line}: net statement with no name")
    if name == "MUSTJOIN":
        raise PairError(f"{source}:{line}: MUSTJOIN nets are not read")
    net = Net(name, line)
    index = 2
    while index < len(words):
        word, line = words[index]
        where = f"{source}:{line}: net {name}"

        # Connections
        if word == "(":
            if index + 3 >= len(words) or words[index + 3][0] != ")":
                raise PairError(f"{where}: garbled connection")
            index += 4
            continue

        # Options
        if word != "+" or index + 1 >= len(words):
            raise PairError(f"{where}: unread {word!r}")
        keyword = words[index + 1][0]
        if keyword in WIRING:
            index = wiring(words, index + 2, net, source)
        elif keyword in ONE_WORD:
            if index + 2 >= len(words) or words[index + 2][0] == "+":
                raise PairError(f"{where}: + {keyword} with no value")
            index += 3
        elif keyword in NO_WORD:
            index += 2
        elif keyword == "PROPERTY":
            index += 2
            while index < len(words) and words[index][0] != "+":
                index += 1
        else:
            raise PairError(f"{where}: + {keyword} is not read")
    return net


def read_nets(words, index, source):
    """Return the nets of the NETS section at index and the index after END NETS."""
    header, index = statement(words, index, source)
    line = header[0][1]
    if len(header) != 2 or not header[1][0].isdigit():
        raise PairError(f"{source}:{line}: garbled NETS count")
    count = int(header[1][0])
    nets = {}
    while True:
        if index >= len(words):
            raise PairError(f"{source}:{line}: NETS section has no END NETS (file cut off?)")
        word, here = words[index]

        # Section end
        if word == "END":
            if index + 1 >= len(words) or words[index + 1][0] != "NETS":
                raise PairError(f"{source}:{here}: END inside the NETS section")
            index += 2
            break

        # One net
        if word != "-":
            raise PairError(f"{source}:{here}: expected '-' to start a net, found {word!r}")

        # Stop at the next net or the section end, so that a lost ';' fails here
        end = index + 1
        while end < len(words) and words[end][0] not in {";", "-", "END"}:
            end += 1
        name = words[index + 1][0] if index + 1 < len(words) else ""
        if end == len(words):
            raise PairError(f"{source}:{here}: net {name} has no ';' (file cut off?)")
        if words[end][0] != ";":
            raise PairError(f"{source}:{here}: net {name} has no ';' before line {words[end][1]}")
        net = read_net(words[index:end], source)
        if net.name in nets:
            raise PairError(f"{source}:{here}: net {net.name} a second time")
        nets[net.name] = net
        index = end + 1

    if len(nets) != count:
        raise PairError(f"{source}:{line}: NETS says {count} nets, the section holds {len(nets)}")
    return nets, index


def read_def(path):
    """Return the design name, distance units and nets of a DEF."""
    path = Path(path)
    source = path.name
    if not path.is_file():
        raise PairError(f"no DEF {path}")
    words = tokens(path.read_text(errors="replace"))
    design = None
    units = None
    nets = None
    ended = False
    index = 0
    while index < len(words):
        word, line = words[index]

        # Design end
        if word == "END":
            following = words[index + 1][0] if index + 1 < len(words) else ""
            if following != "DESIGN":
                raise PairError(f"{source}:{line}: END {following} outside its section")
            if index + 2 < len(words):
                raise PairError(f"{source}:{words[index + 2][1]}: text after END DESIGN")
            ended = True
            break

        # Sections
        if word == "NETS":
            if nets is not None:
                raise PairError(f"{source}:{line}: a second NETS section")
            nets, index = read_nets(words, index, source)
            continue
        if word in SECTIONS:
            index = skip_section(words, index, source)
            continue
        if word == "BEGINEXT":
            end = next((end for end in range(index, len(words)) if words[end][0] == "ENDEXT"), None)
            if end is None:
                raise PairError(f"{source}:{line}: BEGINEXT has no ENDEXT (file cut off?)")
            index = end + 1
            continue

        # Header statements
        words_of, index = statement(words, index, source)
        if word == "DESIGN" and len(words_of) == 2:
            design = words_of[1][0]
        if word == "UNITS":
            text = " ".join(part for part, _ in words_of)
            match = re.fullmatch(r"UNITS DISTANCE MICRONS (\d+)", text)
            if not match or int(match.group(1)) <= 0:
                raise PairError(f"{source}:{line}: garbled {text!r}")
            units = int(match.group(1))

    # Whole file
    if not ended:
        raise PairError(f"{source} has no END DESIGN (file cut off?)")
    if units is None:
        raise PairError(f"{source} has no UNITS DISTANCE MICRONS")
    if nets is None:
        raise PairError(f"{source} has no NETS section")
    return Layout(design or path.stem, units, nets)


def unescape(name):
    """Return a name without backslash escapes, as DEF and SPEF both write them."""
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(path):
    """Return {net: total capacitance in fF} from the *D_NET lines of a SPEF."""
    path = Path(path)
    source = path.name
    if not path.is_file():
        raise PairError(f"no SPEF {path}")
    scale = None
    names = {}
    totals = {}
    mapping = False
    open_net = None
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = raw.split("//")[0].split()
        where = f"{source}:{number}"
        if not words:
            continue
        keyword = words[0]

        # Capacitance unit
        if keyword == "*C_UNIT":
            if len(words) != 3 or not NUMBER.fullmatch(words[1]) or words[2].upper() not in FEMTO_PER_UNIT:
                raise PairError(f"{where}: garbled *C_UNIT {' '.join(words[1:])!r}")
            scale = float(words[1]) * FEMTO_PER_UNIT[words[2].upper()]
            continue

        # Name map
        if keyword == "*NAME_MAP":
            mapping = True
            continue
        if mapping and NAME_INDEX.fullmatch(keyword):
            if len(words) != 2:
                raise PairError(f"{where}: garbled name map entry")
            names[keyword] = unescape(words[1])
            continue
        mapping = False

        # Nets
        if keyword == "*D_NET":
            if open_net is not None:
                raise PairError(f"{where}: *D_NET before the *END of {open_net}")
            if len(words) != 3:
                raise PairError(f"{where}: *D_NET needs a net and a total capacitance")
            name = unescape(words[1])
            if NAME_INDEX.fullmatch(words[1]):
                if words[1] not in names:
                    raise PairError(f"{where}: {words[1]} is not in the name map")
                name = names[words[1]]
            if not NUMBER.fullmatch(words[2]):
                raise PairError(f"{where}: garbled total capacitance {words[2]!r} of {name}")
            if name in totals:
                raise PairError(f"{where}: *D_NET {name} a second time")
            totals[name] = float(words[2])
            open_net = name
        elif keyword == "*END":
            if open_net is None:
                raise PairError(f"{where}: *END with no *D_NET")
            open_net = None

    # Whole file
    if open_net is not None:
        raise PairError(f"{source}: *D_NET {open_net} has no *END (file cut off?)")
    if scale is None:
        raise PairError(f"{source} has no *C_UNIT")
    if not totals:
        raise PairError(f"{source} has no *D_NET")
    return {name: value * scale for name, value in totals.items()}


def pair_up(layout):
    """Return the pairs of a layout; fail on a net with no partner or a rail with no wiring.

    Every net other than VB, VCC and VEE must be one rail of a pair, X with X_N, so a net
    whose partner is missing fails rather than being left out of the report.
    """
    nets = layout.nets
    pairs = []
    lonely = []
    for name, net in nets.items():
        if name in SINGLE_NETS:
            continue

        # Find the partner
        if name.endswith(NEGATIVE) and name[:-len(NEGATIVE)] in nets:
            continue
        partner = nets.get(name + NEGATIVE)
        if partner is None:
            lonely.append(name)
            continue

        # Refuse an unrouted rail
        for rail in (net, partner):
            if rail.statements == 0:
                raise PairError(f"net {rail.name} has no wiring; a routed DEF must route every rail")
        pairs.append(Pair(name, partner.name, net.length / layout.units, partner.length / layout.units,
                          net.vias, partner.vias))
    if lonely:
        raise PairError(f"nets with no partner X/X_N: {', '.join(lonely)}")
    if not pairs:
        raise PairError("no pair X/X_N among the nets")
    return pairs


def add_capacitance(pairs, totals, source):
    """Give each pair its rails' total capacitance; fail on a rail the SPEF lacks."""
    for pair in pairs:
        for net in (pair.positive, pair.negative):
            if unescape(net) not in totals:
                raise PairError(f"{source} has no *D_NET for net {net}")
        pair.positive_ff = totals[unescape(pair.positive)]
        pair.negative_ff = totals[unescape(pair.negative)]


def largest(pairs, key):
    """Return the pair with the largest difference by key; the first of equals."""
    return max(pairs, key=key) if pairs else None


def table(pairs):
    """Return the report table's lines."""
    capacitance = pairs[0].positive_ff is not None
    head = f"{'Pair':<14}{'P um':>10}{'N um':>10}{'Diff um':>10}{'Diff %':>8}{'Longer':>8}{'P vias':>8}{'N vias':>8}"
    if capacitance:
        head += f"{'P fF':>10}{'N fF':>10}"
    lines = [head]
    for pair in pairs:
        row = (f"{pair.name:<14}{pair.positive_um:>10.3f}{pair.negative_um:>10.3f}{pair.difference_um:>10.3f}"
               f"{pair.percent:>8.1f}{pair.longer:>8}{pair.positive_vias:>8}{pair.negative_vias:>8}")
        if capacitance:
            row += f"{pair.positive_ff:>10.3f}{pair.negative_ff:>10.3f}"
        lines.append(row)
    return lines


def summary(pairs):
    """Return the lines that name the largest differences."""
    worst = largest(pairs, lambda pair: pair.difference_um)
    relative = largest(pairs, lambda pair: pair.percent)
    lines = [f"Largest length difference: {worst.name}, {worst.difference_um:.3f} um,"
             f" {worst.percent:.1f} % of the longer rail ({worst.longer}).",
             f"Largest length difference in percent: {relative.name}, {relative.percent:.1f} % of the longer rail"
             f" ({relative.longer}), {relative.difference_um:.3f} um."]
    if pairs[0].positive_ff is not None:
        heaviest = largest(pairs, lambda pair: pair.difference_ff)
        lines.append(f"Largest capacitance difference: {heaviest.name}, {heaviest.difference_ff:.3f} fF"
                     f" ({heaviest.positive_ff:.3f} fF on P, {heaviest.negative_ff:.3f} fF on N).")
    return lines


def report(layout, pairs, command):
    """Return the text of the report file."""
    lines = [
        f"# Routed pair lengths of {layout.design}. This file is generated; do not edit it.",
        f"# Command: {command}",
        "# Lengths are wire centrelines between DEF points, without extensions or RECT patches;",
        "# P is net X, N is net X_N, and Diff % is of the longer rail. VB, VCC and VEE are not pairs.",
        "",
        *table(pairs),
        "",
        *summary(pairs),
    ]
    return "\n".join(lines) + "\n"


def main(argv=None, out=None):
    """Report the P and N wire lengths, vias and capacitances of every routed pair of a block."""
    out = out or sys.stdout
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=COMMAND, description=main.__doc__)
    parser.add_argument("def_file", metavar="DEF", help="routed DEF, such as build/block/final.def")
    parser.add_argument("--spef", help="extracted SPEF of the same block, for each rail's capacitance")
    parser.add_argument("--out", required=True, help="report file to write")
    arguments = parser.parse_args(argv)
    command = " ".join([COMMAND, *(shlex.quote(argument) for argument in argv)])

    try:
        # Routed nets
        print(f"pairs: reading {arguments.def_file}", file=out, flush=True)
        layout = read_def(arguments.def_file)
        print(f"pairs: {layout.design}, {len(layout.nets)} nets, {layout.units} DEF units per um", file=out, flush=True)
        pairs = pair_up(layout)
        print(f"pairs: {len(pairs)} pairs, {', '.join(pair.name for pair in pairs)}", file=out, flush=True)

        # Extracted capacitance
        if arguments.spef:
            print(f"pairs: reading {arguments.spef}", file=out, flush=True)
            totals = read_spef(arguments.spef)
            add_capacitance(pairs, totals, Path(arguments.spef).name)
            print(f"pairs: {len(totals)} extracted nets", file=out, flush=True)
    except PairError as error:
        print(f"pairs: fail: {error}", file=out, flush=True)
        return 1

    # Report
    text = report(layout, pairs, command)
    path = Path(arguments.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text.rstrip(), file=out)
    print(f"pairs: wrote {path}", file=out, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

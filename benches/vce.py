"""Vce bench generator."""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from cml_slices import library

ROOT = Path(__file__).resolve().parents[1]
COMMAND = "make benches"
DECK = ROOT / "benches" / "vce.sp"
HBT = "npn13g2"
GROUND = {"0", "gnd"}
SHARED = GROUND | {"vcc", "vb"}

# Name suffix of the unloaded copy of each fixture
UNLOADED = "_open"

# Unit tails of each bias case: one cml_buf_1, and with 64 tails also tails63 of benches/tails63.inc
TAILS = (1, 64)
MULTIPLIED = "tails63"

# L1 low level below VCC, in volts
L1_LOW = 0.3


# Supply and bias shared by every fixture. VB gets no .nodeset: with one, ngspice fell into
# true gmin stepping (studies/operating_point).
SUPPLY = [
    "* Supply and shared bias",
    "VCC vcc 0 {vdd}",
    "xbias vcc 0 vb cml_bias",
    "",
]

# Transient: six cycles after the operating point
TRANSIENT = "tran 0.5p 600p 0 0.5p"


class NetlistError(ValueError):
    """A schematic line that the generator cannot read."""


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Device:
    path: str
    collector: str
    base: str
    emitter: str


def logical_lines(text, source):
    """Yield (line number, line) with continuations joined and comments dropped."""
    pending = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if pending is None:
                raise NetlistError(f"{source}:{number}: continuation with no line before it")
            pending = (pending[0], pending[1] + " " + line[1:].strip())
            continue
        if pending is not None:
            yield pending
        pending = (number, line)
    if pending is not None:
        yield pending


def parse_instance(line, where):
    """Split an X line into name, nodes, subcircuit and parameters."""
    tokens = line.replace(" = ", "=").split()
    positional = []
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise NetlistError(f"{where}: garbled parameter {token!r} in {line!r}")
            if key.lower() == "m" and not re.fullmatch(r"[1-9][0-9]*", value):
                raise NetlistError(f"{where}: multiplier {value!r} is not a whole number from 1 in {line!r}")
            params[key.lower()] = value
        elif params:
            raise NetlistError(f"{where}: node {token!r} after a parameter in {line!r}")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise NetlistError(f"{where}: instance with no nodes or no subcircuit: {line!r}")
    model = positional[-1]
    nodes = positional[:-1]
    if model.lower() == HBT and len(nodes) != 4:
        raise NetlistError(f"{where}: npn13G2 needs C B E SUB, found {len(nodes)} nodes: {line!r}")
    return Instance(tokens[0], nodes, model, params, where)


def parse_netlist(text, source="<text>"):
    """Return the subcircuits of a netlist and the instances outside them."""
    subcircuits = {}
    top = []
    current = None
    for number, line in logical_lines(text, source):
        where = f"{source}:{number}"
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current.name}")
            tokens = line.split()
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt with no name")
            ports = [token for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
            current = Subcircuit(tokens[1], ports)
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends with no .subckt")
            subcircuits[current.name.lower()] = current
            current = None
        elif word.startswith("x"):
            instance = parse_instance(line, where)
            (top if current is None else current.instances).append(instance)
        elif current is not None and word.startswith("q"):
            raise NetlistError(f"{where}: bare Q device; cells use the npn13G2 subcircuit: {line!r}")
    if current is not None:
        raise NetlistError(f"{source}: .subckt {current.name} has no .ends")
    return subcircuits, top


def read_cells(config=library.CONFIG):
    """Return every subcircuit of the schematics of the library's cells."""
    subcircuits = {}
    for cell in library.read(config):
        found, _ = parse_netlist(cell.schematic.read_text(), library.relative(cell.schematic))
        subcircuits.update(found)
    return subcircuits


def has_hbt(subcircuits, name):
    """Tell whether a subcircuit holds an npn13G2 at any depth."""
    for instance in subcircuits[name].instances:
        model = instance.model.lower()
        if model == HBT or (model in subcircuits and has_hbt(subcircuits, model)):
            return True
    return False


def nested(subcircuits, name):
    """Return the names of every subcircuit below one."""
    below = set()
    for instance in subcircuits[name].instances:
        model = instance.model.lower()
        if model in subcircuits:
            below |= {model} | nested(subcircuits, model)
    return below


def collect(subcircuits, instances, prefix="", nets=None):
    """Return every npn13G2 below the instances, with its nets as seen from the top."""
    nets = nets or {}

    def outer(net):
        net = net.lower()
        if net in GROUND:
            return "0"
        if net in nets:
            return nets[net]
        return prefix + net

    devices = []
    for instance in instances:
        model = instance.model.lower()
        path = prefix + instance.name.lower()
        if model == HBT:
            collector, base, emitter, _ = (outer(net) for net in instance.nodes)
            devices.append(Device(path, collector, base, emitter))
        elif model in subcircuits:
            inner = subcircuits[model]
            if len(inner.ports) != len(instance.nodes):
                raise NetlistError(
                    f"{instance.where}: {instance.name} gives {len(instance.nodes)} nodes "
                    f"to {inner.name}, which has {len(inner.ports)} ports")
            mapping = {port.lower(): outer(net) for port, net in zip(inner.ports, instance.nodes)}
            devices += collect(subcircuits, inner.instances, path + ".", mapping)
    return devices


def voltage(net):
    """Return the control-language vector of a net."""
    return "0" if net == "0" else f"v({net})"


def measure(devices):
    """Return the control lines that find the largest Vce and forward Vbc."""
    lines = ["let vce_max_v = -100", "let vbc_max_v = -100",
             "set vce_worst = none", "set vbc_worst = none"]
    for device in devices:
        lines += [
            "",
            f"* {device.path}: C {device.collector}, B {device.base}, E {device.emitter}",
            f"let vce_now = vecmax({voltage(device.collector)} - {voltage(device.emitter)})",
            f"let vbc_now = vecmax({voltage(device.base)} - {voltage(device.collector)})",
            f'echo "* {device.path} vce $&vce_now vbc $&vbc_now"',
            "if vce_now > vce_max_v",
            "  let vce_max_v = vce_now",
            f"  set vce_worst = {device.path}",
            "end",
            "if vbc_now > vbc_max_v",
            "  let vbc_max_v = vbc_now",
            f"  set vbc_worst = {device.path}",
            "end",
        ]
    lines += [
        "",
        "* Figures",
        'echo "vce_max_v = $&vce_max_v"',
        'echo "vbc_max_v = $&vbc_max_v"',
        'echo "* worst vce: $vce_worst"',
        'echo "* worst vbc: $vbc_worst"',
    ]
    return lines


def fixtures(folder=library.FIXTURES, config=library.CONFIG):
    """Return {cell: fixture text} of every cell of the library with a fixture, in the library's order.

    A fixture is one bench block for its cell: sources, a driver, the cell under test
    (an instance named x..._dut) and its rated load. Nets carry a prefix of the cell's
    own, so that blocks share only vcc and vb.
    """
    cells = [cell.name for cell in library.read(config)]
    found = {}
    for path in sorted(Path(folder).glob("*.sp")):
        if path.stem not in cells:
            raise NetlistError(f"{path.name} is the fixture of {path.stem}, which is not in [library].cells")
    for name in cells:
        path = Path(folder) / f"{name}.sp"
        if path.is_file():
            found[name] = path.read_text()
    return found


def fixture_instances(blocks, subcircuits):
    """Return the supply and the fixtures' lines, and their top-level instances; fail on one that names no cell."""
    body = list(SUPPLY)
    for name, text in blocks.items():
        if name.lower() not in subcircuits:
            raise NetlistError(f"fixture {name} names a cell with no schematic")
        body += text.splitlines() + [""]
    _, instances = parse_netlist("\n".join(body), "fixtures")
    for instance in instances:
        if instance.model.lower() not in subcircuits and instance.model.lower() != HBT:
            raise NetlistError(f"{instance.where}: {instance.name} names no cell: {instance.model}")
    return body, instances


def under_test(name, block):
    """Return the instance of a fixture block that is the cell under test, named x..._dut."""
    _, instances = parse_netlist(block, f"benches/fixtures/{name}.sp")
    tests = [instance for instance in instances if instance.name.lower().endswith("_dut")]
    if len(tests) != 1:
        raise NetlistError(f"fixture {name} needs one instance named x..._dut, found {len(tests)}")
    if tests[0].model.lower() != name.lower():
        raise NetlistError(f"fixture {name}: {tests[0].name} is a {tests[0].model}, not a {name}")
    return tests[0]


def unloaded(name, block):
    """Return a fixture block's copy without its load: its lines up to the cell under test, renamed.

    An output that drives nothing overshoots its low level further than a loaded one when the
    clock moves the tail from one pair to the other, so the bench holds each cell both ways.
    """
    test = under_test(name, block)
    lines = [f"* {name} unloaded"]
    for number, line in logical_lines(block, f"benches/fixtures/{name}.sp"):
        where = f"benches/fixtures/{name}.sp:{number}"
        tokens = line.split()
        kind = tokens[0][0].lower()
        if kind == "x":
            count = len(parse_instance(line, where).nodes)
        elif kind in "vicr" and len(tokens) >= 4:
            count = 2
        else:
            raise NetlistError(f"{where}: the unloaded copy cannot rename {line!r}")

        # Rename the element and every net but the shared ones
        nets = [net if net.lower() in SHARED else net + UNLOADED for net in tokens[1:1 + count]]
        lines.append(" ".join([tokens[0] + UNLOADED] + nets + tokens[1 + count:]))
        if tokens[0].lower() == test.name.lower():
            return "\n".join(lines) + "\n"
    raise NetlistError(f"fixture {name}: no line for {test.name}")


def bench_parts(subcircuits=None, blocks=None, config=library.CONFIG):
    """Return the schematics, the fixture blocks, the library's cells by name and the deck's body."""
    subcircuits = subcircuits if subcircuits is not None else read_cells(config)
    blocks = blocks if blocks is not None else fixtures(config=config)
    cells = {cell.name: cell for cell in library.read(config)}
    if not blocks:
        raise NetlistError("no cell has a fixture")
    body, _ = fixture_instances(blocks, subcircuits)
    return subcircuits, blocks, cells, body


def bias_case(tails):
    """Return the lines of one cml_bias on a VB net of its own, loaded by some unit tails.

    The first tail is a cml_buf_1 of its own; the other 63 are tails63, which draws the VB current
    of 63 such buffers and whose nodes sit where the first one's do. Both hold A high at L1.
    """
    if tails not in TAILS:
        raise NetlistError(f"a bias case has 1 or 64 unit tails, not {tails!r}")
    name = f"tail{tails}"
    net = f"vb_{name}"
    lines = [
        f"* Bias case, {tails} tail{'s' if tails > 1 else ''}",
        f"xbias_{name} vcc 0 {net} cml_bias",
        f"v{name}_n vcc {name}_a_n {L1_LOW}",
        f"x{name} vcc {name}_a_n {name}_y {name}_y_n vcc 0 {net} cml_buf_1",
    ]
    if tails > 1:
        lines.append(f"x{name}_more vcc {name}_a_n vcc {net} {MULTIPLIED}")
    return lines + [""], net


def bias_cases(counts=TAILS):
    """Return the lines of every bias case."""
    lines = []
    for tails in counts:
        lines += bias_case(tails)[0]
    return lines + [".include tails63.inc", ""]


def bias_instances(lines, subcircuits):
    """Return the bias cases' top-level instances; fail on one that names no cell or on no cml_bias."""
    _, instances = parse_netlist("\n".join(lines), "bias cases")
    for instance in instances:
        if instance.model.lower() not in subcircuits and instance.model.lower() != MULTIPLIED:
            raise NetlistError(f"{instance.where}: {instance.name} names no cell: {instance.model}")
    if not any(instance.model.lower() == "cml_bias" for instance in instances):
        raise NetlistError("the bias cases hold no cml_bias")
    return instances


def deck(subcircuits=None, blocks=None, cases=None):
    """Return the text of benches/vce.sp."""
    subcircuits = subcircuits if subcircuits is not None else read_cells()
    blocks = blocks if blocks is not None else fixtures()
    cases = cases if cases is not None else bias_cases()

    # Netlist: each fixture at its rated load and unloaded, then the bias cases
    body, _ = fixture_instances(blocks, subcircuits)
    for name, text in blocks.items():
        body += unloaded(name, text).splitlines() + [""]
    bias_instances(cases, subcircuits)
    body += list(cases)
    _, instances = parse_netlist("\n".join(body), "fixtures")
    devices = collect(subcircuits, instances)

    # List the cells with HBTs that no fixture reaches
    covered = set()
    for instance in instances:
        model = instance.model.lower()
        if model in subcircuits:
            covered |= {model} | nested(subcircuits, model)
    uncovered = sorted(subcircuits[name].name for name in subcircuits
                       if has_hbt(subcircuits, name) and name not in covered)
    if not devices:
        raise NetlistError("the fixtures hold no npn13G2")

    # Header
    head = [
        "vce bench: HBT stress",
        f"* Generated by {COMMAND} (benches/vce.py) from benches/fixtures/*.sp and the cells' schematics; edit those, not this file.",
    ]

    # Control
    stress = ["* Largest Vce and forward Vbc", f"* {len(devices)} npn13G2 in {len(instances)} top-level instances."]
    if uncovered:
        stress.append("* Cells with HBTs and no fixture, not covered: " + ", ".join(uncovered))
    control = [".control", "* Run six cycles", TRANSIENT, ""] + stress + measure(devices) + [".endc", ".end"]
    return "\n".join(head + [""] + body + control) + "\n"


def main():
    text = deck()
    DECK.write_text(text)
    count = text.count("let vce_now")
    print(f"wrote {DECK.relative_to(ROOT)}: {count} npn13G2")
    for line in text.splitlines():
        if "not covered" in line:
            print("warning:", line[2:], file=sys.stderr)


if __name__ == "__main__":
    main()

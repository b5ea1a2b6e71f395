"""Block level check."""

# Each cell pin's level comes from its generator's LEVELS, through cml_slices.library,
# and its direction from the DIRECTION of the cell's committed LEF (cells/.../CELL.lef).

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import library, logic, template

# Levels of the template's track pairs: L1 and L2
KNOWN = tuple(sorted({level for level, _ in template.PAIRS.values()}))

# The LEF marks VB USE SIGNAL, so the bias pin is told by its name.
BIAS = "VB"
SUPPLIES = ("POWER", "GROUND")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")

# Netlist subset: one module, declarations, the level attribute and named connections
DECLARATIONS = ("input", "output", "wire")
UNREAD = {"assign", "reg", "inout", "parameter", "localparam", "defparam", "supply0", "supply1", "tri",
          "wand", "wor", "always", "initial", "generate", "begin", "end", "function", "task", "specify", "module"}
TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<open_comment>/\*)
  | (?P<open_attribute>\(\*)
  | (?P<close_attribute>\*\))
  | (?P<string>"[^"\n]*")
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<mark>[(),;.=])
""", re.S | re.X)


class LevelError(Exception):
    """A netlist, LEF or level declaration that the check cannot read."""


# Cell pins
@dataclass
class Pin:
    """One pin of a LEF macro."""

    name: str
    direction: str = ""
    use: str = ""
    shapes: list = field(default_factory=list)


@dataclass
class Macro:
    """The name, width and pins of a LEF macro, its pins in order."""

    name: str
    width: float
    pins: dict


@dataclass
class Port:
    """One cell pin as the check sees it."""

    name: str
    direction: str
    kind: str
    level: str | None


def _statement(words, where, count):
    """Return the values of a LEF statement of a fixed length that ends in ';'."""
    if len(words) != count + 2 or words[-1] != ";":
        raise LevelError(f"{where}: cannot read {' '.join(words)!r}")
    return words[1:-1]


def read_lef(path):
    """Return the macro of a cell's LEF; fail on a pin statement it cannot read."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LevelError(f"cannot read {path}: {error.strerror}") from None

    macro, width, pins, pin, layer, obstruction = None, None, {}, None, None, False
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        where = f"{path.name}:{number}"
        if not words:
            continue

        # Skip the obstructions
        if obstruction:
            obstruction = words != ["END"]
            continue

        # Read a pin's statements
        if pin is not None:
            key = words[0]
            if key == "END" and len(words) == 1:
                continue
            if key == "END":
                if words[1:] != [pin.name]:
                    raise LevelError(f"{where}: {' '.join(words)} inside PIN {pin.name}")
                pin = None
            elif key == "DIRECTION":
                pin.direction = _statement(words, where, 1)[0]
                if pin.direction not in DIRECTIONS:
                    raise LevelError(f"{where}: pin {pin.name} has the unknown direction {pin.direction}")
            elif key == "USE":
                pin.use = _statement(words, where, 1)[0]
            elif key == "LAYER":
                layer = _statement(words, where, 1)[0]
            elif key == "RECT":
                try:
                    box = tuple(float(word) for word in _statement(words, where, 4))
                except ValueError:
                    raise LevelError(f"{where}: cannot read {' '.join(words)!r}") from None
                pin.shapes.append((layer, box))
            elif key not in ("PORT", "SHAPE"):
                raise LevelError(f"{where}: unread pin statement {key}")
            continue

        # Macro statements
        if words[0] == "MACRO":
            if macro is not None:
                raise LevelError(f"{where}: a second MACRO in one cell's LEF")
            macro = words[1] if len(words) == 2 else None
        elif words[0] == "SIZE":
            try:
                width = float(words[1])
            except (IndexError, ValueError):
                raise LevelError(f"{where}: cannot read {' '.join(words)!r}") from None
        elif words[0] == "PIN":
            if len(words) != 2 or words[1] in pins:
                raise LevelError(f"{where}: cannot read {' '.join(words)!r}, or the pin comes twice")
            pin = pins[words[1]] = Pin(words[1])
        elif words[0] == "OBS":
            obstruction = True

    # Check what every pin needs
    if pin is not None:
        raise LevelError(f"{path.name}: PIN {pin.name} has no END")
    if macro is None or width is None:
        raise LevelError(f"{path.name} holds no MACRO with a SIZE")
    for pin in pins.values():
        if not pin.direction or not pin.use:
            raise LevelError(f"{path.name}: pin {pin.name} has no DIRECTION or no USE")
    return Macro(macro, width, pins)


def cell_ports(cell, macro=None):
    """Return {pin: Port} of a library cell, from its committed LEF and its generator's LEVELS."""
    macro = macro or read_lef(cell.lef)
    if macro.name != cell.name:
        raise LevelError(f"{library.relative(cell.lef)} holds MACRO {macro.name}, not {cell.name}")
    try:
        declared = library.levels(cell)
    except library.LibraryError as error:
        raise LevelError(str(error)) from None
    source = f"{library.relative(cell.generator)} LEVELS"

    # Give each rail of a declared pair its level
    rails = {}
    for pair, level in declared.items():
        if pair.endswith(logic.NEGATIVE):
            raise LevelError(f"{source} names {pair}; it names the P port of each pair")
        if level not in KNOWN:
            raise LevelError(f"{source} gives {cell.name} {pair} the unknown level {level!r}; a level is one of {', '.join(KNOWN)}")
        for rail in logic.rails(pair):
            if rail not in macro.pins:
                raise LevelError(f"{source} gives a level to {rail}, a pin that {cell.name} does not have")
            rails[rail] = level

    # Sort each pin into supply, bias or signal
    ports = {}
    for pin in macro.pins.values():
        kind = "supply" if pin.use in SUPPLIES else "bias" if pin.name == BIAS else "signal"
        level = rails.get(pin.name)
        if kind == "signal" and level is None:
            raise LevelError(f"signal pin {pin.name} of {cell.name} has no level in {source}")
        if kind != "signal" and level is not None:
            raise LevelError(f"{source} gives a level to the {kind} pin {pin.name} of {cell.name}")
        ports[pin.name] = Port(pin.name, pin.direction.lower(), kind, level)
    return ports


# Netlist
@dataclass
class Instance:
    """One cell instance and its named connections."""

    name: str
    cell: str
    line: int
    connections: dict = field(default_factory=dict)


@dataclass
class Netlist:
    """The block's ports, their directions and levels, its wires and its instances."""

    module: str
    ports: list
    directions: dict = field(default_factory=dict)
    levels: dict = field(default_factory=dict)
    wires: list = field(default_factory=list)
    instances: list = field(default_factory=list)


def tokens(text, source):
    """Return (kind, text, line) of each word and mark of a netlist, without spaces and comments."""
    found = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        line = text.count("\n", 0, position) + 1
        if match is None:
            raise LevelError(f"{source}:{line}: cannot read {text[position]!r}")
        if match.lastgroup == "open_comment":
            raise LevelError(f"{source}:{line}: comment with no end")
        if match.lastgroup not in ("space", "comment"):
            found.append((match.lastgroup, match.group(), line))
        position = match.end()
    return found


class Reader:
    """A reader of the netlist subset, one token at a time."""

    def __init__(self, text, source):
        self.source = source
        self.tokens = tokens(text, source)
        self.position = 0

    def peek(self):
        """Return the next token, or None at the end."""
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def fail(self, message):
        """Fail at the line of the next token, or at the end of the file."""
        token = self.peek()
        where = f"{self.source}:{token[2]}" if token else f"{self.source}: at the end"
        raise LevelError(f"{where}: {message}")

    def take(self, kind, text=None, what=None):
        """Return the next token if it is of this kind and text, or fail."""
        token = self.peek()
        if token is None or token[0] != kind or (text is not None and token[1] != text):
            found = repr(token[1]) if token else "the end of the file"
            self.fail(f"expected {what or repr(text)}, found {found}")
        self.position += 1
        return token

    def names(self, end):
        """Return a list of names separated by commas, up to an end mark."""
        found = [self.take("name", what="a name")[1]]
        while self.peek() and self.peek()[1] == ",":
            self.take("mark", ",")
            found.append(self.take("name", what="a name")[1])
        self.take("mark", end, what=f"',' or {end!r}")
        return found

    def attribute(self):
        """Return the value of a level attribute."""
        self.take("open_attribute")
        key = self.take("name", what="level")
        if key[1] != "level":
            raise LevelError(f"{self.source}:{key[2]}: only the level attribute is read, not {key[1]}")
        self.take("mark", "=")
        value = self.take("string", what="a quoted level")[1][1:-1]
        self.take("close_attribute", what="'*)'")
        return value

    def instance(self):
        """Return one instance with its named connections."""
        cell, line = self.take("name", what="a cell name")[1:]
        if cell in UNREAD:
            raise LevelError(f"{self.source}:{line}: {cell} is outside the netlist subset this check reads")
        found = Instance(self.take("name", what="an instance name")[1], cell, line)
        self.take("mark", "(")
        while self.peek() and self.peek()[1] != ")":
            if found.connections:
                self.take("mark", ",", what="',' or ')'")
            self.take("mark", ".", what="a named connection .PIN(net)")
            pin, pin_line = self.take("name", what="a pin name")[1:]
            self.take("mark", "(")
            net = self.take("name", what=f"the net of pin {pin}")[1]
            self.take("mark", ")")
            if pin in found.connections:
                raise LevelError(f"{self.source}:{pin_line}: instance {found.name} connects pin {pin} twice")
            found.connections[pin] = net
        self.take("mark", ")", what="')'")
        self.take("mark", ";", what="';'")
        return found

    def module(self):
        """Return the netlist of the one module in the file."""
        self.take("name", "module")
        netlist = Netlist(self.take("name", what="a module name")[1], [])
        self.take("mark", "(")
        netlist.ports = self.names(")")
        self.take("mark", ";", what="';'")
        if len(set(netlist.ports)) != len(netlist.ports):
            raise LevelError(f"{self.source}: module {netlist.module} lists a port twice")

        # Declarations and instances up to endmodule
        declared = set()
        while True:
            token = self.peek()
            if token is None:
                self.fail(f"module {netlist.module} has no endmodule")
            if token[1] == "endmodule":
                self.position += 1
                break
            level = self.attribute() if token[0] == "open_attribute" else None
            token = self.peek()
            if token and token[1] in DECLARATIONS:
                keyword, line = self.take("name")[1:]
                for name in self.names(";"):
                    if name in declared:
                        raise LevelError(f"{self.source}:{line}: {name} is declared twice")
                    declared.add(name)
                    if keyword == "wire":
                        if name in netlist.ports:
                            raise LevelError(f"{self.source}:{line}: {name} is a port and a wire")
                        netlist.wires.append(name)
                    elif name not in netlist.ports:
                        raise LevelError(f"{self.source}:{line}: {keyword} {name} is not in the port list")
                    else:
                        netlist.directions[name] = keyword
                    netlist.levels[name] = level
            elif level is not None:
                self.fail("a level attribute stands only before input, output or wire")
            else:
                netlist.instances.append(self.instance())
        if self.peek():
            self.fail("text after endmodule")

        # Check the names once the module is read
        for port in netlist.ports:
            if port not in netlist.directions:
                raise LevelError(f"{self.source}: port {port} is declared neither input nor output")
        names = set()
        for instance in netlist.instances:
            if instance.name in names:
                raise LevelError(f"{self.source}:{instance.line}: a second instance {instance.name}")
            names.add(instance.name)
            for pin, net in instance.connections.items():
                if net not in declared:
                    raise LevelError(f"{self.source}:{instance.line}: net {net} on {instance.name}.{pin} is not declared")
        return netlist


def read_netlist(path):
    """Return the netlist of a structural Verilog file, or fail naming the line it cannot read."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LevelError(f"cannot read {path}: {error.strerror}") from None
    if not text.strip():
        raise LevelError(f"{path} is empty")
    return Reader(text, path.name).module()


# Judgement
def judge_instance(instance, cells, ports):
    """Return the failures of one instance: its cell and its pins."""
    if instance.cell not in cells:
        return [f"{instance.cell} is not a cell of the library"]
    # Keep a cell that cannot be read, so that each of its instances fails
    if instance.cell not in ports:
        try:
            ports[instance.cell] = cell_ports(cells[instance.cell])
        except (LevelError, library.LibraryError) as error:
            ports[instance.cell] = error
    if isinstance(ports[instance.cell], Exception):
        return [str(ports[instance.cell])]
    return [f"{instance.cell} has no pin {pin}" for pin in instance.connections if pin not in ports[instance.cell]]


def judge_net(net, netlist, members):
    """Return the level and the failures of one net, from the block port on it and the cell pins it joins."""
    failures = []
    described = []
    levels = set()

    # Block port on the net
    if net in netlist.directions:
        level = netlist.levels[net]
        if level is None:
            failures.append(f"block {netlist.directions[net]} {net} has no declared level")
        elif level not in KNOWN:
            failures.append(f"block {netlist.directions[net]} {net} has the unknown level {level!r}; a level is one of {', '.join(KNOWN)}")
        else:
            levels.add(level)
            described.append(f"{level} block {netlist.directions[net]} {net}")
    if not members:
        return None, failures + ["joins no cell pin"]

    # VB, VCC and VEE join only pins of their own name
    shared = sorted({port.name for _, port in members if port.kind != "signal"})
    if shared:
        others = [f"{instance}.{port.name}" for instance, port in members if port.name != shared[0]]
        if net in netlist.directions:
            others.insert(0, f"block {netlist.directions[net]} {net}")
        if others:
            failures.append(f"{shared[0]} joins something other than {shared[0]} pins: {', '.join(others)}")
        return next(port.kind for _, port in members if port.kind != "signal"), failures

    # Every signal pin on the net has one level
    for instance, port in members:
        levels.add(port.level)
        described.append(f"{port.level} {port.direction} {instance}.{port.name}")
    if len(levels) > 1:
        failures.append(f"levels differ: {', '.join(described)}")
    return "/".join(sorted(levels)), failures


def check(path, config=library.CONFIG, out=None):
    """Print a line for each instance and net of a block netlist and a verdict; return whether it passes."""
    out = out or sys.stdout
    print(f"== port levels of {path}: every net joins pins of one level, {' or '.join(KNOWN)}", file=out, flush=True)

    # Netlist and cell list
    try:
        netlist = read_netlist(path)
        cells = {cell.name: cell for cell in library.read(config)}
    except (LevelError, library.LibraryError) as error:
        print(f"levels: FAIL: cannot check {path}: {error}", file=out, flush=True)
        return False

    # Instances: known cells and pins
    failed_instances = 0
    ports = {}
    for instance in netlist.instances:
        failures = judge_instance(instance, cells, ports)
        verdict = f"fail: {'; '.join(failures)}" if failures else "pass"
        print(f"instance {instance.name}  {instance.cell}  {len(instance.connections)} pins  {verdict}", file=out, flush=True)
        failed_instances += bool(failures)

    # Nets: each pin that the instances name, by net
    joined = {net: [] for net in netlist.ports + netlist.wires}
    for instance in netlist.instances:
        known = ports.get(instance.cell)
        if not isinstance(known, dict):
            continue
        for pin, net in instance.connections.items():
            if pin in known:
                joined[net].append((instance.name, known[pin]))
    failed_nets = 0
    for net, members in joined.items():
        level, failures = judge_net(net, netlist, members)
        pins = [f"block {netlist.directions[net]} {net}"] if net in netlist.directions else []
        pins = ", ".join(pins + [f"{instance}.{port.name}" for instance, port in members])
        verdict = f"fail: {'; '.join(failures)}" if failures else "pass"
        print(f"net {net}  {level or '-'}  {pins}  {verdict}", file=out, flush=True)
        failed_nets += bool(failures)

    # Verdict
    if failed_instances or failed_nets:
        print(f"levels: FAIL in {failed_instances} of {len(netlist.instances)} instances and {failed_nets} of {len(joined)} nets of {path}", file=out, flush=True)
        return False
    print(f"levels: PASS in all {len(netlist.instances)} instances and {len(joined)} nets of {path}", file=out, flush=True)
    return True


def main(argv=None, out=None):
    """Check that every net of a block netlist joins pins of one level."""
    parser = argparse.ArgumentParser(prog="python -m cml_slices.levels", description=main.__doc__)
    parser.add_argument("netlist", help="structural Verilog of the block, such as block/cml_prbs7.v")
    parser.add_argument("--config", default=library.CONFIG, help="sign-off configuration with [library].cells")
    arguments = parser.parse_args(argv)
    return 0 if check(arguments.netlist, arguments.config, out) else 1


if __name__ == "__main__":
    sys.exit(main())

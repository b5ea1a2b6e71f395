"""Cell characterisation in ngspice."""

import argparse
import ast
import math
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import library, liberty_file, spice
from .conditions import BIAS, EXTRACTED, FANOUT, ROOT, WIRE_LOAD
from .logic import NEGATIVE, rails
from .spice import NetlistError, subcircuit_ports
from .waves import MeasureError, charge, crossing, read_raw, value_at, worst

RUNS = ROOT / "build" / "characterise"

# Input slews, 20 to 80 %
SLEWS = (5e-12, 15e-12, 40e-12)
SLEW_SHARE = 0.6

# Loads as shares of the typical load
LOAD_SHARES = (0.25, 1.0, 3.0)

# Deck timeline
FIRST_EDGE = 100e-12
SETTLE = 200e-12
STEP = 0.5e-12

# A race is judged against a reference run with the same time step, so it takes a longer one.
# The kit's models need gmin stepping for the operating point at the slow corner, whose cost
# grows much faster than the deck, so races run in decks of four copies.
RACE_SETTLE = 200e-12
RACE_STEP = 1e-12
RACE_COPIES = 4

# Race histories: a state set at rest, or one that an edge of a full clock cycle before the
# race's clock edge switched into. The cycle is the shortest whose edges stay clear of the
# bracket, and each entry keeps the worse history.
HISTORIES = ("rest", "cycle")
CYCLE = 400e-12

# Least move of a switching output
LEAST_SWING = 0.1

# Setup and hold search
BRACKET = 100e-12
BISECTIONS = 12
RESOLUTION = 0.1e-12
PUSH_OUT = 0.10
GLITCH = 0.10
END_ERROR = 0.10

# Held output levels below VCC
HIGH_OFFSET = 0.0
LOW_OFFSET = 0.3


class CharacteriseError(Exception):
    """A cell or corner that cannot be characterised."""


# Input levels
def volts(text, vdd):
    """Return a level of the configuration, a number or arithmetic on vdd."""
    text = str(text)
    if not re.fullmatch(r"[\d.eE+\-*/() ]*(vdd[\d.eE+\-*/() ]*)*", text):
        raise CharacteriseError(f"level {text!r} is not arithmetic on vdd")
    try:
        tree = ast.parse(text, mode="eval")
        return float(eval(compile(tree, "<level>", "eval"), {"__builtins__": {}}, {"vdd": vdd}))
    except (SyntaxError, TypeError, ZeroDivisionError, NameError):
        raise CharacteriseError(f"level {text!r} is not arithmetic on vdd") from None


@dataclass
class Setup:
    """One cell at one corner, with what its decks need."""

    cell: library.Cell
    logic: object
    corner: dict
    ports: list
    levels: dict
    folder: Path

    @property
    def vdd(self):
        return float(self.corner["vdd"])

    @property
    def name(self):
        return self.cell.name

    def level(self, rail, value):
        """Return the volts of an input rail at logic level 0 or 1."""
        low, high = self.levels[rail]
        return high if value else low

    def outputs(self):
        return list(rails(self.logic.output))


def prepare(cell, corner_name, runs=RUNS, extracted=EXTRACTED):
    """Return the setup of a cell at a corner."""
    corners = spice.corners()
    if corner_name not in corners:
        raise CharacteriseError(f"no corner {corner_name!r}; the specification has {', '.join(corners)}")
    corner = corners[corner_name]
    logic = library.logic(cell)
    if logic is None:
        raise CharacteriseError(f"{cell.name} has no logic to characterise")
    netlist = Path(extracted) / f"{cell.name}.spice"
    ports = subcircuit_ports(netlist, cell.name)
    given = cell.settings.get("levels", {})
    levels = {}
    for pair in logic.inputs:
        for rail in rails(pair):
            if rail not in given:
                raise CharacteriseError(f"{cell.name}: levels gives no drive for {rail}")
            low, high = (volts(text, float(corner["vdd"])) for text in given[rail])
            if not low < high:
                raise CharacteriseError(f"{cell.name}: levels.{rail} is not [low, high]")
            levels[rail] = (low, high)
    for pin in ports:
        if pin not in ("VCC", "VEE", "VB") and pin not in levels and pin not in rails(logic.output):
            raise CharacteriseError(f"{cell.name}: port {pin} is neither an input pair nor the output pair of its logic")
    return Setup(cell, logic, corner, ports, levels, Path(runs) / corner_name / cell.name)


# Decks
@dataclass
class Edge:
    """One switch of an input pair: its time at the input threshold, its new level and its slew."""

    time: float
    pair: str
    level: int
    slew: float

    @property
    def ramp(self):
        return self.slew / SLEW_SHARE


@dataclass
class Copy:
    """One copy of the cell in a deck: its inputs at the start, its edges, its load and a held state."""

    start: dict
    edges: list
    load: float
    held: dict = field(default_factory=dict)
    label: str = ""


def node(pin, index):
    return f"{pin.lower()}_{index}"


def source(setup, rail, index, start, edges):
    """Return the PWL source of one input rail of one copy."""
    pair = rail.removesuffix(NEGATIVE)
    sign = 1 if rail == pair else 0
    value = start[pair] if sign else 1 - start[pair]
    points = [(0.0, setup.level(rail, value))]
    for edge in sorted((edge for edge in edges if edge.pair == pair), key=lambda edge: edge.time):
        new = edge.level if sign else 1 - edge.level
        begin, end = edge.time - edge.ramp / 2, edge.time + edge.ramp / 2
        if begin <= points[-1][0]:
            raise CharacteriseError(f"edges of {pair} overlap at {edge.time * 1e12:.4g} ps")
        points += [(begin, setup.level(rail, value)), (end, setup.level(rail, new))]
        value = new
    text = " ".join(f"{t:.6e} {v:.6f}" for t, v in points)
    return f"v{node(rail, index)} {node(rail, index)} 0 pwl({text})"


def copy_lines(setup, index, copy):
    """Return the lines of one copy: its supplies, bias, cell, sources and loads."""
    mapping = {"VCC": f"vcc_{index}", "VEE": "0", "VB": f"vb_{index}"}
    nodes = [mapping.get(port, node(port, index)) for port in setup.ports]
    lines = [f"* copy {index}: {copy.label}"]
    lines.append(f"vcc_{index} vcc_{index} 0 {setup.vdd}")
    lines.append(f"vbias_{index} vccb_{index} 0 {setup.vdd}")
    lines.append(f"xbias_{index} vccb_{index} 0 vb_{index} {BIAS}")
    lines.append(f"xdut_{index} {' '.join(nodes)} {setup.name}")
    for pair in setup.logic.inputs:
        for rail in rails(pair):
            lines.append(source(setup, rail, index, copy.start, copy.edges))
    for rail in setup.outputs():
        lines.append(f"cload_{node(rail, index)} {node(rail, index)} 0 {copy.load:.6e}")

    # Hold a stored state. VB gets no nodeset: with one, ngspice fell into true gmin stepping
    # (studies/operating_point).
    held = []
    for pair, value in copy.held.items():
        for rail, level in zip(rails(pair), (value, 1 - value)):
            offset = HIGH_OFFSET if level else LOW_OFFSET
            held.append(f"v({node(rail, index)})={setup.vdd - offset:.4f}")
    if held:
        lines.append(".nodeset " + " ".join(held))
        lines.append(".ic " + " ".join(held))
    return lines


def header(setup, title):
    """Return a deck's title, models and the extracted netlists of the cell and its bias."""
    netlists = [EXTRACTED / f"{BIAS}.spice", EXTRACTED / f"{setup.name}.spice"]
    for path in netlists:
        if not path.is_file():
            raise CharacteriseError(f"no netlist {library.relative(path)}; run make extract first")
    return [f"{setup.name} {title} at {setup.corner['name']}", spice.header(setup.corner).rstrip(),
            *(f".include {path}" for path in netlists)]


def transient(setup, title, copies, stop, folder, step=STEP):
    """Run the copies in one deck and return their waves by copy: outputs, supply and input currents."""
    lines = header(setup, title)
    saved = []
    for index, copy in enumerate(copies):
        lines += copy_lines(setup, index, copy)
        saved += [f"v({node(rail, index)})" for rail in setup.outputs()]
        saved += [f"i(vcc_{index})"]
        saved += [f"i(v{node(rail, index)})" for pair in setup.logic.inputs for rail in rails(pair)]
    lines += [".control", "set filetype=ascii", f"save {' '.join(saved)}",
              f"tran {step:.3e} {stop:.6e} 0 {step:.3e}", f"write waves.raw {' '.join(saved)}", "quit", ".endc", ".end"]
    spice.simulate("\n".join(lines) + "\n", folder)
    vectors = read_raw(Path(folder) / "waves.raw")
    found = []
    for index, copy in enumerate(copies):
        waves = {"time": vectors["time"]}
        for rail in setup.outputs():
            waves[rail] = vectors[f"v({node(rail, index)})"]
        waves["supply"] = vectors[f"i(vcc_{index})"]
        for pair in setup.logic.inputs:
            for rail in rails(pair):
                waves["i:" + rail] = vectors[f"i(v{node(rail, index)})"]
        found.append(waves)
    return found


# Measures
@dataclass
class Switch:
    """What one output rail did after one edge."""

    rail: str
    rising: bool
    delay: float
    slew: float


def switch(waves, rail, begin, end, at):
    """Return an output rail's delay and slew from an edge at `at`, or None where it stays put."""
    time, values = waves["time"], waves[rail]
    before, after = value_at(time, values, begin), value_at(time, values, end)
    swing = after - before
    if abs(swing) < LEAST_SWING:
        return None
    rising = swing > 0
    middle = crossing(time, values, before + 0.5 * swing, rising, after=begin, before=end)
    lower = crossing(time, values, before + 0.2 * swing, rising, after=begin, before=end)
    upper = crossing(time, values, before + 0.8 * swing, rising, after=begin, before=end)
    return Switch(rail, rising, middle - at, upper - lower)


def windows(edges, stop):
    """Return (begin, end) around each edge: from before its ramp to before the next one's."""
    ordered = sorted(edges, key=lambda edge: edge.time)
    found = []
    for at, edge in enumerate(ordered):
        begin = edge.time - edge.ramp / 2 - 1e-12
        end = ordered[at + 1].time - ordered[at + 1].ramp / 2 if at + 1 < len(ordered) else stop
        end -= 1e-12
        found.append((edge, begin, end))
    return found


@dataclass
class Event:
    """An edge of one copy with what followed: switches, supply energy and input charges."""

    edge: Edge
    load: float
    switches: list
    energy: float
    charges: dict

    @property
    def slew(self):
        return self.edge.slew


def events(setup, copy, waves, stop):
    """Measure each edge of a copy."""
    found = []
    for edge, begin, end in windows(copy.edges, stop):
        switches = [moved for rail in setup.outputs() if (moved := switch(waves, rail, begin, end, edge.time))]
        energy = -setup.vdd * charge(waves["time"], waves["supply"], begin, end)
        charges = {rail: charge(waves["time"], waves["i:" + rail], begin, end) for rail in rails(edge.pair)}
        found.append(Event(edge, copy.load, switches, energy, charges))
    return found


# Grid
def grid(loads):
    """Return the nine (slew, load) points of a table."""
    return [(slew, load) for slew in SLEWS for load in loads]


def sequence(pairs):
    """Return edges at FIRST_EDGE and every SETTLE after, for a list of (pair, new level)."""
    return [(FIRST_EDGE + at * SETTLE, pair, level) for at, (pair, level) in enumerate(pairs)]


def timing_decks(logic):
    """Return the delay decks of a cell's logic: (name, inputs at the start, held outputs, edges)."""
    if logic.kind == "buffer":
        return [("data", {logic.data: 0}, {}, [(logic.data, 1), (logic.data, 0)])]
    data, clk, out = logic.data, logic.clock, logic.output

    # Clock the output both ways, then move each input with it standing
    clocked = [(clk, 1), (clk, 0), (data, 0), (clk, 1), (clk, 0), (clk, 1), (clk, 0), (data, 1)]
    decks = [("clock", {data: 1, clk: 0}, {out: 0}, clocked)]
    if logic.kind == "latch":
        decks.insert(0, ("data", {data: 0, clk: 1}, {}, [(data, 1), (data, 0)]))
    return decks


def delay_decks(setup, loads):
    """Return the delay decks of a cell, nine copies each: (name, copies, stop)."""
    decks = []
    for name, start, held, steps in timing_decks(setup.logic):
        copies = []
        for slew, load in grid(loads):
            edges = [Edge(time, pair, level, slew) for time, pair, level in sequence(steps)]
            copies.append(Copy(dict(start), edges, load, dict(held), f"slew {slew * 1e12:g} ps, load {load * 1e15:.4g} fF"))
        decks.append((name, copies, copies[0].edges[-1].time + SETTLE))
    return decks


def measure_decks(setup, decks):
    """Run decks side by side, one folder each, and return their events."""

    def one(deck):
        name, copies, stop = deck
        waves = transient(setup, name, copies, stop, setup.folder / name)
        return [event for copy, wave in zip(copies, waves) for event in events(setup, copy, wave, stop)]

    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        return [event for found in pool.map(one, decks) for event in found]


# Tables from events
def table(events, slews, loads, pick):
    """Return a slews-by-loads table of pick(event), the worst where several events fill one point."""
    values = np.zeros((len(slews), len(loads)))
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            found = [value for event in events if math.isclose(event.slew, slew) and math.isclose(event.load, load)
                     for value in pick(event)]
            if not found:
                raise CharacteriseError(f"no event at slew {slew * 1e12:g} ps, load {load * 1e15:g} fF")
            values[i, j] = worst(found)
    return values


def delay_arcs(setup, events, loads):
    """Return the timing arcs of each output rail, from the events that switched it."""
    logic, arcs = setup.logic, []
    for rail in setup.outputs():
        for pair in logic.inputs:
            chosen = [event for event in events if event.edge.pair == pair and any(s.rail == rail for s in event.switches)]
            if not chosen:
                continue
            sequential = logic.kind != "buffer" and pair == logic.clock
            for related in rails(pair):
                positive_related = related == pair
                arc = liberty_file.Arc(pin=rail, related=related)
                if sequential:
                    arc.timing_type = "rising_edge" if positive_related else "falling_edge"
                else:
                    follows = any(s.rail == rail and s.rising == bool(event.edge.level) for event in chosen for s in event.switches)
                    arc.timing_sense = "positive_unate" if follows == positive_related else "negative_unate"
                for rising, edge_name in ((True, "rise"), (False, "fall")):
                    own = [event for event in chosen if any(s.rail == rail and s.rising == rising for s in event.switches)]

                    def delays(event, rising=rising):
                        return [s.delay for s in event.switches if s.rail == rail and s.rising == rising]

                    def slews(event, rising=rising):
                        return [s.slew for s in event.switches if s.rail == rail and s.rising == rising]

                    def energies(event, rising=rising):
                        loaded = sum(event.load * setup.vdd ** 2 / 2 for _ in event.switches)
                        return [(event.energy - loaded) / len(event.switches)]

                    arc.tables[f"cell_{edge_name}"] = table(own, SLEWS, loads, delays)
                    arc.tables[f"{edge_name}_transition"] = table(own, SLEWS, loads, slews)
                    arc.power[f"{edge_name}_power"] = table(own, SLEWS, loads, energies)
                arcs.append(arc)
    return arcs


def input_energy(setup, events, loads):
    """Return each input rail's energy by edge and slew, from edges that left the outputs standing."""
    found = {}
    for pair in setup.logic.inputs:
        quiet = [event for event in events if event.edge.pair == pair and not event.switches and math.isclose(event.load, loads[0])]
        if not quiet:
            continue
        for related in rails(pair):
            powers = {}
            for rising, name in ((True, "rise_power"), (False, "fall_power")):
                # Take the negative rail's rise from its pair's fall
                level = int(rising) if related == pair else int(not rising)
                row = []
                for slew in SLEWS:
                    values = [event.energy for event in quiet if event.edge.level == level and math.isclose(event.slew, slew)]
                    if not values:
                        raise CharacteriseError(f"{setup.name}: no quiet {name} of {related} at slew {slew * 1e12:g} ps")
                    row.append(float(np.mean(values)))
                powers[name] = np.array(row)
            found[related] = powers
    return found


def capacitances(setup, events, loads, pairs=None):
    """Return each input rail's capacitance, charge over swing at the longest slew and lightest load."""
    found = {}
    for pair in pairs or setup.logic.inputs:
        for rail in rails(pair):
            low, high = setup.levels[rail]
            values = [abs(event.charges[rail]) / (high - low) for event in events
                      if event.edge.pair == pair and math.isclose(event.slew, SLEWS[-1]) and math.isclose(event.load, loads[0])]
            if not values:
                raise CharacteriseError(f"{setup.name}: no edge of {rail} to take its capacitance from")
            found[rail] = float(np.mean(values))
    return found


# Loads
def typical_load(capacitance):
    """Return the typical load of a rail: two inputs of the cell's own size and 10 fF of wire."""
    return FANOUT * capacitance + WIRE_LOAD


def load_index(typical):
    """Return the three loads of a table about the typical one, rounded to 0.1 fF."""
    return tuple(round(share * typical * 1e16) / 1e16 for share in LOAD_SHARES)


def input_capacitance(setup):
    """Return the data input's capacitance from a short deck of one copy at the longest slew."""
    logic = setup.logic
    steps = [(logic.data, 1), (logic.data, 0)]
    start = {logic.data: 0}
    held = {}
    if logic.kind != "buffer":
        start[logic.clock] = 1
        if logic.kind == "flip-flop":
            start[logic.clock] = 0
            held = {logic.output: 0}
    edges = [Edge(time, pair, level, SLEWS[-1]) for time, pair, level in sequence(steps)]
    copy = Copy(start, edges, WIRE_LOAD, held, "input capacitance")
    stop = edges[-1].time + SETTLE
    found = measure_decks(setup, [("capacitance", [copy], stop)])
    return capacitances(setup, found, (WIRE_LOAD,), [logic.data])[logic.data]


# Leakage
def leakage(setup):
    """Return the supply power of each legal input state, with the stored state 0 where one is held."""
    logic = setup.logic
    states = []
    for values in np.ndindex(*(2,) * len(logic.inputs)):
        start = dict(zip(logic.inputs, map(int, values)))
        held = {}
        if logic.kind != "buffer":
            held = {logic.output: start[logic.data] if logic.kind == "latch" and start[logic.clock] else 0}
        states.append((start, held))
    lines = header(setup, "leakage")
    for index, (start, held) in enumerate(states):
        lines += copy_lines(setup, index, Copy(start, [], 0.0, held, "state"))
    lines += [".control", "op"]
    for index in range(len(states)):
        lines += [f"let leak_{index} = -{setup.vdd} * i(vcc_{index})", f"print leak_{index}"]
    lines += ["quit", ".endc", ".end"]
    figures = spice.figures(spice.simulate("\n".join(lines) + "\n", setup.folder / "leakage"))
    found = []
    for index, (start, held) in enumerate(states):
        key = f"leak_{index}"
        if key not in figures:
            raise CharacteriseError(f"{setup.name}: the leakage deck printed no {key}")
        found.append((start, held, figures[key]))
    return found


# Setup and hold
@dataclass
class Race:
    """Two edges whose order matters: the first, then the second after a gap, from a history."""

    kind: str
    level: int
    related_slew: float
    constrained_slew: float
    first: str
    second: str
    start: dict
    held: dict
    expected: int
    standing: bool
    timed_from: str
    history: str


def races(logic):
    """Return the setup and hold races of a sequential cell at every point of its 2 by 2 tables, in each history."""
    data, clk, out = logic.data, logic.clock, logic.output
    ends = (SLEWS[0], SLEWS[-1])
    found = []
    for history in HISTORIES:
        for related_slew in ends:
            for constrained_slew in ends:
                for level in (1, 0):
                    point = (level, related_slew, constrained_slew)
                    if logic.kind == "latch":
                        # Close the latch as CK falls
                        start = {data: 1 - level, clk: 1}
                        found.append(Race("setup", *point, data, clk, start, {}, level, False, "first", history))
                        found.append(Race("hold", *point, clk, data, start, {}, 1 - level, True, "first", history))
                    else:
                        start = {data: 1 - level, clk: 0}
                        found.append(Race("setup", *point, data, clk, start, {out: 1 - level}, level, False, "second", history))
                        found.append(Race("hold", *point, clk, data, start, {out: level}, 1 - level, False, "first", history))
    return found


def cycle_edges(logic, race, closing):
    """Return one clock cycle before a race's clock edge at `closing`, in which an edge switches the output
    into the race's start state, with the data's level and the held state before it."""
    clock, data = logic.clock, logic.data
    opened = race.start[clock]
    edges = [Edge(closing - CYCLE, clock, 1 - opened, race.related_slew),
             Edge(closing - CYCLE / 2, clock, opened, race.related_slew)]
    if logic.kind == "latch":
        # Pass the new data to the output at the opening edge
        before, held = 1 - race.start[data], {}
    else:
        # Store the race's start state over the opposite one at the closing edge
        before = race.held[logic.output]
        held = {logic.output: 1 - before}

    # Move the data to its start value while the clock is closed
    if before != race.start[data]:
        edges.append(Edge(closing - 3 * CYCLE / 4, data, race.start[data], race.constrained_slew))
    return edges, before, held


def race_copy(logic, race, gap, first_time):
    """Return a copy that runs a race with the second edge `gap` after the first; the race's own two edges come last."""
    clock_level = 0 if logic.kind == "latch" else 1
    levels = {logic.data: race.level, logic.clock: clock_level}
    slews = {logic.data: race.constrained_slew, logic.clock: race.related_slew}
    edges = [Edge(first_time, race.first, levels[race.first], slews[race.first]),
             Edge(first_time + gap, race.second, levels[race.second], slews[race.second])]
    start, held = dict(race.start), dict(race.held)
    if race.history == "cycle":
        closing = next(edge for edge in edges if edge.pair == logic.clock).time
        history, start[logic.data], held = cycle_edges(logic, race, closing)
        edges = history + edges
    label = f"{race.kind} of {logic.data} {'rise' if race.level else 'fall'}, gap {gap * 1e12:.4g} ps, from {race.history}"
    return Copy(start, edges, WIRE_LOAD, held, label)


def race_deck(logic, races, gaps):
    """Return the copies of one race deck and its stop time, as short as its gaps and histories allow."""
    lead = CYCLE if any(race.history == "cycle" for race in races) else 0.0
    first_time = FIRST_EDGE + lead + max(0.0, -min(gaps))
    copies = [race_copy(logic, race, gap, first_time) for race, gap in zip(races, gaps)]
    return copies, first_time + max(0.0, max(gaps)) + RACE_SETTLE


@dataclass
class Outcome:
    """How one race ended: whether each rail ended right, each switching rail's delay, each standing rail's move."""

    ended: bool
    delays: dict
    moves: dict

    def works(self, reference):
        """Tell whether the race works as well as a reference run with a long gap, each rail against its own."""
        pushed = any(self.delays.get(rail, math.inf) > (1 + PUSH_OUT) * delay for rail, delay in reference.delays.items())
        moved = any(self.moves.get(rail, math.inf) > move + GLITCH for rail, move in reference.moves.items())
        return self.ended and not pushed and not moved


def race_outcome(setup, race, copy, waves):
    """Return the outcome of one race: delays from the timed edge, moves as shares of the swing."""
    time = waves["time"]
    first, second = copy.edges[-2:]
    begin = min(first.time - first.ramp / 2, second.time - second.ramp / 2) - 1e-12
    at = (first if race.timed_from == "first" else second).time

    # Take both levels from the two rails' starts
    starts = {rail: value_at(time, waves[rail], begin) for rail in setup.outputs()}
    high, low = max(starts.values()), min(starts.values())
    swing = high - low
    if swing < LEAST_SWING:
        raise MeasureError(f"{setup.name}, {copy.label}: the outputs start {swing * 1e3:.0f} mV apart")
    ended, delays, moves = True, {}, {}
    for rail, expected in zip(setup.outputs(), (race.expected, 1 - race.expected)):
        values, start = waves[rail], starts[rail]
        end = values[-1]
        ended &= abs(end - (high if expected else low)) <= END_ERROR * swing
        if race.standing:
            moves[rail] = float(np.max(np.abs(values[time >= begin] - start))) / swing
        elif ended:
            try:
                delays[rail] = crossing(time, values, (start + end) / 2, end > start, after=begin) - at
            except MeasureError:
                ended = False
    return Outcome(bool(ended), delays, moves)


def race_waves(setup, kind, races, gaps, name):
    """Run races at their gaps in decks of at most RACE_COPIES copies side by side; return (copies, waves)."""
    decks = [(at, races[at:at + RACE_COPIES], gaps[at:at + RACE_COPIES]) for at in range(0, len(races), RACE_COPIES)]

    def one(deck):
        at, chunk, spans = deck
        copies, stop = race_deck(setup.logic, chunk, spans)
        folder = setup.folder / f"{kind}-{name}-{at // RACE_COPIES + 1}"
        return copies, transient(setup, f"{kind} {name}", copies, stop, folder, RACE_STEP)

    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        found = list(pool.map(one, decks))
    return [copy for copies, _ in found for copy in copies], [wave for _, waves in found for wave in waves]


def constraints(setup, kind, found=None):
    """Find every setup (or hold) of a sequential cell, or the races given, by bisection; return (race, time) pairs."""
    if found is None:
        found = [race for race in races(setup.logic) if race.kind == kind]
    references = []

    # Bracket and reference
    copies, waves = race_waves(setup, kind, [race for race in found for _ in (0, 1)], [BRACKET, -BRACKET] * len(found), "bracket")
    for at, race in enumerate(found):
        reference = race_outcome(setup, race, copies[2 * at], waves[2 * at])
        if not reference.ended:
            raise CharacteriseError(f"{setup.name}: the {copies[2 * at].label} does not work")
        references.append(reference)
        if race_outcome(setup, race, copies[2 * at + 1], waves[2 * at + 1]).works(reference):
            raise CharacteriseError(f"{setup.name}: the {copies[2 * at + 1].label} still works; the bracket is too narrow")

    # Halve every bracket at once
    def trial(step, gaps):
        copies, waves = race_waves(setup, kind, found, gaps, f"{step:02d}")
        return [race_outcome(setup, race, copy, wave).works(reference)
                for race, copy, wave, reference in zip(found, copies, waves, references)]

    gaps = bisect(trial, [-BRACKET] * len(found), [BRACKET] * len(found))
    return list(zip(found, gaps))


def bisect(trial, low, high, steps=BISECTIONS, resolution=RESOLUTION):
    """Return the least gap that works for each of several races, halving all brackets at once.

    trial(step, gaps) tells for each gap whether its race works. Each race must fail at its low end
    and work at its high end; the caller checks that before."""
    low, high = list(low), list(high)
    if len(low) != len(high) or not low:
        raise CharacteriseError("bisection needs one low and one high end for each race")
    for step in range(1, steps + 1):
        middles = [(a + b) / 2 for a, b in zip(low, high)]
        worked = trial(step, middles)
        if len(worked) != len(middles):
            raise CharacteriseError(f"bisection step {step} judged {len(worked)} of {len(middles)} races")
        for at, (middle, works) in enumerate(zip(middles, worked)):
            if works:
                high[at] = middle
            else:
                low[at] = middle
    widest = max(b - a for a, b in zip(low, high))
    if widest > resolution * (1 + 1e-9):
        raise CharacteriseError(f"bisection left a bracket of {widest * 1e12:.3g} ps after {steps} steps")
    return high


def worse_history(results, kind, level, related_slew, constrained_slew):
    """Return the larger gap of one table point over every history; fail where a history is missing."""
    gaps = {race.history: gap for race, gap in results if race.kind == kind and race.level == level
            and race.related_slew == related_slew and race.constrained_slew == constrained_slew}
    if sorted(gaps) != sorted(HISTORIES):
        raise CharacteriseError(f"{kind} of level {level} at {related_slew * 1e12:g} by {constrained_slew * 1e12:g} ps "
                                f"has races from {', '.join(sorted(gaps)) or 'no history'}; it needs {', '.join(HISTORIES)}")
    return max(gaps.values())


def constraint_arcs(setup, results):
    """Return the setup and hold arcs of the data rails against both clock rails."""
    logic, arcs = setup.logic, []
    ends = (SLEWS[0], SLEWS[-1])
    closing = "falling" if logic.kind == "latch" else "rising"
    opposite = {"falling": "rising", "rising": "falling"}
    for kind in ("setup", "hold"):
        for data_rail in rails(logic.data):
            for clock_rail in rails(logic.clock):
                edge = closing if clock_rail == logic.clock else opposite[closing]
                arc = liberty_file.Arc(pin=data_rail, related=clock_rail, timing_type=f"{kind}_{edge}")
                for rising, name in ((True, "rise_constraint"), (False, "fall_constraint")):
                    level = int(rising) if data_rail == logic.data else int(not rising)
                    values = np.zeros((2, 2))
                    for i, related_slew in enumerate(ends):
                        for j, constrained_slew in enumerate(ends):
                            values[i, j] = worse_history(results, kind, level, related_slew, constrained_slew)
                    arc.tables[name] = values
                arcs.append(arc)
    return arcs


# Bias slices
def characterise_bias(cell, corner_name, folder):
    """Return the supply power of a bias slice with its output open."""
    corner = spice.corners()[corner_name]
    netlist = EXTRACTED / f"{cell.name}.spice"
    ports = subcircuit_ports(netlist, cell.name)
    if sorted(ports) != ["VB", "VCC", "VEE"]:
        raise CharacteriseError(f"{cell.name}: a bias slice has the ports VCC VEE VB, not {' '.join(ports)}")
    nodes = {"VCC": "vcc", "VEE": "0", "VB": "vb"}
    lines = [f"{cell.name} leakage at {corner_name}", spice.header(corner).rstrip(), f".include {netlist}",
             f"vcc vcc 0 {corner['vdd']}", f"xbias {' '.join(nodes[port] for port in ports)} {cell.name}",
             ".control", "op", f"let leak_0 = -{corner['vdd']} * i(vcc)", "print leak_0",
             "quit", ".endc", ".end"]
    figures = spice.figures(spice.simulate("\n".join(lines) + "\n", folder / "leakage"))
    if "leak_0" not in figures:
        raise CharacteriseError(f"{cell.name}: the leakage deck printed no leak_0")
    return figures["leak_0"]


# One cell at one corner
def characterise(cell, corner_name):
    """Characterise one cell at one corner and return its Liberty cell, run count and CPU seconds."""
    logic = library.logic(cell)
    folder = RUNS / corner_name / cell.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if logic is not None and logic.kind == "bias":
        result = liberty_file.Cell(name=cell.name, logic=logic, slews=SLEWS, loads=(), constraint_slews=())
        result.leakage = [({}, {}, characterise_bias(cell, corner_name, folder))]
        return result, run_count(folder), cpu_seconds(folder)
    setup = prepare(cell, corner_name)
    print(f"== {cell.name} at {corner_name}: input capacitance", flush=True)
    capacitance = input_capacitance(setup)
    loads = load_index(typical_load(capacitance))
    print(f"== {cell.name} at {corner_name}: loads {', '.join(f'{load * 1e15:.4g}' for load in loads)} fF", flush=True)

    # Run every deck side by side
    decks = delay_decks(setup, loads)
    sequential = setup.logic.kind != "buffer"
    print(f"== {cell.name} at {corner_name}: {len(decks)} delay decks of nine copies, leakage"
          + f", setup and hold in {BISECTIONS} bisection steps" * sequential, flush=True)
    with ThreadPoolExecutor(max_workers=4) as pool:
        measured = pool.submit(measure_decks, setup, decks)
        leaked = pool.submit(leakage, setup)
        found = [pool.submit(constraints, setup, kind) for kind in ("setup", "hold")] if sequential else []
        result = liberty_file.Cell(name=cell.name, logic=setup.logic, slews=SLEWS, loads=loads, constraint_slews=(SLEWS[0], SLEWS[-1]))
        events = measured.result()
        result.arcs = delay_arcs(setup, events, loads)
        result.capacitance = capacitances(setup, events, loads)
        result.input_power = input_energy(setup, events, loads)
        result.leakage = leaked.result()
        if sequential:
            result.arcs += constraint_arcs(setup, found[0].result() + found[1].result())
    return result, run_count(setup.folder), cpu_seconds(setup.folder)


def run_count(folder):
    """Return the number of ngspice runs under a folder."""
    return len(list(Path(folder).rglob("run.cpu")))


def cpu_seconds(folder):
    """Return the CPU seconds of every ngspice run under a folder."""
    return sum(float(path.read_text()) for path in Path(folder).rglob("run.cpu"))


def main(argv=None):
    """Characterise the library at its corners and write one Liberty file a corner."""
    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--out", required=True, type=Path, help="folder of CORNER/cml_slices_CORNER.lib")
    parser.add_argument("--cells", nargs="*", help="only these cells")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice runs at once")
    arguments = parser.parse_args(argv)
    try:
        cells = [cell for cell in library.read() if library.logic(cell) is not None]
        if arguments.cells:
            unknown = set(arguments.cells) - {cell.name for cell in cells}
            if unknown:
                raise CharacteriseError(f"no logic cell {', '.join(sorted(unknown))}")
            cells = [cell for cell in cells if cell.name in arguments.cells]
        known = spice.corners()
        for corner in arguments.corners:
            if corner not in known:
                raise CharacteriseError(f"no corner {corner!r}; the specification has {', '.join(known)}")
        spice.limit(arguments.jobs)
        areas = {cell.name: liberty_file.lef_area(cell.lef) for cell in cells}

        def one(job):
            cell, corner = job
            found, runs, seconds = characterise(cell, corner)
            print(f"== {cell.name} at {corner}: {runs} runs, {seconds / 60:.2f} CPU minutes", flush=True)
            return found

        jobs = [(cell, corner) for corner in arguments.corners for cell in cells]
        with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            results = list(pool.map(one, jobs))
        for corner in arguments.corners:
            found = [result for (cell, name), result in zip(jobs, results) if name == corner]
            path = arguments.out / corner / f"cml_slices_{corner}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            partial = path.with_name(path.name + ".partial")
            partial.write_text(liberty_file.write(found, known[corner], areas))
            partial.replace(path)
            print(f"== wrote {path}")
    except (CharacteriseError, MeasureError, NetlistError, spice.SimulationError, library.LibraryError, liberty_file.LibertyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

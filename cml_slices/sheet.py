"""Datasheet tables of the logic cells."""

import argparse
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from time import monotonic

import numpy as np

from . import datasheet, library, pattern, spice
from .conditions import BIAS, EXTRACTED, FANOUT, ROOT, WIRE_LOAD
from .logic import rails
from .waves import MeasureError, read_raw, value_at

RUNS = ROOT / "build" / "sheet"
BEGIN = ".. begin table"
END = ".. end table"
CORNERS = ("typ", "slow")

# Input ramps, 0 to 100 %
EDGE = 15e-12

# Delay run
DELAY_PERIOD = 200e-12
DELAY_CYCLES = 8
DELAY_STEP = 0.5e-12
SWING_LEAD = 5e-12

# Jitter run
BIT_RATE = 25e9
LEAD_BITS = 32
JUDGED_BITS = 2 * pattern.PERIOD
PATTERN_BITS = LEAD_BITS + JUDGED_BITS + 2
JITTER_STEP = 1e-12

# Clock phase after each data boundary, in bits
CLOCK_PHASE = {"latch": 0.25, "flip-flop": 0.5}

# Toggle runs
SINE_AMPLITUDE = 0.15
L2_CENTRE = 1.0
SETTLE_CYCLES = 8
TOGGLE_CYCLES = 64
LEAST_SWING = 0.25
TOGGLE_STEP = 0.5e-12
STEPS_A_CYCLE = 40

# Toggle search to 0.5 GHz
BRACKET = (8e9, 136e9)
BISECTIONS = 8


class SheetError(Exception):
    """A table that cannot be measured or written."""


# Entries of a table
@dataclass(frozen=True)
class Entry:
    key: str
    about: str
    unit: str


def entries(logic):
    """Return the entries of a cell's table, in the order the table gives them."""
    found = [Entry("swing", "single-ended output swing at 5 GHz", "mV"),
             Entry("tail_current", "current that the cell draws from VCC at rest", "mA")]
    for arc in arcs(logic):
        names = {"a_y": "A to Y", "d_q": "D to Q, CK high", "ck_q": "clock to Q"}
        found += [Entry(f"{arc}_rise", f"delay {names[arc]}, output pair rising", "ps"),
                  Entry(f"{arc}_fall", f"delay {names[arc]}, output pair falling", "ps"),
                  Entry(f"{arc}_mismatch", f"rising less falling delay {names[arc]}", "ps")]
    if logic.kind == "buffer":
        found.append(Entry("toggle", "highest clock pattern that still swings 250 mV", "GHz"))
    else:
        found.append(Entry("toggle", "highest clock that a divide-by-2 of the cell divides", "GHz"))
    found.append(Entry("jitter", "peak-to-peak jitter of the 2^7-1 pattern at 25 Gb/s", "ps"))
    return found


def tabled(cell):
    """Return whether a cell has a table: a buffer, latch or flip-flop."""
    logic = library.logic(cell)
    return logic is not None and logic.kind in ("buffer", "latch", "flip-flop")


def arcs(logic):
    """Return the delay arcs of a cell's kind."""
    if logic.kind == "buffer":
        return ["a_y"]
    if logic.kind == "latch":
        return ["d_q", "ck_q"]
    if logic.kind == "flip-flop":
        return ["ck_q"]
    raise SheetError(f"no table for a cell of kind {logic.kind}")


# Crossings of a differential wave
def crossings(time, values):
    """Return the times and senses (+1 rising, -1 falling) at which values cross zero."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("a crossing needs a wave of at least two points")

    # Give a point on zero the sign before it
    sign = np.sign(values)
    for index in range(1, len(sign)):
        if sign[index] == 0:
            sign[index] = sign[index - 1]
    found = np.flatnonzero(sign[:-1] * sign[1:] < 0)
    t0, t1, v0, v1 = time[found], time[found + 1], values[found], values[found + 1]
    return t0 + (t1 - t0) * v0 / (v0 - v1), np.sign(v1 - v0).astype(int)


def last_delay(input_times, input_senses, output_times, output_senses, sense, launch_sense=None):
    """Return the delay from the input crossing that launched the last output crossing of a sense.

    The launching crossing is the latest input crossing of launch_sense (the output's own
    sense where none is given) before that output crossing.
    """
    launch_sense = sense if launch_sense is None else launch_sense
    outputs = output_times[output_senses == sense]
    if not len(outputs):
        raise MeasureError(f"the output never crosses {'up' if sense > 0 else 'down'}")
    launches = input_times[(input_senses == launch_sense) & (input_times < outputs[-1])]
    if not len(launches):
        raise MeasureError("no input crossing comes before the last output crossing")
    return float(outputs[-1] - launches[-1]), float(launches[-1])


def jitter(output_times, expected, grid, interval):
    """Return the peak-to-peak spread and the mean of output crossings about a grid.

    grid is the time of one ideal crossing; the others lie a whole interval apart. Each
    crossing's offset is folded into one interval about the circular mean, which removes
    the mean offset. expected is the count of crossings the window must hold.
    """
    output_times = np.asarray(output_times, dtype=float)
    if len(output_times) != expected:
        raise MeasureError(f"{len(output_times)} output crossings where the pattern has {expected} changes")
    if expected < 2:
        raise MeasureError("jitter needs at least two crossings")
    if not interval > 0:
        raise MeasureError(f"bit interval {interval!r} must be above zero")

    # Fold offsets about the circular mean
    angle = 2 * np.pi * ((output_times - grid) / interval)
    mean = math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) * interval / (2 * np.pi)
    offset = output_times - grid - mean
    offset -= interval * np.round(offset / interval)
    return float(offset.max() - offset.min()), float(mean + offset.mean())


def judged(times, bits, grid, interval, first=LEAD_BITS, last=LEAD_BITS + JUDGED_BITS - 1, settled=True):
    """Return the output crossings that bit boundaries first to last launched, and how many there must be.

    A clocked cell's output crossings follow its clock's by far less than a bit, so the
    window starts at the grid (settled). A chain of buffers may take most of a bit, so
    its window is moved by the delay of its first crossing, from the pattern's first change,
    less half a bit.
    """
    times = np.asarray(times, dtype=float)
    count = changes(bits, first, last)
    shift = 0.0
    if not settled:
        if not len(times):
            raise MeasureError("the output never crosses")
        change = next((index for index in range(1, len(bits)) if bits[index] != bits[index - 1]), None)
        if change is None:
            raise MeasureError("the pattern never changes")
        shift = times[0] - (grid + change * interval)
        if not 0 < shift < 2 * interval:
            raise MeasureError(f"the first output crossing lies {shift * 1e12:.2f} ps from the pattern's first change")
        shift -= interval / 2
    window = (times >= first * interval + grid + shift) & (times < (last + 1) * interval + grid + shift)
    return times[window], count


def changes(bits, first, last):
    """Return the count of bit boundaries from first to last (inclusive) at which the bit changes."""
    return sum(1 for index in range(first, last + 1) if bits[index] != bits[index - 1])


def divides(time, positive, negative, begin, end, cycles=TOGGLE_CYCLES, least=LEAST_SWING):
    """Return (divides, why): the output crosses once a clock cycle and every half period swings enough."""
    time = np.asarray(time, dtype=float)
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 2:
        raise MeasureError("the judged window holds fewer than two points")
    t, p, n = time[inside], np.asarray(positive)[inside], np.asarray(negative)[inside]
    found, _ = crossings(t, p - n)
    if len(found) != cycles:
        return False, f"{len(found)} output crossings in {cycles} cycles"

    # Extremes between crossings
    for name, rail, side in (("P", p, 1), ("N", n, -1)):
        extremes = []
        for left, right in zip(found[:-1], found[1:]):
            part = rail[(t >= left) & (t <= right)]
            if not len(part):
                raise MeasureError("no point between two output crossings; the step is too long")
            high = side * (value_at(t, p, (left + right) / 2) - value_at(t, n, (left + right) / 2)) > 0
            extremes.append(part.max() if high else part.min())
        steps = np.abs(np.diff(extremes))
        if steps.min() < least:
            return False, f"rail {name} swings {steps.min() * 1e3:.1f} mV"
    return True, "divides"


def swings(time, positive, negative, begin, cycles, period, least=LEAST_SWING):
    """Return (passes, why): each rail's peak to peak in every judged cycle is at least `least`."""
    time = np.asarray(time, dtype=float)
    smallest = math.inf
    for index in range(cycles):
        left, right = begin + index * period, begin + (index + 1) * period
        window = (time >= left) & (time <= right)
        if window.sum() < 2:
            raise MeasureError(f"cycle {index} holds fewer than two points")
        for rail in (positive, negative):
            part = np.asarray(rail)[window]
            smallest = min(smallest, part.max() - part.min())
    if smallest < least:
        return False, f"swings {smallest * 1e3:.1f} mV"
    return True, f"swings {smallest * 1e3:.1f} mV"


def smaller_swing(before_rise, before_fall):
    """Return the smaller rail swing, from each rail's readings before a rising and a falling output."""
    if len(before_rise) != 2 or len(before_fall) != 2:
        raise MeasureError("a swing needs a reading of each of two rails before each edge")
    return min(abs(rise - fall) for rise, fall in zip(before_rise, before_fall))


def highest_passing(passes, low=BRACKET[0], high=BRACKET[1], steps=BISECTIONS):
    """Return the highest frequency found to pass, by `steps` halvings of [low, high].

    The low end must pass and the high end fail; each is run only when the search
    ends on it, so a search costs `steps` runs and at most one more.
    """
    if not 0 < low < high:
        raise MeasureError(f"bracket {low:g} to {high:g} Hz is not a rising pair above zero")
    if steps < 1:
        raise MeasureError("a bisection needs at least one step")
    lower, upper = low, high
    for _ in range(steps):
        middle = (lower + upper) / 2
        if passes(middle):
            lower = middle
        else:
            upper = middle

    # Prove an end never left
    if lower == low and not passes(low):
        raise MeasureError(f"the cell fails at the bracket's low end, {low / 1e9:g} GHz")
    if upper == high and passes(high):
        raise MeasureError(f"the cell still passes at the bracket's high end, {high / 1e9:g} GHz")
    return lower


# Decks
@dataclass
class Bench:
    """One cell at one corner, with its ports, netlists and run folder."""

    cell: library.Cell
    logic: object
    corner: dict
    folder: Path
    ports: list
    netlists: Path = EXTRACTED
    runs: list = field(default_factory=list)

    @property
    def name(self):
        return self.cell.name

    @property
    def vdd(self):
        return float(self.corner["vdd"])


def table_bench(cell, corner_name, runs=RUNS, netlists=EXTRACTED):
    """Return the bench of a logic cell at a corner, once its netlist and the bias's are whole."""
    corners = spice.corners()
    if corner_name not in corners:
        raise SheetError(f"no corner {corner_name!r}; the specification has {', '.join(corners)}")
    logic = library.logic(cell)
    if logic is None:
        raise SheetError(f"{cell.name} has no logic, so it has no table")
    arcs(logic)
    netlists = Path(netlists)
    spice.subcircuit_ports(netlists / f"{BIAS}.spice", BIAS)
    ports = spice.subcircuit_ports(netlists / f"{cell.name}.spice", cell.name)
    return Bench(cell, logic, corners[corner_name], Path(runs) / corner_name / cell.name, ports, netlists)


def instance(bench, label, nodes, supply):
    """Return an instance line of the cell with its pins on the named nodes."""
    mapping = {"VCC": supply, "VEE": "0", "VB": "vb", **nodes}
    missing = [port for port in bench.ports if port not in mapping]
    if missing:
        raise SheetError(f"{bench.name}: no node for port {', '.join(missing)}")
    return f"x{label} {' '.join(mapping[port] for port in bench.ports)} {bench.name}"


def outputs(bench, label, output, clock=None, copies=FANOUT):
    """Return the typical load of an output pair: two inputs of the cell's own size and 10 fF a rail."""
    logic = bench.logic
    lines = []
    for index in range(1, copies + 1):
        nodes = dict(zip(rails(logic.data), output))
        nodes.update(zip(rails(logic.output), (f"{label}_z{index}", f"{label}_z{index}_n")))
        if logic.kind != "buffer":
            nodes.update(zip(rails(logic.clock), clock))
        lines.append(instance(bench, f"{label}_load{index}", nodes, "vcc_load"))
    lines += [f"c{label}_{rail} {rail} 0 {WIRE_LOAD:.3e}" for rail in output]
    return lines


def held(name, positive, negative, value, level):
    """Return the sources that hold a pair at one logic value."""
    low, high = pattern.levels(level, "vdd")
    return [f"v{name} {positive} 0 {high if value else low}", f"v{name}_n {negative} 0 {low if value else high}"]


def sine(name, positive, negative, frequency, level):
    """Return the sources of a sine clock of 300 mV peak to peak about a level's centre."""
    centre = "{vdd-0.15}" if level == "L1" else f"{{vdd-{L2_CENTRE:g}}}"
    return [f"v{name} {positive} 0 sin({centre} {SINE_AMPLITUDE:g} {frequency:.6e})",
            f"v{name}_n {negative} 0 sin({centre} {-SINE_AMPLITUDE:g} {frequency:.6e})"]


def clock_bits(count, phase):
    """Return the bits and start of a square clock at half-bit steps, low at time zero, that rises `phase` bits after each boundary."""
    half = 0.5 / BIT_RATE
    return [index % 2 for index in range(count)], phase / BIT_RATE - half


def deck(bench, title, body, saved, stop, step):
    """Return a whole deck: models, netlists, supplies, bias, the body and a transient."""
    netlists = [bench.netlists / f"{BIAS}.spice", bench.netlists / f"{bench.name}.spice"]
    for path in netlists:
        if not path.is_file():
            raise SheetError(f"no netlist {path}; run make extract first")
    lines = [f"{bench.name} {title} at {bench.corner['name']}", spice.header(bench.corner).rstrip()]
    lines += [f".include {path}" for path in netlists]
    lines += ["vdut vcc_dut 0 {vdd}", "vload vcc_load 0 {vdd}", "vbias vcc_bias 0 {vdd}",
              f"xbias vcc_bias 0 vb {BIAS}", *body]
    lines += [".control", "set filetype=ascii", f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
              f"write waves.raw {' '.join(saved)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(bench, name, text):
    """Run one deck in its own folder and return its vectors."""
    folder = bench.folder / name
    spice.simulate(text, folder)
    bench.runs.append(folder)
    return read_raw(folder / "waves.raw")


def differential(vectors, positive, negative):
    return vectors[f"v({positive})"] - vectors[f"v({negative})"]


# Delay, swing and tail current
def delay_body(bench, copy):
    """Return the body of a delay run: 'clock' clocks the cell, 'data' holds a latch transparent."""
    logic = bench.logic
    body = []
    nodes = {logic.output: "q", logic.output + "_N": "q_n"}
    rate = 2 / DELAY_PERIOD
    square = [index % 2 for index in range(2 * DELAY_CYCLES + 1)]
    if logic.kind == "buffer" or copy == "data":
        body.append(pattern.pwl("d", "d", "d_n", square, rate, EDGE))
        launch = ("d", "d_n")
        if logic.kind != "buffer":
            body += held("ck", "ck", "ck_n", 1, "L2")
    else:
        # Change D after the falling clock
        late = DELAY_PERIOD / 4 if logic.kind == "latch" else 0.0
        body.append(pattern.pwl("ck", "ck", "ck_n", square, rate, EDGE, "L2"))
        body.append(pattern.pwl("d", "d", "d_n", square[:DELAY_CYCLES + 1], rate / 2, EDGE, start=late))
        launch = ("ck", "ck_n")
    nodes.update(zip(rails(logic.data), ("d", "d_n")))
    if logic.kind != "buffer":
        nodes.update(zip(rails(logic.clock), ("ck", "ck_n")))
    body.append(instance(bench, "dut", nodes, "vcc_dut"))
    body += outputs(bench, "q", ("q", "q_n"), ("ck", "ck_n"))
    return body, launch


def measure_delays(bench, copy, arc):
    """Run a delay deck and return its arc's delays, and its swing and tail current."""
    body, launch = delay_body(bench, copy)
    saved = ["v(q)", "v(q_n)", f"v({launch[0]})", f"v({launch[1]})", "i(vdut)"]
    stop = DELAY_CYCLES * DELAY_PERIOD + DELAY_PERIOD / 2
    vectors = simulate(bench, f"delay_{arc}", deck(bench, f"delay {arc}", body, saved, stop, DELAY_STEP))
    time = vectors["time"]
    inputs = crossings(time, differential(vectors, *launch))
    output = crossings(time, differential(vectors, "q", "q_n"))
    clocked = launch[0] == "ck"
    found = {}
    readings = {}
    for sense, edge_name in ((1, "rise"), (-1, "fall")):
        delay, launched = last_delay(*inputs, *output, sense, 1 if clocked else None)
        found[f"{arc}_{edge_name}"] = delay * 1e12
        readings[edge_name] = [value_at(time, vectors[f"v({rail})"], launched - SWING_LEAD) for rail in ("q", "q_n")]
    found[f"{arc}_mismatch"] = found[f"{arc}_rise"] - found[f"{arc}_fall"]
    tail = -float(vectors["i(vdut)"][0])
    return found, smaller_swing(readings["rise"], readings["fall"]) * 1e3, tail * 1e3


# Jitter
def jitter_body(bench):
    """Return the body of a jitter run and the time of one ideal crossing of its grid."""
    logic = bench.logic
    bits = pattern.prbs7(PATTERN_BITS)
    body = [pattern.pwl("d", "d", "d_n", bits, BIT_RATE, EDGE)]
    nodes = {logic.output: "q", logic.output + "_N": "q_n", logic.data: "d", logic.data + "_N": "d_n"}
    grid = 0.0
    if logic.kind != "buffer":
        phase = CLOCK_PHASE[logic.kind]
        clock_pattern, start = clock_bits(2 * PATTERN_BITS, phase)
        body.append(pattern.pwl("ck", "ck", "ck_n", clock_pattern, 2 * BIT_RATE, EDGE, "L2", start=start))
        nodes.update(zip(rails(logic.clock), ("ck", "ck_n")))
        grid = phase / BIT_RATE
    body.append(instance(bench, "dut", nodes, "vcc_dut"))
    body += outputs(bench, "q", ("q", "q_n"), ("ck", "ck_n"))
    return body, bits, grid


def measure_jitter(bench):
    """Run the 2^7-1 pattern through the cell and return the peak-to-peak jitter in ps."""
    body, bits, grid = jitter_body(bench)
    interval = 1 / BIT_RATE
    stop = PATTERN_BITS * interval
    vectors = simulate(bench, "jitter", deck(bench, "jitter", body, ["v(q)", "v(q_n)"], stop, JITTER_STEP))
    times, _ = crossings(vectors["time"], differential(vectors, "q", "q_n"))
    spread, _ = jitter(*judged(times, bits, grid, interval, settled=bench.logic.kind != "buffer"), grid=grid, interval=interval)
    return spread * 1e12


# Toggle rate
def toggle_body(bench, frequency):
    """Return the body of a toggle run at one clock frequency, and the output pair judged."""
    logic = bench.logic
    if logic.kind == "buffer":
        body = sine("a", "d", "d_n", frequency, "L1")
        nodes = {**dict(zip(rails(logic.data), ("d", "d_n"))), **dict(zip(rails(logic.output), ("q", "q_n")))}
        body.append(instance(bench, "dut", nodes, "vcc_dut"))
        return body + outputs(bench, "q", ("q", "q_n")), ("q", "q_n")
    body = sine("ck", "ck", "ck_n", frequency, "L2")
    clock, swapped = dict(zip(rails(logic.clock), ("ck", "ck_n"))), dict(zip(rails(logic.clock), ("ck_n", "ck")))
    out = dict(zip(rails(logic.output), ("q", "q_n")))
    if logic.kind == "flip-flop":
        # Feed Q_N back to D
        body.append(instance(bench, "dut", {**dict(zip(rails(logic.data), ("q_n", "q"))), **clock, **out}, "vcc_dut"))
        return body + outputs(bench, "q", ("q", "q_n"), ("ck", "ck_n"), copies=1), ("q", "q_n")

    # Inverting ring of two latches
    second = dict(zip(rails(logic.output), ("m", "m_n")))
    body.append(instance(bench, "dut", {**dict(zip(rails(logic.data), ("m_n", "m"))), **clock, **out}, "vcc_dut"))
    body.append(instance(bench, "second", {**dict(zip(rails(logic.data), ("q", "q_n"))), **swapped, **second}, "vcc_load"))

    # Clock each load latch like the pair's driver. Clocked like the pair's receiver, the
    # load slows the ring less and the entry comes out higher.
    body += outputs(bench, "q", ("q", "q_n"), ("ck", "ck_n"), copies=1)
    body += outputs(bench, "m", ("m", "m_n"), ("ck_n", "ck"), copies=1)
    return body, ("q", "q_n")


def toggles(bench, frequency):
    """Return whether the cell toggles at one clock frequency, from one run."""
    body, (positive, negative) = toggle_body(bench, frequency)
    period = 1 / frequency
    stop = (SETTLE_CYCLES + TOGGLE_CYCLES) * period
    step = min(TOGGLE_STEP, period / STEPS_A_CYCLE)
    name = f"toggle_{frequency / 1e9:.2f}"
    vectors = simulate(bench, name, deck(bench, f"toggle at {frequency / 1e9:g} GHz", body, [f"v({positive})", f"v({negative})"], stop, step))
    time, p, n = vectors["time"], vectors[f"v({positive})"], vectors[f"v({negative})"]
    if bench.logic.kind == "buffer":
        passed, why = swings(time, p, n, SETTLE_CYCLES * period, TOGGLE_CYCLES, period)
    else:
        passed, why = divides(time, p, n, SETTLE_CYCLES * period, stop)
    print(f"  {bench.name} {bench.corner['name']} at {frequency / 1e9:.2f} GHz: {'passes' if passed else 'fails'} ({why})", flush=True)
    return passed


# Tables
def measure(bench):
    """Return every entry of one cell's table at one corner, by key."""
    began = monotonic()
    print(f"measuring {bench.name} at {bench.corner['name']}", flush=True)
    found = {}
    for arc in arcs(bench.logic):
        copy = "data" if arc == "d_q" else "clock"
        delays, swing, tail = measure_delays(bench, copy, arc)
        found.update(delays)
        if copy == "clock" or bench.logic.kind == "buffer":
            found["swing"], found["tail_current"] = swing, tail
    found["jitter"] = measure_jitter(bench)
    found["toggle"] = highest_passing(lambda frequency: toggles(bench, frequency)) / 1e9
    print(f"measured {bench.name} at {bench.corner['name']} in {monotonic() - began:.0f} s, {len(bench.runs)} runs", flush=True)
    return found


def cpu_seconds_of_runs(folders):
    """Return the CPU seconds that ngspice spent in the listed run folders."""
    total = 0.0
    for folder in folders:
        try:
            total += float((Path(folder) / "run.cpu").read_text())
        except (OSError, ValueError):
            raise SheetError(f"no CPU time of the run in {folder}") from None
    return total


def number(value):
    """Format a table figure with four significant digits."""
    if not math.isfinite(value):
        raise SheetError(f"figure {value!r} is not finite")
    return f"{value:.4g}"


def block(logic, values, corners):
    """Return the reStructuredText table of one cell, its entries down and its corners across."""
    lines = ["The table gives the figures of the kit's own benches on the extracted slice, at the typical load of two inputs of the cell's own size and 10 fF a rail. `Datasheet tables` in the README gives their conditions.", ""]
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Entry", "     - What"]
    lines += [f"     - {corner}" for corner in corners] + ["     - Unit"]
    for entry in entries(logic):
        lines += [f"   * - {entry.key}", f"     - {entry.about}"]
        for corner in corners:
            if entry.key not in values.get(corner, {}):
                raise SheetError(f"no figure of {entry.key} at {corner}")
            lines.append(f"     - {number(values[corner][entry.key])}")
        lines.append(f"     - {entry.unit}")
    return "\n".join(lines)


def signoff_version():
    """Return the version that `signoff --version` prints, which extracted the netlists."""
    try:
        result = subprocess.run(["signoff", "--version"], capture_output=True, text=True, check=False)
    except OSError as error:
        raise SheetError(f"cannot run signoff: {error.strerror}") from None
    words = result.stdout.split()
    if result.returncode != 0 or len(words) != 2 or words[0] != "signoff":
        raise SheetError(f"signoff --version printed {result.stdout.strip()!r}")
    return words[1]


def clean_commit(repository=ROOT):
    """Return HEAD, or fail where a tracked file other than a datasheet differs from it."""
    changed = datasheet._git(repository, "status", "--porcelain", "--untracked-files=no").decode()
    others = [line[3:] for line in changed.splitlines() if not line[3:].endswith(".rst")]
    if others:
        raise SheetError(f"{', '.join(others)} differ from HEAD, so no commit can be named; commit first")
    return datasheet._git(repository, "rev-parse", "HEAD").decode().strip()


def main(argv=None):
    """Measure the table of every logic cell at typ and slow and write it into its datasheet."""
    parser = argparse.ArgumentParser(prog="python -m cml_slices.sheet", description=main.__doc__)
    parser.add_argument("cells", nargs="*", help="cells to measure; every logic cell where none is named")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once")
    parser.add_argument("--netlists", type=Path, default=EXTRACTED, help="folder of the extracted netlists")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the run folders")
    parser.add_argument("--list", action="store_true", help="print the logic cells, which have tables, and measure nothing")
    arguments = parser.parse_args(argv)
    if arguments.list:
        try:
            print(" ".join(cell.name for cell in library.read() if tabled(cell)))
        except library.LibraryError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        if arguments.jobs:
            spice.limit(arguments.jobs)
        commit = clean_commit()
        version = signoff_version()
        cells = [cell for cell in library.read() if tabled(cell)]
        if arguments.cells:
            unknown = set(arguments.cells) - {cell.name for cell in cells}
            if unknown:
                raise SheetError(f"no logic cell {', '.join(sorted(unknown))}")
            cells = [cell for cell in cells if cell.name in arguments.cells]

        # Measure side by side
        benches = [table_bench(cell, corner, arguments.runs, arguments.netlists) for cell in cells for corner in arguments.corners]
        with ThreadPoolExecutor(max_workers=len(benches)) as pool:
            results = list(pool.map(measure, benches))

        # Write the tables
        stamp = f"Generated by make datasheets (python -m cml_slices.sheet) on commit {commit[:12]}, from netlists extracted by signoff {version}; do not edit."
        texts = {}
        for cell in cells:
            values = {bench.corner["name"]: found for bench, found in zip(benches, results) if bench.cell is cell}
            text = cell.datasheet.read_text()
            texts[cell.datasheet] = datasheet.fill(text, block(library.logic(cell), values, arguments.corners), stamp, BEGIN, END, "table")
        datasheet.write_all(texts)
        for path in texts:
            print(f"wrote the table of {library.relative(path)}")
        runs = [folder for bench in benches for folder in bench.runs]
        print(f"sheet: {len(runs)} ngspice runs, {cpu_seconds_of_runs(runs) / 60:.1f} CPU minutes")
    except (SheetError, MeasureError, spice.SimulationError, spice.NetlistError, library.LibraryError, datasheet.DatasheetError) as error:
        print(f"error: {error}; no table was written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

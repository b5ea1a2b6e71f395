"""Benches of the re-measurement."""

from dataclasses import dataclass, field
from pathlib import Path

from . import kit
from .sequence import prbs7

# Pair levels below the supply: L1 for data, L2 one Vbe lower for clocks
LEVELS = {"L1": (0.3, 0.0), "L2": (1.15, 0.85)}

# Source edges: a straight ramp from 0 to 100 %, centred on its nominal time
EDGE = 15e-12

# Delay run: 8 cycles of 200 ps
DELAY_PERIOD = 200e-12
DELAY_FIRST = 100e-12
DELAY_STOP = 1700e-12
DELAY_STEP = 0.5e-12

# Jitter run: 288 bits of 2^7-1 at 25 Gb/s, 32 bits of settling, then two periods judged
BITS = 288
INTERVAL = 40e-12
SETTLE_BITS = 32
LAST_JUDGED = 285
JITTER_STEP = 0.5e-12
CLOCK_PHASE = {"flip-flop": 0.5, "latch": 0.25}

# Toggle run: a sine clock of 300 mV peak to peak, 8 cycles of settling and 64 judged
SINE_AMPLITUDE = 0.15
SETTLE_CYCLES = 8
JUDGED_CYCLES = 64
TOGGLE_STEP = 0.5e-12

# Toggle runs about the table's value: factor, and whether the cell must pass there
TOGGLE_RUNS = {"toggle_below": (0.95, True), "toggle_above": (1.05, False)}

# Load capacitance of each output rail
LOAD = "10f"

# Most time steps a toggle run may take; a toggle value far too low would run for days
MOST_STEPS = 4_000_000


class BenchError(Exception):
    """A bench that cannot be made from the table's values."""


@dataclass
class Bench:
    """One ngspice deck, the vectors it writes, and what its measurement needs."""
    cell: str
    corner: str
    name: str
    deck: str
    stop: float
    vectors: list
    facts: dict = field(default_factory=dict)


def levels(level, vdd):
    """Return the low and high volts of a pair level."""
    low, high = LEVELS[level]
    return vdd - low, vdd - high


def pwl_pair(name, positive, negative, low, high, start_high, boundaries, edge=EDGE):
    """Return the two PWL sources of a pair that starts high or low and changes at each boundary."""
    points = [(0.0, start_high)]
    state = start_high
    for boundary in boundaries:
        points += [(boundary - edge / 2, state), (boundary + edge / 2, not state)]
        state = not state
    lines = []
    for suffix, node, invert in (("", positive, False), ("_n", negative, True)):
        pieces = [f"{time:.9g} {high if level != invert else low:.6g}" for time, level in points]
        lines.append(f"v{name}{suffix} {node} 0 pwl(")
        for at in range(0, len(pieces), 4):
            lines.append("+ " + " ".join(pieces[at:at + 4]))
        lines.append("+ )")
    return lines


def pattern_boundaries(bits, interval):
    """Return the times of the bit boundaries where a pattern changes."""
    return [k * interval for k in range(1, len(bits)) if bits[k] != bits[k - 1]]


def instance(name, cell, kind, data, clock, output, supply):
    """Return an instance line of a logic cell: data pair, clock pair (clocked kinds), output pair."""
    pins = list(data) + ([] if kind == "buffer" else list(clock)) + list(output)
    return f"x{name} {' '.join(pins)} {supply} 0 vb {cell}"


def typical_load(cell, kind, output, clock):
    """Return the typical load of an output pair: two cells of the same kind and 10 fF a rail, on the load supply."""
    lines = ["* Typical load: two cells on the output pair, 10 fF a rail", "vload vcc_load 0 {vdd}"]
    for index in (1, 2):
        lines.append(instance(f"load{index}", cell, kind, output, clock, (f"load{index}_p", f"load{index}_n"), "vcc_load"))
    lines += [f"c{output[0]} {output[0]} 0 {LOAD}", f"c{output[1]} {output[1]} 0 {LOAD}"]
    return lines


def deck(bench, corner, netlists, cell, body, vectors, step, stop):
    """Return the text of a deck: models, netlists, bias, the body, and a transient that writes a binary raw file."""
    netlists = Path(netlists).resolve()
    lines = [f"remeasure {cell} {bench} at {corner['name']}", ""]
    lines += [f"* Models of corner {corner['name']}", *kit.models(corner), ""]
    lines += ["* Extracted netlists", f".include {netlists / 'cml_bias.spice'}", f".include {netlists / (cell + '.spice')}", ""]
    lines += ["* One cml_bias on its own supply feeds VB of every instance", "vbias vccb 0 {vdd}", "xbias vccb 0 vb cml_bias"]
    lines += [""]
    lines += body
    lines += ["", ".control", "set filetype=binary", f"save {' '.join(vectors)}"]
    lines += [f"tran {step:.6g} {stop:.15g} 0 {step:.6g}", f"write run.raw {' '.join(vectors)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def under_test(cell, kind, data=("in", "in_n"), clock=("ck", "ck_n"), output=("out", "out_n")):
    """Return the cell under test on its own supply."""
    return ["* Cell under test on its own supply", "vdut vcc_dut 0 {vdd}", instance("dut", cell, kind, data, clock, output, "vcc_dut")]


def delay(cell, kind, corner, netlists, transparent=False):
    """Return the delay bench: a 5 GHz square wave on the data pair, or on the clock pair of a clocked cell.

    The transparent copy of a latch holds CK high and drives D as a buffer's A.
    """
    vdd = corner["vdd"]
    count = int(round((DELAY_STOP - DELAY_FIRST) / (DELAY_PERIOD / 2)))
    edges = [DELAY_FIRST + index * DELAY_PERIOD / 2 for index in range(count)]
    body = under_test(cell, kind) + [""] + typical_load(cell, kind, ("out", "out_n"), ("ck", "ck_n")) + [""]
    vectors = ["v(in)", "v(in_n)", "v(out)", "v(out_n)", "i(vdut)"]
    if kind == "buffer" or transparent:
        body += ["* Data: starts low, a boundary every 100 ps"]
        body += pwl_pair("in", "in", "in_n", *levels("L1", vdd), False, edges)
    if transparent:
        low, high = levels("L2", vdd)
        body += ["* Clock held high: the latch is transparent", f"vck ck 0 {high:.6g}", f"vck_n ck_n 0 {low:.6g}"]
    if kind != "buffer" and not transparent:
        body += ["* Clock: starts low, rises at 100 + 200k ps and falls at 200 + 200k ps"]
        body += pwl_pair("ck", "ck", "ck_n", *levels("L2", vdd), False, edges)
        # Change a latch's D halfway through its opaque phase, clear of the falling clock
        late = DELAY_PERIOD / 4 if kind == "latch" else 0.0
        body += ["* Data: starts low, changes at each falling clock edge, or 50 ps after it for a latch"]
        body += pwl_pair("in", "in", "in_n", *levels("L1", vdd), False, [edge + late for edge in edges[1::2]])
        vectors += ["v(ck)", "v(ck_n)"]
    name = "delay_data" if transparent else "delay"
    text = deck(name, corner, netlists, cell, body, vectors, DELAY_STEP, DELAY_STOP)
    return Bench(cell, corner["name"], name, text, DELAY_STOP, vectors)


def jitter(cell, kind, corner, netlists):
    """Return the jitter bench: 288 bits of 2^7-1 at 25 Gb/s on the data pair, with a 25 GHz clock on a clocked cell."""
    vdd = corner["vdd"]
    bits = prbs7(BITS)
    stop = BITS * INTERVAL
    body = under_test(cell, kind) + [""] + typical_load(cell, kind, ("out", "out_n"), ("ck", "ck_n")) + [""]
    body += ["* Data: 2^7-1 at 25 Gb/s, bit k from k to k + 1 UI"]
    body += pwl_pair("in", "in", "in_n", *levels("L1", vdd), bool(bits[0]), pattern_boundaries(bits, INTERVAL))
    vectors = ["v(in)", "v(in_n)", "v(out)", "v(out_n)"]
    if kind != "buffer":
        phase = CLOCK_PHASE[kind]
        edges = []
        for k in range(BITS):
            edges += [(k + phase) * INTERVAL, (k + phase + 0.5) * INTERVAL]
        edges = [edge for edge in edges if edge + EDGE / 2 <= stop]

        # Start the clock low, as the periodic clock stands at t = 0

        body += [f"* Clock: 25 GHz, rising at k + {phase:g} UI"]
        body += pwl_pair("ck", "ck", "ck_n", *levels("L2", vdd), False, edges)
        vectors += ["v(ck)", "v(ck_n)"]
    text = deck("jitter", corner, netlists, cell, body, vectors, JITTER_STEP, stop)
    return Bench(cell, corner["name"], "jitter", text, stop, vectors, {"bits": bits, "interval": INTERVAL})


def sine_pair(name, positive, negative, centre, frequency):
    """Return a pair of sine sources of 300 mV peak to peak about a centre, in opposite phase."""
    return [
        f"v{name} {positive} 0 sin({centre:.6g} {SINE_AMPLITUDE:g} {frequency:.9g})",
        f"v{name}_n {negative} 0 sin({centre:.6g} {-SINE_AMPLITUDE:g} {frequency:.9g})",
    ]


def toggle(cell, kind, corner, netlists, frequency, name):
    """Return a toggle bench at one clock frequency: the buffer with its typical load, or a divide-by-2 of the cell."""
    vdd = corner["vdd"]
    stop = (SETTLE_CYCLES + JUDGED_CYCLES) / frequency
    step = min(TOGGLE_STEP, 1 / (40 * frequency))
    if stop / step > MOST_STEPS:
        raise BenchError(f"{cell} {name} at {frequency / 1e9:g} GHz would take {stop / step:.3g} time steps, more than {MOST_STEPS}")
    if kind == "buffer":
        body = under_test(cell, kind) + [""] + typical_load(cell, kind, ("out", "out_n"), ("ck", "ck_n")) + [""]
        body += ["* Data: a sine about the L1 centre"]
        body += sine_pair("in", "in", "in_n", sum(levels("L1", vdd)) / 2, frequency)
    elif kind == "flip-flop":
        # Feed Q_N back to D for a divide-by-2
        body = under_test(cell, kind, data=("out_n", "out")) + [""]
        body += ["* Load: one more cell on the output pair, 10 fF a rail", "vload vcc_load 0 {vdd}"]
        body += [instance("load1", cell, kind, ("out", "out_n"), ("ck", "ck_n"), ("load1_p", "load1_n"), "vcc_load")]
        body += [f"cout out 0 {LOAD}", f"cout_n out_n 0 {LOAD}", ""]
    else:
        # Close an inverting ring of two latches on opposite clock phases
        body = under_test(cell, kind, data=("two_n", "two")) + [""]
        body += ["* Second latch, clock pins swapped, and one more latch on each output pair, 10 fF a rail"]
        body += ["vload vcc_load 0 {vdd}"]
        body += [instance("two", cell, kind, ("out", "out_n"), ("ck_n", "ck"), ("two", "two_n"), "vcc_load")]
        body += [instance("load1", cell, kind, ("out", "out_n"), ("ck", "ck_n"), ("load1_p", "load1_n"), "vcc_load")]
        body += [instance("load2", cell, kind, ("two", "two_n"), ("ck_n", "ck"), ("load2_p", "load2_n"), "vcc_load")]
        body += [f"c{node} {node} 0 {LOAD}" for node in ("out", "out_n", "two", "two_n")] + [""]
    if kind != "buffer":
        body += ["* Clock: a sine about the L2 centre"]
        body += sine_pair("ck", "ck", "ck_n", sum(levels("L2", vdd)) / 2, frequency)
    vectors = ["v(out)", "v(out_n)"]
    text = deck(name, corner, netlists, cell, body, vectors, step, stop)
    return Bench(cell, corner["name"], name, text, stop, vectors, {"frequency": frequency})


def benches(cell, kind, corner, netlists, toggle_ghz):
    """Return every bench of a cell at a corner; the toggle runs sit at 0.95 and 1.05 times the table's value."""
    found = [delay(cell, kind, corner, netlists)]
    if kind == "latch":
        found.append(delay(cell, kind, corner, netlists, transparent=True))
    found.append(jitter(cell, kind, corner, netlists))
    for name, (factor, _) in TOGGLE_RUNS.items():
        found.append(toggle(cell, kind, corner, netlists, factor * toggle_ghz * 1e9, name))
    return found

"""Setup by a sweep of the gap."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import pytest

from cml_slices import characterise, library, liberty_file, spice, verilog
from remeasure import raw, waves

from conftest import ROOT

LIBERTY = ROOT / "lib" / "cml_slices_typ.lib"
EXTRACTED = ROOT / "build" / "extracted"
CORNER = "typ"

# Sweep timeline: the race's clock edge, the reference gap, the history's period
CLOSE = 700e-12
STOP = 950e-12
STEP = 0.5e-12
REFERENCE_GAP = 100e-12
PERIOD = 400e-12
COPIES_A_DECK = 12

# Judgement and agreement
PUSH_OUT = 0.10
END_ERROR = 0.10
AGREE_SHARE = 0.05
AGREE_LEAST = 1e-12


@dataclass(frozen=True)
class Point:
    """One setup entry of the typ Liberty: cell, data edge, both slews, and the gaps swept."""

    cell: str
    rising: bool
    slew: float
    gaps: tuple

    @property
    def name(self):
        return f"{self.cell}-D-{'rise' if self.rising else 'fall'}-{self.slew * 1e12:g}ps"


def span(low, high):
    """Return the gaps from low to high ps, 1 ps apart, in seconds."""
    return tuple(gap * 1e-12 for gap in range(low, high + 1))


# The 40 ps points are the entries that the later rail and the first edge from rest made too small.
POINTS = [
    Point("cml_latch_1", True, 5e-12, span(0, 20)),
    Point("cml_dff_1", True, 40e-12, span(0, 30)),
    Point("cml_latch_1", True, 40e-12, span(0, 45)),
]
HISTORIES = ("rest", "cycle")


# Sources
def ramp_source(name, node, start, moves, slew):
    """Return a PWL source from `start` through each (time at 50 %, new level) move, ramps of slew / 0.6."""
    ramp = slew / 0.6
    points = [(0.0, start)]
    for at, level in sorted(moves):
        points += [(at - ramp / 2, points[-1][1]), (at + ramp / 2, level)]
    return f"{name} {node} 0 pwl({' '.join(f'{t:.6e} {v:.6f}' for t, v in points)})"


def copy_lines(point, history, k, gap, vdd, ports):
    """Return one copy of the cell racing D against its closing clock edge, after its history."""
    latch = point.cell == "cml_latch_1"
    new = int(point.rising)
    data_high, data_low = vdd, vdd - 0.3
    clock_high, clock_low = vdd - 0.85, vdd - 1.15
    closed = 0 if latch else 1

    # Clock: open at rest, one full cycle in the cycle history, then the closing edge
    clock_moves = [(CLOSE, closed)]
    if history == "cycle":
        clock_moves += [(CLOSE - PERIOD, closed), (CLOSE - PERIOD / 2, 1 - closed)]

    # Data and stored state: in the cycle history an edge switches the output into the old value
    data_moves = [(CLOSE - gap, new)]
    data_start, stored = 1 - new, 1 - new
    initial = None if latch else stored
    if history == "cycle":
        if latch:
            data_start = new
            data_moves.append((CLOSE - 3 * PERIOD / 4, 1 - new))
        else:
            initial = 1 - stored

    def level(high, low, value):
        return high if value else low

    def pair(name, high, low, start, moves):
        positive = ramp_source(f"v{name}{k}", f"{name}{k}", level(high, low, start), [(t, level(high, low, v)) for t, v in moves], point.slew)
        negative = ramp_source(f"v{name}n{k}", f"{name}n{k}", level(high, low, 1 - start), [(t, level(high, low, 1 - v)) for t, v in moves], point.slew)
        return [positive, negative]

    nodes = {"D": f"d{k}", "D_N": f"dn{k}", "CK": f"c{k}", "CK_N": f"cn{k}", "Q": f"q{k}", "Q_N": f"qn{k}",
             "VCC": f"s{k}", "VEE": "0", "VB": f"b{k}"}
    lines = [f"* copy {k}: gap {gap * 1e12:g} ps from {history}",
             f"vs{k} s{k} 0 {vdd}", f"vb{k} sb{k} 0 {vdd}", f"xb{k} sb{k} 0 b{k} cml_bias",
             f"x{k} {' '.join(nodes[port] for port in ports)} {point.cell}",
             *pair("d", data_high, data_low, data_start, data_moves),
             *pair("c", clock_high, clock_low, 1 - closed, clock_moves),
             f"cq{k} q{k} 0 10f", f"cqn{k} qn{k} 0 10f"]
    if initial is not None:
        q, qn = (data_high, data_low) if initial else (data_low, data_high)
        lines.append(f".ic v(q{k})={q:.4f} v(qn{k})={qn:.4f}")
    return lines


# Runs
def sweep(point, history, gaps, folder):
    """Run the copies at the given gaps and return each copy's time, Q and Q_N."""
    corner = spice.corners()[CORNER]
    netlist = EXTRACTED / f"{point.cell}.spice"
    ports = spice.subcircuit_ports(netlist, point.cell)
    lines = [f"{point.cell} setup sweep from {history}", spice.header(corner).rstrip(),
             f".include {EXTRACTED / 'cml_bias.spice'}", f".include {netlist}"]
    for k, gap in enumerate(gaps):
        lines += copy_lines(point, history, k, gap, corner["vdd"], ports)
    saved = " ".join(f"v(q{k}) v(qn{k})" for k in range(len(gaps)))
    lines += [".control", "set filetype=binary", f"save {saved}", f"tran {STEP:.3e} {STOP:.3e} 0 {STEP:.3e}",
              f"write waves.raw {saved}", "quit", ".endc", ".end"]
    spice.simulate("\n".join(lines) + "\n", folder)
    vectors = raw.read(folder / "waves.raw")
    return [(vectors["time"], vectors[f"v(q{k})"], vectors[f"v(qn{k})"]) for k in range(len(gaps))]


def rail_delays(point, gap, time, q, qn):
    """Return each rail's delay from the timed edge, or None where a rail ends wrong."""
    ramp = point.slew / 0.6
    begin = min(CLOSE - gap, CLOSE) - ramp / 2 - 1e-12
    timed = CLOSE - gap if point.cell == "cml_latch_1" else CLOSE
    starts = {"Q": waves.sample(time, q, begin), "Q_N": waves.sample(time, qn, begin)}
    high, low = max(starts.values()), min(starts.values())
    after = time >= begin
    found = {}
    for rail, values, wanted in (("Q", q, point.rising), ("Q_N", qn, not point.rising)):
        end = values[-1]
        if abs(end - (high if wanted else low)) > END_ERROR * (high - low):
            return None

        # Take the first crossing of the rail's middle in its own sense
        times, senses = waves.crossings(time[after], values[after] - (starts[rail] + end) / 2)
        moved = times[senses == (1 if end > starts[rail] else -1)]
        if not len(moved):
            return None
        found[rail] = moved[0] - timed
    return found


def rail_setup(gaps, delays, reference, rail):
    """Return the gap at which a rail's delay reaches 10 % over its reference, interpolated below the least gap that works."""
    limit = (1 + PUSH_OUT) * reference[rail]
    order = sorted(range(len(gaps)), key=lambda k: -gaps[k])
    if delays[order[0]] is None or delays[order[0]][rail] > limit:
        raise AssertionError(f"{rail} fails at the sweep's largest gap, {gaps[order[0]] * 1e12:g} ps")
    for later, k in zip(order, order[1:]):
        found = delays[k]
        if found is None:
            return gaps[later]
        if found[rail] > limit:
            late, early = delays[later][rail], found[rail]
            return gaps[k] + (gaps[later] - gaps[k]) * (early - limit) / (early - late)
    raise AssertionError(f"{rail} works at the sweep's least gap, {gaps[order[-1]] * 1e12:g} ps")


def swept_setup(point, history, base):
    """Return the setup of a point in one history: the larger of its rails' gaps."""
    gaps = [REFERENCE_GAP, *point.gaps]
    chunks = [gaps[at:at + COPIES_A_DECK] for at in range(0, len(gaps), COPIES_A_DECK)]
    with ThreadPoolExecutor(max_workers=len(chunks)) as pool:
        runs = [run for found in pool.map(lambda item: sweep(point, history, item[1], base / f"{history}-{item[0]}"), enumerate(chunks))
                for run in found]
    delays = [rail_delays(point, gap, *run) for gap, run in zip(gaps, runs)]
    reference = delays[0]
    assert reference is not None, f"{point.name} from {history}: the reference race ends wrong"
    print(f"{point.name} from {history}: reference Q {reference['Q'] * 1e12:.2f} ps, Q_N {reference['Q_N'] * 1e12:.2f} ps")
    for gap, found in zip(gaps[1:], delays[1:]):
        text = "ends wrong" if found is None else f"Q {found['Q'] * 1e12:.2f} ps, Q_N {found['Q_N'] * 1e12:.2f} ps"
        print(f"  gap {gap * 1e12:5.1f} ps: {text}")
    rails = {rail: rail_setup(gaps[1:], delays[1:], reference, rail) for rail in ("Q", "Q_N")}
    print(f"{point.name} from {history}: Q {rails['Q'] * 1e12:.2f} ps, Q_N {rails['Q_N'] * 1e12:.2f} ps")
    return max(rails.values())


# Figures to compare
def stated_setup(point):
    """Return a point's setup from the committed typ Liberty."""
    cell = verilog.cell_of(liberty_file.read(LIBERTY), point.cell)
    pin = verilog.pins_of(cell)["D"]
    edge = "setup_falling" if point.cell == "cml_latch_1" else "setup_rising"
    timing = next(timing for timing in verilog.groups(pin, "timing")
                  if verilog.text_of(timing["related_pin"]) == "CK" and str(timing["timing_type"]) == edge)
    index = (5e-12, 40e-12).index(point.slew)
    table = "rise_constraint" if point.rising else "fall_constraint"
    return float(verilog.table(timing, table)[index, index]) * 1e-12


def characterised_setup(point, base):
    """Return a point's setup from the characteriser's own races, the worse of its histories."""
    cell = next(cell for cell in library.read() if cell.name == point.cell)
    setup = characterise.prepare(cell, CORNER, runs=base)
    chosen = [race for race in characterise.races(setup.logic) if race.kind == "setup" and race.level == int(point.rising)
              and race.related_slew == point.slew and race.constrained_slew == point.slew]
    found = characterise.constraints(setup, "setup", chosen)
    for race, gap in found:
        print(f"{point.name}: the characteriser gives {gap * 1e12:.2f} ps from {race.history}")
    return max(gap for _, gap in found)


@pytest.fixture(scope="module")
def measured(tmp_path_factory, ngspice):
    """Sweep every point in each history, and run the characteriser's races on it, all at once."""
    base = tmp_path_factory.mktemp("sweep")
    print(f"sweeping {len(POINTS)} setup points at {CORNER} in {len(HISTORIES)} histories")
    with ThreadPoolExecutor(max_workers=len(POINTS) * (len(HISTORIES) + 1)) as pool:
        swept = {(point, history): pool.submit(swept_setup, point, history, base / point.name)
                 for point in POINTS for history in HISTORIES}
        races = {point: pool.submit(characterised_setup, point, base / point.name / "races") for point in POINTS}
        return {point: (max(swept[point, history].result() for history in HISTORIES), races[point].result()) for point in POINTS}


@pytest.mark.parametrize("point", POINTS, ids=lambda point: point.name)
def test_setup_agrees_with_a_sweep_of_each_rail(point, measured):
    # Each rail is held to its own delay with a 100 ps gap, and the sweep keeps the worse of the
    # first edge from rest and an edge after a full clock cycle, as the Liberty's criterion says.
    swept, characterised = measured[point]
    stated = stated_setup(point)
    tolerance = max(AGREE_SHARE * swept, AGREE_LEAST)
    print(f"{point.name}: sweep {swept * 1e12:.2f} ps, characteriser {characterised * 1e12:.2f} ps, "
          f"typ Liberty {stated * 1e12:.2f} ps, tolerance {tolerance * 1e12:.2f} ps")
    assert characterised == pytest.approx(swept, abs=tolerance)
    assert stated == pytest.approx(swept, abs=tolerance)

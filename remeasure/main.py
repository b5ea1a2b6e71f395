"""Re-measurement of logic cells' tables."""

import argparse
import os
import shutil
import sys
from pathlib import Path

# Import nothing from cml_slices: the tool shares no measurement code with the datasheets
from . import benches, cells, judge, kit, runner, sheet, waves

ROOT = Path(__file__).resolve().parents[1]


class ToolError(Exception):
    """A reason the tool cannot run."""


class Parser(argparse.ArgumentParser):
    """A command-line parser whose complaints start with 'error:' and exit with 2."""

    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"error: {message}", file=sys.stderr, flush=True)
        sys.exit(2)


def arguments(argv):
    """Return the parsed command line."""
    parser = Parser(prog="python -m remeasure", description="Re-measure every entry of logic cells' datasheet tables and fail where one differs.")
    parser.add_argument("cells", nargs="+", metavar="CELL", help="logic cells to re-measure")
    parser.add_argument("--corner", action="append", help="a corner to re-measure, once for each; every corner of the table by default")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once (one thread each); the CPU count by default")
    parser.add_argument("--sheet", help="read the table from this file instead of cells/CELL/CELL.rst; {cell} in it stands for the cell's name")
    parser.add_argument("--netlists", default=str(ROOT / "build" / "extracted"), help="folder of the extracted netlists")
    parser.add_argument("--runs", default=str(ROOT / "build" / "remeasure"), help="folder of the run folders")
    parser.add_argument("--limits", default=str(kit.LIMITS), help="the specification that names the corners")
    return parser.parse_args(argv)


def sheet_path(option, cell, count):
    """Return the datasheet of a cell: its own, or the --sheet file."""
    if option is None:
        return ROOT / "cells" / cell / f"{cell}.rst"
    if "{cell}" not in option and count > 1:
        raise ToolError("--sheet names one file for several cells; put {cell} in it")
    return Path(option.replace("{cell}", cell))


def check_netlist(netlists, cell, pins):
    """Fail unless a cell's extracted netlist holds its subcircuit with the kind's pins in order."""
    path = Path(netlists) / f"{cell}.spice"
    if not path.is_file():
        raise ToolError(f"{path}: no extracted netlist")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            if [word.upper() for word in words[2:]] != list(pins):
                raise ToolError(f"{path}: {cell} has pins {' '.join(words[2:])}; its kind has {' '.join(pins)}")
            return
    raise ToolError(f"{path}: no .subckt {cell}")


def delays(figures, arc, found):
    """Put the rise, fall and mismatch of one arc into figures, in ps."""
    figures[f"{arc}_rise"] = found["rise"][0] * 1e12
    figures[f"{arc}_fall"] = found["fall"][0] * 1e12
    figures[f"{arc}_mismatch"] = figures[f"{arc}_rise"] - figures[f"{arc}_fall"]


def measure(kind, outcomes):
    """Return the figures of one cell at one corner from its runs, and the toggle outcomes {run: (passes, reason)}."""
    figures = {}

    # Delays, swing and tail current
    run = outcomes["delay"].waves
    time, positive, negative = run["time"], run["v(out)"], run["v(out_n)"]
    if kind == "buffer":
        found = waves.data_delays(time, run["v(in)"] - run["v(in_n)"], positive - negative)
        delays(figures, "a_y", found)
    else:
        found = waves.clock_delays(time, run["v(ck)"] - run["v(ck_n)"], positive - negative)
        delays(figures, "ck_q", found)
    figures["swing"] = waves.swing(time, positive, negative, (found["rise"][1], found["fall"][1])) * 1e3
    if time[0] != 0:
        raise waves.MeasureError("the delay run does not start at t = 0")
    figures["tail_current"] = -float(run["i(vdut)"][0]) * 1e3

    # Transparent latch delays
    if kind == "latch":
        run = outcomes["delay_data"].waves
        found = waves.data_delays(run["time"], run["v(in)"] - run["v(in_n)"], run["v(out)"] - run["v(out_n)"])
        delays(figures, "d_q", found)

    # Pattern jitter
    bench = outcomes["jitter"].bench
    run = outcomes["jitter"].waves
    bits, interval = bench.facts["bits"], bench.facts["interval"]
    output = run["v(out)"] - run["v(out_n)"]
    if kind == "buffer":
        jitter = waves.pattern_jitter(run["time"], output, bits, interval, benches.SETTLE_BITS, benches.LAST_JUDGED)
    else:
        expected = sum(1 for k in range(benches.SETTLE_BITS, len(bits)) if bits[k] != bits[k - 1])
        jitter = waves.clock_jitter(run["time"], run["v(ck)"] - run["v(ck_n)"], output, benches.SETTLE_BITS * interval, expected)
    figures["jitter"] = jitter * 1e12

    # Toggle runs
    toggles = {}
    for name in benches.TOGGLE_RUNS:
        run = outcomes[name].waves
        frequency = outcomes[name].bench.facts["frequency"]
        if kind == "buffer":
            toggles[name] = waves.follows(run["time"], run["v(out)"], run["v(out_n)"], frequency, benches.SETTLE_CYCLES, benches.JUDGED_CYCLES)
        else:
            start, stop = benches.SETTLE_CYCLES / frequency, (benches.SETTLE_CYCLES + benches.JUDGED_CYCLES) / frequency
            toggles[name] = waves.divides(run["time"], run["v(out)"], run["v(out_n)"], start, stop, benches.JUDGED_CYCLES)
    return figures, toggles


def check_arcs(cell, corner, table):
    """Print one line for each arc whose rise less fall disagrees with its mismatch entry; return their count."""
    differ = 0
    for entry in table.units:
        if not entry.endswith("_mismatch"):
            continue
        arc = entry.removesuffix("_mismatch")
        missing = [f"{arc}_{edge}" for edge in ("rise", "fall") if f"{arc}_{edge}" not in table.values]
        if missing:
            raise sheet.SheetError(f"{table.path}: {entry} has no {' and '.join(missing)} beside it")
        rise, fall, mismatch = (table.values[f"{arc}_{edge}"][corner] for edge in ("rise", "fall", "mismatch"))
        if not judge.consistent(rise, fall, mismatch):
            differ += 1
            print(f"{cell} {corner} {arc}: table rise less fall {rise - fall:.4g} ps, its mismatch {mismatch:g} ps,"
                  " differs from its own mismatch entry")
    return differ


def compare(cell, corner, table, figures, toggles):
    """Print one line for each entry at a corner; return the count of entries that differ."""
    differ = 0
    for entry, unit in table.units.items():
        value = table.values[entry][corner]
        head = f"{cell} {corner} {entry}: table {value:g} {unit}"

        # Toggle from two runs
        if entry == "toggle":
            words, wrong = [], []
            for name, (factor, should) in benches.TOGGLE_RUNS.items():
                passes, reason = toggles[name]
                words.append(f"{'passes' if passes else 'fails'} at {factor * value:.4g} {unit}")
                if passes != should:
                    wrong.append(f"the run at {factor:g} x ({factor * value:.4g} {unit}) {'passes' if passes else 'fails'} where it should {'pass' if should else 'fail'}: {reason}")
            if wrong:
                differ += 1
                print(f"{head}, {' and '.join(words)}, differs from the datasheet: {'; '.join(wrong)}")
            else:
                print(f"{head}, {' and '.join(words)}, agrees")
            continue

        # Figure within tolerance
        measured = figures[entry]
        if judge.agrees(entry, unit, value, measured):
            print(f"{head}, measured {measured:.4g} {unit}, agrees")
            continue
        differ += 1
        sign = ""
        if judge.rule(entry, unit) == "signed" and judge.sign(measured) != judge.sign(value):
            sign = " and in sign"
        print(f"{head}, measured {measured:.4g} {unit}, differs from the datasheet by {measured - value:.3g} {unit}{sign}")
    return differ


def main(argv=None):
    """Run the tool; return 0 when every entry agrees, 1 when one differs, 2 when it cannot run."""
    options = arguments(sys.argv[1:] if argv is None else argv)
    try:
        return remeasure(options)
    except (ToolError, sheet.SheetError, cells.CellError, kit.KitError, benches.BenchError, waves.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 2


def remeasure(options):
    """Read the tables, run every bench, and compare; return the exit code."""
    if options.jobs < 1:
        raise ToolError(f"--jobs {options.jobs}: at least one run at a time")
    if not shutil.which("ngspice"):
        raise ToolError("ngspice is not on PATH")
    specified = kit.corners(options.limits)
    kit.root()

    # Tables and corners
    plan = []
    for cell in dict.fromkeys(options.cells):
        kind = cells.kind(cell)
        table = sheet.read(sheet_path(options.sheet, cell, len(options.cells)), cell, specified)
        bias = Path(options.netlists) / "cml_bias.spice"
        if not bias.is_file():
            raise ToolError(f"{bias}: no extracted netlist")
        check_netlist(options.netlists, cell, cells.PINS[kind])
        for corner in dict.fromkeys(options.corner or table.corners):
            if corner not in specified:
                raise ToolError(f"--corner {corner} is not in the specification ({', '.join(specified)})")
            if corner not in table.corners:
                raise ToolError(f"{table.path}: the table has no column for corner {corner}")
            plan.append((cell, kind, corner, table))

    # Benches
    work = []
    for cell, kind, corner, table in plan:
        work += benches.benches(cell, kind, specified[corner], options.netlists, table.values["toggle"][corner])
    print(f"remeasure: {len(work)} runs, {options.jobs} at a time, in {options.runs}", flush=True)
    outcomes, errors, seconds = runner.run_all(work, options.runs, options.jobs)
    minutes = seconds / 60
    if errors:
        for error in errors:
            print(f"error: {error}", file=sys.stderr, flush=True)
        print(f"remeasure: {len(errors)} of {len(work)} runs failed; {minutes:.1f} CPU minutes", flush=True)
        return 2

    # Measure and compare
    compared = differ = 0
    failures = []
    for cell, kind, corner, table in plan:
        mine = {outcome.bench.name: outcome for outcome in outcomes if outcome.bench.cell == cell and outcome.bench.corner == corner}
        try:
            figures, toggles = measure(kind, mine)
        except waves.MeasureError as error:
            failures.append(f"{cell} at {corner}: {error}")
            continue
        differ += check_arcs(cell, corner, table)
        differ += compare(cell, corner, table, figures, toggles)
        compared += len(table.units)

    # Summary
    print(f"remeasure: {compared} entries compared, {len(work)} runs, {minutes:.1f} CPU minutes", flush=True)
    if failures:
        for failure in failures:
            print(f"error: {failure}", file=sys.stderr, flush=True)
        return 2
    if differ:
        print(f"remeasure: {differ} {'entry differs' if differ == 1 else 'entries differ'} from the datasheet", flush=True)
        return 1
    return 0

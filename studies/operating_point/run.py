"""Operating-point start study."""

import argparse
import hashlib
import math
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from cml_slices import characterise, library, spice
from cml_slices.spice import logical_lines

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "operating_point"
REPORT = ROOT / "studies" / "operating_point" / "report.md"
BENCHES = ROOT / "benches"
BIAS = "cml_bias"

# The four starts: a label, a shunt on every node, a nodeset on every VB net
STARTS = {
    "a": ("rshunt and nodeset", True, True),
    "b": ("rshunt alone", True, False),
    "c": ("nodeset alone", False, True),
    "d": ("neither", False, False),
}
RSHUNT = "1e9"
VB_START = 1.45

# Runs at once; the project allows no more
JOBS = 3

# A transient deck runs this many of its own time steps past its operating point
TRAN_STEPS = 10

# Converged starts whose VB differs by more than this found another operating point
VB_AGREE = 1e-3

# The lines of ngspice's operating-point ladder, in the order it tries them: a rung, its start, its success, its failures
LADDER = (
    ("dynamic gmin stepping", "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed",
     ("Warning: Dynamic gmin stepping failed",)),
    ("true gmin stepping", "Note: Starting true gmin stepping", "Note: True gmin stepping completed",
     ("Warning: True gmin stepping failed",)),
    ("source stepping", "Note: Starting source stepping", "Note: Source stepping completed",
     ("Warning: source stepping failed",)),
    ("transient op", "Note: Transient op started", "Note: Transient op finished successfully",
     ("Error: Transient op failed, timestep too small", "Error: Transient op failed, cause unrecorded")),
)
GAVE_UP = "Error: The operating point could not be simulated successfully."
DIRECT = "direct Newton"

# Analysis commands of a control block
ANALYSES = {"op", "tran", "dc", "ac", "noise", "pz", "sens", "tf", "disto", "pss", "sp", "run"}


class StudyError(Exception):
    """A deck, log or run that the study cannot use."""


# Log reader
def _messages():
    """Return each ladder line with its rung index and verdict."""
    found = {GAVE_UP: (None, "gave up")}
    for index, (_, started, completed, failures) in enumerate(LADDER):
        found[started] = (index, "started")
        found[completed] = (index, "completed")
        for failure in failures:
            found[failure] = (index, "failed")
    return found


MESSAGES = _messages()

# ngspice writes these lines to stderr unbuffered and its stdout in blocks, so in one log file a
# line can begin in the middle of a stdout line; each still ends its own line.
MESSAGE = re.compile("(" + "|".join(re.escape(text) for text in sorted(MESSAGES, key=len, reverse=True)) + r")(\n|$)")
UNKNOWN = re.compile(r"(Note|Warning|Error): [^\n]*(stepping|Transient op|operating point)[^\n]*")
FINISHED = re.compile(r"ngspice-\S+ done")


@dataclass
class Log:
    """What one log tells of its operating point."""

    method: str
    converged: bool
    figures: dict


def read_log(text):
    """Return the method, convergence and printed figures of an ngspice log of one operating point."""
    if not text.strip():
        raise StudyError("the log is empty")

    # Take the ladder lines out, which also mends the stdout lines they split
    events = [MESSAGES[match.group(1)] for match in MESSAGE.finditer(text)]
    rest = MESSAGE.sub("", text)
    unknown = UNKNOWN.search(rest)
    if unknown:
        raise StudyError(f"unknown operating-point line: {unknown.group(0).strip()!r}")
    if "Circuit: " not in rest or "Doing analysis at TEMP" not in rest:
        raise StudyError("the log names no circuit or no analysis; it is not an ngspice run of a deck")
    if not FINISHED.search(rest):
        raise StudyError("the log ends before ngspice finished")

    # Walk the ladder: each rung starts after the last one failed, and ends in a verdict
    gave_up = sum(verdict == "gave up" for _, verdict in events)
    steps = [(rung, verdict) for rung, verdict in events if rung is not None]
    open_rung, last, ended = None, -1, None
    for rung, verdict in steps:
        if ended is not None and ended[1]:
            raise StudyError(f"{LADDER[rung][0]} after the operating point was found; the log holds more than one")
        if verdict == "started":
            if open_rung is not None:
                raise StudyError(f"{LADDER[rung][0]} started inside {LADDER[open_rung][0]}")
            if rung <= last:
                raise StudyError(f"{LADDER[rung][0]} started again; the log holds more than one operating point")
            open_rung, last = rung, rung
        else:
            if open_rung != rung:
                raise StudyError(f"a verdict of {LADDER[rung][0]}, which had not started")
            open_rung, ended = None, (rung, verdict == "completed")
    if open_rung is not None:
        raise StudyError(f"the log ends inside {LADDER[open_rung][0]}, with no verdict")

    # Name the method
    if ended is None:
        method, converged = DIRECT, gave_up == 0
    else:
        method, converged = LADDER[ended[0]][0], ended[1]
    if converged and gave_up:
        raise StudyError(f"{method} completed, yet ngspice says the operating point failed")
    if not converged and not gave_up:
        raise StudyError(f"{method} failed and the log ends without ngspice's verdict on the operating point")
    if gave_up > 1:
        raise StudyError("the log holds more than one operating point")

    # Figures that the run printed
    figures = {}
    for line in rest.splitlines():
        match = spice.VALUE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if converged:
        error = spice.ERROR.search(rest)
        if error:
            raise StudyError(f"ngspice failed after its operating point: {error.group(0).strip()}")
    return Log(method, converged, figures)


@dataclass
class Run:
    """One run of one deck at one corner from one start."""

    method: str
    converged: bool
    seconds: float
    vb: tuple = ()
    error: str = ""


def read_cpu(path):
    """Return the CPU seconds that cml_slices.spice.simulate wrote beside a log."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no {path.name}: the run's CPU seconds are missing")
    text = path.read_text().strip()
    try:
        seconds = float(text)
    except ValueError:
        raise StudyError(f"{path.name} holds {text[:40]!r}, not a number of seconds") from None
    if not math.isfinite(seconds) or seconds < 0:
        raise StudyError(f"{path.name} holds {seconds}, not a number of seconds")
    return seconds


def read_run(folder):
    """Return the method, convergence, CPU seconds and VB of the run in a folder."""
    folder = Path(folder)
    path = folder / "run.log"
    if not path.is_file():
        raise StudyError("no run.log")
    log = read_log(path.read_text(errors="replace"))
    seconds = read_cpu(folder / "run.cpu")
    names = sorted((name for name in log.figures if name.startswith("vb_start_")), key=lambda name: int(name.rsplit("_", 1)[1]))
    if log.converged and not names:
        raise StudyError("the run converged but printed no VB")
    return Run(log.method, log.converged, seconds, tuple(log.figures[name] for name in names))


# Pick
def ranking(runs, points):
    """Return the starts that converge at every point, cheapest first, each with its CPU seconds in all.

    runs maps each start to its runs by point (a corner, or a deck and a corner)."""
    found = []
    for start, by_point in runs.items():
        missing = [point for point in points if point not in by_point]
        if missing:
            raise StudyError(f"start {start} has no run at {', '.join(map(str, missing))}")
        if all(by_point[point].converged for point in points):
            found.append((start, sum(by_point[point].seconds for point in points)))

    # Sort by CPU; a tie keeps the starts' order
    return sorted(found, key=lambda pair: pair[1])


def cheapest(runs, points):
    """Return the start that converges at every point for the least CPU in all, or None."""
    ranked = ranking(runs, points)
    return ranked[0][0] if ranked else None


# Deck edits
def bias_nets(lines, ports):
    """Return the VB net of each top-level cml_bias instance of a deck, in order."""
    if "VB" not in ports:
        raise StudyError(f"{BIAS} has no port VB")
    at, nets, depth, control = ports.index("VB"), [], 0, False
    for line in lines[1:]:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth -= 1
        elif head == ".control":
            control = True
        elif head == ".endc":
            control = False
        elif head.startswith("x") and depth == 0 and not control:
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes and nodes[-1].lower() == BIAS:
                if len(nodes) - 1 != len(ports):
                    raise StudyError(f"{words[0]} gives {len(nodes) - 1} nodes to {BIAS}, which has {len(ports)} ports")
                nets.append(nodes[at].lower())
    if not nets:
        raise StudyError(f"the deck has no top-level {BIAS}")
    return list(dict.fromkeys(nets))


NODESET_ENTRY = re.compile(r"v\(\s*([^)\s]+)\s*\)\s*=\s*(\S+)", re.I)
RSHUNT_ENTRY = re.compile(r"\brshunt\s*=\s*[^\s,]+,?", re.I)


@dataclass
class Start:
    """What start a deck makes as written: its rshunt options and its nodesets on VB nets."""

    rshunt: list
    nodeset: list

    def letter(self, nets):
        """Return the study's name of the deck's own start, or 'mixed'."""
        shunt = self.rshunt == [RSHUNT]
        if self.rshunt and not shunt:
            return "mixed"
        every = sorted({net for net, _ in self.nodeset}) == sorted(set(nets))
        if self.nodeset and not every or any(not math.isclose(float(value), VB_START) for _, value in self.nodeset):
            return "mixed"
        for key, (_, with_shunt, with_nodeset) in STARTS.items():
            if with_shunt == shunt and with_nodeset == every:
                return key
        return "mixed"


def strip_start(lines, nets):
    """Return a deck's lines without rshunt options and without nodesets on VB nets, and the start they made."""
    out, found = [], Start([], [])
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head in (".option", ".options", ".opt"):
            body = line.split(None, 1)[1] if len(words) > 1 else ""
            found.rshunt += [match.group(0).split("=", 1)[1].strip(" ,") for match in RSHUNT_ENTRY.finditer(body)]
            body = RSHUNT_ENTRY.sub("", body).strip()
            if body:
                out.append(f"{words[0]} {body}")
            continue
        if head == ".nodeset":
            body = line.split(None, 1)[1] if len(words) > 1 else ""
            entries = NODESET_ENTRY.findall(body)
            leftover = NODESET_ENTRY.sub("", body).strip()
            if leftover:
                raise StudyError(f"unparsed .nodeset entry {leftover!r}")
            found.nodeset += [(net.lower(), value) for net, value in entries if net.lower() in nets]
            kept = [f"v({net})={value}" for net, value in entries if net.lower() not in nets]
            if kept:
                out.append(".nodeset " + " ".join(kept))
            continue
        out.append(line)
    return out, found


def with_start(lines, key, nets):
    """Return a stripped deck's lines with one of the study's starts put in after the title."""
    _, shunt, nodeset = STARTS[key]
    added = []
    if shunt:
        added.append(f".option rshunt={RSHUNT}")
    if nodeset:
        added.append(".nodeset " + " ".join(f"v({net})={VB_START}" for net in nets))
    return [lines[0], *added, *lines[1:]]


def control_block(lines):
    """Return the indices of a deck's one .control line and its .endc."""
    begins = [at for at, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [at for at, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise StudyError("the deck needs exactly one .control block")
    for line in lines[1:begins[0]] + lines[ends[0] + 1:]:
        words = line.split()
        if words and words[0].lower().lstrip(".") in ANALYSES and words[0].startswith("."):
            raise StudyError(f"an analysis outside the control block: {line.strip()!r}")
    return begins[0], ends[0]


def is_analysis(line):
    words = line.split()
    return bool(words) and words[0].lower() in ANALYSES


def vb_lines(nets, transient):
    """Return control lines that print each VB net at the operating point."""
    index = "[0]" if transient else ""
    lines = []
    for at, net in enumerate(nets):
        lines += [f"let vb_start_{at} = v({net}){index}", f"print vb_start_{at}"]
    return lines


def short_transient(line):
    """Return a tran line cut to TRAN_STEPS of its own time step."""
    words = line.split()
    if len(words) < 3 or any(word.lower() == "uic" for word in words):
        raise StudyError(f"cannot cut {line.strip()!r}")
    try:
        step = float(words[1])
        start = float(words[3]) if len(words) > 3 else 0.0
    except ValueError:
        raise StudyError(f"cannot read the time step of {line.strip()!r}") from None
    stop = TRAN_STEPS * step
    if start >= stop:
        raise StudyError(f"{line.strip()!r} starts saving after {TRAN_STEPS} steps")
    return " ".join([words[0], words[1], f"{stop:.6e}", *words[3:]])


def cut(lines, nets, how):
    """Return a deck whose control block runs only its operating point, with VB printed.

    how is 'tran' (a transient deck, run for TRAN_STEPS steps), 'op' (a deck whose one analysis
    is op) or 'first' (a bench: its control lines up to its first analysis, which becomes op)."""
    begin, end = control_block(lines)
    body = lines[begin + 1:end]
    analyses = [at for at, line in enumerate(body) if is_analysis(line)]
    if not analyses:
        raise StudyError("the control block runs no analysis")
    first = analyses[0]
    head = body[first].split()[0].lower()
    if how == "tran":
        if len(analyses) != 1 or head != "tran":
            raise StudyError("a transient deck must run one tran and nothing else")
        # Save VB too: the deck saves only the vectors it measures.
        saved = "save " + " ".join(f"v({net})" for net in nets)
        body = body[:first] + [saved, short_transient(body[first])] + vb_lines(nets, True) + body[first + 1:]
    elif how == "op":
        if len(analyses) != 1 or head != "op":
            raise StudyError("an operating-point deck must run one op and nothing else")
        body = body[:first + 1] + vb_lines(nets, False) + body[first + 1:]
    elif how == "first":
        body = body[:first] + ["op"] + vb_lines(nets, False) + ["quit"]
    else:
        raise StudyError(f"unknown cut {how!r}")
    return lines[:begin + 1] + body + lines[end:]


# Decks
@dataclass
class Deck:
    """One deck at one corner, as its maker writes it, and how the study cuts it."""

    name: str
    slug: str
    corner: str
    text: str
    how: str


class _Written(Exception):
    """Carries the deck that characterise.py was about to run."""

    def __init__(self, deck):
        super().__init__("deck written")
        self.deck = deck


_CAPTURE = threading.Lock()


def written(call):
    """Return the deck that a characterise.py function writes, without running it."""

    def capture(deck, folder):
        raise _Written(deck)

    with _CAPTURE:
        real, spice.simulate = spice.simulate, capture
        try:
            call()
        except _Written as found:
            return found.deck
        finally:
            spice.simulate = real
    raise StudyError("characterise.py ran no deck")


def cell_decks(cell_name, corner):
    """Return a delay, a setup-and-hold and a leakage deck of a cell at a corner, as characterise.py writes them."""
    cells = {cell.name: cell for cell in library.read()}
    if cell_name not in cells:
        raise StudyError(f"no cell {cell_name} in the library")
    # The setup's run folder stays empty: the decks are written, not run.
    setup = characterise.prepare(cells[cell_name], corner, runs=RUNS / "unused", extracted=EXTRACTED)
    decks = []

    # Delay: the last deck of the cell's timing decks, nine copies; the loads only size capacitors,
    # which the operating point does not see, so a cell of no input capacitance gives them.
    loads = characterise.load_index(characterise.typical_load(0.0))
    name, copies, stop = characterise.delay_decks(setup, loads)[-1]
    text = written(lambda: characterise.transient(setup, name, copies, stop, RUNS / "unused"))
    decks.append(Deck(f"{cell_name} delay ({name})", f"{cell_name}-delay", corner, text, "tran"))

    # Setup and hold: the first deck of the setup bracket, four copies
    if setup.logic.kind == "buffer":
        print(f"== {cell_name} is a buffer and has no setup-and-hold deck", flush=True)
    else:
        races = [race for race in characterise.races(setup.logic) if race.kind == "setup"]
        doubled = [race for race in races for _ in (0, 1)][:characterise.RACE_COPIES]
        gaps = [characterise.BRACKET, -characterise.BRACKET] * (characterise.RACE_COPIES // 2)
        copies, stop = characterise.race_deck(setup.logic, doubled, gaps)
        text = written(lambda: characterise.transient(setup, "setup bracket", copies, stop, RUNS / "unused", characterise.RACE_STEP))
        decks.append(Deck(f"{cell_name} setup and hold (setup bracket)", f"{cell_name}-setup", corner, text, "tran"))

    # Leakage: one copy a legal input state
    text = written(lambda: characterise.leakage(setup))
    decks.append(Deck(f"{cell_name} leakage", f"{cell_name}-leakage", corner, text, "op"))
    return decks


def bench_deck(name, corner):
    """Return a bench deck at a corner as cml_slices.spice.compose writes it, with every extracted netlist."""
    netlists = sorted(EXTRACTED.glob("*.spice"))
    if not netlists:
        raise StudyError(f"no netlists in {shown(EXTRACTED)}")
    bench = BENCHES / f"{name}.sp"
    if not bench.is_file():
        raise StudyError(f"no bench {shown(bench)}")
    text = spice.compose(bench, spice.corners()[corner], netlists)
    return Deck(f"bench {name}", f"bench-{name}", corner, text, "first")


def start_decks(deck, ports):
    """Return the deck's own start and its text from each of the study's starts, cut to its operating point."""
    lines = logical_lines(deck.text)
    nets = bias_nets(lines, ports)
    stripped, own = strip_start(lines, nets)
    cut_lines = cut(stripped, nets, deck.how)
    return own.letter(nets), {key: "\n".join(with_start(cut_lines, key, nets)) + "\n" for key in STARTS}


# Runs
def run_one(text, folder):
    """Run one deck in a fresh folder and read it; a run that cannot be read comes back with its error."""
    if folder.exists():
        shutil.rmtree(folder)
    try:
        spice.simulate(text, folder)
    except spice.SimulationError:
        # A failed operating point makes ngspice print errors; the log tells what happened.
        pass
    try:
        return read_run(folder)
    except StudyError as error:
        return Run("unreadable", False, math.nan, (), str(error))


def shown(path):
    """Return a path relative to the project's root where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def describe(run):
    if run.error:
        return f"error: {run.error}"
    state = "converged" if run.converged else "FAILED"
    return f"{run.method}, {state}, {run.seconds:.2f} s" + (f", VB {run.vb[0]:.4f} V" if run.vb else "")


# Report
def cell_text(run):
    if run.error:
        return "unreadable"
    text = run.method if run.converged else f"failed in {run.method}"
    return f"{text}, {run.seconds:.1f} s"


def agreement(runs, corners):
    """Return the largest spread of VB over converged starts at any corner, and where."""
    worst = (0.0, None)
    for corner in corners:
        found = [run.vb for run in (runs[key][corner] for key in STARTS) if run.converged and run.vb]
        for at in range(min(map(len, found), default=0)):
            values = [vb[at] for vb in found]
            spread = max(values) - min(values)
            if spread > worst[0]:
                worst = (spread, corner)
    return worst


# How each kind of deck is cut to its operating point
CUTS = {
    "tran": f"its transient stopped after {TRAN_STEPS} of its own time steps, so that its .ic still set the start",
    "op": "run as written: its one analysis is op",
    "first": "its control block cut to its first analysis, run as op",
}


def label(key):
    return f"({key}) {STARTS[key][0]}"


def runner_up(runs, points, where):
    """Return a sentence on the second cheapest start, or nothing."""
    ranked = ranking(runs, points)
    if len(ranked) < 2:
        return ""
    (first, least), (key, total) = ranked[:2]
    more = 100 * (total / least - 1) if least > 0 else math.inf
    same = all(runs[first][point].method == runs[key][point].method for point in points)
    return f" Next is {label(key)}, {more:.0f} % more" + (f", by the same method {where}." if same else ".")


def write_report(path, stamp, warnings, decks, results, owns, corners):
    """Write the report: a table a deck, then the pick over groups of decks."""
    lines = ["# Operating-point starts", "", stamp, ""]
    lines += [f"**{warning}**" for warning in warnings] + ([""] if warnings else [])
    lines += [
             "Each entry is the method by which ngspice found the operating point and the run's CPU seconds. "
             "A run that did not converge reads 'failed in' the last method that ngspice tried. The total adds the corners. "
             "A start wins a deck when it converges at every corner for the least total.", "",
             "| Deck | How it is cut |", "|---|---|"]
    lines += [f"| {name} | {CUTS[how]} |" for name, how in decks.items()]
    lines.append("")
    picks = {}
    for name in decks:
        runs = results[name]
        lines += [f"## {name}", "", "| Start | " + " | ".join(corners) + " | Total CPU (s) |",
                  "|---|" + "---|" * len(corners) + "---|"]
        for key in STARTS:
            total = sum(runs[key][corner].seconds for corner in corners)
            own = " (the deck as written)" if all(owns[name][corner] == key for corner in corners) else ""
            lines.append(f"| {label(key)}{own} | " + " | ".join(cell_text(runs[key][corner]) for corner in corners)
                         + f" | {total:.1f} |")
        picks[name] = cheapest(runs, corners)
        spread, where = agreement(runs, corners)
        lines += ["", f"Cheapest start that converges at every corner: {label(picks[name]) if picks[name] else 'none'}."
                  + runner_up(runs, corners, "at every corner")]
        note = f"The converged starts agree on VB within {spread * 1e3:.2f} mV"
        if spread > VB_AGREE:
            note = f"The converged starts disagree on VB by {spread * 1e3:.1f} mV at {where}, more than {VB_AGREE * 1e3:g} mV"
        lines += [note + ".", ""]
        mixed = sorted({owns[name][corner] for corner in corners} - set(STARTS))
        if mixed:
            lines += ["The deck as written makes none of the four starts: it sets some VB nets or another rshunt.", ""]

    # Pick over groups of decks
    groups = [("the characterisation decks", [name for name in decks if not name.startswith("bench ")]),
              ("the benches", [name for name in decks if name.startswith("bench ")]),
              ("every deck", list(decks))]
    lines += ["## Over several decks", "", "| Start | " + " | ".join(group for group, names in groups if names) + " |",
              "|---|" + "---|" * sum(1 for _, names in groups if names)]
    summary = {}
    for group, names in groups:
        if not names:
            continue
        runs = {key: {(name, corner): results[name][key][corner] for name in names for corner in corners} for key in STARTS}
        points = [(name, corner) for name in names for corner in corners]
        summary[group] = (cheapest(runs, points), runner_up(runs, points, "in every run"))
    for key in STARTS:
        cells = []
        for group, names in groups:
            if not names:
                continue
            every = all(results[name][key][corner].converged for name in names for corner in corners)
            total = sum(results[name][key][corner].seconds for name in names for corner in corners)
            cells.append(f"{total:.1f} s" + ("" if every else ", fails somewhere"))
        lines.append(f"| {label(key)} | " + " | ".join(cells) + " |")
    lines.append("")
    for group, (pick, next_one) in summary.items():
        lines.append(f"Cheapest start that converges in {group} at every corner: {label(pick) if pick else 'none'}.{next_one}")
    path.write_text("\n".join(lines) + "\n")
    return picks, {group: pick for group, (pick, _) in summary.items()}


def netlists():
    """Return the first 12 hex digits of the SHA-256 of each extracted netlist, by name."""
    return {path.name: hashlib.sha256(path.read_bytes()).hexdigest()[:12] for path in sorted(EXTRACTED.glob("*.spice"))}


def head_commit():
    """Return the short commit of the tree, or 'unknown'."""
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        return found.stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def main(argv=None):
    """Run each deck at each corner from each start and write the report."""
    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("--cell", default="cml_dff_1", help="the logic cell whose characterisation decks are run")
    parser.add_argument("--corners", nargs="+", help="corners of the specification; all of them by default")
    parser.add_argument("--benches", nargs="*", default=["bias", "vce", "startup"], help="benches/NAME.sp to run too")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once, at most {JOBS}")
    parser.add_argument("--report", type=Path, default=REPORT)
    arguments = parser.parse_args(argv)
    try:
        known = spice.corners()
        corners = arguments.corners or list(known)
        unknown = [corner for corner in corners if corner not in known]
        if unknown:
            raise StudyError(f"no corner {', '.join(unknown)}; the specification has {', '.join(known)}")
        if not 1 <= arguments.jobs <= JOBS:
            raise StudyError(f"--jobs must be 1 to {JOBS}")
        spice.limit(arguments.jobs)
        ports = spice.subcircuit_ports(EXTRACTED / f"{BIAS}.spice", BIAS)
        before = netlists()

        # Write every deck from every start before any run
        print(f"== writing the decks of {arguments.cell} and of {len(arguments.benches)} benches at {', '.join(corners)}", flush=True)
        decks, jobs, owns = {}, [], {}
        for corner in corners:
            found = cell_decks(arguments.cell, corner) + [bench_deck(name, corner) for name in arguments.benches]
            for deck in found:
                own, texts = start_decks(deck, ports)
                decks.setdefault(deck.name, deck.how)
                owns.setdefault(deck.name, {})[corner] = own
                jobs += [(deck.name, corner, key, texts[key], RUNS / deck.slug / corner / key) for key in STARTS]
        print(f"== {len(jobs)} runs, {arguments.jobs} at once, in {shown(RUNS)}", flush=True)

        # Run them
        done = [0]
        lock = threading.Lock()

        def one(job):
            name, corner, key, text, folder = job
            run = run_one(text, folder)
            with lock:
                done[0] += 1
                print(f"[{done[0]}/{len(jobs)}] {name} at {corner}, {label(key)}: {describe(run)}", flush=True)
            return run

        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            runs = list(pool.map(one, jobs))
        results = {}
        for (name, corner, key, _, _), run in zip(jobs, runs):
            results.setdefault(name, {}).setdefault(key, {})[corner] = run

        # Report
        command = " ".join([".venv/bin/python studies/operating_point/run.py", "--cell", arguments.cell, "--corners", *corners,
                            "--benches", *arguments.benches])
        logs = [folder / "run.log" for *_, folder in jobs if (folder / "run.log").is_file()]
        version = next((match.group(0).removesuffix(" done") for path in logs
                        if (match := FINISHED.search(path.read_text(errors="replace")))), "ngspice")
        stamp = (f"Generated by `{command}` on commit {head_commit()} with {version} and the netlists in build/extracted, "
                 f"{BIAS}.spice of SHA-256 {before.get(f'{BIAS}.spice', 'none')}; run that command again rather than editing this file.")

        # Warn of unread runs and of netlists that changed under the runs
        errors = [job for job, run in zip(jobs, runs) if run.error]
        changed = sorted(name for name in set(before) | set(netlists()) if before.get(name) != netlists().get(name))
        warnings = []
        if errors:
            warnings.append(f"{len(errors)} of {len(jobs)} runs could not be read; this report is incomplete.")
        if changed:
            warnings.append(f"{', '.join(changed)} in build/extracted changed while the study ran; run it again.")
        picks, summary = write_report(arguments.report, stamp, warnings, decks, results, owns, corners)
        print(f"== wrote {shown(arguments.report)}", flush=True)
        for name, pick in picks.items():
            print(f"== {name}: {label(pick) if pick else 'no start converges at every corner'}", flush=True)
        for group, pick in summary.items():
            print(f"== {group}: {label(pick) if pick else 'no start converges everywhere'}", flush=True)
        for name, corner, key, _, folder in errors:
            print(f"error: {name} at {corner}, {label(key)}: unreadable run in {shown(folder)}", file=sys.stderr)
        if changed:
            print(f"error: {', '.join(changed)} in build/extracted changed while the study ran", file=sys.stderr)
        if errors or changed:
            return 1
    except (StudyError, characterise.CharacteriseError, spice.NetlistError, spice.SimulationError, library.LibraryError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

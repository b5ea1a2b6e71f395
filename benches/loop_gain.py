"""Loop gain of cml_bias."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from cml_slices import spice
from cml_slices.spice import logical_lines

# The cell, its copy with the loop broken, and the break
BIAS = "cml_bias"
COPY = "cml_bias_loop"
HELPER = "xqh"
DRIVE = "loop_drive"
LOAD = "loop_load"

# Unit tails on VB in each case: one cml_buf_1, and with 64 tails also tails63 of
# benches/tails63.inc, which draws the VB current of 63 more (studies/multiplied_tail).
TAILS = (1, 64)
MULTIPLIED = Path(__file__).resolve().parent / "tails63.inc"

# L1 low level of the tails' A_N input below VCC, in volts
L1_LOW = 0.3

# AC sweep: from well below the dominant pole to past every pole that the models hold
START_HZ = 1e3
STOP_HZ = 1e11
POINTS_PER_DECADE = 40

# Raw file of both injections, one plot each
RAW = "loop.raw"

# Largest error of an injection source's own equation in the raw file. At the base break ngspice's
# AC solution held the injected ampere to 1.6e-6 near the crossover; a wrong plot is off by 1 or more.
INJECTION_TOLERANCE = 1e-4


class LoopError(Exception):
    """A netlist, raw file or loop gain that the bench cannot measure."""


# Netlist


def subcircuit(text, name):
    """Return the lines of one subcircuit, from .subckt to .ends; fail on none, two or a nested one."""
    found = []
    reading = None
    kept = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if reading is not None:
                raise LoopError(f"a subcircuit is nested in {reading}: {line}")
            reading = words[1] if len(words) > 1 else "?"
            kept = [line] if reading.lower() == name.lower() else None
        elif keyword == ".ends":
            if reading is None:
                raise LoopError(f".ends outside a subcircuit: {line}")
            if kept is not None:
                found.append(kept + [line])
            reading, kept = None, None
        elif kept is not None:
            kept.append(line)
    if reading is not None:
        raise LoopError(f"subcircuit {reading} has no .ends")
    if not found:
        raise LoopError(f"the netlist holds no subcircuit {name}")
    if len(found) > 1:
        raise LoopError(f"the netlist holds {len(found)} subcircuits named {name}")
    return found[0]


def broken_copy(lines, name=COPY):
    """Return a copy of the cml_bias subcircuit broken at QH's base, with two new last ports.

    DRIVE is the net that the base stopper RH drives, and LOAD is QH's base. Both of QH's
    paths to VB, its emitter and its collector through RP, lie on the loaded side, so the
    break cuts every path of the loop.
    """
    words = lines[0].split()
    ports = []
    for word in words[2:]:
        if "=" in word:
            break
        ports.append(word)
    used = {word.lower() for line in lines[1:] for word in line.split()}
    for new in (DRIVE, LOAD):
        if new in used:
            raise LoopError(f"{words[1]} already uses the name {new}")

    # Find QH and move its base to the new port
    helpers = [index for index, line in enumerate(lines) if line.split() and line.split()[0].lower() == HELPER]
    if len(helpers) != 1:
        raise LoopError(f"{words[1]} holds {len(helpers)} instances named {HELPER.upper()}, not one")
    index = helpers[0]
    device = lines[index].split()
    if len(device) < 6:
        raise LoopError(f"{HELPER.upper()} has fewer than four terminals: {lines[index]}")
    base = device[2]
    if base.lower() in [port.lower() for port in ports]:
        raise LoopError(f"{HELPER.upper()}'s base is on the port {base}; the bench breaks the loop inside the cell")
    device[2] = LOAD

    # Write the copy under its own name, with the base net as DRIVE
    header = [".subckt", name, *ports, base, LOAD, *words[2 + len(ports):]]
    copy = [f"* {words[1]} with {HELPER.upper()}'s base taken off {base} to the port {LOAD}, written by benches/loop_gain.py",
            " ".join(header)]
    for number, line in enumerate(lines[1:-1], start=1):
        copy.append(" ".join(device) if number == index else line)
    copy.append(f".ends {name}")
    return "\n".join(copy) + "\n"


# Deck
def frequencies():
    """Return the frequencies of the bench's AC sweep, as ngspice steps them."""
    decades = np.log10(STOP_HZ / START_HZ)
    count = int(round(decades * POINTS_PER_DECADE)) + 1
    return START_HZ * 10 ** (np.arange(count) / POINTS_PER_DECADE)


def deck(header, netlists, copy):
    """Return the deck: one broken cml_bias for each tail count, two AC runs, both written to RAW."""
    lines = [f"loop gain bench of {BIAS}, broken at QH's base",
             f".include {header}",
             *[f".include {netlist}" for netlist in netlists],
             f".include {copy}",
             f".include {MULTIPLIED}",
             "",
             "* Supply and tail inputs, A high at L1",
             "vsupply vcc 0 {vdd}",
             "vhigh vcc in 0",
             f"vlow vcc in_n {L1_LOW}"]
    for tails in TAILS:
        lines += ["",
                  f"* {tails} unit tail{'s' if tails > 1 else ''}; RH drives the break through a 0 V probe",
                  f"xbias{tails} vcc 0 vb{tails} drive{tails} load{tails} {COPY}",
                  f"vprobe{tails} drive{tails} inject{tails} 0",
                  f"vinject{tails} inject{tails} load{tails} dc 0 ac 1",
                  f"iinject{tails} 0 inject{tails} dc 0 ac 0"]
        lines.append(f"xtail{tails} in in_n y{tails} y{tails}_n vcc 0 vb{tails} cml_buf_1")
        if tails > 1:
            lines.append(f"xtail{tails}_more in in_n vcc vb{tails} tails63")

    # Voltage injection, then current injection; both plots go to one raw file
    sweep = f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
    voltages = " ".join(f"v(drive{tails}) v(load{tails})" for tails in TAILS)
    currents = " ".join(f"i(vprobe{tails}) i(vinject{tails})" for tails in TAILS)
    lines += ["",
              ".control",
              "set filetype=ascii",
              "set appendwrite",
              "* Voltage injection",
              sweep,
              f"write {RAW} {voltages}",
              "* Current injection",
              *[f"alter vinject{tails} acmag=0" for tails in TAILS],
              *[f"alter iinject{tails} acmag=1" for tails in TAILS],
              sweep,
              f"write {RAW} {currents}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# Raw file
def read_ac_raw(path):
    """Return the plots of an ngspice ASCII raw file of complex data, each a dict of vectors by lower-case name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise LoopError(f"no raw file {path}") from None
    except UnicodeDecodeError:
        raise LoopError(f"{path} is not an ASCII raw file") from None
    plots = []
    at = 0
    while at < len(lines):
        if not lines[at].strip():
            at += 1
            continue

        # Header lines up to the variable list
        header = {}
        while at < len(lines) and lines[at].strip() != "Variables:":
            key, colon, value = lines[at].partition(":")
            if not colon:
                raise LoopError(f"{path}:{at + 1}: garbled header line {lines[at]!r}")
            header[key.strip()] = value.strip()
            at += 1
        try:
            count = int(header["No. Variables"])
            points = int(header["No. Points"])
        except (KeyError, ValueError):
            raise LoopError(f"{path}: a plot has no variable or point count") from None
        if header.get("Flags") != "complex":
            raise LoopError(f"{path}: flags {header.get('Flags')!r}; an AC plot is complex")
        if count < 2 or points < 2:
            raise LoopError(f"{path}: a plot of {count} variables and {points} points")

        # Variable names
        names = []
        for offset in range(count):
            words = lines[at + 1 + offset].split() if at + 1 + offset < len(lines) else []
            if len(words) < 2 or words[0] != str(offset):
                raise LoopError(f"{path}: garbled variable line {offset} of a plot")
            names.append(words[1].lower())
        at += 1 + count
        if at >= len(lines) or lines[at].strip() != "Values:":
            raise LoopError(f"{path}: a plot's variable list is not followed by 'Values:'")
        at += 1

        # Values: a point number, then one re,im pair a variable
        need = points * (count + 1)
        words = []
        while at < len(lines) and len(words) < need:
            words += lines[at].split()
            at += 1
        if len(words) != need:
            raise LoopError(f"{path}: {len(words)} numbers where {points} points of {count} variables need {need}")
        table = np.zeros((points, count), dtype=complex)
        try:
            for point in range(points):
                row = words[point * (count + 1):(point + 1) * (count + 1)]
                if row[0] != str(point):
                    raise LoopError(f"{path}: point {point} is numbered {row[0]!r}")
                for column, word in enumerate(row[1:]):
                    real, comma, imaginary = word.partition(",")
                    if not comma:
                        raise LoopError(f"{path}: {word!r} is not a complex value")
                    table[point, column] = complex(float(real), float(imaginary))
        except ValueError:
            raise LoopError(f"{path}: a value is not a number") from None
        if not np.isfinite(table).all():
            raise LoopError(f"{path}: a value is not finite")
        if names[0] != "frequency" or np.any(table[:, 0].imag != 0) or np.any(np.diff(table[:, 0].real) <= 0) or table[0, 0].real <= 0:
            raise LoopError(f"{path}: a plot's first vector is not a rising frequency")
        plots.append({name: table[:, index] for index, name in enumerate(names)})
    if not plots:
        raise LoopError(f"{path} holds no plot")
    return plots


def _plot(plots, names, path):
    """Return the one plot that holds every name."""
    holding = [plot for plot in plots if all(name in plot for name in names)]
    if len(holding) != 1:
        raise LoopError(f"{path}: {len(holding)} plots hold {', '.join(names)}, not one")
    return holding[0]


# Loop gain
def injections(plots, tails, path=RAW):
    """Return the frequency and the voltage and current loop gains Tv and Ti of one tail case."""
    drive, load, probe, source = f"v(drive{tails})", f"v(load{tails})", f"i(vprobe{tails})", f"i(vinject{tails})"
    voltage = _plot(plots, ["frequency", drive, load], path)
    current = _plot(plots, ["frequency", probe, source], path)
    frequency = voltage["frequency"].real
    if len(current["frequency"]) != len(frequency) or np.any(current["frequency"].real != frequency):
        raise LoopError(f"{path}: the two injections were swept over different frequencies")

    # Check each injection: v(drive) - v(vb) = 1 V, and the source adds 1 A at the break
    if np.max(np.abs(voltage[drive] - voltage[load] - 1)) > INJECTION_TOLERANCE:
        raise LoopError(f"{path}: v(drive{tails}) - v(load{tails}) is not the 1 V injection; the plots are not the bench's")
    if np.max(np.abs(current[source] - current[probe] - 1)) > INJECTION_TOLERANCE:
        raise LoopError(f"{path}: i(vinject{tails}) - i(vprobe{tails}) is not the 1 A injection; the plots are not the bench's")

    # RH's end is the driving side, QH's base the loaded side
    with np.errstate(divide="ignore", invalid="ignore"):
        voltage_gain = -voltage[drive] / voltage[load]
        current_gain = -current[probe] / current[source]
    if not (np.isfinite(voltage_gain).all() and np.isfinite(current_gain).all()):
        raise LoopError(f"{path}: an injection gives a loop gain that is not finite")
    return frequency, voltage_gain, current_gain


def combine(voltage_gain, current_gain):
    """Return the loop gain T = (Tv Ti - 1) / (Tv + Ti + 2) of Middlebrook's double injection."""
    voltage_gain = np.asarray(voltage_gain, dtype=complex)
    current_gain = np.asarray(current_gain, dtype=complex)
    with np.errstate(divide="ignore", invalid="ignore"):
        loop = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
    if not np.isfinite(loop).all():
        raise LoopError("the two injections combine to a loop gain that is not finite")
    return loop


def _at(values, index, fraction):
    """Return a value between two neighbouring points, a fraction of the way from the first."""
    return values[index] + fraction * (values[index + 1] - values[index])


def margins(frequency, loop):
    """Return the unity-gain frequency, phase margin and gain margin of a loop gain over a sweep."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 2 or len(frequency) != len(loop) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError("the sweep needs at least two points at rising frequencies, one loop gain each")
    if not np.isfinite(loop).all() or np.any(loop == 0):
        raise LoopError("a loop gain is zero or not finite")
    gain = 20 * np.log10(np.abs(loop))
    logf = np.log10(frequency)

    # Phase, unwrapped from the low end of the sweep, where a negative-feedback loop gain is positive
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) >= 90:
        raise LoopError(f"the loop gain's phase is {phase[0]:.1f} degrees at {frequency[0]:.4g} Hz; "
                        "the loop is not negative feedback there, or an injection's sign is wrong")

    # Unity gain: exactly one crossing of 0 dB
    above = gain > 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    places = []
    for index in crossings:
        fraction = gain[index] / (gain[index] - gain[index + 1])
        places.append((index, fraction, 10 ** _at(logf, index, fraction)))
    if not places:
        raise LoopError(f"no unity-gain crossing from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz: "
                        f"the loop gain runs from {gain[0]:.1f} to {gain[-1]:.1f} dB")
    if len(places) > 1:
        listed = ", ".join(f"{place[2]:.4g} Hz" for place in places)
        raise LoopError(f"{len(places)} unity-gain crossings, at {listed}; the phase margin is not defined")
    index, fraction, unity = places[0]
    phase_margin = 180 + _at(phase, index, fraction)

    # Gain margin: the least over the crossings of -180 degrees (modulo 360), if any
    turns = np.floor((phase + 180) / 360)
    gain_margin, crossover = None, None
    for index in np.flatnonzero(turns[:-1] != turns[1:]):
        level = 360 * max(turns[index], turns[index + 1]) - 180
        fraction = (level - phase[index]) / (phase[index + 1] - phase[index])
        margin = -_at(gain, index, fraction)
        if gain_margin is None or margin < gain_margin:
            gain_margin, crossover = margin, 10 ** _at(logf, index, fraction)
    return {"unity_hz": unity, "phase_margin_deg": phase_margin, "gain_margin_db": gain_margin,
            "crossover_hz": crossover, "low_gain_db": gain[0]}


def least(values):
    """Return the key and value of the least of several figures; fail on none or one that is not a number."""
    values = dict(values)
    if not values:
        raise LoopError("no figure to pick from")
    if not all(isinstance(value, (int, float)) and np.isfinite(value) for value in values.values()):
        raise LoopError("a figure is not a number")
    key = min(values, key=lambda name: values[name])
    return key, values[key]


def case_name(tails):
    """Return the words for a tail case."""
    return "1 tail" if tails == 1 else f"{tails} tails"


def measure(path):
    """Return the margins of each tail case in a raw file of the bench."""
    plots = read_ac_raw(path)
    found = {}
    for tails in TAILS:
        frequency, voltage_gain, current_gain = injections(plots, tails, path)
        try:
            found[tails] = margins(frequency, combine(voltage_gain, current_gain))
        except LoopError as error:
            raise LoopError(f"{case_name(tails)}: {error}") from None
    return found


# Run
def _arguments(argv):
    """Return the command line's options."""
    parser = argparse.ArgumentParser(description="Measure the phase margin of cml_bias's loop by double injection at QH's base.")
    parser.add_argument("--dir", help="folder of the run (default $SIGNOFF_DIR)")
    parser.add_argument("--header", help="file of model lines (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", action="append", help="netlist with cml_bias and cml_buf_1, once or more (default $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", help="write the model lines of this corner with cml_slices.spice.header, in place of --header")
    parser.add_argument("--temp", type=float, help="temperature with --corner, in C (default the corner's)")
    parser.add_argument("--vdd", type=float, help="supply with --corner, in V (default the corner's)")
    return parser.parse_args(argv)


def _inputs(options):
    """Return the run's folder, header file and netlist files, from the options or sign-off's variables."""
    base = options.dir or os.environ.get("SIGNOFF_DIR")
    if not base:
        raise LoopError("no folder: give --dir or set SIGNOFF_DIR")
    folder = Path(base).resolve() / "loop"
    folder.mkdir(parents=True, exist_ok=True)
    if options.corner:
        corners = spice.corners()
        if options.corner not in corners:
            raise LoopError(f"no corner {options.corner}; the specification has {', '.join(corners)}")
        header = folder / "header.spice"
        header.write_text(spice.header(corners[options.corner], options.vdd, options.temp))
    else:
        header = options.header or os.environ.get("SIGNOFF_HEADER")
        if not header:
            raise LoopError("no model lines: give --header or --corner, or set SIGNOFF_HEADER")
        header = Path(header).resolve()
    netlists = options.netlist or os.environ.get("SIGNOFF_NETLIST", "").split()
    if not netlists:
        raise LoopError("no netlist: give --netlist or set SIGNOFF_NETLIST")
    netlists = [Path(netlist).resolve() for netlist in netlists]
    for path in [header, *netlists]:
        if not path.is_file():
            raise LoopError(f"no file {path}")
    return folder, header, netlists


def main(argv=None):
    """Run both injections and print the least phase margin; return the exit status."""
    options = _arguments(sys.argv[1:] if argv is None else argv)
    try:
        folder, header, netlists = _inputs(options)

        # Write the broken copy of cml_bias
        text = "\n".join(path.read_text() for path in netlists)
        copy = folder / f"{COPY}.spice"
        copy.write_text(broken_copy(subcircuit(text, BIAS)))
        print(f"* loop broken at QH's base; {', '.join(str(tails) for tails in TAILS)} unit tails; "
              f"{START_HZ:g} to {STOP_HZ:g} Hz, {POINTS_PER_DECADE} points a decade", flush=True)

        # Run both injections in one ngspice run
        (folder / RAW).unlink(missing_ok=True)
        print(f"* ngspice in {folder}", flush=True)
        spice.simulate(deck(header, netlists, copy), folder)
        seconds = (folder / "run.cpu").read_text().strip()
        found = measure(folder / RAW)
    except (LoopError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Echo each case, then the figure
    for tails, case in found.items():
        name = case_name(tails)
        print(f"* {name}: phase margin {case['phase_margin_deg']:.2f} degrees")
        print(f"* {name}: unity-gain frequency {case['unity_hz'] / 1e6:.4g} MHz")
        if case["gain_margin_db"] is None:
            print(f"* {name}: gain margin none; the phase stays above -180 degrees up to {STOP_HZ:g} Hz")
        else:
            print(f"* {name}: gain margin {case['gain_margin_db']:.2f} dB at {case['crossover_hz'] / 1e6:.4g} MHz")
        print(f"* {name}: loop gain {case['low_gain_db']:.2f} dB at {START_HZ:g} Hz")
    print(f"* ngspice CPU seconds {seconds}")
    try:
        tails, value = least({tails: case["phase_margin_deg"] for tails, case in found.items()})
    except LoopError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"* least phase margin with {case_name(tails)}")
    print(f"phase_margin_deg = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

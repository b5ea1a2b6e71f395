"""ngspice runs with the kit's models."""

import os
import re
import subprocess
import threading
import tomllib
from pathlib import Path

from .devices import kit_root

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "cml.limits.toml"
CONFIG = ROOT / "signoff" / "cml.toml"

# Model sections of each process letter pair and each bipolar or passive corner
MOS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
PASSIVE = {"typical": "typ", "wcs": "wcs", "bcs": "bcs"}

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|interrupted due to error|Timestep too small|Unable to open", re.M)


# ngspice runs at once, for callers that run decks from several threads
_RUNS = threading.BoundedSemaphore(os.cpu_count() or 1)


def limit(count):
    """Let at most `count` ngspice runs go at once."""
    global _RUNS
    if count < 1:
        raise ValueError("at least one ngspice run must be allowed")
    _RUNS = threading.BoundedSemaphore(count)


class SimulationError(Exception):
    """An ngspice run that failed or printed no figure."""


def corners(path=LIMITS):
    """Return the specification's corners by name."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table.get("corner", [])}


def options(path=CONFIG):
    """Return the simulator options of the sign-off configuration, as one .option line or none."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    text = table.get("spice", {}).get("options", "")
    if not isinstance(text, str):
        raise SimulationError(f"{path}: [spice] options is not a string")
    return f".option {text}" if text.strip() else ""


def _ngspice(folder):
    """Return a folder of the kit's ngspice set-up."""
    return Path(kit_root()) / "libs.tech" / "ngspice" / folder


def header(corner, vdd=None, temp=None):
    """Return the model lines, temperature and vdd of a corner."""
    models = _ngspice("models")
    process = corner.get("process", "tt")
    if process not in MOS:
        raise SimulationError(f"unknown process {process!r}")
    lines = [f"* {corner['name']}"]
    lines.append(f".lib {models}/cornerMOSlv.lib {MOS[process]}")
    lines.append(f".lib {models}/cornerMOShv.lib {MOS[process]}")
    for key, library, prefix in (("res", "cornerRES.lib", "res"), ("cap", "cornerCAP.lib", "cap"), ("hbt", "cornerHBT.lib", "hbt")):
        value = corner.get(key, "typical")
        if value not in PASSIVE:
            raise SimulationError(f"unknown {key} corner {value!r}")
        lines.append(f".lib {models}/{library} {prefix}_{PASSIVE[value]}")
    lines.append(f".lib {models}/cornerDIO.lib dio_{process}")
    lines.append(f".temp {corner['temp'] if temp is None else temp}")
    lines.append(f".param vdd={corner['vdd'] if vdd is None else vdd}")
    lines.append(options())
    return "\n".join(line for line in lines if line) + "\n"


def _startup(folder):
    """Write the start-up file that loads the kit's compiled models, one thread a run."""
    osdi = _ngspice("osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def logical_lines(text):
    """Return a netlist's lines with continuation lines joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


class NetlistError(Exception):
    """A netlist that cannot serve a deck."""


def subcircuit_ports(path, name):
    """Return the ports of a subcircuit that a netlist defines and closes with .ends."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"no netlist {path}; run make extract first") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read netlist {path}: {error}") from None

    # Find the definition, then its end
    lines = logical_lines(text)
    for at, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            for later in lines[at + 1:]:
                closing = later.split()
                if closing and closing[0].lower() == ".subckt":
                    break
                if closing and closing[0].lower() == ".ends":
                    return [word for word in words[2:] if "=" not in word]
            raise NetlistError(f"{path} opens subcircuit {name} but never closes it with .ends; it is truncated")
    if not text.strip():
        raise NetlistError(f"{path} is empty")
    raise NetlistError(f"{path} holds no subcircuit {name}; it is not a SPICE netlist of the cell")


def figures(text):
    """Return the figures an ngspice log prints as name = number; fail on errors."""
    error = ERROR.search(text)
    if error:
        raise SimulationError(f"ngspice failed: {error.group(0).strip()}")
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def simulate(deck, folder):
    """Run one deck in its own folder, one thread, and return its log; fail on an ngspice error."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    _startup(folder)
    path = folder / "run.sp"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with _RUNS, open(folder / "run.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)

    # Keep the run's CPU seconds beside its log
    (folder / "run.cpu").write_text(f"{usage.ru_utime + usage.ru_stime:.3f}\n")
    log = (folder / "run.log").read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited {process.returncode} in {folder}")
    error = ERROR.search(log)
    if error:
        raise SimulationError(f"ngspice failed in {folder}: {error.group(0).strip()}")
    return log


def run(deck, folder):
    """Run one deck in its own folder and return its printed figures."""
    log = simulate(deck, folder)
    found = figures(log)
    if not found:
        raise SimulationError(f"ngspice printed no figure in {folder}")
    return found


def compose(bench, corner, netlists, vdd=None, temp=None):
    """Build a runnable deck from a bench deck, a corner and cell netlists."""
    bench = Path(bench)
    lines = bench.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{bench} is empty")
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            line = f".include {bench.resolve().parent / words[1]}"
        body.append(line)
    includes = [f".include {Path(netlist).resolve()}" for netlist in netlists]
    return "\n".join([lines[0], header(corner, vdd, temp).rstrip(), *includes, *body]) + "\n"

"""Parallel ngspice runs."""

import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit, raw

# Log lines of a run that went wrong, though ngspice may still exit with 0
TROUBLE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation interrupted|run simulation\(s\) aborted|unable to open|no such vector", re.I | re.M)


class RunError(Exception):
    """An ngspice run that failed or left no whole raw file."""


class Outcome:
    """One finished run: its bench, its waves and its CPU seconds."""

    def __init__(self, bench, folder, waves, seconds):
        self.bench = bench
        self.folder = folder
        self.waves = waves
        self.seconds = seconds


_print = threading.Lock()


def say(text):
    """Print one progress line whole, from any thread."""
    with _print:
        print(text, flush=True)


def simulate(bench, folder):
    """Run one bench in its own folder with one ngspice thread; return its Outcome or fail."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.startup())
    (folder / "run.sp").write_text(bench.deck)
    for stale in ("run.raw", "run.log", "run.cpu"):
        (folder / stale).unlink(missing_ok=True)

    # Run ngspice and take its CPU time from the kernel
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    (folder / "run.cpu").write_text(f"{seconds:.3f}\n")

    # Fail on an exit code, an error in the log, or a raw file that is not whole
    text = (folder / "run.log").read_text(errors="replace")
    if process.returncode != 0:
        raise RunError(f"{folder}: ngspice exited with {process.returncode}; see run.log")
    trouble = TROUBLE.search(text)
    if trouble:
        line = text[text.rfind("\n", 0, trouble.start()) + 1:].splitlines()[0].strip()
        raise RunError(f"{folder}: ngspice reports '{line}'; see run.log")
    try:
        waves = raw.read(folder / "run.raw")
    except raw.RawError as error:
        raise RunError(str(error)) from None
    for vector in ["time"] + bench.vectors:
        if vector not in waves:
            raise RunError(f"{folder}: run.raw has no {vector}")
    end = waves["time"][-1]
    if end < bench.stop * (1 - 1e-6):
        raise RunError(f"{folder}: the run stops at {end * 1e12:.2f} ps, short of {bench.stop * 1e12:.2f} ps")
    return Outcome(bench, folder, waves, seconds)


def run_all(benches, base, jobs):
    """Run benches in parallel, `jobs` at a time, in base/CORNER/CELL/BENCH; return (outcomes, errors, CPU seconds)."""
    outcomes, errors, seconds = [], [], [0.0]
    tally = threading.Lock()

    def one(bench):
        label = f"{bench.corner}/{bench.cell}/{bench.name}"
        say(f"run {label}: start")
        folder = Path(base) / bench.corner / bench.cell / bench.name
        try:
            outcome = simulate(bench, folder)
        except (RunError, kit.KitError, OSError) as error:
            cpu = folder / "run.cpu"
            with tally:
                errors.append(str(error))
                if cpu.is_file():
                    seconds[0] += float(cpu.read_text())
            say(f"run {label}: failed")
            return
        with tally:
            seconds[0] += outcome.seconds
            outcomes.append(outcome)
        say(f"run {label}: done in {outcome.seconds:.1f} CPU s")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(one, benches))
    return outcomes, errors, seconds[0]

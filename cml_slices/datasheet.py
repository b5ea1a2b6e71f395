"""Datasheet figure tables."""

import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import library

ROOT = Path(__file__).resolve().parents[1]
SPECIFICATION = [ROOT / "signoff" / "cml.limits.toml", ROOT / "signoff" / "cml.toml"]
BEGIN = ".. begin figures"
END = ".. end figures"
ROW_LIST = ".. figures:"
GRID_LIST = ".. every figure:"
EXTRACTED = {"layout", "extracted"}
SHA256 = re.compile(r"[0-9a-f]{64}")


class DatasheetError(Exception):
    """A figure table that cannot be made."""


@dataclass
class Row:
    """One row of the specification, as a datasheet shows it."""

    low: float | None
    high: float | None
    about: str
    corners: list


@dataclass
class Run:
    """What a sign-off run recorded about itself."""

    folder: Path
    version: str
    inputs: dict


# Specification
def specification(paths=SPECIFICATION):
    """Return the corner names and {row: Row} of the specification files."""
    corners = []
    tables = []
    for path in paths:
        try:
            with open(path, "rb") as handle:
                tables.append((path, tomllib.load(handle)))
        except OSError as error:
            raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        # A corner named again, as the configuration does to give its Liberty, is the same corner.
        corners += [corner["name"] for corner in tables[-1][1].get("corner", []) if corner["name"] not in corners]
    if not corners:
        raise DatasheetError("the specification names no corner")

    rows = {}
    for path, table in tables:
        for spec in table.get("spec", []):
            named = spec.get("corners", corners)
            if not isinstance(named, list) or not named:
                raise DatasheetError(f"{path}: row {spec['name']}: corners must be a list of corner names")
            unknown = [corner for corner in named if corner not in corners]
            if unknown:
                raise DatasheetError(f"{path}: row {spec['name']} names unknown corners {', '.join(map(str, unknown))}")
            rows[spec["name"]] = Row(spec.get("min"), spec.get("max"), spec.get("about", spec["name"]), list(named))
    return corners, rows


# Sign-off run
def read_report(folder):
    """Return the signoff version and the inputs recorded in a run's report.json."""
    folder = Path(folder)
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"no report.json in {folder}") from None
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path} is not readable JSON: {error}") from None

    # Check the two entries the stamp needs
    if not isinstance(report, dict):
        raise DatasheetError(f"{path} holds no report")
    version = report.get("version")
    if not isinstance(version, str) or not version.strip():
        raise DatasheetError(f"{path} has no signoff version")
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError(f"{path} lists no inputs")
    for name, digest in inputs.items():
        if not isinstance(digest, str) or not SHA256.fullmatch(digest):
            raise DatasheetError(f"{path}: input {name} has no sha256")
    return Run(folder, version, inputs)


def read_values(path):
    """Return {row: [(where, value, unit, netlist), ...]} from a spec values file."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values file {path}")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected columns {reader.fieldnames}")
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value {record['value']!r} is not finite")
            if not (record["where"] or "").split():
                raise DatasheetError(f"{path}:{number}: no corner in the where column")
            found.setdefault(record["row"], []).append((record["where"], value, record["unit"], record["netlist"]))
    if not found:
        raise DatasheetError(f"{path} holds no figure")
    return found


def _git(repository, *arguments):
    """Return the output of a git command in the repository as bytes, or fail."""
    try:
        result = subprocess.run(["git", *arguments], cwd=repository, capture_output=True, check=False)
    except OSError as error:
        raise DatasheetError(f"cannot run git: {error.strerror}") from None
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.decode(errors='replace').strip()}")
    return result.stdout


def run_commit(run, repository=ROOT):
    """Return the commit the run was made on, which must be HEAD, or fail."""
    # report.json records no commit. HEAD counts as the run's commit only if every
    # input that git tracks at HEAD has, in HEAD, the sha256 that the run recorded.
    # An input that differs means that the run was made on other files, so it is refused.
    # Inputs that git does not track (build/) cannot be tied to a commit and are not compared.
    head = _git(repository, "rev-parse", "HEAD").decode().strip()
    tracked = set(_git(repository, "ls-tree", "-r", "-z", "--name-only", head).decode().split("\0"))
    compared = 0
    for path in sorted(run.inputs):
        if path not in tracked:
            continue
        digest = hashlib.sha256(_git(repository, "show", f"{head}:{path}")).hexdigest()
        if digest != run.inputs[path]:
            raise DatasheetError(f"{path} at HEAD ({head[:12]}) differs from the one the run in {run.folder} read, so the run was not made on HEAD")
        compared += 1
    if not compared:
        raise DatasheetError(f"no input of the run in {run.folder} is tracked at HEAD, so no commit can be named")
    print(f"compared {compared} tracked inputs of the run with HEAD {head[:12]}")
    return head


# Tables
def extremes(entries):
    """Return the least and the greatest entry, each as (where, value)."""
    least = min(entries, key=lambda entry: entry[1])
    greatest = max(entries, key=lambda entry: entry[1])
    return (least[0], least[1]), (greatest[0], greatest[1])


def check_row(name, row, entries, spec):
    """Fail unless a row was run on the extracted netlist at every corner it needs."""
    netlists = {entry[3] for entry in entries}
    if not netlists <= EXTRACTED:
        raise DatasheetError(f"{name}: row {row} was run on {', '.join(sorted(netlists))}, not on the extracted netlist")
    found = {entry[0].split()[0] for entry in entries}
    missing = [corner for corner in spec.corners if corner not in found]
    if missing:
        raise DatasheetError(f"{name}: row {row} has no figure at corner {', '.join(missing)}")


def table(name, rows, values, spec, source):
    """Return the reStructuredText figure table of one datasheet."""
    lines = [f"The figures below come from {source}, on the extracted netlists.", ""]
    lines += [".. list-table::", "   :header-rows: 1", ""]
    lines += ["   * - Figure", "     - Limit", "     - Least", "     - Greatest", "     - Unit"]
    for row in rows:
        if row not in spec:
            raise DatasheetError(f"{name}: row {row} is not in the specification")
        if row not in values:
            raise DatasheetError(f"{name}: no figure of row {row}")
        check_row(name, row, values[row], spec[row])

        # Add the row
        low, high = spec[row].low, spec[row].high
        limit = " and ".join(part for part in (f"at least {low:g}" if low is not None else "", f"at most {high:g}" if high is not None else "") if part)
        (least_where, least), (greatest_where, greatest) = extremes(values[row])
        lines += [
            f"   * - {spec[row].about}",
            f"     - {limit or 'none'}",
            f"     - {least:.4g} ({least_where})",
            f"     - {greatest:.4g} ({greatest_where})",
            f"     - {values[row][0][2]}",
        ]
    return "\n".join(lines)


def where_parts(where):
    """Split a where entry, such as "fast temp=-40 vdd=3.135", into its corner and {key: value}."""
    corner, *pairs = where.split()
    found = {}
    for pair in pairs:
        key, _, value = pair.partition("=")
        if not key or not value or key in found:
            raise DatasheetError(f"cannot read {pair!r} in the place {where!r}")
        found[key] = value
    return corner, found


def number(text):
    """Return the number of a condition's value, or fail."""
    try:
        return float(text)
    except ValueError:
        raise DatasheetError(f"cannot read the condition value {text!r}") from None


def grid(name, row, entries, spec):
    """Return a table of every figure of one row, a line for each corner and temperature and a column for each supply."""
    check_row(name, row, entries, spec)
    cells, order = {}, {}
    for where, value, _, _ in entries:
        corner, parts = where_parts(where)
        supply = parts.pop("vdd", "")
        line = (corner, " ".join(f"{key}={text}" for key, text in sorted(parts.items())))
        if (line, supply) in cells:
            raise DatasheetError(f"{name}: row {row} has two figures at {where}")
        cells[line, supply] = value
        order[line] = (spec.corners.index(corner), [number(text) for _, text in sorted(parts.items())])

    # Order the lines by corner, then by temperature
    supplies = sorted({supply for _, supply in cells}, key=lambda text: number(text) if text else 0.0)
    lines = sorted(order, key=order.get)
    text = [f"Every figure of the row {row} ({spec.about}), in {entries[0][2]}:", ""]
    text += [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Condition"]
    text += [f"     - VCC = {supply} V" if supply else "     - Corner's VCC" for supply in supplies]
    for line in lines:
        text += [f"   * - {line[0]}", f"     - {line[1].replace('temp=', '') + ' C' if line[1] else 'corner'}"]
        text += [f"     - {cells[line, supply]:.4g}" if (line, supply) in cells else "     - not run" for supply in supplies]
    return "\n".join(text)


# Datasheets
def grid_list(text):
    """Return the rows whose every figure a datasheet tabulates, from its optional line before the figure block."""
    listed = [line for line in text.splitlines() if line.startswith(GRID_LIST)]
    if len(listed) > 1:
        raise DatasheetError(f"the datasheet has more than one line '{GRID_LIST} ROW ...'")
    if not listed:
        return []
    rows = listed[0][len(GRID_LIST):].split()
    if not rows or len(set(rows)) != len(rows):
        raise DatasheetError(f"the line '{listed[0]}' must name each row once")
    return rows


def row_list(text):
    """Return the rows a datasheet lists before its figure block, or None for a datasheet with no block."""
    lines = text.splitlines()
    listed = [number for number, line in enumerate(lines) if line.startswith(ROW_LIST)]
    begins = [number for number, line in enumerate(lines) if line.startswith(BEGIN)]
    if not begins and END not in text and not listed:
        return None

    # Check one list before one block
    if not begins:
        raise DatasheetError(f"the datasheet has a row list but no figure block '{BEGIN}'")
    if len(listed) != 1:
        raise DatasheetError(f"the datasheet needs one row list '{ROW_LIST} ROW ...' before its figure block")
    if listed[0] > begins[0]:
        raise DatasheetError(f"the row list '{ROW_LIST} ...' must come before '{BEGIN}'")

    rows = lines[listed[0]][len(ROW_LIST):].split()
    if not rows or len(set(rows)) != len(rows):
        raise DatasheetError(f"the row list '{lines[listed[0]]}' must name each row once")
    return rows


def fill(text, block, stamp):
    """Replace the figure block of a datasheet."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise DatasheetError("the datasheet needs one figure block")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return f"{head}{BEGIN}\n   {stamp}\n\n{block}\n\n{END}{tail}"


def datasheets(cells=None):
    """Return the datasheet of every cell of the library, each once."""
    cells = library.read() if cells is None else cells
    return list(dict.fromkeys(cell.datasheet for cell in cells))


def write_all(texts):
    """Write every datasheet, or none: each goes to a file beside it first."""
    partials = {path: path.with_name(f".{path.name}.partial") for path in texts}
    try:
        for path, text in texts.items():
            partials[path].write_text(text)
    except OSError as error:
        for partial in partials.values():
            partial.unlink(missing_ok=True)
        raise DatasheetError(f"cannot write {error.filename}: {error.strerror}") from None
    for path, partial in partials.items():
        os.replace(partial, path)


def make(run_folder, sheets=None, repository=ROOT, paths=SPECIFICATION):
    """Fill the figure block of every datasheet from a sign-off run, all or none."""
    # Read the run and tie it to a commit
    run = read_report(run_folder)
    print(f"read {run.folder / 'report.json'}: signoff {run.version}, {len(run.inputs)} inputs")
    values = read_values(run.folder / "spec" / "values.csv")
    _, spec = specification(paths)
    commit = run_commit(run, repository)
    stamp = f"Generated by make datasheets from signoff {run.version} on commit {commit[:12]}; do not edit."

    # Build every table
    texts = {}
    for path in datasheets() if sheets is None else sheets:
        path = Path(path)
        text = path.read_text()
        try:
            rows = row_list(text)
            if rows is None:
                print(f"left {path.name} alone: it has no figure block")
                continue
            block = [table(path.stem, rows, values, spec, f"the sign-off run of {run.folder.name}")]
            for row in grid_list(text):
                if row not in rows:
                    raise DatasheetError(f"row {row} of '{GRID_LIST}' is not in the row list")
                block.append(grid(path.stem, row, values[row], spec[row]))
            texts[path] = fill(text, "\n\n".join(block), stamp)
        except DatasheetError as error:
            raise DatasheetError(f"{path}: {error}") from None
        print(f"built the figures of {path.name}: {len(rows)} rows")

    # Write them together
    write_all(texts)
    for path in texts:
        print(f"filled {path}")
    return texts


def main(argv=None):
    """Fill every datasheet's figure table from a sign-off run folder."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m cml_slices.datasheet build/signoff/cml", file=sys.stderr)
        return 2
    try:
        make(argv[0])
    except (DatasheetError, library.LibraryError) as error:
        print(f"error: {error}; no datasheet was written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

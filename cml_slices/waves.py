"""Waveform reading and crossings."""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A raw file that cannot be read, or a waveform that does not show what is measured."""


# ASCII raw files
def read_raw(path):
    """Return the vectors of an ngspice ASCII raw file by lower-case name, time first."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"no raw file {path}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not an ASCII raw file") from None
    header = {}
    at = 0
    while at < len(lines) and lines[at].strip() != "Variables:":
        key, colon, value = lines[at].partition(":")
        if not colon:
            raise MeasureError(f"{path}:{at + 1}: garbled header line {lines[at]!r}")
        header[key.strip()] = value.strip()
        at += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in its header") from None
    if header.get("Flags", "real") != "real":
        raise MeasureError(f"{path}: flags {header['Flags']!r}; only real data is read")

    # Variable names
    names = []
    for line in lines[at + 1:at + 1 + count]:
        words = line.split()
        if len(words) < 2:
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        names.append(words[1].lower())
    at += 1 + count
    if len(names) != count or at >= len(lines) or lines[at].strip() != "Values:":
        raise MeasureError(f"{path}: the variable list is cut short")

    # Values: a point index, then one value a line
    words = " ".join(lines[at + 1:]).split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path}: {len(words)} numbers for {points} points of {count} variables")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.isfinite(table).all():
        raise MeasureError(f"{path}: a value is not finite")
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: the point numbers are out of order")
    vectors = {name: table[:, 1 + index] for index, name in enumerate(names)}
    if names[0] != "time" or np.any(np.diff(vectors["time"]) < 0):
        raise MeasureError(f"{path}: the first vector is not a rising time")
    return vectors


# Crossings
def crossing(time, values, level, rising, after=None, before=None):
    """Return the first time after `after` at which values cross level in the given sense."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    window = np.ones(len(time), dtype=bool)
    if after is not None:
        window &= time >= after
    if before is not None:
        window &= time <= before
    index = np.flatnonzero(window)
    if len(index) < 2:
        raise MeasureError("the window holds fewer than two points")
    t, v = time[index], values[index] - level
    if not rising:
        v = -v
    found = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    if not len(found):
        sense = "rise" if rising else "fall"
        raise MeasureError(f"no {sense} through {level:.6g} between {t[0]:.4g} s and {t[-1]:.4g} s")
    k = found[0]
    return float(t[k] + (t[k + 1] - t[k]) * (-v[k]) / (v[k + 1] - v[k]))


def value_at(time, values, at):
    """Return a waveform's value at one time, inside its span."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4g} s lies outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(at, time, values))


def charge(time, current, start, end):
    """Return the charge of a current between two times, less the current it settles to at the end."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s lies outside the run")
    inside = (time > start) & (time < end)
    t = np.concatenate([[start], time[inside], [end]])
    i = np.interp(t, time, current)
    i = i - i[-1]
    return float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)))


# Worst of several
def worst(values, larger=True):
    """Return the greatest (or least) of several figures; fail on none or on one that is not a number."""
    values = list(values)
    if not values:
        raise MeasureError("no figure to pick from")
    if not all(np.isfinite(value) for value in values):
        raise MeasureError("a figure is not a number")
    return max(values) if larger else min(values)

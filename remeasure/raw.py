"""Reader of ngspice binary raw files."""

from pathlib import Path

import numpy as np

# Header keys that every plot must carry
REQUIRED = ("Plotname", "Flags", "No. Variables", "No. Points")


class RawError(Exception):
    """A raw file that is missing, truncated or garbled."""


class Waves:
    """The vectors of one real plot, by lower-case name."""

    def __init__(self, path, plotname, names, table):
        self.path = path
        self.plotname = plotname
        self.names = names
        self.table = table

    def __contains__(self, name):
        return name.lower() in self.names

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.names:
            raise RawError(f"{self.path}: no vector {name}; it holds {', '.join(self.names)}")
        return self.table[:, self.names.index(key)]


def read(path):
    """Return the first plot of a binary raw file as Waves; fail on anything but whole real data."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no raw file")
    data = path.read_bytes()

    # Split the text header from the data
    marker = data.find(b"Binary:\n")
    if marker < 0:
        if b"Values:" in data:
            raise RawError(f"{path}: an ASCII raw file; this reader takes binary ones only")
        raise RawError(f"{path}: no 'Binary:' line; the file is truncated or not a raw file")
    header = data[:marker].decode("latin-1").splitlines()
    body = data[marker + len(b"Binary:\n"):]

    # Read the header's keys up to the variable list
    fields = {}
    at = 0
    while at < len(header) and header[at].strip() != "Variables:":
        key, colon, value = header[at].partition(":")
        if colon:
            fields[key.strip()] = value.strip()
        at += 1
    for key in REQUIRED:
        if key not in fields:
            raise RawError(f"{path}: the header has no '{key}:' line")
    if at == len(header):
        raise RawError(f"{path}: the header has no 'Variables:' line")
    if "complex" in fields["Flags"].lower() or "real" not in fields["Flags"].lower():
        raise RawError(f"{path}: flags {fields['Flags']!r}; this reader takes real plots only")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except ValueError:
        raise RawError(f"{path}: variable or point count is not a whole number") from None
    if count < 1 or points < 1:
        raise RawError(f"{path}: {count} variables and {points} points; a plot needs at least one of each")

    # Read one line a variable: index, name, type
    names = []
    for offset, line in enumerate(header[at + 1:]):
        words = line.split()
        if len(words) < 3 or words[0] != str(offset):
            raise RawError(f"{path}: garbled variable line {line!r}")
        names.append(words[1].lower())
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variable lines where the header says {count}")

    # Take exactly points x variables little-endian doubles
    size = 8 * count * points
    if len(body) < size:
        raise RawError(f"{path}: {len(body)} bytes of data where {points} points of {count} variables need {size}; the file is truncated")
    if len(body) > size:
        raise RawError(f"{path}: {len(body) - size} bytes past the last point; the file is garbled")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: the data hold a value that is not finite")

    # Hold a transient's time to rising order
    if names[0] == "time" and points > 1 and not np.all(np.diff(table[:, 0]) > 0):
        raise RawError(f"{path}: time does not rise from point to point")
    return Waves(path, fields["Plotname"], names, table)


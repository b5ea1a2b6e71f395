"""Kit devices from SG13_dev PCells."""

import os
import sys

# PCells the kit may place, with the parameters the generators set.
DEVICES = {
    "npn13G2": ("Nx",),
    "rppd": ("w", "l", "b", "ps"),
    "rsil": ("w", "l"),
    "cmim": ("w", "l"),
    "ptap1": ("w", "l"),
}
NX_RANGE = (1, 10)


class GeneratorError(Exception):
    """A bad generator input, reported in one line."""


_library = []


def kit_root():
    """Return the kit's folder, failing when PDK_ROOT does not lead to it."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GeneratorError("PDK_ROOT is not set")
    kit = os.path.join(root, "ihp-sg13g2")
    if not os.path.isdir(kit):
        raise GeneratorError(f"PDK_ROOT={root} holds no ihp-sg13g2 kit")
    return kit


def library():
    """Load the SG13_dev PCell library once and return it."""
    if _library:
        return _library[0]
    python = os.path.join(kit_root(), "libs.tech", "klayout", "python")
    for folder in (python, os.path.join(python, "pycell4klayout-api", "source", "python")):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    found = db.Library.library_by_name("SG13_dev")
    if found is None:
        raise GeneratorError("the SG13_dev PCell library did not load")
    _library.append(found)
    return found


def _micron(value):
    """Write a length as the PCells expect it, a string in um."""
    return f"{value:g}u"


def check(device, parameters):
    """Fail in one line on an unknown device or a parameter out of range."""
    if device not in DEVICES:
        raise GeneratorError(f"unknown device {device!r}; known: {', '.join(DEVICES)}")
    for key in parameters:
        if key not in DEVICES[device]:
            raise GeneratorError(f"{device} has no parameter {key!r}")
    if device == "npn13G2":
        nx = parameters.get("Nx", 1)
        if isinstance(nx, bool) or not isinstance(nx, int) or not NX_RANGE[0] <= nx <= NX_RANGE[1]:
            raise GeneratorError(f"npn13G2 Nx={nx!r} is outside {NX_RANGE[0]} to {NX_RANGE[1]}")
    for key in ("w", "l", "ps"):
        if key in parameters:
            value = parameters[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise GeneratorError(f"{device} {key}={value!r} is not a positive length in um")


def cell(layout, device, **parameters):
    """Return a PCell variant of a kit device in layout."""
    check(device, parameters)
    library()
    converted = {}
    for key, value in parameters.items():
        converted[key] = _micron(value) if key in ("w", "l", "ps") else value
    variant = layout.create_cell(device, "SG13_dev", converted)
    if variant is None:
        raise GeneratorError(f"SG13_dev did not draw {device} with {parameters}")
    return variant

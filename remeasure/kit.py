"""Corners, model lines and the ngspice start-up."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "cml.limits.toml"
CONFIG = ROOT / "signoff" / "cml.toml"

# Library sections of each process, and of each passive and HBT corner
MOS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
DIODE = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}
CORNER = {"typical": "typ", "wcs": "wcs", "bcs": "bcs"}


class KitError(Exception):
    """A kit, corner or configuration that cannot be used."""


def load(path):
    """Return a TOML file as a table."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: {error}") from None


def corners(path=LIMITS):
    """Return the specification's corners by name."""
    found = {}
    for corner in load(path).get("corner", []):
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise KitError(f"{path}: a [[corner]] has no {key}")
        found[corner["name"]] = corner
    if not found:
        raise KitError(f"{path}: no [[corner]]")
    return found


def options(path=CONFIG):
    """Return the [spice] options of the sign-off configuration as an .option line, or an empty string."""
    text = load(path).get("spice", {}).get("options", "")
    if not isinstance(text, str):
        raise KitError(f"{path}: [spice] options is not a string")
    return f".option {text.strip()}" if text.strip() else ""


def root():
    """Return the ngspice folder of the kit under PDK_ROOT."""
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set; it names the folder that holds ihp-sg13g2")
    folder = Path(base) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not folder.is_dir():
        raise KitError(f"PDK_ROOT={base} holds no ihp-sg13g2/libs.tech/ngspice")
    return folder


def models(corner):
    """Return the model, temperature, supply and option lines of a corner."""
    process = corner["process"]
    if process not in MOS:
        raise KitError(f"corner {corner['name']}: unknown process {process!r}")
    library = root() / "models"
    lines = [
        f".lib {library}/cornerMOSlv.lib {MOS[process]}",
        f".lib {library}/cornerMOShv.lib {MOS[process]}",
    ]
    for key, name in (("res", "cornerRES.lib"), ("cap", "cornerCAP.lib"), ("hbt", "cornerHBT.lib")):
        value = corner.get(key, "typical")
        if value not in CORNER:
            raise KitError(f"corner {corner['name']}: unknown {key} corner {value!r}")
        lines.append(f".lib {library}/{name} {key}_{CORNER[value]}")
    lines.append(f".lib {library}/cornerDIO.lib {DIODE[process]}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    line = options()
    if line:
        lines.append(line)
    return lines


def startup():
    """Return the text of a run's .spiceinit: one thread, and the kit's compiled models."""
    compiled = sorted((root() / "osdi").glob("*.osdi"))
    if not compiled:
        raise KitError(f"{root() / 'osdi'} holds no .osdi file")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in compiled]
    return "\n".join(lines) + "\n"

"""Kit model values for hand calculations."""

import re
from pathlib import Path

from cml_slices.devices import kit_root

MODELS = Path(kit_root()) / "libs.tech" / "ngspice" / "models"

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = r"([-+0-9.eE]+)([fpnum]?)"


def value(text):
    """Return a SPICE number with an optional scale letter, or fail."""
    match = re.fullmatch(NUMBER, text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def kit_parameter(path, name, opening, closing):
    """Return a .param value of a model file from the block between an opening line and a closing keyword."""
    text = path.read_text()
    match = re.search(rf"^{opening}\b[^\n]*\n(.*?)^{closing}\b", text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"{path.name} has no block {opening}")
    match = re.search(rf"\b{name}\s*=\s*{NUMBER}", match.group(1), re.I)
    if not match:
        raise ValueError(f"{path.name} has no {name} in {opening}")
    return value(match.group(1) + match.group(2))


def hand_resistance(w, l):
    """Return one rppd's resistance in ohm from the typical sheet and head resistance."""
    sheet = kit_parameter(MODELS / "cornerRES.lib", "rsh_rppd", r"\.LIB res_typ", r"\.ENDL")
    head = kit_parameter(MODELS / "resistors_mod.lib", "rzspec", r"\.subckt rppd", r"\.ends") / (w * 1e-6)
    return sheet * l / w + 2 * head


def netlist_resistors(path):
    """Return {instance: (w, l)} in um of every rppd of a netlist."""
    sizes = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and "rppd" in [word.lower() for word in words]:
            fields = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if "w" not in fields or "l" not in fields:
                raise ValueError(f"{Path(path).name}: rppd with no w or l: {line}")
            sizes[words[0].upper()] = (value(fields["w"]) * 1e6, value(fields["l"]) * 1e6)
    if not sizes:
        raise ValueError(f"{Path(path).name} has no rppd")
    return sizes

"""Process rules from PDKMaster."""

GRID = 0.005

# Where the kit's KLayout deck asks more than PDKMaster states, the deck wins.
DECK_RULES = {
    "TopVia1.below": (0.10, "TV1.c asks 0.10 um of Metal5 around TopVia1; PDKMaster states 0.01"),
}

# Rules of the kit's KLayout deck, in its extra set, that PDKMaster does not state.
DECK_ONLY_RULES = {
    "Via1.array_space": (0.29, "V1.b1 asks 0.29 um between Via1 cuts in an array of more than three rows and columns"),
    "Via2.array_space": (0.29, "V2.b1 asks 0.29 um between Via2 cuts in an array of more than three rows and columns"),
    "Via3.array_space": (0.29, "V3.b1 asks 0.29 um between Via3 cuts in an array of more than three rows and columns"),
    "Via4.array_space": (0.29, "V4.b1 asks 0.29 um between Via4 cuts in an array of more than three rows and columns"),
}

# GDS layers of the kit that PDKMaster does not name
KIT_LAYERS = {
    # The kit's standard cells draw their outline here; its density deck takes any prBoundary 189/0 shape as the chip's area.
    "prBoundary.boundary": (189, 4),
}


class RuleError(Exception):
    """A rule that is missing or not a number on the grid."""


def _technology():
    from c4m.pdk.ihpsg13g2 import tech

    return tech


def _number(name, key, value):
    """Return value as a float on the manufacturing grid, or fail naming it."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleError(f"rule {name}.{key} is not a number: {value!r}")
    steps = round(value / GRID)
    if abs(steps * GRID - value) > 1e-9:
        raise RuleError(f"rule {name}.{key} = {value} is off the {GRID} um grid")
    return steps * GRID


def _enclosure(name, key, value):
    """Return the larger side of a PDKMaster enclosure."""
    if value is None:
        raise RuleError(f"rule {name}.{key} is missing")
    spec = getattr(value, "spec", value)
    if isinstance(spec, (tuple, list)):
        return max(_number(name, key, v) for v in spec)
    return _number(name, key, spec)


def read(technology=None):
    """Read every rule the generators draw with into a flat dict."""
    technology = technology or _technology()
    primitives = technology.primitives
    rules = {}

    def primitive(name):
        try:
            return primitives[name]
        except (KeyError, LookupError):
            raise RuleError(f"primitive {name} is missing from {technology.name}") from None

    def value(name, key):
        item = getattr(primitive(name), key, None)
        if item is None:
            raise RuleError(f"rule {name}.{key} is missing")
        return _number(name, key, item)

    # Metal widths and spaces
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        rules[f"{metal}.width"] = value(metal, "min_width")
        rules[f"{metal}.space"] = value(metal, "min_space")
        area = getattr(primitive(metal), "min_area", None)
        if area is not None and (isinstance(area, bool) or not isinstance(area, (int, float))):
            raise RuleError(f"rule {metal}.min_area is not a number: {area!r}")
        rules[f"{metal}.area"] = 0.0 if area is None else float(area)

    # Vias and their enclosures
    for via in ("Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"):
        prim = primitive(via)
        rules[f"{via}.width"] = value(via, "width")
        rules[f"{via}.space"] = value(via, "min_space")
        rules[f"{via}.below"] = _enclosure(via, "min_bottom_enclosure", prim.min_bottom_enclosure[-1])
        rules[f"{via}.above"] = _enclosure(via, "min_top_enclosure", prim.min_top_enclosure[-1])

    # Deck rules over PDKMaster
    for key, (deck, _) in DECK_RULES.items():
        if key not in rules:
            raise RuleError(f"deck rule {key} names no PDKMaster rule")
        rules[key] = max(rules[key], deck)

    # Deck rules beside PDKMaster
    for key, (deck, _) in DECK_ONLY_RULES.items():
        rules[key] = deck

    # GDS layer numbers
    from c4m.pdk.ihpsg13g2 import gds_layers, textgds_layers

    for layer, number in gds_layers.items():
        rules[f"gds.{layer}"] = tuple(number)
    for layer, number in textgds_layers.items():
        rules[f"text.{layer}"] = tuple(number)
    for layer, number in KIT_LAYERS.items():
        rules[f"gds.{layer}"] = number
    return rules


_cache = {}


def rules():
    """Return the rules, read once a process."""
    if not _cache:
        _cache.update(read())
    return _cache


def get(key):
    """Return one rule, failing with its name when it is missing."""
    table = rules()
    if key not in table:
        raise RuleError(f"rule {key} is missing")
    return table[key]

"""Rule reading."""

import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from cml_slices import devices, rules


class Primitives(dict):
    """A primitive table that fails like PDKMaster's on a missing name."""


def copy_technology(replace=None, drop=None):
    """Return a stand-in technology with one primitive replaced or dropped."""
    real = rules._technology()
    table = Primitives()
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2",
                 "Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"):
        primitive = real.primitives[name]
        fields = {}
        for key in ("min_width", "min_space", "min_area", "width", "min_bottom_enclosure", "min_top_enclosure"):
            if hasattr(primitive, key):
                fields[key] = getattr(primitive, key)
        table[name] = SimpleNamespace(**fields)
    if replace:
        name, key, value = replace
        setattr(table[name], key, value)
    if drop:
        del table[drop]
    return SimpleNamespace(name="stand-in", primitives=table)


def test_values_of_the_kit():
    table = rules.read()
    print("Metal1 width", table["Metal1.width"], "TopMetal1 width", table["TopMetal1.width"])
    assert table["Metal1.width"] == pytest.approx(0.16)
    assert table["Metal3.space"] == pytest.approx(0.21)
    assert table["TopMetal1.width"] == pytest.approx(1.64)
    assert table["TopMetal2.width"] == pytest.approx(2.00)
    assert table["Via1.width"] == pytest.approx(0.19)
    assert table["gds.Metal3"] == (30, 0)


def test_deck_rule_wins_over_pdkmaster():
    table = rules.read()
    print("TopVia1 Metal5 enclosure", table["TopVia1.below"])
    assert table["TopVia1.below"] == pytest.approx(0.10)


def test_deck_rules_beside_pdkmaster():
    table = rules.read()
    for level in range(1, 5):
        key = f"Via{level}.array_space"
        print(key, table[key], rules.DECK_ONLY_RULES[key][1])
        assert table[key] == pytest.approx(0.29)
        assert rules.DECK_ONLY_RULES[key][1].startswith(f"V{level}.b1 ")
    print("TopMetal1 space", table["TopMetal1.space"], "boundary", table["gds.prBoundary.boundary"])
    assert table["TopMetal1.space"] == pytest.approx(1.64)
    assert table["gds.prBoundary.boundary"] == (189, 4)


def test_deck_rules_match_the_kit_deck():
    path = Path(devices.kit_root()) / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    print(f"reading {path}")
    deck = json.loads(path.read_text())["drc_rules"]
    print("V1.b1", deck["V1_b1"], "TM1.b", deck["TM1_b"], "TV1.c", deck["TV1_c"])
    assert rules.get("Via1.array_space") == pytest.approx(deck["V1_b1"])
    assert rules.get("TopMetal1.space") == pytest.approx(deck["TM1_b"])
    assert rules.get("TopVia1.below") == pytest.approx(deck["TV1_c"])


def test_missing_primitive_fails():
    with pytest.raises(rules.RuleError, match="Metal4"):
        rules.read(copy_technology(drop="Metal4"))


def test_missing_value_fails():
    with pytest.raises(rules.RuleError, match="Metal2.min_width"):
        rules.read(copy_technology(replace=("Metal2", "min_width", None)))


def test_garbled_value_fails():
    with pytest.raises(rules.RuleError, match="not a number"):
        rules.read(copy_technology(replace=("Metal1", "min_space", "0.18um")))


def test_value_off_grid_fails():
    with pytest.raises(rules.RuleError, match="off the"):
        rules.read(copy_technology(replace=("Metal3", "min_width", 0.2025)))


def test_value_on_grid_passes():
    table = rules.read(copy_technology(replace=("Metal3", "min_width", 0.205)))
    assert table["Metal3.width"] == pytest.approx(0.205)


def test_unknown_key_fails():
    with pytest.raises(rules.RuleError, match="Metal9"):
        rules.get("Metal9.width")

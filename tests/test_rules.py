"""Rule reading."""

from types import SimpleNamespace

import pytest

from cml_slices import rules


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

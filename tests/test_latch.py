"""Latch and flip-flop wiring and pair balance."""

import klayout.db as db
import pytest

from conftest import ROOT
from cml_slices import balance, latch, library, rules, template
from cml_slices.drawing import Slice
from wiring import areas, metal3_and_cuts, pin_seeds, trace

# Cells and their widths in sites
CELLS = {"cml_latch_1": 6, "cml_dff_1": 12}
PAIRS = [("D", "D_N"), ("CK", "CK_N"), ("Q", "Q_N")]
EXTRACTED = ROOT / "build" / "extracted"

# Rows of the rail tap pads, the only Metal4 and Metal5 a slice holds beside VB
RAIL_PADS = [(0.65, 1.35), (28.89, 29.59)]
PAD = 0.70


def build(name):
    """Draw a cell from its generator."""
    return library.draw(next(cell for cell in library.read() if cell.name == name))


def wiring(drawn, seeds):
    """Return the Metal3 length, the cuts and the Metal1 and Metal2 areas of the wiring grown from seeds."""
    found = trace(drawn, seeds)
    return (*metal3_and_cuts(drawn, found), areas(drawn, found))


def boxes(drawn, name):
    """Return the merged shapes of a layer of a drawn slice as boxes, in um."""
    region = db.Region(drawn.top.begin_shapes_rec(drawn.layer(name))).merged()
    return [polygon.bbox().to_dtype(drawn.layout.dbu) for polygon in region.each()]


def on_unused_tracks(drawn, used):
    """Return the Metal3 shapes within a Metal3 space of a track pair the slice does not use."""
    reach = 0.1 + rules.get("Metal3.space")
    found = []
    for pair, (_, tracks) in template.PAIRS.items():
        if pair in used:
            continue
        for box in boxes(drawn, "Metal3"):
            if any(box.bottom < y + reach - 1e-9 and box.top > y - reach + 1e-9 for y in tracks):
                found.append((pair, box))
    return found


def within(box, rows):
    """Return whether a box lies inside one of the rows."""
    return any(box.bottom >= low - 1e-9 and box.top <= high + 1e-9 for low, high in rows)


def stray_upper_metal(drawn):
    """Return the Metal4 and Metal5 shapes that are neither VB nor a via pad of a rail tap or a VB drop."""
    stray = []
    for box in boxes(drawn, "Metal4"):
        if max(box.width(), box.height()) > PAD + 1e-9 or not within(box, RAIL_PADS + [template.VB_TRACK]):
            stray.append(("Metal4", box))
    for box in boxes(drawn, "Metal5"):
        pad = max(box.width(), box.height()) <= PAD + 1e-9 and within(box, RAIL_PADS)
        if not pad and not within(box, [template.VB_TRACK]):
            stray.append(("Metal5", box))
    return stray


# The drawn cells
@pytest.mark.parametrize("name", CELLS)
def test_width_in_sites(name):
    drawn = build(name)
    print(f"{name}: {drawn.sites} sites, {drawn.width} um")
    assert drawn.sites == CELLS[name]


@pytest.mark.parametrize("pair", PAIRS, ids=lambda pair: pair[0])
@pytest.mark.parametrize("name", CELLS)
def test_rails_have_equal_wiring(name, pair):
    drawn = build(name)
    positive, negative = (wiring(drawn, pin_seeds(drawn, net)) for net in pair)
    for net, figures in zip(pair, (positive, negative)):
        print(f"{name} {net}: Metal3 {figures[0]:.2f} um, cuts {figures[1]}, areas {figures[2]}")
    assert positive[0] > 0
    assert positive == negative


def test_flip_flop_internal_pair_has_equal_wiring():
    drawn = build("cml_dff_1")
    middle = template.width(latch.SITES)
    found = []
    for polarity in ("P", "N"):
        y = template.track("DATA1", polarity)
        found.append(wiring(drawn, [("Metal3", db.DBox(middle - 0.1, y - 0.05, middle + 0.1, y + 0.05))]))
        print(f"M {polarity}: Metal3 {found[-1][0]:.2f} um, cuts {found[-1][1]}, areas {found[-1][2]}")
    assert found[0][0] > 0
    assert found[0] == found[1]


def test_flip_flop_internal_pair_keeps_off_the_pins():
    drawn = build("cml_dff_1")
    middle = template.width(latch.SITES)
    pins = db.Region()
    for net in ("D", "D_N", "Q", "Q_N"):
        for _, box in pin_seeds(drawn, net):
            pins.insert(box.to_itype(drawn.layout.dbu))
    for polarity in ("P", "N"):
        y = template.track("DATA1", polarity)
        found = trace(drawn, [("Metal3", db.DBox(middle - 0.1, y - 0.05, middle + 0.1, y + 0.05))])
        touching = found["Metal3"].interacting(pins)
        print(f"M {polarity}: {found['Metal3'].count()} Metal3 shapes, {touching.count()} touching a pin")
        assert touching.is_empty()


@pytest.mark.parametrize("name", CELLS)
def test_unused_tracks_are_free(name):
    found = on_unused_tracks(build(name), {"CLOCK", "DATA1"})
    print(f"{name}: Metal3 on DATA2 or SPARE: {found}")
    assert not found


@pytest.mark.parametrize("name", CELLS)
def test_upper_layers_hold_only_vb_and_pads(name):
    drawn = build(name)
    print(f"{name}: Metal4 {boxes(drawn, 'Metal4')}")
    assert not stray_upper_metal(drawn)


@pytest.mark.parametrize("name", CELLS)
def test_extracted_rails_are_balanced(name):
    extracted = EXTRACTED / f"{name}.spice"
    assert extracted.exists(), f"no build/extracted/{name}.spice; run make extract first"
    verdicts = balance.judge_cell(name, EXTRACTED)
    for pair in verdicts:
        print(balance.report(name, pair))
    assert [(pair.positive, pair.negative) for pair in verdicts] == PAIRS
    assert all(pair.passed for pair in verdicts)


# Inputs that must fail
def test_track_check_sees_metal3_on_spare():
    drawn = Slice("probe", 2)
    y = template.track("SPARE", "N")
    drawn.box("Metal3", 1.0, y - 0.1, 2.0, y + 0.1)
    found = on_unused_tracks(drawn, {"CLOCK", "DATA1"})
    print("found", found)
    assert [pair for pair, _ in found] == ["SPARE"]


def test_upper_check_sees_a_metal4_wire():
    drawn = Slice("probe", 2)
    drawn.box("Metal4", 1.0, 12.0, 1.3, 14.0)
    stray = stray_upper_metal(drawn)
    print("stray", stray)
    assert [name for name, _ in stray] == ["Metal4"]


def test_latch_refuses_an_unknown_clock():
    drawn = Slice("probe", latch.SITES)
    with pytest.raises(ValueError, match="CK or CK_N"):
        latch.draw(drawn, 0.0, "CLK")

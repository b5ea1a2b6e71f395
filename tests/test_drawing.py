"""Via stacks against the rules."""

import klayout.db as db
import pytest

from cml_slices import rules, template
from cml_slices.drawing import METALS, VIAS, Slice

# Each via needs this much of its metals on its narrow sides and this much on its wide ones.
NARROW, WIDE = 0.005, 0.05


def boxes(drawn, name):
    """Return the shapes of a layer of a drawn slice, in um."""
    region = db.Region(drawn.top.begin_shapes_rec(drawn.layer(name)))
    return [polygon.bbox().to_dtype(drawn.layout.dbu) for polygon in region.merged().each()]


def enclosure(outer, inner):
    """Return the least and the greatest margin of a metal box around a cut."""
    margins = (inner.left - outer.left, inner.bottom - outer.bottom, outer.right - inner.right, outer.top - inner.top)
    return min(margins), max(margins)


def check_stack(drawn, bottom, top, wide_enough=True):
    """Assert widths, areas and enclosures of every level of a via stack.

    A stack's top piece joins a track, so callers draw that track too.
    """
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high + 1):
        metal = METALS[level]
        for box in boxes(drawn, metal):
            width = min(box.width(), box.height())
            print(f"{metal} {box} width {width:.3f} area {box.area():.3f}")
            assert width >= rules.get(f"{metal}.width") - 1e-9
            if wide_enough:
                assert box.area() >= rules.get(f"{metal}.area") - 1e-9
    for level in range(low, high):
        via = VIAS[level]
        cuts = boxes(drawn, via)
        assert cuts, f"no {via}"
        for cut in cuts:
            assert cut.width() == pytest.approx(rules.get(f"{via}.width"))
            for metal, key in ((METALS[level], "below"), (METALS[level + 1], "above")):
                around = [box for box in boxes(drawn, metal) if box.contains(cut.p1) and box.contains(cut.p2)]
                assert around, f"{via} at {cut} has no {metal} around it"
                least, greatest = enclosure(around[0], cut)
                print(f"{via} in {metal}: {least:.3f} and {greatest:.3f}")
                if via.startswith("Via"):
                    assert least >= NARROW - 1e-9 and greatest >= WIDE - 1e-9
                else:
                    assert least >= rules.get(f"{via}.{key}") - 1e-9


def test_drop_to_a_track_with_its_track():
    drawn = Slice("probe", 2, rails=False)
    y = template.track("DATA1", "P")
    drawn.drop(2.4, y)
    drawn.box("Metal3", 0.11, y - 0.1, 2.4, y + 0.1)
    check_stack(drawn, "Metal1", "Metal3")


def test_drop_to_the_vb_track():
    drawn = Slice("probe", 2, rails=False)
    drawn.drop(2.4, template.VB_CENTRE, high="Metal5")
    drawn.box("Metal5", 0, template.VB_TRACK[0], drawn.width, template.VB_TRACK[1])
    check_stack(drawn, "Metal1", "Metal5")


def test_rail_tap_meets_the_deck():
    drawn = Slice("probe", 3, rails=False)
    drawn.box("TopMetal1", 0, template.VEE_RAIL[0], drawn.width, template.VEE_RAIL[1])
    drawn.vee_tap(3.6)
    check_stack(drawn, "Metal1", "TopMetal1")


def test_check_catches_a_short_enclosure():
    drawn = Slice("probe", 2, rails=False)
    drawn.box("Metal1", 2.3, 14.1, 2.5, 14.3)
    drawn.box("Metal2", 2.25, 13.9, 2.55, 14.5)
    drawn.cut("Via1", 2.4, 14.2)
    with pytest.raises(AssertionError):
        check_stack(drawn, "Metal1", "Metal2", wide_enough=False)


def drawn_shapes(drawn, name):
    """Return the bounding boxes of the separate shapes of a layer, in um."""
    region = db.Region(drawn.top.begin_shapes_rec(drawn.layer(name)))
    return [polygon.bbox().to_dtype(drawn.layout.dbu) for polygon in region.merged().each()]


@pytest.mark.parametrize("nx", [1, 2])
@pytest.mark.parametrize("mirror", [False, True])
def test_npn_terminals_lie_on_the_pcell_metal(nx, mirror):
    drawn = Slice("probe", 4, rails=False)
    terminals = drawn.npn(4.8, 15.0, nx=nx, mirror=mirror)
    metal1 = drawn_shapes(drawn, "Metal1")
    metal2 = drawn_shapes(drawn, "Metal2")
    print(f"Nx={nx} mirror={mirror}: {terminals}")
    print(f"Metal1 {metal1}")
    print(f"Metal2 {metal2}")
    assert terminals["C"] in metal1
    assert terminals["B"] in metal1
    assert terminals["E"] in metal2
    below = terminals["C"].center().y < terminals["E"].center().y
    assert below == mirror

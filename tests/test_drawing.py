"""Via stacks against the rules."""

import klayout.db as db
import pytest

from cml_slices import devices, rules, template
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


# Terminals the hand offsets of the kit's PCells gave, for an npn13G2 with
# its emitter centre at (4.8, 15.0): (Nx, mirrored) to C, B and E boxes.
NPN_TERMINALS = {
    (1, False): {"C": (3.875, 16.01, 5.725, 16.25), "B": (3.825, 13.74, 5.775, 13.98), "E": (3.875, 14.215, 5.725, 15.77)},
    (2, False): {"C": (3.875, 16.02, 7.575, 16.46), "B": (3.825, 13.74, 7.625, 13.98), "E": (3.875, 14.215, 7.575, 15.77)},
    (1, True): {"C": (3.875, 13.75, 5.725, 13.99), "B": (3.825, 16.02, 5.775, 16.26), "E": (3.875, 14.23, 5.725, 15.785)},
    (2, True): {"C": (3.875, 13.54, 7.575, 13.98), "B": (3.825, 16.02, 7.625, 16.26), "E": (3.875, 14.23, 7.575, 15.785)},
}


def corners(box):
    """Return a box's corners as a tuple, in um."""
    return (box.left, box.bottom, box.right, box.top)


@pytest.mark.parametrize("nx, mirror", list(NPN_TERMINALS))
def test_npn_terminals_match_the_hand_offsets(nx, mirror):
    drawn = Slice("probe", 4, rails=False)
    terminals = drawn.npn(4.8, 15.0, nx=nx, mirror=mirror)
    for name, expected in NPN_TERMINALS[nx, mirror].items():
        print(f"Nx={nx} mirror={mirror} {name}: read {corners(terminals[name])}, hand {expected}")
        assert corners(terminals[name]) == pytest.approx(expected, abs=1e-6)
    assert sorted(terminals) == ["B", "C", "E"]


def test_resistor_heads_unbent_and_sideways():
    drawn = Slice("probe", 4, rails=False)
    read = {
        "unbent": drawn.resistor("rppd", 7.55, 6.0, 0.5, 2.0),
        "sideways": drawn.sideways_resistor("rppd", 0.95, 17.0, 10.0, 1.6),
        "mirrored": drawn.sideways_resistor("rppd", 5.0, 17.0, 10.0, 1.6, mirror=True),
    }
    expected = {
        "unbent": {"bottom": (7.57, 5.57, 8.03, 5.87), "top": (7.57, 8.13, 8.03, 8.43)},
        "sideways": {"left": (0.52, 17.02, 0.82, 26.98), "right": (2.68, 17.02, 2.98, 26.98)},
        "mirrored": {"left": (4.57, 17.02, 4.87, 26.98), "right": (6.73, 17.02, 7.03, 26.98)},
    }
    for case, heads in expected.items():
        print(f"{case}: {read[case]}")
        assert sorted(read[case]) == sorted(heads)
        for name, box in heads.items():
            assert corners(read[case][name]) == pytest.approx(box, abs=1e-6)


def test_tap_metal():
    drawn = Slice("probe", 2, rails=False)
    tie = drawn.tap(0.61, 2.3)
    print(f"ptap1 Metal1 {tie}")
    assert corners(tie) == pytest.approx((0.75, 2.39, 1.25, 2.99), abs=1e-6)


def copies(monkeypatch, edit=None):
    """Make the slice's kit devices plain copies of their PCell variants, changed by edit."""
    original = devices.cell

    def copy(layout, device, **parameters):
        source = db.Layout()
        source.dbu = layout.dbu
        cell = layout.create_cell(device)
        cell.copy_shapes(original(source, device, **parameters))
        if edit:
            edit(layout, cell)
        return cell

    monkeypatch.setattr(devices, "cell", copy)


def erase(layer, below=None):
    """Return an edit that erases the shapes of a kit layer, or those below a height in um."""

    def edit(layout, cell):
        shapes = cell.shapes(layout.layer(*rules.get(f"gds.{layer}")))
        doomed = [shape for shape in shapes.each() if below is None or shape.dbbox().top < below]
        print(f"erasing {len(doomed)} {layer} shapes of {cell.name}")
        for shape in doomed:
            shapes.erase(shape)

    return edit


def label(text, x, y):
    """Return an edit that adds a label on the kit's TEXT layer at (x, y) in um."""

    def edit(layout, cell):
        print(f"labelling {cell.name} {text} at ({x}, {y})")
        cell.shapes(layout.layer(*rules.get("gds.TEXT"))).insert(db.DText(text, x, y))

    return edit


PLACE = {
    "npn13G2": lambda drawn: drawn.npn(4.8, 15.0),
    "npn13G2 Nx=2": lambda drawn: drawn.npn(4.8, 15.0, nx=2),
    "rppd": lambda drawn: drawn.resistor("rppd", 7.55, 6.0, 0.5, 2.0),
    "ptap1": lambda drawn: drawn.tap(0.61, 2.3),
}


@pytest.mark.parametrize("device", list(PLACE))
def test_plain_copies_read_as_the_pcells(monkeypatch, device):
    expected = PLACE[device](Slice("probe", 4, rails=False))
    copies(monkeypatch)
    read = PLACE[device](Slice("probe", 4, rails=False))
    print(f"{device}: {read}")
    assert read == expected


@pytest.mark.parametrize(
    "device, edit, message",
    [
        ("npn13G2", erase("Metal1.pin", below=0), "npn13G2 draws 0 Metal1.pin shapes labelled B, not 1"),
        ("npn13G2 Nx=2", erase("Metal2"), "npn13G2 draws 0 Metal2 shapes labelled E, not 1"),
        ("npn13G2", label("C", 0, -1.14), "npn13G2 draws 2 Metal1.pin shapes labelled C, not 1"),
        ("rppd", erase("Metal1.pin", below=0), "rppd draws 1 Metal1.pin shapes, not 2"),
        ("ptap1", erase("Metal1"), "ptap1 draws 0 Metal1 shapes, not 1"),
    ],
)
def test_missing_or_ambiguous_terminal_fails(monkeypatch, device, edit, message):
    copies(monkeypatch, edit)
    with pytest.raises(devices.GeneratorError) as failure:
        PLACE[device](Slice("probe", 4, rails=False))
    print(f"{device}: {failure.value}")
    assert str(failure.value) == message

"""Slice template numbers."""

import pytest

from cml_slices import library, rules, template

GRID = 0.005
CELLS = library.read()


def on(value, step):
    """Tell whether a length is a whole number of steps."""
    return abs(round(value / step) * step - value) < 1e-9


def test_height_is_72_horizontal_pitches():
    print("height", template.HEIGHT, "=", template.HEIGHT / template.TRACK_PITCH, "pitches")
    assert template.HEIGHT == pytest.approx(72 * template.TRACK_PITCH)


def test_site_is_five_metal2_pitches():
    assert template.SITE_WIDTH == pytest.approx(5 * template.METAL2_PITCH)


def test_tracks_on_grid_and_pitch():
    for name, (level, (p, n)) in template.PAIRS.items():
        print(name, level, p, n)
        for centre in (p, n):
            assert on(centre, GRID)
            assert on(centre, template.TRACK_PITCH)
        assert n - p == pytest.approx(template.TRACK_PITCH)
    assert on(template.VB_CENTRE, template.TRACK_PITCH)


def test_tracks_meet_metal3_rules():
    assert template.TRACK_WIDTH >= rules.get("Metal3.width")
    assert template.TRACK_PITCH - template.TRACK_WIDTH >= rules.get("Metal3.space")


def test_rails_at_least_top_metal_widths_alone():
    inside = template.RAIL_INSIDE
    print("rail inside", inside, "TopMetal1", rules.get("TopMetal1.width"), "TopMetal2", rules.get("TopMetal2.width"))
    assert inside >= rules.get("TopMetal1.width")
    assert inside >= rules.get("TopMetal2.width")
    assert template.VB_WIDTH >= rules.get("Metal5.width")


def test_width_of_whole_sites():
    assert template.width(1) == pytest.approx(2.40)
    assert template.width(6) == pytest.approx(14.40)


@pytest.mark.parametrize("sites", [0, 1.5, -2])
def test_width_refuses_part_sites(sites):
    with pytest.raises(ValueError):
        template.width(sites)


def test_track_refuses_unknown_names():
    with pytest.raises(ValueError):
        template.track("NOPE", "P")
    with pytest.raises(ValueError):
        template.track("DATA1", "Q")


def signal_boxes(drawn):
    """Yield every shape on Metal1 to Metal4 of a drawn slice, in um."""
    import klayout.db as db

    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        region = db.Region(drawn.top.begin_shapes_rec(drawn.layer(metal)))
        for polygon in region.each():
            yield metal, polygon.bbox().to_dtype(drawn.layout.dbu)


@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.name)
def test_signal_shapes_stay_inside_the_sides(cell):
    drawn = library.draw(cell)
    worst = min(min(box.left, drawn.width - box.right) for _, box in signal_boxes(drawn))
    print(cell.name, "closest Metal1 to Metal4 shape to a side", round(worst, 3))
    assert worst >= template.SIDE_KEEPOUT - 1e-9


def test_signal_shapes_check_catches_a_shape_on_the_side():
    from cml_slices.drawing import Slice

    drawn = Slice("probe", 1)
    drawn.box("Metal3", template.SIDE_KEEPOUT - GRID, 10.0, 1.0, 10.2)
    worst = min(min(box.left, drawn.width - box.right) for _, box in signal_boxes(drawn))
    assert worst < template.SIDE_KEEPOUT


def device_margin(drawn):
    """Return the least distance from any device layer to a side of a drawn slice."""
    import klayout.db as db

    from cml_slices import rules as kit_rules

    least = float("inf")
    for name in template.DEVICE_LAYERS:
        index = drawn.layout.layer(*kit_rules.get(f"gds.{name}"))
        box = db.Region(drawn.top.begin_shapes_rec(index)).bbox().to_dtype(drawn.layout.dbu)
        if box.empty():
            continue
        least = min(least, box.left, box.bottom, drawn.width - box.right, drawn.height - box.top)
    return least


@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.name)
def test_device_layers_stay_inside_every_side(cell):
    margin = device_margin(library.draw(cell))
    print(cell.name, "closest device layer to a side", round(margin, 3))
    assert margin >= template.DEVICE_KEEPOUT - 1e-9


def test_device_margin_catches_a_tie_on_the_side():
    from cml_slices.drawing import Slice

    drawn = Slice("probe", 2)
    drawn.tap(template.DEVICE_KEEPOUT - 0.04, 10.0)
    assert device_margin(drawn) < template.DEVICE_KEEPOUT

"""Wire tracing in drawn slices."""

import klayout.db as db

# Layers a signal wire may use, bottom up
WIRING = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]


def pin_seeds(drawn, net):
    """Return the pin shapes of one net as (layer, box) seeds."""
    return [(name, box) for pin_net, name, box, _ in drawn.pins if pin_net == net]


def trace(drawn, seeds):
    """Return the shapes of one net's wiring by layer, grown from seed shapes through metals and vias."""
    shapes = {name: db.Region(drawn.top.begin_shapes_rec(drawn.layer(name))).merged() for name in WIRING}
    found = {name: db.Region() for name in WIRING}
    for name, box in seeds:
        found[name] += shapes[name].interacting(db.Region(box.to_itype(drawn.layout.dbu)))

    # Grow across neighbouring layers until nothing is added
    count = -1
    while count != sum(region.count() for region in found.values()):
        count = sum(region.count() for region in found.values())
        for level, name in enumerate(WIRING):
            for neighbour in WIRING[max(level - 1, 0):level + 2]:
                if neighbour != name:
                    found[name] = (found[name] + shapes[name].interacting(found[neighbour])).merged()
    return found


def metal3_and_cuts(drawn, found):
    """Return the Metal3 length in um and the cuts on each via layer of traced wiring."""
    dbu = drawn.layout.dbu
    metal3 = sum(max(polygon.bbox().width(), polygon.bbox().height()) * dbu for polygon in found["Metal3"].each())
    cuts = {name: found[name].count() for name in WIRING if name.startswith("Via")}
    return round(metal3, 3), cuts


def measure(drawn, net):
    """Return a net's Metal3 length in um and its cuts on each via layer."""
    return metal3_and_cuts(drawn, trace(drawn, pin_seeds(drawn, net)))


def areas(drawn, found):
    """Return the Metal1 and Metal2 areas in um2 of traced wiring."""
    dbu = drawn.layout.dbu
    return {name: round(found[name].area() * dbu * dbu, 4) for name in ("Metal1", "Metal2")}

"""Slice drawing with klayout.db."""

import math

import klayout.db as db

from . import devices, rules, template

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# Wire width of the generators
# No rule gives it: Metal1 asks only 0.16 um, and Metal2 to Metal5 0.20 um.
WIRE = 0.30


def snap(value):
    """Round a length to the manufacturing grid."""
    return round(round(value / rules.GRID) * rules.GRID, 3)


def _cuts(low, high, size, space, enclosure):
    """Return the lower edges of the cuts that fit in [low, high]."""
    room = high - low - 2 * enclosure
    if room < size - 1e-9:
        return []
    count = 1 + int(math.floor((room - size) / (size + space) + 1e-9))
    used = count * size + (count - 1) * space
    start = snap(low + enclosure + (room - used) / 2)
    return [snap(start + i * (size + space)) for i in range(count)]


class Slice:
    """One slice: a top cell with its frame, devices, wires and pins."""

    def __init__(self, name, sites, ports=None, rails=True):
        self.name = name
        self.ports = ports
        self.sites = sites
        self.width = template.width(sites)
        self.height = template.HEIGHT
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.pins = []
        self.directions = {}
        self._layers = {}
        self.box_on(rules.get("gds.prBoundary.boundary"), 0, 0, self.width, self.height)
        if rails:
            self._frame()

    # Layers
    def layer(self, name, purpose="drawing"):
        """Return the layer index of a kit layer by name and purpose."""
        key = (name, purpose)
        if key not in self._layers:
            if purpose == "drawing":
                number = rules.get(f"gds.{name}")
            elif purpose == "pin":
                number = rules.get(f"gds.{name}.pin")
            elif purpose == "text":
                number = rules.get(f"text.{name}.pin")
            else:
                raise ValueError(f"unknown purpose {purpose}")
            self._layers[key] = self.layout.layer(*number)
        return self._layers[key]

    def box_on(self, number, x1, y1, x2, y2):
        """Draw a box on a layer given by GDS number."""
        index = self.layout.layer(*number)
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def box(self, name, x1, y1, x2, y2):
        """Draw a box on a kit layer, in um."""
        if x2 - x1 < -1e-9 or y2 - y1 < -1e-9:
            raise ValueError(f"{self.name}: inverted box on {name}")
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layer(name)).insert(box)
        return box

    # Vias
    def vias(self, via, x1, y1, x2, y2):
        """Fill a box with cuts of one via layer, leaving its enclosures."""
        size = rules.get(f"{via}.width")
        space = rules.get(f"{via}.space")

        # Space Via1 to Via4 cuts as in a large array
        if via.startswith("Via"):
            space = max(space, rules.get(f"{via}.array_space"))
        enclosure = max(rules.get(f"{via}.below"), rules.get(f"{via}.above"))
        xs = _cuts(x1, x2, size, space, enclosure)
        ys = _cuts(y1, y2, size, space, enclosure)
        if not xs or not ys:
            raise ValueError(f"{self.name}: no {via} fits in ({x1}, {y1}; {x2}, {y2})")
        index = self.layer(via)
        for x in xs:
            for y in ys:
                self.top.shapes(index).insert(db.DBox(x, y, x + size, y + size))

    def stack(self, bottom, top, x1, y1, x2, y2):
        """Join two metals through every layer between them in one box."""
        low, high = METALS.index(bottom), METALS.index(top)
        if low > high:
            low, high = high, low
        for level in range(low, high + 1):
            self.box(METALS[level], x1, y1, x2, y2)
        for level in range(low, high):
            self.vias(VIAS[level], x1, y1, x2, y2)

    def cut(self, via, x, y):
        """Draw one square cut centred at (x, y)."""
        half = rules.get(f"{via}.width") / 2
        self.box(via, x - half, y - half, x + half, y + half)

    def drop(self, x, y, high="Metal3"):
        """Join Metal1 at (x, y) up to a horizontal track of high, one cut a level."""
        top = METALS.index(high)
        for level in range(top + 1):
            metal = METALS[level]
            if metal in ("Metal3", "Metal5") and level == top:
                self.box(metal, x - 0.25, y - 0.10, x + 0.25, y + 0.10)
            elif metal in ("Metal1", "Metal3", "Metal5"):
                self.box(metal, x - 0.25, y - 0.15, x + 0.25, y + 0.15)
            else:
                self.box(metal, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
            if level < top:
                self.cut(VIAS[level], x, y)

    # Devices
    def place(self, device_cell, x, y, rotation=0, mirror=False):
        """Place a PCell variant with its origin at (x, y)."""
        trans = db.DCplxTrans(1.0, rotation, mirror, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(device_cell.cell_index(), trans))
        return trans

    def variant(self, device, **parameters):
        """Return the PCell variant of a kit device in this slice's layout."""
        return devices.cell(self.layout, device, **parameters)

    def device(self, device, x, y, rotation=0, mirror=False, **parameters):
        """Place a kit device and return its cell and transform."""
        variant = self.variant(device, **parameters)
        return variant, self.place(variant, x, y, rotation, mirror)

    # Terminals
    def terminals(self, variant, place, name, purpose="drawing", label=None, count=1):
        """Return the count merged shapes of a kit layer in a placed device, or those holding a label, as boxes.

        Fail naming the device and the layer unless the PCell draws exactly count of them.
        """
        region = db.Region(variant.begin_shapes_rec(self.layer(name, purpose))).merged()
        shapes = list(region.each())

        # Keep the shapes holding the label
        if label is not None:
            texts = db.Texts(variant.begin_shapes_rec(self.layer("TEXT")))
            points = [text.position() for text in texts.each() if text.string == label]
            shapes = [shape for shape in shapes if any(shape.inside(point) for point in points)]

        if len(shapes) != count:
            layer = name if purpose == "drawing" else f"{name}.{purpose}"
            labelled = f" labelled {label}" if label is not None else ""
            raise devices.GeneratorError(
                f"{variant.basic_name()} draws {len(shapes)} {layer} shapes{labelled}, not {count}"
            )
        return [shape.bbox().to_dtype(self.layout.dbu).transformed(place) for shape in shapes]

    def terminal(self, variant, place, name, purpose="drawing", label=None):
        """Return the one merged shape of a kit layer in a placed device, or the one holding a label."""
        return self.terminals(variant, place, name, purpose, label)[0]

    def heads(self, variant, place=None, sideways=False):
        """Return the Metal1 heads of a placed resistor, as bottom and top, or left and right when sideways."""
        if place is None:
            place = db.DCplxTrans()
        found = self.terminals(variant, place, "Metal1", "pin", count=2)
        if sideways:
            return dict(zip(("left", "right"), sorted(found, key=lambda box: box.center().x)))
        return dict(zip(("bottom", "top"), sorted(found, key=lambda box: box.center().y)))

    # Devices with terminals
    def npn(self, x, y, nx=1, mirror=False):
        """Place an npn13G2 with its emitter centre at (x, y); return its terminal boxes.

        A mirrored npn is flipped about the row of its emitter centre, so its collector lies below the emitter.
        """
        variant, place = self.device("npn13G2", x, y, mirror=mirror, Nx=nx)

        # Name each terminal by the PCell's TEXT label on it. Take E from the
        # Metal2 drawing: the PCell's Metal2 pin is narrower than the metal wires join.
        return {
            "C": self.terminal(variant, place, "Metal1", "pin", label="C"),
            "B": self.terminal(variant, place, "Metal1", "pin", label="B"),
            "E": self.terminal(variant, place, "Metal2", label="E"),
        }

    def resistor(self, device, x, y, w, l):
        """Place an unbent resistor with its body's lower left at (x, y); return its heads."""
        return self.heads(*self.device(device, x, y, w=w, l=l))

    def sideways_resistor(self, device, x, y, w, l, mirror=False):
        """Place a resistor with its body across the slice, over x to x + l and y to y + w; return its heads."""
        if mirror:
            placed = self.device(device, x, y, rotation=90, mirror=True, w=w, l=l)
        else:
            placed = self.device(device, x + l, y, rotation=90, w=w, l=l)
        return self.heads(*placed, sideways=True)

    def tap(self, x, y):
        """Place a ptap1 with its lower left at (x, y); return its Metal1."""
        return self.terminal(*self.device("ptap1", x, y), "Metal1")

    # Pins
    def pin(self, net, name, x1, y1, x2, y2, use="SIGNAL"):
        """Draw a pin shape and its label on a metal."""
        box = self.box(name, x1, y1, x2, y2)
        self.top.shapes(self.layer(name, "pin")).insert(box)
        centre = box.center()
        self.top.shapes(self.layer(name, "text")).insert(db.DText(net, centre.x, centre.y))
        self.pins.append((net, name, box, use))
        return box

    # Frame
    def _frame(self):
        """Draw the rails, the VB track and their pins."""
        w, h = self.width, self.height
        self.pin("VEE", template.VEE_LAYER, 0, template.VEE_RAIL[0], w, template.VEE_RAIL[1], use="GROUND")
        self.pin("VCC", template.VCC_LAYER, 0, template.VCC_RAIL[0], w, template.VCC_RAIL[1], use="POWER")
        self.pin("VCC", "TopMetal1", 0, template.VCC_RAIL[0], w, template.VCC_RAIL[1], use="POWER")
        self.pin("VB", template.VB_LAYER, 0, template.VB_TRACK[0], w, template.VB_TRACK[1], use="SIGNAL")

        # Join TopMetal2 and TopMetal1 of VCC in the middle of every site.
        size = rules.get("TopVia2.width")
        middle = (template.VCC_RAIL[0] + template.VCC_RAIL[1]) / 2
        for site in range(self.sites):
            x = (site + 0.5) * template.SITE_WIDTH
            self.box("TopVia2", x - size / 2, middle - size / 2, x + size / 2, middle + size / 2)

    def _rail_tap(self, x, rail):
        """Bring a TopMetal1 rail down to Metal1 at x; return the Metal1 pad."""
        size = rules.get("TopVia1.width")
        y = (rail[0] + rail[1]) / 2
        self.cut("TopVia1", x, y)
        half = snap(size / 2 + rules.get("TopVia1.below") + 0.04)
        self.stack("Metal1", "Metal5", x - half, y - half, x + half, y + half)
        return db.DBox(x - half, y - half, x + half, y + half)

    def vee_tap(self, x):
        """Bring VEE down to Metal1 at x; return the Metal1 pad."""
        return self._rail_tap(x, template.VEE_RAIL)

    def vcc_tap(self, x):
        """Bring VCC down to Metal1 at x; return the Metal1 pad."""
        return self._rail_tap(x, template.VCC_RAIL)

    # Output
    def write(self, gds_path):
        """Write the GDS to a path, without a time stamp, so that equal slices give equal files."""
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        self.layout.write(gds_path, options)

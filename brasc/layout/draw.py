# ----------------------------------------------------------------------
# draw.py   Drawing accumulator, contact arrays and via stacks
# ----------------------------------------------------------------------

from brasc.layout import sky130
from brasc.layout.shapes import Cell, CellError, Device, Instance, Label, Pin, Rect, Ring, transform

GRID = sky130.GRID
R = sky130.rule

# metal widths that hold one cut with the enclosures of the rule table
M1_VIA_WIDTH = R("via.1a") + 2 * R("via.4a")
M2_VIA_WIDTH = R("via.1a") + 2 * R("m2.4")


def snap(value):
    """Round down to the manufacturing grid."""
    return value - value % GRID


def snap_up(value):
    return value + (-value) % GRID


def box_union(boxes):
    boxes = list(boxes)
    if not boxes:
        raise CellError("no shapes to bound")
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def cut_positions(start, stop, size, space):
    """Lower edges of as many cuts as fit in [start, stop], centred."""
    length = stop - start
    if length < size:
        return []
    count = (length - size) // (size + space) + 1
    span = count * size + (count - 1) * space
    first = start + snap((length - span) // 2)
    return [first + index * (size + space) for index in range(count)]


# ----------------------------------------------------------------------
# Accumulator
# ----------------------------------------------------------------------

class Drawing:
    def __init__(self, name):
        self.name = name
        self.rects = []
        self.devices = []
        self.pins = []
        self.rings = []
        self.parameters = []
        self.labels = []
        self.instances = []

    def add(self, layer, x0, y0, x1, y1):
        rect = Rect(layer, x0, y0, x1, y1)
        self.rects.append(rect)
        return rect

    def add_box(self, layer, box):
        return self.add(layer, *box)

    def device(self, name, model, w, l, dummy=False, **terminals):
        self.devices.append(Device(name, model, tuple(terminals.items()), w, l, dummy))

    def pin(self, net, rect, direction="inout", use="signal"):
        self.pins.append(Pin(net, rect, direction, use))

    def label(self, net, rect):
        self.labels.append(Label(net, rect))

    def ring(self, implant, net, outer, width):
        self.rings.append(Ring(implant, net, outer, width))

    def parameter(self, key, value):
        self.parameters.append((key, value))

    def instance(self, name, cell, x, y, orientation="R0", **nets):
        """Place a child cell; its rings and inner-net labels join this cell's under its net names."""
        placed = Instance(name, cell, x, y, orientation, tuple(nets.items()))
        self.instances.append(placed)
        for ring in cell.rings:
            x0, y0, x1, y1 = ring.outer
            box = transform(Rect("tap", x0, y0, x1, y1), placed).box
            self.rings.append(Ring(ring.implant, nets.get(ring.net, ring.net), box, ring.width))
        for label in cell.labels:
            self.labels.append(Label(label.net, transform(label.rect, placed)))
        return placed

    def flat_rects(self):
        """Own rectangles and every placed child's, in this drawing's frame."""
        rects = list(self.rects)
        for placed in self.instances:
            rects += [transform(rect, placed) for rect in placed.cell.flat_rects()]
        return rects

    def bbox(self, layers=None):
        rects = self.flat_rects() if self.instances else self.rects
        return box_union(rect.box for rect in rects if layers is None or rect.layer in layers)

    def cell(self):
        """The finished cell, moved so that its bounding box starts at the origin."""
        x0, y0, _, _ = self.bbox()
        dx, dy = -x0, -y0
        rects = tuple(rect.moved(dx, dy) for rect in self.rects)
        pins = tuple(Pin(pin.net, pin.rect.moved(dx, dy), pin.direction, pin.use) for pin in self.pins)
        rings = tuple(Ring(ring.implant, ring.net,
                           (ring.outer[0] + dx, ring.outer[1] + dy, ring.outer[2] + dx, ring.outer[3] + dy),
                           ring.width) for ring in self.rings)
        labels = tuple(Label(label.net, label.rect.moved(dx, dy)) for label in self.labels)
        instances = tuple(Instance(placed.name, placed.cell, placed.x + dx, placed.y + dy, placed.orientation,
                                   placed.nets) for placed in self.instances)
        return Cell(self.name, rects, tuple(self.devices), pins, instances, rings, tuple(self.parameters), labels)


# ----------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------

def cut_array(drawing, layer, box, size, space):
    """As many cuts as fit in ``box``, centred; returns the box they span."""
    xs = cut_positions(box[0], box[2], size, space)
    ys = cut_positions(box[1], box[3], size, space)
    if not xs or not ys:
        raise CellError(f"{drawing.name}: no {layer} fits in {box}")
    for x in xs:
        for y in ys:
            drawing.add(layer, x, y, x + size, y + size)
    return (xs[0], ys[0], xs[-1] + size, ys[-1] + size)


def licons(drawing, box, enclosure_x, enclosure_y):
    """Fill a box with licon cuts kept the given distance inside its edges."""
    return cut_array(drawing, "licon", grow(box, -enclosure_x, -enclosure_y), R("licon.1"), R("licon.2"))


def mcons(drawing, box):
    """Fill an li1 box with mcon cuts; the li1 must cover each cut."""
    return cut_array(drawing, "mcon", box, R("ct.1"), R("ct.2"))


def via1(drawing, x, y):
    """One via centred at (x, y), with its met1 and met2 pads."""
    half = R("via.1a") // 2
    x0, y0 = snap(x - half), snap(y - half)
    cut = (x0, y0, x0 + R("via.1a"), y0 + R("via.1a"))
    drawing.add_box("via", cut)
    drawing.add_box("met1", grow(cut, R("via.4a"), R("via.5a")))
    drawing.add_box("met2", grow(cut, R("m2.5"), R("m2.4")))
    return cut


def via1_row(drawing, box):
    """Vias along a met1 and met2 overlap box, enclosures left to the caller."""
    return cut_array(drawing, "via", box, R("via.1a"), R("via.2"))

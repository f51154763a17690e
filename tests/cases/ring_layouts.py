# ----------------------------------------------------------------------
# ring_layouts.py   Small ring layouts for the ring check tests
# ----------------------------------------------------------------------

import dataclasses

import gdstk

from brasc.layout import gds, sky130
from brasc.layout.draw import Drawing, box_union, grow, snap
from brasc.layout.shapes import Rect
from brasc.primitives import guard
from brasc.primitives.guard import RING_WIDTH, draw_ring

GRID      = sky130.GRID
MARGIN    = 1000            # device to the inner edge of its ring
TAB       = 600             # met1 pin tab out past the ring's corner
RING_GAP  = 2000            # between neighbouring rings
WELL_GAP  = 2000            # between neighbouring n-wells

SIDES = ("bottom", "top", "left", "right")


# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

def fet(drawing, x, y, select):
    """A diffusion strip under one gate, with its implant; returns the box of both."""
    length, width = 1200, 420
    overhang = sky130.rule("poly.8")
    strip = (x, y, x + length, y + width)
    drawing.add_box("diff", strip)
    drawing.add("poly", x + 500, y - overhang, x + 650, y + width + overhang)
    drawing.add_box(select, grow(strip, sky130.IMPLANT_ENCLOSURE))
    return (x, y - overhang, x + length, y + width + overhang)


# ----------------------------------------------------------------------
# Ring edits
# ----------------------------------------------------------------------

def sides(outer):
    """Side boxes as the check splits them; bottom and top take the corners."""
    x0, y0, x1, y1 = outer
    width = RING_WIDTH
    return {
        "bottom": (x0, y0, x1, y0 + width),
        "top":    (x0, y1 - width, x1, y1),
        "left":   (x0, y0 + width, x0 + width, y1 - width),
        "right":  (x1 - width, y0 + width, x1, y1 - width),
    }


def _centred_in(rect, box):
    x = (rect.x0 + rect.x1) / 2
    y = (rect.y0 + rect.y1) / 2
    return box[0] < x < box[2] and box[1] < y < box[3]


def drop_cuts(drawing, outer, side, layer):
    """Remove every cut of one layer from one side of a ring."""
    box = sides(outer)[side]
    drawing.rects = [rect for rect in drawing.rects if not (rect.layer == layer and _centred_in(rect, box))]


def cut_side(drawing, outer, side, layers):
    """Open one side of a ring with a single grid step, clear of its cuts; returns the gap."""
    box = sides(outer)[side]
    along = 0 if side in ("bottom", "top") else 1
    start, stop = outer[along] + RING_WIDTH, outer[along + 2] - RING_WIDTH

    # the widest stretch along the side free of licon and mcon
    spans = sorted((rect.box[along], rect.box[along + 2]) for rect in drawing.rects
                   if rect.layer in ("licon", "mcon") and _centred_in(rect, box))
    widest, spot, cursor = 0, None, start
    for low, high in spans + [(stop, stop)]:
        if low - cursor > widest:
            widest, spot = low - cursor, snap(cursor + (low - cursor) // 2)
        cursor = max(cursor, high)

    # draw_ring draws each side over its full length, corners included
    if side in ("bottom", "top"):
        whole = (outer[0], box[1], outer[2], box[3])
    else:
        whole = (box[0], outer[1], box[2], outer[3])

    drawing.rects = [rect for rect in drawing.rects if not (rect.layer in layers and rect.box == whole)]
    for layer in layers:
        if along == 0:
            drawing.add(layer, whole[0], whole[1], spot, whole[3])
            drawing.add(layer, spot + GRID, whole[1], whole[2], whole[3])
        else:
            drawing.add(layer, whole[0], whole[1], whole[2], spot)
            drawing.add(layer, whole[0], spot + GRID, whole[2], whole[3])
    if along == 0:
        return (spot, whole[1], spot + GRID, whole[3])
    return (whole[0], spot, whole[2], spot + GRID)


def add_stub(drawing, outer):
    """A tap stub out of the right side, so the ring's outline is no rectangle."""
    y = (outer[1] + outer[3]) // 2
    y -= y % GRID
    stub = (outer[2], y, outer[2] + 500, y + RING_WIDTH)
    drawing.add_box("tap", stub)
    drawing.add_box("psdm", grow(stub, sky130.IMPLANT_ENCLOSURE))


def open_corner(drawing, outer):
    """Clear the lower-left corner square of the tap, so bottom and left meet at one point."""
    x0, y0, x1, y1 = outer
    width = RING_WIDTH
    bottom, left = (x0, y0, x1, y0 + width), (x0, y0, x0 + width, y1)
    drawing.rects = [rect for rect in drawing.rects if not (rect.layer == "tap" and rect.box in (bottom, left))]
    drawing.add("tap", x0 + width, y0, x1, y0 + width)
    drawing.add("tap", x0, y0 + width, x0 + width, y1)


def outermost(cell):
    """The cell's outermost p+ ring, as in the fault, or its outermost n+ ring."""
    def area(ring):
        return (ring.outer[2] - ring.outer[0]) * (ring.outer[3] - ring.outer[1])
    return max(cell.rings, key=lambda ring: (ring.implant == "p", area(ring)))


def delete_side(cell, side, ring=None):
    """The cell, flattened, with one side of a declared ring deleted, by default its outermost."""
    ring = ring or outermost(cell)
    x0, y0, x1, y1 = guard.sides(ring.outer, ring.width)[side]
    rects = tuple(rect for rect in cell.flat_rects()
                  if not (x0 <= rect.x0 and y0 <= rect.y0 and rect.x1 <= x1 and rect.y1 <= y1))
    return dataclasses.replace(cell, rects=rects, instances=())


def with_shape(cell, layer, box, implant=None):
    """The cell with one more shape, and its implant when it is diffusion or tap."""
    rects = [Rect(layer, *box)]
    if implant:
        rects.append(Rect(implant, *grow(box, sky130.IMPLANT_ENCLOSURE)))
    return dataclasses.replace(cell, rects=cell.rects + tuple(rects))


def in_well_band(cell):
    """A 0.1 um square in the n-well between the n+ ring and the core of a collector ring."""
    ring = next(ring for ring in cell.rings if ring.implant == "n")
    x0, y0, _, y1 = grow(ring.outer, -ring.width)
    y = snap((y0 + y1) // 2)
    return (x0 + 85, y, x0 + 185, y + 100)


def without_ring(cell, implant, net):
    """The cell with one declared ring gone: its shapes, its declaration and any pin drawn on it."""
    ring = next(ring for ring in cell.rings if (ring.implant, ring.net) == (implant, net))
    bands = [grow(side, sky130.IMPLANT_ENCLOSURE) for side in guard.sides(ring.outer, ring.width).values()]

    def on_ring(rect):
        return any(x0 <= rect.x0 and y0 <= rect.y0 and rect.x1 <= x1 and rect.y1 <= y1 for x0, y0, x1, y1 in bands)

    rects = tuple(rect for rect in cell.rects if not on_ring(rect))
    pins = tuple(pin for pin in cell.pins if not on_ring(pin.rect))
    rings = tuple(other for other in cell.rings if other != ring)
    return dataclasses.replace(cell, rects=rects, pins=pins, rings=rings)


def pin_tab(drawing, outer, net, use):
    """A met1 tab out of the ring's lower-left corner, labelled as a port."""
    x0, y0 = outer[0], outer[1]
    tab = drawing.add("met1", x0 - TAB, y0, x0 + RING_WIDTH, y0 + RING_WIDTH)
    drawing.pin(net, tab, use=use)


# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

def single(name="single", net="vss", use="ground"):
    """One n-channel strip in a p+ ring; returns the drawing and the ring's outer box."""
    drawing = Drawing(name)
    inner = grow(fet(drawing, 0, 0, "nsdm"), MARGIN)
    draw_ring(drawing, "p", net, inner)
    outer = grow(inner, RING_WIDTH)
    if net:
        pin_tab(drawing, outer, net, use)
    return drawing, outer


def bare(name="bare"):
    """A p+ ring around an empty core."""
    drawing = Drawing(name)
    inner = (0, 0, 3000, 3000)
    draw_ring(drawing, "p", "vss", inner)
    outer = grow(inner, RING_WIDTH)
    pin_tab(drawing, outer, "vss", "ground")
    return drawing, outer


def tap_row(name="tap_row"):
    drawing = Drawing(name)
    row = (0, 0, 5000, RING_WIDTH)
    drawing.add_box("tap", row)
    drawing.add_box("psdm", grow(row, sky130.IMPLANT_ENCLOSURE))
    return drawing


def no_ring(name="no_ring"):
    drawing = Drawing(name)
    fet(drawing, 0, 0, "nsdm")
    return drawing


def two_rings(left_net, right_net, name="two_rings"):
    """Two n-channel strips side by side, each in its own p+ ring."""
    drawing = Drawing(name)
    x = 0
    for net in (left_net, right_net):
        inner = grow(fet(drawing, x, 0, "nsdm"), MARGIN)
        draw_ring(drawing, "p", net, inner)
        outer = grow(inner, RING_WIDTH)
        pin_tab(drawing, outer, net, "ground")
        x += outer[2] - outer[0] + RING_GAP
    return drawing


def pair(well_net, substrate_net, name="pair"):
    """A p-channel strip in an n-well with its n+ ring, inside a p+ ring, as in the input pair."""
    drawing = Drawing(name)
    inner = grow(fet(drawing, 0, 0, "psdm"), MARGIN)
    metal = draw_ring(drawing, "n", well_net, inner)
    drawing.pin(well_net, metal["top"])
    well = grow(inner, RING_WIDTH + sky130.rule("difftap.10"))
    drawing.add_box("nwell", well)

    inner = grow(well, sky130.rule("difftap.11") + 20)
    draw_ring(drawing, "p", substrate_net, inner)
    pin_tab(drawing, grow(inner, RING_WIDTH), substrate_net, "ground")
    return drawing


def two_wells(ringed, name="two_wells"):
    """Two n-wells with a p-channel strip each; only the ``ringed`` one (left or right) has an n+ ring."""
    drawing = Drawing(name)
    wells = []
    x = 0
    for place in ("left", "right"):
        inner = grow(fet(drawing, x, 0, "psdm"), MARGIN)
        if place == ringed:
            metal = draw_ring(drawing, "n", "vdd", inner)
            drawing.pin("vdd", metal["top"], use="power")
        well = grow(inner, RING_WIDTH + sky130.rule("difftap.10"))
        drawing.add_box("nwell", well)
        wells.append(well)
        x += well[2] - well[0] + WELL_GAP

    inner = grow(box_union(wells), sky130.rule("difftap.11") + 20)
    draw_ring(drawing, "p", "vss", inner)
    pin_tab(drawing, grow(inner, RING_WIDTH), "vss", "ground")
    return drawing


def nested(name="nested"):
    """An n-channel strip in a p+ ring on vss, inside a second p+ ring on vss.

    Both rings are declared; a met1 bridge across their bottom sides puts the
    inner ring on the outer ring's port.
    """
    drawing = Drawing(name)
    inner = grow(fet(drawing, 0, 0, "nsdm"), MARGIN)
    draw_ring(drawing, "p", "vss", inner)
    inner_ring = grow(inner, RING_WIDTH)
    outer = grow(inner_ring, MARGIN)
    draw_ring(drawing, "p", "vss", outer)
    outer_ring = grow(outer, RING_WIDTH)
    middle = snap((outer[0] + outer[2]) // 2)
    drawing.add("met1", middle, outer_ring[1], middle + RING_WIDTH, inner_ring[1] + RING_WIDTH)
    pin_tab(drawing, outer_ring, "vss", "ground")
    return drawing


def solid_tap(name="solid_tap"):
    """A p+ tap plate with no hole, labelled vss on its met1."""
    drawing = Drawing(name)
    plate = (0, 0, 3000, 3000)
    drawing.add_box("tap", plate)
    drawing.add_box("psdm", grow(plate, sky130.IMPLANT_ENCLOSURE))
    drawing.add_box("li1", plate)
    drawing.pin("vss", drawing.add_box("met1", plate), use="ground")
    return drawing


def collector(device, name="collector"):
    """An n+ ring on vdd in its n-well, round a p-channel strip or an empty core, with no p+ ring."""
    drawing = Drawing(name)
    core = fet(drawing, 0, 0, "psdm") if device else (0, 0, 1200, 420)
    inner = grow(core, MARGIN)
    metal = draw_ring(drawing, "n", "vdd", inner)
    drawing.pin("vdd", metal["top"], use="power")
    drawing.add_box("nwell", grow(inner, RING_WIDTH + sky130.rule("difftap.10")))
    return drawing


def _along_side(start, stop, step):
    """Positions from start to stop, both included, no more than ``step`` apart, on the grid."""
    count = -(-(stop - start) // step)
    return [start + snap(index * (stop - start) // count) for index in range(count)] + [stop]


def pitch_ring(layer, side, gaps, step=500, corner=True, name="pitch_ring"):
    """A bare p+ ring whose ``layer`` cuts are redrawn on its centre line.

    A cut sits at each corner, the cuts of ``side`` lie ``gaps`` apart centre
    to centre, and every other side has cuts at most ``step`` apart.  With
    ``corner`` False the lower-left corner cut is left out.
    """
    size = sky130.rule("licon.1") if layer == "licon" else sky130.rule("ct.1")
    span = sum(gaps)
    length = {"bottom": span, "top": span, "left": 3000, "right": 3000}[side]
    height = {"bottom": 3000, "top": 3000, "left": span, "right": span}[side]
    drawing = Drawing(name)
    inner = (0, 0, length - RING_WIDTH, height - RING_WIDTH)
    draw_ring(drawing, "p", "vss", inner)
    outer = grow(inner, RING_WIDTH)
    pin_tab(drawing, outer, "vss", "ground")
    drawing.rects = [rect for rect in drawing.rects if rect.layer != layer]

    # centre line corners, then the cuts side by side
    x0, y0, x1, y1 = grow(outer, -(RING_WIDTH // 2))
    chosen = [0]
    for gap in gaps:
        chosen.append(chosen[-1] + gap)
    lines = {
        "bottom": (x0, x1, y0, True),
        "top":    (x0, x1, y1, True),
        "left":   (y0, y1, x0, False),
        "right":  (y0, y1, x1, False),
    }
    centres = set()
    for edge, (start, stop, fixed, horizontal) in lines.items():
        places = [start + offset for offset in chosen] if edge == side else _along_side(start, stop, step)
        centres.update((place, fixed) if horizontal else (fixed, place) for place in places)
    if not corner:
        centres.discard((x0, y0))

    half = size // 2
    for x, y in sorted(centres):
        drawing.add(layer, x - half, y - half, x + half, y + half)
    return drawing


# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

def write(drawing, folder):
    return written(drawing, folder)[1]


def written(drawing, folder):
    """The finished cell and the GDS it was written to."""
    cell = drawing.cell()
    path = folder / f"{cell.name}.gds"
    gds.write(cell, path)
    return cell, path


def empty(folder):
    path = folder / "empty.gds"
    path.write_bytes(b"")
    return path


def truncated(folder):
    drawing, _ = single("truncated")
    path = write(drawing, folder)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path


def not_gds(folder):
    path = folder / "not_gds.gds"
    path.write_text("single ring cell, written as text\n")
    return path


def two_tops(folder):
    library = gdstk.Library(name="brasc", unit=gds.UNIT, precision=gds.PRECISION)
    for name in ("first", "second"):
        library.new_cell(name).add(gdstk.rectangle((0, 0), (1, 1), layer=65, datatype=44))
    path = folder / "two_tops.gds"
    library.write_gds(str(path))
    return path

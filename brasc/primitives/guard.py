# ----------------------------------------------------------------------
# guard.py   Closed tap rings with contacts on every side
# ----------------------------------------------------------------------

from brasc.layout import sky130
from brasc.layout.draw import grow, snap
from brasc.layout.shapes import CellError

R = sky130.rule

# contact in the middle, licon.5c of tap either side
RING_WIDTH = R("licon.1") + 2 * R("licon.5c")

# Ring contacts stand 0.9 um apart, inside ring.1.  At the cut rules'
# least pitch every cut became a node of the full RC extraction, and the
# vss network of the OTA alone held 14,000 resistors.
RING_PITCH = 900


def sides(outer, width):
    """The four side rectangles of an annulus; bottom and top run the full width."""
    x0, y0, x1, y1 = outer
    return {
        "bottom": (x0, y0, x1, y0 + width),
        "top":    (x0, y1 - width, x1, y1),
        "left":   (x0, y0, x0 + width, y1),
        "right":  (x1 - width, y0, x1, y1),
    }


def spread(start, stop, size, pitch):
    """Lower edges of cuts from ``start`` to ``stop``, end cuts at both ends, at most ``pitch`` apart."""
    length = stop - start - size
    if length < 0:
        return []
    steps = -(-length // pitch)
    if steps == 0:
        return [start]
    return [start + snap(length * index // steps) for index in range(steps + 1)]


def _cuts(drawing, layer, side, name, size, space, margin):
    """Cuts along one side; left and right stop short of the corners."""
    x0, y0, x1, y1 = side
    if name in ("bottom", "top"):
        xs = spread(x0 + margin, x1 - margin, size, RING_PITCH)
        ys = [snap(y0 + (y1 - y0 - size) // 2)]
    else:
        xs = [snap(x0 + (x1 - x0 - size) // 2)]
        ys = spread(y0 + (x1 - x0) + space, y1 - (x1 - x0) - space, size, RING_PITCH)
    if not xs or not ys:
        raise CellError(f"{drawing.name}: the {name} side of a ring is too short for a {layer} cut")
    for x in xs:
        for y in ys:
            drawing.add(layer, x, y, x + size, y + size)


def draw_ring(drawing, implant, net, inner, width=RING_WIDTH):
    """A closed tap ring just outside ``inner``, with tap, li1 and met1 on every side.

    Returns the side rectangles of the met1 annulus.
    """
    if implant not in ("p", "n"):
        raise CellError(f"{drawing.name}: ring implant must be 'p' or 'n'")
    outer = grow(inner, width)
    select = "psdm" if implant == "p" else "nsdm"
    metal = {}
    for name, side in sides(outer, width).items():
        drawing.add_box("tap", side)
        drawing.add_box(select, grow(side, sky130.IMPLANT_ENCLOSURE))
        drawing.add_box("li1", side)
        metal[name] = drawing.add_box("met1", side)
        _cuts(drawing, "licon", side, name, R("licon.1"), R("licon.2"), R("licon.7"))
        _cuts(drawing, "mcon", side, name, R("ct.1"), R("ct.2"), R("m1.5"))
    drawing.ring(implant, net, outer, width)
    return metal

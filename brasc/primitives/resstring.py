# ----------------------------------------------------------------------
# resstring.py   Tapped xhigh poly resistor strings
# ----------------------------------------------------------------------
"""Eight equal res_xhigh_po segments stand side by side on one pitch, all
vertical with the r0 head at the bottom, so the current runs upward in every
segment.  A dummy segment on vss ends the row at each side.

Node k of the string is a met1 strap in the gap right of segment k.  It
joins the top head of segment k to the bottom head of segment k + 1 and
carries the port label at its middle, so every segment sees the same half
strap, bridge and head wiring on its way to the labels either side.
"""

from dataclasses import dataclass

from brasc.layout import sky130
from brasc.layout.draw import Drawing, cut_positions, grow, mcons
from brasc.primitives.guard import RING_WIDTH, draw_ring

R = sky130.rule

SEGMENTS = 8
NODES    = tuple(f"n{index}" for index in range(SEGMENTS + 1))

# head contact: slots 190 nm wide, 2 um long, starting at the body's edge
SLOT_WIDTH  = R("licon.1b") - 2 * R("li.5")
SLOT_LENGTH = R("licon.1c") - 2 * R("li.5")
HEAD        = SLOT_LENGTH + R("li.5")               # poly past the body
PAD         = R("licon.1c")                         # li1 and met1 over each head

STRAP = 300                                         # met1 node strap width
GAP   = 2 * R("m1.2") + STRAP                       # between neighbouring bodies

# The resistor's p+ implant and the ring's must keep psd.1 apart,
# which asks more of the gap to the ring than poly.9 does.
RING_CLEARANCE = max(R("poly.9"),
                     sky130.RES_PSDM_ENCLOSURE + R("psd.1") + sky130.IMPLANT_ENCLOSURE)


@dataclass(frozen=True)
class StringSize:
    name:   str
    model:  str
    width:  int              # body width, nm, fixed by the kit subcircuit
    length: int              # body length (the 66/13 marker), nm


# each segment 40 kohm at tt, 27 C, whatever its width
SIZES = {
    "s": StringSize("s", "res_xhigh_po_0p35", 350, 5450),
    "m": StringSize("m", "res_xhigh_po_0p69", 690, 12700),
    "l": StringSize("l", "res_xhigh_po_1p41", 1410, 27050),
}

SEGMENT_KOHM = 40


# ----------------------------------------------------------------------
# One segment
# ----------------------------------------------------------------------

def _head(drawing, x0, width, y0):
    """Slots, li1 and met1 over one head whose slots start at ``y0``; returns the met1 pad."""
    xs = cut_positions(x0 + R("li.5"), x0 + width - R("li.5"), SLOT_WIDTH, sky130.RES_SLOT_SPACE)
    for x in xs:
        drawing.add("licon", x, y0, x + SLOT_WIDTH, y0 + SLOT_LENGTH)
    pad = (x0, y0 - R("li.5"), x0 + width, y0 + SLOT_LENGTH + R("li.5"))
    drawing.add_box("li1", pad)
    mcons(drawing, grow(pad, -R("m1.4"), -R("m1.5")))
    return drawing.add_box("met1", pad)


def _segment(drawing, x0, size):
    """Body, heads and their contacts; returns the bottom and top met1 pads."""
    width, length = size.width, size.length
    drawing.add("poly", x0, -HEAD, x0 + width, length + HEAD)
    drawing.add("polyres", x0, 0, x0 + width, length)
    bottom = _head(drawing, x0, width, -SLOT_LENGTH)
    top = _head(drawing, x0, width, length)
    return bottom, top


# ----------------------------------------------------------------------
# String
# ----------------------------------------------------------------------

def resstring(size_name):
    size = SIZES[size_name]
    drawing = Drawing(f"resstring_xhigh_{size_name}")
    pitch = size.width + GAP

    # dummy, eight segments, dummy
    pads = []
    for index in range(SEGMENTS + 2):
        pads.append(_segment(drawing, index * pitch, size))
        if index in (0, SEGMENTS + 1):
            drawing.device(f"RD{index}", size.model, size.width, size.length, dummy=True,
                           r0="vss", r1="vss", sub="vss")
        else:
            drawing.device(f"R{index}", size.model, size.width, size.length,
                           r0=NODES[index - 1], r1=NODES[index], sub="vss")

    # node straps, each with its bridges to the heads either side
    straps = []
    for node in range(SEGMENTS + 1):
        left_top, right_bottom = pads[node][1], pads[node + 1][0]
        x0 = node * pitch + size.width + R("m1.2")
        strap = drawing.add("met1", x0, right_bottom.y0, x0 + STRAP, left_top.y1)
        if node > 0:
            drawing.add("met1", left_top.x1, left_top.y0, x0, left_top.y1)
        if node < SEGMENTS:
            drawing.add("met1", x0 + STRAP, right_bottom.y0, right_bottom.x0, right_bottom.y1)
        straps.append(strap)

    # implants and markers over the whole row
    poly = drawing.bbox(("poly",))
    drawing.add_box("urpm", grow(poly, sky130.RES_URPM_ENCLOSURE))
    drawing.add_box("npc", grow(poly, sky130.RES_NPC_ENCLOSURE))
    drawing.add_box("psdm", grow(poly, sky130.RES_PSDM_ENCLOSURE))

    # ring, with the dummies' heads bridged to its sides
    inner = grow(poly, RING_CLEARANCE)
    ring = draw_ring(drawing, "p", "vss", inner)
    middle = RING_WIDTH // 2
    for pad in pads[0]:
        drawing.add("met1", inner[0] - middle, pad.y0, pad.x0, pad.y1)
    for pad in pads[-1]:
        drawing.add("met1", pad.x1, pad.y0, inner[2] + middle, pad.y1)

    for node, strap in zip(NODES, straps):
        drawing.pin(node, strap)
    drawing.pin("vss", ring["bottom"], "inout", "ground")

    for key, value in (("model", size.model), ("width_um", size.width / 1000),
                       ("length_um", size.length / 1000), ("segments", SEGMENTS),
                       ("segment_kohm", SEGMENT_KOHM), ("pitch_um", pitch / 1000)):
        drawing.parameter(key, value)
    return drawing.cell()

# ----------------------------------------------------------------------
# rowcell.py   One finger row with met2 rails and guard rings
# ----------------------------------------------------------------------
"""The layout shared by the mirrors and the common-centroid pairs.

Source and drain straps run up in met1 to met2 rails above the row, gate
straps run down to met2 rails below it.  Straps of one kind all have the
same length whatever rail they land on, so every device sees the same
wiring.  Dummy gates reach the inner ring in li1.

A net may own several rails on one side, so that a shield net can lie
between two signal rails.  A strap lands on every rail of its own net, and
a rail that no strap reaches must be on the ring net, which joins it at
both ends.
"""

from dataclasses import dataclass

from brasc.layout import sky130
from brasc.layout.draw import M1_VIA_WIDTH, M2_VIA_WIDTH, Drawing, box_union, grow, via1
from brasc.layout.shapes import CellError
from brasc.primitives import mos
from brasc.primitives.guard import RING_WIDTH, draw_ring

R = sky130.rule

RAIL_WIDTH = 300
SHIELD_WIDTH = R("m1.1")
RAIL_PITCH = RAIL_WIDTH + 200
FIRST_TOP_RAIL = 400          # rail centre above the top of the strip
FIRST_GATE_RAIL = 250         # rail centre below the gate contacts' met1

# clearance from drawn layers to the inner edge of a ring
CLEARANCE = {
    "diff":  R("difftap.3") + 30,
    "poly":  100,
    "npc":   100,
    "li1":   R("li.3") + 30,
    "met1":  R("m1.2") + 60,
    "nsdm":  200,
    "psdm":  200,
}


@dataclass(frozen=True)
class RowPlan:
    name:      str
    model:     str
    width:     int
    fingers:   tuple
    regions:   tuple
    body:      str
    top_nets:  tuple
    gate_nets: tuple
    ring_net:  str
    outer_net: str = ""
    jumpers:   tuple = ()
    shields:   bool = False     # ring-net met1 between neighbouring gate straps
    extended:  tuple = ()       # (net, nm): that net's rails run on this far at each end
    gate_bar:  bool = False     # poly bar joining neighbouring gate contacts of one net


def ring_inner(drawing):
    """The tightest box that keeps every drawn layer its clearance from a ring."""
    boxes = [grow(rect.box, CLEARANCE[rect.layer]) for rect in drawing.rects if rect.layer in CLEARANCE]
    return box_union(boxes)


def rail(drawing, y, x0, x1):
    half = RAIL_WIDTH // 2
    return drawing.add("met2", x0, y - half, x1, y + half)


def build(plan):
    """Draw the row, its straps, rails and rings; return the drawing and each net's first rail."""
    drawing = Drawing(plan.name)
    row = mos.draw_row(drawing, model=plan.model, width=plan.width, fingers=plan.fingers,
                       regions=plan.regions, body=plan.body, gate_bar=plan.gate_bar)
    diff = row.diff

    # rail heights, outward from the row, one per entry
    top_rails = [(net, diff[3] + FIRST_TOP_RAIL + index * RAIL_PITCH) for index, net in enumerate(plan.top_nets)]
    head_bottom = diff[1] + mos.HEAD_M1[0]
    gate_rails = [(net, head_bottom - FIRST_GATE_RAIL - index * RAIL_PITCH)
                  for index, net in enumerate(plan.gate_nets)]

    def heights(rails, net):
        return [y for name, y in rails if name == net]

    # every rail needs a strap on it, or the ring at its ends
    joined = set(plan.jumpers) | {plan.ring_net}
    for side, rails, strapped in (
        ("top", top_rails, {column.net for column in row.columns}),
        ("gate", gate_rails, {head.finger.gate for head in row.heads if not head.finger.dummy}),
    ):
        for net, _ in rails:
            if net not in strapped | joined:
                raise CellError(f"{plan.name}: no strap or ring reaches the {side} rail of {net}")

    # source and drain straps, all of one length
    via_reach = R("via.1a") // 2 + R("via.5a")
    rail_end = M2_VIA_WIDTH // 2 + R("m2.5")
    strap_top = max(y for _, y in top_rails) + via_reach
    for column in row.columns:
        mos.column_m1(drawing, column, strap_top)
        for y in heights(top_rails, column.net):
            via1(drawing, column.x, y)

    # gate straps down to their rails, all of one length
    strap_bottom = min(y for _, y in gate_rails) - via_reach
    for head in row.heads:
        if not head.finger.dummy:
            mos.head_m1(drawing, head, strap_bottom)
            for y in heights(gate_rails, head.finger.gate):
                via1(drawing, head.x, y)

    # Shields stand below every contact column between two gates, so each
    # gate strap has the ring net on both sides whichever gates neighbour it.
    shields = []
    if plan.shields:
        head_xs = [head.x for head in row.heads]
        half = SHIELD_WIDTH // 2
        top = min(column.mcon[1] for column in row.columns) - R("m1.5") - R("m1.2")
        for column in row.columns:
            if min(head_xs) < column.x < max(head_xs):
                gap = min(abs(column.x - x) for x in head_xs) - half - M1_VIA_WIDTH // 2
                if gap < R("m1.2"):
                    raise CellError(f"{plan.name}: a shield at x = {column.x} leaves {gap} nm to a gate strap, under m1.2")
                shields.append(drawing.add("met1", column.x - half, strap_bottom, column.x + half, top))

    xs = [column.x for column in row.columns] + [head.x for head in row.heads if not head.finger.dummy]
    span = (min(xs) - rail_end, max(xs) + rail_end)
    reach = {(net, y): span for net, y in top_rails + gate_rails}

    # rails that run on past the row
    for net, length in plan.extended:
        keys = [key for key in reach if key[0] == net]
        if not keys or net == plan.ring_net:
            raise CellError(f"{plan.name}: {net} has no rail of its own to extend")
        for key in keys:
            reach[key] = (span[0] - length, span[1] + length)

    # jumpers join a net's first top and gate rails left of the row
    m1_left = min(rect.x0 for rect in drawing.rects if rect.layer == "met1")
    for index, net in enumerate(plan.jumpers):
        x = m1_left - R("m1.2") - 60 - M1_VIA_WIDTH // 2 - index * (M1_VIA_WIDTH + 200)
        top_y, gate_y = heights(top_rails, net)[0], heights(gate_rails, net)[0]
        via1(drawing, x, top_y)
        via1(drawing, x, gate_y)
        half = M1_VIA_WIDTH // 2
        drawing.add("met1", x - half, gate_y, x + half, top_y)
        for key in ((net, top_y), (net, gate_y)):
            reach[key] = (x - rail_end, reach[key][1])

    # inner ring on the body net
    inner = ring_inner(drawing)
    implant = "p" if plan.model.startswith("nfet") else "n"
    ring = draw_ring(drawing, implant, plan.ring_net, inner)
    ring_box = grow(inner, RING_WIDTH)

    # Straps of the ring net run on into the ring's top side, so each source
    # reaches the ring directly rather than along the length of its rail.
    for column in row.columns:
        if column.net == plan.ring_net:
            half = M1_VIA_WIDTH // 2
            drawing.add("met1", column.x - half, strap_top, column.x + half, inner[3] + RING_WIDTH // 2)

    # shields run on into the ring's bottom side
    for shield in shields:
        drawing.add("met1", shield.x0, inner[1] - RING_WIDTH // 2, shield.x1, shield.y0)

    # dummy gates tie to the inner ring in li1
    for head in row.heads:
        if head.finger.dummy:
            drawing.add("li1", head.li[0], inner[1], head.li[2], head.li[1] + R("li.5"))

    # rails; a ring net's rail lands on both sides of the ring
    rails = {}
    for net, y in top_rails + gate_rails:
        x0, x1 = reach[(net, y)]
        if net == plan.ring_net:
            x0, x1 = ring_box[0], ring_box[2]
            via1(drawing, x0 + RING_WIDTH // 2, y)
            via1(drawing, x1 - RING_WIDTH // 2, y)
        rails.setdefault(net, rail(drawing, y, x0, x1))

    # n-well and the outer substrate ring around a p-channel row
    outer_ring = None
    if implant == "n":
        well = grow(ring_box, R("difftap.10"))
        drawing.add_box("nwell", well)
        outer_ring = draw_ring(drawing, "p", plan.outer_net, grow(well, R("difftap.11") + 20))

    return drawing, rails, ring, outer_ring

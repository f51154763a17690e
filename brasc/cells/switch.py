# ----------------------------------------------------------------------
# switch.py   NMOS switches without dummies
# ----------------------------------------------------------------------
"""One nfet_01v8 or nfet_01v8_lvt device in fingers of equal width at
L 0.15 um.  An lvt switch carries lvtn over its gates.  Regions alternate
source and drain from a source at the left end, so an even count has a
source at both ends.  The fingers share one poly gate bar below the strip,
because separate gate contacts at minimum length would break poly.2.
"""

from dataclasses import dataclass

from brasc.layout import sky130
from brasc.layout.draw import box_union, grow
from brasc.layout.shapes import CellError
from brasc.primitives.mos import Finger, Region
from brasc.primitives.rowcell import RowPlan, build

MODELS = ("nfet_01v8", "nfet_01v8_lvt")
PORTS  = ("d", "s", "g", "vss")

# The d and s rails run on past the device, so that a met3 riser from each
# can stand side by side above the rails, m3.3cd apart.
RAIL_RUN = 200


@dataclass(frozen=True)
class SwitchSize:
    role:    str        # the first role of brasc.sizing at this model and width
    width:   int        # total W, nm
    fingers: int
    length:  int = 150  # nm
    roles:   tuple = () # every role the cell serves
    model:   str = "nfet_01v8"


def sizes():
    """One cell for each distinct model and width of the sizing, named by its first role."""
    from brasc import sizing

    found = {}
    for role, model, width, fingers in sizing.switch_sizes():
        found.setdefault((model, width, fingers), []).append(role)
    return tuple(SwitchSize(roles[0], width, fingers, roles=tuple(roles), model=model)
                 for (model, width, fingers), roles in found.items())


def finger_width(size):
    """Width of one finger in nm; the total must split evenly on the grid."""
    if not isinstance(size.fingers, int) or isinstance(size.fingers, bool) or size.fingers <= 0:
        raise CellError(f"switch_n_{size.role}: finger count {size.fingers!r} is not a positive integer")
    if not isinstance(size.width, int) or size.width <= 0:
        raise CellError(f"switch_n_{size.role}: width {size.width!r} is not a positive number of nm")
    finger, rest = divmod(size.width, size.fingers)
    if rest or finger % sky130.GRID:
        raise CellError(f"switch_n_{size.role}: {size.width} nm in {size.fingers} fingers "
                        f"is off the {sky130.GRID} nm grid")
    if finger < sky130.rule("difftap.2"):
        raise CellError(f"switch_n_{size.role}: finger width {finger} nm is under difftap.2")
    return finger


def for_role(role):
    """The switch cell that serves a role of the sizing."""
    for size in sizes():
        if role in size.roles:
            return switch_n(size)
    raise CellError(f"no switch cell serves the role {role!r}")


def switch_n(size):
    name = f"switch_n_{size.role}"
    if size.model not in MODELS:
        raise CellError(f"{name}: model {size.model!r} is not one of {MODELS}")
    width = finger_width(size)

    # source, drain, source ... from the left end
    fingers, regions = [], [Region("s")]
    for index in range(size.fingers):
        drain = index % 2 == 0
        fingers.append(Finger("M1", "g", size.length, "s", "d"))
        regions.append(Region("d" if drain else "s"))

    plan = RowPlan(
        name=name, model=size.model, width=width,
        fingers=tuple(fingers), regions=tuple(regions), body="vss",
        top_nets=("d", "s"), gate_nets=("g",), ring_net="vss", gate_bar=True,
        extended=(("d", RAIL_RUN), ("s", RAIL_RUN)))
    drawing, rails, ring, _ = build(plan)

    # lvtn over every gate
    if size.model == "nfet_01v8_lvt":
        diff = box_union(rect.box for rect in drawing.rects if rect.layer == "diff")
        gates = box_union(rect.box for rect in drawing.rects if rect.layer == "poly"
                          and rect.x0 >= diff[0] and rect.x1 <= diff[2] and rect.y1 > diff[3])
        drawing.add_box("lvtn", grow((gates[0], diff[1], gates[2], diff[3]), sky130.LVTN_ENCLOSURE))

    drawing.pin("d", rails["d"], "inout")
    drawing.pin("s", rails["s"], "inout")
    drawing.pin("g", rails["g"], "input")
    drawing.pin("vss", ring["bottom"], "inout", "ground")
    for key, value in (("w_um", size.width / 1000), ("fingers", size.fingers),
                       ("finger_w_um", width / 1000), ("l_um", size.length / 1000), ("role", size.role),
                       ("roles", " ".join(size.roles or (size.role,))), ("model", size.model)):
        drawing.parameter(key, value)
    return drawing.cell()


# ----------------------------------------------------------------------
# Rows of switches in an assembled cell
# ----------------------------------------------------------------------

def place_row(drawing, keepout, switches, x, y, gap, north, south):
    """Switch cells left to right from (x, y), ``gap`` apart, rings joined in met1.

    ``switches`` holds (instance, role, d, s, g).  Sources and drains rise
    to tracks of the ``north`` channel and gates fall to the ``south`` one.
    Returns the right end of the row and the height of its tallest cell.
    """
    from brasc.layout.route import WIDTH, stack

    cells = [for_role(role) for _, role, *_ in switches]
    half = WIDTH["met3"] // 2
    left = x
    for index, ((name, _, d, s, g), cell) in enumerate(zip(switches, cells)):
        drawing.instance(name, cell, left, y, d=d, s=s, g=g, vss="vss")
        pins = {pin.net: pin.rect for pin in cell.pins}
        for terminal, net, riser in (("s", s, pins["s"].x0 + half), ("d", d, pins["d"].x1 - half),
                                     ("g", g, (pins["g"].x0 + pins["g"].x1) // 2)):
            rail = pins[terminal]
            level = y + (rail.y0 + rail.y1) // 2
            pads = stack(drawing, left + riser, level, "met2", "met3", keepout, land=True)
            (south if terminal == "g" else north).riser(net, left + riser, level, [pads["met3"].box])
        right = left + cell.bbox()[2]

        # psdm over the gap to the next ring, which psdm.1 would not allow open,
        # and met1 joining the two rings' bottom sides across it
        if index + 1 < len(switches):
            ring = pins["vss"]
            tallest = max(cell.bbox()[3], cells[index + 1].bbox()[3])
            drawing.add("psdm", right - 100, y, right + gap + 100, y + tallest)
            drawing.add("met1", right - ring.x0 - 100, y + ring.y0, right + gap + ring.x0 + 100, y + ring.y1)
        left = right + gap
    return left - gap, max(cell.bbox()[3] for cell in cells)

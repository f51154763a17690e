# ----------------------------------------------------------------------
# pnp.py   Vertical pnp 1:8 arrays for bandgap cores
# ----------------------------------------------------------------------
"""Each unit is the kit's vertical pnp: a square p+ emitter in its own
n-well base, a closed n+ ring as the base contact, the substrate as the
collector.  The centre unit is the 1x device and the eight around it the
8x device; the large array adds a ring of dummy units.
"""

from dataclasses import dataclass

from brasc.layout import sky130
from brasc.layout.draw import Drawing, box_union, cut_array, grow, licons, mcons, via1_row
from brasc.primitives.guard import RING_WIDTH, draw_ring

R = sky130.rule

PORTS = ("e1", "e8", "b", "vss")

# emitter to the base ring, and the n-well past the ring
EMITTER_SPACE  = R("difftap.3")
WELL_ENCLOSURE = R("difftap.10")

# The large emitter's met1 is wider than 3 um, so it must keep m1.3ab from
# the base ring; its metal stands back from the diffusion edge by the rest.
PAD_INSET = R("m1.3ab") - EMITTER_SPACE

# p+ collector ring off the outermost n-wells, with the project's 20 nm margin
COLLECTOR_SPACE = R("difftap.11") + 20

STRAP_WIDTH = RING_WIDTH      # met1 straps joining neighbouring base rings
LOOP_WIDTH  = 500             # met2 loop through the eight 8x emitters
E1_WIDTH    = 600             # met3 lead of the 1x emitter

# via2 pads enclose the cut by via2.5 on every side, which also meets
# via2.4 and m3.4 and Magic's one-direction via2.4a
VIA2_ENCLOSURE = R("via2.5")

# design current of the 1x unit per um2 of emitter area; the 8x units run
# at an eighth of it (benches/pnparrays.sp)
DENSITY_UA_PER_UM2 = 0.15


@dataclass(frozen=True)
class PnpSize:
    name:    str
    model:   str
    emitter: int        # emitter side, nm
    grid:    int        # units per side


SIZES = {
    "s": PnpSize("s", "pnp_05v5_W0p68L0p68", 680, 3),
    "m": PnpSize("m", "pnp_05v5_W3p40L3p40", 3400, 3),
    "l": PnpSize("l", "pnp_05v5_W3p40L3p40", 3400, 5),
}


# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

def emitter_box(size, x, y):
    half = size.emitter // 2
    return (x - half, y - half, x + half, y + half)


def well_box(size, x, y):
    ring = grow(emitter_box(size, x, y), EMITTER_SPACE + RING_WIDTH)
    return grow(ring, WELL_ENCLOSURE)


def pitch(size):
    well = well_box(size, 0, 0)
    return (well[2] - well[0]) + R("nwell.2a")


def role(size, i, j):
    """'1x' at the centre, '8x' for its eight neighbours, else 'dummy'."""
    centre = size.grid // 2
    distance = max(abs(i - centre), abs(j - centre))
    return {0: "1x", 1: "8x"}.get(distance, "dummy")


def pattern(size):
    """Rows of the array from the top, 1 for the 1x, 8 for the 8x and D for a dummy."""
    letters = {"1x": "1", "8x": "8", "dummy": "D"}
    return tuple(" ".join(letters[role(size, i, j)] for i in range(size.grid))
                 for j in reversed(range(size.grid)))


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def _via2_array(drawing, box):
    """via2 cuts over an overlap of met2 and met3 kept VIA2_ENCLOSURE inside ``box``."""
    return cut_array(drawing, "via2", grow(box, -VIA2_ENCLOSURE), R("via2.1a"), R("via2.2"))


def _unit(drawing, size, x, y, kind, name):
    emitter = emitter_box(size, x, y)
    drawing.add_box("diff", emitter)
    drawing.add_box("psdm", grow(emitter, sky130.IMPLANT_ENCLOSURE))
    licons(drawing, emitter, R("licon.5a"), R("licon.5a"))
    drawing.add_box("li1", emitter)
    pad = grow(emitter, -PAD_INSET)
    mcons(drawing, grow(pad, -R("m1.5")))
    drawing.add_box("met1", pad)

    # base ring, its well, and the pnp marker over the whole well
    ring = draw_ring(drawing, "n", "b", grow(emitter, EMITTER_SPACE))
    well = well_box(size, x, y)
    drawing.add_box("nwell", well)
    drawing.add_box("pnp", well)

    if kind == "dummy":
        # the dummy's emitter sits on its base through one met1 plate
        drawing.add_box("met1", box_union(side.box for side in ring.values()))
        emitter_net = "b"
    else:
        via1_row(drawing, grow(pad, -R("via.5a")))
        drawing.add_box("met2", pad)
        emitter_net = "e1" if kind == "1x" else "e8"

    drawing.device(name, size.model, 0, 0, dummy=kind == "dummy", c="vss", b="b", e=emitter_net)
    return ring


def pnp_array(size_name):
    size = SIZES[size_name]
    drawing = Drawing(f"pnp_array_{size_name}")
    step = pitch(size)
    centre = size.grid // 2
    counts = {"1x": 0, "8x": 0, "dummy": 0}
    prefix = {"1x": "Q1", "8x": "Q8", "dummy": "QD"}

    # units, row by row from the bottom
    rings = {}
    for j in range(size.grid):
        for i in range(size.grid):
            kind = role(size, i, j)
            counts[kind] += 1
            name = prefix[kind] if kind == "1x" else f"{prefix[kind]}_{counts[kind]}"
            rings[(i, j)] = _unit(drawing, size, i * step, j * step, kind, name)

    # met1 straps join every base ring to its neighbours
    straps = {}
    half = STRAP_WIDTH // 2
    for j in range(size.grid):
        for i in range(size.grid):
            if i + 1 < size.grid:
                x0 = rings[(i, j)]["right"].x0
                x1 = rings[(i + 1, j)]["left"].x1
                straps[(i, j, "x")] = drawing.add("met1", x0, j * step - half, x1, j * step + half)
            if j + 1 < size.grid:
                y0 = rings[(i, j)]["top"].y0
                y1 = rings[(i, j + 1)]["bottom"].y1
                straps[(i, j, "y")] = drawing.add("met1", i * step - half, y0, i * step + half, y1)

    # met2 loop through the eight 8x emitters
    low, high = (centre - 1) * step, (centre + 1) * step
    half = LOOP_WIDTH // 2
    loop_bottom = drawing.add("met2", low - half, low - half, high + half, low + half)
    drawing.add("met2", low - half, high - half, high + half, high + half)
    drawing.add("met2", low - half, low - half, low + half, high + half)
    drawing.add("met2", high - half, low - half, high + half, high + half)

    # 1x emitter up to met3, and down past the collector ring
    middle = centre * step
    e1_pad = grow(emitter_box(size, middle, middle), -PAD_INSET)
    _via2_array(drawing, e1_pad)
    drawing.add_box("met3", e1_pad)
    wells = box_union(rect.box for rect in drawing.rects if rect.layer == "nwell")
    inner = grow(wells, COLLECTOR_SPACE)
    collector = draw_ring(drawing, "p", "vss", inner)
    half = E1_WIDTH // 2
    e1_lead = drawing.add("met3", middle - half, inner[1] - RING_WIDTH, middle + half, middle)

    drawing.pin("e1", e1_lead, "inout")
    drawing.pin("e8", loop_bottom, "inout")
    drawing.pin("b", straps[(centre - 1, centre - 1, "x")], "inout")
    drawing.pin("vss", collector["bottom"], "inout", "ground")

    area = size.emitter * size.emitter / 1e6
    for key, value in (("model", size.model), ("emitter_um", size.emitter / 1000),
                       ("grid", f"{size.grid} x {size.grid}"), ("units_8x", counts["8x"]),
                       ("dummies", counts["dummy"]), ("pitch_um", step / 1000),
                       ("i1x_ua", round(DENSITY_UA_PER_UM2 * area, 5))):
        drawing.parameter(key, value)
    return drawing.cell()

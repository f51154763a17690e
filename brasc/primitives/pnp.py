# ----------------------------------------------------------------------
# pnp.py   Vertical pnp 1:8 arrays for bandgap cores
# ----------------------------------------------------------------------
"""Each unit is the kit's vertical pnp_05v5_W3p40L3p40: a square p+ emitter
in its own n-well base, a closed n+ ring as the base contact, the substrate
as the collector.  The 8x units surround the 1x units so that both devices
share one centroid, and the medium and large arrays add a ring of dummies.
"""

from dataclasses import dataclass

from brasc.layout import sky130
from brasc.layout.draw import Drawing, box_union, grow, licons, mcons, via1_row
from brasc.layout.shapes import CellError
from brasc.primitives.guard import RING_WIDTH, draw_ring

R = sky130.rule

PORTS = ("e1", "e8", "b", "vss")

# The W0p68L0p68 model alone sets a 4.05 % floor on the 1:8 dVBE error
# (benches/studies/pnp_dvbe_terms.sp), past the 3 % row, so every size uses
# the large unit.
MODEL   = "pnp_05v5_W3p40L3p40"
EMITTER = 3400

# emitter to the base ring, and the n-well past the ring
EMITTER_SPACE  = R("difftap.3")
WELL_ENCLOSURE = R("difftap.10")

# The emitter's met1 is wider than 3 um, so it must keep m1.3ab from the
# base ring; its metal stands back from the diffusion edge by the rest.
PAD_INSET = R("m1.3ab") - EMITTER_SPACE

# p+ collector ring off the outermost n-wells, with the project's 20 nm margin
COLLECTOR_SPACE = R("difftap.11") + 20

STRAP_WIDTH = RING_WIDTH      # met1 straps joining neighbouring base rings
LINK_WIDTH  = 500             # met2 links between 8x emitters
LEAD_WIDTH  = 600             # met2 leads of both emitters out of the array

# design current per um2 of emitter, the least-error density of the
# W3p40L3p40 pair (benches/studies/pnp_dvbe_floor.sp)
DENSITY_UA_PER_UM2 = 0.15


@dataclass(frozen=True)
class PnpSize:
    name:    str
    pattern: tuple      # rows from the top: 1 a 1x unit, 8 an 8x unit, D a dummy


SIZES = {
    "s": PnpSize("s", ("888",
                       "818",
                       "888")),
    "m": PnpSize("m", ("DDDDD",
                       "D888D",
                       "D818D",
                       "D888D",
                       "DDDDD")),
    "l": PnpSize("l", ("DDDDDDDD",
                       "D888888D",
                       "D881188D",
                       "D888888D",
                       "DDDDDDDD")),
}

ROLES = {"1": "1x", "8": "8x", "D": "dummy"}


# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

def columns(size):
    return len(size.pattern[0])


def rows(size):
    return len(size.pattern)


def role(size, i, j):
    """'1x', '8x' or 'dummy' for column ``i`` from the left and row ``j`` from the bottom."""
    return ROLES[size.pattern[rows(size) - 1 - j][i]]


def units(size, kind):
    """(column, row) of every unit of one kind, row by row from the bottom."""
    return [(i, j) for j in range(rows(size)) for i in range(columns(size)) if role(size, i, j) == kind]


def pattern(size):
    """Rows of the array from the top, spaced as in the datasheet."""
    return tuple(" ".join(row) for row in size.pattern)


def emitter_box(x, y):
    half = EMITTER // 2
    return (x - half, y - half, x + half, y + half)


def well_box(x, y):
    ring = grow(emitter_box(x, y), EMITTER_SPACE + RING_WIDTH)
    return grow(ring, WELL_ENCLOSURE)


def pitch():
    well = well_box(0, 0)
    return (well[2] - well[0]) + R("nwell.2a")


def exit_column(size):
    """x of the well gap that both emitter leads run along, in pitches.

    Two 1x units side by side leave through the gap between them; a lone
    1x unit leaves through the gap on its right.
    """
    ones = units(size, "1x")
    middle = sum(i for i, _ in ones) / len(ones)
    return middle if middle % 1 else middle + 0.5


def check_pattern(size):
    """Rectangular pattern, one row of 1x units, eight 8x per 1x, one centroid."""
    if len({len(row) for row in size.pattern}) != 1 or any(set(row) - set(ROLES) for row in size.pattern):
        raise CellError(f"pnp_array_{size.name}: the pattern is not a rectangle of 1, 8 and D")
    ones, eights = units(size, "1x"), units(size, "8x")
    if not ones or len(eights) != 8 * len(ones):
        raise CellError(f"pnp_array_{size.name}: {len(ones)} 1x units need {8 * len(ones)} 8x units, not {len(eights)}")
    if len({j for _, j in ones}) != 1:
        raise CellError(f"pnp_array_{size.name}: the 1x units are not on one row")
    for axis in (0, 1):
        if sum(unit[axis] for unit in ones) * len(eights) != sum(unit[axis] for unit in eights) * len(ones):
            raise CellError(f"pnp_array_{size.name}: the 1x and 8x centroids differ")


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def _unit(drawing, x, y, kind, name):
    emitter = emitter_box(x, y)
    drawing.add_box("diff", emitter)
    drawing.add_box("psdm", grow(emitter, sky130.IMPLANT_ENCLOSURE))
    licons(drawing, emitter, R("licon.5a"), R("licon.5a"))
    drawing.add_box("li1", emitter)
    pad = grow(emitter, -PAD_INSET)
    mcons(drawing, grow(pad, -R("m1.5")))
    drawing.add_box("met1", pad)

    # base ring, its well, and the pnp marker over the whole well
    ring = draw_ring(drawing, "n", "b", grow(emitter, EMITTER_SPACE))
    well = well_box(x, y)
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

    drawing.device(name, MODEL, 0, 0, dummy=kind == "dummy", c="vss", b="b", e=emitter_net)
    return ring


def _base_straps(drawing, size, rings, step):
    """met1 straps from every base ring to its right and upper neighbours."""
    straps = {}
    half = STRAP_WIDTH // 2
    for j in range(rows(size)):
        for i in range(columns(size)):
            if i + 1 < columns(size):
                x0, x1 = rings[(i, j)]["right"].x0, rings[(i + 1, j)]["left"].x1
                straps[(i, j, "x")] = drawing.add("met1", x0, j * step - half, x1, j * step + half)
            if j + 1 < rows(size):
                y0, y1 = rings[(i, j)]["top"].y0, rings[(i, j + 1)]["bottom"].y1
                straps[(i, j, "y")] = drawing.add("met1", i * step - half, y0, i * step + half, y1)
    return straps


def _8x_links(drawing, size, step, gap_x, row_1x):
    """met2 links along each row of 8x units and up the outer 8x columns.

    Below the 1x row the link across the lead's gap is left out, so the 1x
    lead crosses no 8x metal; both halves still reach an outer column.
    """
    eights = set(units(size, "8x"))
    half = LINK_WIDTH // 2
    for i, j in sorted(eights):
        crosses = i * step < gap_x < (i + 1) * step
        if (i + 1, j) in eights and not (crosses and j < row_1x):
            drawing.add("met2", i * step - half, j * step - half, (i + 1) * step + half, j * step + half)
    for i in (min(i for i, _ in eights), max(i for i, _ in eights)):
        bottom = min(j for k, j in eights if k == i)
        top = max(j for k, j in eights if k == i)
        drawing.add("met2", i * step - half, bottom * step - half, i * step + half, top * step + half)


def pnp_array(size_name):
    size = SIZES[size_name]
    check_pattern(size)
    drawing = Drawing(f"pnp_array_{size_name}")
    step = pitch()

    # units, row by row from the bottom
    counts = {"1x": 0, "8x": 0, "dummy": 0}
    prefix = {"1x": "Q1", "8x": "Q8", "dummy": "QD"}
    rings = {}
    for j in range(rows(size)):
        for i in range(columns(size)):
            kind = role(size, i, j)
            counts[kind] += 1
            name = f"{prefix[kind]}_{counts[kind]}"
            rings[(i, j)] = _unit(drawing, i * step, j * step, kind, name)
    straps = _base_straps(drawing, size, rings, step)

    # 1x emitters along their row to the gap between wells
    ones = units(size, "1x")
    row_1x = ones[0][1]
    gap_x = round(exit_column(size) * step)
    half = LEAD_WIDTH // 2
    xs = [i * step for i, _ in ones] + [gap_x]
    drawing.add("met2", min(xs) - half, row_1x * step - half, max(xs) + half, row_1x * step + half)

    _8x_links(drawing, size, step, gap_x, row_1x)

    # collector ring round all wells
    wells = box_union(rect.box for rect in drawing.rects if rect.layer == "nwell")
    inner = grow(wells, COLLECTOR_SPACE)
    collector = draw_ring(drawing, "p", "vss", inner)

    # Both leads run in the same well gap, e1 down from the 1x row and e8 up
    # from the top 8x row, over the base straps and the collector ring only.
    top_8x = max(j for _, j in units(size, "8x"))
    e1_lead = drawing.add("met2", gap_x - half, inner[1] - RING_WIDTH, gap_x + half, row_1x * step + half)
    e8_lead = drawing.add("met2", gap_x - half, top_8x * step - half, gap_x + half, inner[3] + RING_WIDTH)

    drawing.pin("e1", e1_lead, "inout")
    drawing.pin("e8", e8_lead, "inout")
    drawing.pin("b", straps[(0, 0, "x")], "inout")
    drawing.pin("vss", collector["bottom"], "inout", "ground")

    area = EMITTER * EMITTER / 1e6
    for key, value in (("model", MODEL), ("emitter_um", EMITTER / 1000),
                       ("grid", f"{columns(size)} x {rows(size)}"), ("units_1x", counts["1x"]),
                       ("units_8x", counts["8x"]), ("dummies", counts["dummy"]), ("pitch_um", step / 1000),
                       ("density_ua_per_um2", DENSITY_UA_PER_UM2),
                       ("i1x_ua", round(DENSITY_UA_PER_UM2 * area * counts["1x"], 5))):
        drawing.parameter(key, value)
    return drawing.cell()


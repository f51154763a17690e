# ----------------------------------------------------------------------
# guardring.py   Stand-alone guard rings and substrate tap rows
# ----------------------------------------------------------------------
"""Rings drawn around an empty core, for blocks placed inside later.

The n-well ring is a collector: an annular n-well carrying its n+ tap, which
gathers electrons from the substrate before they reach the core.  The double
ring puts a p+ ring on ``vss`` inside an n-well ring on ``vdd``.
"""

from dataclasses import dataclass

from brasc.layout import sky130
from brasc.layout.draw import Drawing, grow, licons, mcons
from brasc.primitives.guard import RING_WIDTH, draw_ring

R = sky130.rule

# the annular well must reach nwell.1 across the ring
WELL_ENCLOSURE = max(R("difftap.10"), (R("nwell.1") - RING_WIDTH) // 2)


@dataclass(frozen=True)
class GuardSize:
    name: str
    core: int        # side of the empty core, nm
    kind: str        # p, n or double


GUARD_SIZES = {
    "s": GuardSize("s", 5000, "p"),
    "m": GuardSize("m", 10000, "n"),
    "l": GuardSize("l", 20000, "double"),
}

ROW_LENGTHS = {"s": 5000, "m": 20000, "l": 60000}


# ----------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------

def well_ring(drawing, core, net="vdd"):
    """n+ ring in an annular n-well whose hole is ``core``."""
    inner = grow(core, WELL_ENCLOSURE)
    metal = draw_ring(drawing, "n", net, inner)
    outer = grow(inner, RING_WIDTH + WELL_ENCLOSURE)

    # four bars, so the core stays p-substrate
    x0, y0, x1, y1 = outer
    i0, j0, i1, j1 = core
    for bar in ((x0, y0, x1, j0), (x0, j1, x1, y1), (x0, j0, i0, j1), (i1, j0, x1, j1)):
        drawing.add_box("nwell", bar)
    return metal


def guardring(size_name):
    size = GUARD_SIZES[size_name]
    drawing = Drawing(f"guardring_{size_name}")
    core = (0, 0, size.core, size.core)

    if size.kind == "p":
        metal = draw_ring(drawing, "p", "vss", core)
        drawing.pin("vss", metal["bottom"], "inout", "ground")
    elif size.kind == "n":
        metal = well_ring(drawing, core)
        drawing.pin("vdd", metal["bottom"], "inout", "power")
    else:
        inner = draw_ring(drawing, "p", "vss", core)
        p_outer = grow(core, RING_WIDTH)
        outer = well_ring(drawing, grow(p_outer, R("difftap.11") + 20))
        drawing.pin("vdd", outer["bottom"], "inout", "power")
        drawing.pin("vss", inner["bottom"], "inout", "ground")

    drawing.parameter("core_um", size.core / 1000)
    drawing.parameter("kind", size.kind)
    drawing.parameter("ring_width_um", RING_WIDTH / 1000)
    return drawing.cell()


# ----------------------------------------------------------------------
# Substrate rows
# ----------------------------------------------------------------------

def subrow(size_name):
    """A straight p+ tap row on vss, contacted along its length."""
    length = ROW_LENGTHS[size_name]
    drawing = Drawing(f"subrow_{size_name}")
    tap = (0, 0, length, RING_WIDTH)
    drawing.add_box("tap", tap)
    drawing.add_box("psdm", grow(tap, sky130.IMPLANT_ENCLOSURE))
    drawing.add_box("li1", tap)
    metal = drawing.add_box("met1", tap)
    licons(drawing, tap, R("licon.7"), R("licon.5c"))
    mcons(drawing, grow(tap, -R("m1.5"), -R("m1.4")))
    drawing.pin("vss", metal, "inout", "ground")
    drawing.parameter("length_um", length / 1000)
    drawing.parameter("width_um", RING_WIDTH / 1000)
    return drawing.cell()

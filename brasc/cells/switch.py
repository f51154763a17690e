# ----------------------------------------------------------------------
# switch.py   nfet_01v8 switches without dummies
# ----------------------------------------------------------------------
"""One device in fingers of equal width at L 0.15 um.  Regions alternate
source and drain from a source at the left end, so an even count has a
source at both ends.  The fingers share one poly gate bar below the strip,
because separate gate contacts at minimum length would break poly.2.
"""

from dataclasses import dataclass

from brasc.layout import sky130
from brasc.layout.shapes import CellError
from brasc.primitives.mos import Finger, Region
from brasc.primitives.rowcell import RowPlan, build

MODEL = "nfet_01v8"
PORTS = ("d", "s", "g", "vss")


@dataclass(frozen=True)
class SwitchSize:
    role:    str        # "input", "reference", "sample", "transfer", "reset", "cmfb"
    width:   int        # total W, nm
    fingers: int
    length:  int = 150  # nm


# Provisional widths until brasc/sizing.py gives them from the on-resistance
# at each switch's node voltage.
SWITCHES = (
    SwitchSize("input",     2000, 2),
    SwitchSize("reference", 4000, 4),
    SwitchSize("sample",    1000, 1),
    SwitchSize("transfer",  3000, 3),
    SwitchSize("reset",      840, 1),
    SwitchSize("cmfb",      6000, 6),
)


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


def switch_n(size):
    name = f"switch_n_{size.role}"
    width = finger_width(size)

    # source, drain, source ... from the left end
    fingers, regions = [], [Region("s")]
    for index in range(size.fingers):
        drain = index % 2 == 0
        fingers.append(Finger("M1", "g", size.length, "s", "d"))
        regions.append(Region("d" if drain else "s"))

    plan = RowPlan(
        name=name, model=MODEL, width=width,
        fingers=tuple(fingers), regions=tuple(regions), body="vss",
        top_nets=("d", "s"), gate_nets=("g",), ring_net="vss", gate_bar=True)
    drawing, rails, ring, _ = build(plan)

    drawing.pin("d", rails["d"], "inout")
    drawing.pin("s", rails["s"], "inout")
    drawing.pin("g", rails["g"], "input")
    drawing.pin("vss", ring["bottom"], "inout", "ground")
    for key, value in (("w_um", size.width / 1000), ("fingers", size.fingers),
                       ("finger_w_um", width / 1000), ("l_um", size.length / 1000), ("role", size.role)):
        drawing.parameter(key, value)
    return drawing.cell()

# ----------------------------------------------------------------------
# mirror.py   Cascoded NMOS current mirrors
# ----------------------------------------------------------------------
"""Wide-swing cascoded mirror: each branch is a mirror device with its
cascode stacked in the same diffusion, the series node left uncontacted.

A unit is two fingers of the mirror device and two of the cascode about a
shared drain.  The reference branch is one unit, the output branch ``ratio``
units, placed about the reference so both centroids coincide.
"""

from dataclasses import dataclass

from brasc.primitives.mos import Finger, Region
from brasc.primitives.rowcell import RowPlan, build


@dataclass(frozen=True)
class MirrorSize:
    name:      str
    unit:      int          # unit width, nm
    ratio:     int
    pattern:   str          # A reference unit, B output unit
    mirror_l:  int = 2000
    cascode_l: int = 500


SIZES = {
    "s": MirrorSize("s", 1000, 1, "AB"),
    "m": MirrorSize("m", 2000, 2, "BAB"),
    "l": MirrorSize("l", 4000, 4, "BBABB"),
}

PORTS = ("iref", "iout", "vcas", "vss")


def _unit(branch, size, index):
    """Fingers and the regions after the leading source, for one unit.

    Each unit holds two stacks, and each stack its own uncontacted series node.
    """
    mirror, cascode, drain, node = {
        "A": ("M1", "M3", "iref", "xref"),
        "B": ("M2", "M4", "iout", "xout"),
    }[branch]
    left, right = f"{node}{2 * index + 1}", f"{node}{2 * index + 2}"
    fingers = [
        Finger(mirror,  "iref", size.mirror_l,  "vss", left),
        Finger(cascode, "vcas", size.cascode_l, left,  drain),
        Finger(cascode, "vcas", size.cascode_l, right, drain),
        Finger(mirror,  "iref", size.mirror_l,  "vss", right),
    ]
    regions = [Region(left, contact=False), Region(drain), Region(right, contact=False), Region("vss")]
    return fingers, regions


def mirror_ncas(size_name):
    size = SIZES[size_name]
    if size.pattern.count("A") != 1 or size.pattern.count("B") != size.ratio:
        raise ValueError(f"mirror {size_name}: pattern {size.pattern} does not give 1:{size.ratio}")
    dummy = Finger("MD", "vss", size.mirror_l, "vss", "vss", dummy=True)
    fingers, regions = [dummy], [Region("vss"), Region("vss")]
    for index, branch in enumerate(size.pattern):
        unit_fingers, unit_regions = _unit(branch, size, size.pattern[:index].count(branch))
        fingers += unit_fingers
        regions += unit_regions
    fingers.append(dummy)
    regions.append(Region("vss"))

    plan = RowPlan(
        name=f"mirror_ncas_{size_name}", model="nfet_01v8", width=size.unit // 2,
        fingers=tuple(fingers), regions=tuple(regions), body="vss",
        top_nets=("vss", "iref", "iout"), gate_nets=("iref", "vcas"),
        ring_net="vss", jumpers=("iref",))
    drawing, rails, ring, _ = build(plan)

    drawing.pin("iref", rails["iref"], "input")
    drawing.pin("iout", rails["iout"], "output")
    drawing.pin("vcas", rails["vcas"], "input")
    drawing.pin("vss", ring["bottom"], "inout", "ground")
    for key, value in (("unit_w_um", size.unit / 1000), ("ratio", size.ratio), ("pattern", size.pattern),
                       ("finger_w_um", size.unit / 2000), ("mirror_l_um", size.mirror_l / 1000),
                       ("cascode_l_um", size.cascode_l / 1000)):
        drawing.parameter(key, value)
    return drawing.cell()

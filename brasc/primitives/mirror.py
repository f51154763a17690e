# ----------------------------------------------------------------------
# mirror.py   Cascoded NMOS and PMOS current mirrors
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

# design reference current per um of unit width, uA, and the cascode bias
DENSITY = {"nfet_01v8": 2.5, "pfet_01v8": 0.5}
CASCODE = {"nfet_01v8": "vcas = 1.15 V", "pfet_01v8": "vcas = vdd - 1.4 V"}

PORTS = {"nfet_01v8": ("iref", "iout", "vcas", "vss"), "pfet_01v8": ("iref", "iout", "vcas", "vdd", "vss")}


def _unit(branch, size, index, rail):
    """Fingers and the regions after the leading source, for one unit.

    Each unit holds two stacks, and each stack its own uncontacted series node.
    """
    mirror, cascode, drain, node = {
        "A": ("M1", "M3", "iref", "xref"),
        "B": ("M2", "M4", "iout", "xout"),
    }[branch]
    left, right = f"{node}{2 * index + 1}", f"{node}{2 * index + 2}"
    fingers = [
        Finger(mirror,  "iref", size.mirror_l,  rail, left),
        Finger(cascode, "vcas", size.cascode_l, left, drain),
        Finger(cascode, "vcas", size.cascode_l, right, drain),
        Finger(mirror,  "iref", size.mirror_l,  rail, right),
    ]
    regions = [Region(left, contact=False), Region(drain), Region(right, contact=False), Region(rail)]
    return fingers, regions


def _mirror(name, model, size):
    if size.pattern.count("A") != 1 or size.pattern.count("B") != size.ratio:
        raise ValueError(f"{name}: pattern {size.pattern} does not give 1:{size.ratio}")
    rail = "vss" if model.startswith("nfet") else "vdd"
    dummy = Finger("MD", rail, size.mirror_l, rail, rail, dummy=True)
    fingers, regions = [dummy], [Region(rail), Region(rail)]
    for index, branch in enumerate(size.pattern):
        unit_fingers, unit_regions = _unit(branch, size, size.pattern[:index].count(branch), rail)
        fingers += unit_fingers
        regions += unit_regions
    fingers.append(dummy)
    regions.append(Region(rail))

    plan = RowPlan(
        name=name, model=model, width=size.unit // 2,
        fingers=tuple(fingers), regions=tuple(regions), body=rail,
        top_nets=(rail, "iref", "iout"), gate_nets=("iref", "vcas"),
        ring_net=rail, outer_net="vss", jumpers=("iref",))
    drawing, rails, ring, outer = build(plan)

    drawing.pin("iref", rails["iref"], "input")
    drawing.pin("iout", rails["iout"], "output")
    drawing.pin("vcas", rails["vcas"], "input")
    if rail == "vdd":
        drawing.pin("vdd", ring["bottom"], "inout", "power")
        drawing.pin("vss", outer["bottom"], "inout", "ground")
    else:
        drawing.pin("vss", ring["bottom"], "inout", "ground")
    for key, value in (("unit_w_um", size.unit / 1000), ("ratio", size.ratio), ("pattern", size.pattern),
                       ("finger_w_um", size.unit / 2000), ("mirror_l_um", size.mirror_l / 1000),
                       ("cascode_l_um", size.cascode_l / 1000),
                       ("iref_ua", DENSITY[model] * size.unit / 1000), ("cascode_bias", CASCODE[model])):
        drawing.parameter(key, value)
    return drawing.cell()


def mirror_ncas(size_name):
    return _mirror(f"mirror_ncas_{size_name}", "nfet_01v8", SIZES[size_name])


def mirror_pcas(size_name):
    return _mirror(f"mirror_pcas_{size_name}", "pfet_01v8", SIZES[size_name])

# ----------------------------------------------------------------------
# rings.py   Guard-ring rule check on written GDS
# ----------------------------------------------------------------------
"""Extraction is R and C only, so an open or missing ring never shows in
simulation; this check reads the ring from the layout itself.

Positions in problem strings are the lower-left corner of the shape, in um.
"""

import argparse
import pathlib
import sys
from collections import Counter

import klayout.db as kdb

from brasc import build
from brasc.layout import sky130

GDS_HEADER  = b"\x00\x06\x00\x02"
IMPLANTS    = {"p": "p+", "n": "n+"}
SUPPLY_USES = ("power", "ground")

# cut, the conductors it lands on, the conductor over it
STACK = (
    ("licon", ("ptap", "ntap"), "li1"),
    ("mcon",  ("li1",),         "met1"),
    ("via",   ("met1",),        "met2"),
    ("via2",  ("met2",),        "met3"),
)
CONDUCTORS = ("ptap", "ntap", "li1", "met1", "met2", "met3")
LABELLED   = ("li1", "met1", "met2", "met3")
DRAWN      = ("nwell", "diff", "tap", "poly", "licon", "li1", "mcon", "met1", "via", "met2",
              "via2", "met3", "capm", "pnp", "nsdm", "psdm")


class ReadError(Exception):
    """An input the check cannot read, which therefore fails."""


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReadError("no such file")
    if path.stat().st_size == 0:
        raise ReadError("empty file")

    # KLayout also reads OASIS, DXF, CIF and LEF/DEF, so the GDS header is checked first
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise ReadError("not a GDS file")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(", in file")[0]
        raise ReadError(f"GDS read failed with {reason}") from None

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise ReadError(f"{len(tops)} top cells ({names}), not one")
    return layout, tops[0]


def _layers(layout, top):
    def drawn(name):
        layer = sky130.layer(name)
        return kdb.Region(top.begin_shapes_rec(layout.layer(layer.number, layer.drawing)))

    layers = {name: drawn(name).merged() for name in DRAWN}
    nwell = layers["nwell"]
    layers["ptap"] = (layers["tap"] & layers["psdm"]) - nwell
    layers["ntap"] = layers["tap"] & layers["nsdm"] & nwell

    # tap pieces that touch only at a corner are not one ring
    for name in ("ptap", "ntap"):
        layers[name] = layers[name].merged(True, 0)

    layers["substrate"] = (layers["diff"] - nwell) + layers["capm"] + layers["pnp"] + (layers["poly"] - nwell)
    return layers


def _labels(layout, top):
    """Top-cell texts on the label purposes of the traced metals."""
    labels = []
    for name in LABELLED:
        layer = sky130.layer(name)
        shapes = top.shapes(layout.layer(layer.number, layer.label))
        for shape in shapes.each(kdb.Shapes.STexts):
            text = shape.text
            labels.append((name, text.string, kdb.Point(text.x, text.y)))
    return labels


# ----------------------------------------------------------------------
# Connectivity
# ----------------------------------------------------------------------

class Nets:
    """Merged conductor polygons joined through their cuts, with label names."""

    def __init__(self, layers, labels):
        self.polygons = {name: list(layers[name].each()) for name in CONDUCTORS}
        self.parent = {}
        self.labels = {}

        for cut, lowers, upper in STACK:
            landings = {}
            for name in lowers + (upper,):
                for index, polygon in enumerate(self.polygons[name]):
                    for hit in layers[cut].overlapping(kdb.Region(polygon)).each():
                        below, above = landings.setdefault(str(hit), ([], []))
                        (above if name == upper else below).append((name, index))
            for below, above in landings.values():
                if below and above:
                    first, *rest = below + above
                    for node in rest:
                        self.join(first, node)

        for name, text, point in labels:
            for index, polygon in enumerate(self.polygons[name]):
                if polygon.inside(point):
                    self.labels.setdefault(self.root((name, index)), set()).add(text)

    def root(self, node):
        while self.parent.get(node, node) != node:
            node = self.parent[node]
        return node

    def join(self, one, other):
        one, other = self.root(one), self.root(other)
        if one != other:
            self.parent[other] = one

    def names(self, node):
        return sorted(self.labels.get(self.root(node), ()))


# ----------------------------------------------------------------------
# Ring geometry
# ----------------------------------------------------------------------

def _where(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) um"


def _holes(polygon):
    region = kdb.Region()
    for index in range(polygon.holes()):
        region.insert(kdb.Polygon(list(polygon.each_point_hole(index))))
    return region


def _sides(polygon):
    """Side boxes of a rectangular annulus; bottom and top take the corners."""
    if polygon.holes() != 1:
        return None
    hull = kdb.Polygon(list(polygon.each_point_hull()))
    hole = kdb.Polygon(list(polygon.each_point_hole(0)))
    if not hull.is_box() or not hole.is_box():
        return None
    outer, inner = hull.bbox(), hole.bbox()
    return {
        "bottom": kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top":    kdb.Box(outer.left, inner.top, outer.right, outer.top),
        "left":   kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right":  kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
    }


def _side_contacts(layers, polygon, box):
    """The missing contact of one side, or an empty string."""
    side = kdb.Region(box)
    cuts = layers["licon"].inside(kdb.Region(polygon) & side)
    if cuts.is_empty():
        return "no licon on its tap"
    landing = layers["li1"].overlapping(cuts) & layers["met1"] & side
    if layers["mcon"].inside(landing).is_empty():
        return "no mcon between its li1 and met1"
    return ""


# ----------------------------------------------------------------------
# Rule check
# ----------------------------------------------------------------------

def check_layout(layout, top, rings, supplies):
    dbu = layout.dbu
    layers = _layers(layout, top)
    nets = Nets(layers, _labels(layout, top))
    problems = []

    declared = Counter()
    for implant, net in rings:
        if implant not in IMPLANTS:
            problems.append(f"declared ring implant {implant!r} is neither p nor n")
        else:
            declared[(implant, net)] += 1

    # closed annuli and open taps
    closed = []
    for implant in IMPLANTS:
        name = f"{implant}tap"
        for index, polygon in enumerate(nets.polygons[name]):
            where = _where(polygon.bbox(), dbu)
            if polygon.holes():
                closed.append((implant, index, polygon, where))
            elif not polygon.is_box():
                problems.append(f"{IMPLANTS[implant]} tap at {where} has a gap and encloses nothing")

    # substrate devices inside a p+ ring
    substrate_holes = kdb.Region()
    for implant, _, polygon, _ in closed:
        if implant == "p":
            substrate_holes += _holes(polygon)
    outside = layers["substrate"] - substrate_holes
    if not outside.is_empty():
        box = outside.bbox()
        problems.append(f"substrate devices in {_where(box, dbu)} to ({box.right * dbu:.3f}, "
                        f"{box.top * dbu:.3f}) um lie outside every closed p+ ring")

    # well diffusion inside an n+ ring
    wells = 0
    for well in layers["nwell"].each():
        diffusion = layers["diff"] & kdb.Region(well)
        if diffusion.is_empty():
            continue
        wells += 1
        enclosed = any((diffusion - _holes(polygon)).is_empty()
                       for implant, _, polygon, _ in closed
                       if implant == "n" and not (kdb.Region(polygon) & kdb.Region(well)).is_empty())
        if not enclosed:
            problems.append(f"diffusion in the n-well at {_where(well.bbox(), dbu)} lies outside "
                            f"every closed n+ ring of that well")

    # sides, contacts and nets of each closed ring
    found = []
    for implant, index, polygon, where in closed:
        ring = f"{IMPLANTS[implant]} ring at {where}"
        sides = _sides(polygon)
        if sides is None:
            problems.append(f"{ring} is not a rectangular annulus, so its sides cannot be checked")
        else:
            for side, box in sides.items():
                missing = _side_contacts(layers, polygon, box)
                if missing:
                    problems.append(f"{side} side of {ring} has {missing}")

        names = nets.names((f"{implant}tap", index))
        if not names:
            problems.append(f"{ring} is on no labelled net")
            continue
        if len(names) > 1:
            problems.append(f"{ring} joins the labelled nets {', '.join(names)}")
            continue
        net = names[0]
        found.append(net)
        if declared[(implant, net)]:
            declared[(implant, net)] -= 1
        else:
            problems.append(f"{ring} on {net} matches no declared ring")
        if implant == "p" and net not in supplies:
            problems.append(f"{ring} on {net} is not on a supply port")

    # declared rings left unmatched
    for (implant, net), count in sorted(declared.items()):
        problems.extend([f"declared {IMPLANTS[implant]} ring on {net} is not in the layout"] * count)

    if (wells or not layers["substrate"].is_empty()) and not any(net in supplies for net in found):
        problems.append("no ring of this cell is on a supply port")
    return problems


def check(path, rings, supplies):
    """Problems of the one cell in a GDS file against its declared (implant, net) rings."""
    try:
        layout, top = load(path)
    except ReadError as error:
        return [str(error)]
    return check_layout(layout, top, rings, set(supplies))


def declaration(name):
    """Declared rings and supply ports of a built cell, or None."""
    if name not in build.CELLS:
        return None
    cell = build.make(name)
    rings = [(ring.implant, ring.net) for ring in cell.rings]
    supplies = {pin.net for pin in cell.pins if pin.use in SUPPLY_USES}
    return rings, supplies


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brasc.rings",
                                     description="Guard-ring rule check of built cells.")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    options = parser.parse_args(argv)

    # 1 when a cell fails, 2 when an input cannot be read
    status = 0
    for path in options.files:
        try:
            layout, top = load(path)
        except ReadError as error:
            print(f"FAIL {path}: {error}")
            status = 2
            continue

        declared = declaration(top.name)
        if declared is None:
            problems = [f"{top.name} is not in brasc.build.CELLS, so no rings are declared"]
        else:
            problems = check_layout(layout, top, *declared)

        if problems:
            print(f"FAIL {top.name}: {'; '.join(problems)}")
            status = max(status, 1)
        else:
            print(f"PASS {top.name}")
    return status


if __name__ == "__main__":
    sys.exit(main())

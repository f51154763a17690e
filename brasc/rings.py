# ----------------------------------------------------------------------
# rings.py   Guard-ring rule check on written GDS
# ----------------------------------------------------------------------
"""Extraction is R and C only, so an open or missing ring never shows in
simulation; this check reads the rings from the layout itself.

An n-well holds a device when it holds diffusion, poly, the pnp marker or
any tap other than n+ tap.  Its n+ tap, ring or row, is the well's own
contact and no device.  Only a well that holds a device must lie in the
hole of a closed p+ ring, so the collector wells of guardring_m and
guardring_l, which hold only their own n+ ring, need no p+ ring round them.

Positions in problem strings are in um: a ring by the lower-left corner of
its tap, a declared ring by its declared outer box.
"""

import argparse
import math
import pathlib
import re
import sys
from dataclasses import dataclass

import klayout.db as kdb

from brasc import build
from brasc.layout import sky130
from brasc.layout.shapes import Ring

GDS_HEADER  = b"\x00\x06\x00\x02"
IMPLANTS    = {"p": "p+", "n": "n+"}
SUPPLY_USES = ("power", "ground")
PITCH       = sky130.rule("ring.1")

# A positioned ring declared on the command line gives no width, so its
# tap need only run closed along the declared outer edge, one tap width in.
EDGE_WIDTH = sky130.rule("difftap.1")

# cut, the conductors it lands on, the conductor over it
STACK = (
    ("licon", ("ptap", "ntap"), "li1"),
    ("mcon",  ("li1",),         "met1"),
    ("via",   ("met1",),        "met2"),
    ("via2",  ("met2",),        "met3"),
    ("via3",  ("met3",),        "met4"),
)
CONDUCTORS = ("ptap", "ntap", "li1", "met1", "met2", "met3", "met4")
LABELLED   = ("li1", "met1", "met2", "met3", "met4")
DRAWN      = ("nwell", "diff", "tap", "poly", "licon", "li1", "mcon", "met1", "via", "met2",
              "via2", "met3", "via3", "met4", "capm", "pnp", "nsdm", "psdm")
STRAPS     = ("li1", "met1")


class ReadError(Exception):
    """An input the check cannot read, which therefore fails."""


@dataclass(frozen=True)
class Declared:
    """One ring a cell declares; ``outer`` in nm, or None for anywhere in the cell."""
    implant: str
    net:     str
    outer:   tuple = None
    width:   int = EDGE_WIDTH

    @classmethod
    def of(cls, item):
        if isinstance(item, Declared):
            return item
        if isinstance(item, Ring):
            return cls(item.implant, item.net, tuple(item.outer), item.width)
        implant, net = item
        return cls(implant, net)

    @property
    def named(self):
        ring = f"declared {IMPLANTS.get(self.implant, self.implant)} ring on {self.net}"
        if self.outer is None:
            return ring
        x0, y0, x1, y1 = (value / 1000 for value in self.outer)
        return f"{ring} at ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) um"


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

    # a via3 on capm reaches the MIM's top plate, not the met3 bottom plate under it
    layers["via3"] = layers["via3"] - layers["capm"]

    # tap pieces that touch only at a corner are not one ring
    for name in ("ptap", "ntap"):
        layers[name] = layers[name].merged(True, 0)

    layers["substrate"] = (layers["diff"] - nwell) + layers["capm"] + layers["pnp"] + (layers["poly"] - nwell)
    layers["well_devices"] = (layers["diff"] + layers["poly"] + layers["pnp"]
                              + (layers["tap"] - layers["ntap"])) & nwell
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


def _span(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def _more(extra, one, many):
    if not extra:
        return ""
    return f", and {extra} more {one if extra == 1 else many}"


def _point(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def _holes(polygon):
    region = kdb.Region()
    for index in range(polygon.holes()):
        region.insert(kdb.Polygon(list(polygon.each_point_hole(index))))
    return region


def _frame(polygon):
    """Outer and inner box of a rectangular annulus, or None."""
    if polygon.holes() != 1:
        return None
    hull = kdb.Polygon(list(polygon.each_point_hull()))
    hole = kdb.Polygon(list(polygon.each_point_hole(0)))
    if not hull.is_box() or not hole.is_box():
        return None
    return hull.bbox(), hole.bbox()


def _side_of(point, inner):
    if point.y <= inner.bottom:
        return "bottom"
    if point.y >= inner.top:
        return "top"
    return "right" if point.x >= inner.right else "left"


def _gap_side(first, second, inner):
    """The side two neighbouring cuts both lie on, or the corner between their sides."""
    bands = {
        "bottom": lambda point: point.y <= inner.bottom,
        "top":    lambda point: point.y >= inner.top,
        "left":   lambda point: point.x <= inner.left,
        "right":  lambda point: point.x >= inner.right,
    }
    for side, holds in bands.items():
        if holds(first) and holds(second):
            return f"{side} side"
    return f"corner of the {_side_of(first, inner)} and {_side_of(second, inner)} sides"


def _along(point, outer, inner):
    """Distance of a point along the annulus centre line, counter-clockwise from its lower-left corner."""
    x0, y0 = (outer.left + inner.left) / 2, (outer.bottom + inner.bottom) / 2
    x1, y1 = (outer.right + inner.right) / 2, (outer.top + inner.top) / 2
    width, height = x1 - x0, y1 - y0
    side = _side_of(point, inner)
    if side == "bottom":
        return point.x - x0
    if side == "right":
        return width + point.y - y0
    if side == "top":
        return width + height + x1 - point.x
    return 2 * width + height + y1 - point.y


def _centre_line(outer, inner, grid):
    """A band one grid step either side of the annulus centre line."""
    x0, y0 = (outer.left + inner.left) // 2, (outer.bottom + inner.bottom) // 2
    x1, y1 = (outer.right + inner.right) // 2, (outer.top + inner.top) // 2
    around = kdb.Box(x0 - grid, y0 - grid, x1 + grid, y1 + grid)
    within = kdb.Box(x0 + grid, y0 + grid, x1 - grid, y1 - grid)
    return kdb.Region(around) - kdb.Region(within)


# ----------------------------------------------------------------------
# Ring rules
# ----------------------------------------------------------------------

def _contacts(layers, polygon):
    """Cuts of the ring's contact stack: licon on its tap and li1, mcon on its li1 and met1."""
    ring = kdb.Region(polygon)
    licon_landing = ring & layers["li1"]
    mcon_landing = licon_landing & layers["met1"]
    return {
        "licon": [cut.bbox().center() for cut in layers["licon"].inside(licon_landing).each()],
        "mcon":  [cut.bbox().center() for cut in layers["mcon"].inside(mcon_landing).each()],
    }


MISSING = {"licon": "no licon on its tap", "mcon": "no mcon between its li1 and met1"}


def _side_rules(ring, contacts, outer, inner, dbu):
    """A side with no contact of a layer, else the widest gap between neighbouring contacts."""
    problems = []
    limit = PITCH / (1000 * dbu)
    for layer, centres in contacts.items():
        sides = {_side_of(centre, inner) for centre in centres}
        missing = [side for side in ("bottom", "top", "left", "right") if side not in sides]
        if missing:
            problems.extend(f"{side} side of {ring} has {MISSING[layer]}" for side in missing)
            continue

        ordered = sorted(centres, key=lambda centre: _along(centre, outer, inner))
        gaps = [(math.hypot(second.x - first.x, second.y - first.y), first, second)
                for first, second in zip(ordered, ordered[1:] + ordered[:1])]
        over = [gap for gap in gaps if gap[0] > limit]
        if not over:
            continue
        distance, first, second = max(over, key=lambda gap: gap[0])
        first, second = sorted((first, second), key=lambda centre: (centre.x, centre.y))
        where = _gap_side(first, second, inner)
        more = _more(len(over) - 1, "gap exceeds it", "gaps exceed it")
        problems.append(f"{where} of {ring} has neighbouring {layer} {distance * dbu:.3f} um apart, "
                        f"centre to centre, at {_point(first, dbu)} and {_point(second, dbu)} um; "
                        f"ring.1 allows {PITCH / 1000:.3f} um{more}")
    return problems


def _strap_rules(ring, layers, polygon, outer, inner, dbu):
    """li1 and met1 over the tap must each close round the ring's hole."""
    problems = []
    hole = _holes(polygon)
    for layer in STRAPS:
        strap = (layers[layer] & kdb.Region(polygon)).merged(True, 0)
        closed = any(piece.holes() and (hole - kdb.Region(kdb.Polygon(list(piece.each_point_hull())))).is_empty()
                     for piece in strap.each())
        if closed:
            continue
        gaps = _centre_line(outer, inner, round(sky130.GRID / (1000 * dbu)) or 1) - layers[layer]
        pieces = sorted(gaps.each(), key=lambda piece: (piece.bbox().bottom, piece.bbox().left))
        where = f" at {_span(pieces[0].bbox(), dbu)}{_more(len(pieces) - 1, 'gap', 'gaps')}" if pieces else ""
        problems.append(f"{layer} strap of {ring} is cut{where}")
    return problems


def _band(declared, dbu):
    """The declared ring's tap band in database units."""
    scale = 1 / (1000 * dbu)
    x0, y0, x1, y1 = (round(value * scale) for value in declared.outer)
    width = round(declared.width * scale)
    outer = kdb.Region(kdb.Box(x0, y0, x1, y1))
    if x1 - x0 <= 2 * width or y1 - y0 <= 2 * width:
        return outer
    return outer - kdb.Region(kdb.Box(x0 + width, y0 + width, x1 - width, y1 - width))


# ----------------------------------------------------------------------
# Rule check
# ----------------------------------------------------------------------

def check_layout(layout, top, rings, supplies):
    dbu = layout.dbu
    layers = _layers(layout, top)
    nets = Nets(layers, _labels(layout, top))
    problems = []

    declarations = []
    for item in rings:
        declared = Declared.of(item)
        if declared.implant not in IMPLANTS:
            problems.append(f"declared ring implant {declared.implant!r} is neither p nor n")
        else:
            declarations.append(declared)

    # closed annuli and open taps
    closed = {}
    for implant in IMPLANTS:
        name = f"{implant}tap"
        for index, polygon in enumerate(nets.polygons[name]):
            if polygon.holes():
                closed[(name, index)] = (implant, polygon)
            elif not polygon.is_box():
                problems.append(f"{IMPLANTS[implant]} tap at {_where(polygon.bbox(), dbu)} has a gap "
                                f"and encloses nothing")

    def ring_net(node):
        """The one labelled net of a ring, or the problem with its labels."""
        names = nets.names(node)
        if not names:
            return None, "is on no labelled net"
        if len(names) > 1:
            return None, f"joins the labelled nets {', '.join(names)}"
        return names[0], ""

    # declared rings at their positions
    claimed = {}
    for declared in [declared for declared in declarations if declared.outer is not None]:
        name = f"{declared.implant}tap"
        band = _band(declared, dbu)
        open_at = band - layers[name]
        if not open_at.is_empty():
            pieces = sorted(open_at.each(), key=lambda piece: (piece.bbox().bottom, piece.bbox().left))
            more = _more(len(pieces) - 1, "gap", "gaps")
            problems.append(f"{declared.named} is not closed in the layout: no "
                            f"{IMPLANTS[declared.implant]} tap at {_span(pieces[0].bbox(), dbu)}{more}")
            continue
        node = next(((name, index) for index, polygon in enumerate(nets.polygons[name])
                     if (band - kdb.Region(polygon)).is_empty()), None)
        if node not in closed:
            problems.append(f"{declared.named} is not closed in the layout: its tap has no hole")
            continue
        claimed[node] = declared
        net, trouble = ring_net(node)
        if trouble:
            problems.append(f"{declared.named} {trouble}")
        elif net != declared.net:
            problems.append(f"{declared.named} is on {net}")

    # rings declared by implant and net alone, then rings nobody declared
    anywhere = [declared for declared in declarations if declared.outer is None]
    found = []
    for node, (implant, polygon) in closed.items():
        ring = f"{IMPLANTS[implant]} ring at {_where(polygon.bbox(), dbu)}"
        net, trouble = ring_net(node)
        if node not in claimed:
            match = next((declared for declared in anywhere
                          if (declared.implant, declared.net) == (implant, net)), None)
            if trouble:
                problems.append(f"{ring} {trouble}")
            elif match is None:
                problems.append(f"{ring} on {net} matches no declared ring")
            else:
                anywhere.remove(match)
        if trouble:
            continue
        found.append(net)
        if implant == "p" and net not in supplies:
            problems.append(f"{ring} on {net} is not on a supply port")
    problems.extend(f"{declared.named} is not closed in the layout" for declared in anywhere)

    # substrate devices inside a p+ ring
    substrate_holes = kdb.Region()
    for implant, polygon in closed.values():
        if implant == "p":
            substrate_holes += _holes(polygon)
    outside = layers["substrate"] - substrate_holes
    if not outside.is_empty():
        problems.append(f"substrate devices in {_span(outside.bbox(), dbu)} lie outside every closed p+ ring")

    # n-wells with devices inside a p+ ring, their diffusion inside an n+ ring
    wells = 0
    for well in layers["nwell"].each():
        region = kdb.Region(well)
        if not (layers["well_devices"] & region).is_empty():
            wells += 1
            if not (region - substrate_holes).is_empty():
                problems.append(f"n-well at {_span(well.bbox(), dbu)} holds devices and lies outside "
                                f"every closed p+ ring")
        diffusion = layers["diff"] & region
        if diffusion.is_empty():
            continue
        enclosed = any((diffusion - _holes(polygon)).is_empty()
                       for implant, polygon in closed.values()
                       if implant == "n" and not (kdb.Region(polygon) & region).is_empty())
        if not enclosed:
            problems.append(f"diffusion in the n-well at {_where(well.bbox(), dbu)} lies outside "
                            f"every closed n+ ring of that well")

    # sides, contacts and straps of each closed ring
    for implant, polygon in closed.values():
        ring = f"{IMPLANTS[implant]} ring at {_where(polygon.bbox(), dbu)}"
        frame = _frame(polygon)
        if frame is None:
            problems.append(f"{ring} is not a rectangular annulus, so its sides cannot be checked")
            continue
        outer, inner = frame
        problems.extend(_side_rules(ring, _contacts(layers, polygon), outer, inner, dbu))
        problems.extend(_strap_rules(ring, layers, polygon, outer, inner, dbu))

    if (wells or not layers["substrate"].is_empty()) and not any(net in supplies for net in found):
        problems.append("no ring of this cell is on a supply port")
    return problems


def check(path, rings, supplies):
    """Problems of the one cell in a GDS file against its declared rings and supply ports.

    A ring is a Ring record, a Declared record, or an (implant, net) pair that
    may lie anywhere in the cell.
    """
    try:
        layout, top = load(path)
    except ReadError as error:
        return [str(error)]
    return check_layout(layout, top, rings, set(supplies))


def declaration_of(cell):
    """Declared rings and supply ports of a cell description."""
    rings = [Declared.of(ring) for ring in cell.rings]
    supplies = {pin.net for pin in cell.pins if pin.use in SUPPLY_USES}
    return rings, supplies


def declaration(name):
    """Declared rings and supply ports of a built cell, or None."""
    if name not in build.CELLS:
        return None
    return declaration_of(build.make(name))


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

RING_TEXT = re.compile(r"(?P<implant>[^:]*):(?P<net>[^@]*)(?:@(?P<outer>.*))?")


def ring_argument(text):
    """One --ring value: IMPLANT:NET or IMPLANT:NET@X0,Y0,X1,Y1 in um."""
    match = RING_TEXT.fullmatch(text)
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not IMPLANT:NET or IMPLANT:NET@X0,Y0,X1,Y1")
    implant, net, outer = match.group("implant"), match.group("net"), match.group("outer")
    if implant not in IMPLANTS:
        raise argparse.ArgumentTypeError(f"{text!r}: implant {implant!r} is neither p nor n")
    if not net or re.search(r"[\s,:@]", net):
        raise argparse.ArgumentTypeError(f"{text!r}: net {net!r} is no net name")
    if outer is None:
        return Declared(implant, net)

    values = []
    for part in outer.split(","):
        try:
            value = float(part)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r}: {part!r} is no number of um") from None
        nanometres = round(value * 1000) if math.isfinite(value) else None
        if nanometres is None or abs(value * 1000 - nanometres) > 1e-6:
            raise argparse.ArgumentTypeError(f"{text!r}: {part!r} is no whole number of nm")
        values.append(nanometres)
    if len(values) != 4:
        raise argparse.ArgumentTypeError(f"{text!r}: the outer box takes four numbers, X0,Y0,X1,Y1")
    x0, y0, x1, y1 = values
    if x1 <= x0 or y1 <= y0:
        raise argparse.ArgumentTypeError(f"{text!r}: the outer box needs X0 < X1 and Y0 < Y1")
    return Declared(implant, net, (x0, y0, x1, y1))


def supply_argument(text):
    names = text.split(",")
    if any(not name or re.search(r"[\s:@]", name) for name in names):
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of net names")
    return names


DESCRIPTION = """\
Guard-ring rule check. Each FILE holds one top cell. A cell built by brasc
(a name in brasc.build.CELLS) declares its rings in its description. For any
other GDS, declare every ring with --ring; the same declarations then hold for
every FILE given, in place of any built declaration.
"""

EPILOG = """\
--ring IMPLANT:NET declares a ring of implant p (p+ tap in the substrate) or
n (n+ tap in an n-well) on the labelled net NET, anywhere in the cell. Add
@X0,Y0,X1,Y1, the outer box of the ring's tap in um, to hold the ring to its
position: the check then fails it unless its tap runs closed along that box,
whatever else encloses the devices. Give --ring once per ring; two rings on
one net are declared twice.

Net names come from the top cell's text labels on the label purpose of li1,
met1, met2, met3 and met4 (67/5, 68/5, 69/5, 70/5, 71/5).

--supply NET,NET names the supply ports. Without it the nets of the --ring
declarations are taken as the supply ports, which leaves the supply rule
nothing to hold. Give --supply to have every p+ ring, and at least one ring
of the cell, on a named supply.

Exit status: 0 when every cell passes, 1 when a cell fails a rule or declares
no ring, 2 when a FILE or an option cannot be read.

example:  python3 -m brasc.rings their.gds --ring p:VSS --ring n:VDD --supply VSS,VDD
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brasc.rings", description=DESCRIPTION, epilog=EPILOG,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    parser.add_argument("--ring", action="append", type=ring_argument, default=[],
                        metavar="IMPLANT:NET[@X0,Y0,X1,Y1]", help="a ring of a cell not built by brasc")
    parser.add_argument("--supply", action="append", type=supply_argument, default=[],
                        metavar="NET[,NET]", help="supply ports (default: the nets of every --ring)")
    options = parser.parse_args(argv)
    if options.supply and not options.ring:
        parser.error("--supply needs the rings it serves, given with --ring")

    given = None
    if options.ring:
        supplies = {name for names in options.supply for name in names}
        given = (options.ring, supplies or {declared.net for declared in options.ring})

    # 1 when a cell fails, 2 when an input cannot be read
    status = 0
    for path in options.files:
        try:
            layout, top = load(path)
        except ReadError as error:
            print(f"FAIL {path}: {error}")
            status = 2
            continue

        declared = given or declaration(top.name)
        if declared is None:
            problems = [f"{top.name} is not in brasc.build.CELLS and no ring is declared; declare each ring "
                        f"with --ring IMPLANT:NET, for example --ring p:VSS --ring n:VDD"]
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

# ----------------------------------------------------------------------
# route.py   Via stacks, wires and clearance for assembled cells
# ----------------------------------------------------------------------
"""Wiring between placed cells runs vertically in met3 and horizontally
in met4, with met4 also used vertically over cells that have no met4.
"""

import numpy as np

from brasc.layout import sky130
from brasc.layout.draw import snap
from brasc.layout.shapes import CellError

R = sky130.rule

METALS = ("met1", "met2", "met3", "met4")

# cut between a metal and the one above, its size and the metal enclosure
CUTS = {
    "met1": ("via",  R("via.1a"),  R("m2.5")),
    "met2": ("via2", R("via2.1a"), R("via2.5")),
    "met3": ("via3", R("via3.1"),  R("via3.5")),
}

# m3.6 and m4.4a ask 0.24 um2 of any met3 or met4 piece, so a pad between
# two stacked cuts is drawn larger than the enclosures alone would make it.
AREA_PAD = 500

# wire width and the spacing kept to other shapes; next to met3 wider than
# 3 um, as in the capacitor mesh, met3 keeps m3.3cd instead
WIDTH = {"met1": 320, "met2": 380, "met3": 400, "met4": 400}
SPACE = {"met1": R("m1.2"), "met2": R("m2.2"), "met3": R("m3.2"), "met4": R("m4.2")}
WIDE  = 3000


class Keepout:
    """Shapes already drawn, by layer, for clearance questions."""

    def __init__(self, rects=()):
        self.boxes = {}
        self.arrays = {}
        self.own = {}           # met3 risers by net, which others of the same net may touch
        for rect in rects:
            self.add(rect.layer, rect.box)

    def add(self, layer, box):
        self.boxes.setdefault(layer, []).append(tuple(box))
        self.arrays.pop(layer, None)

    def clear(self, layer, box, allow=()):
        """True when nothing on the layer lies within its spacing of box, but what touches an allowed box."""
        return self.blocking(layer, box, allow) is None

    def blocking(self, layer, box, allow=()):
        """The first shape on the layer within its spacing of box, or None."""
        boxes = self.boxes.get(layer, ())
        if not boxes:
            return None
        if layer not in self.arrays:
            array = np.array(boxes)
            wide = np.minimum(array[:, 2] - array[:, 0], array[:, 3] - array[:, 1]) > WIDE
            space = np.where(wide & (layer == "met3"), R("m3.3cd"), SPACE.get(layer, 0))
            self.arrays[layer] = (array, space)
        array, space = self.arrays[layer]
        near = ((array[:, 0] < box[2] + space) & (array[:, 2] > box[0] - space)
                & (array[:, 1] < box[3] + space) & (array[:, 3] > box[1] - space))
        for index in np.flatnonzero(near):
            other = boxes[index]
            if not any(_touch(other, allowed) for allowed in allow):
                return other
        return None


def _touch(one, other):
    return one[0] <= other[2] and one[2] >= other[0] and one[1] <= other[3] and one[3] >= other[1]


def _draw(drawing, keepout, layer, box):
    rect = drawing.add_box(layer, box)
    if keepout is not None:
        keepout.add(layer, rect.box)
    return rect


def pad_box(x, y, size):
    half = size // 2
    return (snap(x - half), snap(y - half), snap(x - half) + size, snap(y - half) + size)


def stack(drawing, x, y, low, high, keepout=None, land=False):
    """Cuts centred at (x, y) from metal ``low`` up to ``high``, with pads on every metal between.

    With ``land`` the lowest cut lands on a rail already drawn, which
    encloses it, so no pad of the lowest metal is added.
    """
    first, last = METALS.index(low), METALS.index(high)
    if last <= first:
        raise CellError(f"{drawing.name}: no via stack from {low} up to {high}")
    pads = {}
    for level in METALS[first:last]:
        cut, size, enclosure = CUTS[level]
        box = pad_box(x, y, size)
        _draw(drawing, keepout, cut, box)
        for metal in (level, METALS[METALS.index(level) + 1]):
            least = size + 2 * enclosure
            between = metal not in (low, high) and metal in ("met3", "met4")
            pads[metal] = max(pads.get(metal, 0), AREA_PAD if between else least)
    if land:
        pads.pop(low)
    return {metal: _draw(drawing, keepout, metal, pad_box(x, y, size)) for metal, size in pads.items()}


def wire(drawing, layer, start, end, keepout=None, width=None):
    """A straight wire of the layer's width from point to point, ends covered to half the width."""
    width = width or WIDTH[layer]
    (x0, y0), (x1, y1) = start, end
    half = width // 2
    if x0 == x1:
        box = (snap(x0 - half), min(y0, y1) - half, snap(x0 - half) + width, max(y0, y1) + half)
    elif y0 == y1:
        box = (min(x0, x1) - half, snap(y0 - half), max(x0, x1) + half, snap(y0 - half) + width)
    else:
        raise CellError(f"{drawing.name}: a {layer} wire from {start} to {end} is not straight")
    return _draw(drawing, keepout, layer, box)


def free_x(keepout, checks, candidates):
    """The first x of the candidates at which every (layer, box at x, allowed boxes) check is clear."""
    for x in candidates:
        if all(keepout.clear(layer, shape(x), allow) for layer, shape, allow in checks):
            return x
    raise CellError("no clear position among the candidates")


# ----------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------

TRACK_PITCH = 800
SHIELD      = "vss"


def net_of(name):
    """The net of a track name: SHIELD1 and SHIELD2 are both the shield net."""
    return SHIELD if name.startswith(SHIELD) and name[len(SHIELD):].isdigit() else name


class Channel:
    """Horizontal met4 tracks, one per net, met3 risers landing on them by via3.

    The shield net may take several tracks, named SHIELD1, SHIELD2 and on
    from the channel's edge; every other net takes one.
    """

    def __init__(self, drawing, keepout, edge, nets, direction=1, pitch=TRACK_PITCH):
        names, count = [], 0
        for net in nets:
            if net == SHIELD:
                count += 1
                names.append(f"{SHIELD}{count}")
            else:
                names.append(net)
        if len(set(names)) != len(names):
            raise CellError(f"{drawing.name}: a channel lists a net twice")
        self.drawing, self.keepout = drawing, keepout
        self.shields = [name for name in names if name.startswith(SHIELD) and name != SHIELD]
        self.tracks = {net: edge + direction * (pitch // 2 + index * pitch) for index, net in enumerate(names)}
        self.far = edge + direction * pitch * len(nets)
        self.spans = {name: [] for name in names}
        self.drawn = {}


    def y(self, net):
        if net not in self.tracks:
            raise CellError(f"{self.drawing.name}: no track for {net}")
        return self.tracks[net]

    def riser(self, net, x, y, base=()):
        """A met3 riser at x from y to the net's track, with its via3 there.

        The riser may touch only the ``base`` boxes it starts on and met3 of its own net.
        """
        track = self.y(net)
        half = WIDTH["met3"] // 2
        box = (snap(x - half), min(y, track) - half, snap(x - half) + WIDTH["met3"], max(y, track) + half)
        other = self.keepout.blocking("met3", box, list(base) + self.keepout.own.setdefault(net_of(net), []))
        if other is not None:
            raise CellError(f"{self.drawing.name}: the {net} riser at x = {x} nm from y = {y} nm "
                            f"comes within m3.2 of met3 at {other}")
        self.keepout.own.setdefault(net_of(net), []).append(
            wire(self.drawing, "met3", (x, y), (x, track), self.keepout).box)
        stack(self.drawing, x, track, "met3", "met4", self.keepout)
        self.spans[net].append(x)

    def tap(self, net, x, low="met3"):
        """A stack from ``low`` onto the net's track at x, for a wire that ends there; returns its pads."""
        self.spans[net].append(x)
        return stack(self.drawing, x, self.y(net), low, "met4", self.keepout)

    def riser_clear(self, net, candidates, y):
        """A riser at the first candidate x where it meets no other net; returns that x."""
        half = WIDTH["met3"] // 2
        track = self.y(net)
        for x in candidates:
            box = (snap(x - half), min(y, track) - half, snap(x - half) + WIDTH["met3"], max(y, track) + half)
            if self.keepout.clear("met3", box, self.keepout.own.setdefault(net_of(net), [])):
                self.riser(net, x, y)
                return x
        raise CellError(f"{self.drawing.name}: no clear place for a {net} riser from y = {y} nm")

    def draw(self, reach=None):
        """Each track over its risers, or over ``reach[net]`` = (x0, x1) where given."""
        reach = reach or {}
        for net, xs in self.spans.items():
            if net in reach:
                x0, x1 = reach[net]
            elif xs:
                x0, x1 = min(xs), max(xs)
            else:
                raise CellError(f"{self.drawing.name}: the {net} track joins nothing")
            self.drawn[net] = wire(self.drawing, "met4", (x0, self.tracks[net]), (x1, self.tracks[net]),
                                   self.keepout)
        return self.drawn

# ----------------------------------------------------------------------
# capmim.py   Ratio-matched MIM unit arrays with a dummy ring
# ----------------------------------------------------------------------
"""Every unit is the same tile: a capm plate on its met3 bottom plate, with
via3 cuts up to the met4 track of its own top net and a met3 tab east to the
met2 track of its own bottom net.

Each column carries one met4 track per top net over its plates, with vss
tracks at the ends, and one met2 track per bottom net in the channel east of
it.  Every top track crosses every unit of its column and every tab crosses
every track of its channel, so the wiring coupling between a capacitor's two
nets grows with its unit count and leaves the ratio alone.
"""

from dataclasses import dataclass

from brasc.layout import sky130
from brasc.layout.draw import Drawing, cut_positions, grow, snap, via1
from brasc.primitives.guard import RING_WIDTH, draw_ring

R = sky130.rule

DUMMY = "."
VSS   = "vss"

# unit plate: capm width across the tracks and length along them
UNIT_W = 4200
UNIT_L = 3300
CA_NOMINAL = 2.0e-15          # F per um2, sw_cap_mim_ca
DW_NOMINAL = 0.15             # um, sw_cap_mim_dw

# tracks, tabs and buses share one width and one pitch
TRACK_WIDTH = 400
TRACK_PITCH = TRACK_WIDTH + R("m4.2")
VIA_ENCLOSURE = (TRACK_WIDTH - R("via3.1")) // 2

# met3 bottom plate past capm, and the clear gap between two bottom plates
PLATE_ENCLOSURE = R("capm.3")
PLATE_SPACE = R("capm.2b") + 50

# first channel track from the capm edge, so via2 keeps capm.8 from capm
CHANNEL_OFFSET = 300

# buses keep Magic's capm.11 from every capm, with 60 nm to spare
BUS_CLEARANCE = R("capm.11") + 60

# clear space inside the guard ring
RING_CLEARANCE = 500


@dataclass(frozen=True)
class Capacitor:
    letter: str
    top:    str
    bottom: str
    device: str             # device name prefix in the SPICE view


@dataclass(frozen=True)
class ArraySize:
    name:       str
    pattern:    tuple       # core rows, top row first; DUMMY marks an inner dummy
    capacitors: tuple
    groups:     tuple       # letters whose tracks lie side by side, vss between groups
    ratio:      str


# s: A in the centre; B's five units sum to the centre, the three inner
#    dummies fill the 3 x 3 core
# m: A and C on the two diagonals about the centre, B on the rest
# l: one half's Cs (S, s) beside the centre, its Cint (I, i) spread so
#    that its centroid falls on that Cs; the two halves mirror about x
SIZES = {
    "s": ArraySize("s", (".BB", "BA.", "B.B"),
                   (Capacitor("A", "ta", "ba", "CA"), Capacitor("B", "tb", "bb", "CB")),
                   ("AB",), "1:5"),
    "m": ArraySize("m", ("BACB", "BBBB", "BCAB"),
                   (Capacitor("A", "ta", "ba", "CA"), Capacitor("B", "tb", "bb", "CB"),
                    Capacitor("C", "tc", "bc", "CC")),
                   ("ABC",), "1:4:1"),
    "l": ArraySize("l", ("IIii", "ISsi", "iIiI"),
                   (Capacitor("S", "tsp", "bsp", "CSP"), Capacitor("I", "tip", "bip", "CIP"),
                    Capacitor("s", "tsn", "bsn", "CSN"), Capacitor("i", "tin", "bin", "CIN")),
                   ("SI", "si"), "1:5, 1:5"),
}


def unit_capacitance(ca=CA_NOMINAL, dw=DW_NOMINAL):
    """Capacitance of one unit in F, as the kit's subcircuit computes it."""
    return ca * (UNIT_W / 1000 + dw) * (UNIT_L / 1000 + dw)


def grid(size):
    """Full pattern with the dummy ring, top row first."""
    width = len(size.pattern[0])
    rows = [DUMMY * (width + 2)]
    rows += [DUMMY + row + DUMMY for row in size.pattern]
    rows.append(DUMMY * (width + 2))
    return tuple(rows)


def centroid(size, letter):
    """Centroid of one capacitor's units in pitches from the core centre, (x, y)."""
    places = [(column, -row) for row, text in enumerate(size.pattern)
              for column, unit in enumerate(text) if unit == letter]
    x0 = (len(size.pattern[0]) - 1) / 2
    y0 = -(len(size.pattern) - 1) / 2
    return (sum(x for x, _ in places) / len(places) - x0, sum(y for _, y in places) / len(places) - y0)


# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

def _tracks(size):
    """Top tracks and channel tracks, west to east.

    Every top track of a capacitor has a track on each side at one spacing,
    so each sees the same fringe to the plates below it; vss closes both
    ends and parts the halves of a differential bank.
    """
    nets = {capacitor.letter: capacitor for capacitor in size.capacitors}
    tops, bottoms = (VSS,), ()
    for group in size.groups:
        tops += tuple(nets[letter].top for letter in group) + (VSS,)
        bottoms += (VSS,) + tuple(nets[letter].bottom for letter in group)
    return tops, bottoms


def _span(count):
    return count * TRACK_PITCH - (TRACK_PITCH - TRACK_WIDTH)


def pitches(size):
    tops, bottoms = _tracks(size)
    column = UNIT_W + CHANNEL_OFFSET + _span(len(bottoms)) + BUS_CLEARANCE
    row = UNIT_L + 2 * PLATE_ENCLOSURE + PLATE_SPACE
    return column, row


def _via2(drawing, x, y):
    """One via2 centred at (x, y) with square met2 and met3 pads."""
    half = R("via2.1a") // 2
    cut = (snap(x - half), snap(y - half), snap(x - half) + R("via2.1a"), snap(y - half) + R("via2.1a"))
    drawing.add_box("via2", cut)
    drawing.add_box("met2", grow(cut, VIA_ENCLOSURE))
    drawing.add_box("met3", grow(cut, VIA_ENCLOSURE))
    return cut


def _via3(drawing, x, y):
    half = R("via3.1") // 2
    cut = (snap(x - half), snap(y - half), snap(x - half) + R("via3.1"), snap(y - half) + R("via3.1"))
    drawing.add_box("via3", cut)
    return cut


def capmim_array(size_name):
    size = SIZES[size_name]
    rows = grid(size)
    tops, bottoms = _tracks(size)
    nets = {capacitor.letter: capacitor for capacitor in size.capacitors}
    column_pitch, row_pitch = pitches(size)
    drawing = Drawing(f"capmim_array_{size_name}")

    count_rows, count_columns = len(rows), len(rows[0])
    north_order = tops[:-1]
    south_order = bottoms
    middle = (len(tops) - 1) / 2
    dummy_track = min((index for index, net in enumerate(tops) if net == VSS), key=lambda i: abs(i - middle))
    top_offset = snap((UNIT_W - _span(len(tops))) // 2)
    array_top = (count_rows - 1) * row_pitch + UNIT_L
    north = array_top + BUS_CLEARANCE
    south = -BUS_CLEARANCE
    north_end = north + _span(len(tops))
    south_end = south - _span(len(bottoms))
    plate_top = array_top + PLATE_ENCLOSURE
    plate_bottom = -PLATE_ENCLOSURE

    def top_track(column, index):
        x0 = column * column_pitch + top_offset + index * TRACK_PITCH
        return x0, x0 + TRACK_WIDTH

    def channel_track(column, index):
        x0 = column * column_pitch + UNIT_W + CHANNEL_OFFSET + index * TRACK_PITCH
        return x0, x0 + TRACK_WIDTH

    # units
    counts = {}
    for row, text in enumerate(rows):
        for column, letter in enumerate(text):
            x0 = column * column_pitch
            y0 = (count_rows - 1 - row) * row_pitch
            capm = (x0, y0, x0 + UNIT_W, y0 + UNIT_L)
            if letter == DUMMY:
                top, bottom, prefix, track = VSS, VSS, "CD", dummy_track
            else:
                top, bottom, prefix = nets[letter].top, nets[letter].bottom, nets[letter].device
                track = tops.index(top)
            counts[prefix] = counts.get(prefix, 0) + 1
            drawing.device(f"{prefix}_{counts[prefix]}", "cap_mim_m3_1", UNIT_W, UNIT_L,
                           dummy=letter == DUMMY, c0=top, c1=bottom)

            drawing.add_box("capm", capm)
            drawing.add_box("met3", grow(capm, PLATE_ENCLOSURE))

            # top plate up to its own track along the plate's length
            x_via = top_track(column, track)[0] + VIA_ENCLOSURE
            inside = R("capm.4")
            for y in cut_positions(y0 + inside, y0 + UNIT_L - inside, R("via3.1"), R("via3.2")):
                drawing.add("via3", x_via, y, x_via + R("via3.1"), y + R("via3.1"))

            # bottom plate tab across the whole channel, via2 on its own track
            y_middle = y0 + snap(UNIT_L // 2)
            tab_end = channel_track(column, len(bottoms) - 1)[1]
            drawing.add("met3", x0 + UNIT_W, y_middle - TRACK_WIDTH // 2, tab_end, y_middle + TRACK_WIDTH // 2)
            x_track = channel_track(column, bottoms.index(bottom))
            _via2(drawing, (x_track[0] + x_track[1]) // 2, y_middle)

    # met4 tracks from the bottom plates of the lowest row to the last north bus
    for column in range(count_columns):
        for index, net in enumerate(tops):
            x0, x1 = top_track(column, index)
            drawing.add("met4", x0, plate_bottom, x1, north_end)
            for bus, bus_net in enumerate(north_order):
                if bus_net == net:
                    _via3(drawing, (x0 + x1) // 2, north + bus * TRACK_PITCH + TRACK_WIDTH // 2)

    # met2 channel tracks from the last south bus to the top plates
    for column in range(count_columns):
        for index, net in enumerate(bottoms):
            x0, x1 = channel_track(column, index)
            drawing.add("met2", x0, south_end, x1, plate_top)
            for bus, bus_net in enumerate(south_order):
                if bus_net == net:
                    _via2(drawing, (x0 + x1) // 2, south - bus * TRACK_PITCH - TRACK_WIDTH // 2)

    # buses in track order, vss nearest the array and between the halves
    west_top, east_top = top_track(0, 0)[0], top_track(count_columns - 1, len(tops) - 1)[1]
    west_bottom, east_bottom = channel_track(0, 0)[0], channel_track(count_columns - 1, len(bottoms) - 1)[1]
    buses = {}
    for index, net in enumerate(north_order):
        y0 = north + index * TRACK_PITCH
        buses.setdefault(net, []).append(drawing.add("met3", west_top, y0, east_top, y0 + TRACK_WIDTH))
    for index, net in enumerate(south_order):
        y1 = south - index * TRACK_PITCH
        buses.setdefault(net, []).append(drawing.add("met3", west_bottom, y1 - TRACK_WIDTH, east_bottom, y1))

    # guard ring round everything drawn so far
    inner = grow(drawing.bbox(), RING_CLEARANCE)
    ring = draw_ring(drawing, "p", VSS, inner)
    outer = grow(inner, RING_WIDTH)

    # vss buses run on over the ring's sides and drop onto its met1
    for bus in buses[VSS]:
        y_middle = (bus.y0 + bus.y1) // 2
        x_west, x_east = outer[0] + RING_WIDTH // 2, outer[2] - RING_WIDTH // 2
        drawing.add("met3", x_west - VIA_ENCLOSURE - R("via2.1a") // 2, bus.y0,
                    x_east + VIA_ENCLOSURE + R("via2.1a") // 2, bus.y1)
        for x in (x_west, x_east):
            _via2(drawing, x, y_middle)
            via1(drawing, x, y_middle)

    # ports
    for capacitor in size.capacitors:
        drawing.pin(capacitor.top, buses[capacitor.top][0])
        drawing.pin(capacitor.bottom, buses[capacitor.bottom][0])
    drawing.pin(VSS, ring["bottom"], "inout", "ground")

    units = {capacitor.letter: sum(text.count(capacitor.letter) for text in size.pattern)
             for capacitor in size.capacitors}
    for key, value in (("ratio", size.ratio),
                       ("units", " ".join(f"{c.device}={units[c.letter]}" for c in size.capacitors)),
                       ("unit_w_um", UNIT_W / 1000),
                       ("unit_l_um", UNIT_L / 1000),
                       ("unit_ff", round(unit_capacitance() * 1e15, 2)),
                       ("pattern", "/".join(rows)),
                       ("column_pitch_um", column_pitch / 1000),
                       ("row_pitch_um", row_pitch / 1000)):
        drawing.parameter(key, value)
    return drawing.cell()

# ----------------------------------------------------------------------
# capmim.py   Ratio-matched MIM unit arrays with shielded plate tracks
# ----------------------------------------------------------------------
"""Every unit is the same tile: a capm plate on its met3 bottom plate, a met4
stub from the top plate and a met2 stub from the bottom plate, both into the
row gap above or below the unit.

Each unit sits in its own cell of a met3 mesh on vss, so no two bottom plates
face each other.  A row gap carries its tracks over and under that mesh:
met4 top-plate tracks above it and met2 bottom-plate tracks below it, each
track between vss shield lines of its own layer.  A unit's stubs pass
through the outer shield only where its own track lies behind it, so no
track runs over or beside a plate of another capacitor.  Top tracks leave
west to met2 buses and bottom tracks east to met4 buses, each crossing the
other buses with the mesh between them.

The Release 1 arrays run every slot track across the whole array.  A size
with a Trim ends each track just past its farthest stub instead, and may
set the track's space to its shields; the integrator's capbank is drawn
that way, under its own name and nets, by draw_array.
"""

import itertools
from dataclasses import dataclass

from brasc.layout import sky130
from brasc.layout.draw import Drawing, cut_positions, grow, snap, via1
from brasc.layout.shapes import CellError
from brasc.primitives.guard import RING_WIDTH, draw_ring

R = sky130.rule

DUMMY = "."
VSS   = "vss"

# unit plate: capm width along the rows and length across them
UNIT_W = 4200
UNIT_L = 3300
CA_NOMINAL = 2.0e-15          # F per um2, sw_cap_mim_ca
DW_NOMINAL = 0.15             # um, sw_cap_mim_dw

# The bottom plate reaches further past capm at both ends, where the via2 of
# the bottom stub sits: capm.8 from capm, the cut, and via2.5 of met3.
PLATE_SIDE = R("capm.3")
PLATE_END  = snap(R("capm.8") + R("via2.4") + R("via2.1a") + R("via2.5"))

# mesh from every bottom plate: capm.2b_a, and Magic's capm.11 from capm
FENCE_SPACE = max(R("capm.2b_a"), R("capm.11") - PLATE_SIDE) + 60
COLUMN_FENCE = 400

# lines of a row gap, upward from its fence's lower edge: outer shield,
# lower slot, centre shield, upper slot, outer shield; each line holds a
# via3 with m4.3 or a via2 with via2.4
LINE  = 340
SPACE = R("m4.2")
GAP_LINES = ("outer_low", "slot_low", "centre", "slot_high", "outer_high")

# stubs: top in met4 west of the unit centre, bottom in met2 east of it
TOP_STUB    = 400
BOTTOM_STUB = 300
STUB_OFFSET = 1000

# buses beside the array: bus, space, shield, space; a junction notches the
# mesh by ISLAND plus m3.3cd on each side, and notches of neighbouring buses
# must keep m3.1 between them
BUS        = 400
BUS_SPACE  = 450
BUS_SHIELD = 400
BUS_PITCH  = BUS + BUS_SHIELD + 2 * BUS_SPACE
ISLAND     = 500
NOTCH      = ISLAND + 2 * R("m3.3cd")
BUS_END    = 500              # a bus with one junction still meets m4.4a

# clear space inside the guard ring
RING_CLEARANCE = 500


@dataclass(frozen=True)
class Capacitor:
    letter: str
    top:    str
    bottom: str
    device: str             # device name prefix in the SPICE view


@dataclass(frozen=True)
class Trim:
    overhang: int           # slot track past its farthest stub
    space:    int           # slot track to each of its shields


@dataclass(frozen=True)
class ArraySize:
    name:       str
    pattern:    tuple       # core rows, top row first; DUMMY marks an inner dummy
    capacitors: tuple
    ratio:      str
    ports:      tuple = ()      # pin order; empty: each top and bottom in turn, then vss
    trim:       Trim  = None    # None: every slot track spans the array
    escape:     bool  = False   # each bus runs on up its column to the top edge, pinned there


# A row gap has one slot for the row below it and one for the row above, so
# a core row may hold units of two capacitors at most.
# s: A in the centre; B's five units sum to the centre, three inner dummies
# m: A and C in pairs about the centre, B on the rest
# l: each half's Cs beside the centre, its Cint spread so that its centroid
#    falls on that Cs; the n half is the p half turned half a turn
SIZES = {
    "s": ArraySize("s", (".BB", "BA.", "B.B"),
                   (Capacitor("A", "ta", "ba", "CA"), Capacitor("B", "tb", "bb", "CB")), "1:5"),
    "m": ArraySize("m", ("BCBB", "ABBA", "BBCB"),
                   (Capacitor("A", "ta", "ba", "CA"), Capacitor("B", "tb", "bb", "CB"),
                    Capacitor("C", "tc", "bc", "CC")), "1:4:1"),
    "l": ArraySize("l", ("IiI", "ISI", "isi", "iIi"),
                   (Capacitor("S", "tsp", "bsp", "CSP"), Capacitor("I", "tip", "bip", "CIP"),
                    Capacitor("s", "tsn", "bsn", "CSN"), Capacitor("i", "tin", "bin", "CIN")),
                   "1:5, 1:5"),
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


def gap_lines(size):
    """Lines of a row gap upward from its fence's lower edge, {name: (low, high)}, and its height."""
    space = size.trim.space if size.trim else SPACE
    lines = {name: (index * (LINE + space), index * (LINE + space) + LINE)
             for index, name in enumerate(GAP_LINES)}
    return lines, len(GAP_LINES) * LINE + (len(GAP_LINES) - 1) * space


def pitches(size):
    """Column and row pitch in nm."""
    column = UNIT_W + 2 * PLATE_SIDE + 2 * FENCE_SPACE + COLUMN_FENCE
    row = UNIT_L + 2 * PLATE_END + 2 * FENCE_SPACE + gap_lines(size)[1]
    return column, row


# ----------------------------------------------------------------------
# Routing plan
# ----------------------------------------------------------------------

def routing(size, cell=None):
    """Direction of each core row's capacitors and the net of each gap slot.

    Rows are numbered in the full grid, top dummy row 0; gap k lies between
    rows k and k + 1.  Returns ({(row, letter): "up" or "down"},
    {(gap, "slot_low" or "slot_high"): letter}).  Of all legal plans the
    one with fewest tracks is taken, the first found on a tie.
    """
    cell = cell or f"capmim_array_{size.name}"
    rows = grid(size)
    letters = [capacitor.letter for capacitor in size.capacitors]
    choices = []
    for index, text in enumerate(rows):
        present = [letter for letter in letters if letter in text]
        if len(present) > 2:
            raise CellError(f"{cell}: row {index} holds {len(present)} capacitors; "
                            f"a row gap serves two at most")
        if not present:
            choices.append([{}])
        elif len(present) == 1:
            choices.append([{present[0]: "up"}, {present[0]: "down"}])
        else:
            one, other = present
            choices.append([{one: "up", other: "down"}, {one: "down", other: "up"}])

    best = None
    for plan in itertools.product(*choices):
        slots = {}
        for row, directions in enumerate(plan):
            for letter, direction in directions.items():
                key = (row - 1, "slot_low") if direction == "up" else (row, "slot_high")
                slots[key] = letter
        doubled = any(slots.get((gap, "slot_low")) == slots.get((gap, "slot_high")) is not None
                      for gap in range(len(rows) - 1))
        if doubled:
            continue
        if best is None or len(slots) < len(best[1]):
            directions = {(row, letter): direction for row, chosen in enumerate(plan)
                          for letter, direction in chosen.items()}
            best = (directions, slots)
    if best is None:
        raise CellError(f"{cell}: no plan keeps one net per gap")
    return best


# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------

CUT = {"via2": R("via2.1a"), "via3": R("via3.1")}
CUT_PITCH  = 1000             # along every shield line
CUT_MARGIN = 200              # from a line's ends
CUT_KEEP   = 100              # met3 left round a cut at a notch


def _cut_line(drawing, layer, x0, y0, x1, y1, keep_out=()):
    """Cuts along the middle of a line, every 1 um, clear of the keep-out boxes."""
    size = CUT[layer]
    horizontal = x1 - x0 >= y1 - y0
    start, stop = (x0, x1) if horizontal else (y0, y1)
    middle = (y0 + y1) // 2 if horizontal else (x0 + x1) // 2
    for position in cut_positions(start + CUT_MARGIN, stop - CUT_MARGIN, size, CUT_PITCH - size):
        box = ((position, snap(middle - size // 2), position + size, snap(middle - size // 2) + size)
               if horizontal else
               (snap(middle - size // 2), position, snap(middle - size // 2) + size, position + size))
        grown = grow(box, CUT_KEEP)
        if any(grown[0] < out[2] and out[0] < grown[2] and grown[1] < out[3] and out[1] < grown[3]
               for out in keep_out):
            continue
        drawing.add_box(layer, box)


def _line_pieces(x0, x1, cuts):
    """Intervals of [x0, x1] left after removing the cut intervals."""
    pieces, cursor = [], x0
    for cut0, cut1 in sorted(cuts):
        if cut0 > cursor:
            pieces.append((cursor, cut0))
        cursor = max(cursor, cut1)
    if cursor < x1:
        pieces.append((cursor, x1))
    return pieces


def _notched_strip(drawing, x0, y0, x1, y1, notches):
    """A met3 strip with notches that each open at its lower or upper edge."""
    edges = sorted({x0, x1} | {n[0] for n in notches} | {n[2] for n in notches})
    for left, right in zip(edges, edges[1:]):
        if right <= x0 or left >= x1:
            continue
        low, high = y0, y1
        for notch in notches:
            if notch[0] < right and left < notch[2]:
                if notch[1] <= y0:
                    low = max(low, notch[3])
                if notch[3] >= y1:
                    high = min(high, notch[1])
        if high - low >= R("m3.1"):
            drawing.add("met3", left, low, right, high)


def _cut(drawing, layer, x, y):
    """One via2 or via3 centred at (x, y)."""
    size = CUT[layer]
    x0, y0 = snap(x - size // 2), snap(y - size // 2)
    return drawing.add(layer, x0, y0, x0 + size, y0 + size)


def _stack(drawing, x, y):
    """via2 and via3 stacked on a met3 island centred at (x, y)."""
    half = ISLAND // 2
    drawing.add("met3", x - half, y - half, x + half, y + half)
    _cut(drawing, "via2", x, y)
    _cut(drawing, "via3", x, y)


# ----------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------

def capmim_array(size_name):
    return draw_array(f"capmim_array_{size_name}", SIZES[size_name])


def draw_array(name, size):
    """The array of one ArraySize as a cell of the given name."""
    rows = grid(size)
    nets = {capacitor.letter: capacitor for capacitor in size.capacitors}
    directions, slots = routing(size, name)
    column_pitch, row_pitch = pitches(size)
    lines, row_fence = gap_lines(size)
    drawing = Drawing(name)

    count_rows, count_columns = len(rows), len(rows[0])
    middle_row = (count_rows - 1) / 2

    def capm_origin(row, column):
        return column * column_pitch, (count_rows - 1 - row) * row_pitch

    def fence_bottom(gap):
        """Lower edge of the mesh strip of gap ``gap``, between rows gap and gap + 1."""
        return capm_origin(gap + 1, 0)[1] + UNIT_L + PLATE_END + FENCE_SPACE

    def line(gap, name):
        low, high = lines[name]
        return fence_bottom(gap) + low, fence_bottom(gap) + high

    # array span in x, the outer column strips of the mesh included
    west = -PLATE_SIDE - FENCE_SPACE - COLUMN_FENCE
    east = (count_columns - 1) * column_pitch + UNIT_W + PLATE_SIDE + FENCE_SPACE + COLUMN_FENCE
    north = capm_origin(0, 0)[1] + UNIT_L + PLATE_END + FENCE_SPACE
    south = -PLATE_END - FENCE_SPACE

    # bus regions: top buses west in met2, bottom buses east in met4
    top_nets = [c.top for c in size.capacitors]
    bottom_nets = [c.bottom for c in size.capacitors]
    top_bus, bottom_bus = {}, {}
    for index, net in enumerate(top_nets):
        x1 = west - BUS_SPACE - BUS_SHIELD - BUS_SPACE - index * BUS_PITCH
        top_bus[net] = (x1 - BUS, x1)
    for index, net in enumerate(bottom_nets):
        x0 = east + BUS_SPACE + BUS_SHIELD + BUS_SPACE + index * BUS_PITCH
        bottom_bus[net] = (x0, x0 + BUS)
    far_west = west - len(top_nets) * BUS_PITCH - BUS_SHIELD - BUS_SPACE
    far_east = east + len(bottom_nets) * BUS_PITCH + BUS_SHIELD + BUS_SPACE

    # ---- units ----------------------------------------------------------
    counts = {}
    shield_cuts = {}            # (gap, line, layer) -> x intervals cut for stubs
    stubs = {}                  # (gap, slot) -> east edge of each top stub, west edge of each bottom stub
    for row, text in enumerate(rows):
        for column, letter in enumerate(text):
            x0, y0 = capm_origin(row, column)
            capm = (x0, y0, x0 + UNIT_W, y0 + UNIT_L)
            active = letter != DUMMY
            if active:
                top, bottom, prefix = nets[letter].top, nets[letter].bottom, nets[letter].device
                direction = directions[(row, letter)]
            else:
                top, bottom, prefix = VSS, VSS, "CD"
                direction = "down" if row < middle_row else "up"
            counts[prefix] = counts.get(prefix, 0) + 1
            drawing.device(f"{prefix}_{counts[prefix]}", "cap_mim_m3_1", UNIT_W, UNIT_L,
                           dummy=not active, c0=top, c1=bottom)

            drawing.add_box("capm", capm)
            drawing.add("met3", x0 - PLATE_SIDE, y0 - PLATE_END, x0 + UNIT_W + PLATE_SIDE, y0 + UNIT_L + PLATE_END)

            # the gap this unit routes into and how far its stubs reach
            if direction == "up":
                gap, outer, slot = row - 1, "outer_low", "slot_low"
            else:
                gap, outer, slot = row, "outer_high", "slot_high"
            reach = line(gap, slot) if active else line(gap, outer)
            centre = x0 + UNIT_W // 2

            # top stub with its via3 column along the plate
            tx0, tx1 = centre - STUB_OFFSET - TOP_STUB // 2, centre - STUB_OFFSET + TOP_STUB // 2
            near = R("capm.4") - R("m4.3")
            if direction == "up":
                drawing.add("met4", tx0, y0 + near, tx1, reach[1])
            else:
                drawing.add("met4", tx0, reach[0], tx1, y0 + UNIT_L - near)
            cut_x = snap(centre - STUB_OFFSET - R("via3.1") // 2)
            for y in cut_positions(y0 + R("capm.4"), y0 + UNIT_L - R("capm.4"), R("via3.1"), R("via3.2")):
                drawing.add("via3", cut_x, y, cut_x + R("via3.1"), y + R("via3.1"))

            # bottom stub from a via2 at the plate's end
            bx0, bx1 = centre + STUB_OFFSET - BOTTOM_STUB // 2, centre + STUB_OFFSET + BOTTOM_STUB // 2
            cut = CUT["via2"]
            gap_to_cut = R("capm.8") + R("via2.4")
            if direction == "up":
                via_y = y0 + UNIT_L + gap_to_cut
                drawing.add("met2", bx0, via_y - R("via2.5"), bx1, reach[1])
            else:
                via_y = y0 - gap_to_cut - cut
                drawing.add("met2", bx0, reach[0], bx1, via_y + cut + R("via2.5"))
            _cut(drawing, "via2", centre + STUB_OFFSET, via_y + cut // 2)

            if active:
                shield_cuts.setdefault((gap, outer, "met4"), []).append((tx0 - SPACE, tx1 + SPACE))
                shield_cuts.setdefault((gap, outer, "met2"), []).append((bx0 - SPACE, bx1 + SPACE))
                stubs.setdefault((gap, slot), []).append((tx1, bx0))

    # ---- mesh -------------------------------------------------------------
    # junctions of each track with its bus, and the notches they cut
    junctions = []              # (gap, slot, net, x, y, kind)
    for (gap, slot), letter in sorted(slots.items()):
        low, high = line(gap, slot)
        for net, bus, kind in ((nets[letter].top, top_bus, "top"), (nets[letter].bottom, bottom_bus, "bottom")):
            junctions.append((gap, slot, net, (bus[net][0] + bus[net][1]) // 2, (low + high) // 2, kind))

    notches = {}
    for gap, slot, _, x, y, _ in junctions:
        box_y = (fence_bottom(gap), y + NOTCH // 2) if slot == "slot_low" else \
                (y - NOTCH // 2, fence_bottom(gap) + row_fence)
        notches.setdefault(gap, []).append((x - NOTCH // 2, box_y[0], x + NOTCH // 2, box_y[1]))

    # row strips through both bus regions, and the outer strips north and south
    for gap in range(count_rows - 1):
        _notched_strip(drawing, far_west, fence_bottom(gap), far_east, fence_bottom(gap) + row_fence,
                       notches.get(gap, []))
    drawing.add("met3", far_west, north, far_east, north + COLUMN_FENCE)
    drawing.add("met3", far_west, south - COLUMN_FENCE, far_east, south)

    # column strips, each with a met4 shield over it in every row band
    for column in range(count_columns + 1):
        x0 = column * column_pitch - PLATE_SIDE - FENCE_SPACE - COLUMN_FENCE
        drawing.add("met3", x0, south - COLUMN_FENCE, x0 + COLUMN_FENCE, north + COLUMN_FENCE)
        middle = x0 + COLUMN_FENCE // 2
        for row in range(count_rows):
            bottom = line(row, "outer_high")[0] if row < count_rows - 1 else south - COLUMN_FENCE
            top = line(row - 1, "outer_low")[1] if row > 0 else north + COLUMN_FENCE
            drawing.add("met4", middle - LINE // 2, bottom, middle + LINE // 2, top)
            _cut_line(drawing, "via3", middle - LINE // 2, bottom, middle + LINE // 2, top)

    # ---- gap lines --------------------------------------------------------
    for gap in range(count_rows - 1):
        keep_out = notches.get(gap, [])
        for name in ("outer_low", "centre", "outer_high"):
            y0, y1 = line(gap, name)
            for layer, via, span in (("met4", "via3", (far_west, east)), ("met2", "via2", (west, far_east))):
                for x0, x1 in _line_pieces(*span, shield_cuts.get((gap, name, layer), [])):
                    drawing.add(layer, x0, y0, x1, y1)
                    _cut_line(drawing, via, x0, y0, x1, y1, keep_out)

        for slot in ("slot_low", "slot_high"):
            letter = slots.get((gap, slot))
            if letter is None:
                continue
            y0, y1 = line(gap, slot)
            top, bottom = nets[letter].top, nets[letter].bottom
            top_end, bottom_end = east, west
            if size.trim:
                top_end = max(x for x, _ in stubs[(gap, slot)]) + size.trim.overhang
                bottom_end = min(x for _, x in stubs[(gap, slot)]) - size.trim.overhang
            drawing.add("met4", top_bus[top][0], y0, top_end, y1)
            drawing.add("met2", bottom_end, y0, bottom_bus[bottom][1], y1)

    # ---- buses --------------------------------------------------------------
    buses = {}
    for *_, x, y, _ in junctions:
        _stack(drawing, x, y)
    for kind, table, layer, via in (("top", top_bus, "met2", "via2"), ("bottom", bottom_bus, "met4", "via3")):
        for net, (x0, x1) in table.items():
            ys = [y for _, _, name, _, y, k in junctions if name == net and k == kind]
            buses[net] = drawing.add(layer, x0, min(ys) - BUS_END, x1, max(ys) + BUS_END)

        # shields beside every bus, on the mesh strips they cross
        edges = [x0 - BUS_SPACE - BUS_SHIELD for x0, _ in table.values()] + \
                [x1 + BUS_SPACE for _, x1 in table.values()]
        for x0 in sorted(set(edges)):
            drawing.add(layer, x0, south - COLUMN_FENCE, x0 + BUS_SHIELD, north + COLUMN_FENCE)
            for gap in range(count_rows - 1):
                _cut(drawing, via, x0 + BUS_SHIELD // 2, fence_bottom(gap) + row_fence // 2)

    # ---- ring ---------------------------------------------------------------
    inner = grow(drawing.bbox(), RING_CLEARANCE)
    ring = draw_ring(drawing, "p", VSS, inner)
    outer = grow(inner, RING_WIDTH)

    # the outer strips run on over the ring's sides and drop onto its met1
    for y0, y1 in ((north, north + COLUMN_FENCE), (south - COLUMN_FENCE, south)):
        y_middle = (y0 + y1) // 2
        x_west, x_east = outer[0] + RING_WIDTH // 2, outer[2] - RING_WIDTH // 2
        drawing.add("met3", x_west - 200, y0, x_east + 200, y1)
        for x in (x_west, x_east):
            cut = _cut(drawing, "via2", x, y_middle)
            drawing.add_box("met2", grow(cut.box, 100))
            via1(drawing, x, y_middle)

    # ---- ports --------------------------------------------------------------
    order = size.ports or tuple(net for c in size.capacitors for net in (c.top, c.bottom)) + (VSS,)
    if sorted(order) != sorted(list(buses) + [VSS]):
        raise CellError(f"{drawing.name}: ports {' '.join(order)} are not the array's nets")
    top_edge = drawing.bbox()[3]
    for net in order:
        if net == VSS:
            drawing.pin(VSS, ring["bottom"], "inout", "ground")
        elif size.escape:
            bus = buses[net]
            drawing.pin(net, drawing.add(bus.layer, bus.x0, bus.y1, bus.x1, top_edge))
        else:
            drawing.pin(net, buses[net])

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

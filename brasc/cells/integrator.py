# ----------------------------------------------------------------------
# integrator.py   First integrator laid out whole in one column
# ----------------------------------------------------------------------
"""From the bottom up: capbank, the gate tracks, one row of the fifteen
switches, the signal tracks, cmfb_sc, the upper tracks and the OTA.

The capbank's plate buses leave its top edge in two met2 bundles.  The
summing-node and output buses run on up their bundles to the upper
tracks; the others end on the signal tracks.  Wherever a summing node or
Cs top plate of one half could face one of the other half, a vss shield
stands between them; a half's own pair, one node in phase 2, needs none.
Shields also part every two east buses, so no Cs bottom plate couples
0.3 fF to another net.  Nets reach the OTA in met4 drawn over
it, which has no met4, and drop to their pins through via stacks.

The p half's summing node is the OTA's vinp and its output the OTA's
voutn, so the block's voutp follows its vinp.
"""

from brasc.cells.capbank import capbank
from brasc.cells.cmfb import MARGIN as CMFB_MARGIN, cmfb_sc
from brasc.cells.ota import ota
from brasc.cells.switch import for_role, place_row
from brasc.layout import sky130
from brasc.layout.draw import Drawing, grow, snap
from brasc.layout.route import SHIELD, WIDTH, Channel, Keepout, free_x, pad_box, stack, wire
from brasc.layout.shapes import CellError, Rect, transform
from brasc.primitives.guard import RING_WIDTH, draw_ring

R = sky130.rule

PORTS = ("vinp", "vinn", "vrefp", "vrefn", "dp", "dn", "vcmi", "vcmo", "voutp", "voutn", "ibias",
         "phi1", "phi1d", "phi2", "phi2d", "rst", "vdd", "vss")

# switches left to right: (instance, role, d, s, g); no Cs top plate or
# summing node of one half stands next to a riser of the other half
SWITCHES = (
    ("reset_p",    "reset_in",  "sum_p",   "vcmi",  "rst"),
    ("transfer_p", "transfer",  "csout_p", "sum_p", "phi2"),
    ("sample_p",   "sample",    "csout_p", "vcmi",  "phi1"),
    ("sample_n",   "sample",    "csout_n", "vcmi",  "phi1"),
    ("transfer_n", "transfer",  "csout_n", "sum_n", "phi2"),
    ("reset_n",    "reset_in",  "sum_n",   "vcmi",  "rst"),
    ("reset_o",    "reset_out", "voutp",   "voutn", "rst"),
    ("input_p",    "input",     "csin_p",  "vinp",  "phi1d"),
    ("dac_p",      "dac",       "csin_p",  "dac_p", "phi2d"),
    ("refp_p",     "refp",      "dac_p",   "vrefp", "dp"),
    ("refn_p",     "refn",      "dac_p",   "vrefn", "dn"),
    ("refn_n",     "refn",      "dac_n",   "vrefn", "dp"),
    ("refp_n",     "refp",      "dac_n",   "vrefp", "dn"),
    ("dac_n",      "dac",       "csin_n",  "dac_n", "phi2d"),
    ("input_n",    "input",     "csin_n",  "vinn",  "phi1d"),
)

GATES  = ("phi1", "phi1d", "phi2", "phi2d", "dp", "dn", "rst")
SIGNAL = (SHIELD, "csout_p", "sum_p", SHIELD, "sum_n", "csout_n", SHIELD,
          "csin_p", "dac_p", "vinp", "vcmi", "voutp", SHIELD, "voutn", "vinn", "dac_n", "csin_n",
          "vrefp", "vrefn", "vcmo", "ibias", "phi1", "phi2")
UPPER  = (SHIELD, "sum_p", SHIELD, "sum_n", SHIELD, "voutp", "ibias", "vdd", "voutn", SHIELD, "vbref", "vcmfb")

# capbank ports, and the block nets of the two output plates
BANK_NETS = {"out_p": "voutp", "out_n": "voutn"}
THROUGH   = ("sum_p", "sum_n", "voutp", "voutn")   # buses that run on to the upper tracks

# gate ports leave on the block's left edge, the others on its right
LEFT = GATES

SWITCH_GAP  = 105
GAP         = 600         # a block to the nearest track centre, less half a pitch
ZONE_START  = 9500        # the switch row from the capbank's left edge, clear of the west bundle
CLOCK_SIDE  = 1000        # phi1 and phi2 rise this far outside the capbank, far from its buses
BUNDLE      = 400         # width of a bus or shield in a bundle


def _pins(cell, x=0, y=0):
    return {pin.net: pin.rect.moved(x, y) for pin in cell.pins}


def bundles(bank, bank_x):
    """The capbank's bus columns at its top edge, west and east: [(x centre, net)].

    Each half's Cs top plate and summing node are one node in phase 2 and
    stand side by side; a vss shield parts the two halves' pairs.  On the
    east a shield stands between every two buses, which keeps each Cs
    bottom plate under 0.3 fF from any other net.
    """
    pins = _pins(bank, bank_x)
    found = []
    for side, gaps in ((("sum_n", "csout_n", "sum_p", "csout_p"), (1,)),
                       (("csin_p", "out_p", "csin_n", "out_n"), (0, 1, 2))):
        centres = [(pins[port].x0 + pins[port].x1) // 2 for port in side]
        pitch = (centres[-1] - centres[0]) // (len(centres) - 1)
        if any(b - a != pitch for a, b in zip(centres, centres[1:])):
            raise CellError("integrator1: the capbank buses of one side do not stand on one pitch")
        columns = [(centre, BANK_NETS.get(port, port)) for centre, port in zip(centres, side)]
        columns += [((centres[gap] + centres[gap + 1]) // 2, SHIELD) for gap in gaps]
        found.append(sorted(columns))
    return found


def integrator1():
    drawing = Drawing("integrator1")
    bank, cmfb, amp = capbank(), cmfb_sc(), ota()
    width = max(cell.bbox()[2] for cell in (bank, cmfb, amp))
    centre = width // 2

    # ---- capbank, gate tracks, switch row and signal tracks ---------------
    bank_x = snap(centre - bank.bbox()[2] // 2)
    drawing.instance("bank", bank, bank_x, 0, **{port: BANK_NETS.get(port, port) for port in bank.ports})
    bank_top = bank.bbox()[3]
    keepout = Keepout(drawing.flat_rects())
    gates = Channel(drawing, keepout, bank_top + 2 * GAP, GATES)
    row_y = gates.far + GAP
    row_height = max(for_role(role).bbox()[3] for _, role, *_ in SWITCHES)
    signal = Channel(drawing, keepout, row_y + row_height + GAP, SIGNAL)
    row_right, _ = place_row(drawing, keepout, SWITCHES, bank_x + ZONE_START, row_y, SWITCH_GAP, signal, gates)

    # cmfb_sc and the upper tracks above it
    cmfb_x = snap(centre - cmfb.bbox()[2] // 2)
    cmfb_y = signal.far + GAP
    placed = drawing.instance("cmfb", cmfb, cmfb_x, cmfb_y, **{port: port for port in cmfb.ports})
    for rect in cmfb.flat_rects():
        keepout.add(rect.layer, transform(rect, placed).box)
    tracks = _pins(cmfb, cmfb_x, cmfb_y)
    upper = Channel(drawing, keepout, cmfb_y + cmfb.bbox()[3] + GAP, UPPER)
    west, east = bundles(bank, bank_x)
    if max(x for x, _ in west) + BUNDLE > min(bank_x + ZONE_START, cmfb_x) or \
            min(x for x, _ in east) - BUNDLE < max(row_right, cmfb_x + cmfb.bbox()[2]):
        raise CellError("integrator1: a capbank bundle runs into the switch row or cmfb_sc")
    columns = west + east

    # ---- the two bundles ----------------------------------------------------
    # East buses leave the bank in met4 and turn down to met2 just above it.
    # Shields land on the bank's ring, buses on their tracks, and the
    # through buses and the shields beside them run on to the upper tracks.
    ring_top = next(ring.outer[3] for ring in bank.rings) - RING_WIDTH // 2
    start = bank_top + 100
    pins = _pins(bank, bank_x)
    for index, (x, net) in enumerate(columns):
        port = next((port for port in pins if BANK_NETS.get(port, port) == net and
                     (pins[port].x0 + pins[port].x1) // 2 == x), None)
        if port is None:
            bottom = ring_top
            stack(drawing, x, bottom, "met1", "met2", keepout)
        elif pins[port].layer == "met4":
            bottom = start
            stack(drawing, x, bottom, "met2", "met4", keepout)
        else:
            bottom = pins[port].y1 - BUNDLE
        through = net in THROUGH or (net == SHIELD and any(
            other in THROUGH for _, other in columns[max(0, index - 1):index + 2]))
        channel = upper if through else signal
        name = _shield_for(channel) if net == SHIELD else net
        top = channel.y(name)
        wire(drawing, "met2", (x, bottom), (x, top), keepout, width=BUNDLE)
        channel.tap(name, x, "met2")
        if net in THROUGH:
            signal.tap(net, x, "met2")

    # ---- the clocks to cmfb_sc, beside the capbank --------------------------
    for net, x in (("phi1", bank_x - CLOCK_SIDE), ("phi2", bank_x + bank.bbox()[2] + CLOCK_SIDE)):
        pads = gates.tap(net, x)
        signal.riser(net, x, gates.y(net), [pads["met3"].box])

    # ---- risers into the margins of cmfb_sc, from below and from above -----
    # outermost first: the clock, then the reference, then the output
    inner = CMFB_MARGIN - 400
    left = range(tracks["vcmo"].x0 + 400, tracks["vcmo"].x0 + inner, 10)
    right = range(tracks["vcmo"].x1 - 400, tracks["vcmo"].x1 - inner, -10)
    for channel, net, side in ((signal, "phi1", left), (signal, "vcmo", left), (signal, "voutp", left),
                               (upper, "vcmfb", left), (upper, "vdd", left),
                               (signal, "phi2", right), (signal, "voutn", right), (upper, "vbref", right)):
        land = tracks[net]
        y = (land.y0 + land.y1) // 2
        x = channel.riser_clear(net, side, y)
        stack(drawing, x, y, "met3", "met4", keepout)

    # ibias passes cmfb_sc on its left
    start = cmfb_x - GAP
    x = signal.riser_clear("ibias", range(start, start - 20000, -10), upper.y("ibias"))
    upper.tap("ibias", x)

    # ---- OTA ------------------------------------------------------------------
    amp_x = snap(centre - amp.bbox()[2] // 2)
    amp_y = upper.far + GAP
    placed = drawing.instance("ota", amp, amp_x, amp_y, vinp="sum_p", vinn="sum_n", voutp="voutn",
                              voutn="voutp", vcmfb="vcmfb", vbref="vbref", ibias="ibias", vdd="vdd", vss="vss")
    amp_rects = [transform(rect, placed) for rect in amp.flat_rects()]
    amp_keepout = Keepout(amp_rects)
    for rect in amp_rects:
        keepout.add(rect.layer, rect.box)
    amp_pins = _pins(amp, amp_x, amp_y)
    foot = amp_y - GAP // 2
    taken = []

    def drop(net, x, y, low):
        """met4 from a stack at (x, y) down to the OTA's foot and a riser on to the net's upper track."""
        stack(drawing, x, y, low, "met4", keepout, land=low != "met3")
        wire(drawing, "met4", (x, y), (x, foot), keepout)
        upper.riser(net, x, foot)
        stack(drawing, x, foot, "met3", "met4", keepout)
        taken.append(x)

    def clear_path(net, x):
        half = WIDTH["met3"] // 2
        riser = (x - half, upper.y(net) - half, x + half, foot + half)
        return keepout.clear("met3", riser, keepout.own.get(net, [])) and \
            all(abs(x - other) >= 1500 for other in taken)

    def landing(net, pin, low, candidates):
        """A clear place on a met1 or met2 pin for a stack up to met4, and its drop."""
        y = (pin.y0 + pin.y1) // 2
        checks = [(metal, lambda x, m=metal: pad_box(x, y, 500 if m == "met3" else 370),
                   (pin.box,) if metal == low else ())
                  for metal in ("met2", "met3") if sky130.METALS.index(metal) >= sky130.METALS.index(low)]
        x = free_x(amp_keepout, checks, [x for x in candidates if clear_path(net, x)])
        drop(net, x, y, low)

    # The outputs leave their trunks sideways in met3, so that their met4
    # stays apart from vbref's and the summing nodes'.
    for net, pin, away in (("voutp", amp_pins["voutn"], -1), ("voutn", amp_pins["voutp"], 1)):
        x0 = (pin.x0 + pin.x1) // 2
        places = ((y, x0 + side * length) for side in (away, -away) for length in range(3500, 7000, 250)
                  for y in range(pin.y1 - 1000, pin.y0 + 500, -100))
        for y, x1 in places:
            stub = (min(x0, x1) - 200, y - 200, max(x0, x1) + 200, y + 200)
            if amp_keepout.clear("met3", stub, (pin.box,)) and clear_path(net, x1):
                break
        else:
            raise CellError(f"integrator1: no clear met3 stub from the {net} trunk")
        wire(drawing, "met3", (x0, y), (x1, y), keepout)
        drop(net, x1, y, "met3")
    vbref = amp_pins["vbref"]
    drop("vbref", (vbref.x0 + vbref.x1) // 2, vbref.y0 + 500, "met3")

    def span(pin):
        return range(pin.x0 + 300, pin.x1 - 300, 10)

    for net, pin in (("sum_p", amp_pins["vinp"]), ("sum_n", amp_pins["vinn"]),
                     ("vcmfb", amp_pins["vcmfb"]), ("ibias", amp_pins["ibias"]), ("vdd", amp_pins["vdd"])):
        landing(net, pin, pin.layer, span(pin))

    # ---- outer ring; tracks out to the ports and shields onto the ring ------
    ring_inner = grow(drawing.bbox(), 800)
    ring = draw_ring(drawing, "p", "vss", ring_inner)
    outer = grow(ring_inner, RING_WIDTH)
    edge = (outer[0] - sky130.IMPLANT_ENCLOSURE, outer[2] + sky130.IMPLANT_ENCLOSURE)
    half = WIDTH["met4"] // 2
    sides = (outer[0] + RING_WIDTH // 2, outer[2] - RING_WIDTH // 2)
    drawn = {}
    for channel in (gates, signal, upper):
        reach = {}
        for name, xs in channel.spans.items():
            if name in channel.shields:
                reach[name] = sides
                for x in sides:
                    stack(drawing, x, channel.y(name), "met1", "met4", keepout)
            elif name in PORTS and channel is not upper and (channel is gates) == (name in LEFT):
                reach[name] = (edge[0] + half, max(xs)) if name in LEFT else (min(xs), edge[1] - half)
        drawn[channel] = channel.draw(reach)

    # each block's vss ring and the switch row's joined to the outer ring at both sides
    row = _pins(for_role(SWITCHES[0][1]), bank_x + ZONE_START, row_y)["vss"]
    row = Rect("met1", row.x0, row.y0, row_right - row.x0, row.y1)
    for strip in (_pins(bank, bank_x)["vss"], _pins(amp, amp_x, amp_y)["vss"], row):
        drawing.add("met1", outer[0], strip.y0, strip.x0 + RING_WIDTH, strip.y1)
        drawing.add("met1", strip.x1 - RING_WIDTH, strip.y0, outer[2], strip.y1)

    # cmfb_sc's p+ ring lies inside its n-well ring, and the bundles and the
    # ibias riser pass it, so its joins to the outer ring cross in met4
    vss = tracks["vss"]
    y = cmfb_y + cmfb.bbox()[3] // 2
    for x_ring, x_out in ((vss.x0 + RING_WIDTH // 2, sides[0]), (vss.x1 - RING_WIDTH // 2, sides[1])):
        for x in (x_ring, x_out):
            stack(drawing, x, y, "met1", "met4", keepout)
        wire(drawing, "met4", (x_ring, y), (x_out, y), keepout)

    # ---- ports and labels --------------------------------------------------
    ports = {**drawn[signal], **drawn[gates]}
    ports["vdd"] = amp_pins["vdd"]
    ports["vss"] = ring["bottom"]
    for net in PORTS:
        use = {"vdd": "power", "vss": "ground"}.get(net, "signal")
        direction = "output" if net.startswith("vout") else "input" if use == "signal" else "inout"
        drawing.pin(net, ports[net], direction, use)
    for net in ("sum_p", "sum_n", "csout_p", "csout_n", "csin_p", "csin_n", "dac_p", "dac_n"):
        drawing.label(net, drawn[signal][net])
    for net in ("vcmfb", "vbref"):
        drawing.label(net, drawn[upper][net])
    return drawing.cell()


def _shield_for(channel):
    """The shield track of a channel that bundle shields land on: the one nearest its edge."""
    return channel.shields[0]

# ----------------------------------------------------------------------
# integrator.py   First integrator laid out whole in one column
# ----------------------------------------------------------------------
"""From the bottom up: capbank, the gate tracks, one row of the fifteen
switches, the signal tracks, cmfb_sc, a short channel, and the OTA.

The capbank's plate buses leave its top edge and rise in met3 to the
signal tracks.  Nets reach the OTA in met4 drawn straight over it, which
has no met4, and drop to their pins through via stacks at clear places.
The p half's summing node is the OTA's vinp and its output the OTA's
voutn, so the block's voutp follows its vinp.
"""

from brasc.cells.capbank import capbank
from brasc.cells.cmfb import cmfb_sc
from brasc.cells.ota import ota
from brasc.cells.switch import for_role, place_row
from brasc.layout import sky130
from brasc.layout.draw import Drawing, grow, snap
from brasc.layout.route import WIDTH, Channel, Keepout, free_x, pad_box, stack, wire
from brasc.layout.shapes import CellError, Rect, transform
from brasc.primitives.guard import RING_WIDTH, draw_ring

R = sky130.rule

PORTS = ("vinp", "vinn", "vrefp", "vrefn", "dp", "dn", "vcmi", "vcmo", "voutp", "voutn", "ibias",
         "phi1", "phi1d", "phi2", "phi2d", "rst", "vdd", "vss")

# switches left to right: (instance, role, d, s, g)
SWITCHES = (
    ("sample_p",   "sample",    "csout_p", "vcmi",  "phi1"),
    ("transfer_p", "transfer",  "csout_p", "sum_p", "phi2"),
    ("reset_p",    "reset_in",  "sum_p",   "vcmi",  "rst"),
    ("reset_n",    "reset_in",  "sum_n",   "vcmi",  "rst"),
    ("transfer_n", "transfer",  "csout_n", "sum_n", "phi2"),
    ("sample_n",   "sample",    "csout_n", "vcmi",  "phi1"),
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
SIGNAL = ("csout_p", "csout_n", "sum_p", "sum_n", "vcmi", "voutp", "voutn", "phi1", "phi2", "vcmo",
          "ibias", "csin_p", "csin_n", "dac_p", "dac_n", "vinp", "vinn", "vrefp", "vrefn")
UPPER  = ("sum_p", "sum_n", "voutp", "voutn", "vcmfb", "vbref", "ibias", "vdd")

# capbank ports and the metal each leaves its top edge in
BANK_PORTS = ("csin_p", "csout_p", "sum_p", "out_p", "csin_n", "csout_n", "sum_n", "out_n")
BANK_NETS  = {"out_p": "voutp", "out_n": "voutn"}

# ports on the block's left edge; the rest leave on the right
LEFT = GATES

SWITCH_GAP = 105
GAP        = 600          # between a block and the nearest track centre less half a pitch
ZONE       = (9500, 45500)   # the switch row's span over the capbank, clear of its plate risers


def cmfb_margin():
    """Width of the margin at each end of cmfb_sc's tracks that its own risers leave."""
    from brasc.cells.cmfb import MARGIN
    return MARGIN - 400


def _pins(cell, x=0, y=0):
    return {pin.net: pin.rect.moved(x, y) for pin in cell.pins}


def integrator1():
    drawing = Drawing("integrator1")
    bank, cmfb, amp = capbank(), cmfb_sc(), ota()
    width = max(cell.bbox()[2] for cell in (bank, cmfb, amp))
    centre = width // 2

    # ---- capbank, gate tracks and the switch row ----------------------------
    bank_x = snap(centre - bank.bbox()[2] // 2)
    drawing.instance("bank", bank, bank_x, 0, **{port: BANK_NETS.get(port, port) for port in bank.ports})
    bank_top = bank.bbox()[3]
    keepout = Keepout(drawing.flat_rects())
    gates = Channel(drawing, keepout, bank_top + GAP, GATES)
    row_y = gates.far + GAP

    # The row's tallest cell sets where the signal tracks start, so the row
    # is measured before the channel that its risers land on exists.
    row_height = max(for_role(role).bbox()[3] for _, role, *_ in SWITCHES)
    signal_edge = row_y + row_height + GAP
    signal = Channel(drawing, keepout, signal_edge, SIGNAL)
    row_right, _ = place_row(drawing, keepout, SWITCHES, bank_x + ZONE[0], row_y, SWITCH_GAP, signal, gates)
    if row_right > bank_x + ZONE[1]:
        raise CellError(f"integrator1: the switch row ends at {row_right} nm, past its zone")

    # capbank plates rise from its top edge to the signal tracks
    for port in BANK_PORTS:
        rect = _pins(bank, bank_x)[port]
        x, y = (rect.x0 + rect.x1) // 2, rect.y1 - 250
        low = "met2" if rect.layer == "met2" else "met3"
        pads = stack(drawing, x, y, low, "met4" if low == "met3" else "met3", keepout, land=low == "met2")
        signal.riser(BANK_NETS.get(port, port), x, y, [pads["met3"].box])

    # phi1 and phi2 rise from the gate tracks beside the row, to reach cmfb_sc
    for net, x in (("phi1", bank_x + ZONE[0] - 1300), ("phi2", row_right + 800)):
        pads = gates.tap(net, x)
        signal.riser(net, x, gates.y(net), [pads["met3"].box])

    # ---- cmfb_sc and the channel above it ---------------------------------
    cmfb_x = snap(centre - cmfb.bbox()[2] // 2)
    cmfb_y = signal.far + GAP
    placed = drawing.instance("cmfb", cmfb, cmfb_x, cmfb_y, **{port: port for port in cmfb.ports})
    for rect in cmfb.flat_rects():
        keepout.add(rect.layer, transform(rect, placed).box)
    tracks = _pins(cmfb, cmfb_x, cmfb_y)
    upper = Channel(drawing, keepout, cmfb_y + cmfb.bbox()[3] + GAP, UPPER)

    # risers landing in the margins of cmfb_sc, from below and from above
    left = range(tracks["vcmo"].x0 + 400, tracks["vcmo"].x0 + cmfb_margin(), 10)
    right = range(tracks["vcmo"].x1 - 400, tracks["vcmo"].x1 - cmfb_margin(), -10)
    for channel, net, side in ((signal, "voutp", left), (signal, "vcmo", left), (signal, "phi1", left),
                               (upper, "vcmfb", left), (upper, "vdd", left),
                               (signal, "voutn", right), (signal, "phi2", right), (upper, "vbref", right)):
        land = tracks[net]
        y = (land.y0 + land.y1) // 2
        x = channel.riser_clear(net, side, y)
        stack(drawing, x, y, "met3", "met4", keepout)

    # signal nets that pass cmfb_sc on its left and right
    for net, side in (("sum_n", -1), ("sum_p", -1), ("voutp", -1), ("ibias", -1), ("voutn", 1)):
        start = cmfb_x - 600 if side < 0 else cmfb_x + cmfb.bbox()[2] + 600
        x = signal.riser_clear(net, range(start, start + side * 20000, side * 10), upper.y(net))
        upper.tap(net, x)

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

    def landing(net, pin, layer_low, candidates):
        """A clear place on the pin for a stack up to met4, met4 down to the OTA's foot, a riser on."""
        y = (pin.y0 + pin.y1) // 2
        checks = []
        for metal in ("met2", "met3"):
            if sky130.METALS.index(metal) >= sky130.METALS.index(layer_low):
                allowed = (pin.box,) if metal == layer_low else ()
                checks.append((metal, lambda x, m=metal: pad_box(x, y, 500 if m == "met3" else 370), allowed))
        track = upper.y(net)
        half = WIDTH["met3"] // 2
        path = [x for x in candidates
                if keepout.clear("met3", (x - half, track - half, x + half, foot + half), keepout.own.get(net, []))]
        x = free_x(amp_keepout, checks, path)
        stack(drawing, x, y, layer_low, "met4", keepout, land=True)
        wire(drawing, "met4", (x, y), (x, foot), keepout)
        upper.riser(net, x, foot)
        stack(drawing, x, foot, "met3", "met4", keepout)
        return x

    def span(pin, step=10):
        return range(pin.x0 + 300, pin.x1 - 300, step)

    taken = []

    def clear_of_taken(candidates):
        return [x for x in candidates if all(abs(x - other) >= 800 for other in taken)]

    for net, pin, low in (("voutp", amp_pins["voutn"], "met3"), ("voutn", amp_pins["voutp"], "met3"),
                          ("vbref", amp_pins["vbref"], "met3")):
        y = pin.y0 + 1000
        x = (pin.x0 + pin.x1) // 2
        stack(drawing, x, y, "met3", "met4", keepout)
        wire(drawing, "met4", (x, y), (x, foot), keepout)
        upper.riser(net, x, foot)
        stack(drawing, x, foot, "met3", "met4", keepout)
        taken.append(x)
    for net, pin in (("sum_p", amp_pins["vinp"]), ("sum_n", amp_pins["vinn"]),
                     ("vcmfb", amp_pins["vcmfb"]), ("ibias", amp_pins["ibias"])):
        taken.append(landing(net, pin, "met2", clear_of_taken(span(pin))))
    vdd_pin = amp_pins["vdd"]
    taken.append(landing("vdd", vdd_pin, "met1", clear_of_taken(span(vdd_pin))))

    upper_tracks = upper.draw()

    # ---- outer ring, vss bridges and the ports ------------------------------
    inner = grow(drawing.bbox(), 800)
    ring = draw_ring(drawing, "p", "vss", inner)
    outer = grow(inner, RING_WIDTH)
    edge = (outer[0] - sky130.IMPLANT_ENCLOSURE, outer[2] + sky130.IMPLANT_ENCLOSURE)
    half = WIDTH["met4"] // 2
    reach = {net: (edge[0] + half, max(gates.spans[net])) for net in GATES}
    signal_reach = {}
    for net in SIGNAL:
        xs = signal.spans[net]
        if net in PORTS and net not in LEFT:
            signal_reach[net] = (min(xs), edge[1] - half)
        else:
            signal_reach[net] = (min(xs), max(xs))
    gate_tracks = gates.draw(reach)
    signal_tracks = signal.draw(signal_reach)

    # each block's vss ring and the switch row's joined to the outer ring at both sides
    row_ring = _pins(for_role("sample"), bank_x + ZONE[0], row_y)["vss"]
    strips = [_pins(bank, bank_x, 0)["vss"], _pins(amp, amp_x, amp_y)["vss"],
              row_ring, Rect("met1", row_ring.x0, row_ring.y0, row_right - row_ring.x0, row_ring.y1)]
    for strip in strips[:3]:
        drawing.add("met1", outer[0], strip.y0, strip.x0 + RING_WIDTH, strip.y1)
    for strip in (strips[0], strips[1], strips[3]):
        drawing.add("met1", strip.x1 - RING_WIDTH, strip.y0, outer[2], strip.y1)

    # cmfb_sc's p+ ring lies inside its n-well ring, so its joins cross in met2
    vss = tracks["vss"]
    for x_ring, x_out in ((vss.x0 + RING_WIDTH // 2, outer[0] + RING_WIDTH // 2),
                          (vss.x1 - RING_WIDTH // 2, outer[2] - RING_WIDTH // 2)):
        y = cmfb_y + cmfb.bbox()[3] // 2
        for x in (x_ring, x_out):
            stack(drawing, x, y, "met1", "met2", keepout)
        wire(drawing, "met2", (x_ring, y), (x_out, y), keepout)

    pins = {net: rect for net, rect in {**signal_tracks, **gate_tracks}.items() if net in PORTS}
    pins["vdd"] = amp_pins["vdd"]
    pins["vss"] = ring["bottom"]
    for net in PORTS:
        use = {"vdd": "power", "vss": "ground"}.get(net, "signal")
        direction = "output" if net.startswith("vout") else "inout" if use != "signal" else "input"
        drawing.pin(net, pins[net], direction, use)

    # inner nets named for the benches' probes and the ring check
    for net in ("sum_p", "sum_n", "csout_p", "csout_n", "csin_p", "csin_n", "dac_p", "dac_n"):
        drawing.label(net, signal_tracks[net])
    for net in ("vcmfb", "vbref"):
        drawing.label(net, upper_tracks[net])
    return drawing.cell()

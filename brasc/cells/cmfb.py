# ----------------------------------------------------------------------
# cmfb.py   Switched-capacitor common-mode feedback of the integrator
# ----------------------------------------------------------------------
"""Cc joins each output to vcmfb.  Cm of each side holds VCMO less vbref
in phase 1 and lies beside Cc in phase 2.  Eight switches stand in one
row: gates fall to the phi1 and phi2 tracks below it, drains and sources
rise to the tracks above it, over which the four capacitors sit.  A p+
ring on vss and an n-well ring on vdd surround the cell.

Every track runs the cell's whole width.  The margins at both ends hold
no riser, so the cell above or below can land its own risers there.
"""

from brasc import sizing
from brasc.layout import sky130
from brasc.layout.draw import Drawing, cut_array, grow, snap
from brasc.layout.route import WIDTH, Channel, Keepout, stack, wire
from brasc.layout.shapes import CellError
from brasc.primitives.capmim import CA_NOMINAL, DW_NOMINAL
from brasc.primitives.guard import RING_WIDTH, draw_ring
from brasc.primitives.guardring import well_ring
from brasc.cells.switch import for_role, place_row

R = sky130.rule

PORTS = ("voutp", "voutn", "vcmfb", "vcmo", "vbref", "phi1", "phi2", "vdd", "vss")

# switches left to right: (instance, role, d, s, g)
SWITCHES = (
    ("vcmo_p", "cmfb_vcmo", "cmt_p", "vcmo",  "phi1"),
    ("out_p",  "cmfb_out",  "cmt_p", "voutp", "phi2"),
    ("bias_p", "cmfb_bias", "cmb_p", "vbref", "phi1"),
    ("ctrl_p", "cmfb_ctrl", "cmb_p", "vcmfb", "phi2"),
    ("ctrl_n", "cmfb_ctrl", "cmb_n", "vcmfb", "phi2"),
    ("bias_n", "cmfb_bias", "cmb_n", "vbref", "phi1"),
    ("out_n",  "cmfb_out",  "cmt_n", "voutn", "phi2"),
    ("vcmo_n", "cmfb_vcmo", "cmt_n", "vcmo",  "phi1"),
)

# capacitors left to right: (device, top plate, bottom plate)
CAPACITORS = (
    ("CM_P", "cmt_p", "cmb_p"),
    ("CC_P", "voutp", "vcmfb"),
    ("CC_N", "voutn", "vcmfb"),
    ("CM_N", "cmt_n", "cmb_n"),
)

# each output between its own side's Cm plates, vcmfb as far from one as the other
NORTH = ("cmt_p", "voutp", "cmb_p", "vbref", "vcmfb", "vcmo", "cmb_n", "voutn", "cmt_n", "vdd")
SOUTH = ("phi1", "phi2")

MARGIN     = 4000         # each end of the row, kept for the risers of the cell outside
SWITCH_GAP = 105          # between switch cells, so that capacitor risers pass between theirs
CAPM_CLEAR = 1400         # a riser of another net from capm, Magic's capm.11 and 60 nm
TRACK_GAP  = 600          # row or capacitor edge to the nearest track centre


def capm_side():
    """Side of a square capm whose kit capacitance is Cc (equal to Cm)."""
    if abs(sizing.CC - sizing.CM) > 1e-18:
        raise CellError("cmfb_sc: Cc and Cm differ, and the cell draws one unit for both")
    side = (sizing.CC / CA_NOMINAL) ** 0.5 - DW_NOMINAL
    return snap(round(side * 1000))


def cmfb_sc():
    drawing = Drawing("cmfb_sc")
    cells = {role: for_role(role) for _, role, *_ in SWITCHES}
    height = {cell.bbox()[3] for cell in cells.values()}
    if len(height) != 1:
        raise CellError("cmfb_sc: the switch cells differ in height")
    row_height = height.pop()
    width = {cell.bbox()[2] for cell in cells.values()}.pop()
    pitch = width + SWITCH_GAP

    # gate tracks below the row, which starts above them
    row_y = TRACK_GAP + len(SOUTH) * 800
    keepout = Keepout()
    south = Channel(drawing, keepout, row_y - TRACK_GAP + 400, SOUTH, direction=-1)
    north = Channel(drawing, keepout, row_y + row_height + TRACK_GAP - 400, NORTH)

    # switch row, its risers and the rings' top sides joined too
    row_right, _ = place_row(drawing, keepout, SWITCHES, MARGIN, row_y, SWITCH_GAP, north, south)
    ring = {pin.net: pin.rect for pin in cells["cmfb_vcmo"].pins}["vss"]
    for index in range(len(SWITCHES) - 1):
        x = MARGIN + index * pitch + width
        y = row_y + row_height - ring.y1
        drawing.add("met1", x - ring.x0 - 100, y, x + SWITCH_GAP + ring.x0 + 100, y + ring.height)

    # Capacitor risers come down between the switch risers: the passage
    # after switch k lies midway from its drain riser to the next source riser.
    pins = {pin.net: pin.rect for pin in cells["cmfb_vcmo"].pins}
    passage = snap((pins["d"].x1 + pitch + pins["s"].x0) // 2)
    side = capm_side()
    if (side + WIDTH["met3"]) // 2 + CAPM_CLEAR != pitch:
        raise CellError(f"cmfb_sc: a {side} nm capm does not put its top riser one switch pitch "
                        f"from its bottom riser")
    cap_y = north.far + TRACK_GAP + R("capm.3")
    for index, (device, top, bottom) in enumerate(CAPACITORS):
        centre = MARGIN + 2 * index * pitch + passage
        capm = (centre - side // 2, cap_y, centre - side // 2 + side, cap_y + side)
        drawing.add_box("capm", capm)
        plate = drawing.add_box("met3", grow(capm, R("capm.3")))
        keepout.add("met3", plate.box)
        cuts = cut_array(drawing, "via3", grow(capm, -R("capm.4")), R("via3.1"), R("via3.2"))
        top_pad = drawing.add_box("met4", grow(cuts, R("m4.3")))
        drawing.device(device, "cap_mim_m3_1", side, side, c0=top, c1=bottom)

        # bottom plate straight down, top plate out past capm.11 and down
        north.riser(bottom, centre, plate.y0, [plate.box])
        riser_x = centre + pitch
        stub_y = (capm[1] + capm[3]) // 2
        wire(drawing, "met4", ((top_pad.x0 + top_pad.x1) // 2, stub_y), (riser_x, stub_y), keepout)
        pads = stack(drawing, riser_x, stub_y, "met3", "met4", keepout)
        north.riser(top, riser_x, stub_y, [pads["met3"].box])

    # tracks: ports across the whole cell, inner nets over their risers
    core = (0, 0, row_right + MARGIN, cap_y + side + R("capm.3"))
    half = WIDTH["met4"] // 2
    full = (core[0] + half, core[2] - half)
    reach = {net: full for net in NORTH + SOUTH if net in PORTS}
    tracks = {**north.draw(reach), **south.draw(reach)}

    # vdd track down to the well ring, through a stack at its top side
    inner = grow(drawing.bbox(), 600)
    p_ring = draw_ring(drawing, "p", "vss", inner)
    p_outer = grow(inner, RING_WIDTH)
    n_ring = well_ring(drawing, grow(p_outer, R("difftap.11") + 20), "vdd")
    vdd_y = tracks["vdd"].y0 + WIDTH["met4"] // 2
    n_top = n_ring["top"]
    for x in (n_ring["left"].x0 + RING_WIDTH // 2, n_ring["right"].x0 + RING_WIDTH // 2):
        wire(drawing, "met4", (x, vdd_y), (full[0] if x < full[0] else full[1], vdd_y), keepout)
        wire(drawing, "met4", (x, vdd_y), (x, (n_top.y0 + n_top.y1) // 2), keepout)
        stack(drawing, x, (n_top.y0 + n_top.y1) // 2, "met1", "met4", keepout)

    # row rings to the p+ ring at both ends of the row
    for x0, x1 in ((p_ring["left"].x0, MARGIN + RING_WIDTH), (row_right - RING_WIDTH, p_ring["right"].x1)):
        drawing.add("met1", x0, row_y + 125, x1, row_y + 125 + RING_WIDTH)

    for net in PORTS:
        if net == "vss":
            drawing.pin(net, p_ring["bottom"], "inout", "ground")
        elif net == "vdd":
            drawing.pin(net, tracks[net], "inout", "power")
        else:
            drawing.pin(net, tracks[net], "input" if net.startswith("phi") else "inout")
    drawing.parameter("cc_ff", round(sizing.CC * 1e15, 2))
    drawing.parameter("cm_ff", round(sizing.CM * 1e15, 2))
    drawing.parameter("unit_um", side / 1000)
    return drawing.cell()

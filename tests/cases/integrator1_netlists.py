# ----------------------------------------------------------------------
# integrator1_netlists.py   Small extracted-style integrator1 netlists for caps
# ----------------------------------------------------------------------

import pathlib

from tests.cases.mim_netlists import L, UNIT, W, units_subckt  # noqa: F401

HERE = pathlib.Path(__file__).resolve().parent
EXTRACTED      = HERE / "integrator1_extracted.spice"
EXTRACTED_DR19 = HERE / "integrator1_extracted_dr19.spice"

PORTS = ("vinp", "vinn", "vrefp", "vrefn", "dp", "dn", "vcmi", "vcmo", "voutp", "voutn", "ibias",
         "phi1", "phi1d", "phi2", "phi2d", "rst", "vdd", "vss")
CHARGE = ("csin_p", "csout_p", "sum_p", "voutp", "csin_n", "csout_n", "sum_n", "voutn")

# each capacitor as (top, bottom, units)
CAPACITORS = (("csout_p", "csin_p", 1), ("sum_p", "voutp", 5),
              ("csout_n", "csin_n", 1), ("sum_n", "voutn", 5))

# some of the block's switches and OTA devices, which the bench reads and leaves out
TRANSISTORS = (
    "Xm0 csout_p phi2 sum_p vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.2 ps=1.8 w=0.72 l=0.15",
    "Xm1 csout_n phi2 sum_n vss sky130_fd_pr__nfet_01v8 w=0.72 l=0.15",
    "Xm2 xota_xa sum_p xota_ps xota_ps sky130_fd_pr__pfet_01v8 w=5.85 l=0.35",
    "Xm3 xota_xb sum_n xota_ps xota_ps sky130_fd_pr__pfet_01v8 w=5.85 l=0.35",
    "Xm4 xcmfb_cmb_p phi1 vbref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
)

# CMFB capacitors, on nets the bench counts as followers
CMFB = (
    "Xc0 voutp vcmfb sky130_fd_pr__cap_mim_m3_1 l=1.43 w=1.43",
    "Xc1 voutn vcmfb sky130_fd_pr__cap_mim_m3_1 l=1.43 w=1.43",
    "Xc2 xcmfb_cmt_p xcmfb_cmb_p sky130_fd_pr__cap_mim_m3_1 l=1.43 w=1.43",
    "Xc3 xcmfb_cmt_n xcmfb_cmb_n sky130_fd_pr__cap_mim_m3_1 l=1.43 w=1.43",
)

# a coupling from each virtual ground to a static net, a clock and a follower
BACKGROUND = (("sum_p", "xota_ps", 3.8e-15), ("sum_n", "xota_ps", 3.5e-15), ("csout_p", "phi1", 0.15e-15),
              ("sum_n", "phi2", 0.09e-15), ("sum_p", "vcmi", 1.0e-15), ("csout_n", "vdd", 0.4e-15))


def netlist(extra=(), pieces=False, reverse=False, ports=PORTS, name="integrator1"):
    """The block's capacitors, a coupling to vss on every charge net, a few devices and extra wiring lines.

    extra: (node, node, farad); pieces puts each Cs and Cint unit on a
    NET__n piece joined by a resistor, as an R+C extraction does; reverse
    swaps the nodes of every extra line.
    """
    text = units_subckt(name, CAPACITORS, ports, CHARGE, 6.5e-15, BACKGROUND + tuple(extra), pieces, reverse,
                        dummy=True)
    lines = text.splitlines()
    end = lines.index(f".ends {name}")
    lines[end:end] = list(TRANSISTORS + CMFB)
    return "\n".join(lines) + "\n"

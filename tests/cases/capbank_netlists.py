# ----------------------------------------------------------------------
# capbank_netlists.py   Small extracted-style capbank netlists for caps
# ----------------------------------------------------------------------

import pathlib

from tests.cases.mim_netlists import L, UNIT, W, units_subckt  # noqa: F401

HERE = pathlib.Path(__file__).resolve().parent
EXTRACTED      = HERE / "capbank_extracted.spice"
EXTRACTED_DR19 = HERE / "capbank_extracted_dr19.spice"

PORTS = ("csin_p", "csout_p", "sum_p", "out_p", "csin_n", "csout_n", "sum_n", "out_n", "vss")

# each capacitor as (top, bottom, units)
CAPACITORS = (("csout_p", "csin_p", 1), ("sum_p", "out_p", 5),
              ("csout_n", "csin_n", 1), ("sum_n", "out_n", 5))


def netlist(extra=(), pieces=False, reverse=False, ports=PORTS, name="capbank"):
    """The bank with its units, a coupling to vss on every net and extra wiring lines.

    extra: (node, node, farad); pieces puts each device on a NET__n piece
    joined by a resistor, as an R+C extraction does; reverse swaps the
    nodes of every extra line.
    """
    return units_subckt(name, CAPACITORS, ports, PORTS[:-1], 6.5e-15, extra, pieces, reverse, dummy=True)

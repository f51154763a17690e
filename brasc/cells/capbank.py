# ----------------------------------------------------------------------
# capbank.py   Cs and Cint of both integrator halves
# ----------------------------------------------------------------------
"""The bank is capmim_array_l under the integrator's net names, drawn by
the same code: one pattern, dummy ring, vss mesh and shielded tracks.  Each
half's Cs is one unit and its Cint five, so g1 = 0.2.  Top plates are the
charge-summing side, so Cs runs from csin (bottom) to csout (top) and Cint
from sum (top) to out (bottom).  Every plate bus runs on up its own column
between shields to the top edge, where integrator1 meets it.
"""

from brasc.primitives import capmim
from brasc.primitives.capmim import ArraySize, Capacitor, Trim

PATTERN = capmim.SIZES["l"].pattern
PORTS   = ("csin_p", "csout_p", "sum_p", "out_p", "csin_n", "csout_n", "sum_n", "out_n", "vss")

CAPACITORS = (Capacitor("S", "csout_p", "csin_p", "CSP"),
              Capacitor("I", "sum_p", "out_p", "CIP"),
              Capacitor("s", "csout_n", "csin_n", "CSN"),
              Capacitor("i", "sum_n", "out_n", "CIN"))

# In trial extractions of both forms with signoff extract, ending each slot
# track 0.3 um past its farthest stub took 22 % to 46 % off each plate's
# capacitance to vss.  A trial that widened the space to the shields by
# 0.15 um, not kept, took off only 2 % to 6 % more for 5 % more height, so
# the space stays m4.2.  The full form stays for the tests that compare them.
TRACKS = {
    "full":    None,
    "trimmed": Trim(overhang=300, space=capmim.SPACE),
}


def size(tracks="trimmed"):
    """The bank's ArraySize with full or trimmed slot tracks."""
    return ArraySize("capbank", PATTERN, CAPACITORS, "1:5, 1:5", PORTS, TRACKS[tracks], escape=True)


def capbank(tracks="trimmed"):
    return capmim.draw_array("capbank", size(tracks))

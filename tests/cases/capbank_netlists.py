# ----------------------------------------------------------------------
# capbank_netlists.py   Small extracted-style capbank netlists for caps
# ----------------------------------------------------------------------

import pathlib

from tests.cases.mim_netlists import L, UNIT, W  # noqa: F401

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
    lines = [f"* {name}, written by the test", f".subckt {name} {' '.join(ports)}"]
    number = 0
    for top, bottom, units in CAPACITORS:
        for unit in range(units):
            t, b = (f"{top}__{unit}", f"{bottom}__{unit}") if pieces else (top, bottom)
            lines.append(f"X{number} {t} {b} sky130_fd_pr__cap_mim_m3_1 l={L} w={W}")
            number += 1
            if pieces:
                lines.append(f"Rw{number}a {top} {t} 5.1")
                lines.append(f"Rw{number}b {bottom} {b} 4.9")
    lines.append(f"X{number} vss vss sky130_fd_pr__cap_mim_m3_1 l={L} w={W}")
    for index, net in enumerate(PORTS[:-1]):
        lines.append(f"Cv{index} {net} vss 6.5e-15")
    for index, (one, other, value) in enumerate(extra):
        if reverse:
            one, other = other, one
        lines.append(f"Cw{index} {one} {other} {value:.6e}")
    lines += [f".ends {name}", ""]
    return "\n".join(lines)

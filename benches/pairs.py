# ----------------------------------------------------------------------
# pairs.py   Extracted drain and gate capacitance of each pair side
# ----------------------------------------------------------------------

import os
import pathlib
import sys

# Run by path, this file would import whatever brasc is installed, which may
# be another checkout; the tree it sits in goes first instead.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from brasc.netlist import spice  # noqa: E402

PAIRS = ("diffpair_cc_s", "diffpair_cc_m", "diffpair_cc_l")
SIDES = ("da", "db", "ga", "gb")
LIMIT_FF = 0.05


class CapacitanceError(ValueError):
    """A netlist that no side capacitance can be read from."""


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def read_wiring(text):
    """Subcircuits as {name: (ports, [(node, node, farad)])} from a SPICE netlist.

    Kit devices and wiring resistors are passed over; any other element
    line, or a capacitor line that is not two nodes and a value, is refused.
    """
    try:
        found = spice.subcircuits(text)
    except ValueError as error:
        raise CapacitanceError(str(error)) from None

    circuits = {}
    for name, (ports, elements) in found.items():
        wiring = []
        for number, words in elements:
            keyword = words[0].lower()
            if keyword[0] == "c":
                if len(words) != 4:
                    raise CapacitanceError(f"line {number}: a capacitor needs two nodes and a value: "
                                           f"{' '.join(words)!r}")
                try:
                    value = spice.number(words[3])
                except ValueError as error:
                    raise CapacitanceError(f"line {number}: {error}") from None
                if value < 0:
                    raise CapacitanceError(f"line {number}: negative capacitance {words[3]}")
                wiring.append((words[1], words[2], value))
            elif keyword[0] not in "xr":
                raise CapacitanceError(f"line {number}: unexpected element {words[0]}")
        circuits[name] = (ports, wiring)
    return circuits


def net_of(node, ports):
    """The port that a node belongs to; an R+C extraction names a port's pieces PORT__x."""
    head = node.split("__")[0]
    return head if head in ports else node


# ----------------------------------------------------------------------
# Summing
# ----------------------------------------------------------------------

def side_capacitance(circuit, name="circuit"):
    """Total wiring capacitance on da, db, ga and gb, in fF.

    Every capacitor with one end on a net and the other end off it counts,
    so a coupling between da and db counts on both.
    """
    ports, wiring = circuit
    missing = [net for net in SIDES if net not in ports]
    if missing:
        raise CapacitanceError(f"{name} has no port {', '.join(missing)}")
    totals = dict.fromkeys(SIDES, 0.0)
    for one, other, farad in wiring:
        one, other = net_of(one, ports), net_of(other, ports)
        if one == other:
            continue
        for net in (one, other):
            if net in totals:
                totals[net] += farad * 1e15
    empty = [net for net, total in totals.items() if total == 0]
    if empty:
        raise CapacitanceError(f"{name} has no wiring capacitance on {', '.join(empty)}; "
                               "it is not an extracted netlist")
    return totals


def differences(totals):
    """Drain and gate difference, side A less side B, in fF."""
    return {"drain": totals["da"] - totals["db"], "gate": totals["ga"] - totals["gb"]}


def worst_difference(totals):
    """(kind, fF) of the larger difference by size."""
    return max(differences(totals).items(), key=lambda item: abs(item[1]))


def balanced(totals, limit=LIMIT_FF):
    return abs(worst_difference(totals)[1]) < limit


def pair_capacitances(text, pairs=PAIRS):
    """{pair: side totals} for each named pair in a netlist text."""
    circuits = read_wiring(text)
    absent = [pair for pair in pairs if pair not in circuits]
    if absent:
        raise CapacitanceError(f"the netlist holds no {', '.join(absent)}")
    return {pair: side_capacitance(circuits[pair], pair) for pair in pairs}


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def report(capacitances):
    lines = []
    for pair, totals in capacitances.items():
        size = pair.rsplit("_", 1)[1]
        for net in SIDES:
            lines.append(f"cap_{net}_{size}_ff = {totals[net]:.6g}")
        for kind, value in differences(totals).items():
            lines.append(f"cap_{kind}_diff_{size}_ff = {value:.6g}")
    return "\n".join(lines)


def main(path=None):
    path = path or os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("pairs: SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    path = pathlib.Path(path)
    try:
        if not path.is_file():
            raise CapacitanceError(f"{path}: no such file")
        print(report(pair_capacitances(path.read_text(errors="replace"))))
    except CapacitanceError as problem:
        print(f"pairs: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:2]))

# ----------------------------------------------------------------------
# caps.py   Integrator coefficient g1 from the extracted capacitor bank
# ----------------------------------------------------------------------
"""In phase 2 each half's csout and sum are joined at virtual ground while
csin steps and out answers, and vss and both virtual grounds stay put.  The
charge balance of the two virtual grounds then holds every capacitance that
moves charge, couplings between the halves included, which a sum over each
capacitor's own terminals would miss (DR19).  The capacitance between two
nets is every kit MIM device between them, at the corner's values, plus
every wiring capacitor between them.
"""

import os
import pathlib
import sys

# Run by path, this file would find no benches package and would import
# whatever brasc is installed; the tree it sits in goes first instead.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import caparrays  # noqa: E402
from benches.caparrays import BenchError  # noqa: E402

CELL         = "capbank"
HALVES       = ("p", "n")
VSS          = "vss"
LIMIT_HALVES = 0.3e-15        # F, largest coupling between the halves


def nets(half):
    """The four nets of one half: input plate, Cs top plate, summing node, output."""
    return {role: f"{role}_{half}" for role in ("csin", "csout", "sum", "out")}


PORTS = tuple(name for half in HALVES for name in nets(half).values()) + (VSS,)


# ----------------------------------------------------------------------
# Capacitance
# ----------------------------------------------------------------------

def capacitance_matrix(circuit, ca, dw):
    """Devices and wiring between every two ports, {(net, net): (devices F, wiring F)}.

    Each pair is keyed both ways.  A device with both plates on one net
    moves no charge and is left out.
    """
    ports, devices, _ = circuit
    missing = [port for port in PORTS if port not in ports]
    if missing:
        raise BenchError(f"port {missing[0]} is missing")

    parts = {}
    for one, other, w, l, multiplier in devices:
        a, b = caparrays.net(one), caparrays.net(other)
        for name in (a, b):
            if name not in ports:
                raise BenchError(f"a MIM device reaches {name}, which is no port")
        if a != b:
            device, wiring = parts.get((a, b), (0.0, 0.0))
            parts[(a, b)] = parts[(b, a)] = (device + ca * (w + dw) * (l + dw) * multiplier, wiring)
    for (a, b), value in caparrays.coupling_matrix(circuit).items():
        device, wiring = parts.get((a, b), (0.0, 0.0))
        parts[(a, b)] = parts[(b, a)] = (device, wiring + value)
    return parts


def between(parts, one, other):
    """Total capacitance between two nets in F."""
    return sum(parts.get((one, other), (0.0, 0.0)))


def towards(parts, group, other):
    """Capacitance from a set of joined nets to one net."""
    return sum(between(parts, name, other) for name in group)


# ----------------------------------------------------------------------
# Coefficients
# ----------------------------------------------------------------------

def balance(parts):
    """Charge-balance terms of each virtual ground, {h: (to csin_h, to csin_o, to out_h, to out_o)}."""
    terms = {}
    for half, other in (("p", "n"), ("n", "p")):
        own, opposite = nets(half), nets(other)
        ground = (own["csout"], own["sum"])
        terms[half] = (towards(parts, ground, own["csin"]), towards(parts, ground, opposite["csin"]),
                       towards(parts, ground, own["out"]), towards(parts, ground, opposite["out"]))
    return terms


def g1_halves(terms):
    """Each half's coefficient under differential drive, {h: g1}."""
    found = {}
    for half, (input_own, input_other, output_own, output_other) in terms.items():
        feedback = output_own - output_other
        if feedback <= 0:
            raise BenchError(f"half {half}: the feedback capacitance is {feedback * 1e15:.4f} fF, not positive")
        found[half] = (input_own - input_other) / feedback
    return found


def g1_differential(terms):
    """-(dO_p - dO_n) from both balance equations with dI_p = +1/2 and dI_n = -1/2."""
    (pi_p, pi_n, po_p, po_n), (ni_n, ni_p, no_n, no_p) = terms["p"], terms["n"]
    right_p = -(pi_p * 0.5 - pi_n * 0.5)
    right_n = -(ni_p * 0.5 - ni_n * 0.5)
    determinant = po_p * no_n - po_n * no_p
    if determinant <= 0:
        raise BenchError(f"the balance equations have a determinant of {determinant:.4e} F2, not positive")
    out_p = (right_p * no_n - po_n * right_n) / determinant
    out_n = (po_p * right_n - right_p * no_p) / determinant
    return -(out_p - out_n)


def coupling_halves(parts):
    """Largest capacitance between a net of half p and a net of half n, with the pair."""
    pairs = [(between(parts, one, other), one, other)
             for one in nets("p").values() for other in nets("n").values()]
    return max(pairs)


def own_capacitors(parts):
    """Each half's Cs and Cint as (name, plate, plate, devices F, wiring F)."""
    rows = []
    for half in HALVES:
        own = nets(half)
        for label, bottom, top in (("Cs", own["csin"], own["csout"]), ("Cint", own["out"], own["sum"])):
            device, wiring = parts.get((bottom, top), (0.0, 0.0))
            if device <= 0:
                raise BenchError(f"no MIM device lies between {bottom} and {top}")
            rows.append((f"{label} {half}", bottom, top, device, wiring))
    return rows


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def matrix_lines(parts):
    """The capacitance matrix in fF, devices and wiring together, a comment line per net."""
    return caparrays.table_lines("capacitance between ports, devices and wiring", PORTS,
                                 lambda row, column: between(parts, row, column))


def run(netlist, header, out=print):
    """Judges the netlist and prints the figures; returns {'g1': {h: value}, 'g1_diff': value, ...}."""
    circuits = caparrays.read_netlist(caparrays.read_text(netlist))
    if CELL not in circuits:
        raise BenchError(f"the netlist holds no subcircuit {CELL}")
    ca, dw = caparrays.model_parameters(header)

    # everything is judged before anything is printed, so a failed run prints no figure
    parts = capacitance_matrix(circuits[CELL], ca, dw)
    capacitors = own_capacitors(parts)
    terms = balance(parts)
    g1 = g1_halves(terms)
    g1_diff = g1_differential(terms)
    worst, one, other = coupling_halves(parts)
    if worst > LIMIT_HALVES:
        raise BenchError(f"{one} and {other} couple {worst * 1e15:.4f} fF, over the "
                         f"{LIMIT_HALVES * 1e15:.1f} fF allowed between the halves")

    out(f"* models: sw_cap_mim_ca {ca:.4e} F/um2, sw_cap_mim_dw {dw:.4f} um")
    for line in matrix_lines(parts):
        out(line)
    for label, bottom, top, device, wiring in capacitors:
        out(f"* {label} {bottom}/{top}: devices {device * 1e15:.4f} fF, wiring {wiring * 1e15:.4f} fF")
    for half in HALVES:
        out(f"* half {half}")
        out(f"g1 = {g1[half]:.6f}")
    out(f"g1_diff = {g1_diff:.6f}")
    out(f"* largest coupling between the halves: {one} to {other}")
    out(f"coupling_halves_ff = {worst * 1e15:.6f}")
    return {"g1": g1, "g1_diff": g1_diff, "coupling_halves_ff": worst * 1e15, "parts": parts}


def main():
    return caparrays.command("caps", run)


if __name__ == "__main__":
    sys.exit(main())

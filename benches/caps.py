# ----------------------------------------------------------------------
# caps.py   Integrator coefficient g1 from the extracted integrator1
# ----------------------------------------------------------------------
"""The coefficient g1 of each half comes from the charge balance of its
virtual ground, which holds every capacitance that moves charge, couplings
between the halves included, where a sum over each capacitor's own
terminals would miss them (DR19).  The capacitance between two nets is
every kit MIM device between them, at the corner's values, plus every
wiring capacitor between them.  The block's transistors carry their
capacitance in the kit models, so the netlist holds none of it.

The two nets of a virtual ground balance over different spans.  csout is
held at VCMI until phi1 falls and joins sum in phase 2, so its charge
balances from the sample instant to the end of the transfer, over which
csin steps from the input to the DAC level.  sum floats in both phases,
the OTA holding it at virtual ground through Cint, so its charge balances
over a whole cycle, from the end of one transfer to the end of the next.
Over a cycle csin returns to its DAC level, so a coupling from csin to sum
carries no input charge and adds charge only when the DAC decision
changes.  g1 therefore takes the input plates through csout alone, and the
outputs, which move by the cycle's step over either span, through both.

Every other net of the block is sorted by what it does over those spans,
and a net the bench cannot place fails the run.

- Static nets hold one voltage and act as vss: supplies, references,
  VCMI, VCMO, vbref, ibias, the OTA's bias nodes, rst (low while the block
  integrates) and the inputs (held over a cycle, as in every bench).
- DAC nets (dac_p, dac_n, dp, dn) are set in the middle of phase 1, so they
  are static for csout, and move sum's charge only when the decision
  changes, as csin does.
- Clocks (phi1, phi1d, phi2, phi2d) switch between the sample and the end
  of the transfer by the same step every cycle, a fixed offset through
  csout, and are back where they were after a cycle, so nothing through sum.
- Followers are the OTA's signal nodes, its tail, vcmfb and the CMFB
  capacitor plates.  The tail and the CMFB nets move with the common mode
  only, which the virtual grounds and the CMFB hold, and the cascode nodes
  move by the output over the cascode's gain.  They are taken as static.

The capacitance from csout and from sum to each class, and to each clock
and follower, is printed for both halves.

The OTA's input pair and the summing-node wiring couple the two summing
nodes, and the outputs couple to each other.  Both summing nodes sit at
virtual ground and both outputs are driven, so such couplings move no
charge into a summing node.  Every coupling between the halves is printed
with what it moves, and the bench fails one that moves charge into a
summing node above 0.3 fF: the other half's csin to this half's csout
(input charge), the other half's output to this half's csout or sum
(output charge), and the other half's csin or DAC node to this half's sum
(charge on each change of the DAC decision).
"""

import pathlib
import sys

# Run by path, this file would find no benches package and would import
# whatever brasc is installed; the tree it sits in goes first instead.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import caparrays  # noqa: E402
from benches.caparrays import BenchError  # noqa: E402

CELL         = "integrator1"
HALVES       = ("p", "n")
LIMIT_HALVES = 0.3e-15        # F, largest coupling between the halves that moves charge

PORTS = ("vinp", "vinn", "vrefp", "vrefn", "dp", "dn", "vcmi", "vcmo", "voutp", "voutn", "ibias",
         "phi1", "phi1d", "phi2", "phi2d", "rst", "vdd", "vss")

TRANSISTORS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")

STATIC    = ("vss", "vdd", "vcmi", "vcmo", "vrefp", "vrefn", "vbref", "ibias",
             "xota_vbp", "xota_vcn", "xota_stack1", "xota_stack2", "vinp", "vinn", "rst")
DECISION  = ("dac_p", "dac_n", "dp", "dn")
CLOCKS    = ("phi1", "phi1d", "phi2", "phi2d")
FOLLOWERS = ("xota_ps", "xota_xa", "xota_xb", "xota_ya", "xota_yb", "vcmfb",
             "xcmfb_cmt_p", "xcmfb_cmt_n", "xcmfb_cmb_p", "xcmfb_cmb_n")


def nets(half):
    """The four charge nets of one half: input plate, Cs top plate, summing node, output."""
    return {"csin": f"csin_{half}", "csout": f"csout_{half}", "sum": f"sum_{half}", "out": f"vout{half}"}


def half_nets(half):
    """Every net that belongs to one half, for the list of couplings between the halves."""
    return tuple(nets(half).values()) + (f"dac_{half}", f"vin{half}", f"xcmfb_cmt_{half}", f"xcmfb_cmb_{half}")


CHARGE = tuple(name for half in HALVES for name in nets(half).values())
KNOWN  = CHARGE + STATIC + DECISION + CLOCKS + FOLLOWERS


# ----------------------------------------------------------------------
# Capacitance
# ----------------------------------------------------------------------

def capacitance_matrix(circuit, ca, dw):
    """Devices and wiring between every two nets, {(net, net): (devices F, wiring F)}.

    Each pair is keyed both ways.  A device with both plates on one net
    moves no charge and is left out.
    """
    ports, devices, wiring = circuit
    missing = [port for port in PORTS if port not in ports]
    if missing:
        raise BenchError(f"port {missing[0]} is missing")
    found = {caparrays.net(node) for one, other, *_ in devices + wiring for node in (one, other)}
    unknown = sorted(found - set(KNOWN))
    if unknown:
        raise BenchError(f"net {unknown[0]} is none the bench can place as charge, static, DAC, clock or follower")
    absent = [name for name in CHARGE if name not in found]
    if absent:
        raise BenchError(f"net {absent[0]} is missing")

    parts = {}
    for one, other, w, l, multiplier in devices:
        a, b = caparrays.net(one), caparrays.net(other)
        if a != b:
            device, wires = parts.get((a, b), (0.0, 0.0))
            parts[(a, b)] = parts[(b, a)] = (device + ca * (w + dw) * (l + dw) * multiplier, wires)
    for one, other, value in wiring:
        a, b = caparrays.net(one), caparrays.net(other)
        if a != b:
            device, wires = parts.get((a, b), (0.0, 0.0))
            parts[(a, b)] = parts[(b, a)] = (device, wires + value)
    return parts


def between(parts, one, other):
    """Total capacitance between two nets in F."""
    return sum(parts.get((one, other), (0.0, 0.0)))


def towards(parts, group, other):
    """Capacitance from a set of joined nets to one net."""
    return sum(between(parts, name, other) for name in group)


def ground(half):
    """The two nets joined at one half's virtual ground in phase 2."""
    own = nets(half)
    return own["csout"], own["sum"]


# ----------------------------------------------------------------------
# Coefficients
# ----------------------------------------------------------------------

def balance(parts):
    """Charge-balance terms of each virtual ground, {h: (to csin_h, to csin_o, to out_h, to out_o)}.

    The input plates reach the balance through csout only, the outputs
    through csout and sum.
    """
    terms = {}
    for half, other in (("p", "n"), ("n", "p")):
        own, opposite = nets(half), nets(other)
        joined = ground(half)
        terms[half] = (between(parts, own["csout"], own["csin"]), between(parts, own["csout"], opposite["csin"]),
                       towards(parts, joined, own["out"]), towards(parts, joined, opposite["out"]))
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


def moves_charge(one, other):
    """What a coupling between the halves moves into a summing-node net, as 'kind into net', or None."""
    for grounded, driven in ((one, other), (other, one)):
        for half, opposite in (("p", "n"), ("n", "p")):
            own, far = nets(half), nets(opposite)
            if grounded == own["csout"] and driven == far["csin"]:
                return f"input charge into {grounded}"
            if grounded in ground(half) and driven == far["out"]:
                return f"output charge into {grounded}"
            if grounded == own["sum"] and driven in (far["csin"], f"dac_{opposite}"):
                return f"charge on each DAC change into {grounded}"
    return None


def couplings_halves(parts):
    """Every nonzero coupling between the halves as (F, p net, n net, what it moves or None)."""
    found = [(between(parts, one, other), one, other, moves_charge(one, other))
             for one in half_nets("p") for other in half_nets("n")]
    return sorted((row for row in found if row[0] > 0), key=lambda row: (-row[0], row[1], row[2]))


def worst_couplings(rows):
    """Largest coupling that moves charge and largest that moves none, each as (F, p net, n net)."""
    moving = [row[:3] for row in rows if row[3]] or [(0.0, "-", "-")]
    inert = [row[:3] for row in rows if not row[3]] or [(0.0, "-", "-")]
    return max(moving), max(inert)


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


def ground_classes(parts, half):
    """Capacitance from csout and from sum of one half to each class of net, [(class, csout F, sum F)]."""
    other = "n" if half == "p" else "p"
    own, opposite = nets(half), nets(other)
    classes = {"own input plate": (own["csin"],), "own output": (own["out"],),
               "other half's input plate": (opposite["csin"],), "other half's output": (opposite["out"],),
               "other virtual ground": ground(other), "DAC nets": DECISION, "static nets": STATIC,
               "clocks": CLOCKS, "followers": FOLLOWERS}
    return [(label, sum(between(parts, own["csout"], name) for name in members),
             sum(between(parts, own["sum"], name) for name in members)) for label, members in classes.items()]


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def matrix_lines(parts):
    """The capacitance among the charge nets in fF, devices and wiring together, a comment line per net."""
    return caparrays.table_lines("capacitance among the charge nets, devices and wiring", CHARGE,
                                 lambda row, column: between(parts, row, column))


def ground_lines(parts):
    """Each half's csout and sum capacitance by class, then to each clock and follower."""
    lines = []
    for half in HALVES:
        own = nets(half)
        lines.append(f"{'* virtual ground of half ' + half + ', fF':<42}{own['csout']:>10}{own['sum']:>10}")
        for label, to_csout, to_sum in ground_classes(parts, half):
            lines.append(f"*   {label:<38}{to_csout * 1e15:10.4f}{to_sum * 1e15:10.4f}")
        for name in CLOCKS + FOLLOWERS:
            lines.append(f"*   {name:<38}{between(parts, own['csout'], name) * 1e15:10.4f}"
                         f"{between(parts, own['sum'], name) * 1e15:10.4f}")
    return lines


def coupling_lines(rows):
    """Every coupling between the halves, largest first, with what it moves into a summing node."""
    lines = ["* couplings between the halves, fF"]
    for value, one, other, moved in rows:
        reading = f"moves {moved}" if moved else "moves no charge into a summing node"
        lines.append(f"*   {one:<14}{other:<14}{value * 1e15:10.4f}  {reading}")
    return lines


def run(netlist, header, out=print):
    """Judges the netlist and prints the figures; returns {'g1': {h: value}, 'g1_diff': value, ...}."""
    circuits = caparrays.read_netlist(caparrays.read_text(netlist), TRANSISTORS)
    if CELL not in circuits:
        raise BenchError(f"the netlist holds no subcircuit {CELL}")
    ca, dw = caparrays.model_parameters(header)

    # everything is judged before anything is printed, so a failed run prints no figure
    parts = capacitance_matrix(circuits[CELL], ca, dw)
    capacitors = own_capacitors(parts)
    terms = balance(parts)
    g1 = g1_halves(terms)
    g1_diff = g1_differential(terms)
    rows = couplings_halves(parts)
    (moving, one, other), (inert, inert_one, inert_other) = worst_couplings(rows)
    if moving > LIMIT_HALVES:
        raise BenchError(f"{one} and {other} couple {moving * 1e15:.4f} fF, which moves charge into a "
                         f"summing node, over the {LIMIT_HALVES * 1e15:.1f} fF allowed between the halves")

    out(f"* models: sw_cap_mim_ca {ca:.4e} F/um2, sw_cap_mim_dw {dw:.4f} um")
    for line in matrix_lines(parts) + ground_lines(parts) + coupling_lines(rows):
        out(line)
    for label, bottom, top, device, wiring in capacitors:
        out(f"* {label} {bottom}/{top}: devices {device * 1e15:.4f} fF, wiring {wiring * 1e15:.4f} fF")
    for half in HALVES:
        out(f"* half {half}")
        out(f"g1 = {g1[half]:.6f}")
    out(f"g1_diff = {g1_diff:.6f}")
    out(f"* largest coupling between the halves that moves charge: {one} to {other}")
    out(f"coupling_charge_ff = {moving * 1e15:.6f}")
    out(f"* largest coupling between the halves that moves none: {inert_one} to {inert_other}")
    out(f"coupling_inert_ff = {inert * 1e15:.6f}")
    return {"g1": g1, "g1_diff": g1_diff, "coupling_charge_ff": moving * 1e15,
            "coupling_inert_ff": inert * 1e15, "parts": parts}


def main():
    return caparrays.command("caps", run)


if __name__ == "__main__":
    sys.exit(main())

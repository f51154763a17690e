# ----------------------------------------------------------------------
# noise.py   Sampled thermal noise of the first integrator per cycle
# ----------------------------------------------------------------------
"""Per cycle, the integrator's state is the charge on its summing-node
side, and two charges on the Cs top-plate net csout set the noise that
enters it.

Phase 1 ends when phi1 opens the sample switch.  csout then holds a frozen
charge Q1, and all of its noise reaches Cint in the next phase 2.  In
phase 2, csout and the summing node share a charge that no other path
reaches.  When phi2 opens the transfer switch, the charge that csout keeps,
Q2, leaves the integrator, and its noise is the phase 2 noise.  Noise that
moves between Cint and the summing node's own capacitance stays on the
summing node and is no error of the cycle.  Q1 and Q2 come from different
phases, so they are independent, and a differential input that would put
the same charge on Cs has

    sigma_sample^2 = (var(Q1p - Q1n) + var(Q2p - Q2n)) / Cs^2

with Cs the mean of the halves.  Equation 3.15 of the reference turns this
into the input noise of a conversion, sigma_in^2 = sigma_sample^2 W / M.
Each half holds kT Cs times its noise factors, as in equation 5.32, so
F_sampling = var(Q1p - Q1n) / 2 kT Cs and F_transfer = var(Q2p - Q2n) / 2 kT Cs.

The charge on a net is the sum, over every capacitor with one terminal on
a piece of that net and the other elsewhere, of C times the voltage from
the piece to the other terminal.  The wiring of a net moves charge between
its pieces and leaves that sum alone, so the wiring's own thermal noise,
which a voltage probe at a labelled net reads as a floor without end,
drops out, and the charge's density falls off above the switch poles.  The
deck reads the sum through a behavioural source, which is noiseless and
loads nothing.

The netlist holds no transistor capacitance, so the switches' own charge
at csout, which lives in the kit models, is left out.  At tt on the
extracted block the drain junctions of the sample and transfer switches
add 1.1 fF to each csout, and the closed switch's channel 0.3 fF in phase 1
and 1.0 fF in phase 2, against the 47 fF to 54 fF that the probe counts
there (ngspice capbd and cdd at each operating point).

A subcircuit of the netlist that the block instantiates is flattened into
it, so the schematic views, where the capacitors lie inside capbank, give
the same probe as an extraction that lists them in the block.
"""

import math
import os
import pathlib
import re
import sys

# Run by path, this file would find no benches package and would import
# whatever brasc is installed; the tree it sits in goes first instead.
ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import caparrays, caps, ngspice  # noqa: E402
from benches.caparrays import BenchError  # noqa: E402
from brasc.model.isd import CYCLES, worsening_factor  # noqa: E402
from brasc.netlist import spice  # noqa: E402

TEMPLATE  = ROOT / "benches" / "noise.sp"
MARKER    = "* charge probe"
INSTANCE  = "xintegrator"
CELL      = caps.CELL
HALVES    = caps.HALVES

BOLTZMANN = 1.380649e-23      # J/K
ZERO_C    = 273.15            # K
FEMTO     = 1e-15             # the probe's volt is a femtocoulomb

OCM_LIMIT = 0.010             # V, output common mode against VCMO
SUM_LIMIT = 0.020             # V, each summing node against VCMI

PHASES     = ("sampling", "transfer")
VARIANCES  = {phase: f"{phase}_charge_var_fc2" for phase in PHASES}
OPERATING  = ("ocm_v", "sum_p_v", "sum_n_v", "vcmfb_v", "vod_mv")


# ----------------------------------------------------------------------
# Capacitors of the block
# ----------------------------------------------------------------------

def instance_nets(template):
    """The template's nets on each port of the block, ground as 0."""
    statements = []
    for line in template.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and statements:
            statements[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            statements.append(stripped)
    found = [words for words in (statement.split() for statement in statements)
             if words[0].lower() == INSTANCE and words[-1].lower() == CELL]
    if len(found) != 1:
        raise BenchError(f"the deck template holds {len(found)} instances {INSTANCE} of {CELL}, not one")
    nets = found[0][1:-1]
    if len(nets) != len(caps.PORTS):
        raise BenchError(f"{INSTANCE} joins {len(nets)} nets, and {CELL} has {len(caps.PORTS)} ports")
    return {port: ("0" if net.lower() in ("0", "gnd") else net.lower()) for port, net in zip(caps.PORTS, nets)}


def flat_capacitors(circuits, nets, ca, dw):
    """Every capacitor of the block as (node, net, node, net, F), subcircuits flattened.

    A node is its ngspice name in the deck; a net is the block's net that
    it is a piece of, or the node itself inside a subcircuit.
    """
    if CELL not in circuits:
        raise BenchError(f"the netlist holds no subcircuit {CELL}")
    ports = [port.lower() for port in circuits[CELL][0]]
    if ports != list(caps.PORTS):
        raise BenchError(f"{CELL} has the ports {' '.join(ports)}, not {' '.join(caps.PORTS)}")
    outer = [(nets[port], port) for port in caps.PORTS]
    return _walk(circuits, CELL, f"{INSTANCE}.", outer, ca, dw, (CELL,))


def _walk(circuits, name, prefix, outer, ca, dw, parents):
    ports, elements = circuits[name]
    mapping = dict(zip((port.lower() for port in ports), outer))

    def place(node):
        node = node.lower()
        if node in mapping:
            return mapping[node]
        if name == CELL:
            return f"{prefix}{node}", caparrays.net(node)
        return f"{prefix}{node}", f"{prefix}{node}"

    found = []
    for line_number, words in elements:
        keyword, where = words[0].lower(), f"{name} line {line_number}"
        nodes = [word for word in words[1:] if "=" not in word]
        settings = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if keyword.startswith("c"):
            if len(words) != 4:
                raise BenchError(f"{where}: a capacitor line needs two nodes and a value: {' '.join(words)!r}")
            found.append((*place(words[1]), *place(words[2]), caparrays.number(words[3])))
        elif keyword.startswith("r"):
            if len(words) != 4:
                raise BenchError(f"{where}: a resistor line needs two nodes and a value: {' '.join(words)!r}")
            caparrays.number(words[3])
        elif keyword.startswith("x") and nodes:
            model = nodes[-1].lower()
            if model in caps.TRANSISTORS:
                if len(nodes) != 5:
                    raise BenchError(f"{where}: a transistor needs four nodes: {' '.join(words)!r}")
            elif model == caparrays.MODEL:
                if len(nodes) != 3 or "w" not in settings or "l" not in settings or set(settings) - {"w", "l", "m"}:
                    raise BenchError(f"{where}: a MIM device needs two nodes, w and l: {' '.join(words)!r}")
                w, l, m = (caparrays.number(settings.get(key, "1")) for key in ("w", "l", "m"))
                if not (w > 0 and l > 0 and m > 0):
                    raise BenchError(f"{where}: sizes must be positive: {' '.join(words)!r}")
                found.append((*place(nodes[0]), *place(nodes[1]), ca * (w + dw) * (l + dw) * m))
            elif model in circuits and model not in parents:
                inner = circuits[model][0]
                if settings or len(nodes) - 1 != len(inner):
                    raise BenchError(f"{where}: {model} takes {len(inner)} nodes and no parameters: "
                                     f"{' '.join(words)!r}")
                found += _walk(circuits, model, f"{prefix}{words[0].lower()}.", [place(node) for node in nodes[:-1]],
                               ca, dw, parents + (model,))
            else:
                raise BenchError(f"{where}: {model} is neither a subcircuit of the netlist nor a device "
                                 f"the bench knows")
        else:
            raise BenchError(f"{where}: cannot read {' '.join(words)!r}")
    return found


def subcircuits(text):
    """Subcircuits by lower-case name, {name: (ports, [(line, words)])}."""
    try:
        found = spice.subcircuits(text)
    except ValueError as error:
        raise BenchError(str(error)) from None
    return {name.lower(): body for name, body in found.items()}


# ----------------------------------------------------------------------
# Charge probe
# ----------------------------------------------------------------------

def charge_terms(capacitors, net):
    """Each half's charge as {(own node, other node): F}, summed over parallel capacitors."""
    terms = {}
    for one, one_net, other, other_net, value in capacitors:
        if one_net == other_net:
            continue
        if one_net == net:
            terms[(one, other)] = terms.get((one, other), 0.0) + value
        elif other_net == net:
            terms[(other, one)] = terms.get((other, one), 0.0) + value
    return terms


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def charge_expression(terms):
    """C (v(own) - v(other)) over every term, in coulombs."""
    parts = []
    for (own, other), value in sorted(terms.items()):
        difference = voltage(own) if other == "0" else f"({voltage(own)} - {voltage(other)})"
        parts.append(f"{value:.6e} * {difference}")
    return " + ".join(parts)


def probe(capacitors):
    """The B source reading (Q_p - Q_n) in fC, and {h: (Cs F, all capacitance on csout F)}."""
    sums, sizes = {}, {}
    for half in HALVES:
        own = caps.nets(half)
        terms = charge_terms(capacitors, own["csout"])
        if not terms:
            raise BenchError(f"no capacitor has a terminal on {own['csout']}")
        cs = sum(value for one, one_net, other, other_net, value in capacitors
                 if {one_net, other_net} == {own["csin"], own["csout"]})
        if cs <= 0:
            raise BenchError(f"no capacitance lies between {own['csin']} and {own['csout']}")
        sums[half], sizes[half] = charge_expression(terms), (cs, sum(terms.values()))
    words = f"(({sums['p']}) - ({sums['n']})) / {FEMTO:g}".split(" ")

    # continuation lines of about 100 characters, split between words
    lines, line = [], "Bq qdiff 0 V ="
    for word in words:
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    return "\n".join(lines + [line]), sizes


def deck(template, netlist, header, capacitors):
    """The template with its marker line replaced by the probe, after the header and the cells."""
    lines = template.splitlines()
    marked = [index for index, line in enumerate(lines) if line.strip().lower() == MARKER]
    if len(marked) != 1:
        raise BenchError(f"the deck template holds the line '{MARKER}' {len(marked)} times, not once")
    source, sizes = probe(capacitors)
    lines[marked[0]] = source
    text = "\n".join([lines[0], f".include {pathlib.Path(header).resolve()}",
                      f".include {pathlib.Path(netlist).resolve()}", *lines[1:]]) + "\n"
    return text, sizes


# ----------------------------------------------------------------------
# Deck output
# ----------------------------------------------------------------------

def printed_once(text, name):
    """The one number printed as 'name = number'."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S*)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"the deck prints {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} = {found[0]} is not finite")
    return value


def read_output(text):
    """({phase: charge variance in C^2}, {phase: {name: value}}) from the deck's log."""
    variances, points = {}, {}
    for phase in PHASES:
        value = printed_once(text, VARIANCES[phase])
        if value <= 0:
            raise BenchError(f"{VARIANCES[phase]} = {value:g} is not a positive variance")
        variances[phase] = value * FEMTO ** 2
        points[phase] = {name: printed_once(text, f"{phase}_{name}") for name in OPERATING}
    return variances, points


def template_levels(template):
    """VCMI and VCMO as the template's .param lines set them."""
    found = {}
    for name in ("vcmi", "vcmo"):
        values = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)\s*$", template)
        if len(values) != 1:
            raise BenchError(f"the deck template sets {name} {len(values)} times, not once")
        found[name] = caparrays.number(values[0])
    return found["vcmi"], found["vcmo"]


def check_operating_points(points, vcmi, vcmo):
    """Fail the run where the output common mode or a summing node strays."""
    for phase, found in points.items():
        stray = abs(found["ocm_v"] - vcmo)
        if stray > OCM_LIMIT:
            raise BenchError(f"in the {phase} arrangement the output common mode strays {stray * 1e3:.3f} mV "
                             f"from VCMO, more than {OCM_LIMIT * 1e3:g} mV")
        for half in HALVES:
            stray = abs(found[f"sum_{half}_v"] - vcmi)
            if stray > SUM_LIMIT:
                raise BenchError(f"in the {phase} arrangement sum_{half} strays {stray * 1e3:.3f} mV "
                                 f"from VCMI, more than {SUM_LIMIT * 1e3:g} mV")


def temperature(text):
    """Absolute temperature from SIGNOFF_TEMP in degrees C."""
    try:
        kelvin = float(text) + ZERO_C
    except (TypeError, ValueError):
        raise BenchError(f"SIGNOFF_TEMP = {text!r} is not a temperature") from None
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise BenchError(f"SIGNOFF_TEMP = {text} C is not above absolute zero")
    return kelvin


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def figures(variances, sizes, kelvin, cycles, worsening):
    """Equations 5.32 and 3.15 with the mean Cs of the halves."""
    kt = BOLTZMANN * kelvin
    cs = sum(sizes[half][0] for half in HALVES) / len(HALVES)
    csout = sum(sizes[half][1] for half in HALVES) / len(HALVES)
    sampling, transfer = variances["sampling"], variances["transfer"]
    sample = (sampling + transfer) / cs ** 2
    return {"input_uv":      1e6 * math.sqrt(sample * worsening / cycles),
            "sample_uv":     1e6 * math.sqrt(sample),
            "f_sampling":    sampling / (2 * kt * cs),
            "f_transfer":    transfer / (2 * kt * cs),
            "cs_ff":         cs / FEMTO,
            "csout_ff":      csout / FEMTO,
            "equipartition": sampling / (2 * kt * csout),
            "sampling_charge_var_fc2": sampling / FEMTO ** 2,
            "transfer_charge_var_fc2": transfer / FEMTO ** 2}


def simulate(text, folder):
    """Run the deck in the run's folder; return its log."""
    return ngspice.run(text, folder, "noise", "the noise deck")


def run(netlist, header, folder, temp, out=print, template=TEMPLATE, simulator=simulate):
    """Judges the run and prints the figures; returns them."""
    kelvin = temperature(temp)
    cycles, worsening = CYCLES, worsening_factor(CYCLES)
    template = pathlib.Path(template)
    if not template.is_file():
        raise BenchError(f"the deck template {template} is missing")
    template_text = template.read_text()
    vcmi, vcmo = template_levels(template_text)
    circuits = subcircuits(caparrays.read_text(netlist))
    ca, dw = caparrays.model_parameters(header)
    capacitors = flat_capacitors(circuits, instance_nets(template_text), ca, dw)
    text, sizes = deck(template_text, netlist, header, capacitors)
    variances, points = read_output(simulator(text, folder))

    # everything is judged before anything is printed, so a failed run prints no figure
    check_operating_points(points, vcmi, vcmo)
    values = figures(variances, sizes, kelvin, cycles, worsening)

    out(f"* models: sw_cap_mim_ca {ca:.4e} F/um2, sw_cap_mim_dw {dw:.4f} um")
    for half in HALVES:
        out(f"* half {half}: Cs {sizes[half][0] / FEMTO:.4f} fF, all capacitance on csout_{half} "
            f"{sizes[half][1] / FEMTO:.4f} fF")
    out(f"* T {kelvin:.2f} K, M {cycles}, W {worsening:.6f}")
    for phase in PHASES:
        for name in OPERATING:
            out(f"{phase}_{name} = {points[phase][name]:.7g}")
    for name, value in values.items():
        out(f"{name} = {value:.7g}")
    return values


def main():
    try:
        netlist, header = os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"]
        folder, temp = os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_TEMP"]
    except KeyError as missing:
        print(f"noise: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        run(netlist, header, folder, temp)
    except (BenchError, OSError, UnicodeError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

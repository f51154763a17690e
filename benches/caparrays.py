# ----------------------------------------------------------------------
# caparrays.py   Capacitance ratio error of the MIM unit arrays
# ----------------------------------------------------------------------
"""Reads the extracted netlists in $SIGNOFF_NETLIST and the corner's model
parameters through $SIGNOFF_HEADER, and prints one ratio_error_pct per array.

The capacitance of a capacitor is every kit MIM device between its two nets,
at the corner's sw_cap_mim_ca and sw_cap_mim_dw, plus every wiring capacitor
between those nets.  The top plates are the summing-node side, so wiring from
a plate to vss moves no charge between the capacitors and is left out, while
every wiring capacitor from a plate to another capacitor's net counts as
error.  Net pieces of an R+C extraction (NET__x) count as NET.
"""

import ast
import os
import pathlib
import re
import sys

# Run by path, this file would import whatever brasc is installed, which may
# be another checkout; the tree it sits in goes first instead.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from brasc.netlist import spice  # noqa: E402

MODEL = "sky130_fd_pr__cap_mim_m3_1"

# each array's capacitors as (top, bottom, weight), weights as in the architecture
ARRAYS = {
    "capmim_array_s": (("ta", "ba", 1), ("tb", "bb", 5)),
    "capmim_array_m": (("ta", "ba", 1), ("tb", "bb", 4), ("tc", "bc", 1)),
    "capmim_array_l": (("tsp", "bsp", 1), ("tip", "bip", 5), ("tsn", "bsn", 1), ("tin", "bin", 5)),
}

PARAMETERS = ("sw_cap_mim_ca", "sw_cap_mim_dw", "corner_factor", "process_mc_factor",
              "mc_pr_switch", "mc_mm_switch")

# the kit subcircuit's own lines, which the sum below reproduces
MODEL_FORM = (r"wc\s*=\s*\{w\s*\+\s*sw_cap_mim_dw\s*\*\s*1e6\}",
              r"lc\s*=\s*\{l\s*\+\s*sw_cap_mim_dw\s*\*\s*1e6\}",
              r"carea\s*=\s*\{sw_cap_mim_ca\s*\*\s*wc\s*\*\s*lc\s*\*")


class BenchError(Exception):
    """Input this bench cannot judge, which therefore fails the run."""


# ----------------------------------------------------------------------
# Numbers and expressions
# ----------------------------------------------------------------------

def number(text):
    """A SPICE number with an optional scale suffix."""
    try:
        return spice.number(text)
    except ValueError as error:
        raise BenchError(str(error)) from None


def evaluate(expression, known):
    """A kit parameter expression; random draws are zero once their switches are off."""
    text = expression.replace("{", "(").replace("}", ")").strip()
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise BenchError(f"cannot read the expression {expression!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            name = node.id.lower()
            if name not in known:
                raise BenchError(f"parameter {node.id} is not defined before {expression!r}")
            return known[name]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = walk(node.left), walk(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            return left / right
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) \
                and node.func.id.lower() in ("gauss", "agauss"):
            return 0.0
        raise BenchError(f"cannot evaluate {expression!r}")

    return walk(tree)


# ----------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------

def _statements(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    joined = []
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def _unquote(text):
    return text.strip().strip("'\"")


def _section(path, name):
    """The statements of one .lib section of a library file."""
    inside, found = False, []
    for statement in _statements(path):
        words = statement.split()
        if words[0].lower() == ".lib" and len(words) == 2 and words[1].lower() == name.lower():
            inside = True
        elif words[0].lower() == ".endl" and inside:
            return found
        elif inside:
            found.append(statement)
    raise BenchError(f"{path} has no section {name}")


class _Models:
    """What the header's files define: parameters and the MIM subcircuit body."""

    def __init__(self):
        self.known = {}
        self.subckt = ""
        self.inside = False

    def read(self, statements, folder, depth=0):
        if depth > 8:
            raise BenchError("includes nest deeper than 8 files")
        for statement in statements:
            words = statement.split()
            keyword = words[0].lower()
            if self.inside:
                if keyword == ".ends":
                    self.inside = False
                else:
                    self.subckt += " " + statement
            elif keyword == ".include" and len(words) >= 2:
                path = folder / _unquote(words[1])
                if not path.is_file():
                    raise BenchError(f"included file {path} is missing")
                self.read(_statements(path), path.parent, depth + 1)
            elif keyword == ".lib" and len(words) == 3:
                path = folder / _unquote(words[1])
                if not path.is_file():
                    raise BenchError(f"library {path} is missing")
                self.read(_section(path, words[2]), path.parent, depth + 1)
            elif keyword == ".param":
                match = re.fullmatch(r"(\w+)\s*=\s*(.+)", statement[len(words[0]):].strip())
                if match and match.group(1).lower() in PARAMETERS:
                    self.known[match.group(1).lower()] = evaluate(match.group(2), self.known)
            elif keyword == ".subckt" and len(words) >= 2 and words[1].lower() == MODEL:
                self.inside = True
                self.subckt = statement


def model_parameters(header):
    """sw_cap_mim_ca in F per um2 and sw_cap_mim_dw in um at the header's corner."""
    header = pathlib.Path(header)
    if not header.is_file():
        raise BenchError(f"model header {header} is missing")
    models = _Models()
    models.read(_statements(header), header.parent)
    known = models.known

    missing = [name for name in ("sw_cap_mim_ca", "sw_cap_mim_dw") if name not in known]
    if missing:
        raise BenchError(f"the header's models define no {', '.join(missing)}")
    if known.get("process_mc_factor", 0) * known.get("mc_pr_switch", 0) or known.get("mc_mm_switch", 0):
        raise BenchError("Monte Carlo switches are on; this bench sums nominal devices only")
    if not models.subckt:
        raise BenchError(f"the header's models hold no subcircuit {MODEL}")
    for form in MODEL_FORM:
        if not re.search(form, models.subckt, re.I):
            raise BenchError(f"{MODEL} in the kit no longer computes its capacitance as this bench does")
    ca, dw = known["sw_cap_mim_ca"], known["sw_cap_mim_dw"] * 1e6
    if not (0 < ca < 1e-13 and 0 <= dw < 1):
        raise BenchError(f"sw_cap_mim_ca = {ca} and sw_cap_mim_dw = {dw} um are out of range")
    return ca, dw


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def read_netlist(text, transistors=()):
    """Subcircuits as {name: (ports, devices, wiring)}.

    devices: (net, net, w um, l um, multiplier); wiring: (net, net, farad).
    A four-terminal device of a model named in transistors is read and left
    out, since its capacitance lives in the kit model, not in the netlist.
    """
    try:
        found = spice.subcircuits(text)
    except ValueError as error:
        raise BenchError(str(error)) from None

    circuits = {}
    for name, (ports, elements) in found.items():
        devices, wiring = [], []
        for line_number, words in elements:
            keyword = words[0].lower()
            where, statement = f"line {line_number}", " ".join(words)
            if keyword.startswith("c"):
                if len(words) != 4:
                    raise BenchError(f"{where}: a capacitor line needs two nodes and a value: {statement!r}")
                wiring.append((words[1], words[2], number(words[3])))
            elif keyword.startswith("r"):
                if len(words) != 4:
                    raise BenchError(f"{where}: a resistor line needs two nodes and a value: {statement!r}")
                number(words[3])
            elif keyword.startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                settings = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                if nodes and nodes[-1].lower() in transistors:
                    if len(nodes) != 5 or number(settings.get("w", "0")) <= 0 or number(settings.get("l", "0")) <= 0:
                        raise BenchError(f"{where}: a transistor needs four nodes, w and l: {statement!r}")
                    continue
                if len(nodes) != 3 or nodes[-1].lower() != MODEL:
                    raise BenchError(f"{where}: only {MODEL} devices are expected, not {statement!r}")
                unknown = sorted(set(settings) - {"w", "l", "m"})
                if unknown or "w" not in settings or "l" not in settings:
                    raise BenchError(f"{where}: a MIM device needs w and l only: {statement!r}")
                w, l = float(settings["w"]), float(settings["l"])
                multiplier = float(settings.get("m", "1"))
                if not (w > 0 and l > 0 and multiplier > 0):
                    raise BenchError(f"{where}: sizes must be positive: {statement!r}")
                devices.append((nodes[0], nodes[1], w, l, multiplier))
            else:
                raise BenchError(f"{where}: cannot read {statement!r}")
        circuits[name] = (ports, devices, wiring)
    return circuits


def net(node):
    """The net of a node; an R+C extraction names a net's other pieces NET__x."""
    return node.split("__")[0]


def coupling_matrix(circuit):
    """Wiring capacitance between every two ports, {(net, net): F}, each pair once in port order."""
    ports, _, wiring = circuit
    order = {port: index for index, port in enumerate(ports)}
    matrix = {}
    for a, b, value in wiring:
        one, other = net(a), net(b)
        for name in (one, other):
            if name not in order:
                raise BenchError(f"a wiring capacitor reaches {name}, which is no port")
        if one == other:
            continue
        key = tuple(sorted((one, other), key=order.get))
        matrix[key] = matrix.get(key, 0.0) + value
    return matrix


def capacitances(circuit, capacitors, ca, dw):
    """Each capacitor's (devices, own wiring, coupling to other capacitors) in F.

    Own wiring lies between the capacitor's two plates.  Coupling is every
    wiring capacitor from either plate to a net of another capacitor; a
    coupling between two capacitors counts against both.
    """
    ports, devices, _ = circuit
    matrix = coupling_matrix(circuit)
    totals = []
    for top, bottom, _ in capacitors:
        for name in (top, bottom):
            if name not in ports:
                raise BenchError(f"port {name} is missing")
        pair = {top, bottom}
        found = [d for d in devices if {net(d[0]), net(d[1])} == pair]
        if not found:
            raise BenchError(f"no MIM device lies between {top} and {bottom}")
        device = sum(ca * (w + dw) * (l + dw) * m for _, _, w, l, m in found)
        others = {name for t, b, _ in capacitors if {t, b} != pair for name in (t, b)}
        own = sum(value for key, value in matrix.items() if set(key) == pair)
        coupling = sum(value for key, value in matrix.items()
                       if set(key) & pair and set(key) & others)
        totals.append((device, own, coupling))
    return totals


def ratio_error_pct(totals, weights):
    """Spread of capacitance per unit of weight, in % of the less, coupling at its worst sign.

    Each capacitor is its devices and own wiring, plus or minus its coupling
    to the other capacitors.  Over every ordered pair of two different
    capacitors the figure takes the first with its coupling added against
    the second with its coupling taken away, and keeps the largest.
    """
    if len(totals) < 2:
        raise BenchError("a ratio needs two capacitors")
    high = [(device + own + coupling) / weight for (device, own, coupling), weight in zip(totals, weights)]
    low = [(device + own - coupling) / weight for (device, own, coupling), weight in zip(totals, weights)]
    spreads = [high[one] / low[other] for one in range(len(totals)) for other in range(len(totals)) if one != other]
    return 100 * (max(spreads) - 1)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def table_lines(title, ports, value):
    """A square table of value(row, column) in fF over the ports, a comment line per net."""
    width = max(len(port) for port in ports) + 2
    lines = [f"* {title}, fF", "* " + " " * width + "".join(f"{port:>10}" for port in ports)]
    for row in ports:
        cells = [f"{'-':>10}" if row == column else f"{value(row, column) * 1e15:10.4f}" for column in ports]
        lines.append(f"* {row:<{width}}" + "".join(cells))
    return lines


def matrix_lines(name, circuit):
    """The coupling matrix of one array in fF, a comment line per net."""
    matrix = coupling_matrix(circuit)
    return table_lines(f"{name} wiring capacitance between ports", circuit[0],
                       lambda row, column: matrix.get((row, column), matrix.get((column, row), 0.0)))


def read_text(netlist):
    """The netlist's text; a missing or empty file cannot be judged."""
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"netlist {netlist} is missing")
    text = netlist.read_text(errors="replace")
    if not text.strip():
        raise BenchError(f"netlist {netlist} is empty")
    return text


def run(netlist, header, out=print):
    circuits = read_netlist(read_text(netlist))
    ca, dw = model_parameters(header)

    # every array is judged before anything is printed, so a failed run prints no figure
    results = []
    for name, capacitors in ARRAYS.items():
        if name not in circuits:
            raise BenchError(f"the netlist holds no subcircuit {name}")
        try:
            totals = capacitances(circuits[name], capacitors, ca, dw)
            lines = matrix_lines(name, circuits[name])
        except BenchError as error:
            raise BenchError(f"{name}: {error}") from None
        results.append((name, capacitors, totals, lines, ratio_error_pct(totals, [w for *_, w in capacitors])))

    out(f"* models: sw_cap_mim_ca {ca:.4e} F/um2, sw_cap_mim_dw {dw:.4f} um")
    for name, capacitors, totals, lines, error in results:
        for line in lines:
            out(line)
        for (top, bottom, weight), (device, own, coupling) in zip(capacitors, totals):
            out(f"* {name} {top}/{bottom} weight {weight}: devices {device * 1e15:.4f} fF, "
                f"own wiring {own * 1e15:.4f} fF, coupling to other capacitors {coupling * 1e15:.4f} fF")
        out(f"ratio_error_pct = {error:.6f}")
    return max(error for *_, error in results)


def command(label, run):
    """A command bench's entry: the signoff variables in, exit 1 on input it cannot judge."""
    try:
        netlist = os.environ["SIGNOFF_NETLIST"]
        header = os.environ["SIGNOFF_HEADER"]
    except KeyError as missing:
        print(f"{label}: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        run(netlist, header)
    except (BenchError, OSError, UnicodeError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    return 0


def main():
    return command("caparrays", run)


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------
# mim_netlists.py   Small extracted-style netlists for the caparrays bench
# ----------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
CONTINUOUS = PDK / "libs.tech" / "combined" / "continuous"
LIBRARY = PDK / "libs.tech" / "combined" / "sky130.lib.spice"

# one unit as the arrays draw it, and its capacitance at the nominal models
W, L = 4.2, 3.3
UNIT = 2e-15 * (W + 0.15) * (L + 0.15)

ARRAYS = {
    "capmim_array_s": (("ta", "ba", 1), ("tb", "bb", 5)),
    "capmim_array_m": (("ta", "ba", 2), ("tb", "bb", 8), ("tc", "bc", 2)),
    "capmim_array_l": (("tsp", "bsp", 1), ("tip", "bip", 5), ("tsn", "bsn", 1), ("tin", "bin", 5)),
}

CAP_FILES = {"tt": "nom", "ss": "high", "ff": "low"}


def subckt(name, extra=(), pieces=False, reverse=False):
    """One array with its units, a coupling to vss on every net and extra wiring lines.

    extra: (node, node, farad); pieces puts each device on a NET__n piece joined
    by a resistor, as an R+C extraction does.
    """
    capacitors = ARRAYS[name]
    ports = [net for top, bottom, _ in capacitors for net in (top, bottom)] + ["vss"]
    return units_subckt(name, capacitors, ports, ports[:-1], 2.5e-15, extra, pieces, reverse)


def units_subckt(name, capacitors, ports, grounded, to_vss, extra=(), pieces=False, reverse=False, dummy=False):
    """MIM units of each (top, bottom, units) capacitor, to_vss on each grounded net, extra lines.

    dummy adds one unit with both plates on vss; reverse swaps the nodes of
    every extra line.
    """
    lines = [f"* {name}, written by the test", f".subckt {name} {' '.join(ports)}"]
    number = 0
    for top, bottom, units in capacitors:
        for unit in range(units):
            t, b = (f"{top}__{unit}", f"{bottom}__{unit}") if pieces else (top, bottom)
            lines.append(f"X{number} {t} {b} sky130_fd_pr__cap_mim_m3_1 l={L} w={W}")
            number += 1
            if pieces:
                lines.append(f"Rw{number}a {top} {t} 5.1")
                lines.append(f"Rw{number}b {bottom} {b} 4.9")
    if dummy:
        lines.append(f"X{number} vss vss sky130_fd_pr__cap_mim_m3_1 l={L} w={W}")
    for index, net in enumerate(grounded):
        lines.append(f"Cv{index} {net} vss {to_vss:g}")
    for index, (one, other, value) in enumerate(extra):
        if reverse:
            one, other = other, one
        lines.append(f"Cw{index} {one} {other} {value:.6e}")
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def netlist(extras=None, order=None, **options):
    """All three arrays; extras maps an array name to its extra wiring lines."""
    extras = extras or {}
    names = order or list(ARRAYS)
    return "\n".join(subckt(name, extras.get(name, ()), **options) for name in names)


def header(corner="tt"):
    """A model header in the form signoff writes, for one corner."""
    return "\n".join([
        f"* {corner}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {CONTINUOUS / f'parameters_cap_{CAP_FILES[corner]}.spice'}",
        f".include {CONTINUOUS / 'models_global.spice'}",
        f".include {CONTINUOUS / 'models_capacitors.spice'}",
        ".temp 27",
        "",
    ])


def run_bench(bench, tmp_path, text, header_text=None, unset=(), netlist_name="cells.spice"):
    """A command bench run as signoff runs it, on a netlist text and a header at tt."""
    netlist = tmp_path / netlist_name
    if text is not None:
        netlist.write_text(text)
    header_path = tmp_path / "header.spice"
    header_path.write_text(header("tt") if header_text is None else header_text)
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header_path))
    for name in unset:
        env.pop(name)
    root = pathlib.Path(__file__).resolve().parents[2]
    return subprocess.run([sys.executable, str(bench)], cwd=root, env=env,
                          capture_output=True, text=True, timeout=60)


def garbled(text, cell, value_line, nodes):
    """Broken copies of a bench's netlist, {case: text}, that every capacitor bench must fail.

    value_line is one wiring capacitor line of ``text`` as 'Cname a b value';
    nodes are two of its nets, for a transistor put in its place.
    """
    name, one, other, _ = value_line.split()
    return {
        "words":       "this is not a netlist\n",
        "binary":      "\x00\x01\x02 binary\n",
        "no_ends":     text.replace(f".ends {cell}", ""),
        "bad_value":   text.replace(value_line, f"{name} {one} {other} some_femtofarads"),
        "short_line":  text.replace(value_line, f"{name} {one} {other}"),
        "no_length":   text.replace("l=3.3 w=4.2", "w=4.2", 1),
        "transistor":  text.replace(value_line, f"M1 {nodes} vss vss sky130_fd_pr__nfet_01v8 w=1 l=1"),
        "other_model": text.replace("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2", 1),
    }

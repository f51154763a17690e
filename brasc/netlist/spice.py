# ----------------------------------------------------------------------
# spice.py   SPICE subcircuit writer
# ----------------------------------------------------------------------

import math
import re

from brasc.layout import sky130

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}


def number(text):
    """A SPICE number with an optional scale suffix; anything else raises ValueError."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not finite")
    return value


def subcircuits(text):
    """Element lines of each subcircuit, {name: (ports, [(line number, words)])}.

    Continuation lines join the line before them, comments and inline ' $'
    notes are dropped, and nothing after .end is read.  Unpaired .subckt
    and .ends lines, or an element outside a subcircuit, raise ValueError.
    """
    statements = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        stripped = line.split(" $")[0].strip()
        if stripped.startswith("+") and statements:
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + stripped[1:])
        elif stripped and not stripped.startswith("*"):
            statements.append((line_number, stripped))

    circuits, current = {}, None
    for line_number, statement in statements:
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise ValueError(f"line {line_number}: unexpected .subckt")
            current = words[1]
            circuits[current] = (tuple(words[2:]), [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f"line {line_number}: .ends outside a subcircuit")
            current = None
        elif keyword == ".end":
            break
        elif current is None:
            raise ValueError(f"line {line_number}: {words[0]} outside a subcircuit")
        else:
            circuits[current][1].append((line_number, words))
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    return circuits


def _um(nm):
    return f"{nm / 1000:g}"


def _device_line(device):
    nets = " ".join(device.nets)
    line = f"X{device.name} {nets} {sky130.KIT_PREFIX + device.model}"
    sizing = sky130.SIZING[device.model]
    if sizing == "mos":
        return f"{line} w={_um(device.w)} l={_um(device.l)} nf=1"
    if sizing == "wl":
        return f"{line} w={_um(device.w)} l={_um(device.l)}"
    if sizing == "l":
        return f"{line} l={_um(device.l)}"
    return line


def _subckt(cell, written, lines):
    if cell.name in written:
        return
    for instance in cell.instances:
        _subckt(instance.cell, written, lines)
    written.add(cell.name)
    lines.append(f".subckt {cell.name} {' '.join(cell.ports)}")
    for device in cell.devices:
        lines.append(_device_line(device))
    for instance in cell.instances:
        table = dict(instance.nets)
        nets = " ".join(table[port] for port in instance.cell.ports)
        lines.append(f"X{instance.name} {nets} {instance.cell.name}")
    lines.append(".ends")
    lines.append("")


def text(cell, header):
    lines = [f"* {header}", ""]
    _subckt(cell, set(), lines)
    return "\n".join(lines)


def write(cell, path, header):
    with open(path, "w") as handle:
        handle.write(text(cell, header))

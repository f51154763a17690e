# ----------------------------------------------------------------------
# resstrings.py   Tap error of each resistor string against a divider
# ----------------------------------------------------------------------

import math
import os
import pathlib
import sys

STRINGS  = ("resstring_xhigh_s", "resstring_xhigh_m", "resstring_xhigh_l")
SEGMENTS = 8


class TapError(ValueError):
    """Node voltages that no tap error can be worked out from."""


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def read_nodes(path, prefix):
    """The nine node voltages of one string from an ngspice wrdata file.

    The first column is the plot's scale, so columns are picked by name.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise TapError(f"{path}: no such file; the deck did not write it")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 2:
        raise TapError(f"{path}: {len(rows)} lines, not a header and one operating point")
    names, fields = rows
    if len(names) != len(fields):
        raise TapError(f"{path}: {len(names)} names but {len(fields)} values")
    table = dict(zip(names, fields))
    voltages = []
    for node in range(SEGMENTS + 1):
        name = f"v({prefix}{node})"
        if name not in table:
            raise TapError(f"{path}: no column {name}")
        try:
            value = float(table[name])
        except ValueError:
            raise TapError(f"{path}: {name} = {table[name]!r} is not a number") from None
        if not math.isfinite(value):
            raise TapError(f"{path}: {name} = {table[name]} is not finite")
        voltages.append(value)
    return voltages


# ----------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------

def tap_errors(voltages):
    """Signed error of each tap against the ideal divider, as a share of the string voltage."""
    if len(voltages) != SEGMENTS + 1:
        raise TapError(f"{len(voltages)} node voltages, not {SEGMENTS + 1}")
    bottom, top = voltages[0], voltages[-1]
    span = top - bottom
    if not span > 0:
        raise TapError(f"string voltage {span:g} V is not positive")
    return [(voltage - bottom) / span - index / SEGMENTS
            for index, voltage in enumerate(voltages[1:-1], start=1)]


def worst_tap(voltages):
    """(tap index, error in %) of the tap furthest from its ideal share."""
    errors = tap_errors(voltages)
    index = max(range(len(errors)), key=lambda position: abs(errors[position]))
    return index + 1, 100 * abs(errors[index])


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(folder=None):
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("resstrings: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    lines = []
    try:
        for cell in STRINGS:
            prefix = cell[-1]
            tap, error = worst_tap(read_nodes(pathlib.Path(folder) / f"taps_{cell}.txt", prefix))
            lines.append(f"* {cell}: worst tap n{tap}")
            lines.append(f"tap_error_pct = {error:.6g}")
    except TapError as problem:
        print(f"resstrings: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:2]))

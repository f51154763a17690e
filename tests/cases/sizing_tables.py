# ----------------------------------------------------------------------
# sizing_tables.py   Copied, broken and flat tables for the sizing tests
# ----------------------------------------------------------------------

import pathlib
import shutil

from brasc import tables
from tests.cases import tables as cases


def copy(folder):
    """Every committed table, copied into folder."""
    folder = pathlib.Path(folder)
    for path in sorted(tables.FOLDER.glob("*.csv")):
        shutil.copy(path, folder / path.name)
    return folder


def _column_line(lines):
    return next(index for index, line in enumerate(lines) if not line.startswith("#"))


def delete(folder, name):
    path = pathlib.Path(folder) / name
    path.unlink()
    return path


def garble(folder, name, column, l_um):
    """The first value of ``column`` at length ``l_um`` gets a letter O for its first digit.

    Returns the file's line number of the garbled row.
    """
    path = pathlib.Path(folder) / name
    lines = path.read_text().splitlines()
    start = _column_line(lines)
    names = lines[start].split(",")
    for index in range(start + 1, len(lines)):
        fields = lines[index].split(",")
        if abs(float(fields[0]) - l_um) < 1e-9:
            value = fields[names.index(column)]
            digit = next(position for position, letter in enumerate(value) if letter.isdigit())
            fields[names.index(column)] = value[:digit] + "O" + value[digit + 1:]
            lines[index] = ",".join(fields)
            path.write_text("\n".join(lines) + "\n")
            return index + 1
    raise ValueError(f"{path} has no row at L {l_um} um")


def drop_column(folder, name, column):
    """The column's name and every row's value of it removed."""
    path = pathlib.Path(folder) / name
    lines = path.read_text().splitlines()
    start = _column_line(lines)
    position = lines[start].split(",").index(column)
    for index in range(start, len(lines)):
        fields = lines[index].split(",")
        del fields[position]
        lines[index] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    return path


def flat_switch(folder, model, ron, corner="ss_cold"):
    """A switch table whose unit resistance is ``ron`` ohm at every node voltage."""
    rows = "".join(f"{node:g},{ron!r},1e-06,1e-15\n" for node in (0.0, 0.5, 1.0))
    return cases.write(folder, f"switch_{model}_{corner}.csv", cases.switch_text(model, corner, rows=rows))

# ----------------------------------------------------------------------
# mim_neighbours.py   Bottom-plate coupling of two neighbouring MIM units
# ----------------------------------------------------------------------
"""Two bare units side by side, extracted by Magic with the kit's set-up.
Run from the project root:

    python3 benches/studies/mim_neighbours.py build/studies/mim_neighbours

It prints the wiring capacitance between the two units' nets for plates
1.25 um apart, 2.8 um apart, and 2.8 um apart with a 0.4 um met3 line on
vss between them.
"""

import os
import pathlib
import re
import subprocess
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from brasc.layout import sky130  # noqa: E402

MAGICRC = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
SCALE   = {"a": 1e-18, "f": 1e-15, "p": 1e-12}

# capm 4.2 x 3.3 um with its 0.14 um met3 margin, as the arrays draw it
WIDTH, LENGTH, MARGIN = 4.2, 3.3, 0.14


def shape(cell, name, x0, y0, x1, y1, label=None):
    layer = sky130.layer(name)
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer.number, datatype=layer.drawing))
    if label:
        cell.add(gdstk.Label(label, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer.number, texttype=layer.label))


def unit(cell, x, top, bottom):
    shape(cell, "capm", x, 0, x + WIDTH, LENGTH)
    shape(cell, "met3", x - MARGIN, -MARGIN, x + WIDTH + MARGIN, LENGTH + MARGIN, bottom)
    shape(cell, "via3", x + 2.0, 1.55, x + 2.2, 1.75)
    shape(cell, "met4", x + 1.8, 1.35, x + 2.4, 1.95, top)


def extract(name, gap, shield, folder):
    library = gdstk.Library()
    cell = library.new_cell(name)
    unit(cell, 0, "ta", "ba")
    unit(cell, WIDTH + 2 * MARGIN + gap, "tb", "bb")
    if shield:
        middle = WIDTH + MARGIN + gap / 2
        shape(cell, "met3", middle - 0.2, -1.0, middle + 0.2, LENGTH + 1.0, "vss")
    library.write_gds(folder / f"{name}.gds")
    script = (f"crashbackups stop\ndrc off\ngds read {name}.gds\nload {name}\nselect top cell\n"
              "extract do local\next2spice lvs\next2spice cthresh 0\nport makeall\nextract all\n"
              f"ext2spice -o {name}.spice\nquit -noprompt\n")
    (folder / f"{name}.tcl").write_text(script)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), f"{name}.tcl"],
                            cwd=folder, capture_output=True, text=True, timeout=300)
    netlist = folder / f"{name}.spice"
    if result.returncode != 0 or not netlist.is_file():
        raise RuntimeError(f"magic failed on {name}:\n{result.stdout[-1000:]}{result.stderr[-1000:]}")

    totals = {}
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc":
            value = re.fullmatch(r"([-+.\deE]+)([afp]?)", words[3])
            if value is None:
                raise RuntimeError(f"{name}: cannot read {line!r}")
            key = tuple(sorted(word.split("__")[0] for word in words[1:3]))
            totals[key] = totals.get(key, 0.0) + float(value.group(1)) * SCALE.get(value.group(2), 1.0)
    return totals


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/studies/mim_neighbours")
    folder.mkdir(parents=True, exist_ok=True)
    for name, gap, shield in (("apart_1u25", 1.25, False), ("apart_2u8", 2.8, False),
                              ("shielded_2u8", 2.8, True)):
        totals = extract(name, gap, shield, folder)
        pairs = (("ba", "bb"), ("ta", "tb"), ("ba", "tb"), ("bb", "ta"))
        print(f"{name:14s}" + "".join(f"  {a}-{b} {totals.get((a, b), 0.0) * 1e15:.4f} fF" for a, b in pairs))
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------
# gmid_sweep.py   Kit model sweeps into the gm/ID and switch tables
# ----------------------------------------------------------------------

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import time

# Run by path, this file would import whatever brasc is installed, which may
# be another checkout; the tree it sits in goes first instead.
ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from brasc import tables                        # noqa: E402
from brasc.primitives.mos import CONTACTED      # noqa: E402

PDK     = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
LIBRARY = PDK / "libs.tech" / "combined" / "sky130.lib.spice"
DECK    = ROOT / "benches" / "gmid_sweep.sp"
BUILD   = ROOT / "build"

# gm/ID curves: one finger, each L at each vds and vsb, gate magnitude swept
GMID_W    = 2.0
GMID_L    = {"nfet_01v8": (0.25, 0.5, 1.0, 2.0), "pfet_01v8": (0.25, 0.35, 0.5, 1.0, 2.0)}
GMID_VSB  = {"nfet_01v8": (0.0, 0.3), "pfet_01v8": (0.0,)}
GMID_VDS  = (0.25, 0.5)
GMID_GATE = (0.30, 1.50, 0.04)                  # V: first, last, step

# switch unit: gate at the lowest supply, source and drain at the node, drain 1 mV above
SWITCH_W     = 1.0
SWITCH_L     = 0.15
SWITCH_GATE  = min(supply for _, supply, _ in tables.CORNERS.values())
SWITCH_NODE  = (0.0, 1.0, 0.025)                # V: first, last, step
SWITCH_STEP  = 0.001
DIFFUSION_UM = CONTACTED / 1000                 # drain and source length of the drawn finger

GMID_VECTORS   = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo")
SWITCH_VECTORS = ("cdd", "cgdo", "capbd")

SCALE     = "v(v-sweep)"                       # ngspice's name for the swept source's values
TIMEOUT_S = 300


class SweepError(RuntimeError):
    """An ngspice run that did not give every vector of its table."""


def grid(first, last, step):
    count = round((last - first) / step) + 1
    return [round(first + index * step, 9) for index in range(count)]


def junction():
    """Drain area (um2) and perimeter (um) of the 1 um switch unit."""
    return SWITCH_W * DIFFUSION_UM, 2 * (SWITCH_W + DIFFUSION_UM)


def inner(path, model):
    """The BSIM4 instance inside the kit subcircuit at an instance path."""
    return f"m.{path}.xdut.xd.msky130_fd_pr__{model}"


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def preamble(corner, sweep):
    process, _, temperature = tables.CORNERS[corner]
    first, last, step = sweep
    return [f".lib {LIBRARY} {process}",
            f".temp {temperature}",
            f".csparam start={first}",
            f".csparam stop={last}",
            f".csparam step={step}"]


def gmid_curves(model):
    """(instance, l, vds, vsb) of every curve of a gm/ID table, in table order."""
    curves = []
    for l_um in GMID_L[model]:
        for vds in GMID_VDS:
            for vsb in GMID_VSB[model]:
                curves.append((f"xc{len(curves) + 1}", l_um, vds, vsb))
    return curves


def gmid_include(model, corner):
    polarity = 1 if model.startswith("n") else -1
    lines = preamble(corner, GMID_GATE)
    lines += [".subckt dut d g s b l=1",
              f"Xd d g s b sky130_fd_pr__{model} w={GMID_W} l={{l}} nf=1",
              ".ends"]
    for name, l_um, vds, vsb in gmid_curves(model):
        lines.append(f"{name} sweep gmid l={l_um} vds={vds} vsb={vsb} pol={polarity}")
        lines += [f".save @{inner(name, model)}[{vector}]" for vector in GMID_VECTORS]
    return "\n".join(lines) + "\n"


def switch_include(model, corner):
    # Without ad and pd the kit device has no junction capacitance, which is
    # most of an off switch's load, so the unit gets those of the drawn finger.
    area, perimeter = junction()
    lines = preamble(corner, SWITCH_NODE)
    lines += [".subckt dut d g s b",
              f"Xd d g s b sky130_fd_pr__{model} w={SWITCH_W} l={SWITCH_L} nf=1 "
              f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}",
              ".ends",
              f"xon sweep switch vg={SWITCH_GATE}",
              "xoff sweep switch vg=0",
              ".save v.xon.vds#branch"]
    lines += [f".save @{inner('xoff', model)}[{vector}]" for vector in SWITCH_VECTORS]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------

def read_raw(text):
    """Vectors of an ngspice ASCII raw file as {name: [values]}.

    ngspice wraps some device vectors in i() or v() and writes a source
    current as i(name) without its #branch; names are given back as they
    were saved, lower case.
    """
    names, values, count = [], [], None
    lines = iter(text.splitlines())
    for line in lines:
        if line.startswith("No. Points:"):
            count = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            break
    else:
        raise SweepError("the raw file has no Variables section")
    for line in lines:
        if line.startswith("Values:"):
            break
        fields = line.split()
        if len(fields) != 3:
            raise SweepError(f"raw file variable line {line!r} is not index, name and type")
        name = fields[1].lower()
        device = re.fullmatch(r"[iv]\((@.*)\)", name)
        branch = re.fullmatch(r"i\((.*)\)", name)
        if device:
            name = device.group(1)
        elif branch:
            name = branch.group(1) + "#branch"
        names.append(name)
    numbers = []
    for line in lines:
        fields = line.split()
        if fields:
            numbers.append(fields[-1])
    if count is None or len(numbers) != count * len(names):
        raise SweepError(f"raw file holds {len(numbers)} numbers, not {count} points of {len(names)} vectors")
    for index, name in enumerate(names):
        column = []
        for field in numbers[index::len(names)]:
            try:
                column.append(float(field))
            except ValueError:
                raise SweepError(f"raw file value {field!r} of {name} is not a number") from None
        values.append(column)
    return dict(zip(names, values))


def vector(found, name, points):
    """One saved vector, held to the sweep's length and to finite values."""
    if name.lower() not in found:
        raise SweepError(f"ngspice saved no {name}")
    column = found[name.lower()]
    if len(column) != points or not all(math.isfinite(value) for value in column):
        raise SweepError(f"{name} has {len(column)} points, not {points} finite ones")
    return column


def run(include, folder):
    """Run the deck with one include in its own folder, one thread; return its vectors."""
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "run.inc").write_text(include)
    shutil.copy(DECK, folder / DECK.name)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True,
                            timeout=TIMEOUT_S, env=environment)
    output = result.stdout + result.stderr
    failed = re.search(r"(?m)^\s*Error\b|simulation interrupted|no simulations run|checkvalid", output, re.I)
    raw = folder / "sweep.raw"
    if result.returncode != 0 or failed or not raw.is_file():
        raise SweepError(f"ngspice failed in {folder}:\n{output[-2000:]}")
    return read_raw(raw.read_text())


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def number(value):
    return f"{value:.5g}"


def header(model, corner, lines):
    process, supply, temperature = tables.CORNERS[corner]
    return [tables.FIRST_LINE,
            f"# model {tables.KIT_PREFIX}{model}, section {process} of {LIBRARY}",
            f"# corner {corner}, process {process}, supply {supply:.2f} V, temperature {temperature} C",
            *[f"# {line}" for line in lines]]


def gmid_table(model, corner, found):
    gates = grid(*GMID_GATE)
    if any(abs(a - b) > 1e-9 for a, b in zip(vector(found, SCALE, len(gates)), gates)):
        raise SweepError(f"{model} {corner}: the sweep is not {GMID_GATE}")
    if model.startswith("p"):
        bias = "body tied to the source; vgs_v and vds_v are source-gate and source-drain"
    else:
        bias = "body at 0 V and the source vsb_v above it"
    lines = header(model, corner, [
        f"finger W {GMID_W:g} um, nf 1, L per row, {bias}",
        "Values are magnitudes, per um of drawn W where marked, from the BSIM4 operating point",
        f"of the kit's inner device m.xcN.xdut.xd.msky130_fd_pr__{model}, one instance xcN per curve.",
        "id [id], gm [gm], gds [gds], gmb [gmbs], vth [vth], vdsat [vdsat]",
        "cgg [cgg] + [cgso] + [cgdo] + [cgbo], cgs [cgso] - [cgs], cgd [cgdo] - [cgd]",
        "ngspice gives cgs and cgd as dQg/dV, which is negative, and leaves the overlaps out of cgg.",
    ])
    rows = [",".join(tables.GMID_COLUMNS)]
    for name, l_um, vds, vsb in gmid_curves(model):
        device = "@" + inner(name, model)
        get = {key: vector(found, f"{device}[{key}]", len(gates)) for key in GMID_VECTORS}
        for index, vgs in enumerate(gates):
            at = {key: values[index] for key, values in get.items()}
            cgg = at["cgg"] + at["cgso"] + at["cgdo"] + at["cgbo"]
            cgs = at["cgso"] - at["cgs"]
            cgd = at["cgdo"] - at["cgd"]
            values = [l_um, vds, vsb, vgs, abs(at["id"]) / GMID_W, abs(at["gm"]) / GMID_W,
                      abs(at["gds"]) / GMID_W, abs(at["gmbs"]) / GMID_W, abs(at["vth"]), abs(at["vdsat"]),
                      cgg / GMID_W, cgs / GMID_W, cgd / GMID_W]
            rows.append(",".join(number(value) for value in values))
    return "\n".join(lines + rows) + "\n"


def switch_table(model, corner, found):
    nodes = grid(*SWITCH_NODE)
    if any(abs(a - b) > 1e-9 for a, b in zip(vector(found, SCALE, len(nodes)), nodes)):
        raise SweepError(f"{model} {corner}: the sweep is not {SWITCH_NODE}")
    device = "@" + inner("xoff", model)
    area, perimeter = junction()
    lines = header(model, corner, [
        f"finger W {SWITCH_W:g} um, L {SWITCH_L:g} um, nf 1, ad = as = {area:.4g} um2, pd = ps = {perimeter:.4g} um "
        f"(the {DIFFUSION_UM:g} um contacted region of brasc.primitives.mos)",
        f"On: gate {SWITCH_GATE:.2f} V, body 0 V, source at node_v, drain {1000 * SWITCH_STEP:g} mV above it.",
        f"id_a is the current of that {1000 * SWITCH_STEP:g} mV source (v.xon.vds#branch), "
        f"ron_ohm is {1000 * SWITCH_STEP:g} mV over id_a, not gds.",
        "Off: gate 0 V at the same node; coff_f from the BSIM4 operating point of the inner device",
        f"m.xoff.xdut.xd.msky130_fd_pr__{model} as [cdd] + [cgdo] + [capbd]: intrinsic, gate overlap and junction.",
    ])
    current = vector(found, "v.xon.vds#branch", len(nodes))
    caps = {key: vector(found, f"{device}[{key}]", len(nodes)) for key in SWITCH_VECTORS}
    rows = [",".join(tables.SWITCH_COLUMNS)]
    for index, node in enumerate(nodes):
        # the drain current runs through the 1 mV source from its minus to its plus end
        drain = -current[index]
        if not drain > 0:
            raise SweepError(f"{model} {corner}: drain current {drain:g} A at node {node:g} V is not positive")
        coff = sum(caps[key][index] for key in SWITCH_VECTORS)
        rows.append(",".join(number(value) for value in (node, SWITCH_STEP / drain, drain, coff)))
    return "\n".join(lines + rows) + "\n"


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

JOBS = [("gmid", model, corner) for model in tables.GMID_MODELS for corner in tables.CORNERS] \
     + [("switch", model, corner) for model in tables.SWITCH_MODELS for corner in tables.CORNERS]


def make(kind, model, corner, scratch):
    """(file name, text) of one table."""
    include = gmid_include if kind == "gmid" else switch_include
    table = gmid_table if kind == "gmid" else switch_table
    found = run(include(model, corner), scratch / f"{kind}_{model}_{corner}")
    return f"{kind}_{model}_{corner}.csv", table(model, corner, found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gmid_sweep.py", description="Write the gm/ID and switch tables.")
    parser.add_argument("--folder", type=pathlib.Path, default=tables.FOLDER, help="where the tables go")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time, one thread each")
    options = parser.parse_args(argv)
    if shutil.which("ngspice") is None:
        print("gmid_sweep: ngspice is not on the PATH", file=sys.stderr)
        return 2
    if not LIBRARY.is_file():
        print(f"gmid_sweep: missing model library {LIBRARY}", file=sys.stderr)
        return 2

    start = time.monotonic()
    options.folder.mkdir(parents=True, exist_ok=True)
    BUILD.mkdir(exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="gmid_sweep_", dir=BUILD) as scratch:
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
            futures = [pool.submit(make, *job, pathlib.Path(scratch)) for job in JOBS]
            try:
                written = [future.result() for future in futures]
            except (SweepError, subprocess.TimeoutExpired) as problem:
                for other in futures:
                    other.cancel()
                print(f"gmid_sweep: {problem}", file=sys.stderr)
                return 1

    # no table is replaced unless every run gave its table
    for name, text in written:
        (options.folder / name).write_text(text)
        print(f"gmid_sweep: wrote {options.folder / name}")
    print(f"gmid_sweep: {len(JOBS)} ngspice runs on {options.jobs} at a time took "
          f"{time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------
# plots.py   Integrator datasheet plots from a sign-off run
# ----------------------------------------------------------------------
"""The PNGs in doc/figures are generated files, written by this script from
the folder that ``signoff run signoff/integrator.toml`` leaves, and are not
edited by hand.

    python3 doc/plots.py build/signoff/integrator doc/figures

Every file is read and checked before any plot is drawn, so a missing or
unreadable input writes nothing.
"""

import ast
import importlib.util
import math
import operator
import pathlib
import re
import sys
import tomllib
from typing import NamedTuple

import numpy

ROOT    = pathlib.Path(__file__).resolve().parent.parent
LIMITS  = ROOT / "signoff" / "integrator.limits.toml"
CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "#1f4e9c", "ss": "#c0392b", "ff": "#2e8b57"}

JUDGED_OUTPUT = 0.3           # V either way, as the gain deck judges it
SLOT          = 5e-9          # integrate slot, s
SAMPLE_CORNER = "ss"

WIDTH_IN  = 6.4
HEIGHT_IN = 4.0
DPI       = 100
PALETTE   = 128


class PlotError(ValueError):
    """Run output that no plot can be drawn from."""


# ----------------------------------------------------------------------
# Printed figures and limits
# ----------------------------------------------------------------------

def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not finite")
    return value


def printed(path, names):
    """The figures a run.log prints as 'name = number', each printed exactly once."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not found:
            raise PlotError(f"{path}: prints no {name}")
        if len(found) > 1:
            raise PlotError(f"{path}: prints {name} {len(found)} times")
        values[name] = finite(found[0], f"{path}: {name}")
    return values


def limits(path=LIMITS):
    """(least gain in dB, greatest settling error in %) from the locked limits file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open("rb") as handle:
        rows = {spec.get("name"): spec for spec in tomllib.load(handle).get("spec", [])}
    try:
        return float(rows["dc_gain"]["min"]), float(rows["settling_error"]["max"])
    except KeyError as missing:
        raise PlotError(f"{path}: no dc_gain min or settling_error max ({missing})") from None


# ----------------------------------------------------------------------
# wrdata tables
# ----------------------------------------------------------------------

def read_table(path, columns):
    """Named columns of an ngspice wrdata file, one array each.

    wrdata writes the scale before every vector, so a name given twice is
    the same scale, and its columns must agree.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file; the deck did not write it")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(columns):
            raise PlotError(f"{path}:{number}: {len(fields)} columns, not {len(columns)}")
        rows.append([finite(field, f"{path}:{number}") for field in fields])
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} rows, too few to draw")
    data = numpy.array(rows)
    table = {}
    for index, name in enumerate(columns):
        if name in table and not numpy.array_equal(table[name], data[:, index]):
            raise PlotError(f"{path}: the columns of {name} disagree")
        table[name] = data[:, index]
    return table


def corner_folders(bench):
    """The run's folders for tt, ss and ff, as far as the bench has them."""
    bench = pathlib.Path(bench)
    if not bench.is_dir():
        raise PlotError(f"{bench}: no such folder; the run has no {bench.name} bench")
    folders = {corner: bench / corner for corner in CORNERS if (bench / corner).is_dir()}
    if not folders:
        raise PlotError(f"{bench}: no folder for any of {', '.join(CORNERS)}")
    return folders


# ----------------------------------------------------------------------
# Gain against output
# ----------------------------------------------------------------------

class GainCurve(NamedTuple):
    output:   numpy.ndarray       # differential output, V
    gain_db:  numpy.ndarray       # local slope, dB
    least_db: float               # the deck's gain_min_db


def gain_curve(folder):
    folder = pathlib.Path(folder)
    least = printed(folder / "run.log", ["gain_min_db"])["gain_min_db"]
    path = folder / "gain_curve.txt"
    table = read_table(path, ("input", "output", "input", "slope"))
    output, slope = table["output"], table["slope"]
    if output.min() > -JUDGED_OUTPUT or output.max() < JUDGED_OUTPUT:
        raise PlotError(f"{path}: the output spans {output.min():g} V to {output.max():g} V, "
                        f"short of the judged {-JUDGED_OUTPUT:g} V to {JUDGED_OUTPUT:g} V")
    if not (slope > 0).all():
        raise PlotError(f"{path}: the local slope is not positive everywhere")
    return GainCurve(output, 20 * numpy.log10(slope), least)


# ----------------------------------------------------------------------
# Deck parameters
# ----------------------------------------------------------------------

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER   = re.compile(r"([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?(meg|[tgkmunpf])?", re.I)
BINARY   = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
UNARY    = {ast.USub: operator.neg, ast.UAdd: operator.pos}


def deck_params(path):
    """Every .param and .csparam of a deck as name: expression text, by lower-case name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    params = {}
    inside = False
    for line in lines:
        words = line.split(None, 1)
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif keyword in (".param", ".csparam") and not inside and len(words) == 2:
            for name, text in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", words[1]):
                name, text = name.lower(), text.strip("{}'").strip()

                # signoff repeats its header's parameters after the deck
                if params.get(name, text) != text:
                    raise PlotError(f"{path}: parameter {name} is given twice, as {params[name]} and {text}")
                params[name] = text
    return params


def evaluate(params, name, path="deck", busy=()):
    """The value of one parameter, following the others it names."""
    name = name.lower()
    if name in busy:
        raise PlotError(f"{path}: parameter {name} depends on itself")
    if name not in params:
        raise PlotError(f"{path}: no parameter {name}")
    text = params[name]
    plain = NUMBER.fullmatch(text)
    if plain:
        scale = SUFFIXES[plain.group(3).lower()] if plain.group(3) else 1.0
        return float(plain.group(1) + (plain.group(2) or "")) * scale
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise PlotError(f"{path}: parameter {name} = {text!r} cannot be read") from None

    def value(node):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.Name):
            return evaluate(params, node.id, path, busy + (name,))
        if isinstance(node, ast.BinOp) and type(node.op) in BINARY:
            return BINARY[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in UNARY:
            return UNARY[type(node.op)](value(node.operand))
        raise PlotError(f"{path}: parameter {name} = {text!r} uses more than + - * / and names")

    try:
        return value(tree.body)
    except ZeroDivisionError:
        raise PlotError(f"{path}: parameter {name} = {text!r} divides by zero") from None


# ----------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------

class Step(NamedTuple):
    label:     str
    time:      numpy.ndarray      # s from the phi2 rise
    fraction:  numpy.ndarray      # % of the step at the end of the hold
    reading:   float              # s from the rise to the deck's reading
    error_pct: float              # the deck's error for this step, signed


def step_run(folder):
    """Both measured steps of one settle run, each about its own phi2 rise."""
    folder = pathlib.Path(folder)
    errors = printed(folder / "run.log", ["error_a_pct", "error_b_pct"])
    deck = folder / "run.sp"
    params = deck_params(deck)
    path = folder / "settle_wave.txt"
    table = read_table(path, ("time", "output", "time", "phi2"))
    time, output, phi2 = table["time"], table["output"], table["phi2"]
    if (numpy.diff(time) <= 0).any():
        raise PlotError(f"{path}: time does not rise on every row")
    high = phi2.max() / 2
    steps = []
    for key in ("a", "b"):
        rise, fall, end = (evaluate(params, f"{instant}_{key}", deck) for instant in ("rise", "fall", "end"))
        size = evaluate(params, f"step_{key}", deck)
        if time[0] > rise - 1e-9 or time[-1] < end:
            raise PlotError(f"{path}: the wave spans {time[0]:g} s to {time[-1]:g} s, "
                            f"short of step {key}, {rise - 1e-9:g} s to {end:g} s")
        if not (numpy.interp(rise - 0.1e-9, time, phi2) < high < numpy.interp(rise + 0.2e-9, time, phi2)):
            raise PlotError(f"{path}: phi2 does not rise at rise_{key} = {rise:g} s of {deck}")
        start = numpy.interp(rise, time, output)
        change = numpy.interp(end, time, output) - start
        if change == 0:
            raise PlotError(f"{path}: the output does not move over step {key}")
        steps.append(Step(f"{size:g} V input step", time - rise, 100 * (output - start) / change,
                          fall - rise, errors[f"error_{key}_pct"]))
    return tuple(steps)


# ----------------------------------------------------------------------
# Mismatch samples
# ----------------------------------------------------------------------

class Sample(NamedTuple):
    number:    int
    gain_db:   float
    error_pct: float
    meets:     bool


def samples(folder, gain_limit, error_limit):
    """Every sample of the mismatch bench, in the order of its number."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder; the run has no mismatch bench")
    pattern = re.compile(rf"{SAMPLE_CORNER}_sample_([0-9]+)")
    found = {}
    for entry in folder.iterdir():
        match = pattern.fullmatch(entry.name)
        if match and entry.is_dir():
            found[int(match.group(1))] = entry
    if not found:
        raise PlotError(f"{folder}: no {SAMPLE_CORNER}_sample_N folders")
    lacking = sorted(set(range(1, max(found) + 1)) - set(found))
    if lacking:
        raise PlotError(f"{folder}: samples 1 to {max(found)} lack {', '.join(map(str, lacking))}")
    drawn = []
    for number in sorted(found):
        log = found[number] / "run.log"
        values = printed(log, ["gain_min_db", "error_pct", "meets"])
        if values["meets"] not in (0, 1):
            raise PlotError(f"{log}: meets = {values['meets']:g}, not 0 or 1")

        # the limit lines must be the ones the deck judged against
        judged = values["gain_min_db"] >= gain_limit and values["error_pct"] <= error_limit
        if judged != bool(values["meets"]):
            raise PlotError(f"{log}: meets = {values['meets']:g} disagrees with gain_min_db "
                            f"{values['gain_min_db']:g} dB and error_pct {values['error_pct']:g} % "
                            f"against {gain_limit:g} dB and {error_limit:g} %")
        drawn.append(Sample(number, values["gain_min_db"], values["error_pct"], judged))
    return drawn


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

STYLE = {
    "figure.figsize":    (WIDTH_IN, HEIGHT_IN),
    "figure.dpi":        DPI,
    "savefig.dpi":       DPI,
    "font.family":       "DejaVu Sans",
    "font.size":         9,
    "axes.titlesize":    9,
    "axes.grid":         True,
    "axes.axisbelow":    True,
    "grid.color":        "#d0d0d0",
    "grid.linewidth":    0.5,
    "lines.linewidth":   1.2,
    "legend.fontsize":   8,
    "legend.framealpha": 0.9,
    "path.simplify":     False,
}


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot as plt

    plt.style.use("default")
    plt.rcParams.update(STYLE)
    return plt


def save(plt, figure, path, bottom=0.0):
    from PIL import Image

    # Antialiased RGBA came to 59.6 kB for the step plot, so the pixels go
    # to a 128-colour palette.  Pillow writes no time or version into it.
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.canvas.draw()
    pixels = numpy.asarray(figure.canvas.buffer_rgba())[..., :3]
    plt.close(figure)
    image = Image.fromarray(numpy.ascontiguousarray(pixels)).quantize(PALETTE, dither=Image.Dither.NONE)
    image.save(path, format="PNG", optimize=True)


def draw_gain(curves, gain_limit, path):
    plt = pyplot()
    figure, axes = plt.subplots()
    axes.axvspan(-JUDGED_OUTPUT, JUDGED_OUTPUT, color="#eef2f8", zorder=0,
                 label=f"judged range, \u00b1{JUDGED_OUTPUT:g} V")
    axes.axhline(gain_limit, color="black", linestyle="--", linewidth=0.8, label=f"limit {gain_limit:g} dB")
    for corner, curve in curves.items():
        axes.plot(curve.output, curve.gain_db, color=COLOURS[corner],
                  label=f"{corner}, least {curve.least_db:.1f} dB")
    axes.set_xlabel("differential output (V)")
    axes.set_ylabel("local DC gain (dB)")
    axes.set_title("OTA differential DC gain against output")
    axes.legend(loc="lower center")
    save(plt, figure, path)


def draw_step(runs, error_limit, path):
    plt = pyplot()
    figure, panels = plt.subplots(1, 2, sharey=True)
    for index, axes in enumerate(panels):
        marks = [axes.axvspan(0, SLOT * 1e9, color="#eef2f8", zorder=0, label=f"integrate slot, {SLOT * 1e9:g} ns"),
                 axes.axhspan(100 - error_limit, 100 + error_limit, color="#f6e7c8", zorder=0,
                              label=f"\u00b1{error_limit:g} % of the step")]
        lines = []
        for corner, steps in runs.items():
            step = steps[index]
            lines += axes.plot(step.time * 1e9, step.fraction, color=COLOURS[corner],
                               label=f"{corner}, error {step.error_pct:.2f} %")
        marks += [axes.axvline(step.reading * 1e9, color="black", linestyle=":", linewidth=0.8,
                               label=f"error read, {step.reading * 1e9:g} ns")]
        axes.set_xlim(-1, 12)
        axes.set_ylim(-30, 115)
        axes.set_title(step.label)
        axes.set_xlabel("time from the phi2 rise (ns)")
        axes.legend(handles=lines, loc="lower right")
    panels[0].set_ylabel("output step, % of its value at the end of the hold", fontsize=8)

    # the marks are alike in both panels, so they share one legend below
    figure.legend(handles=marks, loc="lower center", ncol=3, frameon=False)
    save(plt, figure, path, bottom=0.07)


def draw_mc(drawn, gain_limit, error_limit, path):
    plt = pyplot()
    from matplotlib.ticker import MaxNLocator

    figure, (left, right) = plt.subplots(1, 2)
    gains = [sample.gain_db for sample in drawn]
    errors = [sample.error_pct for sample in drawn]
    for axes, values, limit, label, unit in ((left, gains, gain_limit, "least gain", "dB"),
                                             (right, errors, error_limit, "settling error", "%")):
        low, high = min(values + [limit]), max(values + [limit])
        margin = 0.05 * (high - low) or 0.5
        axes.hist(values, bins=12, color="#7f9cc7", edgecolor="#1f4e9c", linewidth=0.6)
        axes.axvline(limit, color="black", linestyle="--", linewidth=0.8)
        axes.set_xlim(low - margin, high + margin)
        axes.set_ylim(0, 1.15 * axes.get_ylim()[1])
        axes.set_xlabel(f"{label} ({unit})")
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))

        # the limit's name beside its line, on the side of the samples
        side = 1 if limit < (low + high) / 2 else -1
        axes.annotate(f"limit {limit:g} {unit}", xy=(limit, 1), xycoords=("data", "axes fraction"),
                      xytext=(4 * side, -4), textcoords="offset points", rotation=90,
                      ha="left" if side > 0 else "right", va="top", fontsize=8)
    left.set_ylabel("samples")
    meeting = sum(sample.meets for sample in drawn)
    figure.suptitle(f"{len(drawn)} mismatch samples at {SAMPLE_CORNER}, {meeting} meet both rows", fontsize=9)
    save(plt, figure, path)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 doc/plots.py RUN_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    run, out = pathlib.Path(argv[0]), pathlib.Path(argv[1])
    spec = run / "spec"
    try:
        gain_limit, error_limit = limits()
        curves = {corner: gain_curve(folder) for corner, folder in corner_folders(spec / "gain").items()}
        steps = {corner: step_run(folder) for corner, folder in corner_folders(spec / "settle").items()}
        drawn = samples(spec / "mc", gain_limit, error_limit)
    except (PlotError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    if importlib.util.find_spec("matplotlib") is None:
        print("plots: matplotlib is not installed; pip install -e '.[doc]'", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    draw_gain(curves, gain_limit, out / "integrator_gain.png")
    draw_step(steps, error_limit, out / "integrator_step.png")
    draw_mc(drawn, gain_limit, error_limit, out / "integrator_mc.png")
    print(f"{out / 'integrator_gain.png'}: {' '.join(curves)}")
    print(f"{out / 'integrator_step.png'}: {' '.join(steps)}")
    print(f"{out / 'integrator_mc.png'}: {len(drawn)} samples at {SAMPLE_CORNER}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

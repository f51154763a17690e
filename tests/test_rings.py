# ----------------------------------------------------------------------
# test_rings.py   Guard-ring rule check on small and built layouts
# ----------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

from brasc import build, rings
from brasc.layout import gds
from tests.cases import ring_layouts as layouts

ROOT  = pathlib.Path(__file__).resolve().parents[1]
NAMES = sorted(build.CELLS)
RINGED = [name for name in NAMES if build.make(name).rings]

SUBSTRATE = [("p", "vss")]
GROUND    = {"vss"}


def run(*paths):
    return subprocess.run([sys.executable, "-m", "brasc.rings", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True)


def has(problems, words):
    return any(words in problem for problem in problems)


# ----------------------------------------------------------------------
# Closed and open rings
# ----------------------------------------------------------------------

def test_closed_ring_passes(tmp_path):
    drawing, _ = layouts.single()
    assert rings.check(layouts.write(drawing, tmp_path), SUBSTRATE, GROUND) == []


def test_bare_ring_and_tap_row_pass(tmp_path):
    drawing, _ = layouts.bare()
    assert rings.check(layouts.write(drawing, tmp_path), SUBSTRATE, GROUND) == []
    assert rings.check(layouts.write(layouts.tap_row(), tmp_path), [], set()) == []


@pytest.mark.parametrize("side", layouts.SIDES)
@pytest.mark.parametrize("layers", [("tap", "li1", "met1"), ("tap",)], ids=["stack", "tap_only"])
def test_one_step_gap_fails(tmp_path, side, layers):
    drawing, outer = layouts.single()
    layouts.cut_side(drawing, outer, side, layers)
    problems = rings.check(layouts.write(drawing, tmp_path), SUBSTRATE, GROUND)
    assert has(problems, "p+ tap at") and has(problems, "has a gap")
    assert has(problems, "outside every closed p+ ring")
    assert has(problems, "declared p+ ring on vss is not in the layout")


def test_ring_closed_only_at_a_corner_point_fails(tmp_path):
    drawing, outer = layouts.single()
    layouts.open_corner(drawing, outer)
    problems = rings.check(layouts.write(drawing, tmp_path), SUBSTRATE, GROUND)
    assert has(problems, "has a gap")


def test_ring_with_outline_not_a_rectangle_fails(tmp_path):
    drawing, outer = layouts.single()
    layouts.add_stub(drawing, outer)
    problems = rings.check(layouts.write(drawing, tmp_path), SUBSTRATE, GROUND)
    assert len(problems) == 1
    assert problems[0].endswith("is not a rectangular annulus, so its sides cannot be checked")


def test_gap_in_bare_ring_fails(tmp_path):
    drawing, outer = layouts.bare()
    layouts.cut_side(drawing, outer, "top", ("tap",))
    problems = rings.check(layouts.write(drawing, tmp_path), SUBSTRATE, GROUND)
    assert has(problems, "has a gap")


def test_cell_without_ring_fails(tmp_path):
    problems = rings.check(layouts.write(layouts.no_ring(), tmp_path), [], GROUND)
    assert has(problems, "outside every closed p+ ring")
    assert has(problems, "no ring of this cell is on a supply port")
    problems = rings.check(layouts.write(layouts.no_ring(), tmp_path), SUBSTRATE, GROUND)
    assert has(problems, "declared p+ ring on vss is not in the layout")


# ----------------------------------------------------------------------
# Contacts on every side
# ----------------------------------------------------------------------

@pytest.mark.parametrize("side", layouts.SIDES)
@pytest.mark.parametrize("layer, words", [("licon", "no licon on its tap"),
                                          ("mcon", "no mcon between its li1 and met1")])
def test_side_without_contacts_fails(tmp_path, side, layer, words):
    drawing, outer = layouts.single()
    layouts.drop_cuts(drawing, outer, side, layer)
    problems = rings.check(layouts.write(drawing, tmp_path), SUBSTRATE, GROUND)
    assert len(problems) == 1
    assert problems[0].startswith(f"{side} side of p+ ring at ") and problems[0].endswith(words)


# ----------------------------------------------------------------------
# Nets and declarations
# ----------------------------------------------------------------------

def test_unlabelled_ring_fails(tmp_path):
    drawing, _ = layouts.single(net="")
    problems = rings.check(layouts.write(drawing, tmp_path), SUBSTRATE, GROUND)
    assert has(problems, "is on no labelled net")
    assert has(problems, "no ring of this cell is on a supply port")


def test_ring_on_signal_net_fails(tmp_path):
    drawing, _ = layouts.single(net="bias", use="signal")
    problems = rings.check(layouts.write(drawing, tmp_path), [("p", "bias")], GROUND)
    assert has(problems, "on bias is not on a supply port")
    assert has(problems, "no ring of this cell is on a supply port")


def test_ring_on_other_net_than_declared_fails(tmp_path):
    drawing, _ = layouts.single(net="vdd", use="power")
    problems = rings.check(layouts.write(drawing, tmp_path), SUBSTRATE, {"vss", "vdd"})
    assert has(problems, "on vdd matches no declared ring")
    assert has(problems, "declared p+ ring on vss is not in the layout")


def test_ring_joining_two_ports_fails(tmp_path):
    drawing, _ = layouts.single()
    drawing.pin("vdd", drawing.pins[0].rect, use="power")
    problems = rings.check(layouts.write(drawing, tmp_path), SUBSTRATE, {"vss", "vdd"})
    assert has(problems, "joins the labelled nets vdd, vss")


def test_undeclared_ring_fails(tmp_path):
    drawing, _ = layouts.bare()
    problems = rings.check(layouts.write(drawing, tmp_path), [], GROUND)
    assert len(problems) == 1 and problems[0].endswith("on vss matches no declared ring")


@pytest.mark.parametrize("left, right, wrong", [
    ("vss",  "vssa", ""),
    ("vssa", "vss",  ""),
    ("vss",  "bias", "vssa"),
    ("bias", "vss",  "vssa"),
    ("vssa", "bias", "vss"),
    ("bias", "vssa", "vss"),
])
def test_two_rings_match_their_declarations(tmp_path, left, right, wrong):
    drawing = layouts.two_rings(left, right)
    problems = rings.check(layouts.write(drawing, tmp_path), [("p", "vss"), ("p", "vssa")], {"vss", "vssa"})
    if not wrong:
        assert problems == []
    else:
        assert len(problems) == 3
        assert has(problems, "on bias matches no declared ring")
        assert has(problems, "on bias is not on a supply port")
        assert problems[-1] == f"declared p+ ring on {wrong} is not in the layout"


@pytest.mark.parametrize("well, substrate, passes", [
    ("s", "vss", True),
    ("x", "vss", False),
    ("s", "bias", False),
])
def test_well_ring_on_its_declared_net(tmp_path, well, substrate, passes):
    drawing = layouts.pair(well, substrate)
    problems = rings.check(layouts.write(drawing, tmp_path), [("n", "s"), ("p", "vss")], GROUND)
    assert (problems == []) == passes


@pytest.mark.parametrize("ringed", ["left", "right"])
def test_unringed_well_fails(tmp_path, ringed):
    cell = layouts.two_wells(ringed).cell()
    path = tmp_path / "two_wells.gds"
    gds.write(cell, path)
    problems = rings.check(path, [("n", "vdd"), ("p", "vss")], {"vdd", "vss"})
    wells = sorted((rect for rect in cell.rects if rect.layer == "nwell"), key=lambda rect: rect.x0)
    unringed = wells[1] if ringed == "left" else wells[0]
    assert problems == [f"diffusion in the n-well at ({unringed.x0 / 1000:.3f}, {unringed.y0 / 1000:.3f}) um "
                        f"lies outside every closed n+ ring of that well"]


# ----------------------------------------------------------------------
# n-wells inside a closed p+ ring
# ----------------------------------------------------------------------

def _own_declaration(cell):
    rings_ = [(ring.implant, ring.net) for ring in cell.rings]
    supplies = {pin.net for pin in cell.pins if pin.use in rings.SUPPLY_USES}
    return rings_, supplies


@pytest.mark.xfail(strict=True, reason="the n-well rule is not in the check yet")
def test_pmos_mirror_without_its_p_ring_fails(tmp_path):
    cell = layouts.without_ring(build.make("mirror_pcas_m"), "p", "vss")
    path = tmp_path / f"{cell.name}.gds"
    gds.write(cell, path)
    problems = rings.check(path, *_own_declaration(cell))
    assert has(problems, "outside every closed p+ ring")


# ----------------------------------------------------------------------
# Unreadable input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("make, words", [
    (layouts.empty,     "empty file"),
    (layouts.truncated, "GDS read failed"),
    (layouts.not_gds,   "not a GDS file"),
    (layouts.two_tops,  "2 top cells"),
    (lambda folder: folder / "absent.gds", "no such file"),
])
def test_unreadable_input_fails(tmp_path, make, words):
    path = make(tmp_path)
    problems = rings.check(path, SUBSTRATE, GROUND)
    assert len(problems) == 1 and words in problems[0]
    result = run(path)
    assert result.returncode != 0
    assert result.stdout.splitlines() == [f"FAIL {path}: {problems[0]}"]


# ----------------------------------------------------------------------
# Built cells and the command line
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", NAMES)
def test_built_cell_passes(built, name):
    _, path = built[name]
    assert rings.check(path, *rings.declaration(name)) == []


@pytest.mark.parametrize("name", RINGED)
def test_built_cell_with_a_deleted_ring_side_fails(tmp_path, name):
    cell = layouts.delete_side(build.make(name), "left")
    implant = "p+" if any(ring.implant == "p" for ring in cell.rings) else "n+"
    path = tmp_path / f"{name}.gds"
    gds.write(cell, path)
    problems = rings.check(path, *rings.declaration(name))
    assert has(problems, f"{implant} tap at") and has(problems, "has a gap")


def test_command_line_passes_built_cells(built):
    result = run(*(path for _, path in built.values()))
    assert result.returncode == 0, result.stdout
    assert sorted(result.stdout.splitlines()) == [f"PASS {name}" for name in NAMES]


def test_command_line_fails_deleted_ring_side(tmp_path):
    cell = layouts.delete_side(build.make(NAMES[0]), "left")
    path = tmp_path / f"{cell.name}.gds"
    gds.write(cell, path)
    result = run(path)
    assert result.returncode == 1
    assert len(result.stdout.splitlines()) == 1
    assert result.stdout.startswith(f"FAIL {cell.name}: ") and "has a gap" in result.stdout


def test_command_line_fails_undeclared_cell(tmp_path):
    drawing, _ = layouts.single()
    result = run(layouts.write(drawing, tmp_path))
    assert result.returncode == 1
    assert result.stdout == "FAIL single: single is not in brasc.build.CELLS, so no rings are declared\n"


def test_command_line_reports_every_file(tmp_path, built):
    _, path = built[NAMES[0]]
    result = run(layouts.empty(tmp_path), path)
    assert result.returncode == 2
    assert result.stdout.splitlines()[1] == f"PASS {NAMES[0]}"

# ----------------------------------------------------------------------
# test_rings.py   Guard-ring rule check on small and built layouts
# ----------------------------------------------------------------------

import pathlib
import subprocess
import sys
import tomllib

import pytest

from brasc import build, rings
from brasc.layout import gds
from brasc.layout.draw import Drawing, box_union, grow
from brasc.layout.route import stack, wire
from brasc.primitives.guard import draw_ring
from brasc.primitives.guard import RING_WIDTH
from tests.cases import ring_layouts as layouts

ROOT   = pathlib.Path(__file__).resolve().parents[1]
NAMES  = sorted(build.CELLS)
RINGED = [name for name in NAMES if build.make(name).rings]
NESTED = [name for name in NAMES if len(build.make(name).rings) > 1]

SUBSTRATE = [("p", "vss")]
GROUND    = {"vss"}
HALF      = RING_WIDTH // 2


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "brasc.rings", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def has(problems, words):
    return any(words in problem for problem in problems)


def span(box):
    x0, y0, x1, y1 = (value / 1000 for value in box)
    return f"({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) um"


def shifted(box, drawing):
    """A box drawn in a drawing, in the frame of the cell it finishes as."""
    dx, dy = drawing.bbox()[:2]
    return (box[0] - dx, box[1] - dy, box[2] - dx, box[3] - dy)


def inner_side(outer, side):
    """One side of a ring's band without its corner squares."""
    x0, y0, x1, y1 = outer
    width = RING_WIDTH
    return {
        "bottom": (x0 + width, y0, x1 - width, y0 + width),
        "top":    (x0 + width, y1 - width, x1 - width, y1),
        "left":   (x0, y0 + width, x0 + width, y1 - width),
        "right":  (x1 - width, y0 + width, x1, y1 - width),
    }[side]


def named(ring):
    return rings.Declared.of(ring).named


# ----------------------------------------------------------------------
# Closed and open rings
# ----------------------------------------------------------------------

def test_closed_ring_passes(tmp_path):
    drawing, _ = layouts.single()
    cell, path = layouts.written(drawing, tmp_path)
    assert rings.check(path, SUBSTRATE, GROUND) == []
    assert rings.check(path, cell.rings, GROUND) == []


def test_bare_ring_and_tap_row_pass(tmp_path):
    drawing, _ = layouts.bare()
    assert rings.check(layouts.write(drawing, tmp_path), SUBSTRATE, GROUND) == []
    assert rings.check(layouts.write(layouts.tap_row(), tmp_path), [], set()) == []


@pytest.mark.parametrize("side", layouts.SIDES)
@pytest.mark.parametrize("layers", [("tap", "li1", "met1"), ("tap",)], ids=["stack", "tap_only"])
def test_one_step_gap_fails(tmp_path, side, layers):
    drawing, outer = layouts.single()
    gap = layouts.cut_side(drawing, outer, side, layers)
    gap = shifted(gap, drawing)
    cell, path = layouts.written(drawing, tmp_path)

    problems = rings.check(path, SUBSTRATE, GROUND)
    assert has(problems, "p+ tap at") and has(problems, "has a gap")
    assert has(problems, "outside every closed p+ ring")
    assert has(problems, "declared p+ ring on vss is not closed in the layout")

    problems = rings.check(path, cell.rings, GROUND)
    assert f"{named(cell.rings[0])} is not closed in the layout: no p+ tap at {span(gap)}" in problems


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
    assert has(problems, "declared p+ ring on vss is not closed in the layout")


# ----------------------------------------------------------------------
# Declared rings at their positions
# ----------------------------------------------------------------------

def test_nested_rings_at_their_positions_pass(tmp_path):
    cell, path = layouts.written(layouts.nested(), tmp_path)
    assert len(cell.rings) == 2
    assert rings.check(path, cell.rings, GROUND) == []


@pytest.mark.parametrize("side", ["left", "right", "top"])
def test_outer_ring_side_deleted_fails_although_the_inner_ring_holds(tmp_path, side):
    cell, path = layouts.written(layouts.nested(), tmp_path)
    outer = layouts.outermost(cell)
    gds.write(layouts.delete_side(cell, side), path)
    problems = rings.check(path, cell.rings, GROUND)
    gap = inner_side(outer.outer, side)
    assert problems[-1] == f"{named(outer)} is not closed in the layout: no p+ tap at {span(gap)}"
    assert len(problems) == 2 and problems[0].endswith("has a gap and encloses nothing")


def test_outer_ring_left_and_right_deleted_fails_on_its_declaration_alone(tmp_path):
    cell, path = layouts.written(layouts.nested(), tmp_path)
    outer = layouts.outermost(cell)
    gds.write(layouts.delete_side(layouts.delete_side(cell, "left"), "right"), path)
    problems = rings.check(path, cell.rings, GROUND)
    assert problems == [f"{named(outer)} is not closed in the layout: no p+ tap at "
                        f"{span(inner_side(outer.outer, 'left'))}, and 1 more gap"]
    problems = rings.check(path, [("p", "vss"), ("p", "vss")], GROUND)
    assert problems == ["declared p+ ring on vss is not closed in the layout"]


@pytest.mark.parametrize("dx, dy", [(5, 0), (-5, 0), (0, 5), (0, -5)])
def test_ring_one_grid_step_off_its_declared_position_fails(tmp_path, dx, dy):
    drawing, _ = layouts.single()
    cell, path = layouts.written(drawing, tmp_path)
    x0, y0, x1, y1 = cell.rings[0].outer
    declared = rings.Declared("p", "vss", (x0 + dx, y0 + dy, x1 + dx, y1 + dy), RING_WIDTH)
    problems = rings.check(path, [declared], GROUND)
    assert len(problems) == 2
    assert problems[0].startswith(f"{declared.named} is not closed in the layout: no p+ tap at ")
    assert problems[1].endswith("on vss matches no declared ring")


def test_declared_ring_on_another_net_fails(tmp_path):
    drawing, _ = layouts.single(net="vdd", use="power")
    cell, path = layouts.written(drawing, tmp_path)
    declared = rings.Declared("p", "vss", cell.rings[0].outer, RING_WIDTH)
    problems = rings.check(path, [declared], {"vss", "vdd"})
    assert problems == [f"{declared.named} is on vdd"]


def test_declared_ring_unlabelled_or_joining_two_ports_fails(tmp_path):
    drawing, _ = layouts.single(net="")
    cell, path = layouts.written(drawing, tmp_path)
    declared = rings.Declared("p", "vss", cell.rings[0].outer, RING_WIDTH)
    assert f"{declared.named} is on no labelled net" in rings.check(path, [declared], GROUND)

    drawing, _ = layouts.single()
    drawing.pin("vdd", drawing.pins[0].rect, use="power")
    cell, path = layouts.written(drawing, tmp_path)
    problems = rings.check(path, cell.rings, {"vss", "vdd"})
    assert f"{named(cell.rings[0])} joins the labelled nets vdd, vss" in problems


def test_declared_ring_over_a_tap_plate_fails(tmp_path):
    cell, path = layouts.written(layouts.solid_tap(), tmp_path)
    plate = next(rect for rect in cell.rects if rect.layer == "tap")
    declared = rings.Declared("p", "vss", plate.box, RING_WIDTH)
    assert rings.check(path, [declared], GROUND) == [f"{declared.named} is not closed in the layout: "
                                                      f"its tap has no hole"]


def test_declared_implant_neither_p_nor_n_fails(tmp_path):
    drawing, _ = layouts.single()
    problems = rings.check(layouts.write(drawing, tmp_path), [("p", "vss"), ("x", "vss")], GROUND)
    assert problems == ["declared ring implant 'x' is neither p nor n"]


# ----------------------------------------------------------------------
# n-wells inside a closed p+ ring
# ----------------------------------------------------------------------

def test_pmos_mirror_without_its_p_ring_fails(tmp_path):
    cell = layouts.without_ring(build.make("mirror_pcas_m"), "p", "vss")
    path = tmp_path / f"{cell.name}.gds"
    gds.write(cell, path)
    well = next(rect for rect in cell.rects if rect.layer == "nwell")
    problems = rings.check(path, *rings.declaration_of(cell))
    assert problems == [f"n-well at {span(well.box)} holds devices and lies outside every closed p+ ring"]


@pytest.mark.parametrize("device", [False, True], ids=["empty", "device"])
def test_well_ring_outside_a_p_ring_fails_only_with_a_device(tmp_path, device):
    cell, path = layouts.written(layouts.collector(device), tmp_path)
    problems = rings.check(path, *rings.declaration_of(cell))
    if device:
        well = next(rect for rect in cell.rects if rect.layer == "nwell")
        assert problems == [f"n-well at {span(well.box)} holds devices and lies outside every closed p+ ring"]
    else:
        assert problems == []


# The collector rings hold no device; any diffusion but n+ tap, or poly, in their well is one.
@pytest.mark.parametrize("name", ["guardring_m", "guardring_l"])
@pytest.mark.parametrize("layer, implant, device", [
    ("diff", "psdm", True),
    ("diff", "nsdm", True),
    ("tap",  "psdm", True),
    ("poly", None,   True),
    ("tap",  "nsdm", False),
], ids=["p_diff", "n_diff", "p_tap", "poly", "n_tap"])
def test_collector_ring_well_holds_no_device(tmp_path, name, layer, implant, device):
    built = build.make(name)
    path = tmp_path / f"{name}.gds"
    gds.write(built, path)
    assert rings.check(path, *rings.declaration_of(built)) == []

    cell = layouts.with_shape(built, layer, layouts.in_well_band(built), implant)
    gds.write(cell, path)
    problems = rings.check(path, *rings.declaration_of(cell))
    if device:
        assert len(problems) == 1 and problems[0].endswith("holds devices and lies outside every closed p+ ring")
    else:
        assert problems == []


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


@pytest.mark.parametrize("layer", ["licon", "mcon"])
@pytest.mark.parametrize("side", ["bottom", "left"], ids=["horizontal", "vertical"])
@pytest.mark.parametrize("gap, passes", [(1000, True), (1005, False)], ids=["at_pitch", "one_step_past"])
def test_contact_pitch(tmp_path, layer, side, gap, passes):
    cell, path = layouts.written(layouts.pitch_ring(layer, side, (1000, gap, 1000)), tmp_path)
    problems = rings.check(path, cell.rings, GROUND)
    if passes:
        assert problems == []
    else:
        assert len(problems) == 1
        assert problems[0].startswith(f"{side} side of p+ ring at ")
        assert f"has neighbouring {layer} 1.005 um apart, centre to centre" in problems[0]
        assert problems[0].endswith("ring.1 allows 1.000 um")


@pytest.mark.parametrize("side", ["bottom", "left"], ids=["horizontal", "vertical"])
@pytest.mark.parametrize("gaps", [(1005, 1100, 1000), (1100, 1005, 1000)], ids=["wider_second", "wider_first"])
def test_contact_pitch_names_the_widest_gap(tmp_path, side, gaps):
    cell, path = layouts.written(layouts.pitch_ring("licon", side, gaps), tmp_path)
    ring = cell.rings[0]
    start = (ring.outer[0] if side == "bottom" else ring.outer[1]) + HALF
    low = start + (0 if gaps[0] == 1100 else 1005)
    places = [(low, ring.outer[1] + HALF), (low + 1100, ring.outer[1] + HALF)]
    if side == "left":
        places = [(ring.outer[0] + HALF, low), (ring.outer[0] + HALF, low + 1100)]
    (ax, ay), (bx, by) = places
    problems = rings.check(path, cell.rings, GROUND)
    assert len(problems) == 1
    assert (f"neighbouring licon 1.100 um apart, centre to centre, at ({ax / 1000:.3f}, {ay / 1000:.3f}) "
            f"and ({bx / 1000:.3f}, {by / 1000:.3f}) um; ring.1 allows 1.000 um, "
            f"and 1 more gap exceeds it") in problems[0]


@pytest.mark.parametrize("corner", [True, False], ids=["corner_cut", "no_corner_cut"])
def test_contact_pitch_holds_round_a_corner(tmp_path, corner):
    drawing = layouts.pitch_ring("mcon", "bottom", (1000, 1000, 1000), step=800, corner=corner)
    cell, path = layouts.written(drawing, tmp_path)
    problems = rings.check(path, cell.rings, GROUND)
    if corner:
        assert problems == []
    else:
        assert len(problems) == 1
        assert problems[0].startswith("corner of the left and bottom sides of p+ ring at ")
        assert "has neighbouring mcon 1.250 um apart" in problems[0]


@pytest.mark.parametrize("side", layouts.SIDES)
@pytest.mark.parametrize("layer", ["met1", "li1"])
def test_cut_strap_over_an_intact_tap_fails(tmp_path, side, layer):
    drawing, outer = layouts.single()
    gap = shifted(layouts.cut_side(drawing, outer, side, (layer,)), drawing)
    cell, path = layouts.written(drawing, tmp_path)
    x0, y0, x1, y1 = cell.rings[0].outer
    line = {"bottom": y0 + HALF, "top": y1 - HALF, "left": x0 + HALF, "right": x1 - HALF}[side]
    if side in ("bottom", "top"):
        piece = (gap[0], line - 5, gap[2], line + 5)
    else:
        piece = (line - 5, gap[1], line + 5, gap[3])
    problems = rings.check(path, cell.rings, GROUND)
    assert problems == [f"{layer} strap of p+ ring at ({x0 / 1000:.3f}, {y0 / 1000:.3f}) um is cut at {span(piece)}"]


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
    assert has(problems, "declared p+ ring on vss is not closed in the layout")


def test_ring_joining_two_ports_fails(tmp_path):
    drawing, _ = layouts.single()
    drawing.pin("vdd", drawing.pins[0].rect, use="power")
    problems = rings.check(layouts.write(drawing, tmp_path), SUBSTRATE, {"vss", "vdd"})
    assert has(problems, "joins the labelled nets vdd, vss")


def test_ring_labelled_only_through_met4_passes(tmp_path):
    drawing, outer = layouts.single(net="")
    x, y = (outer[0] + outer[2]) // 2, outer[1] + RING_WIDTH // 2
    stack(drawing, x, y, "met1", "met4", land=True)
    drawing.pin("vss", wire(drawing, "met4", (x, y), (x, y - 3000)), use="ground")
    assert rings.check(layouts.write(drawing, tmp_path), SUBSTRATE, GROUND) == []


def test_via3_on_capm_joins_no_plates(tmp_path):
    drawing = Drawing("mim")
    plate = drawing.add("met3", 0, 0, 2000, 2000)
    drawing.add("capm", 200, 200, 1800, 1800)
    drawing.add("via3", 900, 900, 1100, 1100)
    drawing.pin("bias", drawing.add("met4", 300, 300, 1700, 1700))
    inner = grow(box_union([layouts.fet(drawing, 3000, 0, "nsdm"), plate.box]), layouts.MARGIN)
    draw_ring(drawing, "p", "vss", inner)
    outer = grow(inner, RING_WIDTH)
    layouts.pin_tab(drawing, outer, "vss", "ground")
    y = outer[1] + RING_WIDTH // 2
    stack(drawing, 1000, y, "met1", "met3", land=True)
    wire(drawing, "met3", (1000, y), (1000, plate.y0 + 300))
    assert rings.check(layouts.write(drawing, tmp_path), SUBSTRATE, GROUND) == []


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
        assert problems[-1] == f"declared p+ ring on {wrong} is not closed in the layout"


@pytest.mark.parametrize("well, substrate, passes", [
    ("s", "vss", True),
    ("x", "vss", False),
    ("s", "bias", False),
])
def test_well_ring_on_its_declared_net(tmp_path, well, substrate, passes):
    drawing = layouts.pair(well, substrate)
    problems = rings.check(layouts.write(drawing, tmp_path), [("n", "s"), ("p", "vss")], GROUND)
    assert (problems == []) == passes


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
    for extra in ((), ("--ring", "p:vss")):
        result = run(path, *extra)
        assert result.returncode == 2
        assert result.stdout.splitlines() == [f"FAIL {path}: {problems[0]}"]


# ----------------------------------------------------------------------
# Built cells
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", NAMES)
def test_built_cell_passes(built, name):
    _, path = built[name]
    assert rings.check(path, *rings.declaration(name)) == []


@pytest.mark.parametrize("name", RINGED)
def test_built_cell_with_a_deleted_ring_side_fails(tmp_path, name):
    cell = build.make(name)
    ring = layouts.outermost(cell)
    path = tmp_path / f"{name}.gds"
    gds.write(layouts.delete_side(cell, "left"), path)
    problems = rings.check(path, *rings.declaration(name))
    implant = rings.IMPLANTS[ring.implant]
    assert has(problems, f"{implant} tap at") and has(problems, "has a gap")
    assert f"{named(ring)} is not closed in the layout: no {implant} tap at {span(inner_side(ring.outer, 'left'))}" \
        in problems


@pytest.mark.parametrize("name", NESTED)
def test_built_cell_with_an_inner_ring_side_deleted_fails(tmp_path, name):
    cell = build.make(name)
    ring = min(cell.rings, key=lambda ring: (ring.outer[2] - ring.outer[0]) * (ring.outer[3] - ring.outer[1]))
    path = tmp_path / f"{name}.gds"
    gds.write(layouts.delete_side(cell, "right", ring), path)
    problems = rings.check(path, *rings.declaration(name))
    assert f"{named(ring)} is not closed in the layout: no {rings.IMPLANTS[ring.implant]} tap at " \
           f"{span(inner_side(ring.outer, 'right'))}" in problems


def test_fault_says_what_the_check_prints(tmp_path):
    with (ROOT / "signoff" / "primitives.toml").open("rb") as handle:
        fault = next(fault for fault in tomllib.load(handle)["fault"] if fault["name"] == "guard_ring_segment_deleted")
    cell = layouts.delete_side(build.make("diffpair_cc_m"), "left")
    path = tmp_path / "diffpair_cc_m.gds"
    gds.write(cell, path)
    assert fault["command"] == "python3 -m brasc.rings build/gds/diffpair_cc_m.gds"
    result = run(path)
    assert result.returncode == 1
    assert fault["says"] in result.stdout
    assert fault["says"].startswith("declared p+ ring on vss at ")


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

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
    assert result.stdout == ("FAIL single: single is not in brasc.build.CELLS and no ring is declared; "
                             "declare each ring with --ring IMPLANT:NET, for example --ring p:VSS --ring n:VDD\n")


def test_command_line_takes_ring_declarations(tmp_path):
    drawing, _ = layouts.single()
    cell, path = layouts.written(drawing, tmp_path)
    x0, y0, x1, y1 = (value / 1000 for value in cell.rings[0].outer)

    result = run(path, "--ring", "p:vss")
    assert (result.returncode, result.stdout) == (0, "PASS single\n")
    result = run(path, "--ring", f"p:vss@{x0},{y0},{x1},{y1}", "--supply", "vss")
    assert (result.returncode, result.stdout) == (0, "PASS single\n")

    result = run(path, "--ring", f"p:vss@{x0 - 0.005},{y0},{x1},{y1}")
    assert result.returncode == 1
    assert result.stdout.startswith(f"FAIL single: declared p+ ring on vss at ({x0 - 0.005:.3f}, {y0:.3f}) to "
                                    f"({x1:.3f}, {y1:.3f}) um is not closed in the layout: no p+ tap at ")

    result = run(path, "--ring", "n:vss")
    assert result.returncode == 1
    assert "declared n+ ring on vss is not closed in the layout" in result.stdout


def test_command_line_declares_every_ring(tmp_path):
    path = layouts.write(layouts.pair("s", "vss"), tmp_path)
    assert run(path, "--ring", "n:s", "--ring", "p:vss", "--supply", "vss").returncode == 0
    assert run(path, "--ring", "n:s", "--ring", "p:vss").returncode == 0
    result = run(path, "--ring", "p:vss")
    assert result.returncode == 1 and "on s matches no declared ring" in result.stdout


def test_command_line_supplies_default_to_the_declared_nets(tmp_path):
    drawing, _ = layouts.single(net="bias", use="signal")
    path = layouts.write(drawing, tmp_path)
    assert run(path, "--ring", "p:bias").returncode == 0
    result = run(path, "--ring", "p:bias", "--supply", "vss,vdd")
    assert result.returncode == 1 and "on bias is not on a supply port" in result.stdout


def test_command_line_rings_replace_a_built_declaration(built):
    _, path = built["guardring_s"]
    result = run(path, "--ring", "n:vss")
    assert result.returncode == 1
    assert "declared n+ ring on vss is not closed in the layout" in result.stdout


@pytest.mark.parametrize("arguments", [
    ("--ring", "q:vss"),
    ("--ring", "p"),
    ("--ring", "p:"),
    ("--ring", ":vss"),
    ("--ring", "p:v ss"),
    ("--ring", "p:vss@1,2,3"),
    ("--ring", "p:vss@1,2,3,4,5"),
    ("--ring", "p:vss@a,0,1,1"),
    ("--ring", "p:vss@1,0,0,1"),
    ("--ring", "p:vss@0,1,1,1"),
    ("--ring", "p:vss@0.0001,0,1,1"),
    ("--ring", "p:vss@nan,0,1,1"),
    ("--ring", "p:vss@inf,0,1,1"),
    ("--ring", "p:vss", "--supply", ""),
    ("--ring", "p:vss", "--supply", "vss,,vdd"),
    ("--supply", "vss"),
], ids=lambda arguments: " ".join(arguments))
def test_command_line_refuses_garbled_options(tmp_path, arguments):
    drawing, _ = layouts.single()
    result = run(layouts.write(drawing, tmp_path), *arguments)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "error:" in result.stderr


def test_ring_argument_reads_position_in_um():
    assert rings.ring_argument("p:VSS") == rings.Declared("p", "VSS")
    declared = rings.ring_argument("n:VDD@0,0.005,10.5,20")
    assert declared.outer == (0, 5, 10500, 20000) and declared.width == rings.EDGE_WIDTH


def test_command_line_help_shows_the_declaration_form():
    result = run("--help")
    assert result.returncode == 0
    assert "--ring IMPLANT:NET" in result.stdout and "--supply NET,NET" in result.stdout


def test_command_line_reports_every_file(tmp_path, built):
    _, path = built[NAMES[0]]
    result = run(layouts.empty(tmp_path), path)
    assert result.returncode == 2
    assert result.stdout.splitlines()[1] == f"PASS {NAMES[0]}"

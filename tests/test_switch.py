# ----------------------------------------------------------------------
# test_switch.py   The switch_n generator and its drawn cells
# ----------------------------------------------------------------------

import dataclasses

import klayout.db as kdb
import pytest

from brasc import build
from brasc.cells import switch
from brasc.cells.switch import SwitchSize, for_role, switch_n
from brasc.layout import gds, sky130
from brasc.layout.shapes import CellError
from brasc.netlist import spice

SIZES = switch.sizes()
NAMES = [f"switch_n_{size.role}" for size in SIZES]
SPREAD = [SwitchSize("one", 420, 1), SwitchSize("two", 1000, 2), SwitchSize("five", 5000, 5),
          SwitchSize("eight", 16000, 8), SwitchSize("long", 2000, 2, 300)]


def _rail_vias(cell, net):
    """x centres of the via cuts on a net's met2 rail."""
    rail = next(pin.rect for pin in cell.pins if pin.net == net)
    return sorted((rect.x0 + rect.x1) // 2 for rect in cell.rects
                  if rect.layer == "via" and rect.y0 >= rail.y0 and rect.y1 <= rail.y1)


# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

@pytest.mark.parametrize("size", SPREAD + list(SIZES), ids=lambda size: f"{size.role}")
def test_fingers_split_the_width_evenly(size):
    cell = switch_n(size)
    assert len(cell.devices) == size.fingers
    assert sum(device.w for device in cell.devices) == size.width
    assert {device.w for device in cell.devices} == {size.width // size.fingers}
    assert {device.l for device in cell.devices} == {size.length}
    assert {device.model for device in cell.devices} == {size.model}
    assert not any(device.dummy for device in cell.devices)


@pytest.mark.parametrize("size", SPREAD, ids=lambda size: size.role)
def test_terminals_and_body(size):
    cell = switch_n(size)
    for device in cell.devices:
        assert dict(device.terminals) == {"d": "d", "g": "g", "s": "s", "b": "vss"}


@pytest.mark.parametrize("size", SPREAD, ids=lambda size: size.role)
def test_one_device_line_per_finger_without_m(size):
    lines = [line for line in spice.text(switch_n(size), "h").splitlines() if line.startswith("X")]
    assert len(lines) == size.fingers
    assert not any(" m=" in line for line in lines)


# ----------------------------------------------------------------------
# Regions and pins
# ----------------------------------------------------------------------

@pytest.mark.parametrize("size", SPREAD, ids=lambda size: size.role)
def test_regions_alternate_from_a_source_at_the_left(size):
    cell = switch_n(size)
    columns = sorted([(x, "s") for x in _rail_vias(cell, "s")] + [(x, "d") for x in _rail_vias(cell, "d")])
    order = "".join(net for _, net in columns)
    assert order == "".join("sd"[index % 2] for index in range(size.fingers + 1))
    assert order[-1] == ("s" if size.fingers % 2 == 0 else "d")


@pytest.mark.parametrize("size", SPREAD, ids=lambda size: size.role)
def test_every_finger_reaches_the_gate_rail(size):
    cell = switch_n(size)
    assert len(_rail_vias(cell, "g")) == size.fingers


@pytest.mark.parametrize("size", [SwitchSize("two", 1000, 2), SwitchSize("eight", 16000, 8)],
                         ids=lambda size: size.role)
def test_gates_share_one_poly_bar(tmp_path, size):
    cell = switch_n(size)
    path = tmp_path / f"{cell.name}.gds"
    gds.write(cell, path)
    layout = kdb.Layout()
    layout.read(str(path))
    layer = sky130.layer("poly")
    poly = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(layer.number, layer.drawing))).merged()
    assert poly.count() == 1


@pytest.mark.parametrize("size", SPREAD, ids=lambda size: size.role)
def test_pins_in_order_with_their_directions(size):
    cell = switch_n(size)
    assert cell.ports == switch.PORTS == ("d", "s", "g", "vss")
    pins = {pin.net: pin for pin in cell.pins}
    assert [(pins[net].direction, pins[net].use) for net in switch.PORTS] == [
        ("inout", "signal"), ("inout", "signal"), ("input", "signal"), ("inout", "ground")]
    assert {pins[net].rect.layer for net in ("d", "s", "g")} == {"met2"}
    assert pins["vss"].rect.layer == "met1"


def test_ring_on_vss_around_the_row():
    cell = switch_n(SwitchSize("two", 1000, 2))
    assert [(ring.implant, ring.net) for ring in cell.rings] == [("p", "vss")]
    diff = next(rect for rect in cell.rects if rect.layer == "diff")
    x0, y0, x1, y1 = cell.rings[0].outer
    assert x0 < diff.x0 and y0 < diff.y0 and x1 > diff.x1 and y1 > diff.y1


def test_parameters_and_name():
    cell = switch_n(SwitchSize("transfer", 3000, 3))
    assert cell.name == "switch_n_transfer"
    assert dict(cell.parameters) == {"w_um": 3.0, "fingers": 3, "finger_w_um": 1.0, "l_um": 0.15,
                                     "role": "transfer", "roles": "transfer", "model": "nfet_01v8"}
    shared = switch_n(SwitchSize("sample", 420, 1, roles=("sample", "refn")))
    assert shared.parameter("roles") == "sample refn"


def test_a_1_um_switch_is_a_few_um_each_way():
    _, _, width, height = switch_n(SwitchSize("sample", 1000, 1)).bbox()
    assert width <= 3000 and height <= 5000


# ----------------------------------------------------------------------
# Sizes the generator refuses
# ----------------------------------------------------------------------

def test_finger_at_difftap_2_builds():
    assert switch_n(SwitchSize("edge", 840, 2)).devices[0].w == sky130.rule("difftap.2") == 420


@pytest.mark.parametrize("size, words", [
    (SwitchSize("narrow", 415, 1), "under difftap.2"),
    (SwitchSize("narrow", 830, 2), "under difftap.2"),
    (SwitchSize("none", 1000, 0), "not a positive integer"),
    (SwitchSize("negative", 1000, -2), "not a positive integer"),
    (SwitchSize("text", 1000, "2"), "not a positive integer"),
    (SwitchSize("float", 1000, 2.0), "not a positive integer"),
    (SwitchSize("uneven", 1000, 3), "off the 5 nm grid"),
    (SwitchSize("offgrid", 1010, 4), "off the 5 nm grid"),
    (SwitchSize("zero", 0, 1), "not a positive number"),
])
def test_bad_sizes_are_refused(size, words):
    with pytest.raises(CellError, match=words):
        switch_n(size)


# ----------------------------------------------------------------------
# Sizes from the sizing
# ----------------------------------------------------------------------

def test_every_sized_width_is_built_once():
    widths = [(size.model, size.width, size.fingers) for size in SIZES]
    assert len(widths) == len(set(widths))
    assert [name for name in build.CELLS if name.startswith("switch_n_")] == NAMES
    for size in SIZES:
        assert build.CELLS[f"switch_n_{size.role}"] == (switch_n, size)


def test_every_role_has_a_cell_of_its_model_and_width():
    from brasc import sizing

    served = {role for size in SIZES for role in size.roles}
    assert served == {role for role, *_ in sizing.switch_sizes()}
    for role, model, width, fingers in sizing.switch_sizes():
        assert any(role in size.roles and (size.model, size.width, size.fingers) == (model, width, fingers)
                   for size in SIZES)


def test_an_unknown_model_is_refused():
    with pytest.raises(CellError, match="model .nokit. is not one of"):
        switch_n(SwitchSize("sample", 420, 1, model="nokit"))


def test_no_cell_serves_an_unknown_role():
    with pytest.raises(CellError, match="no switch cell serves the role 'nokit'"):
        for_role("nokit")


def test_the_integrator_configuration_lists_every_switch_cell():
    import pathlib
    import tomllib

    configuration = pathlib.Path(__file__).resolve().parents[1] / "signoff" / "integrator.toml"
    listed = tomllib.loads(configuration.read_text())["library"]["cells"]
    assert sorted(name for name in listed if name.startswith("switch_n_")) == sorted(NAMES)


def test_sizes_are_frozen():
    with pytest.raises(dataclasses.FrozenInstanceError):
        SIZES[0].width = 1

# ----------------------------------------------------------------------
# test_pnp.py   pnp arrays against their own descriptions
# ----------------------------------------------------------------------

import klayout.db as kdb
import pytest

from brasc.layout import sky130
from brasc.primitives import pnp

NAMES = [f"pnp_array_{size}" for size in "sml"]

# emitter area of each kit device, um2, as Magic's extraction windows bound it
KIT_AREA = {"pnp_05v5_W0p68L0p68": 0.4624, "pnp_05v5_W3p40L3p40": 11.56}


@pytest.fixture(scope="module")
def drawn(built):
    cells = {}
    for name in NAMES:
        cell, path = built[name]
        layout = kdb.Layout()
        layout.read(str(path))
        top = layout.top_cell()

        def region(layer_name):
            layer = sky130.layer(layer_name)
            return kdb.Region(top.begin_shapes_rec(layout.layer(layer.number, layer.drawing))).merged()

        cells[name] = (cell, {key: region(key) for key in ("diff", "nwell", "pnp")}, layout.dbu)
    return cells


def _emitters(cell):
    """Emitter boxes in the order the units were drawn, which is the device order."""
    return [rect for rect in cell.rects if rect.layer == "diff"]


@pytest.mark.parametrize("name", NAMES)
def test_one_emitter_of_the_kit_area_per_device(drawn, name):
    cell, layers, dbu = drawn[name]
    emitters = list((layers["diff"] & layers["pnp"]).each())
    assert len(emitters) == len(cell.devices)
    for device in cell.devices:
        assert device.model == cell.parameter("model")
    for emitter in emitters:
        assert emitter.area() * dbu * dbu == pytest.approx(KIT_AREA[cell.parameter("model")], abs=1e-6)


@pytest.mark.parametrize("name", NAMES)
def test_each_emitter_has_its_own_marked_well(drawn, name):
    cell, layers, _ = drawn[name]
    wells = list(layers["nwell"].each())
    assert len(wells) == len(cell.devices)
    for well in wells:
        assert (layers["diff"] & kdb.Region(well)).count() == 1
    assert (layers["pnp"] ^ layers["nwell"]).is_empty()
    assert sorted(ring.net for ring in cell.rings if ring.implant == "n") == ["b"] * len(cell.devices)


@pytest.mark.parametrize("name, dummies", [("pnp_array_s", 0), ("pnp_array_m", 0), ("pnp_array_l", 16)])
def test_terminals_of_1x_8x_and_dummies(drawn, name, dummies):
    cell, _, _ = drawn[name]
    emitters = [device.net("e") for device in cell.devices]
    assert emitters.count("e1") == 1
    assert emitters.count("e8") == 8
    assert emitters.count("b") == dummies
    assert all(device.dummy == (device.net("e") == "b") for device in cell.devices)
    assert {device.net("c") for device in cell.devices} == {"vss"}
    assert {device.net("b") for device in cell.devices} == {"b"}
    assert cell.ports == pnp.PORTS


@pytest.mark.parametrize("name", NAMES)
def test_8x_surrounds_the_1x_on_one_centroid(drawn, name):
    cell, _, _ = drawn[name]
    centres = {}
    for device, rect in zip(cell.devices, _emitters(cell)):
        centres.setdefault(device.net("e"), []).append(((rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2))
    (x1, y1), = centres["e1"]
    eight = centres["e8"]
    assert sum(x for x, _ in eight) / 8 == x1
    assert sum(y for _, y in eight) / 8 == y1
    step = pnp.pitch(pnp.SIZES[name[-1]])
    assert sorted(((x - x1) / step, (y - y1) / step) for x, y in eight) == \
        sorted((i, j) for i in (-1, 0, 1) for j in (-1, 0, 1) if (i, j) != (0, 0))


def test_patterns_as_in_the_datasheet():
    assert pnp.pattern(pnp.SIZES["s"]) == ("8 8 8", "8 1 8", "8 8 8")
    assert pnp.pattern(pnp.SIZES["l"]) == ("D D D D D", "D 8 8 8 D", "D 8 1 8 D", "D 8 8 8 D", "D D D D D")


def test_large_array_core_is_the_medium_array():
    assert pnp.SIZES["l"].model == pnp.SIZES["m"].model
    assert pnp.pitch(pnp.SIZES["l"]) == pnp.pitch(pnp.SIZES["m"])

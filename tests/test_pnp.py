# ----------------------------------------------------------------------
# test_pnp.py   pnp arrays against their own descriptions
# ----------------------------------------------------------------------

import klayout.db as kdb
import pytest

from brasc.layout import sky130
from brasc.layout.shapes import CellError
from brasc.primitives import pnp

NAMES = [f"pnp_array_{size}" for size in "sml"]

# emitter area of the W3p40L3p40 device, um2, as Magic's extraction windows bound it
KIT_AREA = 11.56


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

        layers = {key: region(key) for key in ("diff", "nwell", "pnp", "met1", "met2")}
        cells[name] = (cell, layers, layout.dbu)
    return cells


def _emitters(cell):
    """Emitter boxes in the order the units were drawn, which is the device order."""
    return [rect for rect in cell.rects if rect.layer == "diff"]


def _centres(cell):
    """Emitter centres in nm, keyed by emitter net."""
    centres = {}
    for device, rect in zip(cell.devices, _emitters(cell)):
        centres.setdefault(device.net("e"), []).append(((rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2))
    return centres


def _net_region(layers, layer, pin):
    """The merged piece of ``layer`` under a pin."""
    probe = kdb.Region(kdb.Box(pin.rect.x0, pin.rect.y0, pin.rect.x1, pin.rect.y1))
    return layers[layer].interacting(probe)


def _emitter_regions(cell, net):
    boxes = [rect for device, rect in zip(cell.devices, _emitters(cell)) if device.net("e") == net]
    return kdb.Region([kdb.Box(rect.x0, rect.y0, rect.x1, rect.y1) for rect in boxes])


def _pin(cell, net):
    return next(pin for pin in cell.pins if pin.net == net)


# ----------------------------------------------------------------------
# Units and wells
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", NAMES)
def test_one_emitter_of_the_kit_area_per_device(drawn, name):
    cell, layers, dbu = drawn[name]
    emitters = list((layers["diff"] & layers["pnp"]).each())
    assert len(emitters) == len(cell.devices)
    for emitter in emitters:
        assert emitter.area() * dbu * dbu == pytest.approx(KIT_AREA, abs=1e-6)


@pytest.mark.parametrize("name", NAMES)
def test_one_model_for_every_unit(drawn, name):
    cell, _, _ = drawn[name]
    assert {device.model for device in cell.devices} == {"pnp_05v5_W3p40L3p40"}
    assert cell.parameter("model") == "pnp_05v5_W3p40L3p40"


@pytest.mark.parametrize("name", NAMES)
def test_each_emitter_has_its_own_marked_well(drawn, name):
    cell, layers, _ = drawn[name]
    wells = list(layers["nwell"].each())
    assert len(wells) == len(cell.devices)
    for well in wells:
        assert (layers["diff"] & kdb.Region(well)).count() == 1
    assert (layers["pnp"] ^ layers["nwell"]).is_empty()
    assert sorted(ring.net for ring in cell.rings if ring.implant == "n") == ["b"] * len(cell.devices)
    assert [ring.net for ring in cell.rings if ring.implant == "p"] == ["vss"]


@pytest.mark.parametrize("name, ones, eights, dummies, grid", [
    ("pnp_array_s", 1, 8, 0, "3 x 3"),
    ("pnp_array_m", 1, 8, 16, "5 x 5"),
    ("pnp_array_l", 2, 16, 22, "8 x 5"),
])
def test_unit_counts(drawn, name, ones, eights, dummies, grid):
    cell, _, _ = drawn[name]
    emitters = [device.net("e") for device in cell.devices]
    assert (emitters.count("e1"), emitters.count("e8"), emitters.count("b")) == (ones, eights, dummies)
    assert len(cell.devices) == ones + eights + dummies
    assert (cell.parameter("units_1x"), cell.parameter("units_8x"), cell.parameter("dummies")) == (ones, eights, dummies)
    assert cell.parameter("grid") == grid


@pytest.mark.parametrize("name", NAMES)
def test_terminals_of_1x_8x_and_dummies(drawn, name):
    cell, _, _ = drawn[name]
    assert all(device.dummy == (device.net("e") == "b") for device in cell.devices)
    assert {device.net("c") for device in cell.devices} == {"vss"}
    assert {device.net("b") for device in cell.devices} == {"b"}
    assert cell.ports == pnp.PORTS


@pytest.mark.parametrize("name", NAMES)
def test_design_current_is_the_density_times_the_1x_area(drawn, name):
    cell, _, _ = drawn[name]
    area = cell.parameter("units_1x") * KIT_AREA
    assert cell.parameter("i1x_ua") == pytest.approx(pnp.DENSITY_UA_PER_UM2 * area, rel=1e-9)


# ----------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------

def test_patterns_as_in_the_datasheet():
    assert pnp.pattern(pnp.SIZES["s"]) == ("8 8 8", "8 1 8", "8 8 8")
    assert pnp.pattern(pnp.SIZES["m"]) == ("D D D D D", "D 8 8 8 D", "D 8 1 8 D", "D 8 8 8 D", "D D D D D")
    assert pnp.pattern(pnp.SIZES["l"]) == ("D D D D D D D D", "D 8 8 8 8 8 8 D", "D 8 8 1 1 8 8 D",
                                           "D 8 8 8 8 8 8 D", "D D D D D D D D")


@pytest.mark.parametrize("name", NAMES)
def test_1x_and_8x_share_the_array_centre(drawn, name):
    cell, layers, _ = drawn[name]
    centres = _centres(cell)
    box = layers["nwell"].bbox()
    middle = ((box.left + box.right) / 2, (box.bottom + box.top) / 2)
    for net in ("e1", "e8"):
        points = centres[net]
        assert (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)) == middle


def test_medium_array_core_is_the_small_array():
    medium = pnp.SIZES["m"].pattern
    assert tuple(row[1:-1] for row in medium[1:-1]) == pnp.SIZES["s"].pattern
    assert set(medium[0] + medium[-1]) == {"D"}
    assert {row[0] + row[-1] for row in medium} == {"DD"}


@pytest.mark.parametrize("rows, message", [
    (("888", "818", "88"), "rectangle"),
    (("888", "81X", "888"), "rectangle"),
    (("888", "818", "88D"), "need 8 8x units"),
    (("8888", "8181", "8888", "8888"), "need 16 8x units"),
    (("818", "888", "888"), "centroids differ"),
    (("888", "188", "888"), "centroids differ"),
    (("888888", "881888", "881888"), "not on one row"),
])
def test_a_broken_pattern_is_refused(rows, message):
    with pytest.raises(CellError, match=message):
        pnp.check_pattern(pnp.PnpSize("x", rows))


# ----------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", NAMES)
def test_each_emitter_net_is_one_piece_of_met2(drawn, name):
    cell, layers, _ = drawn[name]
    assert layers["met2"].count() == 2
    for net in ("e1", "e8"):
        piece = _net_region(layers, "met2", _pin(cell, net))
        assert piece.count() == 1
        assert _emitter_regions(cell, net).not_interacting(piece).is_empty()


@pytest.mark.parametrize("name", NAMES)
def test_no_emitter_wiring_passes_over_the_other_device(drawn, name):
    cell, layers, _ = drawn[name]
    e1 = _net_region(layers, "met2", _pin(cell, "e1"))
    e8 = _net_region(layers, "met2", _pin(cell, "e8"))
    assert (e1 & _emitter_regions(cell, "e8")).is_empty()
    assert (e8 & _emitter_regions(cell, "e1")).is_empty()
    assert (e1 & _emitter_regions(cell, "b")).is_empty()
    assert (e8 & _emitter_regions(cell, "b")).is_empty()


def test_1x_wiring_of_the_large_array_is_mirror_symmetric(drawn):
    cell, layers, _ = drawn["pnp_array_l"]
    e1 = _net_region(layers, "met2", _pin(cell, "e1"))
    box = layers["nwell"].bbox()
    mirror = kdb.Trans(kdb.Trans.M90, box.left + box.right, 0)
    assert (e1.transformed(mirror) ^ e1).is_empty()
    ones = [x for x, _ in _centres(cell)["e1"]]
    assert sum(ones) == box.left + box.right


@pytest.mark.parametrize("name", NAMES)
def test_dummy_emitters_sit_on_the_base_metal(drawn, name):
    cell, layers, _ = drawn[name]
    base = _net_region(layers, "met1", _pin(cell, "b"))
    dummies = _emitter_regions(cell, "b")
    assert dummies.not_interacting(base).is_empty()
    for net in ("e1", "e8"):
        assert (base & _emitter_regions(cell, net)).is_empty()

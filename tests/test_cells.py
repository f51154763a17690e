# ----------------------------------------------------------------------
# test_cells.py   Drawn primitives against their own descriptions
# ----------------------------------------------------------------------

import klayout.db as kdb
import pytest

from brasc import build
from brasc.layout import gds, sky130
from brasc.netlist import spice

NAMES = sorted(build.CELLS)


def flat_devices(cell):
    """Devices of the cell and of every placed child, counted once per placement."""
    return len(cell.devices) + sum(flat_devices(placed.cell) for placed in cell.instances)


WITH_DEVICES = [name for name in NAMES if flat_devices(build.make(name))]
TRANSISTOR_CELLS = [name for name in NAMES if name.startswith(("mirror_", "diffpair_"))]


def _region(layout, top, name):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*_pair(name))))


def _drawn_devices(path):
    """Gates, poly resistor bodies, MIM plates and pnp units, one polygon per drawn device."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    poly = _region(layout, top, "poly")
    gates = (poly & _region(layout, top, "diff")).merged()
    bodies = (poly & _region(layout, top, "polyres")).merged()
    plates = _region(layout, top, "capm").merged()
    units = _region(layout, top, "pnp").merged()
    return gates.count() + bodies.count() + plates.count() + units.count()


def _pair(name):
    layer = sky130.layer(name)
    return layer.number, layer.drawing


@pytest.mark.parametrize("name", WITH_DEVICES)
def test_spice_device_count_equals_drawn_devices(built, name):
    cell, path = built[name]
    circuits = spice.subcircuits(spice.text(cell, "h"))

    def count(circuit):
        total = 0
        for _, words in circuits[circuit][1]:
            total += 1 if words[-1].startswith("sky130_fd_pr__") or any(
                word.startswith("sky130_fd_pr__") for word in words) else count(words[-1])
        return total

    assert count(name) == _drawn_devices(path) == flat_devices(cell)


@pytest.mark.parametrize("name", NAMES)
def test_every_port_and_named_inner_net_is_labelled_once(built, name):
    cell, path = built[name]
    labels = [text for text, *_ in gds.read_labels(path)]
    assert sorted(labels) == sorted(cell.ports + tuple(label.net for label in cell.labels))


@pytest.mark.parametrize("name", WITH_DEVICES)
def test_cell_carries_a_ring_on_a_supply_port(built, name):
    cell, _ = built[name]
    supplies = {pin.net for pin in cell.pins if pin.use in ("power", "ground")}
    assert any(ring.net in supplies for ring in cell.rings)


def _centroid(cell, prefix):
    indices = [index for index, device in enumerate(cell.devices) if device.name.startswith(prefix)]
    return sum(indices) / len(indices)


@pytest.mark.parametrize("size", "sml")
def test_pair_sides_share_a_centroid(built, size):
    cell, _ = built[f"diffpair_cc_{size}"]
    assert _centroid(cell, "MA_") == _centroid(cell, "MB_")
    order = "".join(device.name[1] for device in cell.devices if device.name[1] in "AB")
    assert order == "AABBBBAA"


@pytest.mark.parametrize("kind", ["ncas", "pcas"])
@pytest.mark.parametrize("size", "ml")
def test_mirror_branches_share_a_centroid(built, kind, size):
    cell, _ = built[f"mirror_{kind}_{size}"]
    assert _centroid(cell, "M1_") == _centroid(cell, "M2_")


@pytest.mark.parametrize("kind", ["ncas", "pcas"])
@pytest.mark.parametrize("size, ratio", [("s", 1), ("m", 2), ("l", 4)])
def test_mirror_ratio_in_drawn_widths(built, kind, size, ratio):
    cell, _ = built[f"mirror_{kind}_{size}"]
    width = {prefix: sum(d.w for d in cell.devices if d.name.startswith(prefix)) for prefix in ("M1_", "M2_")}
    assert width["M2_"] == ratio * width["M1_"]
    assert cell.parameter("ratio") == ratio


@pytest.mark.parametrize("size, side", [("s", 2000), ("m", 4000), ("l", 8000)])
def test_pair_side_width(built, size, side):
    cell, _ = built[f"diffpair_cc_{size}"]
    assert sum(d.w for d in cell.devices if d.name.startswith("MA_")) == side
    assert sum(d.w for d in cell.devices if d.name.startswith("MB_")) == side


@pytest.mark.parametrize("name", TRANSISTOR_CELLS)
def test_dummies_are_fully_tied(built, name):
    cell, _ = built[name]
    dummies = [device for device in cell.devices if device.dummy]
    assert len(dummies) == 2
    for device in dummies:
        assert len(set(device.nets)) == 1


@pytest.mark.parametrize("size", "sml")
def test_pair_well_ring_on_source_inside_a_supply_ring(built, size):
    cell, _ = built[f"diffpair_cc_{size}"]
    rings = {ring.implant: ring for ring in cell.rings}
    assert rings["n"].net == "s"
    assert rings["p"].net == "vss"
    inner, outer = rings["n"].outer, rings["p"].outer
    assert outer[0] < inner[0] and outer[1] < inner[1] and outer[2] > inner[2] and outer[3] > inner[3]
    assert {device.net("b") for device in cell.devices} == {"s"}


# ----------------------------------------------------------------------
# Cells with no device
# ----------------------------------------------------------------------

# signoff's lvs refuses a schematic with no device, so these cases stand in
# for it on the ring and tap-row cells: every tap shape is on the net of the
# one labelled port, and each port's net holds tap.

DEVICELESS = [name for name in NAMES if name.startswith(("guardring_", "subrow_"))]


@pytest.mark.parametrize("name", DEVICELESS)
def test_every_tap_is_on_its_labelled_port(built, name):
    from brasc import rings

    cell, path = built[name]
    layout, top = rings.load(path)
    layers = rings._layers(layout, top)
    nets = rings.Nets(layers, rings._labels(layout, top))
    found = set()
    for implant in ("ptap", "ntap"):
        for index in range(len(nets.polygons[implant])):
            names = nets.names((implant, index))
            assert len(names) == 1, f"{name}: a {implant} shape is on {names or 'no labelled net'}"
            found.add(names[0])
    assert found == set(cell.ports)


@pytest.mark.parametrize("name", [name for name in DEVICELESS if name.startswith("subrow_")])
def test_tap_row_is_contacted_along_its_length(built, name):
    cell, _ = built[name]
    tap = next(rect for rect in cell.rects if rect.layer == "tap")
    licons = sorted(rect.x0 for rect in cell.rects if rect.layer == "licon")
    mcons = sorted(rect.x0 for rect in cell.rects if rect.layer == "mcon")
    pitch = 2 * sky130.rule("licon.1") + sky130.rule("licon.2")
    assert licons[0] - tap.x0 <= pitch and tap.x1 - licons[-1] <= pitch
    assert max(b - a for a, b in zip(licons, licons[1:])) <= pitch
    assert len(mcons) >= len(licons) // 2

# ----------------------------------------------------------------------
# test_resstrings.py   Drawn resistor strings against their matching plan
# ----------------------------------------------------------------------

import klayout.db as kdb
import pytest

from brasc.layout import gds, sky130
from brasc.primitives.resstring import NODES, SEGMENTS, SIZES

CELLS = [f"resstring_xhigh_{size}" for size in "sml"]


def _bodies(cell):
    return sorted((rect for rect in cell.rects if rect.layer == "polyres"), key=lambda rect: rect.x0)


@pytest.mark.parametrize("name", CELLS)
def test_bodies_are_equal_and_on_one_pitch(built, name):
    cell, _ = built[name]
    size = SIZES[name[-1]]
    bodies = _bodies(cell)
    assert len(bodies) == SEGMENTS + 2
    assert {(body.width, body.height) for body in bodies} == {(size.width, size.length)}
    assert len({body.y0 for body in bodies}) == 1
    assert len({b.x0 - a.x0 for a, b in zip(bodies, bodies[1:])}) == 1


@pytest.mark.parametrize("name", CELLS)
def test_segments_run_upward_from_n0_with_a_dummy_at_each_end(built, name):
    cell, _ = built[name]
    devices = list(cell.devices)
    assert devices[0].dummy and devices[-1].dummy
    for index, device in enumerate(devices[1:-1], start=1):
        assert not device.dummy
        assert (device.net("r0"), device.net("r1"), device.net("sub")) == (NODES[index - 1], NODES[index], "vss")
    assert {device.model for device in devices} == {SIZES[name[-1]].model}
    assert {device.l for device in devices} == {SIZES[name[-1]].length}


@pytest.mark.parametrize("name", CELLS)
def test_node_straps_are_equal_and_labelled_at_their_middle(built, name):
    cell, path = built[name]
    straps = {pin.net: pin.rect for pin in cell.pins if pin.net in NODES}
    assert sorted(straps) == sorted(NODES)
    assert len({(rect.width, rect.height, rect.y0) for rect in straps.values()}) == 1
    xs = [straps[node].x0 for node in NODES]
    assert len({b - a for a, b in zip(xs, xs[1:])}) == 1

    # each strap sits in the gap right of its segment
    bodies = _bodies(cell)
    for index, node in enumerate(NODES):
        assert bodies[index].x1 < straps[node].x0 and straps[node].x1 < bodies[index + 1].x0

    labels = {text: (x, y) for text, _, x, y in gds.read_labels(path)}
    for node, rect in straps.items():
        assert abs(labels[node][1] - (rect.y0 + rect.y1) // 2) <= sky130.GRID


@pytest.mark.parametrize("name", CELLS)
def test_no_wiring_crosses_a_resistor_body(built, name):
    cell, _ = built[name]

    # the contact heads reach li.5 into the marked body, no further
    reach = sky130.rule("li.5")
    for body in _bodies(cell):
        inner = (body.x0, body.y0 + reach, body.x1, body.y1 - reach)
        for rect in cell.rects:
            if rect.layer in ("li1", "met1", "met2"):
                overlap = (rect.x0 < inner[2] and inner[0] < rect.x1 and rect.y0 < inner[3] and inner[1] < rect.y1)
                assert not overlap, f"{rect.layer} {rect.box} crosses the body {body.box}"


# Magic reads any poly head under URPM as the resistor contact xpc, whether or
# not licon is drawn, so DRC, LVS and the bench all pass with the slots gone.
# This geometry check on the written GDS is what sees a head without cuts.
SLOTS_PER_HEAD = {"s": 1, "m": 1, "l": 2}


def _heads(cell):
    """Poly head boxes past each body, bottom and top, in this cell's frame."""
    heads = []
    for body in _bodies(cell):
        for rect in cell.rects:
            if rect.layer == "poly" and rect.x0 == body.x0 and rect.x1 == body.x1:
                heads += [(body.x0, rect.y0, body.x1, body.y0), (body.x0, body.y1, body.x1, rect.y1)]
    return heads


@pytest.mark.parametrize("name", CELLS)
def test_every_head_carries_its_contact_slots(built, name):
    cell, path = built[name]
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    licon = sky130.layer("licon")
    cuts = kdb.Region(top.begin_shapes_rec(layout.layer(licon.number, licon.drawing)))

    heads = _heads(cell)
    assert len(heads) == 2 * (SEGMENTS + 2)
    for head in heads:
        inside = [box for box in (polygon.bbox() for polygon in cuts.each())
                  if box.left >= head[0] and box.right <= head[2] and box.bottom >= head[1] and box.top <= head[3]]
        assert len(inside) == SLOTS_PER_HEAD[name[-1]], f"head {head} has {len(inside)} slots"
        for box in inside:
            assert (box.width(), box.height()) == (190, 2000)

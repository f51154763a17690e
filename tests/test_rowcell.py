# ----------------------------------------------------------------------
# test_rowcell.py   Rail order, shields and rail checks of finger rows
# ----------------------------------------------------------------------

import pytest

from brasc import rings
from brasc.layout import sky130
from brasc.layout.draw import M1_VIA_WIDTH
from brasc.layout.shapes import CellError
from brasc.primitives import diffpair, rowcell
from brasc.primitives.mos import Finger, Region

PAIRS = [f"diffpair_cc_{size}" for size in "sml"]


def _rails(path):
    """Met2 rails of a built cell as (y centre, x0, x1, net), bottom first."""
    layout, top = rings.load(path)
    layers = rings._layers(layout, top)
    nets = rings.Nets(layers, rings._labels(layout, top))
    found = []
    for index, polygon in enumerate(nets.polygons["met2"]):
        box = polygon.bbox()
        if box.width() > 4 * box.height():
            names = nets.names(("met2", index))
            assert len(names) == 1, f"a met2 rail is on {names or 'no labelled net'}"
            found.append(((box.bottom + box.top) / 2, box.left, box.right, names[0]))
    return sorted(found)


def _diff(cell):
    return next(rect for rect in cell.rects if rect.layer == "diff")


# ----------------------------------------------------------------------
# Pair rails
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", PAIRS)
def test_pair_rails_alternate_with_the_source(built, name):
    cell, path = built[name]
    middle = sum(_diff(cell).box[1::2]) / 2
    rails = _rails(path)
    above = [net for y, _, _, net in rails if y > middle]
    below = [net for y, _, _, net in reversed(rails) if y < middle]
    assert tuple(above) == diffpair.TOP_RAILS == ("s", "da", "s", "db", "s")
    assert tuple(below) == diffpair.GATE_RAILS == ("s", "ga", "s", "gb", "s")


@pytest.mark.parametrize("name", PAIRS)
def test_drain_rails_match_and_gb_runs_on_past_ga(built, name):
    _, path = built[name]
    length = {net: x1 - x0 for _, x0, x1, net in _rails(path) if net != "s"}
    assert length["da"] == length["db"] == length["ga"]
    assert length["gb"] - length["ga"] == 2 * diffpair.GB_RAIL_EXTENSION


@pytest.mark.parametrize("name", PAIRS)
def test_every_gate_strap_has_a_shield_on_each_side(built, name):
    cell, _ = built[name]
    bottom = _diff(cell).y0
    straps = [rect for rect in cell.rects if rect.layer == "met1" and rect.x1 - rect.x0 == M1_VIA_WIDTH
              and rect.y1 < bottom and rect.y1 - rect.y0 > 1000]
    shields = {(rect.x0, rect.x1) for rect in cell.rects if rect.layer == "met1"
               and rect.x1 - rect.x0 == rowcell.SHIELD_WIDTH and rect.y1 < bottom}
    assert len(straps) == 8
    assert len(shields) == 9
    for strap in straps:
        left = min(strap.x0 - x1 for _, x1 in shields if x1 <= strap.x0)
        right = min(x0 - strap.x1 for x0, _ in shields if x0 >= strap.x1)
        assert left == right >= sky130.rule("m1.2")


# ----------------------------------------------------------------------
# Plans the row refuses
# ----------------------------------------------------------------------

def _plan(**changes):
    """Two fingers of one device between dummies, on a source ring."""
    length = changes.pop("l", 500)
    dummy = Finger("MD", "s", length, "s", "s", dummy=True)
    fingers = (dummy, Finger("MA", "ga", length, "s", "da"), Finger("MA", "ga", length, "s", "da"), dummy)
    regions = tuple(Region(net) for net in ("s", "s", "da", "s", "s"))
    settings = dict(name="row_test", model="pfet_01v8", width=1000, fingers=fingers, regions=regions,
                    body="s", top_nets=("s", "da", "s"), gate_nets=("s", "ga", "s"), ring_net="s",
                    outer_net="vss", shields=True)
    return rowcell.RowPlan(**(settings | changes))


def test_a_plain_plan_builds():
    drawing, rails, _, _ = rowcell.build(_plan())
    assert set(rails) == {"s", "da", "ga"}


@pytest.mark.parametrize("changes, words", [
    ({"top_nets": ("s", "da", "nowhere")}, "top rail of nowhere"),
    ({"gate_nets": ("s", "ga", "da")}, "gate rail of da"),
])
def test_a_rail_that_nothing_reaches_is_refused(changes, words):
    with pytest.raises(CellError, match=words):
        rowcell.build(_plan(**changes))


@pytest.mark.parametrize("net", ["gb", "s"])
def test_extending_a_rail_that_is_not_there_or_on_the_ring_is_refused(net):
    with pytest.raises(CellError, match=f"{net} has no rail of its own"):
        rowcell.build(_plan(extended=((net, 200),)))


def test_an_extended_rail_runs_on_at_both_ends():
    _, plain, _, _ = rowcell.build(_plan())
    _, longer, _, _ = rowcell.build(_plan(extended=(("ga", 200),)))
    assert (longer["ga"].x0, longer["ga"].x1) == (plain["ga"].x0 - 200, plain["ga"].x1 + 200)
    assert (longer["da"].x0, longer["da"].x1) == (plain["da"].x0, plain["da"].x1)


def test_shields_too_close_to_a_gate_strap_are_refused():
    with pytest.raises(CellError, match="under m1.2"):
        rowcell.build(_plan(l=300))
    rowcell.build(_plan(l=300, shields=False))


# ----------------------------------------------------------------------
# Gate bar
# ----------------------------------------------------------------------

def _switch_plan(gates, **changes):
    """Fingers at minimum length about alternating source and drain, no dummies."""
    fingers = tuple(Finger("M1", gate, 150, "s", "d") for gate in gates)
    regions = tuple(Region("sd"[index % 2]) for index in range(len(gates) + 1))
    settings = dict(name="bar_test", model="nfet_01v8", width=1000, fingers=fingers, regions=regions,
                    body="vss", top_nets=("d", "s"), gate_nets=tuple(dict.fromkeys(gates)), ring_net="vss")
    return rowcell.RowPlan(**(settings | changes))


def test_minimum_length_fingers_need_the_gate_bar():
    with pytest.raises(CellError, match="closer than poly.2"):
        rowcell.build(_switch_plan("ggg"))
    drawing, _, _, _ = rowcell.build(_switch_plan("ggg", gate_bar=True))
    pads = sorted((rect.x0, rect.x1) for rect in drawing.rects
                  if rect.layer == "poly" and rect.y1 < 0)
    assert all(left[1] >= right[0] for left, right in zip(pads, pads[1:]))


@pytest.mark.parametrize("gates", ["ab", "aab", "abb"])
def test_the_gate_bar_joins_no_two_gate_nets(gates):
    with pytest.raises(CellError, match="closer than poly.2"):
        rowcell.build(_switch_plan(gates, gate_bar=True))

# ----------------------------------------------------------------------
# test_route.py   Clearance, via stacks and channels of assembled cells
# ----------------------------------------------------------------------

import pytest

from brasc.layout import sky130
from brasc.layout.draw import Drawing
from brasc.layout.route import SPACE, WIDTH, Channel, Keepout, free_x, net_of, pad_box, stack, wire
from brasc.layout.shapes import CellError, Rect

R = sky130.rule


# ----------------------------------------------------------------------
# Clearance
# ----------------------------------------------------------------------

@pytest.mark.parametrize("layer", ["met2", "met3", "met4"])
@pytest.mark.parametrize("gap, clear", [(-5, False), (0, True), (5, True)])
def test_clearance_at_the_layer_spacing(layer, gap, clear):
    keepout = Keepout([Rect(layer, 0, 0, 1000, 400)])
    assert keepout.clear(layer, (1000 + SPACE[layer] + gap, 0, 2000, 400)) is clear
    assert keepout.clear(layer, (-1000 - SPACE[layer] - gap, 0, -SPACE[layer] - gap, 400)) is clear


def test_clearance_next_to_wide_met3_keeps_m3_3cd():
    wide = Keepout([Rect("met3", 0, 0, 3100, 3100)])
    narrow = Keepout([Rect("met3", 0, 0, 3100, 400)])
    box = (3100 + R("m3.2") + 10, 0, 4000, 400)
    assert narrow.clear("met3", box)
    assert not wide.clear("met3", box)
    assert wide.clear("met3", (3100 + R("m3.3cd"), 0, 4000, 400))


def test_clearance_ignores_other_layers_and_allowed_shapes():
    keepout = Keepout([Rect("met2", 0, 0, 1000, 400)])
    assert keepout.clear("met3", (0, 0, 1000, 400))
    assert not keepout.clear("met2", (900, 0, 1500, 400))
    assert keepout.clear("met2", (900, 0, 1500, 400), allow=[(0, 0, 1000, 400)])


def test_blocking_names_the_nearest_shape_in_both_orders():
    for first, second in (((0, 0, 400, 400), (5000, 0, 5400, 400)), ((5000, 0, 5400, 400), (0, 0, 400, 400))):
        keepout = Keepout([Rect("met4", *first), Rect("met4", *second)])
        assert keepout.blocking("met4", (500, 0, 900, 400)) == (0, 0, 400, 400)


def test_free_x_takes_the_first_clear_candidate_or_fails():
    keepout = Keepout([Rect("met3", 0, 0, 1000, 1000)])
    check = [("met3", lambda x: pad_box(x, 500, 400), ())]
    assert free_x(keepout, check, [500, 1300, 1600]) == 1600
    with pytest.raises(CellError, match="no clear position"):
        free_x(keepout, check, [500, 900])


# ----------------------------------------------------------------------
# Via stacks and wires
# ----------------------------------------------------------------------

def test_stack_from_met1_to_met4_has_three_cuts_and_area_pads():
    drawing = Drawing("stack")
    pads = stack(drawing, 1000, 1000, "met1", "met4")
    cuts = sorted(rect.layer for rect in drawing.rects if rect.layer in ("via", "via2", "via3"))
    assert cuts == ["via", "via2", "via3"]
    assert set(pads) == {"met1", "met2", "met3", "met4"}
    # m3.6 asks 0.24 um2 of a met3 pad between two cuts
    assert pads["met3"].width * pads["met3"].height >= 240000
    assert pads["met4"].width < 500


def test_stack_landing_on_a_rail_draws_no_pad_of_the_rail():
    drawing = Drawing("land")
    pads = stack(drawing, 1000, 1000, "met2", "met3", land=True)
    assert set(pads) == {"met3"}


@pytest.mark.parametrize("low, high", [("met4", "met1"), ("met2", "met2")])
def test_stack_must_go_up(low, high):
    with pytest.raises(CellError, match="no via stack"):
        stack(Drawing("down"), 0, 0, low, high)


def test_wire_is_straight_and_covers_its_ends():
    drawing = Drawing("wire")
    rect = wire(drawing, "met3", (1000, 0), (1000, 5000))
    assert rect.box == (800, -200, 1200, 5200)
    with pytest.raises(CellError, match="not straight"):
        wire(drawing, "met3", (0, 0), (1000, 1000))


# ----------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------

def test_channel_names_each_shield_track_and_keeps_one_net():
    channel = Channel(Drawing("c"), Keepout(), 0, ("vss", "a", "vss", "b"))
    assert channel.shields == ["vss1", "vss2"]
    assert [channel.y(name) for name in ("vss1", "a", "vss2", "b")] == [400, 1200, 2000, 2800]
    assert net_of("vss2") == "vss" and net_of("vssx") == "vssx"
    with pytest.raises(CellError, match="lists a net twice"):
        Channel(Drawing("c"), Keepout(), 0, ("a", "b", "a"))


def test_channel_runs_downward():
    channel = Channel(Drawing("c"), Keepout(), 0, ("a", "b"), direction=-1)
    assert (channel.y("a"), channel.y("b"), channel.far) == (-400, -1200, -1600)


def test_riser_meeting_another_net_fails_and_its_own_net_passes():
    drawing = Drawing("c")
    keepout = Keepout()
    channel = Channel(drawing, keepout, 10000, ("a", "b"))
    channel.riser("a", 1000, 0)
    channel.riser("a", 1000 + WIDTH["met3"], 0)
    with pytest.raises(CellError, match="the b riser at x = 1700 nm"):
        channel.riser("b", 1000 + WIDTH["met3"] + SPACE["met3"], 0)
    channel.riser("b", 1000 + 2 * WIDTH["met3"] + SPACE["met3"], 0)


def test_riser_clear_skips_blocked_candidates():
    drawing = Drawing("c")
    keepout = Keepout([Rect("met3", 0, 0, 1000, 9000)])
    channel = Channel(drawing, keepout, 10000, ("a",))
    # a 400 nm riser at 1500 nm stands m3.2 from the shape ending at 1000 nm
    assert channel.riser_clear("a", range(800, 3000, 100), 0) == 1500
    with pytest.raises(CellError, match="no clear place for a b riser"):
        Channel(drawing, keepout, 10000, ("b",)).riser_clear("b", [500], 0)


def test_track_spans_its_risers_or_its_reach():
    drawing = Drawing("c")
    channel = Channel(drawing, Keepout(), 0, ("a", "b", "c"))
    channel.riser("a", 1000, -2000)
    channel.riser("a", 5000, -2000)
    channel.tap("b", 3000)
    drawn = channel.draw({"c": (0, 9000)})
    assert (drawn["a"].x0, drawn["a"].x1) == (800, 5200)
    assert (drawn["b"].x0, drawn["b"].x1) == (2800, 3200)
    assert (drawn["c"].x0, drawn["c"].x1) == (-200, 9200)


def test_track_joining_nothing_fails():
    channel = Channel(Drawing("c"), Keepout(), 0, ("a", "b"))
    channel.riser("a", 0, -1000)
    with pytest.raises(CellError, match="the b track joins nothing"):
        channel.draw()

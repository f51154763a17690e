# ----------------------------------------------------------------------
# test_capbank.py   The capacitor bank against its own description
# ----------------------------------------------------------------------

from collections import Counter

import pytest

from brasc.cells import capbank
from brasc.layout.shapes import CellError
from brasc.primitives import capmim

OVERHANG = capbank.TRACKS["trimmed"].overhang


@pytest.fixture(scope="module")
def trimmed():
    return capbank.capbank()


@pytest.fixture(scope="module")
def full():
    return capbank.capbank("full")


def _units(cell):
    return Counter(device.name.split("_")[0] for device in cell.devices)


# ----------------------------------------------------------------------
# Arrangement and nets
# ----------------------------------------------------------------------

def test_pattern_is_the_release_1_bank():
    assert capbank.PATTERN == capmim.SIZES["l"].pattern == ("IiI", "ISI", "isi", "iIi")


def test_one_cs_and_five_cint_units_per_half_in_a_dummy_ring(trimmed):
    assert _units(trimmed) == {"CSP": 1, "CIP": 5, "CSN": 1, "CIN": 5, "CD": 18}
    assert {device.nets for device in trimmed.devices if device.dummy} == {("vss", "vss")}


@pytest.mark.parametrize("prefix, top, bottom", [
    ("CSP", "csout_p", "csin_p"), ("CIP", "sum_p", "out_p"),
    ("CSN", "csout_n", "csin_n"), ("CIN", "sum_n", "out_n"),
])
def test_top_plates_on_the_summing_side(trimmed, prefix, top, bottom):
    nets = {device.nets for device in trimmed.devices if device.name.startswith(prefix + "_")}
    assert nets == {(top, bottom)}


def test_ports_in_order(trimmed):
    assert trimmed.ports == ("csin_p", "csout_p", "sum_p", "out_p", "csin_n", "csout_n", "sum_n", "out_n", "vss")


def test_each_half_shares_one_centroid():
    size = capbank.size()
    assert capmim.centroid(size, "S") == capmim.centroid(size, "I")
    assert capmim.centroid(size, "s") == capmim.centroid(size, "i")


def test_full_tracks_draw_exactly_capmim_array_l_and_the_escapes(full):
    primitive = capmim.capmim_array("l")
    escapes = full.rects[len(primitive.rects):]
    assert full.rects[:len(primitive.rects)] == primitive.rects
    assert sorted(escapes, key=lambda rect: rect.box) == \
        sorted((pin.rect for pin in full.pins if pin.net != "vss"), key=lambda rect: rect.box)


def test_every_bus_escapes_up_its_own_column_to_the_top_edge(full):
    top = full.bbox()[3]
    buses = {pin.net: pin.rect for pin in capbank.capbank("full").pins if pin.net != "vss"}
    primitive = {rect.box for rect in capmim.capmim_array("l").rects}
    for pin in full.pins:
        if pin.net == "vss":
            continue
        assert pin.rect.y1 == top
        bus = next(rect for rect in full.rects if rect.layer == pin.rect.layer and rect.box in primitive
                   and (rect.x0, rect.x1) == (pin.rect.x0, pin.rect.x1) and rect.y1 == pin.rect.y0)
        assert bus.height > 900
    assert len(buses) == 8


def test_release_1_sizes_leave_the_new_fields_off():
    for size in capmim.SIZES.values():
        assert size.ports == () and size.trim is None


def test_ports_that_are_not_the_nets_are_refused():
    size = capbank.size()
    wrong = capmim.ArraySize("capbank", size.pattern, size.capacitors, size.ratio, size.ports[:-2] + ("vss",))
    with pytest.raises(CellError, match="are not the array's nets"):
        capmim.draw_array("capbank", wrong)


def test_a_bad_row_names_the_cell():
    size = capmim.ArraySize("capbank", ("IS.", "sIi"), capbank.CAPACITORS, "1:5, 1:5", capbank.PORTS)
    with pytest.raises(CellError, match="^capbank: row 2 holds 3 capacitors"):
        capmim.draw_array("capbank", size)


# ----------------------------------------------------------------------
# Trimmed slot tracks
# ----------------------------------------------------------------------

def _shortened(trimmed, full):
    """Rects of the trimmed bank that the full one draws longer, each with its full-length twin."""
    longer = {}
    for rect in full.rects:
        longer.setdefault((rect.layer, rect.y0, rect.y1), []).append(rect)
    pairs = []
    for rect in set(trimmed.rects) - set(full.rects):
        twins = [other for other in longer.get((rect.layer, rect.y0, rect.y1), ())
                 if other.x0 <= rect.x0 and rect.x1 <= other.x1 and (other.x0 == rect.x0 or other.x1 == rect.x1)]
        pairs.append((rect, twins))
    return pairs


def test_trim_only_shortens_slot_tracks(trimmed, full):
    pairs = _shortened(trimmed, full)
    assert len(trimmed.rects) == len(full.rects)
    assert pairs and all(len(twins) == 1 for _, twins in pairs)
    assert {rect.layer for rect, _ in pairs} == {"met4", "met2"}
    # one top and one bottom track per occupied slot
    assert len(pairs) == 2 * len(capmim.routing(capbank.size())[1])


def test_each_track_ends_just_past_its_farthest_stub(trimmed, full):
    for rect, (twin,) in _shortened(trimmed, full):
        width = capmim.TOP_STUB if rect.layer == "met4" else capmim.BOTTOM_STUB
        stubs = [other for other in trimmed.rects
                 if other.layer == rect.layer and other.width == width
                 and other.y0 <= rect.y0 and rect.y1 <= other.y1
                 and twin.x0 <= other.x0 and other.x1 <= twin.x1]
        assert stubs, rect
        if rect.layer == "met4":
            assert twin.x0 == rect.x0 and rect.x1 == max(stub.x1 for stub in stubs) + OVERHANG
        else:
            assert twin.x1 == rect.x1 and rect.x0 == min(stub.x0 for stub in stubs) - OVERHANG


def test_trim_keeps_the_outline_and_pitches(trimmed, full):
    assert trimmed.bbox() == full.bbox()
    assert capmim.pitches(capbank.size()) == capmim.pitches(capmim.SIZES["l"])


def test_wider_shield_space_raises_the_row_pitch_only():
    wide = capmim.ArraySize("capbank", capbank.PATTERN, capbank.CAPACITORS, "1:5, 1:5", capbank.PORTS,
                            capmim.Trim(OVERHANG, capmim.SPACE + 150))
    column, row = capmim.pitches(capbank.size())
    assert capmim.pitches(wide) == (column, row + 4 * 150)

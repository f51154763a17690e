# ----------------------------------------------------------------------
# test_capmim.py   MIM unit arrays against their own descriptions
# ----------------------------------------------------------------------

from collections import Counter

import pytest

from brasc.layout import sky130
from brasc.layout.shapes import CellError
from brasc.primitives import capmim

SIZES = "sml"


def _cell(size):
    return capmim.capmim_array(size)


def _inside(rect, box):
    return rect.x0 >= box[0] and rect.y0 >= box[1] and rect.x1 <= box[2] and rect.y1 <= box[3]


@pytest.mark.parametrize("size, counts", [
    ("s", {"CA": 1, "CB": 5}),
    ("m", {"CA": 2, "CB": 8, "CC": 2}),
    ("l", {"CSP": 1, "CIP": 5, "CSN": 1, "CIN": 5}),
])
def test_unit_counts(size, counts):
    cell = _cell(size)
    found = Counter(device.name.split("_")[0] for device in cell.devices if not device.dummy)
    assert found == counts


@pytest.mark.parametrize("size", "sm")
def test_every_centroid_at_the_array_centre(size):
    for capacitor in capmim.SIZES[size].capacitors:
        assert capmim.centroid(capmim.SIZES[size], capacitor.letter) == (0, 0)


def test_each_half_of_the_bank_shares_one_centroid():
    size = capmim.SIZES["l"]
    assert capmim.centroid(size, "S") == capmim.centroid(size, "I") == (0, 0.5)
    assert capmim.centroid(size, "s") == capmim.centroid(size, "i") == (0, -0.5)
    turned = tuple(row[::-1].swapcase() for row in reversed(size.pattern))
    assert turned == size.pattern


@pytest.mark.parametrize("size", SIZES)
def test_dummy_ring_on_vss(size):
    cell = _cell(size)
    rows = capmim.grid(capmim.SIZES[size])
    assert set(rows[0]) == set(rows[-1]) == {capmim.DUMMY}
    assert {row[0] for row in rows} == {row[-1] for row in rows} == {capmim.DUMMY}
    dummies = [device for device in cell.devices if device.dummy]
    assert len(dummies) == sum(row.count(capmim.DUMMY) for row in rows)
    assert {device.nets for device in dummies} == {("vss", "vss")}


@pytest.mark.parametrize("size", SIZES)
def test_top_plate_first_in_each_device(size):
    cell = _cell(size)
    for capacitor in capmim.SIZES[size].capacitors:
        nets = {device.nets for device in cell.devices if device.name.split("_")[0] == capacitor.device}
        assert nets == {(capacitor.top, capacitor.bottom)}


def _overlaps(rect, box):
    return rect.x0 < box[2] and box[0] < rect.x1 and rect.y0 < box[3] and box[1] < rect.y1


def _plate(capm):
    return (capm.x0 - capmim.PLATE_SIDE, capm.y0 - capmim.PLATE_END,
            capm.x1 + capmim.PLATE_SIDE, capm.y1 + capmim.PLATE_END)


@pytest.mark.parametrize("size", SIZES)
def test_every_unit_is_the_same_tile(size):
    cell = _cell(size)
    plates = [rect for rect in cell.rects if rect.layer == "capm"]
    assert len(plates) == len(cell.devices)
    assert {(rect.width, rect.height) for rect in plates} == {(capmim.UNIT_W, capmim.UNIT_L)}
    assert all((device.w, device.l) == (capmim.UNIT_W, capmim.UNIT_L) for device in cell.devices)

    via3 = [rect for rect in cell.rects if rect.layer == "via3"]
    via2 = [rect for rect in cell.rects if rect.layer == "via2"]
    counts = {(sum(_inside(cut, plate.box) for cut in via3),
               sum(_inside(cut, _plate(plate)) for cut in via2)) for plate in plates}
    assert len(counts) == 1
    assert counts.pop()[0] > 0


@pytest.mark.parametrize("size", SIZES)
def test_no_track_crosses_a_plate_but_its_own_stub(size):
    # each plate is crossed by one met4 and one met2 shape, its own two stubs,
    # and every working unit's stubs have one length
    cell = _cell(size)
    lengths = set()
    for capm, device in zip((r for r in cell.rects if r.layer == "capm"), cell.devices):
        box = _plate(capm)
        met4 = [rect for rect in cell.rects if rect.layer == "met4" and _overlaps(rect, box)]
        met2 = [rect for rect in cell.rects if rect.layer == "met2" and _overlaps(rect, box)]
        assert len(met4) == 1 and len(met2) == 1, capm
        if not device.dummy:
            lengths.add((met4[0].height, met2[0].height))
    assert len(lengths) == 1


@pytest.mark.parametrize("size", SIZES)
def test_no_bottom_plate_faces_another(size):
    # every plate keeps capm.2b_a from all other met3, so the mesh lies between plates
    cell = _cell(size)
    plates = [_plate(rect) for rect in cell.rects if rect.layer == "capm"]
    plate_rects = [rect for rect in cell.rects if rect.layer == "met3" and rect.box in plates]
    assert len(plate_rects) == len(plates)
    other = [rect for rect in cell.rects if rect.layer == "met3" and rect.box not in plates]
    space = sky130.rule("capm.2b_a")
    for plate in plates:
        grown = (plate[0] - space, plate[1] - space, plate[2] + space, plate[3] + space)
        assert not any(_overlaps(rect, grown) for rect in other), plate


def test_a_row_of_three_capacitors_is_refused():
    size = capmim.ArraySize("x", ("AB.", "CBA"), capmim.SIZES["m"].capacitors, "1:4:1")
    with pytest.raises(CellError, match="row 2 holds 3 capacitors"):
        capmim.routing(size)


@pytest.mark.parametrize("size", SIZES)
def test_each_gap_slot_carries_one_net_and_no_gap_one_net_twice(size):
    description = capmim.SIZES[size]
    directions, slots = capmim.routing(description)
    rows = capmim.grid(description)
    for (row, letter), direction in directions.items():
        assert letter in rows[row]
        key = (row - 1, "slot_low") if direction == "up" else (row, "slot_high")
        assert slots[key] == letter
    for gap in range(len(rows) - 1):
        low, high = slots.get((gap, "slot_low")), slots.get((gap, "slot_high"))
        assert low is None or low != high


@pytest.mark.parametrize("size", SIZES)
def test_one_pitch_in_each_direction(size):
    cell = _cell(size)
    plates = [rect for rect in cell.rects if rect.layer == "capm"]
    xs, ys = sorted({rect.x0 for rect in plates}), sorted({rect.y0 for rect in plates})
    column, row = capmim.pitches(capmim.SIZES[size])
    assert {b - a for a, b in zip(xs, xs[1:])} == {column}
    assert {b - a for a, b in zip(ys, ys[1:])} == {row}
    assert len(xs) * len(ys) == len(plates)


def test_unit_near_30_ff():
    assert capmim.unit_capacitance() == pytest.approx(30e-15, rel=0.01)


@pytest.mark.parametrize("size", SIZES)
def test_ring_encloses_every_plate(size):
    cell = _cell(size)
    ring = next(ring for ring in cell.rings if ring.implant == "p")
    assert ring.net == "vss"
    inner = (ring.outer[0] + ring.width, ring.outer[1] + ring.width,
             ring.outer[2] - ring.width, ring.outer[3] - ring.width)
    assert all(_inside(rect, inner) for rect in cell.rects if rect.layer == "capm")


# ----------------------------------------------------------------------
# test_capmim.py   MIM unit arrays against their own descriptions
# ----------------------------------------------------------------------

from collections import Counter

import pytest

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
    assert capmim.centroid(size, "S") == capmim.centroid(size, "I") == (-0.5, 0)
    assert capmim.centroid(size, "s") == capmim.centroid(size, "i") == (0.5, 0)
    mirrored = tuple(row[::-1].swapcase() for row in size.pattern)
    assert mirrored == size.pattern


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


@pytest.mark.parametrize("size", SIZES)
def test_every_unit_is_the_same_tile(size):
    cell = _cell(size)
    plates = [rect for rect in cell.rects if rect.layer == "capm"]
    assert len(plates) == len(cell.devices)
    assert {(rect.width, rect.height) for rect in plates} == {(capmim.UNIT_W, capmim.UNIT_L)}
    assert all((device.w, device.l) == (capmim.UNIT_W, capmim.UNIT_L) for device in cell.devices)

    # the same via3 count on every plate, and every plate crossed by every met4 track of its column
    via3 = [rect for rect in cell.rects if rect.layer == "via3"]
    tracks = [rect for rect in cell.rects if rect.layer == "met4"]
    tops, _ = capmim._tracks(capmim.SIZES[size])
    counts, crossings = set(), set()
    for plate in plates:
        counts.add(sum(_inside(cut, plate.box) for cut in via3))
        crossings.add(sum(track.x1 > plate.x0 and track.x0 < plate.x1
                          and track.y0 < plate.y0 and track.y1 > plate.y1 for track in tracks))
    assert len(counts) == 1 and counts.pop() > 0
    assert crossings == {len(tops)}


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


# ----------------------------------------------------------------------
# test_model.py   Cell model refuses descriptions no view can hold
# ----------------------------------------------------------------------

import pytest

from brasc.layout.shapes import Cell, CellError, Device, Instance, Pin, Rect


def test_off_grid_coordinate_fails():
    with pytest.raises(CellError, match="off the 5 nm grid"):
        Rect("met1", 0, 0, 1002, 300)


def test_non_integer_coordinate_fails():
    with pytest.raises(CellError, match="not an integer"):
        Rect("met1", 0, 0, 1000.0, 300)


def test_unknown_layer_fails():
    with pytest.raises(CellError, match="unknown layer 'metal7'"):
        Rect("metal7", 0, 0, 1000, 300)


def test_empty_rectangle_fails():
    with pytest.raises(CellError, match="empty"):
        Rect("met1", 0, 0, 0, 300)


def test_device_missing_terminal_fails():
    with pytest.raises(CellError, match="terminal b of nfet_01v8 is not connected"):
        Device("M1", "nfet_01v8", (("d", "x"), ("g", "y"), ("s", "z")), 500, 150)


def test_device_unknown_terminal_fails():
    with pytest.raises(CellError, match="has no terminal q"):
        Device("M1", "nfet_01v8", (("d", "x"), ("g", "y"), ("s", "z"), ("b", "z"), ("q", "z")), 500, 150)


def test_device_unknown_model_fails():
    with pytest.raises(CellError, match="unknown kit model"):
        Device("M1", "nokit_nfet", (("d", "x"),), 500, 150)


def test_device_off_grid_width_fails():
    with pytest.raises(CellError, match="off the 5 nm grid"):
        Device("M1", "nfet_01v8", (("d", "x"), ("g", "y"), ("s", "z"), ("b", "z")), 502, 150)


def test_duplicate_pin_fails():
    bar = Rect("met1", 0, 0, 1000, 300)
    with pytest.raises(CellError, match="duplicate pin 'a'"):
        Cell("twice", rects=(bar,), pins=(Pin("a", bar), Pin("a", bar)))


def test_pin_on_undrawn_shape_fails():
    bar = Rect("met1", 0, 0, 1000, 300)
    other = Rect("met1", 0, 500, 1000, 800)
    with pytest.raises(CellError, match="not on a drawn met1 shape"):
        Cell("floating", rects=(bar,), pins=(Pin("a", other),))


def test_pin_on_non_metal_fails():
    with pytest.raises(CellError, match="poly is not a metal"):
        Pin("a", Rect("poly", 0, 0, 1000, 300))


def test_duplicate_device_name_fails():
    device = Device("M1", "nfet_01v8", (("d", "x"), ("g", "y"), ("s", "z"), ("b", "z")), 500, 150)
    with pytest.raises(CellError, match="duplicate device or instance name 'M1'"):
        Cell("twins", devices=(device, device))


def test_instance_must_map_every_port(small_cell):
    with pytest.raises(CellError, match="do not map the ports"):
        Instance("X1", small_cell, 0, 0, "R0", (("a", "n1"),))


def test_instance_transform_mirrors_about_x(small_cell):
    parent = Cell("parent", instances=(Instance("X1", small_cell, 0, 2000, "MX", (("a", "p"), ("b", "q"))),))
    flat = sorted(rect.box for rect in parent.flat_rects())
    assert (0, 1000, 1000, 1300) in flat
    assert (100, 1100, 270, 1900) in flat

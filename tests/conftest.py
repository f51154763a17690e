# ----------------------------------------------------------------------
# conftest.py   Shared fixtures for the pytest suite
# ----------------------------------------------------------------------

import pytest

from brasc import build
from brasc.layout import gds
from brasc.layout.shapes import Cell, Device, Pin, Rect


@pytest.fixture
def small_cell():
    """Two met1 bars, one li1 strap and one transistor, with two ports."""
    left = Rect("met1", 0, 0, 1000, 300)
    right = Rect("met1", 0, 700, 1000, 1000)
    strap = Rect("li1", 100, 100, 270, 900)
    device = Device("M1", "nfet_01v8", (("d", "b"), ("g", "a"), ("s", "vss"), ("b", "vss")), 500, 150)
    return Cell("small", rects=(left, right, strap), devices=(device,),
                pins=(Pin("b", right, "output"), Pin("a", left, "input")))


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every listed cell, described and written to GDS once for the session."""
    folder = tmp_path_factory.mktemp("built")
    cells = {}
    for name in build.CELLS:
        cell = build.make(name)
        gds.write(cell, folder / f"{name}.gds")
        cells[name] = (cell, folder / f"{name}.gds")
    return cells

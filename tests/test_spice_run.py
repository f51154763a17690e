# ----------------------------------------------------------------------
# test_spice_run.py   The cross-check runner fails loudly
# ----------------------------------------------------------------------

import pytest

from tests import spice_run


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(spice_run.SpiceError):
        spice_run.run("* garbled\nX1 a b nosuchcell\n.control\nop\n.endc\n.end\n", tmp_path)


def test_missing_value_fails():
    with pytest.raises(spice_run.SpiceError, match="no value for gain"):
        spice_run.values("offset = 1.0\n", "gain")


def test_values_keep_their_order():
    assert spice_run.values("a = 2\nb = 5\na = -1e-3\n", "a") == [2.0, -1e-3]


def test_unknown_vector_fails(tmp_path):
    deck = "* unknown vector\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint nothing_here\n.endc\n.end\n"
    with pytest.raises(spice_run.SpiceError):
        spice_run.run(deck, tmp_path)

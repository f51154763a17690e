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


def test_a_seed_selects_the_mismatch_section():
    plain, drawn = spice_run.header("tt", []), spice_run.header("ss", [], seed=7)
    assert f"{spice_run.LIBRARY} tt\n" in plain and "seed" not in plain
    assert f"{spice_run.LIBRARY} ss_mm\n" in drawn and ".option seed=7\n" in drawn


def test_control_lines_run_before_the_decks_endc(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\n.endc\n.end\n")
    output = spice_run.bench(deck, "tt", [], tmp_path, control=["let half = v(b)", "print half"])
    assert spice_run.values(output, "half") == [0.75]


def test_control_lines_need_an_endc(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("* plain\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n")
    with pytest.raises(spice_run.SpiceError, match="no .endc"):
        spice_run.bench(deck, "tt", [], tmp_path, control=["print v(a)"])

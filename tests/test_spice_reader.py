# ----------------------------------------------------------------------
# test_spice_reader.py   SPICE numbers and subcircuit element lines
# ----------------------------------------------------------------------

import pytest

from brasc.netlist import spice


@pytest.mark.parametrize("text, value", [
    ("2.5e-15", 2.5e-15), ("0.3f", 0.3e-15), ("12a", 12e-18), ("1meg", 1e6), ("-4.7K", -4700.0),
    ("3pF", 3e-12), (".5u", 0.5e-6),
])
def test_numbers_with_their_scale(text, value):
    assert spice.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "f", "two", "1e999", "nan", "1.2.3"])
def test_garbled_numbers_fail(text):
    with pytest.raises(ValueError):
        spice.number(text)


def test_elements_of_each_subcircuit_with_continuations_joined():
    text = ("* title\n.subckt one a b\nC1 a b\n+ 2f $ note\n* comment\nR1 a b 5\n.ends one\n"
            ".subckt two c\nX1 c 0 model w=1\n.ends\n.end\nthis line is not read\n")
    circuits = spice.subcircuits(text)
    assert circuits == {
        "one": (("a", "b"), [(3, ["C1", "a", "b", "2f"]), (6, ["R1", "a", "b", "5"])]),
        "two": (("c",), [(9, ["X1", "c", "0", "model", "w=1"])]),
    }


@pytest.mark.parametrize("text, words", [
    (".subckt one a\n.subckt two b\n.ends\n.ends\n", "unexpected .subckt"),
    (".ends one\n", ".ends outside a subcircuit"),
    ("C1 a b 1f\n", "C1 outside a subcircuit"),
    (".subckt one a\nC1 a 0 1f\n", "subcircuit one has no .ends"),
])
def test_unpaired_or_stray_lines_fail(text, words):
    with pytest.raises(ValueError, match=words):
        spice.subcircuits(text)

# ----------------------------------------------------------------------
# test_crosscheck_pnp.py   pnp array bench against the hand (kT/q) ln 8
# ----------------------------------------------------------------------
"""The pnparrays bench, run on the schematic views at tt, against the
signed base-emitter difference of a second deck built from the cell
descriptions, and both against (kT/q) ln 8 at 27 C.  The error is flat
near the design current, so the bench's sources are also read back and
held to each array's ``i1x_ua``.
"""

import math

import pytest

from brasc import build
from brasc.netlist import spice
from brasc.primitives import pnp
from tests import spice_run

NAMES = ["pnp_array_s", "pnp_array_m", "pnp_array_l"]
DECK = spice_run.ROOT / "benches" / "pnparrays.sp"

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
HAND_MV   = 1000 * BOLTZMANN * (27 + 273.15) / CHARGE * math.log(8)

# the deck writes each design current in full, so only rounding may differ
CURRENT_TOLERANCE = 1e-6


# ----------------------------------------------------------------------
# Bench currents
# ----------------------------------------------------------------------

def emitter_currents(text):
    """Amps into each array emitter of a deck, keyed (cell, port).

    Fails on a source that feeds no array emitter, on an emitter fed by
    no source or by two, and on a value that is not a SPICE number.
    """
    emitters, sources = {}, []
    in_control = False
    for number, line in enumerate(text.splitlines()[1:], start=2):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        elif in_control:
            continue
        elif keyword.startswith("+"):
            raise ValueError(f"line {number}: continuation lines are not read")
        elif keyword.startswith("x") and words[-1] in NAMES:
            for port, node in zip(pnp.PORTS, words[1:-1]):
                if port in ("e1", "e8"):
                    emitters[node] = (words[-1], port)
        elif keyword.startswith("i"):
            if len(words) != 4:
                raise ValueError(f"line {number}: a current source needs two nodes and one value")
            sources.append((number, words[2], spice.number(words[3])))

    currents = {}
    for number, node, amps in sources:
        if node not in emitters:
            raise ValueError(f"line {number}: the source feeds {node}, which is no array emitter")
        if emitters[node] in currents:
            raise ValueError(f"line {number}: a second source feeds {node}")
        currents[emitters[node]] = amps
    missing = sorted(set(emitters.values()) - set(currents))
    if missing:
        name, port = missing[0]
        raise ValueError(f"no source feeds {port} of {name}")
    return currents


def current_errors(currents):
    """Emitters whose source differs from the array's design current."""
    errors = []
    for (name, port), amps in sorted(currents.items()):
        design = build.make(name).parameter("i1x_ua") * 1e-6
        if abs(amps / design - 1) > CURRENT_TOLERANCE:
            errors.append(f"{port} of {name}: {amps:.6g} A, design {design:.6g} A")
    return errors


def test_every_source_is_the_design_current_of_its_array():
    currents = emitter_currents(DECK.read_text())
    assert sorted(currents) == sorted((name, port) for name in NAMES for port in ("e1", "e8"))
    assert current_errors(currents) == []


def test_large_array_runs_at_two_unit_currents():
    currents = emitter_currents(DECK.read_text())
    assert currents[("pnp_array_l", "e1")] == pytest.approx(2 * currents[("pnp_array_s", "e1")], rel=1e-9)


@pytest.mark.parametrize("source", ["I1s", "I8s", "I1m", "I8m", "I1l", "I8l"])
@pytest.mark.parametrize("factor, caught", [(1 + 2 * CURRENT_TOLERANCE, True), (1 - 2 * CURRENT_TOLERANCE, True),
                                            (1 + CURRENT_TOLERANCE / 2, False)])
def test_a_source_off_its_design_current_is_caught(source, factor, caught):
    lines = DECK.read_text().splitlines()
    index = next(index for index, line in enumerate(lines) if line.split()[:1] == [source])
    words = lines[index].split()
    lines[index] = " ".join(words[:3] + [f"{spice.number(words[3]) * factor:.12g}"])
    errors = current_errors(emitter_currents("\n".join(lines)))
    assert bool(errors) == caught
    if caught:
        assert len(errors) == 1 and errors[0].startswith(("e1", "e8"))


def test_missing_source_fails():
    lines = DECK.read_text().splitlines()
    text = "\n".join(line for line in lines if not line.startswith("I8m"))
    assert len(text.splitlines()) == len(lines) - 1
    with pytest.raises(ValueError, match="no source feeds e8 of pnp_array_m"):
        emitter_currents(text)


def test_garbled_value_fails():
    text = DECK.read_text().replace("I1l   vdd   e1l  3.468u", "I1l   vdd   e1l  3.4x68u")
    assert text != DECK.read_text()
    with pytest.raises(ValueError, match="not a number"):
        emitter_currents(text)


def test_source_on_no_emitter_fails():
    text = DECK.read_text() + "\nI9 vdd nowhere 1u\n"
    with pytest.raises(ValueError, match="no array emitter"):
        emitter_currents(text)


def test_second_source_on_one_emitter_fails():
    text = DECK.read_text().replace("I8s   vdd   e8s  1.734u", "I8s   vdd   e8s  1.734u\nI9s   vdd   e8s  1.734u")
    assert text != DECK.read_text()
    with pytest.raises(ValueError, match="second source feeds e8s"):
        emitter_currents(text)


# ----------------------------------------------------------------------
# Bench against the hand value
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench_errors(tmp_path_factory):
    output = spice_run.bench(DECK, "tt", NAMES, tmp_path_factory.mktemp("pnparrays"))
    errors = spice_run.values(output, "dvbe_error_pct")
    assert len(errors) == len(NAMES)
    return dict(zip(NAMES, errors))


@pytest.fixture(scope="module")
def dvbe_mv(tmp_path_factory):
    """Signed V(e1) - V(e8) of each array, both emitters at the cell's own 1x current."""
    lines = []
    for index, name in enumerate(NAMES):
        current = build.make(name).parameter("i1x_ua")
        lines += [f"I1_{index} 0 a{index} {current}u", f"I8_{index} 0 b{index} {current}u",
                  f"X{index} a{index} b{index} 0 0 {name}"]
    prints = [f"let d{index} = 1000 * (v(a{index}) - v(b{index}))\nprint d{index}" for index in range(len(NAMES))]
    deck = ("* signed difference of the pnp arrays\n" + spice_run.header("tt", NAMES) + "\n".join(lines)
            + "\n.options reltol=1e-7 abstol=1e-16 vntol=1e-9\n.control\nop\n" + "\n".join(prints)
            + "\n.endc\n.end\n")
    output = spice_run.run(deck, tmp_path_factory.mktemp("dvbe"), "dvbe")
    return {name: spice_run.values(output, f"d{index}")[0] for index, name in enumerate(NAMES)}


def test_hand_value_at_27_c():
    assert HAND_MV == pytest.approx(53.78, abs=0.01)


@pytest.mark.parametrize("name", NAMES)
def test_1x_emitter_sits_higher_by_about_the_hand_value(dvbe_mv, name):
    assert dvbe_mv[name] > 0
    assert 0.95 < dvbe_mv[name] / HAND_MV < 1.05


@pytest.mark.parametrize("name", NAMES)
def test_bench_error_is_the_second_deck_against_the_hand_value(bench_errors, dvbe_mv, name):
    hand_error = 100 * abs(dvbe_mv[name] / HAND_MV - 1)
    assert bench_errors[name] == pytest.approx(hand_error, abs=0.01)


def test_swapped_emitters_read_far_past_the_limit(tmp_path):
    text = DECK.read_text()
    line = "Xs    e1s   e8s  0    0    pnp_array_s"
    assert text.count(line) == 1
    swapped = tmp_path / "swapped.sp"
    swapped.write_text(text.replace(line, "Xs    e8s   e1s  0    0    pnp_array_s"))
    errors = spice_run.values(spice_run.bench(swapped, "tt", NAMES, tmp_path), "dvbe_error_pct")
    assert errors[0] > 150

# ----------------------------------------------------------------------
# test_crosscheck_pnp.py   pnp array bench against the hand (kT/q) ln 8
# ----------------------------------------------------------------------
"""The pnparrays bench, run on the schematic views at tt, against the
signed base-emitter difference of a second deck built from the cell
descriptions, and both against (kT/q) ln 8 at 27 C.
"""

import math

import pytest

from brasc import build
from tests import spice_run

NAMES = ["pnp_array_s", "pnp_array_m", "pnp_array_l"]
DECK = spice_run.ROOT / "benches" / "pnparrays.sp"

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
HAND_MV   = 1000 * BOLTZMANN * (27 + 273.15) / CHARGE * math.log(8)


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

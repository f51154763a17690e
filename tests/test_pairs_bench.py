# ----------------------------------------------------------------------
# test_pairs_bench.py   Side capacitances of the common-centroid pairs
# ----------------------------------------------------------------------
"""The pairs bench's post script sums the extracted wiring capacitance on
each side's drain and gate.  The cases below hold it to small netlists, hold
the drawn pairs balanced within 0.05 fF on their extracted netlists, and
hold the sums against an AC run of the same wiring in ngspice.
"""

import math

import pytest

from benches import pairs
from tests import spice_run

FREQUENCY = 1e6


def netlist(name="diffpair_cc_m", capacitors=(), extra=""):
    """One pair subcircuit with a device, a wiring resistor and the given capacitors in fF."""
    lines = [f".subckt {name} ga gb da db s vss",
             "X0 s ga da s sky130_fd_pr__pfet_01v8 w=1 l=0.5",
             "Rw0 da da__n0 20.5"]
    lines += [f"Cw{index} {one} {other} {value}f" for index, (one, other, value) in enumerate(capacitors)]
    lines += [extra, ".ends"] if extra else [".ends"]
    return "\n".join(lines) + "\n"


def sides(da=1.0, db=1.0, ga=1.0, gb=1.0):
    """Capacitors that give each side net the stated total to s, in fF."""
    return [("da", "s", da), ("db", "s", db), ("ga", "s", ga), ("gb", "s", gb)]


def totals(text, name="diffpair_cc_m"):
    return pairs.pair_capacitances(text, (name,))[name]


# ----------------------------------------------------------------------
# Summing
# ----------------------------------------------------------------------

def test_pieces_count_as_their_port_and_a_coupling_counts_on_both_sides():
    found = totals(netlist(capacitors=[("da__n0", "s__n4", 0.5), ("da", "vss", 0.25), ("db__label3xt1", "da__n0", 0.125),
                                       ("db", "s", 1.0), ("ga", "gb__n1", 0.75), ("gb", "s", 0.5)]))
    assert found == pytest.approx({"da": 0.875, "db": 1.125, "ga": 0.75, "gb": 1.25}, abs=1e-12)


def test_capacitors_inside_one_net_do_not_count():
    found = totals(netlist(capacitors=sides() + [("da", "da__n0", 3.0), ("gb__n1", "gb__n2", 3.0)]))
    assert found == pytest.approx(dict.fromkeys(pairs.SIDES, 1.0), abs=1e-12)


def test_a_node_named_like_a_piece_of_no_port_stays_apart():
    found = totals(netlist(capacitors=sides() + [("da", "dax__n0", 0.5)]))
    assert found["da"] == pytest.approx(1.5, abs=1e-12)


# ----------------------------------------------------------------------
# The limit and the worst difference
# ----------------------------------------------------------------------

@pytest.mark.parametrize("changes", [{"da": 1.0501}, {"db": 1.0501}, {"ga": 1.0501}, {"gb": 1.0501}])
def test_a_difference_just_past_the_limit_fails(changes):
    found = totals(netlist(capacitors=sides(**changes)))
    assert abs(pairs.worst_difference(found)[1]) == pytest.approx(0.0501, abs=1e-9)
    assert not pairs.balanced(found)


@pytest.mark.parametrize("changes", [{"da": 1.0499}, {"gb": 1.0499}])
def test_a_difference_just_inside_the_limit_passes(changes):
    assert pairs.balanced(totals(netlist(capacitors=sides(**changes))))


@pytest.mark.parametrize("changes, kind, value", [
    ({"da": 1.03, "ga": 1.01}, "drain", 0.03),
    ({"da": 1.01, "ga": 1.03}, "gate", 0.03),
    ({"db": 1.04, "gb": 1.02}, "drain", -0.04),
    ({"db": 1.02, "gb": 1.04}, "gate", -0.04),
])
def test_the_larger_difference_wins_in_either_order(changes, kind, value):
    assert pairs.worst_difference(totals(netlist(capacitors=sides(**changes)))) == (kind, pytest.approx(value, abs=1e-9))


# ----------------------------------------------------------------------
# Input that must fail
# ----------------------------------------------------------------------

@pytest.mark.parametrize("text, words", [
    (netlist(capacitors=sides()).replace("Cw0 da s 1.0f", "Cw0 da s"), "two nodes and a value"),
    (netlist(capacitors=sides()).replace("1.0f", "one"), "not a number"),
    (netlist(capacitors=sides(), extra="L1 da s 1n"), "unexpected element L1"),
    (netlist(capacitors=sides()).replace(".ends", ""), "no .ends"),
    (netlist(capacitors=sides()).replace("ga gb da db", "ga gb da"), "no port db"),
    (netlist(capacitors=sides()[:3]), "no wiring capacitance on gb"),
    (netlist(name="diffpair_cc_s", capacitors=sides()), "holds no diffpair_cc_m"),
])
def test_garbled_or_schematic_netlist_fails(text, words):
    with pytest.raises(pairs.CapacitanceError, match=words):
        totals(text)


def test_command_prints_every_size_in_order(tmp_path, capsys):
    path = tmp_path / "cells.spice"
    path.write_text("".join(netlist(name, sides(da=1.0 + 0.01 * index)) for index, name in enumerate(pairs.PAIRS)))
    assert pairs.main(str(path)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert [float(printed[f"cap_drain_diff_{size}_ff"]) for size in "sml"] == pytest.approx([0.0, 0.01, 0.02], abs=1e-9)
    assert len(printed) == 3 * 6


@pytest.mark.parametrize("content", [None, "", netlist(capacitors=sides())])
def test_command_fails_on_a_missing_empty_or_partial_netlist(tmp_path, capsys, content):
    path = tmp_path / "cells.spice"
    if content is not None:
        path.write_text(content)
    assert pairs.main(str(path)) == 1
    assert "cap_" not in capsys.readouterr().out


def test_command_without_a_netlist_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert pairs.main() == 2


# ----------------------------------------------------------------------
# Drawn pairs, extracted by Magic
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return spice_run.extract(list(pairs.PAIRS), tmp_path_factory.mktemp("views"))


@pytest.fixture(scope="module")
def summed(extracted):
    return {pair: pairs.pair_capacitances(path.read_text(), (pair,))[pair] for pair, path in extracted.items()}


@pytest.mark.parametrize("pair", pairs.PAIRS)
def test_extracted_sides_match_within_the_limit(summed, pair):
    differences = pairs.differences(summed[pair])
    assert abs(differences["drain"]) < pairs.LIMIT_FF, differences
    assert abs(differences["gate"]) < pairs.LIMIT_FF, differences


@pytest.fixture(scope="module")
def measured(extracted, tmp_path_factory):
    """Side capacitance in fF from the current into each side net at 1 MHz, every other port at 0 V.

    The devices are left out, so the run sees the wiring alone.
    """
    folder = tmp_path_factory.mktemp("pairs_ac")
    lines = ["* side capacitance of the extracted pair wiring", ".option rshunt=1e12"]
    ports = ("ga", "gb", "da", "db", "s", "vss")
    for pair, path in extracted.items():
        wiring = [line for line in path.read_text().splitlines() if not line.upper().startswith("X")]
        (folder / f"{pair}.spice").write_text("\n".join(wiring) + "\n")
        lines.append(f".include {folder / (pair + '.spice')}")
        for net in pairs.SIDES:
            tag = f"{pair[-1]}{net}"
            nodes = [f"{tag}_{port}" for port in ports]
            lines.append(f"X{tag} {' '.join(nodes)} {pair}")
            lines += [f"V{tag}_{port} {tag}_{port} 0 0" + " ac 1" * (port == net) for port in ports]
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
    for pair in extracted:
        for net in pairs.SIDES:
            tag = f"{pair[-1]}{net}"
            lines += [f"let c_{tag} = 1e15 * mag(i(v{tag}_{net})) / (2 * pi * {FREQUENCY})", f"print c_{tag}"]
    lines += [".endc", ".end"]
    output = spice_run.run("\n".join(lines) + "\n", folder, "pairs_ac")
    return {pair: {net: spice_run.values(output, f"c_{pair[-1]}{net}")[0] for net in pairs.SIDES} for pair in extracted}


@pytest.mark.parametrize("pair", pairs.PAIRS)
def test_sums_agree_with_an_ac_run_of_the_wiring(summed, measured, pair):
    for net in pairs.SIDES:
        assert math.isfinite(measured[pair][net])
        assert summed[pair][net] == pytest.approx(measured[pair][net], rel=1e-3)
    bench, simulated = pairs.differences(summed[pair]), pairs.differences(measured[pair])
    for kind in bench:
        assert bench[kind] == pytest.approx(simulated[kind], abs=0.002)

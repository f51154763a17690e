# ----------------------------------------------------------------------
# test_caparrays.py   The caparrays command bench on small netlists
# ----------------------------------------------------------------------

import pathlib
import re

import pytest

from benches import caparrays
from brasc.primitives import capmim
from tests.cases import mim_netlists as cases

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "caparrays.py"




def run(tmp_path, text, header=None, unset=()):
    return cases.run_bench(BENCH, tmp_path, text, header, unset, "cells.spice")


def printed(result):
    assert result.returncode == 0, result.stderr
    return [float(value) for value in re.findall(r"(?m)^ratio_error_pct = (\S+)$", result.stdout)]


def failed(result):
    assert result.returncode != 0
    assert "ratio_error_pct" not in result.stdout
    return result.stderr


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def test_matched_arrays_print_zero(tmp_path):
    values = printed(run(tmp_path, cases.netlist()))
    assert len(values) == 3
    assert values == pytest.approx([0, 0, 0], abs=1e-9)


@pytest.mark.parametrize("array, top, bottom, units", [
    ("capmim_array_s", "ta", "ba", 1),
    ("capmim_array_m", "tc", "bc", 2),
    ("capmim_array_l", "tsn", "bsn", 1),
])
def test_just_past_one_percent(tmp_path, array, top, bottom, units):
    extra = {array: [(top, bottom, 0.0101 * units * cases.UNIT)]}
    values = printed(run(tmp_path, cases.netlist(extra)))
    assert max(values) > 1.0
    assert max(values) == pytest.approx(1.01, abs=1e-6)


def test_just_under_one_percent(tmp_path):
    extra = {"capmim_array_s": [("ta", "ba", 0.0099 * cases.UNIT)]}
    values = printed(run(tmp_path, cases.netlist(extra)))
    assert max(values) < 1.0
    assert max(values) == pytest.approx(0.99, abs=1e-6)


def test_coupling_in_either_node_order_counts_the_same(tmp_path):
    extra = {"capmim_array_s": [("ta", "ba", 0.2e-15), ("tb", "bb", 0.5e-15)],
             "capmim_array_l": [("tip", "bip", 0.4e-15)]}
    one = run(tmp_path, cases.netlist(extra))
    other = run(tmp_path, cases.netlist(extra, reverse=True))
    assert printed(one) == printed(other)
    assert one.stdout == other.stdout
    assert max(printed(one)) > 0.1


def test_a_larger_share_on_either_capacitor_gives_the_same_size(tmp_path):
    small = {"capmim_array_s": [("ta", "ba", 0.005 * cases.UNIT)]}
    large = {"capmim_array_s": [("tb", "bb", 5 * 0.005 * cases.UNIT)]}
    assert printed(run(tmp_path, cases.netlist(small)))[0] == pytest.approx(0.5, abs=1e-6)
    assert printed(run(tmp_path, cases.netlist(large)))[0] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("order", [None, ["capmim_array_l", "capmim_array_m", "capmim_array_s"]])
def test_worst_of_unequal_errors_in_both_orders(tmp_path, order):
    first = {"capmim_array_s": [("ta", "ba", 0.003 * cases.UNIT)],
             "capmim_array_l": [("tsp", "bsp", 0.007 * cases.UNIT)]}
    second = {"capmim_array_s": [("ta", "ba", 0.007 * cases.UNIT)],
              "capmim_array_l": [("tsp", "bsp", 0.003 * cases.UNIT)]}
    one = printed(run(tmp_path, cases.netlist(first, order=order)))
    other = printed(run(tmp_path, cases.netlist(second, order=order)))
    assert one == pytest.approx([0.3, 0, 0.7], abs=1e-6)
    assert other == pytest.approx([0.7, 0, 0.3], abs=1e-6)
    assert max(one) == max(other)


def test_net_pieces_count_as_their_net(tmp_path):
    plain = {"capmim_array_m": [("ta", "ba", 0.3e-15)]}
    pieces = {"capmim_array_m": [("ta__1", "ba__0", 0.3e-15)]}
    assert printed(run(tmp_path, cases.netlist(plain))) == \
        printed(run(tmp_path, cases.netlist(pieces, pieces=True)))


def test_coupling_to_vss_is_left_out(tmp_path):
    extra = {"capmim_array_s": [("ta", "vss", 3e-15), ("bb", "vss", 5e-15), ("ba", "vss", 4e-15)]}
    assert printed(run(tmp_path, cases.netlist(extra))) == pytest.approx([0, 0, 0], abs=1e-9)


# A coupling c between A (one unit U) and B (five units) counts against both,
# so the worst spread is B high against A low, (U + c / 5) / (U - c) - 1.
def _coupling_for(error_pct):
    share = error_pct / 100
    return share * cases.UNIT / (1.2 + share)


@pytest.mark.parametrize("one, other", [("ta", "tb"), ("ta", "bb"), ("ba", "tb"), ("ba", "bb")])
def test_coupling_between_capacitors_just_past_one_percent(tmp_path, one, other):
    extra = {"capmim_array_s": [(one, other, _coupling_for(1.01))]}
    values = printed(run(tmp_path, cases.netlist(extra)))
    assert values[0] == pytest.approx(1.01, abs=1e-6)


def test_coupling_between_capacitors_just_under_one_percent(tmp_path):
    extra = {"capmim_array_s": [("ta", "tb", _coupling_for(0.99))]}
    assert printed(run(tmp_path, cases.netlist(extra)))[0] == pytest.approx(0.99, abs=1e-6)


def test_coupling_between_halves_of_the_bank_counts(tmp_path):
    extra = {"capmim_array_l": [("tsp", "bin", 0.3e-15)]}
    values = printed(run(tmp_path, cases.netlist(extra)))
    unit = cases.UNIT
    assert values[2] == pytest.approx(100 * ((unit + 0.3e-15 / 5) / (unit - 0.3e-15) - 1), rel=1e-6)


@pytest.mark.parametrize("order", [None, ["capmim_array_l", "capmim_array_m", "capmim_array_s"]])
def test_worst_of_unequal_couplings_in_both_orders(tmp_path, order):
    first = {"capmim_array_s": [("ta", "tb", 0.2e-15)], "capmim_array_m": [("ba", "tc", 0.5e-15)]}
    second = {"capmim_array_s": [("ta", "tb", 0.5e-15)], "capmim_array_m": [("ba", "tc", 0.2e-15)]}
    one = printed(run(tmp_path, cases.netlist(first, order=order)))
    other = printed(run(tmp_path, cases.netlist(second, order=order)))
    assert one[0] < one[1] and other[0] > other[1]
    assert max(one) == pytest.approx(one[1]) and max(other) == pytest.approx(other[0])


def test_coupling_matrix_is_printed_for_every_array(tmp_path):
    extra = {"capmim_array_s": [("ta", "tb", 0.25e-15), ("tb", "ta", 0.05e-15)]}
    result = run(tmp_path, cases.netlist(extra))
    assert result.returncode == 0, result.stderr
    for name in cases.ARRAYS:
        assert f"* {name} wiring capacitance between ports, fF" in result.stdout
    block = result.stdout.split("* capmim_array_s wiring")[1].split("* capmim_array_s ta/ba")[0]
    rows = {line.split()[1]: line.split()[2:] for line in block.splitlines()[2:]}
    assert rows["ta"][2] == "0.3000" and rows["tb"][0] == "0.3000"
    assert rows["ta"][0] == "-" and rows["vss"][0] == "2.5000"
    assert "coupling to other capacitors 0.3000 fF" in result.stdout


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    assert "missing" in failed(run(tmp_path, None))


def test_empty_netlist_fails(tmp_path):
    assert "empty" in failed(run(tmp_path, "\n  \n"))


GARBLED = cases.garbled(cases.netlist(), "capmim_array_l", "Cv0 ta vss 2.5e-15", "ta ba")


@pytest.mark.parametrize("text", list(GARBLED.values()), ids=list(GARBLED))
def test_garbled_netlist_fails(tmp_path, text):
    failed(run(tmp_path, text))


def test_missing_array_fails(tmp_path):
    text = cases.netlist(order=["capmim_array_s", "capmim_array_l"])
    assert "capmim_array_m" in failed(run(tmp_path, text))


def test_coupling_to_a_net_that_is_no_port_fails(tmp_path):
    text = cases.netlist().replace("Cv0 ta vss 2.5e-15", "Cv0 ta floating 2.5e-15")
    assert "floating, which is no port" in failed(run(tmp_path, text))


def test_capacitor_without_devices_fails(tmp_path):
    text = cases.netlist().replace("X0 ta ba", "X0 ta bb", 1)
    assert "no MIM device" in failed(run(tmp_path, text))


@pytest.mark.parametrize("name", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER"])
def test_unset_environment_fails(tmp_path, name):
    assert name in failed(run(tmp_path, cases.netlist(), unset=(name,)))


def test_header_without_mim_parameters_fails(tmp_path):
    header = "\n".join(line for line in cases.header("tt").splitlines() if "parameters_cap" not in line)
    assert "sw_cap_mim" in failed(run(tmp_path, cases.netlist(), header=header))


def test_header_with_a_missing_include_fails(tmp_path):
    header = cases.header("tt") + f".include {tmp_path / 'gone.spice'}\n"
    assert "missing" in failed(run(tmp_path, cases.netlist(), header=header))


def test_mismatch_library_section_fails(tmp_path):
    header = f".lib {cases.LIBRARY} tt_mm\n"
    assert "Monte Carlo" in failed(run(tmp_path, cases.netlist(), header=header))


# ----------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------

@pytest.mark.parametrize("corner, ca, dw", [
    ("tt", 2.00e-15, 0.150),
    ("ss", 2.23e-15, 0.245),
    ("ff", 1.78e-15, 0.055),
])
def test_corner_parameters_from_the_header(tmp_path, corner, ca, dw):
    path = tmp_path / "header.spice"
    path.write_text(cases.header(corner))
    found = caparrays.model_parameters(path)
    assert found == pytest.approx((ca, dw), rel=1e-9)


@pytest.mark.parametrize("section, ca", [("tt", 2.00e-15), ("hh", 2.23e-15), ("ll", 1.78e-15)])
def test_library_sections_read_like_includes(tmp_path, section, ca):
    path = tmp_path / "header.spice"
    path.write_text(f".lib {cases.LIBRARY} {section}\n")
    assert caparrays.model_parameters(path)[0] == pytest.approx(ca, rel=1e-9)


def test_bench_table_matches_the_cells():
    for size, description in capmim.SIZES.items():
        table = caparrays.ARRAYS[f"capmim_array_{size}"]
        assert [(top, bottom) for top, bottom, _ in table] == \
            [(capacitor.top, capacitor.bottom) for capacitor in description.capacitors]
        units = [sum(row.count(capacitor.letter) for row in description.pattern)
                 for capacitor in description.capacitors]
        weights = [weight for *_, weight in table]
        assert [unit * min(weights) for unit in units] == [weight * min(units) for weight in weights]

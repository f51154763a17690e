# ----------------------------------------------------------------------
# test_caps.py   The caps command bench on small and extracted netlists
# ----------------------------------------------------------------------

import os
import pathlib
import re
import subprocess
import sys

import pytest

from benches import caps
from brasc.cells import capbank
from tests.cases import capbank_netlists as cases
from tests.cases import mim_netlists

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "caps.py"

UNIT = cases.UNIT


def run(tmp_path, text, header=None, unset=()):
    return mim_netlists.run_bench(BENCH, tmp_path, text, header, unset, "capbank.spice")


def printed(result, name):
    assert result.returncode == 0, result.stderr
    return [float(value) for value in re.findall(rf"(?m)^{name} = (\S+)$", result.stdout)]


def failed(result):
    assert result.returncode != 0
    assert not re.search(r"(?m)^\w+ = ", result.stdout)
    return result.stderr


# ----------------------------------------------------------------------
# g1 at the edges of the row
# ----------------------------------------------------------------------

def test_matched_bank_prints_one_fifth(tmp_path):
    result = run(tmp_path, cases.netlist())
    assert printed(result, "g1") == pytest.approx([0.2, 0.2], abs=1e-6)
    assert printed(result, "g1_diff") == pytest.approx([0.2], abs=1e-6)
    assert printed(result, "coupling_halves_ff") == [0.0]


# Wiring across Cs of both halves raises g1 to (U + c) / 5U; wiring across
# Cint lowers it to U / (5U + c).  The row is 0.196 to 0.204.
def _extra_for(target):
    if target >= 0.2:
        wiring = (5 * target - 1) * UNIT
        return [("csin_p", "csout_p", wiring), ("csin_n", "csout_n", wiring)]
    wiring = (1 / target - 5) * UNIT
    return [("sum_p", "out_p", wiring), ("sum_n", "out_n", wiring)]


@pytest.mark.parametrize("target", [0.1959, 0.1961, 0.2039, 0.2041])
def test_g1_near_each_edge_of_the_row_is_printed_as_computed(tmp_path, target):
    values = printed(run(tmp_path, cases.netlist(_extra_for(target))), "g1")
    assert values == pytest.approx([target, target], abs=2e-6)
    inside = 0.196 <= values[0] <= 0.204
    assert inside == (0.196 < target < 0.204)


def test_g1_moves_by_the_wiring_added(tmp_path):
    # 1 % of a unit across Cs of the p half moves its g1 by 0.002, the n half not at all
    base = printed(run(tmp_path, cases.netlist()), "g1")
    moved = printed(run(tmp_path, cases.netlist([("csin_p", "csout_p", 0.01 * UNIT)])), "g1")
    assert moved[0] - base[0] == pytest.approx(0.002, abs=2e-6)
    assert moved[1] == base[1]


# ----------------------------------------------------------------------
# Coupling between the halves
# ----------------------------------------------------------------------

@pytest.mark.parametrize("one, other", [("csin_p", "sum_n"), ("out_n", "csout_p"), ("sum_p", "sum_n")])
def test_coupling_of_0_299_ff_between_halves_passes(tmp_path, one, other):
    values = printed(run(tmp_path, cases.netlist([(one, other, 0.299e-15)])), "coupling_halves_ff")
    assert values == pytest.approx([0.299], abs=1e-6)


@pytest.mark.parametrize("one, other", [("csin_p", "sum_n"), ("out_n", "csout_p"), ("sum_p", "sum_n")])
@pytest.mark.parametrize("reverse", [False, True])
def test_coupling_of_0_301_ff_between_halves_fails(tmp_path, one, other, reverse):
    message = failed(run(tmp_path, cases.netlist([(one, other, 0.301e-15)], reverse=reverse)))
    assert "0.3010 fF" in message and one in message and other in message


def test_couplings_to_vss_and_within_a_half_are_not_between_halves(tmp_path):
    extra = [("csin_p", "vss", 2e-15), ("csin_p", "out_p", 0.5e-15), ("csout_n", "sum_n", 0.5e-15)]
    assert printed(run(tmp_path, cases.netlist(extra)), "coupling_halves_ff") == [0.0]


@pytest.mark.parametrize("first, second", [(0.1e-15, 0.25e-15), (0.25e-15, 0.1e-15)])
def test_largest_of_unequal_couplings_in_both_orders(tmp_path, first, second):
    extra = [("csin_p", "sum_n", first), ("out_p", "csin_n", second)]
    values = printed(run(tmp_path, cases.netlist(extra)), "coupling_halves_ff")
    assert values == pytest.approx([0.25], abs=1e-6)


def test_pieces_of_a_net_add_up_towards_the_limit(tmp_path):
    extra = [("csin_p__1", "sum_n__2", 0.16e-15), ("csin_p__3", "sum_n", 0.15e-15)]
    message = failed(run(tmp_path, cases.netlist(extra, pieces=True)))
    assert "0.3100 fF" in message


def test_coupling_between_halves_enters_both_coefficients(tmp_path):
    # 0.25 fF from csin_p to sum_n takes 0.25 fF off the n half's input charge
    result = run(tmp_path, cases.netlist([("csin_p", "sum_n", 0.25e-15)]))
    g1 = printed(result, "g1")
    assert g1[0] == pytest.approx(0.2, abs=1e-6)
    assert g1[1] == pytest.approx((UNIT - 0.25e-15) / (5 * UNIT), abs=2e-6)
    assert printed(result, "g1_diff")[0] == pytest.approx((g1[0] + g1[1]) / 2, abs=2e-6)


# ----------------------------------------------------------------------
# Unequal halves
# ----------------------------------------------------------------------

@pytest.mark.parametrize("larger", ["p", "n"])
def test_unequal_halves_print_their_own_values(tmp_path, larger):
    smaller = "n" if larger == "p" else "p"
    extra = [(f"csin_{larger}", f"csout_{larger}", 0.01 * UNIT), (f"sum_{smaller}", f"out_{smaller}", 0.05 * UNIT)]
    result = run(tmp_path, cases.netlist(extra))
    g1 = dict(zip("pn", printed(result, "g1")))
    assert g1[larger] == pytest.approx(1.01 / 5, abs=2e-6)
    assert g1[smaller] == pytest.approx(1 / 5.05, abs=2e-6)
    assert printed(result, "g1_diff")[0] == pytest.approx((g1["p"] + g1["n"]) / 2, abs=2e-6)


def test_node_order_and_net_pieces_do_not_change_the_figures(tmp_path):
    extra = [("csin_p", "csout_p", 0.3e-15), ("sum_n", "out_p", 0.1e-15)]
    plain = run(tmp_path, cases.netlist(extra))
    swapped = run(tmp_path, cases.netlist(extra, reverse=True))
    pieces = run(tmp_path, cases.netlist([("csin_p__0", "csout_p__0", 0.3e-15), ("sum_n__2", "out_p", 0.1e-15)],
                                         pieces=True))
    for name in ("g1", "g1_diff", "coupling_halves_ff"):
        assert printed(plain, name) == printed(swapped, name) == printed(pieces, name)


def test_matrix_and_capacitor_parts_are_printed(tmp_path):
    result = run(tmp_path, cases.netlist([("csin_p", "csout_p", 0.5e-15)]))
    assert result.returncode == 0, result.stderr
    block = result.stdout.split("* capacitance between ports")[1].split("* Cs p")[0]
    rows = {line.split()[1]: line.split()[2:] for line in block.splitlines()[2:]}
    assert list(rows) == list(caps.PORTS)
    device = UNIT * 1e15
    assert float(rows["csin_p"][1]) == pytest.approx(device + 0.5, abs=1e-4)
    assert float(rows["vss"][0]) == pytest.approx(6.5, abs=1e-4)
    assert f"* Cs p csin_p/csout_p: devices {device:.4f} fF, wiring 0.5000 fF" in result.stdout
    assert f"* Cint n out_n/sum_n: devices {5 * device:.4f} fF, wiring 0.0000 fF" in result.stdout


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    assert "missing" in failed(run(tmp_path, None))


def test_empty_netlist_fails(tmp_path):
    assert "empty" in failed(run(tmp_path, "\n  \n"))


GARBLED = mim_netlists.garbled(cases.netlist(), "capbank", "Cv0 csin_p vss 6.5e-15", "csin_p sum_p")


@pytest.mark.parametrize("text", list(GARBLED.values()), ids=list(GARBLED))
def test_garbled_netlist_fails(tmp_path, text):
    failed(run(tmp_path, text))


@pytest.mark.parametrize("port", ["csin_p", "sum_n", "out_p", "vss"])
def test_missing_port_fails(tmp_path, port):
    ports = tuple(name for name in cases.PORTS if name != port)
    text = cases.netlist(ports=ports)
    text = "\n".join(line for line in text.splitlines() if f" {port}" not in line or line.startswith(".subckt"))
    assert f"port {port} is missing" in failed(run(tmp_path, text))


def test_other_subcircuit_name_fails(tmp_path):
    assert "no subcircuit capbank" in failed(run(tmp_path, cases.netlist(name="capmim_array_l")))


@pytest.mark.parametrize("top, bottom", [("csout_n", "csin_n"), ("sum_p", "out_p")])
def test_capacitor_without_devices_fails(tmp_path, top, bottom):
    text = "\n".join(line for line in cases.netlist().splitlines()
                     if not line.startswith("X") or f" {top} {bottom} " not in line)
    assert f"no MIM device lies between {bottom} and {top}" in failed(run(tmp_path, text))


def test_wiring_to_a_net_that_is_no_port_fails(tmp_path):
    text = cases.netlist([("csin_p", "floating", 0.1e-15)])
    assert "floating, which is no port" in failed(run(tmp_path, text))


@pytest.mark.parametrize("name", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER"])
def test_unset_environment_fails(tmp_path, name):
    assert name in failed(run(tmp_path, cases.netlist(), unset=(name,)))


def test_missing_header_fails(tmp_path):
    netlist = tmp_path / "capbank.spice"
    netlist.write_text(cases.netlist())
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(tmp_path / "gone.spice"))
    result = subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert "gone.spice is missing" in failed(result)


def test_header_without_mim_parameters_fails(tmp_path):
    header = "\n".join(line for line in mim_netlists.header("tt").splitlines() if "parameters_cap" not in line)
    assert "sw_cap_mim" in failed(run(tmp_path, cases.netlist(), header=header))


# ----------------------------------------------------------------------
# DR19: the extracted bank, and the same with 2 fF across the halves
# ----------------------------------------------------------------------

def test_extracted_bank_passes_within_the_row(tmp_path):
    result = run(tmp_path, cases.EXTRACTED.read_text())
    for value in printed(result, "g1") + printed(result, "g1_diff"):
        assert 0.196 <= value <= 0.204
    assert printed(result, "coupling_halves_ff")[0] < 0.3


def test_extracted_bank_with_2_ff_across_the_halves_fails(tmp_path):
    message = failed(run(tmp_path, cases.EXTRACTED_DR19.read_text()))
    assert "csin_p and sum_n couple 2.0000 fF" in message


def test_extracted_bank_with_2_ff_across_the_halves_would_print_a_low_g1(tmp_path):
    # the coefficients themselves see the coupling, whatever the limit
    header = tmp_path / "header.spice"
    header.write_text(mim_netlists.header("tt"))
    ca, dw = caps.caparrays.model_parameters(header)
    circuit = caps.caparrays.read_netlist(cases.EXTRACTED_DR19.read_text())["capbank"]
    terms = caps.balance(caps.capacitance_matrix(circuit, ca, dw))
    g1 = caps.g1_halves(terms)
    assert g1["p"] == pytest.approx(0.2, abs=1e-4)
    assert g1["n"] == pytest.approx((UNIT - 2e-15) / (5 * UNIT), rel=0.01)
    assert caps.g1_differential(terms) < 0.196


def test_cs_plates_couple_to_no_other_signal_net(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(mim_netlists.header("tt"))
    ca, dw = caps.caparrays.model_parameters(header)
    circuit = caps.caparrays.read_netlist(cases.EXTRACTED.read_text())["capbank"]
    parts = caps.capacitance_matrix(circuit, ca, dw)
    for half in caps.HALVES:
        own = caps.nets(half)
        for plate in (own["csin"], own["csout"]):
            for other in caps.PORTS:
                if other not in (own["csin"], own["csout"], "vss"):
                    assert caps.between(parts, plate, other) < 0.3e-15, (plate, other)


def test_bench_ports_match_the_cell():
    assert capbank.capbank().ports == caps.PORTS == cases.PORTS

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
from brasc.cells import integrator
from tests.cases import integrator1_netlists as cases
from tests.cases import mim_netlists

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "caps.py"

UNIT = cases.UNIT


def run(tmp_path, text, header=None, unset=()):
    return mim_netlists.run_bench(BENCH, tmp_path, text, header, unset, "integrator1.spice")


def printed(result, name):
    assert result.returncode == 0, result.stderr
    return [float(value) for value in re.findall(rf"(?m)^{name} = (\S+)$", result.stdout)]


def failed(result):
    assert result.returncode != 0
    assert not re.search(r"(?m)^\w+ = ", result.stdout)
    return result.stderr


def figures(text, header_path):
    """The bench's own figures for a netlist text, without the limit between the halves."""
    ca, dw = caps.caparrays.model_parameters(header_path)
    circuit = caps.caparrays.read_netlist(text, caps.TRANSISTORS)[caps.CELL]
    parts = caps.capacitance_matrix(circuit, ca, dw)
    terms = caps.balance(parts)
    return parts, caps.g1_halves(terms), caps.g1_differential(terms)


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(mim_netlists.header("tt"))
    return path


# ----------------------------------------------------------------------
# g1 at the edges of the row
# ----------------------------------------------------------------------

def test_matched_block_prints_one_fifth(tmp_path):
    result = run(tmp_path, cases.netlist())
    assert printed(result, "g1") == pytest.approx([0.2, 0.2], abs=1e-6)
    assert printed(result, "g1_diff") == pytest.approx([0.2], abs=1e-6)
    assert printed(result, "coupling_charge_ff") == [0.0]
    assert printed(result, "coupling_inert_ff") == [0.0]


# Wiring across Cs of both halves raises g1 to (U + c) / 5U; wiring across
# Cint lowers it to U / (5U + c).  The row is 0.196 to 0.204.
def _extra_for(target):
    if target >= 0.2:
        wiring = (5 * target - 1) * UNIT
        return [("csin_p", "csout_p", wiring), ("csin_n", "csout_n", wiring)]
    wiring = (1 / target - 5) * UNIT
    return [("sum_p", "voutp", wiring), ("sum_n", "voutn", wiring)]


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
# Static nets, clocks and followers
# ----------------------------------------------------------------------

@pytest.mark.parametrize("other", ["vss", "vdd", "vcmi", "vrefp", "dac_p", "dp", "vinn", "rst", "xota_vcn",
                                   "phi1", "phi2d", "xota_ps", "xota_xb", "vcmfb", "xcmfb_cmt_n"])
@pytest.mark.parametrize("grounded", ["sum_p", "csout_n"])
def test_a_net_outside_the_charge_nets_leaves_g1_alone(tmp_path, grounded, other):
    values = printed(run(tmp_path, cases.netlist([(grounded, other, 5e-15)])), "g1")
    assert values == pytest.approx([0.2, 0.2], abs=1e-6)


def test_virtual_ground_capacitance_is_printed_by_class(tmp_path):
    extra = [("sum_p", "phi1", 0.2e-15), ("csout_p", "dac_p", 0.7e-15), ("sum_p", "dn", 0.3e-15)]
    result = run(tmp_path, cases.netlist(extra))
    assert result.returncode == 0, result.stderr
    block = result.stdout.split("* virtual ground of half p, fF")[1].split("* virtual ground")[0]
    lines = block.splitlines()
    assert lines[0].split() == ["csout_p", "sum_p"]
    rows = {line[4:42].strip(): (float(line[42:52]), float(line[52:])) for line in lines[1:]}
    assert rows["own input plate"] == pytest.approx((UNIT * 1e15, 0.0), abs=1e-4)
    assert rows["own output"] == pytest.approx((0.0, 5 * UNIT * 1e15), abs=1e-4)
    assert rows["DAC nets"] == pytest.approx((0.7, 0.3), abs=1e-4)
    assert rows["static nets"] == pytest.approx((6.5, 6.5 + 1.0), abs=1e-4)
    assert rows["clocks"] == pytest.approx((0.15, 0.2), abs=1e-4)
    assert rows["phi1"] == pytest.approx((0.15, 0.2), abs=1e-4)
    assert rows["followers"] == pytest.approx((0.0, 3.8), abs=1e-4)
    assert rows["xota_ps"] == pytest.approx((0.0, 3.8), abs=1e-4)


def test_an_unplaced_net_fails(tmp_path):
    message = failed(run(tmp_path, cases.netlist([("sum_p", "a_1200_340#", 0.01e-15)])))
    assert "net a_1200_340# is none the bench can place" in message


# ----------------------------------------------------------------------
# Coupling between the halves
# ----------------------------------------------------------------------

MOVING = [("csin_p", "sum_n"), ("csin_n", "csout_p"), ("voutn", "sum_p"), ("voutp", "csout_n"), ("dac_n", "sum_p")]
INERT = [("sum_p", "sum_n"), ("voutp", "voutn"), ("csout_p", "sum_n"), ("csin_p", "csin_n"),
         ("csin_n", "voutp"), ("dac_p", "csout_n"), ("vinn", "csout_p"), ("vinp", "sum_n")]


@pytest.mark.parametrize("one, other", MOVING)
def test_coupling_of_0_299_ff_that_moves_charge_passes(tmp_path, one, other):
    values = printed(run(tmp_path, cases.netlist([(one, other, 0.299e-15)])), "coupling_charge_ff")
    assert values == pytest.approx([0.299], abs=1e-6)


@pytest.mark.parametrize("one, other", MOVING)
@pytest.mark.parametrize("reverse", [False, True])
def test_coupling_of_0_301_ff_that_moves_charge_fails(tmp_path, one, other, reverse):
    message = failed(run(tmp_path, cases.netlist([(one, other, 0.301e-15)], reverse=reverse)))
    assert "0.3010 fF" in message and one in message and other in message


@pytest.mark.parametrize("one, other", INERT)
def test_3_ff_that_moves_no_charge_into_a_summing_node_passes(tmp_path, one, other):
    result = run(tmp_path, cases.netlist([(one, other, 3e-15)]))
    assert printed(result, "coupling_inert_ff") == pytest.approx([3.0], abs=1e-6)
    assert printed(result, "coupling_charge_ff") == [0.0]


def test_every_coupling_between_the_halves_is_listed_with_its_reading(tmp_path):
    extra = [("sum_p", "sum_n", 3.1e-15), ("voutp", "voutn", 3.0e-15), ("voutp", "sum_n", 0.13e-15)]
    result = run(tmp_path, cases.netlist(extra))
    assert result.returncode == 0, result.stderr
    block = result.stdout.split("* couplings between the halves, fF\n")[1].split("* Cs p")[0]
    rows = [line.split(None, 4)[1:] for line in block.splitlines()]
    assert rows == [["sum_p", "sum_n", "3.1000", "moves no charge into a summing node"],
                    ["voutp", "voutn", "3.0000", "moves no charge into a summing node"],
                    ["voutp", "sum_n", "0.1300", "moves output charge into sum_n"]]
    assert printed(result, "coupling_charge_ff") == pytest.approx([0.13], abs=1e-6)
    assert printed(result, "coupling_inert_ff") == pytest.approx([3.1], abs=1e-6)


def test_couplings_to_vss_and_within_a_half_are_not_between_halves(tmp_path):
    extra = [("csin_p", "vss", 2e-15), ("csin_p", "voutp", 0.5e-15), ("csout_n", "sum_n", 0.5e-15)]
    result = run(tmp_path, cases.netlist(extra))
    assert printed(result, "coupling_charge_ff") == [0.0]
    assert printed(result, "coupling_inert_ff") == [0.0]


@pytest.mark.parametrize("first, second", [(0.1e-15, 0.25e-15), (0.25e-15, 0.1e-15)])
def test_largest_of_unequal_couplings_in_both_orders(tmp_path, first, second):
    extra = [("csin_p", "sum_n", first), ("voutp", "csout_n", second),
             ("sum_p", "sum_n", 10 * first), ("voutp", "voutn", 10 * second)]
    result = run(tmp_path, cases.netlist(extra))
    assert printed(result, "coupling_charge_ff") == pytest.approx([0.25], abs=1e-6)
    assert printed(result, "coupling_inert_ff") == pytest.approx([2.5], abs=1e-6)


def test_pieces_of_a_net_add_up_towards_the_limit(tmp_path):
    extra = [("csin_p__1", "sum_n__2", 0.16e-15), ("csin_p__3", "sum_n", 0.15e-15)]
    message = failed(run(tmp_path, cases.netlist(extra, pieces=True)))
    assert "0.3100 fF" in message


@pytest.mark.parametrize("one, other, moved", [
    ("csin_p", "csout_n", "input charge into csout_n"), ("voutp", "csout_n", "output charge into csout_n"),
    ("csin_n", "sum_p", "charge on each DAC change into sum_p"),
    ("dac_p", "sum_n", "charge on each DAC change into sum_n")])
def test_each_coupling_is_read_for_what_it_moves(tmp_path, one, other, moved):
    result = run(tmp_path, cases.netlist([(one, other, 0.2e-15)]))
    assert result.returncode == 0, result.stderr
    assert re.search(rf"(?m)^\*   ({one}|{other}) +({one}|{other}) +0\.2000  moves {moved}$", result.stdout)


def test_coupling_into_the_other_cs_top_plate_enters_both_coefficients(tmp_path):
    # 0.25 fF from csin_p to csout_n takes 0.25 fF off the n half's input charge
    result = run(tmp_path, cases.netlist([("csin_p", "csout_n", 0.25e-15)]))
    g1 = printed(result, "g1")
    assert g1[0] == pytest.approx(0.2, abs=1e-6)
    assert g1[1] == pytest.approx((UNIT - 0.25e-15) / (5 * UNIT), abs=2e-6)
    assert printed(result, "g1_diff")[0] == pytest.approx((g1[0] + g1[1]) / 2, abs=2e-6)


@pytest.mark.parametrize("one, other", [("csin_p", "sum_n"), ("csin_p", "sum_p"), ("dac_n", "sum_n")])
def test_coupling_from_an_input_plate_to_a_summing_node_leaves_g1_alone(tmp_path, one, other):
    # csin is back at its DAC level after a cycle, so sum sees no input charge from it
    result = run(tmp_path, cases.netlist([(one, other, 0.25e-15)]))
    assert printed(result, "g1") == pytest.approx([0.2, 0.2], abs=1e-6)
    assert printed(result, "g1_diff") == pytest.approx([0.2], abs=1e-6)


def test_output_coupling_enters_through_both_nets_of_a_virtual_ground(tmp_path):
    # 0.5 fF from voutn to sum_p and 0.5 fF from voutn to csout_p both oppose Cint p
    base = run(tmp_path, cases.netlist([("voutn", "sum_p", 0.25e-15)]))
    both = run(tmp_path, cases.netlist([("voutn", "sum_p", 0.125e-15), ("voutn", "csout_p", 0.125e-15)]))
    assert printed(base, "g1")[0] == pytest.approx(UNIT / (5 * UNIT - 0.25e-15), abs=2e-6)
    assert printed(both, "g1") == printed(base, "g1")


def test_couplings_between_virtual_grounds_and_outputs_leave_g1_alone(tmp_path):
    extra = [("sum_p", "sum_n", 3e-15), ("voutp", "voutn", 3e-15), ("csout_p", "csout_n", 3e-15)]
    result = run(tmp_path, cases.netlist(extra))
    assert printed(result, "g1") == pytest.approx([0.2, 0.2], abs=1e-6)
    assert printed(result, "g1_diff") == pytest.approx([0.2], abs=1e-6)


# ----------------------------------------------------------------------
# Unequal halves
# ----------------------------------------------------------------------

@pytest.mark.parametrize("larger", ["p", "n"])
def test_unequal_halves_print_their_own_values(tmp_path, larger):
    smaller = "n" if larger == "p" else "p"
    extra = [(f"csin_{larger}", f"csout_{larger}", 0.01 * UNIT), (f"sum_{smaller}", f"vout{smaller}", 0.05 * UNIT)]
    result = run(tmp_path, cases.netlist(extra))
    g1 = dict(zip("pn", printed(result, "g1")))
    assert g1[larger] == pytest.approx(1.01 / 5, abs=2e-6)
    assert g1[smaller] == pytest.approx(1 / 5.05, abs=2e-6)
    assert printed(result, "g1_diff")[0] == pytest.approx((g1["p"] + g1["n"]) / 2, abs=2e-6)


def test_node_order_and_net_pieces_do_not_change_the_figures(tmp_path):
    extra = [("csin_p", "csout_p", 0.3e-15), ("sum_n", "voutp", 0.1e-15), ("sum_p", "sum_n", 2e-15)]
    plain = run(tmp_path, cases.netlist(extra))
    swapped = run(tmp_path, cases.netlist(extra, reverse=True))
    pieces = run(tmp_path, cases.netlist([("csin_p__0", "csout_p__0", 0.3e-15), ("sum_n__2", "voutp", 0.1e-15),
                                          ("sum_p__1", "sum_n__0", 2e-15)], pieces=True))
    for name in ("g1", "g1_diff", "coupling_charge_ff", "coupling_inert_ff"):
        assert printed(plain, name) == printed(swapped, name) == printed(pieces, name)


def test_matrix_and_capacitor_parts_are_printed(tmp_path):
    result = run(tmp_path, cases.netlist([("csin_p", "csout_p", 0.5e-15)]))
    assert result.returncode == 0, result.stderr
    block = result.stdout.split("* capacitance among the charge nets")[1].split("* virtual ground")[0]
    rows = {line.split()[1]: line.split()[2:] for line in block.splitlines()[2:]}
    assert list(rows) == list(caps.CHARGE)
    device = UNIT * 1e15
    assert float(rows["csin_p"][1]) == pytest.approx(device + 0.5, abs=1e-4)
    assert float(rows["voutn"][6]) == pytest.approx(5 * device, abs=1e-4)
    assert f"* Cs p csin_p/csout_p: devices {device:.4f} fF, wiring 0.5000 fF" in result.stdout
    assert f"* Cint n voutn/sum_n: devices {5 * device:.4f} fF, wiring 0.0000 fF" in result.stdout


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    assert "missing" in failed(run(tmp_path, None))


def test_empty_netlist_fails(tmp_path):
    assert "empty" in failed(run(tmp_path, "\n  \n"))


GARBLED = mim_netlists.garbled(cases.netlist(), "integrator1", "Cv0 csin_p vss 6.5e-15", "csin_p sum_p")
GARBLED["transistor_short"] = cases.netlist().replace(" vss sky130_fd_pr__nfet_01v8 w=0.72",
                                                      " sky130_fd_pr__nfet_01v8 w=0.72")
GARBLED["transistor_no_width"] = cases.netlist().replace("w=5.85 l=0.35", "l=0.35", 1)
GARBLED["other_transistor"] = cases.netlist().replace("sky130_fd_pr__pfet_01v8 ", "sky130_fd_pr__pfet_g5v0d10v5 ", 1)


@pytest.mark.parametrize("text", list(GARBLED.values()), ids=list(GARBLED))
def test_garbled_netlist_fails(tmp_path, text):
    failed(run(tmp_path, text))


def _without(net, text):
    return "\n".join(line for line in text.splitlines()
                     if not any(caps.caparrays.net(word) == net for word in line.split()[1:3])
                     or line.startswith(".subckt"))


@pytest.mark.parametrize("net", ["csin_p", "csout_n", "sum_n"])
def test_missing_charge_net_fails(tmp_path, net):
    assert f"net {net} is missing" in failed(run(tmp_path, _without(net, cases.netlist())))


@pytest.mark.parametrize("port", ["voutp", "vss", "phi2", "vinn"])
def test_missing_port_fails(tmp_path, port):
    text = cases.netlist(ports=tuple(name for name in cases.PORTS if name != port))
    assert f"port {port} is missing" in failed(run(tmp_path, text))


def test_other_subcircuit_name_fails(tmp_path):
    assert "no subcircuit integrator1" in failed(run(tmp_path, cases.netlist(name="capbank")))


@pytest.mark.parametrize("top, bottom", [("csout_n", "csin_n"), ("sum_p", "voutp")])
def test_capacitor_without_devices_fails(tmp_path, top, bottom):
    text = "\n".join(line for line in cases.netlist().splitlines()
                     if not line.startswith("X") or f" {top} {bottom} " not in line)
    assert f"no MIM device lies between {bottom} and {top}" in failed(run(tmp_path, text))


@pytest.mark.parametrize("name", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER"])
def test_unset_environment_fails(tmp_path, name):
    assert name in failed(run(tmp_path, cases.netlist(), unset=(name,)))


def test_missing_header_fails(tmp_path):
    netlist = tmp_path / "integrator1.spice"
    netlist.write_text(cases.netlist())
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(tmp_path / "gone.spice"))
    result = subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert "gone.spice is missing" in failed(result)


def test_header_without_mim_parameters_fails(tmp_path):
    header = "\n".join(line for line in mim_netlists.header("tt").splitlines() if "parameters_cap" not in line)
    assert "sw_cap_mim" in failed(run(tmp_path, cases.netlist(), header=header))


# ----------------------------------------------------------------------
# DR19: the extracted block, and the same with 2 fF across the halves
# ----------------------------------------------------------------------

def test_extracted_block_passes_within_the_row(tmp_path):
    result = run(tmp_path, cases.EXTRACTED.read_text())
    for value in printed(result, "g1") + printed(result, "g1_diff"):
        assert 0.196 <= value <= 0.204
    assert printed(result, "coupling_charge_ff")[0] < 0.3


def test_extracted_block_couples_its_virtual_grounds_and_outputs(tmp_path, header):
    # the input pair and the summing-node tracks put about 3 fF between sum_p
    # and sum_n, and the outputs couple as much; neither moves charge
    parts, _, _ = figures(cases.EXTRACTED.read_text(), header)
    assert 2e-15 < caps.between(parts, "sum_p", "sum_n") < 5e-15
    assert 2e-15 < caps.between(parts, "voutp", "voutn") < 5e-15
    assert printed(run(tmp_path, cases.EXTRACTED.read_text()), "coupling_inert_ff")[0] > 2


def test_extracted_block_with_2_ff_across_the_halves_fails(tmp_path):
    message = failed(run(tmp_path, cases.EXTRACTED_DR19.read_text()))
    assert "csin_p and sum_n couple 2.0000 fF" in message


def test_extracted_block_with_2_ff_across_the_halves_keeps_its_g1(header):
    # the coupling adds charge on each DAC change, not input charge, so only the limit catches it
    _, g1, g1_diff = figures(cases.EXTRACTED_DR19.read_text(), header)
    _, plain, plain_diff = figures(cases.EXTRACTED.read_text(), header)
    assert g1 == pytest.approx(plain, abs=1e-9)
    assert g1_diff == pytest.approx(plain_diff, abs=1e-9)


def test_cs_plates_couple_to_no_other_charge_net(header):
    # csout and sum of one half are one node in phase 2, so the transfer
    # switch and the wiring between them are left out
    parts, _, _ = figures(cases.EXTRACTED.read_text(), header)
    for half in caps.HALVES:
        own = caps.nets(half)
        for plate in (own["csin"], own["csout"]):
            for other in caps.CHARGE:
                if other not in (own["csin"], own["csout"]) and {plate, other} != {own["csout"], own["sum"]}:
                    assert caps.between(parts, plate, other) < 0.3e-15, (plate, other)


def test_bench_ports_match_the_cell():
    assert integrator.PORTS == caps.PORTS == cases.PORTS


def test_bench_places_every_net_of_the_extracted_block_once():
    names = caps.CHARGE + caps.STATIC + caps.DECISION + caps.CLOCKS + caps.FOLLOWERS
    assert len(set(names)) == len(names)
    assert set(caps.PORTS) <= set(names)

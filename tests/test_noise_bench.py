# ----------------------------------------------------------------------
# test_noise_bench.py   Noise command, its charge probe and hand checks
# ----------------------------------------------------------------------

import math
import os
import pathlib
import re
import subprocess
import sys

import pytest

from benches import noise
from benches.caparrays import BenchError
from brasc import sizing
from brasc.model.isd import CYCLES, worsening_factor
from tests import ota_benches, spice_run
from tests.cases import integrator1_netlists as cases
from tests.cases import mim_netlists

ROOT    = pathlib.Path(__file__).resolve().parents[1]
COMMAND = ROOT / "benches" / "noise.py"

BOLTZMANN = 1.380649e-23
UNIT      = cases.UNIT        # one MIM unit at tt, 30.015 fF
CA, DW    = 2e-15, 0.15       # sw_cap_mim_ca and sw_cap_mim_dw at tt

# The hand value takes the reference's single pole and gamma 2/3 for
# every device, and leaves out the cascodes, the CMFB and flicker noise.
# It is held within a factor of 2 in variance either way.
GAMMA     = 2 / 3
TOLERANCE = math.sqrt(2)

# On the schematic views the probe leaves out the closed switches' own
# capacitance, 0.28 fF at csout and 0.43 fF at csin at tt, whose series
# lowers var(Q1) by 0.6 %.  The band leaves out under 0.3 %, so phase 1
# must hold 2 kT Cs within 2 %.
EQUIPARTITION = 0.02

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


# ----------------------------------------------------------------------
# Deck output and runs
# ----------------------------------------------------------------------

def log_text(sampling="4e-04", transfer="5e-04", points=None):
    """A deck log with both charge variances in fC^2, each line left out when None."""
    points = points or {}
    lines = []
    for phase, variance in (("sampling", sampling), ("transfer", transfer)):
        found = {"ocm_v": 0.465, "sum_p_v": 0.195, "sum_n_v": 0.195, "vcmfb_v": 0.67, "vod_mv": 0.2}
        found.update(points.get(phase, {}))
        lines += [f"{phase}_{name} = {value}" for name, value in found.items()]
        lines += [f"{phase}_charge_var_fc2 = {variance}"] if variance is not None else []
    return "\n".join(lines) + "\n"


def run_figures(tmp_path, log=None, netlist=None, temp="27"):
    """The command's run() on a made-up netlist, with the deck's log in place of ngspice."""
    netlist_path, header_path = tmp_path / "cells.spice", tmp_path / "header.spice"
    netlist_path.write_text(cases.netlist() if netlist is None else netlist)
    header_path.write_text(mim_netlists.header("tt"))
    lines = []
    found = noise.run(netlist_path, header_path, tmp_path, temp, out=lines.append,
                      simulator=lambda text, folder: log_text() if log is None else log)
    return found, lines


def run_command(folder, netlist_text, header_text, temp="27", unset=()):
    """The command as signoff runs it, from the project's root."""
    folder = pathlib.Path(folder)
    netlist, header = folder / "cells.spice", folder / "header.spice"
    if netlist_text is not None:
        netlist.write_text(netlist_text)
    header.write_text(header_text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header),
               SIGNOFF_TEMP=temp, SIGNOFF_CORNER="tt", SPICE_USERINIT_DIR=str(folder))
    for name in unset:
        env.pop(name)
    return subprocess.run([sys.executable, str(COMMAND)], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=300)


def printed(result, name):
    assert result.returncode == 0, result.stderr
    found = re.findall(rf"(?m)^{name} = (\S+)$", result.stdout)
    assert len(found) == 1, result.stdout
    return float(found[0])


def failed(result, words):
    assert result.returncode != 0
    assert not re.search(r"(?m)^\w+ = ", result.stdout)
    assert re.search(words, result.stderr), result.stderr


# ----------------------------------------------------------------------
# Charge probe
# ----------------------------------------------------------------------

TEMPLATE = (ROOT / "benches" / "noise.sp").read_text()

SMALL = """* made-up block
.subckt plates a b vss
Xu a b sky130_fd_pr__cap_mim_m3_1 w=4.2 l=3.3 m=2
Cw a vss 1f
.ends plates
.subckt integrator1 vinp vinn vrefp vrefn dp dn vcmi vcmo voutp voutn ibias phi1 phi1d phi2 phi2d rst vdd vss
Xbank csout_p__1 csin_p vss plates
X1 csout_n csin_n__2 sky130_fd_pr__cap_mim_m3_1 l=3.3 w=4.2
C1 csout_p vcmi 0.5f
C2 phi1 csout_n__4 0.25f
C3 csout_p__1 csout_p__2 9f
C4 csout_p csout_p__1 7f
C5 csout_n csout_p__2 0.125f
R1 csout_p csout_p__1 30
X2 csout_p phi1 vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends integrator1
"""


def small_terms():
    circuits = noise.subcircuits(SMALL)
    capacitors = noise.flat_capacitors(circuits, noise.instance_nets(TEMPLATE), CA, DW)
    return {half: noise.charge_terms(capacitors, f"csout_{half}") for half in ("p", "n")}, capacitors


def test_probe_maps_ports_flattens_and_signs_each_term():
    terms, _ = small_terms()
    unit = CA * 4.35 * 3.45
    assert terms["p"] == pytest.approx({
        ("xintegrator.csout_p__1", "xintegrator.csin_p"): 2 * unit,
        ("xintegrator.csout_p__1", "0"): 1e-15,
        ("xintegrator.csout_p", "vcmi"): 0.5e-15,
        ("xintegrator.csout_p__2", "xintegrator.csout_n"): 0.125e-15,
    })
    assert terms["n"] == pytest.approx({
        ("xintegrator.csout_n", "xintegrator.csin_n__2"): unit,
        ("xintegrator.csout_n__4", "phi1"): 0.25e-15,
        ("xintegrator.csout_n", "xintegrator.csout_p__2"): 0.125e-15,
    })


def test_probe_source_reads_the_charge_in_femtocoulombs():
    _, capacitors = small_terms()
    source, sizes = noise.probe(capacitors)
    assert source.startswith("Bq qdiff 0 V = ((")
    flat = source.replace("\n+", "")
    assert "1.000000e-15 * v(xintegrator.csout_p__1)" in flat
    assert "5.000000e-16 * (v(xintegrator.csout_p) - v(vcmi))" in flat
    assert "2.500000e-16 * (v(xintegrator.csout_n__4) - v(phi1))" in flat
    assert flat.endswith(")) / 1e-15")
    assert all(len(line) <= 140 for line in source.splitlines())
    unit = CA * 4.35 * 3.45
    assert sizes["p"] == pytest.approx((2 * unit, 2 * unit + 1.625e-15))
    assert sizes["n"] == pytest.approx((unit, unit + 0.375e-15))


def test_deck_takes_the_probe_after_the_header_and_cells(tmp_path):
    _, capacitors = small_terms()
    text, _ = noise.deck(TEMPLATE, tmp_path / "cells.spice", tmp_path / "header.spice", capacitors)
    lines = text.splitlines()
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {tmp_path / 'cells.spice'}"
    assert sum(line.startswith("Bq qdiff 0 V =") for line in lines) == 1
    assert noise.MARKER not in [line.strip() for line in lines]


def test_template_without_its_marker_fails():
    _, capacitors = small_terms()
    with pytest.raises(BenchError, match="0 times, not once"):
        noise.deck(TEMPLATE.replace(noise.MARKER + "\n", ""), "cells.spice", "header.spice", capacitors)


def test_unknown_element_fails():
    text = SMALL.replace("R1 csout_p", "D1 csout_p")
    with pytest.raises(BenchError, match="cannot read"):
        noise.flat_capacitors(noise.subcircuits(text), noise.instance_nets(TEMPLATE), CA, DW)


# ----------------------------------------------------------------------
# Figures from a known input
# ----------------------------------------------------------------------

def test_known_input_gives_the_hand_computed_figures(tmp_path):
    # Cs = 2 fF/um2 x 4.35 um x 3.45 um = 30.015 fF.  csout_p adds 6.5 fF to
    # vss and 0.15 fF to phi1, csout_n 6.5 fF and 0.4 fF to vdd, so csout
    # holds 36.79 fF on the mean.  sigma^2 = (4e-34 + 5e-34) C2 / Cs^2 =
    # 9.990007e-7 V2, input_uv = 1e6 sqrt(9.990007e-7 x 1.3267327 / 100) =
    # 115.1263.  kT at 27 C is 4.144018e-21 J, so f_sampling =
    # 4e-34 / (2 kT Cs) = 1.607941, f_transfer = 2.009926 and equipartition
    # = 4e-34 / (2 kT 36.79 fF) = 1.311833.
    found, lines = run_figures(tmp_path)
    assert found["input_uv"] == pytest.approx(115.1263, abs=1e-4)
    assert found["sample_uv"] == pytest.approx(999.5002, abs=1e-4)
    assert found["f_sampling"] == pytest.approx(1.607941, abs=1e-6)
    assert found["f_transfer"] == pytest.approx(2.009926, abs=1e-6)
    assert found["cs_ff"] == pytest.approx(30.015, abs=1e-6)
    assert found["csout_ff"] == pytest.approx(36.79, abs=1e-6)
    assert found["equipartition"] == pytest.approx(1.311833, abs=1e-6)
    assert found["sampling_charge_var_fc2"] == pytest.approx(4e-4)
    assert "transfer_ocm_v = 0.465" in lines
    assert "input_uv = 115.1263" in lines


def test_decimator_is_the_models_cascade_of_integrators():
    assert CYCLES == 100
    assert worsening_factor(CYCLES) == pytest.approx(1.326733, abs=1e-6)


# Unequal halves in both orders: Cs and csout take the mean of the halves.
@pytest.mark.parametrize("wider", ["p", "n"])
def test_unequal_halves_give_their_mean_in_either_order(tmp_path, wider):
    extra = [(f"csin_{wider}", f"csout_{wider}", 2e-15)]
    found, lines = run_figures(tmp_path, netlist=cases.netlist(extra))
    assert found["cs_ff"] == pytest.approx((UNIT + 1e-15) * 1e15, abs=1e-6)
    assert found["csout_ff"] == pytest.approx(36.79 + 1, abs=1e-6)
    assert found["input_uv"] == pytest.approx(1e6 * math.sqrt(9e-34 / (UNIT + 1e-15) ** 2 * 1.3267327 / 100),
                                              abs=1e-4)
    assert f"* half {wider}: Cs {(UNIT + 2e-15) * 1e15:.4f} fF" in " ".join(lines)


# ----------------------------------------------------------------------
# Input it cannot judge
# ----------------------------------------------------------------------

@pytest.mark.parametrize("missing", ["sampling", "transfer"])
def test_missing_variance_fails(tmp_path, missing):
    with pytest.raises(BenchError, match=f"{missing}_charge_var_fc2 0 times"):
        run_figures(tmp_path, log_text(**{missing: None}))


def test_variance_printed_twice_fails(tmp_path):
    with pytest.raises(BenchError, match="transfer_charge_var_fc2 2 times"):
        run_figures(tmp_path, log_text() + "transfer_charge_var_fc2 = 5e-04\n")


@pytest.mark.parametrize("value, words", [
    ("", "is not a number"), ("4e-04x", "is not a number"), ("nan", "not finite"), ("inf", "not finite"),
    ("0", "not a positive variance"), ("-4e-04", "not a positive variance"),
])
def test_garbled_or_non_positive_variance_fails(tmp_path, value, words):
    with pytest.raises(BenchError, match=words):
        run_figures(tmp_path, log_text(sampling=value))


def test_smallest_positive_variance_is_judged(tmp_path):
    found, _ = run_figures(tmp_path, log_text(transfer="1e-30"))
    assert found["f_transfer"] > 0


def test_netlist_without_the_block_fails(tmp_path):
    with pytest.raises(BenchError, match="no subcircuit integrator1"):
        run_figures(tmp_path, netlist=cases.netlist(name="integrator2"))


def test_block_without_a_csout_piece_fails(tmp_path):
    text = "\n".join(line for line in cases.netlist().splitlines() if "csout_n" not in line.split()[1:3])
    with pytest.raises(BenchError, match="no capacitor has a terminal on csout_n"):
        run_figures(tmp_path, netlist=text)


def test_block_without_cs_fails(tmp_path):
    text = "\n".join(line for line in cases.netlist().splitlines() if "csout_p csin_p" not in line)
    with pytest.raises(BenchError, match="no capacitance lies between csin_p and csout_p"):
        run_figures(tmp_path, netlist=text)


# Each operating-point limit just inside and just past, on each side.
@pytest.mark.parametrize("phase", ["sampling", "transfer"])
@pytest.mark.parametrize("name, centre, limit", [("ocm_v", 0.465, 0.010), ("sum_p_v", 0.195, 0.020),
                                                 ("sum_n_v", 0.195, 0.020)])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("past", [False, True])
def test_operating_point_limits(tmp_path, phase, name, centre, limit, sign, past):
    value = centre + sign * (limit + (1e-5 if past else -1e-5))
    log = log_text(points={phase: {name: f"{value:.6f}"}})
    if past:
        with pytest.raises(BenchError, match=f"in the {phase} arrangement"):
            run_figures(tmp_path, log)
    else:
        assert run_figures(tmp_path, log)[0]["input_uv"] > 0


@pytest.mark.parametrize("temp, passes", [("-273.15", False), ("-273.14", True), ("warm", False)])
def test_temperature_above_absolute_zero(tmp_path, temp, passes):
    if passes:
        assert run_figures(tmp_path, temp=temp)[0]["input_uv"] > 0
    else:
        with pytest.raises(BenchError, match="SIGNOFF_TEMP"):
            run_figures(tmp_path, temp=temp)


def test_missing_netlist_fails(tmp_path):
    failed(run_command(tmp_path, None, mim_netlists.header("tt")), "netlist .* is missing")


def test_missing_temperature_fails(tmp_path):
    failed(run_command(tmp_path, cases.netlist(), mim_netlists.header("tt"), unset=("SIGNOFF_TEMP",)),
           "SIGNOFF_TEMP is not set")


def test_ngspice_failure_fails(tmp_path):
    # the header holds the MIM model alone, so ngspice finds no transistor model
    result = run_command(tmp_path, cases.netlist(), mim_netlists.header("tt"))
    failed(result, "ngspice failed on the noise deck")
    assert not re.search(r"(?im)^\s*error\b", result.stdout)


# ----------------------------------------------------------------------
# Hand value, equations 5.30, 5.31, 5.32 and 3.15
# ----------------------------------------------------------------------

def hand_factors(loop, ratio, gamma=GAMMA):
    """F_sw2 and F_OTA of one half.

    The denominator x + 1 + Cload / (beta Cs) of equations 5.30 and 5.31 is
    gm tau / Cs with the sizing's single pole, which keeps the summing
    node's capacitance in beta.  Equation 5.31 puts the whole pair's noise
    on one Cs.  Here that noise lies between the two summing nodes, so it
    adds 2 kT Cs gamma (1 + gm_load / gm_pair) / denominator to
    var(Qp - Qn), which is gamma, not 2 gamma, per half.
    """
    denominator = loop.gm * sizing.loop_tau(loop) / loop.cs
    return loop.gm * loop.rs / denominator, gamma * (1 + ratio) / denominator


def hand_input_uv(loop, ratio, kelvin):
    """Equation 3.15 with F_sw1 = 1 and F_buff = 0 (ideal input sources)."""
    f_sw2, f_ota = hand_factors(loop, ratio)
    sample = 2 * BOLTZMANN * kelvin / loop.cs * (1 + f_sw2 + f_ota)
    return 1e6 * math.sqrt(sample * worsening_factor(CYCLES) / CYCLES)


def within(measured, hand):
    return 1 / TOLERANCE - 1e-12 <= measured / hand <= TOLERANCE + 1e-12


def test_hand_factors_reduce_to_the_references_example():
    # Section 6.4.2 step 2: x_OTA = 1 and 1 + gm_mirror / gm_OTA = 1.5 with
    # no load give F_sw2 = 0.5 and a single-ended F_OTA of 1.0, which the
    # two halves share.
    gm = 1e-4
    loop = sizing.Loop(rs=1 / gm, cs=30e-15, cp=0.0, cint=150e-15, cl=0.0, gm=gm)
    f_sw2, f_ota = hand_factors(loop, 0.5)
    assert f_sw2 == pytest.approx(0.5)
    assert f_ota == pytest.approx(0.5)


@pytest.mark.parametrize("ratio, passes", [(1.414, True), (1.415, False), (1 / 1.414, True), (1 / 1.415, False),
                                           (2.0, False), (0.5, False)])
def test_tolerance_on_both_sides(ratio, passes):
    assert within(ratio * 65.0, 65.0) is passes


# ----------------------------------------------------------------------
# Band, with a resistor and with one kit switch on an ideal capacitor
# ----------------------------------------------------------------------

BAND_DECK = """* kT/C over the noise bench's band
.lib {library} tt
.temp 27
Vs  s  0  dc 0.195 ac 1
Vg  g  0  1.8
{element}
C1  d  0  30f
.control
set num_threads=1
noise v(d) vs dec {points} {low} {top}
let ratio = onoise_total * onoise_total * 30e-15 / ({boltzmann} * 300.15)
echo "kt_ratio = $&ratio"
.endc
.end
"""

BAND = dict(re.findall(r"(?m)^\.csparam (points|f_low|f_top)\s*=\s*(\S+)", TEMPLATE))


@pytest.mark.parametrize("element", [
    "R1 s d 2250",
    pytest.param("Xm1 d g s 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", marks=pytest.mark.xfail(strict=True, reason=(
        "the kit's nfet_01v8 noise model (tnoimod 1) puts 0.849 kT/C on an ideal 30 fF capacitor through one "
        "closed switch at 0.195 V, where a 2250 ohm resistor gives 0.997; its noise density matches 4kT/gds "
        "below 100 MHz and falls to 0.72 of it from 3 GHz to 100 GHz"))),
])
def test_band_holds_kt_over_c(tmp_path, element):
    text = BAND_DECK.format(library=spice_run.LIBRARY, element=element, points=BAND["points"], low=BAND["f_low"],
                            top=BAND["f_top"], boltzmann=BOLTZMANN)
    ratio = spice_run.values(spice_run.run(text, tmp_path, "band"), "kt_ratio")[0]
    print(f"{element.split()[0]}: {ratio:.4f} kT/C")
    assert ratio == pytest.approx(1, abs=0.01)


# ----------------------------------------------------------------------
# The command at tt on the schematic views
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """One run of the command on the committed views, shared by the checks below."""
    folder = tmp_path_factory.mktemp("noise_tt")
    vdd, temp = spice_run.CORNERS["tt"]
    header = f".lib {spice_run.LIBRARY} tt\n.temp {temp}\n.param vdd={vdd}\n"
    result = run_command(folder, ota_benches.BLOCK_VIEW.read_text(), header, temp=str(temp))
    assert result.returncode == 0, result.stderr
    return result


@pytest.mark.parametrize("phase", ["sampling", "transfer"])
def test_operating_point_of_each_arrangement(schematic, phase):
    found = sizing.result()
    ocm = printed(schematic, f"{phase}_ocm_v")
    sums = [printed(schematic, f"{phase}_sum_{half}_v") for half in ("p", "n")]
    print(f"{phase}: ocm {ocm:.4f} V, summing nodes {sums[0]:.4f} V and {sums[1]:.4f} V")
    assert abs(ocm - found.vcmo) <= 0.020
    assert all(abs(value - found.vcmi) <= 0.020 for value in sums)


def test_probe_counts_cs_alone_on_the_views(schematic):
    assert printed(schematic, "cs_ff") == pytest.approx(30.015, abs=1e-3)
    assert printed(schematic, "csout_ff") == pytest.approx(30.015, abs=1e-3)


@pytest.mark.xfail(strict=True, reason=(
    "var(Q1p - Q1n) at tt on the views is 2.096e-4 fC2 against 2 kT Cs = 2.488e-4 fC2, 0.843 of it and "
    "outside 2 %; one kit switch on an ideal capacitor gives 0.849, see test_band_holds_kt_over_c"))
def test_phase_1_holds_equipartition(schematic):
    ratio = printed(schematic, "equipartition")
    print(f"tt views: var(Q1p - Q1n) is {ratio:.4f} of 2 kT times the probe's capacitance")
    assert ratio == pytest.approx(1, abs=EQUIPARTITION)


def test_input_noise_against_the_hand_value(schematic):
    measured = printed(schematic, "input_uv")
    found = sizing.result()
    points = found.chosen.ota.points["tt"]
    ratio = points["load"].gm / points["pair"].gm
    hand = hand_input_uv(found.chosen.loops["tt"], ratio, spice_run.CORNERS["tt"][1] + noise.ZERO_C)
    print(f"tt: {measured:.2f} uV from the command against {hand:.2f} uV by hand, {measured / hand:.3f} times")
    assert within(measured, hand)

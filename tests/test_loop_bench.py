# ----------------------------------------------------------------------
# test_loop_bench.py   Probe arithmetic and void rules of the loop deck
# ----------------------------------------------------------------------
"""A behavioural ota stands in for the cell in the loop deck's own phase 1
arrangement (schematic capbank, cmfb_sc and switches, tt models).  Its
inputs are plain capacitors to vss, so the loop is unilateral at the probe,
and the exact return ratio also comes from breaking the loop at the OTA
inputs: drive the inputs from a source and load each summing node with a
copy of the input capacitance.  The deck's Tian figure must match that.
"""

import pytest

from tests import ota_benches, spice_run

DECK  = ota_benches.BENCHES / "loop.sp"
CELLS = ota_benches.LOOP_CELLS
OCM   = ota_benches.STANDIN_OCM
CIN   = ota_benches.STANDIN_CIN
PROBE = ("vi_p", "vi_n", "ii_p", "ii_n")


def deck_text():
    """The deck with VCMO at the stand-in's output common mode."""
    return ota_benches.with_param(DECK.read_text(), "vcmo", OCM)


def run(tmp_path, text=None, name="loop", **options):
    standin = ota_benches.transconductor(**options)
    return ota_benches.run_standin(text or deck_text(), standin, tmp_path, name, CELLS)


def broken_deck(replica, text=None):
    """The deck's circuit with the probe taken out and the OTA inputs driven instead."""
    netlist = (text or deck_text()).split(".control")[0].splitlines()
    kept = [line for line in netlist if line.split()[:1] == [] or line.split()[0].lower() not in PROBE]
    if len(netlist) - len(kept) != len(PROBE):
        raise ota_benches.DeckError("the loop deck's four probe sources were not found")
    kept += ["Vt_p gate_p vcmi dc 0 ac 0.5", "Vt_n gate_n vcmi dc 0 ac 0.5 180"]
    if replica:
        kept += [f"Crep_p sum_p 0 {CIN!r}", f"Crep_n sum_n 0 {CIN!r}"]
    kept += [".control", "ac dec 40 1k 10G",
             "let rr = -(v(sum_p) - v(sum_n)) / (v(gate_p) - v(gate_n))",
             "let rr_mag = mag(rr)", "let rr_deg = 180 / pi * cph(rr)",
             "meas ac f_ideal when rr_mag=1 fall=1",
             "meas ac phase_ideal find rr_deg at=$&f_ideal",
             "let pm_ideal = 180 + phase_ideal", "print pm_ideal", ".endc", ".end"]
    return "\n".join(kept) + "\n"


# ----------------------------------------------------------------------
# The arrangement
# ----------------------------------------------------------------------

def test_deck_holds_the_block_in_phase_1():
    # every cell of integrator1 on the same nets, the ota behind the probe,
    # each switch gate at its phase 1 level
    assert ota_benches.deck_cells(DECK.read_text()) == ota_benches.phase_1_cells(("gate_p", "gate_n"))


@pytest.mark.parametrize("line, changed", [
    ("Xdac_p     csin_p  dac_p   0    0  switch_n_refp", "Xdac_p     csin_p  dac_p   vdd  0  switch_n_refp"),
    ("Xrefn_n    dac_n   vrefn   vdd  0  switch_n_refn", "Xrefn_n    dac_n   vrefn   0    0  switch_n_refn"),
    ("Xcmfb      out_p   out_n   vcmfb  vcmoref  vbref  vdd  0  vdd  0  cmfb_sc",
     "Xcmfb      out_p   out_n   vcmfb  vcmoref  vbref  0  vdd  vdd  0  cmfb_sc"),
    ("Xota   gate_p  gate_n out_n  out_p", "Xota   gate_p  gate_n out_p  out_n"),
])
def test_a_deck_off_the_block_is_caught(line, changed):
    text = DECK.read_text()
    assert line in text
    assert ota_benches.deck_cells(text.replace(line, changed)) != ota_benches.phase_1_cells(("gate_p", "gate_n"))


def test_no_bench_capacitor_stands_on_vcmfb():
    netlist = DECK.read_text().split(".control")[0].splitlines()
    assert not [line for line in netlist if line[:1].lower() == "c" and "vcmfb" in line.split()[1:3]]


def test_a_view_without_the_block_cannot_be_read(tmp_path):
    view = tmp_path / "ota.spice"
    view.write_text(ota_benches.OTA_VIEW.read_text())
    with pytest.raises(ota_benches.DeckError, match="integrator1"):
        ota_benches.phase_1_cells(view=view)


# ----------------------------------------------------------------------
# Tian probe against the broken loop
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def probed(tmp_path_factory):
    output, failed = run(tmp_path_factory.mktemp("loop_probe"))
    assert not failed, output[-1500:]
    return output


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop_ideal")
    found = {}
    for replica in (True, False):
        output, failed = run(folder, broken_deck(replica), f"broken_{replica}")
        assert not failed, output[-1500:]
        found[replica] = spice_run.values(output, "pm_ideal")[0]
    return found


def test_tian_margin_matches_the_broken_loop(probed, ideal):
    pm = spice_run.values(probed, "pm_deg")[0]
    print(f"stand-in: Tian {pm:.2f} deg, broken loop {ideal[True]:.2f} deg, "
          f"without the input copy {ideal[False]:.2f} deg")
    assert pm == pytest.approx(ideal[True], abs=0.3)


def test_the_input_load_matters_to_this_check(ideal):
    # without the copy of the input capacitance the broken loop reads several degrees off
    assert abs(ideal[False] - ideal[True]) > 3


def test_return_ratio_starts_near_the_dc_loop_gain(probed):
    # gm Ro times Cint over the summing node's capacitance, near 500 x 0.55
    assert 200 < spice_run.values(probed, "ratio_start")[0] < 400


def test_operating_point_is_printed(probed):
    vcmi = float(ota_benches.deck_params(DECK.read_text())["vcmi"])
    for name, value in (("voutp_v", OCM), ("voutn_v", OCM), ("vinp_v", vcmi), ("vinn_v", vcmi)):
        assert spice_run.values(probed, name) == pytest.approx([value], abs=1e-4)


def test_an_input_offset_leaves_the_outputs_together(tmp_path):
    # 2 mV times a DC gain of 500 would put 1 V between the outputs without the differential bias
    output, failed = run(tmp_path, offset=2e-3)
    assert not failed, output[-1500:]
    vcmi = float(ota_benches.deck_params(DECK.read_text())["vcmi"])
    for name in ("voutp_v", "voutn_v"):
        assert abs(spice_run.values(output, name)[0] - OCM) <= 0.020
    for name in ("vinp_v", "vinn_v"):
        assert abs(spice_run.values(output, name)[0] - vcmi) <= 0.020
    assert abs(spice_run.values(output, "vod_mv")[0]) < 5


# ----------------------------------------------------------------------
# Void rules
# ----------------------------------------------------------------------

@pytest.mark.parametrize("shift, void", [(0.011, True), (-0.011, True), (0.009, False)])
def test_output_common_mode_limit(tmp_path, shift, void):
    text = ota_benches.with_param(DECK.read_text(), "vcmo", round(OCM + shift, 6))
    output, failed = run(tmp_path, text)
    assert spice_run.values(output, "ocm_error_mv") == pytest.approx([abs(shift) * 1000], abs=1e-2)
    assert failed is void
    assert ("pm_deg" in output) is not void


@pytest.mark.parametrize("options, words", [
    ({"sign": -1}, "not a negative feedback loop"),
    ({"ro": 1e4}, "too low to cross unity"),
])
def test_positive_feedback_or_no_crossing_voids_the_run(tmp_path, options, words):
    output, failed = run(tmp_path, **options)
    assert failed
    assert words in output
    assert "pm_deg" not in output


def test_a_missing_ota_fails(tmp_path):
    output, failed = ota_benches.run_standin(DECK.read_text(), "* no ota here", tmp_path, "loop", CELLS)
    assert failed
    assert "pm_deg" not in output


def test_a_deck_without_its_probe_cannot_be_broken():
    text = "\n".join(line for line in DECK.read_text().splitlines() if not line.startswith("Ii_n"))
    with pytest.raises(ota_benches.DeckError, match="probe"):
        broken_deck(True, text)

# ----------------------------------------------------------------------
# test_crosscheck_loop.py   Loop phase margin against the ringing of the same loop
# ----------------------------------------------------------------------
"""benches/ringing.sp is the loop deck's arrangement without the probe, as
a transient with a 1 uA differential current step into the outputs.  The
first maximum and the next minimum of the differential output give the
log decrement over half a period, the damping ratio and, through the
two-pole relation, a phase margin.  Both decks run on the schematic views
at tt and ss, and the two margins must agree within 5 degrees (DR6).  The
loop deck's printed operating point must also hold the outputs within
20 mV of VCMO and the OTA inputs within 20 mV of VCMI at tt.
"""

import math

import pytest

from brasc import sizing
from tests import ota_benches, spice_run

LOOP    = ota_benches.BENCHES / "loop.sp"
RINGING = ota_benches.BENCHES / "ringing.sp"
CELLS   = ["ota"] + ota_benches.LOOP_CELLS
LIMIT   = 5.0                 # degrees between the two margins
OP_BAND = 0.020               # V


def margin_from_damping(zeta):
    """Phase margin in degrees of the two-pole loop whose closed loop has damping zeta."""
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def damping_from_peaks(over, under):
    """Damping ratio from two excursions half a damped period apart."""
    if not (over > 0 and under > 0):
        raise ValueError(f"excursions {over} and {under} are not both positive")
    decrement = math.log(over / under)
    return decrement / math.sqrt(math.pi ** 2 + decrement ** 2)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Printed output of both decks at tt and ss, {corner: (loop, ringing)}."""
    found = {}
    for corner in ("tt", "ss"):
        folder = tmp_path_factory.mktemp(f"loop_{corner}")
        found[corner] = (spice_run.bench(LOOP, corner, CELLS, folder),
                         spice_run.bench(RINGING, corner, CELLS, folder))
    return found


# ----------------------------------------------------------------------
# The two methods on one netlist
# ----------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_ringing_margin_within_5_degrees_of_the_loop_margin(runs, corner):
    loop, ringing = runs[corner]
    pm = spice_run.values(loop, "pm_deg")[0]
    ring = spice_run.values(ringing, "pm_ring_deg")[0]
    print(f"{corner}: Tian {pm:.2f} deg, ringing {ring:.2f} deg")
    assert abs(ring - pm) <= LIMIT


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_deck_margin_follows_its_printed_peaks(runs, corner):
    _, ringing = runs[corner]
    final, high, low = (spice_run.values(ringing, name)[0] for name in ("out_final", "out_high", "out_low"))
    zeta = damping_from_peaks(high - final, final - low)
    assert spice_run.values(ringing, "zeta")[0] == pytest.approx(zeta, rel=1e-4)
    assert spice_run.values(ringing, "pm_ring_deg")[0] == pytest.approx(margin_from_damping(zeta), abs=0.01)


def test_loop_operating_point_near_vcmo_and_vcmi_at_tt(runs):
    loop, _ = runs["tt"]
    found = sizing.result()
    for name in ("voutp_v", "voutn_v"):
        assert abs(spice_run.values(loop, name)[0] - found.vcmo) <= OP_BAND
    for name in ("vinp_v", "vinn_v"):
        assert abs(spice_run.values(loop, name)[0] - found.vcmi) <= OP_BAND


def test_ringing_deck_holds_the_loop_decks_arrangement():
    assert ota_benches.deck_cells(RINGING.read_text()) == ota_benches.phase_1_cells()
    loop = ota_benches.deck_cells(LOOP.read_text())
    ringing = ota_benches.deck_cells(RINGING.read_text())
    assert [cell for cell in ringing if cell[0] != "ota"] == [cell for cell in loop if cell[0] != "ota"]


# ----------------------------------------------------------------------
# Second-order relations
# ----------------------------------------------------------------------

@pytest.mark.parametrize("zeta, margin", [(0.5, 51.83), (0.6, 59.19), (0.7, 65.16), (0.3, 33.27)])
def test_margin_of_the_two_pole_loop(zeta, margin):
    assert margin_from_damping(zeta) == pytest.approx(margin, abs=0.01)


def test_half_period_decrement_of_a_known_damping():
    zeta = 0.6
    ratio = math.exp(math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert damping_from_peaks(ratio, 1.0) == pytest.approx(zeta, rel=1e-12)


@pytest.mark.parametrize("over, under", [(1.0, 0.0), (0.0, 1.0), (-1.0, 0.1)])
def test_a_response_that_does_not_ring_fails(over, under):
    with pytest.raises(ValueError):
        damping_from_peaks(over, under)


@pytest.mark.parametrize("measured, passes", [(5.0, True), (5.01, False), (-5.0, True), (-5.01, False)])
def test_limit_on_both_sides(measured, passes):
    assert (abs(measured) <= LIMIT) is passes


# ----------------------------------------------------------------------
# The ringing deck on the stand-in OTA
# ----------------------------------------------------------------------

def standin_deck(path, shift=0.0):
    """A deck with VCMO at the stand-in's output common mode, moved by shift."""
    return ota_benches.with_param(path.read_text(), "vcmo", round(ota_benches.STANDIN_OCM + shift, 6))


def test_stand_in_ringing_agrees_with_its_loop_margin(tmp_path):
    loop, failed = ota_benches.run_standin(standin_deck(LOOP), ota_benches.transconductor(), tmp_path, "loop",
                                           ota_benches.LOOP_CELLS)
    assert not failed
    ringing, failed = ota_benches.run_standin(standin_deck(RINGING), ota_benches.transconductor(), tmp_path,
                                              "ringing", ota_benches.LOOP_CELLS)
    assert not failed, ringing[-1500:]
    pm = spice_run.values(loop, "pm_deg")[0]
    assert spice_run.values(ringing, "pm_ring_deg")[0] == pytest.approx(pm, abs=LIMIT)


def test_a_loop_that_does_not_ring_voids_the_run(tmp_path):
    # no inner pole: a one-pole loop settles without overshoot
    standin = ota_benches.transconductor(gm=0.1e-3, cpole=1e-18)
    output, failed = ota_benches.run_standin(standin_deck(RINGING), standin, tmp_path, "ringing",
                                             ota_benches.LOOP_CELLS)
    assert failed
    assert "pm_ring_deg" not in output


def test_output_common_mode_past_its_limit_voids_the_run(tmp_path):
    output, failed = ota_benches.run_standin(standin_deck(RINGING, 0.011), ota_benches.transconductor(), tmp_path,
                                             "ringing", ota_benches.LOOP_CELLS)
    assert failed
    assert "Error: the output common mode strays" in output
    assert "pm_ring_deg" not in output

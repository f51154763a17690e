# ----------------------------------------------------------------------
# test_gain_bench.py   Arithmetic and void rules of the gain deck
# ----------------------------------------------------------------------
"""A behavioural ota stands in for the cell: its differential output is
A x + k x^2 of the differential input x, so the local gain at output y is
sqrt(A^2 + 4 k y), and its output common mode is a fixed number that the
bench loop cannot move.  The deck's VCMO is set to that number for these runs.
"""

import math

import pytest

from tests import ota_benches, spice_run

DECK  = ota_benches.BENCHES / "gain.sp"
A     = 500.0
CURVE = 83333.0               # k in 1/V, about a fifth of A at the 0.3 V ends
OCM   = ota_benches.STANDIN_OCM


def standin(transfer, ocm=OCM):
    return "\n".join([
        ".subckt ota vinp vinn voutp voutn vcmfb vbref ibias vdd vss",
        "Vref vbref vss 0.7",
        "Rbias ibias vss 10k",
        f"Bp voutp vss V = {ocm} + 0.5 * ({transfer})",
        f"Bn voutn vss V = {ocm} - 0.5 * ({transfer})",
        ".ends ota",
    ])


def quadratic(curve):
    x = "(v(vinp) - v(vinn))"
    return f"{A} * {x} + {curve} * {x} * {x}"


def run(tmp_path, transfer, text=None, ocm=OCM):
    """The deck, with VCMO at the stand-in's output common mode unless text is given."""
    text = text or ota_benches.with_param(DECK.read_text(), "vcmo", OCM)
    return ota_benches.run_standin(text, standin(transfer, ocm), tmp_path, "gain")


def db(value):
    return 20 * math.log10(value)


# ----------------------------------------------------------------------
# Least slope, ends included
# ----------------------------------------------------------------------

@pytest.mark.parametrize("curve, low_end", [(CURVE, "neg"), (-CURVE, "pos")])
def test_least_slope_is_the_lower_end_in_either_order(tmp_path, curve, low_end):
    output, failed = run(tmp_path, quadratic(curve))
    assert not failed, output[-1500:]
    least = math.sqrt(A * A - 4 * CURVE * 0.3)
    ends = {side: spice_run.values(output, f"slope_{side}")[0] for side in ("neg", "pos")}
    assert ends[low_end] == pytest.approx(least, rel=1e-4)
    assert spice_run.values(output, "gain_min_db") == pytest.approx([db(least)], abs=0.002)
    # the sweep's own points stop short of the ends, so the figure is the end's slope
    assert spice_run.values(output, "slope_inner")[0] > ends[low_end]
    assert spice_run.values(output, "gain_min_db") == pytest.approx([db(ends[low_end])], abs=1e-4)


def test_centre_gain_is_the_slope_at_output_zero(tmp_path):
    output, failed = run(tmp_path, quadratic(CURVE))
    assert not failed
    assert spice_run.values(output, "gain_centre_db") == pytest.approx([db(A)], abs=0.002)
    assert spice_run.values(output, "in_centre")[0] == pytest.approx(0.0, abs=1e-9)


def test_least_slope_inside_the_range(tmp_path):
    # local gain A (1 - 0.5 / (1 + (x / 0.2 mV)^2)): least at x = 0, near A at both ends
    x = "(v(vinp) - v(vinn))"
    dip = f"{A} * ({x} - 0.5 * 0.2e-3 * atan({x} / 0.2e-3))"
    output, failed = run(tmp_path, dip)
    assert not failed, output[-1500:]
    assert spice_run.values(output, "gain_min_db") == pytest.approx([db(A / 2)], abs=0.01)


# ----------------------------------------------------------------------
# Void rules
# ----------------------------------------------------------------------

@pytest.mark.parametrize("shift, void", [(0.011, True), (-0.011, True), (0.009, False), (-0.009, False)])
def test_output_common_mode_limit_on_both_sides(tmp_path, shift, void):
    text = ota_benches.with_param(DECK.read_text(), "vcmo", round(OCM + shift, 6))
    output, failed = run(tmp_path, quadratic(CURVE), text)
    assert spice_run.values(output, "ocm_error_mv") == pytest.approx([abs(shift) * 1000], abs=1e-3)
    assert failed is void
    assert ("gain_min_db" in output) is not void
    assert ("Error: the output common mode strays" in output) is void


@pytest.mark.parametrize("transfer, words", [
    (f"0.33 * tanh({A} * (v(vinp) - v(vinn)) / 0.33)", "does not reach 0.36 V"),
    (f"-{A} * (v(vinp) - v(vinn))", "falls as the input rises"),
])
def test_an_ota_that_misses_the_range_or_sense_voids_the_run(tmp_path, transfer, words):
    output, failed = run(tmp_path, transfer)
    assert failed
    assert f"Error: the differential output {words}" in output
    assert "gain_min_db" not in output


def test_a_missing_ota_fails(tmp_path):
    output, failed = ota_benches.run_standin(DECK.read_text(), "* no ota here", tmp_path, "gain")
    assert failed
    assert "gain_min_db" not in output

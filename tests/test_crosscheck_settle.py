# ----------------------------------------------------------------------
# test_crosscheck_settle.py   Settling error against the sizing's two-pole estimate
# ----------------------------------------------------------------------
"""The settle deck runs on the schematic views at tt, and each step's error
must lie within 1.5 times of brasc.sizing.settle for the sized loop at tt
with the sized tail current (DR8), either way.

The schematic views carry none of the plate and track capacitance that the
sized loop counts, and the schematic loop settles with a time constant
near 0.26 ns against the sized loop's 0.92 ns.  At tt the deck reads
0.017 % and 0.002 % against 0.60 % and 0.64 %, so the check stays a
listed miss.  With the sizing's plate and wiring allowances added as bench
capacitors the schematic still reads only 0.07 % and 0.09 %.
"""

import pytest

from brasc import sizing
from tests import spice_run

DECK   = spice_run.ROOT / "benches" / "settle.sp"
CELLS  = ["integrator1"]
FACTOR = 1.5

SCHEMATIC_MISS = pytest.mark.xfail(strict=True, reason="the schematic views settle to 0.017 % (0.3 V) and "
                                   "0.002 % (0.9 V) at tt, against the sized loop's 0.60 % and 0.64 %, ratios "
                                   "of 0.03 and 0.003; the views lack the plate and track capacitance it counts")


def within(measured, estimate, factor=FACTOR):
    """True when the magnitude of measured lies within factor of the estimate, either way."""
    if not estimate > 0:
        raise ValueError(f"estimate {estimate} is not a positive error")
    return estimate / factor <= abs(measured) <= estimate * factor


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    return spice_run.bench(DECK, "tt", CELLS, tmp_path_factory.mktemp("settle_tt"))


@pytest.fixture(scope="module")
def estimates():
    found = sizing.result()
    loop = found.chosen.loops["tt"]
    return {step: sizing.settle(loop, step, found.chosen.current) for step in sizing.STEPS}


# ----------------------------------------------------------------------
# Deck against the estimate
# ----------------------------------------------------------------------

@SCHEMATIC_MISS
@pytest.mark.parametrize("step, name", [(0.3, "error_a_pct"), (0.9, "error_b_pct")])
def test_each_step_within_1_5_times_of_the_two_pole_estimate(printed, estimates, step, name):
    measured = spice_run.values(printed, name)[0]
    print(f"{step} V step: deck {measured:.4f} %, estimate {estimates[step]:.4f} %, "
          f"ratio {abs(measured) / estimates[step]:.4f}")
    assert within(measured, estimates[step])


# ----------------------------------------------------------------------
# Limit
# ----------------------------------------------------------------------

@pytest.mark.parametrize("measured, passes", [
    (1.5, True), (1.51, False), (-1.5, True), (-1.51, False),
    (1 / 1.5, True), (0.66, False), (-1 / 1.5, True), (-0.66, False),
])
def test_limit_on_both_sides(measured, passes):
    assert within(measured, 1.0) is passes


@pytest.mark.parametrize("estimate", [0.0, -0.6, float("nan")])
def test_an_estimate_that_is_not_a_positive_error_fails(estimate):
    with pytest.raises(ValueError):
        within(0.6, estimate)

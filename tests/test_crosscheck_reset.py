# ----------------------------------------------------------------------
# test_crosscheck_reset.py   Reset decay against the time constant of DR17
# ----------------------------------------------------------------------
"""While rst is high the loop opposes the discharge of Cint, so the
differential output decays with tau = Cint ((Rs/2)(1 + gm Rin) + Rin),
Rs being the output short and Rin each input reset switch (section 9 of
doc/sizing.rst).  The hand value takes Rs and Rin from the switch table at
tt and gm from the sizing's tt pair point.  The reset deck runs on the
schematic views at tt, and its charged start must decay with a time
constant within 30 % of the hand value.

The fit runs over the first phase 1 of the reset, from 0.5 ns after rst
rises, when the outputs and summing nodes have shared their charge through
the switches, to the end of that phase.  Every later phase 1 starts from
the few tens of millivolts that a phase 2 leaves, so the first spans the
widest range of the decay.
"""

import math

import numpy
import pytest

from brasc import sizing, tables
from tests import ota_benches, spice_run

DECK   = ota_benches.BENCHES / "reset.sp"
PARAMS = {name: float(value) for name, value in ota_benches.deck_params(DECK.read_text()).items()}
LIMIT  = 0.30                 # relative
SHARE  = 0.5e-9               # s after rst rises, before the fit starts
MIN_POINTS = 10


def hand_tau(corner):
    """DR17's time constant with the switch table and the pair point of one sizing corner."""
    found = sizing.result()

    def ron(role):
        switch = found.switches[role]
        return tables.switch(switch.model, corner, found.folder).ron(switch.volts, switch.width)

    gm = found.chosen.ota.points[corner]["pair"].gm
    return sizing.CINT * ((ron("reset_out") / 2) * (1 + gm * ron("reset_in")) + ron("reset_in"))


def fitted_tau(time, vod, start, stop, final):
    """Time constant of the least-squares line through ln|vod - final| from start to stop."""
    time, vod = numpy.asarray(time, dtype=float), numpy.asarray(vod, dtype=float)
    keep = (time >= start) & (time <= stop)
    if keep.sum() < MIN_POINTS:
        raise ValueError(f"{keep.sum()} points between {start:g} s and {stop:g} s; the fit needs {MIN_POINTS}")
    excursion = numpy.abs(vod[keep] - final)
    if not numpy.all(numpy.isfinite(excursion)) or not numpy.all(excursion > 0):
        raise ValueError("the decay window holds a point that is not a number or sits at the final value")
    slope = numpy.polyfit(time[keep], numpy.log(excursion), 1)[0]
    if not slope < 0:
        raise ValueError(f"the differential output grows over the window (slope {slope:g} per s)")
    return -1 / slope


def within(simulated, hand):
    return abs(simulated / hand - 1) <= LIMIT + 1e-12


@pytest.fixture(scope="module")
def decay(tmp_path_factory):
    """(time, differential output) of the charged start on the schematic views at tt."""
    folder = tmp_path_factory.mktemp("reset_tt")
    control = ["set wr_singlescale", "wrdata decay.txt vod"]
    spice_run.bench(DECK, "tt", ["integrator1"], folder, control=control)
    table = numpy.loadtxt(folder / "decay.txt", ndmin=2)
    if table.shape[1] != 2 or len(table) < MIN_POINTS:
        raise spice_run.SpiceError(f"decay.txt holds a {table.shape} table, not time and vod")
    return table[:, 0], table[:, 1]


# ----------------------------------------------------------------------
# Simulated decay against the hand value
# ----------------------------------------------------------------------

def test_charged_start_decays_within_30_percent_of_the_hand_tau(decay):
    time, vod = decay
    rise = PARAMS["period"]
    release = rise + (PARAMS["n_rst"] - 1) * PARAMS["period"] + PARAMS["phi1_high"] - PARAMS["edge"]
    final = float(numpy.interp(release, time, vod))
    simulated = fitted_tau(time, vod, rise + SHARE, rise + PARAMS["phi1_high"] - PARAMS["edge"], final)
    hand = hand_tau("tt")
    print(f"tt: fitted tau {simulated * 1e9:.3f} ns, hand tau {hand * 1e9:.3f} ns, "
          f"ratio {simulated / hand:.3f}, residue {final * 1e3:.4f} mV")
    assert within(simulated, hand)


def test_hand_tau_at_the_sizing_corner_is_the_sizings():
    assert hand_tau(sizing.SWITCH_CORNER) == pytest.approx(sizing.result().reset.tau, rel=1e-12)


# ----------------------------------------------------------------------
# Fit and limit
# ----------------------------------------------------------------------

@pytest.mark.parametrize("final", [0.0, 2e-3, -2e-3])
def test_fit_returns_the_time_constant_of_an_exponential(final):
    time = numpy.linspace(0, 5e-9, 200)
    vod = final + 0.12 * numpy.exp(-time / 1.2e-9)
    assert fitted_tau(time, vod, 0.5e-9, 4.5e-9, final) == pytest.approx(1.2e-9, rel=1e-9)


def test_a_growing_output_fails():
    time = numpy.linspace(0, 5e-9, 200)
    with pytest.raises(ValueError, match="grows"):
        fitted_tau(time, 0.01 * numpy.exp(time / 1.2e-9), 0.5e-9, 4.5e-9, 0.0)


def test_a_window_without_points_fails():
    time = numpy.linspace(0, 5e-9, 200)
    with pytest.raises(ValueError, match="points"):
        fitted_tau(time, numpy.exp(-time / 1e-9), 6e-9, 8e-9, 0.0)


def test_a_garbled_waveform_fails():
    time = numpy.linspace(0, 5e-9, 200)
    vod = numpy.exp(-time / 1e-9)
    vod[50] = math.nan
    with pytest.raises(ValueError, match="not a number"):
        fitted_tau(time, vod, 0.0, 5e-9, 0.0)


@pytest.mark.parametrize("ratio, passes", [(1.3, True), (1.31, False), (0.7, True), (0.69, False)])
def test_limit_on_both_sides(ratio, passes):
    assert within(ratio * 1e-9, 1e-9) is passes

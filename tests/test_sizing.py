# ----------------------------------------------------------------------
# test_sizing.py   Limits, picks and table faults of the sizing flow
# ----------------------------------------------------------------------
"""Cases that need no ngspice.  The loop, edge and switch cases use made-up
numbers; the search cases read the committed tables, and the table faults
break a copy of them in tmp_path.
"""

import dataclasses
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from brasc import sizing, tables
from tests.cases import sizing_tables

ROOT = tables.FOLDER.parents[1]
CORNER = {corner.name: corner for corner in sizing.CORNERS}
BUDGET = sizing.SWITCH_LIMIT / sizing.CS

# a phase 2 half circuit of the size the flow ends at
LOOP = sizing.Loop(rs=6.4e3, cs=sizing.CS, cp=108e-15, cint=sizing.CINT, cl=107e-15, gm=466e-6)

# switch node voltages near those the flow settles on
VCMI, VCMO, VBREF = 0.225, 0.52, 0.78


@pytest.fixture(autouse=True)
def fresh_tables():
    """Each case reads its tables anew, so a broken copy never stays in the cache."""
    tables._cache.clear()
    yield
    tables._cache.clear()


def point(vgs, vdsat):
    return sizing.Point(w_um=10.0, current=20e-6, vgs=vgs, vdsat=vdsat, gm=200e-6, gds=2e-6,
                        gmb=40e-6, cgg=20e-15, cgd=2e-15)


def limits(output_low, output_high):
    return sizing.Edges(tail=0.3, pair=0.3, output_high=output_high, output_low=output_low)


# ----------------------------------------------------------------------
# DR18 edges
# ----------------------------------------------------------------------

def test_edges_follow_the_dr18_sums():
    points = {"tail": point(1.25, 0.15), "pair": point(1.17, 0.12), "pcascode": point(1.05, 0.11),
              "ncascode": point(0.90, 0.09), "load": point(0.78, 0.12)}
    found = sizing.edges(CORNER["ss_cold"], 0.2, 0.0, points, 0.05)
    assert found.tail == pytest.approx(1.62 - 0.2 - 1.17 - 0.15, abs=1e-12)
    assert found.pair == pytest.approx((0.2 + 1.17) - (0.0 + 1.05) - 0.12, abs=1e-12)
    assert found.output_high == pytest.approx(1.05 - 0.11, abs=1e-12)
    assert found.output_low == pytest.approx(0.12 + 0.05 + 0.09, abs=1e-12)


@pytest.mark.parametrize("edge", ["tail", "pair"])
@pytest.mark.parametrize("name, margin", [("tt", 0.10), ("ss_cold", 0.05)])
def test_an_edge_1_mv_under_its_margin_fails(name, margin, edge):
    corner = CORNER[name]
    assert corner.margin == margin
    found = dataclasses.replace(limits(0.3, 0.9), **{edge: margin - 0.001})
    message = rf"^{name}: the {edge} edge leaves {round(margin * 1000) - 1} mV, under {round(margin * 1000)} mV$"
    with pytest.raises(sizing.SizingError, match=message):
        sizing.check_edges(corner, found)


@pytest.mark.parametrize("edge", ["tail", "pair"])
@pytest.mark.parametrize("name, margin", [("tt", 0.10), ("ss_cold", 0.05)])
def test_an_edge_1_mv_over_its_margin_passes(name, margin, edge):
    found = dataclasses.replace(limits(0.3, 0.9), **{edge: margin + 0.001})
    assert sizing.check_edges(CORNER[name], found) is None


def test_every_signed_corner_has_100_mv_and_every_crossing_50_mv():
    assert {corner.name: corner.margin for corner in sizing.CORNERS} == {
        "tt": 0.10, "ss": 0.10, "ff": 0.10, "ss_cold": 0.05, "ff_hot": 0.05}
    assert [corner.name for corner in sizing.CORNERS if corner.crossing] == ["ss_cold", "ff_hot"]


# ----------------------------------------------------------------------
# VCMI and VCMO
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [("ss_cold", "ff"), ("ff", "ss_cold")])
def test_vcmi_takes_the_highest_low_and_the_lowest_high_edge(order):
    given = {"ss_cold": (0.101, 0.262), "ff": (0.184, 0.331)}
    windows = {name: given[name] for name in order}
    vcmi = sizing.place_vcmi(windows)
    low, high = 0.184, 0.262
    assert vcmi == pytest.approx(0.225, abs=1e-12)
    assert low <= vcmi <= high
    assert abs(vcmi - (low + high) / 2) <= 0.0025 + 1e-12
    assert vcmi / 0.005 == pytest.approx(round(vcmi / 0.005), abs=1e-9)


@pytest.mark.parametrize("order", [("ss_cold", "ff"), ("ff", "ss_cold")])
def test_a_window_closed_by_1_mv_fails_naming_both_corners(order):
    given = {"ss_cold": (0.101, 0.220), "ff": (0.221, 0.331)}
    windows = {name: given[name] for name in order}
    message = r"ff needs at least 0\.221 V and ss_cold allows at most 0\.220 V"
    with pytest.raises(sizing.SizingError, match=message):
        sizing.place_vcmi(windows)


def test_a_window_open_by_1_mv_around_a_grid_point_gives_that_point():
    vcmi = sizing.place_vcmi({"ss_cold": (0.1, 0.2205), "ff": (0.2195, 0.3)})
    assert vcmi == pytest.approx(0.22, abs=1e-12)


def test_a_window_holding_no_grid_point_fails():
    windows = {"ss_cold": (0.1, 0.2039), "ff": (0.2011, 0.3)}
    with pytest.raises(sizing.SizingError, match="holds no point of the 5 mV grid"):
        sizing.place_vcmi(windows)


def test_common_modes_puts_vcmi_midway_between_the_binding_edges():
    points = {}
    for index, corner in enumerate(sizing.CORNERS):
        points[corner.name] = {"tail": point(1.10 + 0.02 * index, 0.15), "pair": point(1.00 + 0.03 * index, 0.12),
                               "pcascode": point(0.95 + 0.01 * index, 0.11), "ncascode": point(0.90, 0.09),
                               "load": point(0.78, 0.12)}
    ota = sizing.Ota(40e-6, {}, points)
    vcmi, _, found, _ = sizing.common_modes(ota, {corner.name: sizing.LOAD_MARGIN for corner in sizing.CORNERS})
    tail_room = min(found[name].tail - CORNER[name].margin for name in found)
    pair_room = min(found[name].pair - CORNER[name].margin for name in found)
    assert tail_room >= 0 and pair_room >= 0
    assert abs(tail_room - pair_room) <= 0.005 + 1e-12


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_vcmo_takes_the_highest_low_and_the_lowest_high_limit(order):
    given = {"tt": limits(0.357, 0.90), "ss": limits(0.30, 0.78)}
    vcmo, room = sizing.place_vcmo({name: given[name] for name in order})
    assert vcmo == pytest.approx(0.57, abs=1e-12)
    assert room == pytest.approx(min(0.78 - 0.57, 0.57 - 0.357) - sizing.SWING, abs=1e-12)


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_vcmo_room_goes_negative_when_the_swing_does_not_fit(order):
    given = {"tt": limits(0.45, 0.90), "ss": limits(0.30, 0.74)}
    vcmo, room = sizing.place_vcmo({name: given[name] for name in order})
    assert vcmo == pytest.approx(0.595, abs=1e-12)
    assert room == pytest.approx(min(0.74 - 0.595, 0.595 - 0.45) - sizing.SWING, abs=1e-12)
    assert room < 0


# ----------------------------------------------------------------------
# Loop time constant
# ----------------------------------------------------------------------

def test_loop_tau_with_no_summing_node_capacitance_is_the_references_form():
    loop = dataclasses.replace(LOOP, cp=0.0)
    beta = loop.cint / (loop.cint + loop.cs)
    assert sizing.loop_tau(loop) == pytest.approx(loop.rs * loop.cs + (loop.cs + loop.cl / beta) / loop.gm,
                                                  rel=1e-12)


def test_gm_for_tau_puts_the_loop_at_t_over_10():
    gm = sizing.gm_for_tau(LOOP.rs, LOOP.cs, LOOP.cp, LOOP.cint, LOOP.cl)
    assert sizing.loop_tau(dataclasses.replace(LOOP, gm=gm)) == pytest.approx(sizing.TAU_LIMIT, rel=1e-12)
    assert sizing.TAU_LIMIT == pytest.approx(sizing.PERIOD / 10, rel=1e-12)


def test_gm_0_1_pct_over_the_need_settles_under_t_over_10():
    gm = sizing.gm_for_tau(LOOP.rs, LOOP.cs, LOOP.cp, LOOP.cint, LOOP.cl)
    assert sizing.loop_tau(dataclasses.replace(LOOP, gm=gm * 1.001)) < sizing.TAU_LIMIT


def test_gm_0_1_pct_under_the_need_settles_over_t_over_10():
    gm = sizing.gm_for_tau(LOOP.rs, LOOP.cs, LOOP.cp, LOOP.cint, LOOP.cl)
    assert sizing.loop_tau(dataclasses.replace(LOOP, gm=gm * 0.999)) > sizing.TAU_LIMIT


def test_switches_just_past_t_over_10_leave_no_gm():
    rs = sizing.TAU_LIMIT / LOOP.cs * 1.001
    with pytest.raises(sizing.SizingError, match="the switches alone give 1.001 ns, past tau 1.000 ns"):
        sizing.gm_for_tau(rs, LOOP.cs, LOOP.cp, LOOP.cint, LOOP.cl)


def test_switches_just_short_of_t_over_10_leave_a_large_gm():
    rs = sizing.TAU_LIMIT / LOOP.cs * 0.999
    gm = sizing.gm_for_tau(rs, LOOP.cs, LOOP.cp, LOOP.cint, LOOP.cl)
    assert gm > 100 * sizing.gm_for_tau(LOOP.rs, LOOP.cs, LOOP.cp, LOOP.cint, LOOP.cl)


def test_slew_current_forms_agree_with_no_summing_node_capacitance():
    beta = sizing.feedback_factor(sizing.CS, 0.0, sizing.CINT)
    reference = sizing.slew_current(0.9, beta, sizing.CS, 100e-15)
    kept = sizing.slew_current(0.9, beta, sizing.CS, 100e-15, sizing.CINT)
    assert kept == pytest.approx(reference, rel=1e-12)
    assert reference == pytest.approx((0.9 / beta) / sizing.WINDOW * (100e-15 + beta * sizing.CS), rel=1e-12)


# ----------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------

def test_with_no_switch_resistance_the_error_is_one_pole_and_the_zero():
    loop = dataclasses.replace(LOOP, rs=0.0)
    beta = loop.cint / (loop.cint + loop.cs + loop.cp)
    b = ((1 - beta) * loop.cint + loop.cl) / (beta * loop.gm)
    tz = loop.cint / loop.gm
    for t in (0.5e-9, 2e-9, sizing.WINDOW):
        assert sizing.linear_error(loop, t) == pytest.approx((1 + tz / b) * math.exp(-t / b), rel=1e-9)


@pytest.mark.parametrize("step", sizing.STEPS)
def test_settle_with_no_slewing_is_the_linear_two_pole_error(step):
    assert sizing.settle(LOOP, step, 1.0) == pytest.approx(100 * sizing.linear_error(LOOP, sizing.WINDOW),
                                                           rel=1e-4)


def test_a_small_tail_current_slews_and_settles_worse():
    slewing = sizing.settle(LOOP, 0.9, 5e-6)
    linear = sizing.settle(LOOP, 0.9, 1.0)
    assert slewing > 2 * linear


def test_the_larger_step_slews_more_at_the_same_current():
    assert sizing.settle(LOOP, 0.9, 20e-6) > sizing.settle(LOOP, 0.3, 20e-6)


def test_settle_on_arrays_matches_one_candidate_at_a_time():
    currents = np.array([20e-6, 80e-6])
    gms = np.array([300e-6, 600e-6])
    together = sizing.settle(dataclasses.replace(LOOP, gm=gms), 0.9, currents)
    alone = [sizing.settle(dataclasses.replace(LOOP, gm=gm), 0.9, current) for gm, current in zip(gms, currents)]
    assert together == pytest.approx(alone, rel=1e-12)


# ----------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------

@pytest.mark.parametrize("units", [(2000.0, 8000.0), (8000.0, 2000.0)])
def test_unequal_units_share_the_budget_the_larger_one_wider(units):
    widths = sizing.split_path(list(units))
    assert sum(unit / width for unit, width in zip(units, widths)) == pytest.approx(BUDGET, rel=1e-12)
    larger = units.index(max(units))
    assert widths[larger] > widths[1 - larger]
    assert sorted(widths) == pytest.approx(sorted(sizing.split_path([2000.0, 8000.0])), rel=1e-12)


def test_the_split_has_the_least_total_width():
    units = (2000.0, 8000.0)
    best = sum(sizing.split_path(list(units)))
    for share in (0.3, 0.45, 0.55, 0.7):
        widths = (units[0] / (share * BUDGET), units[1] / ((1 - share) * BUDGET))
        assert sum(widths) > best


def test_equal_units_split_equally():
    first, second = sizing.split_path([5000.0, 5000.0])
    assert first == pytest.approx(second, rel=1e-12)
    assert 5000.0 / first == pytest.approx(BUDGET / 2, rel=1e-12)


@pytest.mark.parametrize("width, shaped", [
    (0.1,   (0.42, 1)),
    (0.419, (0.42, 1)),
    (0.42,  (0.42, 1)),
    (0.421, (0.43, 1)),
    (0.67,  (0.67, 1)),
    (1.999, (2.0, 1)),
    (2.0,   (2.0, 1)),
    (2.001, (2.02, 2)),
    (4.0,   (4.0, 2)),
    (4.001, (4.02, 3)),
    (10.0,  (10.0, 5)),
])
def test_shape_rounds_up_on_the_grid_in_fingers_of_at_most_2_um(width, shaped):
    found, fingers = sizing.shape(width)
    assert (found, fingers) == (pytest.approx(shaped[0], abs=1e-9), shaped[1])


def test_shape_never_narrows_and_never_exceeds_a_finger():
    for width in np.linspace(0.05, 12.0, 2391):
        found, fingers = sizing.shape(float(width))
        finger = found / fingers
        assert found >= width - 1e-9
        assert finger <= sizing.FINGER_MAX + 1e-9
        assert finger >= 0.42 - 1e-9
        assert finger / sizing.GRID == pytest.approx(round(finger / sizing.GRID), abs=1e-6)


@pytest.mark.parametrize("width", [2.0 + 1e-9, 4.0 + 1e-9])
def test_a_width_a_hair_past_a_whole_finger_keeps_fingers_within_2_um(width):
    found, fingers = sizing.shape(width)
    assert found / fingers <= sizing.FINGER_MAX + 1e-9


@pytest.mark.parametrize("ratio, model", [(2.997, "nfet_01v8"), (3.003, "nfet_01v8_lvt")])
def test_lvt_takes_over_only_past_three_times_the_width(tmp_path, ratio, model):
    sizing_tables.flat_switch(tmp_path, "nfet_01v8", 3000.0)
    sizing_tables.flat_switch(tmp_path, "nfet_01v8_lvt", 3000.0 / ratio)
    switches = sizing.size_switches(VCMI, VCMO, VBREF, tmp_path)
    assert {switch.model for switch in switches.values()} == {model}
    if model == "nfet_01v8":
        assert all(switch.reason == "" for switch in switches.values())
    else:
        assert all(f"{ratio:.1f} times nfet_01v8_lvt" in switch.reason for switch in switches.values())


def test_every_series_path_stays_within_the_budget_at_ss_cold():
    switches = sizing.size_switches(VCMI, VCMO, VBREF, tables.FOLDER)
    paths = sizing.PATHS + (("refn", "dac", "transfer"), ("reset_in",), ("reset_out",))
    for path in paths:
        capacitor = sizing.CM if path in sizing.CMFB_PATHS else sizing.CS
        resistance = sizing.path_resistance(switches, path, sizing.SWITCH_CORNER, tables.FOLDER)
        assert resistance * capacitor <= sizing.SWITCH_LIMIT * (1 + 1e-9), path
    reference = sizing.path_resistance(switches, sizing.REFERENCE_PATH, "ss_cold", tables.FOLDER)
    assert 0.9 * sizing.REFERENCE_SHARE * BUDGET < reference <= sizing.REFERENCE_SHARE * BUDGET


def test_the_reference_reaches_cs_through_three_switches():
    assert sizing.REFERENCE_PATH == ("refp", "dac", "transfer")
    assert sizing.REFERENCE_PATH in sizing.PATHS


def test_cmfb_switches_are_sized_against_cm_not_cs():
    switches = sizing.size_switches(VCMI, VCMO, VBREF, tables.FOLDER)
    for path in sizing.CMFB_PATHS:
        units = [sizing._unit_ron(switches[role].model, switches[role].volts) for role in path]
        against_cs = sizing.split_path(units, sizing.SWITCH_LIMIT / sizing.CS)
        against_cm = sizing.split_path(units, sizing.SWITCH_LIMIT / sizing.CM)
        for role, wide, narrow in zip(path, against_cs, against_cm):
            assert switches[role].width == pytest.approx(sizing.shape(narrow)[0])
            assert switches[role].width < wide


# ----------------------------------------------------------------------
# Reset and CMFB periods
# ----------------------------------------------------------------------

def reset_needing(needed, cmfb=0):
    """reset_length with rin and gm at zero, so tau is Cint Rs / 2."""
    tau = needed / math.log(sizing.RESET_START / sizing.RESET_RESIDUE)
    return sizing.reset_length(2 * tau / sizing.CINT, 0.0, 0.0, cmfb)


@pytest.mark.parametrize("periods", [1, 2, 3, 6])
def test_reset_just_inside_n_periods_takes_n(periods):
    boundary = (periods - 1) * sizing.PERIOD + sizing.PHI1_HIGH
    found = reset_needing(boundary - 1e-12)
    assert found.needed == pytest.approx(boundary - 1e-12, rel=1e-12)
    assert (found.periods, found.length) == (periods, periods)


@pytest.mark.parametrize("periods", [1, 2, 3, 6])
def test_reset_just_past_n_periods_takes_one_more(periods):
    boundary = (periods - 1) * sizing.PERIOD + sizing.PHI1_HIGH
    found = reset_needing(boundary + 1e-12)
    assert (found.periods, found.length) == (periods + 1, periods + 1)


def test_reset_tau_is_the_dr17_form():
    found = sizing.reset_length(8.3e3, 8.3e3, 200e-6, 0)
    assert found.tau == pytest.approx(150e-15 * (4150 * (1 + 200e-6 * 8300) + 8300), rel=1e-12)


@pytest.mark.parametrize("cmfb, length", [(5, 5), (1, 3)])
def test_reset_length_is_the_longer_of_reset_and_cmfb(cmfb, length):
    found = reset_needing(2 * sizing.PERIOD + sizing.PHI1_HIGH - 1e-12, cmfb)
    assert found.periods == 3
    assert (found.cmfb_periods, found.length) == (cmfb, length)


def test_cmfb_periods_at_and_below_the_target_are_zero():
    assert sizing.cmfb_periods(sizing.RESET_RESIDUE) == 0
    assert sizing.cmfb_periods(0.5e-3) == 0
    assert sizing.cmfb_periods(sizing.RESET_RESIDUE * 1.000001) == 1


@pytest.mark.parametrize("cc, cm, ratio", [(5e-15, 5e-15, 2.0), (10e-15, 5e-15, 1.5)])
@pytest.mark.parametrize("periods", [1, 3, 7])
def test_cmfb_periods_either_side_of_a_whole_period(cc, cm, ratio, periods):
    error = sizing.RESET_RESIDUE * ratio ** periods
    assert sizing.cmfb_periods(error * (1 - 1e-6), cc=cc, cm=cm) == periods
    assert sizing.cmfb_periods(error * (1 + 1e-6), cc=cc, cm=cm) == periods + 1


def test_cc_and_cm_halve_the_error_each_period():
    assert sizing.CC == pytest.approx(sizing.CM, rel=1e-12)
    assert sizing.CC + sizing.CM == pytest.approx(sizing.CS / 3, rel=1e-12)
    assert sizing.cmfb_periods(0.064) == 6


# ----------------------------------------------------------------------
# Current search
# ----------------------------------------------------------------------

def worst(candidate):
    return max(max(errors.values()) for errors in candidate.settling.values())


@pytest.fixture(scope="module")
def searched():
    switches = sizing.size_switches(VCMI, VCMO, VBREF, tables.FOLDER)
    return switches, sizing.search(switches, tables.FOLDER)


def test_the_chosen_current_meets_the_row_and_1_ua_less_does_not(searched):
    switches, (current, density) = searched
    assert worst(sizing.evaluate(current, density, switches, tables.FOLDER)) <= sizing.SETTLING_LIMIT
    for other in sizing.PAIR_GM_ID:
        below = sizing.evaluate(round(current - 1e-6, 9), other, switches, tables.FOLDER)
        assert worst(below) > sizing.SETTLING_LIMIT, other


def test_the_chosen_density_has_the_least_worst_error(searched):
    switches, (current, density) = searched
    errors = {other: worst(sizing.evaluate(current, other, switches, tables.FOLDER))
              for other in sizing.PAIR_GM_ID}
    assert errors[density] == min(errors.values())


def test_the_search_does_not_depend_on_the_order_of_densities_and_corners(searched, monkeypatch):
    switches, found = searched
    monkeypatch.setattr(sizing, "PAIR_GM_ID", tuple(reversed(sizing.PAIR_GM_ID)))
    monkeypatch.setattr(sizing, "CORNERS", tuple(reversed(sizing.CORNERS)))
    assert sizing.search(switches, tables.FOLDER) == found


@pytest.mark.parametrize("current, margined", [(50e-6, 70e-6), (50.001e-6, 71e-6), (39.99e-6, 56e-6)])
def test_the_current_margin_rounds_up_to_1_ua(current, margined):
    assert sizing.with_margin(current) == pytest.approx(margined, abs=1e-12)


@pytest.mark.parametrize("current, whole", [(75e-6, 75e-6), (75.001e-6, 80e-6), (74.999e-6, 75e-6),
                                            (71e-6, 75e-6), (5e-6, 5e-6), (5.001e-6, 10e-6)])
def test_the_tail_rounds_up_to_an_even_number_of_branches(current, whole):
    assert sizing.whole_fingers(current) == pytest.approx(whole, abs=1e-15)


# ----------------------------------------------------------------------
# Missing and garbled tables
# ----------------------------------------------------------------------

def broken(folder, fault):
    """A copy of the committed tables with one fault; returns the file it names."""
    sizing_tables.copy(folder)
    if fault == "missing":
        return sizing_tables.delete(folder, "gmid_pfet_01v8_ss_cold.csv").name
    if fault == "missing switch":
        return sizing_tables.delete(folder, "switch_nfet_01v8_lvt_ss_cold.csv").name
    if fault == "garbled":
        sizing_tables.garble(folder, "gmid_pfet_01v8_tt.csv", "gm_s_per_um", 0.35)
        return "gmid_pfet_01v8_tt.csv"
    if fault == "column":
        return sizing_tables.drop_column(folder, "gmid_nfet_01v8_ff_hot.csv", "gmb_s_per_um").name
    raise ValueError(fault)


FAULTS = ["missing", "missing switch", "garbled", "column"]


@pytest.mark.parametrize("fault", FAULTS)
def test_a_broken_table_stops_the_flow_naming_the_file(tmp_path, fault):
    name = broken(tmp_path, fault)
    with pytest.raises((sizing.SizingError, tables.TableError)) as caught:
        sizing.size(folder=tmp_path)
    assert name in str(caught.value)


def test_a_garbled_number_is_named_with_its_line(tmp_path):
    sizing_tables.copy(tmp_path)
    line = sizing_tables.garble(tmp_path, "gmid_pfet_01v8_tt.csv", "gm_s_per_um", 0.35)
    with pytest.raises(sizing.SizingError, match=rf"gmid_pfet_01v8_tt\.csv:{line}: gm_s_per_um 'O"):
        sizing.size(folder=tmp_path)


def test_the_intact_copy_sizes_as_the_committed_tables(tmp_path):
    sizing_tables.copy(tmp_path)
    switches = sizing.size_switches(VCMI, VCMO, VBREF, tmp_path)
    assert switches == sizing.size_switches(VCMI, VCMO, VBREF, tables.FOLDER)


@pytest.mark.parametrize("fault", FAULTS)
def test_the_command_fails_on_a_broken_table_and_writes_no_report(tmp_path, fault):
    folder = tmp_path / "tables"
    folder.mkdir()
    name = broken(folder, fault)
    report = tmp_path / "out.rst"
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "brasc.sizing", "--tables", str(folder), "--report", str(report)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert name in done.stderr
    assert not report.exists()


# ----------------------------------------------------------------------
# Bias generator
# ----------------------------------------------------------------------

def bias(found, name):
    return next(device for device in found.bias_devices if device.name == name)


def stack_target(ota):
    """The NMOS cascode gate that puts the load LOAD_MARGIN above its Vdsat at tt, summed as the flow sums it."""
    typical = ota.points["tt"]
    return typical["load"].vdsat + sizing.LOAD_MARGIN + typical["ncascode"].vgs


def test_cascode_bias_stack_is_the_count_nearest_the_load_margin_at_tt():
    found = sizing.result()
    target = stack_target(found.chosen.ota)
    gates = {count: sizing.stack_gate(count, "tt", tables.FOLDER) for count in range(1, sizing.STACK_MAX + 1)}
    series = bias(found, "ncascode_bias").series
    assert 1 < series < sizing.STACK_MAX
    assert all(abs(gates[series] - target) < abs(gate - target) for count, gate in gates.items() if count != series)


def test_cascode_bias_stack_reads_back_at_every_corner():
    found = sizing.result()
    series = bias(found, "ncascode_bias").series
    for name, points in found.chosen.ota.points.items():
        gate = sizing.stack_gate(series, name, tables.FOLDER)
        margin = gate - points["ncascode"].vgs - points["load"].vdsat
        assert found.table_margins[name] == pytest.approx(margin, abs=1e-12)
    assert all(margin > 0 for margin in found.table_margins.values())
    assert len(set(round(margin, 4) for margin in found.table_margins.values())) > 1
    assert set(found.load_margins.values()) == {sizing.LOAD_MARGIN}


def test_a_longer_stack_has_a_higher_gate():
    for corner in sizing.CORNERS:
        gates = [sizing.stack_gate(count, corner.name, tables.FOLDER) for count in range(1, sizing.STACK_MAX + 1)]
        assert gates == sorted(gates) and len(set(gates)) == len(gates)


def picked_series(monkeypatch, offsets):
    """The count bias_generator picks when stack ``count`` sits offsets[count] from its target, others 0.25 V off."""
    ota = sizing.result().chosen.ota
    target = stack_target(ota)
    monkeypatch.setattr(sizing, "stack_gate", lambda count, corner, folder: target + offsets.get(count, 0.25))
    devices, _ = sizing.bias_generator(ota, tables.FOLDER)
    return next(device.series for device in devices if device.name == "ncascode_bias")


@pytest.mark.parametrize("offsets, series", [({2: -0.010, 3: 0.012}, 2), ({2: -0.012, 3: 0.010}, 3),
                                             ({2: 0.010, 3: -0.012}, 2), ({2: 0.012, 3: -0.010}, 3)])
def test_the_nearer_of_two_stacks_is_picked(monkeypatch, offsets, series):
    assert picked_series(monkeypatch, offsets) == series


# 2**-6 V keeps both gates and their distances exact in binary, so the tie is exact.
@pytest.mark.parametrize("offsets", [{2: -2.0 ** -6, 3: 2.0 ** -6}, {2: 2.0 ** -6, 3: -2.0 ** -6}])
def test_a_tie_picks_the_shorter_stack(monkeypatch, offsets):
    target = stack_target(sizing.result().chosen.ota)
    assert abs(target + offsets[2] - target) == abs(target + offsets[3] - target)
    assert picked_series(monkeypatch, offsets) == 2


def test_bias_currents_count_each_branch_once():
    devices = sizing.result().bias_devices
    drawn = {device.name: device.current for device in devices}
    assert sizing.bias_currents(devices) == {"ibias": drawn["ibias_diode"], "tail_reference": drawn["tail_reference"],
                                             "vbref_replica": drawn["replica_source"],
                                             "ncascode_bias": drawn["cascode_source"]}


# ----------------------------------------------------------------------
# Drawn fingers
# ----------------------------------------------------------------------

OTA_ROLES = ("tail", "pair", "pcascode", "ncascode", "load")


def at_tail(current):
    """The sized OTA scaled to another tail current."""
    ota = sizing.result().chosen.ota
    return sizing.scaled(ota, current / ota.current)


@pytest.mark.parametrize("branches", [29, 29.5, 30.2, 30 + 2e-6])
def test_a_tail_of_an_odd_or_broken_number_of_branches_is_not_drawn(branches):
    ota = at_tail(branches * sizing.BRANCH)
    with pytest.raises(sizing.SizingError, match=r"is not an even number of 2\.5 uA branches"):
        sizing.drawn_devices(ota, sizing.result().bias_devices)


@pytest.mark.parametrize("branches", [30 + 5e-7, 32])
def test_a_tail_of_an_even_number_of_branches_is_drawn(branches):
    ota = at_tail(branches * sizing.BRANCH)
    drawn = {device.role: device for device in sizing.drawn_devices(ota, sizing.result().bias_devices)}
    assert drawn["tail"].fingers == round(branches)
    assert drawn["load"].fingers == round(branches) // 2


@pytest.mark.parametrize("width, limit, count", [(4.0, 2.0, 2), (4.001, 2.0, 4), (3.999, 2.0, 2), (2.0, 2.0, 2),
                                                 (6.0, 2.0, 4), (18.02, 2.0, 10), (33.9, 4.0, 10), (0.5, 4.0, 2)])
def test_cascode_rows_get_the_least_even_count_within_the_finger_limit(width, limit, count):
    assert sizing.even_count(width, limit) == count


@pytest.mark.parametrize("width, count, nm", [(2.398, 1, 2400), (71.94, 30, 2400), (23.4144, 4, 5850),
                                              (1.2349, 1, 1230), (1.2351, 1, 1240), (4.0, 4, 1000)])
def test_finger_widths_round_to_the_nearest_step(width, count, nm):
    assert sizing.finger_nm(width, count) == nm
    assert nm % sizing.FINGER_STEP == 0


def test_every_device_is_drawn_once_on_the_grid():
    found = sizing.result()
    roles = [device.role for device in found.drawn]
    assert roles == list(OTA_ROLES) + [device.name for device in found.bias_devices]
    for device in found.drawn:
        assert device.fingers >= 1 and device.series >= 1
        assert device.width % sizing.FINGER_STEP == 0


def test_drawn_fingers_add_up_to_the_sized_widths():
    found = sizing.result()
    sized = dict(found.chosen.ota.widths)
    sized.update({device.name: device.w_um for device in found.bias_devices})
    lengths = {role: choice.l_um for role, choice in sizing.CHOICES.items()}
    lengths.update({device.name: device.l_um for device in found.bias_devices})
    for device in found.drawn:
        drawn = device.fingers * device.width
        assert abs(drawn - sized[device.role] * 1000) <= device.fingers * sizing.FINGER_STEP / 2 + 1e-6, device.role
        assert device.length == round(lengths[device.role] * 1000), device.role


def test_the_tail_is_one_finger_per_branch_and_twice_the_load():
    found = sizing.result()
    tail, load = found.fingers("tail"), found.fingers("load")
    assert tail.fingers == round(found.chosen.current / sizing.BRANCH)
    assert tail.fingers == 2 * load.fingers
    for name in ("tail_reference", "replica_source", "cascode_source"):
        assert (found.fingers(name).fingers, found.fingers(name).width) == (1, tail.width)


def test_the_vbref_replica_is_one_load_finger():
    found = sizing.result()
    replica, load = found.fingers("vbref_replica"), found.fingers("load")
    assert (replica.fingers, replica.width, replica.length) == (1, load.width, load.length)


def test_the_ibias_diode_carries_ibias_at_the_mirror_density():
    found = sizing.result()
    diode = found.fingers("ibias_diode")
    assert diode.fingers * diode.width / 1000 * sizing.IBIAS_DENSITY == pytest.approx(sizing.BIAS["ibias"], rel=1e-9)
    assert diode.length == round(sizing.BIAS_L * 1000)


def test_cascode_rows_have_an_even_count_within_the_finger_limit():
    found = sizing.result()
    for role in ("pcascode", "ncascode"):
        device = found.fingers(role)
        assert device.fingers % 2 == 0
        assert device.width <= sizing.FINGER_LIMIT[device.model] * 1000


def test_the_cascode_bias_is_drawn_as_its_stack():
    found = sizing.result()
    stack = found.fingers("ncascode_bias")
    finger = (1, round(sizing.BIAS_FINGER * 1000), round(sizing.BIAS_L * 1000))
    assert (stack.fingers, stack.width, stack.length) == finger
    assert stack.series == bias(found, "ncascode_bias").series > 1


def test_an_unknown_role_has_no_drawn_device():
    with pytest.raises(sizing.SizingError, match=r"^no drawn device 'mirror'$"):
        sizing.result().fingers("mirror")


# ----------------------------------------------------------------------
# Gain row
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tt", "ss", "ff", "ss_cold", "ff_hot"])
def test_an_end_gain_just_under_the_row_fails(name):
    with pytest.raises(sizing.SizingError, match=f"{name}: the gain at a swing end is 45.99 dB"):
        sizing.check_gain(CORNER[name], 45.99)


@pytest.mark.parametrize("name", ["tt", "ss", "ff", "ss_cold", "ff_hot"])
def test_an_end_gain_just_over_the_row_passes(name):
    sizing.check_gain(CORNER[name], 46.01)


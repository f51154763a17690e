# ----------------------------------------------------------------------
# test_settle_bench.py   Readings, figures and void rules of the settle deck
# ----------------------------------------------------------------------
"""The deck runs on the schematic views at tt, as signoff runs it on the
extraction.  Its own rules are planted by changing the deck's text: a
measure time past the end of the run, an offset in the operating point's
CMFB balance, a slow loop (a fifth of the column bias and 100 fF for the
next stage's capacitor) in which the larger step settles worse, and a g1 in the step check
that puts both output steps just outside the fifth that the deck allows.
"""

import pytest

from brasc import sizing
from tests import ota_benches, spice_run

DECK    = ota_benches.BENCHES / "settle.sp"
CELLS   = ["integrator1"]
PARAMS  = {name: float(value) for name, value in ota_benches.deck_params(DECK.read_text()).items()}
VG_BAND = 0.020               # V, virtual-ground common mode against VCMI (DR2)


def run(folder, text=None, cells=CELLS, name="settle"):
    """The deck at tt on the named views; returns what it printed and whether the run failed."""
    return ota_benches.run_standin(text or DECK.read_text(), "", folder, name, cells)


def replaced(text, old, new):
    """The deck with its one occurrence of old changed to new."""
    if text.count(old) != 1:
        raise ota_benches.DeckError(f"the deck does not hold {old!r} exactly once")
    return text.replace(old, new)


def value(output, name):
    return spice_run.values(output, name)[0]


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    output, failed = run(tmp_path_factory.mktemp("settle_plain"))
    assert not failed, output[-1500:]
    return output


# ----------------------------------------------------------------------
# Deck against the plan and the sizing
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, planned", [
    ("cnext", sizing.CS2), ("ccomp", sizing.COMPARATOR_INPUT), ("g1", sizing.CS / sizing.CINT),
    ("vrefp", sizing.VREFP), ("vrefn", sizing.VREFN), ("incm", sizing.INPUT_CM),
    ("period", sizing.PERIOD), ("high", sizing.PHI2_HIGH), ("delay", sizing.PHI2D_DELAY),
])
def test_deck_values_are_the_plans(name, planned):
    assert PARAMS[name] == pytest.approx(planned, rel=1e-9)


def test_steps_are_the_sizings_and_legal():
    assert (PARAMS["step_a"], PARAMS["step_b"]) == sizing.STEPS
    dac_level = PARAMS["vrefp"] - PARAMS["vrefn"]
    for step in sizing.STEPS:
        # each half of the input within 0.2 V of its common mode
        assert abs(step - dac_level) <= 0.4 + 1e-12


def test_hold_is_50_ns():
    assert PARAMS["hold"] == pytest.approx(50e-9, rel=1e-9)


# ----------------------------------------------------------------------
# Figures from the readings
# ----------------------------------------------------------------------

@pytest.mark.parametrize("step", ["a", "b"])
def test_each_error_is_the_fall_reading_against_the_hold(plain, step):
    start, settled, final = (value(plain, f"{name}_{step}") for name in ("start", "settled", "final"))
    assert value(plain, f"out_step_{step}_v") == pytest.approx(final - start, rel=1e-5)
    assert value(plain, f"error_{step}_pct") == pytest.approx(100 * (settled - final) / (final - start), rel=1e-4)


def test_worst_error_is_the_larger_magnitude(plain):
    errors = [value(plain, f"error_{step}_pct") for step in ("a", "b")]
    assert value(plain, "error_pct") == pytest.approx(max(abs(error) for error in errors), rel=1e-5)


def test_drift_is_the_last_reading_less_the_first(plain):
    first, last = value(plain, "ocm_first_v"), value(plain, "ocm_last_v")
    assert value(plain, "ocm_drift_mv") == pytest.approx(1000 * (last - first), rel=1e-4, abs=1e-3)


@pytest.mark.parametrize("step", ["a", "b"])
def test_output_steps_are_g1_times_the_input_steps(plain, step):
    expected = PARAMS["g1"] * PARAMS[f"step_{step}"]
    assert value(plain, f"out_step_{step}_v") == pytest.approx(expected, rel=0.01)


# On the schematic views the 0.9 V step leaves the summing nodes' common
# mode 22.5 mV over VCMI at its fall; the extracted block keeps it within
# 7 mV at tt, ss and ff (doc/integrator.rst, section 8).
VG_MISS = pytest.mark.xfail(strict=True, reason="schematic views: vg_cm_b_v 0.2175 V, 22.5 mV over VCMI")


@pytest.mark.parametrize("step", ["a", pytest.param("b", marks=VG_MISS)])
def test_virtual_ground_near_vcmi_at_each_measured_fall(plain, step):
    assert abs(value(plain, f"vg_cm_{step}_v") - sizing.result().vcmi) <= VG_BAND


# ----------------------------------------------------------------------
# Worst of the two steps, in both orders
# ----------------------------------------------------------------------

def slow_loop(text):
    """A fifth of the column bias and 100 fF for the next stage, so the larger step slews."""
    text = ota_benches.with_param(text, "column_bias", 2e-6)
    return ota_benches.with_param(text, "cnext", 100e-15)


@pytest.mark.parametrize("first, second", [(0.3, 0.9), (0.9, 0.3)])
def test_worst_error_is_the_larger_step_in_either_order(tmp_path, first, second):
    text = ota_benches.with_param(ota_benches.with_param(slow_loop(DECK.read_text()), "step_a", first),
                                  "step_b", second)
    output, failed = run(tmp_path, text)
    assert not failed, output[-1500:]
    errors = {step: value(output, f"error_{name}_pct") for step, name in ((first, "a"), (second, "b"))}
    print(f"steps {first} V, {second} V: errors {errors[first]:.3f} %, {errors[second]:.3f} %")
    assert abs(errors[0.9]) > 1.3 * abs(errors[0.3])
    assert value(output, "error_pct") == pytest.approx(abs(errors[0.9]), rel=1e-5)


# ----------------------------------------------------------------------
# Void rules
# ----------------------------------------------------------------------

def test_a_failed_measure_leaves_the_figures_out(tmp_path):
    text = replaced(DECK.read_text(), ".csparam end_b      = {sb + hold - edge}",
                    ".csparam end_b      = {sb + hold + edge}")
    output, failed = run(tmp_path, text)
    assert failed
    for name in ("error_pct", "error_a_pct", "error_b_pct", "ocm_drift_mv", "out_step_b_v"):
        assert f"{name} =" not in output


def test_a_large_common_mode_drift_is_printed_and_voids_nothing(tmp_path):
    # 50 mV off the balance moves the first reading far from the last
    text = replaced(DECK.read_text(), "- {vcmo} + v(xintegrator.vbref)", "- {vcmo} + 0.05 + v(xintegrator.vbref)")
    output, failed = run(tmp_path, text)
    assert not failed, output[-1500:]
    assert abs(value(output, "ocm_drift_mv")) > 20
    assert value(output, "error_pct") >= 0


@pytest.mark.parametrize("side, ratio", [("over", 1.205), ("under", 0.795)])
def test_an_output_step_just_past_a_fifth_off_voids_the_run(plain, tmp_path, side, ratio):
    # g1 in the deck's check only, so that both output steps read just past the limit
    ratios = [value(plain, f"out_step_{step}_v") / (PARAMS["g1"] * PARAMS[f"step_{step}"]) for step in ("a", "b")]
    nearest = min(ratios) if side == "over" else max(ratios)
    g1 = PARAMS["g1"] * nearest / ratio
    text = replaced(DECK.read_text(), ".csparam expected_a = {g1 * step_a}", f".csparam expected_a = {{{g1!r} * step_a}}")
    text = replaced(text, ".csparam expected_b = {g1 * step_b}", f".csparam expected_b = {{{g1!r} * step_b}}")
    output, failed = run(tmp_path, text)
    assert failed
    assert "Error: an output step is more than a fifth away" in output
    assert "error_pct =" not in output


def test_a_missing_integrator_fails(tmp_path):
    output, failed = run(tmp_path, cells=[])
    assert failed
    assert "error_pct =" not in output


def test_a_deck_without_the_planted_line_cannot_be_changed():
    with pytest.raises(ota_benches.DeckError, match="exactly once"):
        replaced(DECK.read_text(), ".csparam end_c = {0}", ".csparam end_c = {1}")

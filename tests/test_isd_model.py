# ----------------------------------------------------------------------
# test_isd_model.py   Incremental modulator model against the reference
# ----------------------------------------------------------------------
"""The model is held to three results of the reference: the ideal ISD2
spans M (M - 1) / 2 levels over the DAC range (equation 4.10), the ideal
ISD1 quantises within half a step of M - 1 (equation 3.19), and the leaky
ISD1's dead zone about mid-scale has the width of equation 3.28.
"""

import json
import math

import numpy
import pytest

from brasc.model import isd


# ----------------------------------------------------------------------
# Levels and quantisation
# ----------------------------------------------------------------------

@pytest.mark.parametrize("cycles", [10, 37, 100, 400])
def test_ideal_isd2_spans_m_m_minus_1_over_2_levels(cycles):
    assert isd.measured_levels(isd.Modulator(cycles=cycles)) == cycles * (cycles - 1) // 2 == isd.levels(cycles)


@pytest.mark.parametrize("cycles", [10, 100])
def test_ideal_isd1_spans_m_minus_1_levels(cycles):
    assert isd.measured_levels(isd.Modulator(order=1, cycles=cycles)) == cycles - 1


@pytest.mark.parametrize("cycles", [10, 100, 1000])
def test_ideal_isd1_error_within_half_a_step(cycles):
    modulator = isd.Modulator(order=1, cycles=cycles)
    inputs = numpy.linspace(-isd.REFERENCE, isd.REFERENCE, 4001)
    codes, _ = modulator.convert(inputs)
    share = (inputs + isd.REFERENCE) / (2 * isd.REFERENCE)
    estimate = (codes - 0.5) / (cycles - 1)
    assert numpy.abs(share - estimate).max() <= 0.5 / (cycles - 1) + 1e-12


def test_ideal_isd2_misses_no_code_over_the_input_range():
    codes, _ = isd.Modulator().convert(numpy.linspace(-isd.INPUT, isd.INPUT, 40001))
    assert len(numpy.unique(codes)) == codes.max() - codes.min() + 1


# ----------------------------------------------------------------------
# Dead zones
# ----------------------------------------------------------------------

@pytest.mark.parametrize("gain, coefficient, cycles", [(50, 0.5, 4000), (20, 0.2, 2000), (200, 0.2, 20000)])
def test_isd1_dead_zone_matches_equation_3_28(gain, coefficient, cycles):
    modulator = isd.Modulator(order=1, g1=coefficient, gain=gain, cycles=cycles)
    expected = isd.dead_zone_isd1(coefficient, gain)
    reach = 3 * expected
    steps = 20001
    found = isd.plateau(modulator, reach=reach, steps=steps)
    assert abs(found - expected) <= 2 * (2 * reach / (steps - 1))


def test_plateau_that_reaches_the_sweep_end_fails():
    modulator = isd.Modulator(order=1)
    with pytest.raises(isd.ModelError, match="sweep's end"):
        isd.plateau(modulator, reach=0.1 * modulator.lsb(), steps=101)


def test_table_prints_a_line_per_gain():
    lines = []
    isd.table(gains_db=(46, 80), out=lines.append)
    assert lines[0].startswith("gain_db, dnl_third_lsb")
    assert [line.split(",")[0] for line in lines[1:]] == ["46", "80"]
    assert all(len(line.split(",")) == 5 for line in lines)


def test_dead_zone_formula_by_hand():
    # g 0.2, G 200: pole 1 / (1 + 0.2 / 201), leak 0.2 / 201.2
    leak = 0.2 / 201.2
    assert isd.dead_zone_isd1(0.2, 200) == pytest.approx(2 * isd.REFERENCE * leak / (2 - leak), rel=1e-12)
    assert isd.dead_zone_isd1(0.2, 200) == pytest.approx(4.9727e-4, rel=1e-4)


def test_low_gain_opens_a_dead_zone_at_one_third():
    modulator = isd.Modulator(gain=10 ** (20 / 20))
    centre = -isd.REFERENCE + isd.PLACES["third"] * modulator.full_scale()
    inputs = centre + numpy.arange(-24 * 64, 24 * 64 + 1) * modulator.lsb() / 64
    codes, _ = modulator.convert(inputs)
    values, counts = numpy.unique(codes, return_counts=True)
    widest = values[numpy.argmax(counts)]
    middle = inputs[codes == widest].mean()
    assert abs(middle - centre) < 2 * modulator.lsb()
    assert isd.dnl_near(modulator, isd.PLACES["third"]) > 1


def test_dnl_at_the_row_gain_stays_under_one_lsb():
    modulator = isd.Modulator(gain=10 ** (46 / 20), offset=isd.OFFSET, hysteresis=isd.HYSTERESIS)
    for place in isd.PLACES.values():
        assert isd.dnl_near(modulator, place) < 1


# ----------------------------------------------------------------------
# Leaky integrator and decimator by hand
# ----------------------------------------------------------------------

def test_pole_and_coefficient_by_hand():
    assert isd.pole(0.2, 200) == pytest.approx(1 / (1 + 0.2 / 201), rel=1e-12)
    assert isd.pole(0.2, 200) == pytest.approx(0.9990060, rel=1e-6)
    assert isd.effective(0.2, 200) == pytest.approx(0.2 / 1.006, rel=1e-12)
    assert isd.pole(0.2, math.inf) == 1.0 and isd.effective(0.25, math.inf) == 0.25


@pytest.mark.parametrize("cycles", [1, 2, 100])
def test_worsening_factor_by_hand(cycles):
    assert isd.worsening_factor(cycles) == pytest.approx(2 * (2 * cycles + 1) / (3 * (cycles + 1)), rel=1e-12)


def test_worsening_factor_tends_to_four_thirds():
    assert isd.worsening_factor(100000) == pytest.approx(4 / 3, rel=1e-4)


def test_decimator_weighs_the_first_cycle_most():
    assert list(isd.decimator_weights(4)) == [4, 3, 2, 1]
    with pytest.raises(isd.ModelError):
        isd.decimator_weights(0)


def test_offset_adds_to_the_comparator_input():
    # every decision high, so the code is the sum of all weights
    codes, _ = isd.Modulator(offset=1e6).convert([0.0])
    assert codes[0] == isd.CYCLES * (isd.CYCLES + 1) // 2


def test_hysteresis_holds_the_reset_decision():
    codes, _ = isd.Modulator(hysteresis=1e6).convert([0.3, -0.3])
    assert list(codes) == [0, 0]


# ----------------------------------------------------------------------
# DNL by code density
# ----------------------------------------------------------------------

def sweep(widths):
    """A code sweep with the given widths in steps, a cut code at each end."""
    return numpy.repeat(numpy.arange(len(widths) + 2), [3, *widths, 3])


def test_uniform_codes_have_no_dnl():
    assert isd.density_dnl(sweep([10] * 8))[0] == pytest.approx(0.0)


def test_a_code_twice_as_wide_reads_near_one():
    widths = [10] * 8
    widths[3] = 20
    dnl, where = isd.density_dnl(sweep(widths))
    assert dnl == pytest.approx(20 / (sum(widths) / 8) - 1)
    assert where == 4


@pytest.mark.parametrize("widths, expected", [
    ([10, 13, 10, 10, 16, 10, 10, 10], 16 / 11.125 - 1),
    ([10, 16, 10, 10, 13, 10, 10, 10], 16 / 11.125 - 1),
    ([10, 15, 10, 0, 10, 10, 10, 10], 1.0),
    ([10, 0, 10, 10, 10, 15, 10, 10], 1.0),
])
def test_largest_dnl_in_either_order(widths, expected):
    assert isd.density_dnl(sweep(widths))[0] == pytest.approx(expected)


@pytest.mark.parametrize("codes", [[1, 2], [5, 5, 5, 5, 6, 6, 7]])
def test_too_short_a_sweep_fails(codes):
    with pytest.raises(isd.ModelError):
        isd.density_dnl(codes)


# ----------------------------------------------------------------------
# Swing
# ----------------------------------------------------------------------

def test_ideal_swing_is_the_first_step_from_reset():
    # from reset the first step is g1 times the input's end less the low DAC level
    assert isd.peak_swing(isd.Modulator()) == pytest.approx(isd.G1 * (isd.INPUT + isd.REFERENCE), rel=1e-9)


@pytest.mark.parametrize("swing, noted", [(0.3, False), (0.3001, True)])
def test_swing_past_the_range_is_noted(swing, noted):
    lines = []
    found = {"dnl_third_lsb": 0.3, "dnl_two_thirds_lsb": 0.3, "swing_v": swing, "gain_db": 50.0, "g1": 0.2,
             "pole1": 0.999}
    isd.print_figures(found, lines.append)
    assert ("swing_v = " + f"{swing:.6f}") in lines
    assert any("past its" in line for line in lines) is noted


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("field, value", [("gain", -1.0), ("gain", float("nan")), ("g1", 0.0), ("g2", -0.25),
                                          ("hysteresis", -1e-3), ("offset", float("inf")), ("order", 3),
                                          ("cycles", 1)])
def test_impossible_modulator_fails(field, value):
    with pytest.raises(isd.ModelError):
        isd.Modulator(**{field: value})


def test_non_finite_figure_inputs_fail():
    with pytest.raises(isd.ModelError):
        isd.figures(float("nan"), 0.2)


def report(tmp_path, figures):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "PASS", "figures": figures}))
    return path


def test_report_gives_gain_and_g1(tmp_path):
    assert isd.from_report(report(tmp_path, {"spec.dc_gain": 47.8, "spec.g1": 0.199})) == (47.8, 0.199)


@pytest.mark.parametrize("figures", [{"spec.g1": 0.199}, {"spec.dc_gain": 47.8}, {"spec.dc_gain": None, "spec.g1": 0.2},
                                     {"spec.dc_gain": "47.8", "spec.g1": 0.2}, {"spec.dc_gain": True, "spec.g1": 0.2},
                                     {"spec.dc_gain": float("nan"), "spec.g1": 0.2}])
def test_report_without_a_figure_fails(tmp_path, figures):
    with pytest.raises(isd.ModelError, match="figure"):
        isd.from_report(report(tmp_path, figures))


def test_missing_report_fails(tmp_path):
    with pytest.raises(isd.ModelError, match="missing"):
        isd.from_report(tmp_path / "report.json")


@pytest.mark.parametrize("text", ["{not json", "[1, 2]", "\"text\""])
def test_garbled_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(isd.ModelError):
        isd.from_report(path)


def test_command_prints_the_figures(tmp_path, capsys):
    assert isd.main(["--report", str(report(tmp_path, {"spec.dc_gain": 47.8, "spec.g1": 0.199}))]) == 0
    printed = capsys.readouterr().out
    for name in ("dnl_third_lsb", "dnl_two_thirds_lsb", "swing_v"):
        assert f"\n{name} = " in printed


@pytest.mark.parametrize("argv", [["--gain-db", "50"], ["--report", "/nonexistent/report.json"]])
def test_command_fails_without_its_inputs(argv, capsys):
    assert isd.main(argv) == 1
    assert "isd:" in capsys.readouterr().err

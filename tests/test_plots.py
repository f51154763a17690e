# ----------------------------------------------------------------------
# test_plots.py   Readers and drawing of the integrator datasheet plots
# ----------------------------------------------------------------------
"""The fixtures under tests/cases/plots are cut from runs of the gain and
settle decks on the extracted netlists at tt and ss, and the mismatch logs
follow the mc deck's printing.  Their run logs are kept as run.log.txt,
because the repository ignores *.log, and get their real names when the
tree is copied for a test.
"""

import importlib.util
import pathlib
import shutil

import pytest

ROOT     = pathlib.Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "cases" / "plots" / "run"

module_spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(module_spec)
module_spec.loader.exec_module(plots)

GAIN_LIMIT  = 46.0
ERROR_LIMIT = 4.0


@pytest.fixture
def run(tmp_path):
    """A copy of the fixture run folder, laid out as signoff leaves it."""
    folder = tmp_path / "integrator"
    shutil.copytree(FIXTURES, folder)
    for path in folder.rglob("run.log.txt"):
        path.rename(path.with_name("run.log"))
    return folder


def sample_log(gain_db, error_pct, meets):
    return "\n".join([
        "ocm_drift_mv = 7.8658",
        f"error_pct = {error_pct}",
        f"gain_min_db = {gain_db}",
        f"meets = {meets}",
        "Note: Simulation executed from .control section ",
    ]) + "\n"


def write_sample(folder, number, text):
    path = folder / f"ss_sample_{number}"
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)
    return path


# ----------------------------------------------------------------------
# Printed figures and limits
# ----------------------------------------------------------------------

def test_printed_figure_is_read(run):
    assert plots.printed(run / "spec" / "gain" / "tt" / "run.log", ["gain_min_db"]) == {"gain_min_db": 53.4158}


def test_missing_log_fails(run):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.printed(run / "spec" / "gain" / "ff" / "run.log", ["gain_min_db"])


@pytest.mark.parametrize("text, words", [
    ("gain_centre_db = 57.0543\n", "prints no gain_min_db"),
    ("gain_min_db = 4x.2\n", "not a number"),
    ("gain_min_db = nan\n", "not finite"),
    ("gain_min_db = 53.4\ngain_min_db = 53.5\n", "2 times"),
])
def test_garbled_or_missing_figure_fails(tmp_path, text, words):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=words):
        plots.printed(path, ["gain_min_db"])


def test_limits_are_the_locked_rows():
    assert plots.limits() == (GAIN_LIMIT, ERROR_LIMIT)


def test_limits_file_without_the_settling_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "dc_gain"\nfigure = "gain.gain_min_db"\nmin = 46.0\n')
    with pytest.raises(plots.PlotError, match="settling_error"):
        plots.limits(path)


# ----------------------------------------------------------------------
# wrdata tables
# ----------------------------------------------------------------------

COLUMNS = ("input", "output", "input", "slope")


def test_table_columns_by_name(run):
    table = plots.read_table(run / "spec" / "gain" / "tt" / "gain_curve.txt", COLUMNS)
    assert len(table["output"]) == 9
    assert table["output"][0] == pytest.approx(-0.359999859)
    assert table["slope"][-1] == pytest.approx(315.988089)


@pytest.mark.parametrize("row, words", [
    ("1.0 0.1 1.0", r"gain_curve\.txt:3: 3 columns, not 4"),
    ("1.0 0.1 1.0 5x0", r"gain_curve\.txt:3: '5x0' is not a number"),
    ("1.0 0.1 1.0 inf", r"gain_curve\.txt:3: 'inf' is not finite"),
    ("1.0 0.1 1.5 500", "the columns of input disagree"),
])
def test_garbled_table_row_fails(tmp_path, row, words):
    path = tmp_path / "gain_curve.txt"
    path.write_text(f" 0.0 -0.1 0.0 500 \n 0.5 0.0 0.5 500 \n {row} \n")
    with pytest.raises(plots.PlotError, match=words):
        plots.read_table(path, COLUMNS)


def test_empty_table_fails(tmp_path):
    path = tmp_path / "gain_curve.txt"
    path.write_text("\n")
    with pytest.raises(plots.PlotError, match="0 rows"):
        plots.read_table(path, COLUMNS)


def test_missing_table_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="did not write it"):
        plots.read_table(tmp_path / "gain_curve.txt", COLUMNS)


# ----------------------------------------------------------------------
# Gain against output
# ----------------------------------------------------------------------

def test_corners_are_those_the_bench_has(run):
    assert list(plots.corner_folders(run / "spec" / "gain")) == ["tt", "ss"]


def test_bench_without_corner_folders_fails(tmp_path):
    (tmp_path / "gain" / "crossing_1").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="no folder for any of tt, ss, ff"):
        plots.corner_folders(tmp_path / "gain")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no gain bench"):
        plots.corner_folders(tmp_path / "gain")


def test_gain_curve_in_db(run):
    curve = plots.gain_curve(run / "spec" / "gain" / "tt")
    assert curve.least_db == 53.4158
    assert curve.gain_db.max() == pytest.approx(57.054, abs=1e-3)


def write_curve(folder, low, high, slope=500.0):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("gain_min_db = 53.9\n")
    rows = [f" {index:.1f} {output} {index:.1f} {slope} " for index, output in enumerate([low, 0.0, high])]
    (folder / "gain_curve.txt").write_text("\n".join(rows) + "\n")
    return folder


@pytest.mark.parametrize("low, high, reaches", [
    (-0.3, 0.3, True), (-0.2999, 0.36, False), (-0.36, 0.2999, False)])
def test_curve_must_span_the_judged_range(tmp_path, low, high, reaches):
    folder = write_curve(tmp_path / "tt", low, high)
    if reaches:
        assert len(plots.gain_curve(folder).output) == 3
    else:
        with pytest.raises(plots.PlotError, match="short of the judged"):
            plots.gain_curve(folder)


@pytest.mark.parametrize("slope, positive", [(1e-9, True), (0.0, False), (-5.0, False)])
def test_curve_slope_must_be_positive(tmp_path, slope, positive):
    folder = write_curve(tmp_path / "tt", -0.36, 0.36, slope)
    if positive:
        plots.gain_curve(folder)
    else:
        with pytest.raises(plots.PlotError, match="not positive"):
            plots.gain_curve(folder)


def test_void_gain_run_fails(run):
    log = run / "spec" / "gain" / "ss" / "run.log"
    log.write_text(log.read_text().replace("gain_min_db", "gain_min"))
    with pytest.raises(plots.PlotError, match="prints no gain_min_db"):
        plots.gain_curve(run / "spec" / "gain" / "ss")


# ----------------------------------------------------------------------
# Deck parameters
# ----------------------------------------------------------------------

def test_settle_instants_from_the_deck(run):
    deck = run / "spec" / "settle" / "tt" / "run.sp"
    params = plots.deck_params(deck)
    assert plots.evaluate(params, "rise_a", deck) == pytest.approx(35e-9)
    assert plots.evaluate(params, "fall_b", deck) == pytest.approx(94.975e-9)
    assert plots.evaluate(params, "end_b", deck) == pytest.approx(140.15e-9)
    assert plots.evaluate(params, "vdd", deck) == 1.8


def deck(tmp_path, text):
    path = tmp_path / "run.sp"
    path.write_text("* title\n" + text)
    return path, plots.deck_params(path)


@pytest.mark.parametrize("text, value", [
    (".param x = 0.1n\n", 1e-10),
    (".param x = 2MEG\n", 2e6),
    (".param a=1 b = {a * 3}\n.param x = {-(b - a) / 4}\n", -0.5),
    (".param x = {a +\n+ 1}\n.param a = 2\n", 3.0),
    (".subckt cell p\n.param x = 9\n.ends\n.param x = 4\n", 4.0),
])
def test_param_forms(tmp_path, text, value):
    path, params = deck(tmp_path, text)
    assert plots.evaluate(params, "X", path) == pytest.approx(value)


@pytest.mark.parametrize("text, words", [
    (".param y = 1\n", "no parameter x"),
    (".param x = {y}\n.param y = {x + 1}\n", "depends on itself"),
    (".param x = {2 ** 3}\n", "uses more than"),
    (".param x = {abs(-2)}\n", "uses more than"),
    (".param x = {True + 1}\n", "uses more than"),
    (".param x = 1x5\n", "cannot be read"),
    (".param x = {1 / 0}\n", "divides by zero"),
])
def test_unreadable_param_fails(tmp_path, text, words):
    path, params = deck(tmp_path, text)
    with pytest.raises(plots.PlotError, match=words):
        plots.evaluate(params, "x", path)


def test_param_given_twice_alike_is_one(tmp_path):
    path, params = deck(tmp_path, ".param vdd=1.8\n.param x = {vdd}\n.end\n.param vdd=1.8\n")
    assert plots.evaluate(params, "x", path) == 1.8


def test_param_given_twice_differently_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="given twice, as 1 and 2"):
        deck(tmp_path, ".param x = 1\n.csparam x = 2\n")


# ----------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------

def test_two_steps_about_their_rises(run):
    steps = plots.step_run(run / "spec" / "settle" / "tt")
    assert [step.label for step in steps] == ["0.3 V input step", "0.9 V input step"]
    assert [step.error_pct for step in steps] == [-1.28514, -0.977761]
    for step in steps:
        assert step.reading == pytest.approx(4.775e-9)
        assert plots.numpy.interp(0, step.time, step.fraction) == pytest.approx(0)
        assert plots.numpy.interp(50e-9 - 50e-12, step.time, step.fraction) == pytest.approx(100)


@pytest.mark.parametrize("cut, covered", [(0, True), (1, False)])
def test_wave_must_reach_the_end_of_the_last_hold(run, cut, covered):
    folder = run / "spec" / "settle" / "tt"
    wave = folder / "settle_wave.txt"
    lines = wave.read_text().splitlines()

    # a last row at end_b itself, or one 0.1 ns short of it
    end = 140.15e-9 - cut * 0.1e-9
    last = lines[-2].split()
    lines[-1] = f" {end:.8e} {last[1]} {end:.8e} {last[3]} "
    wave.write_text("\n".join(lines) + "\n")
    if covered:
        plots.step_run(folder)
    else:
        with pytest.raises(plots.PlotError, match="short of step b"):
            plots.step_run(folder)


def test_instants_off_the_phi2_rise_fail(run):
    deck_path = run / "spec" / "settle" / "tt" / "run.sp"
    deck_path.write_text(deck_path.read_text().replace("{sa}", "{sa + 1e-9}"))
    with pytest.raises(plots.PlotError, match="phi2 does not rise at rise_a"):
        plots.step_run(run / "spec" / "settle" / "tt")


def test_settle_run_without_its_deck_fails(run):
    (run / "spec" / "settle" / "tt" / "run.sp").unlink()
    with pytest.raises(plots.PlotError, match=r"run\.sp: no such file"):
        plots.step_run(run / "spec" / "settle" / "tt")


def test_wave_without_the_clock_column_fails(run):
    wave = run / "spec" / "settle" / "tt" / "settle_wave.txt"
    wave.write_text("".join(" ".join(line.split()[:2]) + "\n" for line in wave.read_text().splitlines()))
    with pytest.raises(plots.PlotError, match="2 columns, not 4"):
        plots.step_run(run / "spec" / "settle" / "tt")


# ----------------------------------------------------------------------
# Mismatch samples
# ----------------------------------------------------------------------

def test_fixture_samples(run):
    drawn = plots.samples(run / "spec" / "mc", GAIN_LIMIT, ERROR_LIMIT)
    assert [(sample.number, sample.gain_db, sample.meets) for sample in drawn] == [
        (1, 49.6938, True), (2, 48.9127, True), (3, 45.871, False)]


@pytest.mark.parametrize("order", [range(1, 13), range(12, 0, -1)])
def test_samples_counted_in_number_order(tmp_path, order):
    for number in order:
        write_sample(tmp_path, number, sample_log(50 + number / 10, 2.0, 1))
    drawn = plots.samples(tmp_path, GAIN_LIMIT, ERROR_LIMIT)
    assert [sample.number for sample in drawn] == list(range(1, 13))
    assert [sample.gain_db for sample in drawn] == [50 + number / 10 for number in range(1, 13)]


def test_missing_sample_number_fails(tmp_path):
    for number in (1, 2, 10):
        write_sample(tmp_path, number, sample_log(50, 2.0, 1))
    with pytest.raises(plots.PlotError, match="lack 3, 4, 5, 6, 7, 8, 9"):
        plots.samples(tmp_path, GAIN_LIMIT, ERROR_LIMIT)


def test_empty_sample_folder_fails(run):
    (run / "spec" / "mc" / "ss_sample_4").mkdir()
    with pytest.raises(plots.PlotError, match=r"ss_sample_4/run\.log: no such file"):
        plots.samples(run / "spec" / "mc", GAIN_LIMIT, ERROR_LIMIT)


def test_sample_without_figures_fails(tmp_path):
    write_sample(tmp_path, 1, sample_log(50, 2.0, 1))
    write_sample(tmp_path, 2, "Note: Simulation executed from .control section \n")
    with pytest.raises(plots.PlotError, match=r"ss_sample_2/run\.log: prints no gain_min_db"):
        plots.samples(tmp_path, GAIN_LIMIT, ERROR_LIMIT)


def test_no_samples_fails(tmp_path):
    (tmp_path / "ss_sample_x").mkdir()
    with pytest.raises(plots.PlotError, match="no ss_sample_N folders"):
        plots.samples(tmp_path, GAIN_LIMIT, ERROR_LIMIT)


@pytest.mark.parametrize("gain_db, error_pct, meets, agrees", [
    (46.0, 4.0, 1, True),
    (45.999, 2.0, 1, False),
    (50.0, 4.001, 1, False),
    (45.999, 2.0, 0, True),
    (50.0, 4.001, 0, True),
    (46.0, 4.0, 0, False),
])
def test_meets_must_agree_with_the_limits(tmp_path, gain_db, error_pct, meets, agrees):
    write_sample(tmp_path, 1, sample_log(gain_db, error_pct, meets))
    if agrees:
        assert plots.samples(tmp_path, GAIN_LIMIT, ERROR_LIMIT)[0].meets is bool(meets)
    else:
        with pytest.raises(plots.PlotError, match="disagrees"):
            plots.samples(tmp_path, GAIN_LIMIT, ERROR_LIMIT)


def test_meets_other_than_zero_or_one_fails(tmp_path):
    write_sample(tmp_path, 1, sample_log(50, 2.0, 2))
    with pytest.raises(plots.PlotError, match="not 0 or 1"):
        plots.samples(tmp_path, GAIN_LIMIT, ERROR_LIMIT)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_usage_exits_two(capsys):
    assert plots.main(["only_one"]) == 2
    assert "usage" in capsys.readouterr().err


@pytest.mark.parametrize("remove", ["gain/ss/gain_curve.txt", "settle/tt/settle_wave.txt", "mc/ss_sample_2/run.log"])
def test_any_missing_input_writes_no_plot(run, tmp_path, capsys, remove):
    (run / "spec" / remove).unlink()
    out = tmp_path / "figures"
    assert plots.main([str(run), str(out)]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not out.exists()


def test_missing_run_folder_fails(tmp_path, capsys):
    assert plots.main([str(tmp_path / "nothing"), str(tmp_path / "figures")]) == 1
    assert "no gain bench" in capsys.readouterr().err


def test_no_matplotlib_writes_no_plot(run, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(plots.importlib.util, "find_spec", lambda name: None)
    out = tmp_path / "figures"
    assert plots.main([str(run), str(out)]) == 1
    assert "matplotlib is not installed" in capsys.readouterr().err
    assert not out.exists()


def test_three_plots_drawn_the_same_twice(run, tmp_path):
    pytest.importorskip("matplotlib", reason="matplotlib is the doc extra, which CI does not install")
    first, second = tmp_path / "first", tmp_path / "second"
    assert plots.main([str(run), str(first)]) == 0
    assert plots.main([str(run), str(second)]) == 0
    for name in ("integrator_gain.png", "integrator_step.png", "integrator_mc.png"):
        data = (first / name).read_bytes()
        assert len(data) < 60_000
        assert (int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")) == (640, 400)
        assert data == (second / name).read_bytes()

# ----------------------------------------------------------------------
# test_crossings.py   Corner crossings configuration and the release deck
# ----------------------------------------------------------------------
"""The configuration is read as TOML and checked by ``signoff validate``;
neither runs a simulation.  The release deck runs with a behavioural
integrator1 whose outputs and summing nodes carry planted values at the
instants the deck reads, so each printed figure is one of those values.
"""

import shutil
import subprocess
import tomllib

import pytest

from brasc import sizing
from tests import ota_benches, spice_run

CONFIG = spice_run.ROOT / "signoff" / "integrator_crossings.toml"
LOCKED = "signoff/integrator.limits.toml"
BENCHES_NEEDED = ("gain", "settle", "loop", "reset", "release")

# name: (process, vdd, temp, res, cap), plan section 7
CROSSINGS = {
    "ss_cold":    ("ss", 1.62, -40, "high", "high"),
    "ff_hot":     ("ff", 1.62,  85, "low",  "low"),
    "ss_low_rc":  ("ss", 1.62,  85, "low",  "low"),
    "ff_high_rc": ("ff", 1.98, -40, "high", "high"),
}

DECK   = ota_benches.BENCHES / "release.sp"
PARAMS = {name: float(value) for name, value in ota_benches.deck_params(DECK.read_text()).items()}


# ----------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------

def validate(path):
    """signoff validate from the project's root; returns (exit code, output)."""
    if shutil.which("signoff") is None:
        raise spice_run.SpiceError("the signoff command is not on the PATH")
    result = subprocess.run(["signoff", "validate", str(path)], cwd=spice_run.ROOT,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def corner_errors(text):
    """Every way the configuration's crossing corners differ from the plan's."""
    corners = {entry.get("name"): entry for entry in tomllib.loads(text).get("corner", [])}
    errors = []
    for name, planned in CROSSINGS.items():
        if name not in corners:
            errors.append(f"{name} is missing")
            continue
        entry = corners[name]
        found = tuple(entry.get(key) for key in ("process", "vdd", "temp", "res", "cap"))
        if found != planned:
            errors.append(f"{name} is {found}, not {planned}")
    return errors


def included(text):
    value = tomllib.loads(text).get("include", [])
    return [value] if isinstance(value, str) else value


def test_configuration_passes_signoff_validate():
    code, output = validate(CONFIG)
    assert code == 0, output
    assert "valid" in output


def test_configuration_names_the_four_crossings():
    assert corner_errors(CONFIG.read_text()) == []


def test_locked_limits_come_first():
    assert included(CONFIG.read_text())[0] == LOCKED


def test_benches_of_the_crossings_are_configured():
    names = set()
    for path in [CONFIG, *(spice_run.ROOT / other for other in included(CONFIG.read_text()))]:
        names |= {bench["name"] for bench in tomllib.loads(path.read_text()).get("bench", [])}
    assert set(BENCHES_NEEDED) <= names


@pytest.mark.parametrize("name", ["ss_cold", "ff_hot"])
def test_supply_crossings_are_the_sizings(name):
    corner = next(corner for corner in sizing.CORNERS if corner.name == name)
    assert corner.crossing
    assert (corner.process, corner.vdd, corner.temp) == CROSSINGS[name][:3]


@pytest.mark.parametrize("old, new, words", [
    ('name    = "ss_low_rc"', 'name    = "ss_rc"', "ss_low_rc is missing"),
    ("temp    = 85\nres     = \"low\"\ncap     = \"low\"\n\n# Passive",
     "temp    = 84\nres     = \"low\"\ncap     = \"low\"\n\n# Passive", "ff_hot is"),
])
def test_a_changed_crossing_is_found(old, new, words):
    text = CONFIG.read_text()
    assert text.count(old) == 1
    errors = corner_errors(text.replace(old, new))
    assert len(errors) == 1 and words in errors[0]


def test_a_garbled_configuration_fails():
    with pytest.raises(tomllib.TOMLDecodeError):
        corner_errors(CONFIG.read_text().replace("[[corner]]", "[[corner]", 1))


# ----------------------------------------------------------------------
# Release deck against the sizing
# ----------------------------------------------------------------------

def test_deck_reset_and_steps_are_the_sizings():
    assert PARAMS["n_rst"] == sizing.result().reset.length
    assert PARAMS["swing"] == pytest.approx(sizing.RESET_START)
    assert PARAMS["step"] == pytest.approx(max(sizing.STEPS))


@pytest.mark.parametrize("name, planned", [
    ("period", sizing.PERIOD), ("high", sizing.PHI2_HIGH), ("delay", sizing.PHI2D_DELAY),
    ("g1", sizing.CS / sizing.CINT), ("vrefp", sizing.VREFP), ("vrefn", sizing.VREFN),
    ("incm", sizing.INPUT_CM), ("cnext", sizing.CS2), ("ccomp", sizing.COMPARATOR_INPUT),
])
def test_deck_values_are_the_plans(name, planned):
    assert PARAMS[name] == pytest.approx(planned, rel=1e-9)


# ----------------------------------------------------------------------
# Release deck with a behavioural block
# ----------------------------------------------------------------------

CYCLES = round(PARAMS["cycles"])
LAST   = PARAMS["n_rst"] * PARAMS["period"]
RISE_A = LAST + PARAMS["slot"]
FALL_A = RISE_A + PARAMS["high"] - PARAMS["edge"] / 2
END_A  = RISE_A + PARAMS["hold"] - PARAMS["edge"]
FIRST  = LAST + PARAMS["period"] + PARAMS["hold"] + PARAMS["slot"] - PARAMS["edge"] / 2
FALLS  = [FALL_A] + [FIRST + index * PARAMS["period"] for index in range(CYCLES - 1)]
STEP   = PARAMS["g1"] * PARAMS["step"]


def held(times_values):
    """A PWL that holds each value from its time to the next, with 10 ps steps."""
    points = []
    for (time, value), (after, _) in zip(times_values, times_values[1:] + [(None, None)]):
        points += [f"{time!r} {value!r}"]
        if after is not None:
            points += [f"{after - 10e-12!r} {value!r}"]
    return "PWL(" + " ".join(points) + ")"


def standin(start=0.3, residue=0.4e-3, step=STEP, error=0.02, icm=(0.003,) * CYCLES, ocm=0.01):
    """integrator1 with a planted start, residue, step and settling error, and one
    summing-node common mode for each phi2 fall; icm in V above VCMI."""
    period = PARAMS["period"]
    vod = held([(0.0, start), (period + PARAMS["edge"], residue), (RISE_A + PARAMS["edge"], step * (1 - error)),
                (FALL_A + 0.1e-9, step)])
    bounds = [0.0] + [(early + late) / 2 for early, late in zip(FALLS, FALLS[1:])]
    return ota_benches.block_standin([
        f"Vvod  vod  vss {vod}",
        f"Vicm  icm  vss {held(list(zip(bounds, icm)))}",
        f"Bp    out_p vss V = v(vcmo) + {ocm!r} + 0.5 * v(vod)",
        f"Bn    out_n vss V = v(vcmo) + {ocm!r} - 0.5 * v(vod)",
        "Rp    out_p voutp 1k",
        "Rn    out_n voutn 1k",
        "Bsp   in_p vss V = v(vcmi) + v(icm)",
        "Bsn   in_n vss V = v(vcmi) + v(icm)",
        "Rsp   in_p sum_p 1k",
        "Rsn   in_n sum_n 1k",
    ])


def run(tmp_path, text=None, **planted):
    return ota_benches.run_standin(text or DECK.read_text(), standin(**planted), tmp_path, "release")


def printed(output, name):
    return spice_run.values(output, name)[0]


def test_each_fall_prints_its_planted_common_mode(tmp_path):
    icm = tuple(0.001 * (index + 1) for index in range(CYCLES))
    output, failed = run(tmp_path, icm=icm)
    assert not failed, output[-1500:]
    for index, value in enumerate(icm):
        assert printed(output, f"vg_cm_{index + 1}_mv") == pytest.approx(value * 1000, abs=1e-3)


@pytest.mark.parametrize("first, rest", [(0.012, -0.005), (0.005, -0.012)])
def test_worst_common_mode_in_either_order(tmp_path, first, rest):
    output, failed = run(tmp_path, icm=(first,) + (rest,) * (CYCLES - 1))
    assert not failed, output[-1500:]
    assert printed(output, "vg_cm_worst_mv") == pytest.approx(12.0, abs=1e-3)


def test_last_fall_counts_in_the_worst(tmp_path):
    output, failed = run(tmp_path, icm=(0.002,) * (CYCLES - 1) + (-0.021,))
    assert not failed, output[-1500:]
    assert printed(output, "vg_cm_worst_mv") == pytest.approx(21.0, abs=1e-3)


def test_step_residue_and_common_mode_are_read_back(tmp_path):
    output, failed = run(tmp_path, error=0.03, residue=-0.6e-3, ocm=-0.012)
    assert not failed, output[-1500:]
    assert printed(output, "diff_release_mv") == pytest.approx(0.6, abs=1e-3)
    assert printed(output, "out_step_v") == pytest.approx(STEP + 0.6e-3, rel=1e-4)
    assert printed(output, "error_pct") == pytest.approx(100 * 0.03 * STEP / (STEP + 0.6e-3), rel=1e-4)
    assert printed(output, "ocm_error_mv") == pytest.approx(12.0, abs=1e-3)


@pytest.mark.parametrize("start, void", [(0.306, True), (0.294, True), (0.304, False), (0.296, False)])
def test_start_limit_on_both_sides(tmp_path, start, void):
    output, failed = run(tmp_path, start=start)
    assert printed(output, "start_mv") == pytest.approx(start * 1000, abs=1e-3)
    assert failed is void
    assert ("\nerror_pct =" in output) is not void


@pytest.mark.parametrize("scale, void", [(1.21, True), (0.79, True), (1.19, False), (0.81, False)])
def test_step_limit_on_both_sides(tmp_path, scale, void):
    output, failed = run(tmp_path, step=STEP * scale, residue=0.0)
    assert failed is void
    assert ("Error: the output step" in output) is void
    assert ("\nerror_pct =" in output) is not void


def test_a_run_cut_short_leaves_the_late_figures_out(tmp_path):
    text = DECK.read_text()
    line = ".csparam run_end    = {t1 + (cycles - 2) * period + slot + high + 0.25e-9}"
    assert line in text
    output, failed = run(tmp_path, text=text.replace(line, line.replace("+ 0.25e-9", "- 1e-9")))
    assert failed
    assert "\nvg_cm_11_mv =" in output
    assert "\nvg_cm_12_mv =" not in output
    assert "\nvg_cm_worst_mv =" not in output
    assert "\nocm_error_mv =" not in output


def test_a_missing_block_fails(tmp_path):
    output, failed = ota_benches.run_standin(DECK.read_text(), "* no integrator1 here", tmp_path, "release")
    assert failed
    assert "vg_cm_worst_mv" not in output

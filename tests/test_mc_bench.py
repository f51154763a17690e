# ----------------------------------------------------------------------
# test_mc_bench.py   Schedule, gain readings and verdict of the mc deck
# ----------------------------------------------------------------------
"""Most runs put a behavioural transconductor in place of the ota inside the
integrator1 schematic view, so the gain the deck reads is known: gm times
ro, or a piecewise-linear transfer whose slope differs on each side.  The
last runs use the whole schematic view at tt: the transient gain against
the gain deck's local slope at the same outputs (DR7, DR14), and one
mismatch seed run twice.
"""

import math
import tomllib

import pytest

from brasc import sizing
from tests import ota_benches, spice_run

DECK     = ota_benches.BENCHES / "mc.sp"
GAIN     = ota_benches.BENCHES / "gain.sp"
LIMITS   = spice_run.ROOT / "signoff" / "integrator.limits.toml"
PARAMS   = {name: float(value) for name, value in ota_benches.deck_params(DECK.read_text()).items()}
TARGETS  = {2: 0.27, 3: 0.30, 5: 0.015, 6: -0.015, 8: -0.27, 9: -0.30}
BAND     = 0.010              # V, a hold's planned output against its target
SEED     = 11
PAIRS    = ("pos", "centre", "neg")

# stand-in gains; 10^(46/20) is 199.5
GM        = 0.5e-3
NOMINAL   = 500.0
JUST_LOW  = 197.0
JUST_HIGH = 202.0


def row(name):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(entry for entry in rows if entry["name"] == name)


def replaced(text, old, new):
    """The deck with its one occurrence of old changed to new."""
    if text.count(old) != 1:
        raise ota_benches.DeckError(f"the deck does not hold {old!r} exactly once")
    return text.replace(old, new)


def value(output, name):
    return spice_run.values(output, name)[0]


def db(gain):
    return 20 * math.log10(gain)


# ----------------------------------------------------------------------
# Stand-in block
# ----------------------------------------------------------------------

def views_without_ota():
    """The integrator1 schematic view with its ota subcircuit left out."""
    kept, skipping = [], False
    for line in ota_benches.BLOCK_VIEW.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "ota"]:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words[:1] == [".ends"]:
            skipping = False
    if len(kept) == len(ota_benches.BLOCK_VIEW.read_text().splitlines()):
        raise ota_benches.DeckError("the integrator1 view holds no ota subcircuit")
    return "\n".join(kept)


def linear(gain, sign=1):
    return ota_benches.transconductor(gm=GM, ro=gain / GM, sign=sign)


def sided(upper, lower, centre=NOMINAL, knee=0.15):
    """A transconductor whose differential output slope is upper above +knee and lower below -knee."""
    ro = 1e6
    x, x_knee = "v(pole)", knee / centre
    transfer = (f"{centre!r} * {x} + {upper - centre!r} * max({x} - {x_knee!r}, 0)"
                f" + {lower - centre!r} * min({x} + {x_knee!r}, 0)")
    text = ota_benches.transconductor(gm=1.0 / ro, ro=ro)
    for old, new in ((f"Gp vss voutp pole vss {0.5 / ro!r}", f"Bp vss voutp I = 0.5 * ({transfer}) / {ro!r}"),
                     (f"Gn voutn vss pole vss {0.5 / ro!r}", f"Bn voutn vss I = 0.5 * ({transfer}) / {ro!r}")):
        if text.count(old) != 1:
            raise ota_benches.DeckError(f"the transconductor has no line {old!r}")
        text = text.replace(old, new)
    return text


def run(folder, standin, text=None, name="mc"):
    """The deck at tt on the block view with the stand-in ota; output and whether it failed."""
    models = spice_run.header("tt", [])
    return ota_benches.run_standin(text or DECK.read_text(), models + views_without_ota() + "\n" + standin,
                                   folder, name)


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    output, failed = run(tmp_path_factory.mktemp("mc_nominal"), linear(NOMINAL))
    assert not failed, output[-1500:]
    return output


# ----------------------------------------------------------------------
# Deck against the specification and the plan
# ----------------------------------------------------------------------

def test_gain_limit_is_the_dc_gain_row():
    assert PARAMS["gain_limit_db"] == row("dc_gain")["min"]


def test_error_limit_is_the_settling_row():
    assert PARAMS["error_limit_pct"] == row("settling_error")["max"]


@pytest.mark.parametrize("name, planned", [
    ("cnext", sizing.CS2), ("ccomp", sizing.COMPARATOR_INPUT), ("g1", sizing.CS / sizing.CINT),
    ("vrefp", sizing.VREFP), ("vrefn", sizing.VREFN), ("incm", sizing.INPUT_CM),
    ("period", sizing.PERIOD), ("high", sizing.PHI2_HIGH), ("delay", sizing.PHI2D_DELAY),
])
def test_deck_values_are_the_plans(name, planned):
    assert PARAMS[name] == pytest.approx(planned, rel=1e-9)


def test_steps_are_the_settle_steps():
    assert (PARAMS["step_a"], abs(PARAMS["step_b"])) == sizing.STEPS


def test_holds_are_20_ns():
    assert PARAMS["hold"] == pytest.approx(20e-9, rel=1e-9)


def schedule():
    """Planned differential output at the end of each cycle, from the deck's inputs and DAC bits."""
    dac = PARAMS["vrefp"] - PARAMS["vrefn"]
    inputs = {0: PARAMS["in_0"], 1: PARAMS["in_0"], 2: PARAMS["step_a"] - dac, 3: PARAMS["in_3"],
              4: PARAMS["in_4"], 5: PARAMS["in_4"], 6: PARAMS["in_6"], 7: PARAMS["in_7"],
              8: PARAMS["step_b"] + dac, 9: PARAMS["in_9"]}
    output, found = 0.0, {}
    for cycle in range(10):
        level = -dac if cycle <= 3 else dac
        output += PARAMS["g1"] * (inputs[cycle] - level)
        found[cycle] = output
    return inputs, found


def test_every_input_is_legal():
    inputs, _ = schedule()
    assert all(abs(level) <= 0.4 + 1e-12 for level in inputs.values())


@pytest.mark.parametrize("cycle", sorted(TARGETS))
def test_each_hold_is_planned_at_its_output(cycle):
    assert schedule()[1][cycle] == pytest.approx(TARGETS[cycle], abs=BAND)


# ----------------------------------------------------------------------
# Readings against a known gain
# ----------------------------------------------------------------------

@pytest.mark.parametrize("pair", PAIRS)
def test_each_gain_is_the_standins(nominal, pair):
    assert value(nominal, f"gain_{pair}_db") == pytest.approx(db(NOMINAL), abs=0.05)


@pytest.mark.parametrize("pair, target", [("pos", 0.285), ("centre", 0.0), ("neg", -0.285)])
def test_each_gain_is_read_at_its_outputs(nominal, pair, target):
    assert value(nominal, f"gain_{pair}_at_v") == pytest.approx(target, abs=0.02)


def test_errors_are_the_fall_readings_against_the_holds(nominal):
    for step, hold in (("a", 2), ("b", 8)):
        start, settled, final = value(nominal, f"start_{step}"), value(nominal, f"settled_{step}"), \
            value(nominal, f"out_{hold}")
        assert value(nominal, f"error_{step}_pct") == pytest.approx(100 * (settled - final) / (final - start),
                                                                    rel=1e-4, abs=1e-6)


def test_a_nominal_standin_meets(nominal):
    assert value(nominal, "meets") == 1


# The block's voutp is the ota's voutn, so the ota's upper side is the block's negative pair.
@pytest.mark.parametrize("upper, lower, least", [(250.0, 400.0, "neg"), (400.0, 250.0, "pos")])
def test_least_gain_is_the_lower_side_in_either_order(tmp_path, upper, lower, least):
    output, failed = run(tmp_path, sided(upper, lower))
    assert not failed, output[-1500:]
    assert value(output, f"gain_{least}_db") == pytest.approx(db(250.0), abs=0.1)
    assert value(output, "gain_min_db") == pytest.approx(value(output, f"gain_{least}_db"), abs=1e-4)
    assert value(output, "gain_centre_db") == pytest.approx(db(NOMINAL), abs=0.1)


# ----------------------------------------------------------------------
# Verdict just past each limit
# ----------------------------------------------------------------------

@pytest.mark.parametrize("gain, meets", [(JUST_LOW, 0), (JUST_HIGH, 1)])
def test_gain_just_past_the_limit(tmp_path, gain, meets):
    output, failed = run(tmp_path, linear(gain))
    assert not failed, output[-1500:]
    assert (value(output, "gain_min_db") >= 46.0) is bool(meets)
    assert value(output, "meets") == meets


@pytest.mark.parametrize("margin, meets", [(-1e-4, 0), (1e-4, 1)])
def test_error_just_past_the_limit(nominal, tmp_path, margin, meets):
    # the limit moved to just under or over the stand-in's own error
    limit = value(nominal, "error_pct") * (1 + margin)
    output, failed = run(tmp_path, linear(NOMINAL), ota_benches.with_param(DECK.read_text(), "error_limit_pct", limit))
    assert not failed, output[-1500:]
    assert value(output, "meets") == meets


def test_a_reversed_output_fails_the_sample(tmp_path):
    output, failed = run(tmp_path, linear(NOMINAL, sign=-1))
    assert not failed, output[-1500:]
    assert value(output, "meets") == 0
    assert "error_pct =" not in output


def test_a_failed_measure_voids_the_run(tmp_path):
    text = replaced(DECK.read_text(), ".csparam end_9       = {s9 + hold - edge}",
                    ".csparam end_9       = {s9 + hold + edge}")
    output, failed = run(tmp_path, linear(NOMINAL), text)
    assert failed
    for name in ("meets", "gain_min_db", "error_pct", "ocm_drift_mv"):
        assert f"{name} =" not in output


def test_a_missing_integrator_fails(tmp_path):
    output, failed = ota_benches.run_standin(DECK.read_text(), "* no integrator1 here", tmp_path, "mc")
    assert failed
    assert "meets =" not in output


def test_a_view_without_an_ota_cannot_be_cut(monkeypatch, tmp_path):
    view = tmp_path / "integrator1.spice"
    view.write_text(".subckt integrator1 a b\nR1 a b 1k\n.ends integrator1\n")
    monkeypatch.setattr(ota_benches, "BLOCK_VIEW", view)
    with pytest.raises(ota_benches.DeckError, match="no ota"):
        views_without_ota()


# ----------------------------------------------------------------------
# Whole schematic view at tt
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return spice_run.bench(DECK, "tt", ["integrator1"], tmp_path_factory.mktemp("mc_schematic"))


HOLDS = {"pos": (2, 3), "centre": (5, 6), "neg": (8, 9)}

# The pos pair's two holds end 7 mV apart in output common mode, and at
# 0.28 V the ota's input for a given output moves with the common mode, so
# the transient gain there reads a third above the local slope at one
# common mode.  The chord test below takes each hold at its own.
COMMON_MODE_MISS = pytest.mark.xfail(strict=True, reason="tt schematic: transient gain 656 at +0.285 V against a "
                                     "local slope of 492 at the pair's mean common mode")


def gain_deck(folder, vcmo, control):
    deck = folder / "gain.sp"
    deck.write_text(ota_benches.with_param(GAIN.read_text(), "vcmo", vcmo))
    return spice_run.bench(deck, "tt", ["ota"], folder, control=control)


@pytest.fixture(scope="module")
def local_slopes(schematic, tmp_path_factory):
    """The gain deck's local slope at each pair's mean output and common mode, on the ota view at tt."""
    slopes = {}
    for pair in PAIRS:
        at = value(schematic, f"gain_{pair}_at_v")
        control = [f"meas dc at_point when out={at!r}", "meas dc slope_point find slope at=$&at_point",
                   'echo "local_slope = $&slope_point"']
        printed = gain_deck(tmp_path_factory.mktemp(f"mc_slope_{pair}"), value(schematic, f"gain_{pair}_ocm_v"),
                            control)
        slopes[pair] = value(printed, "local_slope")
    return slopes


@pytest.fixture(scope="module")
def chords(schematic, tmp_path_factory):
    """Output over input between the gain deck's points at each hold's own output and common mode."""
    found = {}
    for pair, holds in HOLDS.items():
        inputs = []
        for hold in holds:
            control = [f"meas dc at_point when out={value(schematic, f'out_{hold}')!r}",
                       'echo "input_at = $&at_point"']
            printed = gain_deck(tmp_path_factory.mktemp(f"mc_hold_{hold}"), value(schematic, f"ocm_{hold}"), control)
            inputs.append(value(printed, "input_at"))
        outputs = [value(schematic, f"out_{hold}") for hold in holds]
        found[pair] = (outputs[1] - outputs[0]) / (inputs[1] - inputs[0])
    return found


@pytest.mark.parametrize("pair", [pytest.param("pos", marks=COMMON_MODE_MISS), "centre", "neg"])
def test_transient_gain_within_a_tenth_of_the_local_slope(schematic, local_slopes, pair):
    gain = 10 ** (value(schematic, f"gain_{pair}_db") / 20)
    print(f"{pair}: transient {gain:.1f} at {value(schematic, f'gain_{pair}_at_v'):.4f} V, "
          f"local slope {local_slopes[pair]:.1f}")
    assert gain == pytest.approx(local_slopes[pair], rel=0.10)


@pytest.mark.parametrize("pair", PAIRS)
def test_transient_gain_within_a_tenth_of_the_chord_at_each_holds_common_mode(schematic, chords, pair):
    gain = 10 ** (value(schematic, f"gain_{pair}_db") / 20)
    print(f"{pair}: transient {gain:.1f}, chord {chords[pair]:.1f}")
    assert gain == pytest.approx(chords[pair], rel=0.10)


def test_the_same_seed_gives_the_same_gain(schematic, tmp_path_factory):
    runs = [spice_run.bench(DECK, "tt", ["integrator1"], tmp_path_factory.mktemp(f"seed_{index}"), seed=SEED)
            for index in range(2)]
    for pair in PAIRS:
        assert value(runs[0], f"gain_{pair}_db") == value(runs[1], f"gain_{pair}_db")
    # the seed draws a sample unlike the nominal devices
    assert value(runs[0], "gain_centre_db") != pytest.approx(value(schematic, "gain_centre_db"), abs=1e-3)

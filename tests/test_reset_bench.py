# ----------------------------------------------------------------------
# test_reset_bench.py   Timing, start check and worst-start rules of the reset deck
# ----------------------------------------------------------------------
"""A behavioural integrator1 stands in for the block.  Its outputs and
summing nodes sit at planted offsets from VCMO and VCMI, one set for each
start (the deck's powerup parameter picks the set), and its differential
output is the held start while rst is low and the planted residue while
rst is high.  The deck reads the last instant of rst, so every figure it
prints is one of the planted numbers.
"""

import pytest

from brasc import sizing
from tests import ota_benches, spice_run

DECK   = ota_benches.BENCHES / "reset.sp"
PARAMS = {name: float(value) for name, value in ota_benches.deck_params(DECK.read_text()).items()}
FIGURES = ("diff", "ocm", "icm")

# planted (differential output, output common-mode error, input common-mode error) in V
SMALL = (0.4e-3, 2.0e-3, -1.0e-3)
LARGE = (-0.8e-3, 6.0e-3, 3.0e-3)


def standin(powerup, charged, start=0.3):
    """integrator1 with the planted values of each start; start is the held output before rst rises."""
    def pick(index):
        return f"{{powerup * {powerup[index]!r} + (1 - powerup) * {charged[index]!r}}}"
    diff, ocm, icm = (pick(index) for index in range(3))
    vod = f"({start!r} + ({diff} - {start!r}) * v(rst) / {{vdd}})"
    return ota_benches.block_standin([
        f"Bp    out_p vss V = v(vcmo) + {ocm} + 0.5 * {vod}",
        f"Bn    out_n vss V = v(vcmo) + {ocm} - 0.5 * {vod}",
        "Rp    out_p voutp 1k",
        "Rn    out_n voutn 1k",
        f"Bsp   in_p vss V = v(vcmi) + {icm}",
        f"Bsn   in_n vss V = v(vcmi) + {icm}",
        "Rsp   in_p sum_p 1k",
        "Rsn   in_n sum_n 1k",
    ])


def run(tmp_path, powerup=SMALL, charged=LARGE, start=0.3, text=None, control=()):
    text = text or DECK.read_text()
    if control:
        text = text.replace("\n.endc", "\n" + "\n".join(control) + "\n.endc")
    return ota_benches.run_standin(text, standin(powerup, charged, start), tmp_path, "reset")


def printed(output, name):
    return spice_run.values(output, name)[0]


# ----------------------------------------------------------------------
# Deck against the sizing
# ----------------------------------------------------------------------

def test_reset_length_is_the_sizings():
    assert PARAMS["n_rst"] == sizing.result().reset.length


def test_clock_is_the_plans():
    assert PARAMS["period"] == pytest.approx(sizing.PERIOD)
    assert PARAMS["phi1_high"] == pytest.approx(sizing.PHI1_HIGH)
    assert PARAMS["phi2_high"] == pytest.approx(sizing.PHI2_HIGH)
    assert PARAMS["swing"] == pytest.approx(sizing.RESET_START)


# ----------------------------------------------------------------------
# Timing of rst
# ----------------------------------------------------------------------

EDGES = [
    "meas tran rst_up when v(rst)=0.9 rise=1",
    "meas tran rst_down when v(rst)=0.9 fall=1",
    "meas tran phi1_up when v(phi1)=0.9 rise=1",
    "meas tran phi1_last when v(phi1)=0.9 fall=$&last",
    "meas tran phi2_up when v(phi2)=0.9 rise=1",
    "meas tran phi2_down when v(phi2)=0.9 fall=1",
    "meas tran phi2d_up when v(phi2d)=0.9 rise=1",
    "meas tran phi1d_last when v(phi1d)=0.9 fall=$&last",
]


@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    """Printed edge times, {start: output}; the charged run is the current plot when the deck ends.

    phi1's last fall in reset is its n_rst-th, and one more in the charged
    run, whose hold period has a phase 1 of its own.
    """
    count = round(PARAMS["n_rst"])
    control = ["echo charged run", f"let last = {count + 1}", *EDGES,
               "echo powerup run", "setplot $powerup_plot", f"let last = {count}", *EDGES]
    output, failed = run(tmp_path_factory.mktemp("reset_timing"), control=control)
    assert not failed, output[-1500:]
    charged, _, powerup = output.partition("charged run")[2].partition("powerup run")
    return {"charged": charged, "powerup": powerup}


@pytest.mark.parametrize("name", ["powerup", "charged"])
def test_rst_spans_n_rst_periods(timed, name):
    output = timed[name]
    rise, fall = printed(output, "rst_up"), printed(output, "rst_down")
    expected = (PARAMS["n_rst"] - 1) * PARAMS["period"] + PARAMS["phi1_high"] - PARAMS["edge"]
    assert fall - rise == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("name", ["powerup", "charged"])
def test_rst_falls_with_the_last_phase_1(timed, name):
    output = timed[name]
    assert printed(output, "rst_down") == pytest.approx(printed(output, "phi1_last"), abs=1e-12)


@pytest.mark.parametrize("name, lead", [("powerup", 0), ("charged", 1)])
def test_first_phase_2_comes_lead_periods_late(timed, name, lead):
    # the charged start's hold period has no phase 2, so its outputs stay put until rst rises
    start = lead * PARAMS["period"] + PARAMS["phi2_rise"]
    assert printed(timed[name], "phi2_up") == pytest.approx(start + PARAMS["edge"] / 2, abs=1e-12)
    assert printed(timed[name], "phi2_down") == pytest.approx(start + PARAMS["phi2_high"] - PARAMS["edge"] / 2,
                                                              abs=1e-12)
    assert printed(timed[name], "phi2d_up") == pytest.approx(start + PARAMS["delay"] + PARAMS["edge"] / 2, abs=1e-12)


@pytest.mark.parametrize("name", ["powerup", "charged"])
def test_phi1d_falls_a_delay_after_the_release(timed, name):
    assert printed(timed[name], "phi1d_last") == pytest.approx(printed(timed[name], "rst_down") + PARAMS["delay"],
                                                               abs=1e-12)


def test_charged_rst_rises_with_a_phase_1(timed):
    charged = timed["charged"]
    assert printed(charged, "rst_up") == pytest.approx(printed(charged, "phi1_up"), abs=1e-12)
    assert printed(charged, "rst_up") == pytest.approx(PARAMS["period"] + PARAMS["edge"] / 2, abs=1e-12)


# ----------------------------------------------------------------------
# Figures of each start and the larger of the two
# ----------------------------------------------------------------------

@pytest.mark.parametrize("powerup, charged", [(SMALL, LARGE), (LARGE, SMALL)])
def test_each_start_prints_its_planted_values(tmp_path, powerup, charged):
    output, failed = run(tmp_path, powerup, charged)
    assert not failed, output[-1500:]
    for start, planted in (("powerup", powerup), ("charged", charged)):
        for figure, value in zip(FIGURES, planted):
            assert printed(output, f"{figure}_{start}_mv") == pytest.approx(abs(value) * 1000, abs=1e-3)


@pytest.mark.parametrize("powerup, charged", [
    (SMALL, LARGE),
    (LARGE, SMALL),
    ((LARGE[0], SMALL[1], LARGE[2]), (SMALL[0], LARGE[1], SMALL[2])),
    ((SMALL[0], LARGE[1], SMALL[2]), (LARGE[0], SMALL[1], LARGE[2])),
])
def test_each_figure_is_the_larger_start_in_either_order(tmp_path, powerup, charged):
    output, failed = run(tmp_path, powerup, charged)
    assert not failed, output[-1500:]
    for index, figure in enumerate(FIGURES):
        larger = max(abs(powerup[index]), abs(charged[index]))
        assert spice_run.values(output, f"{figure}_mv") == pytest.approx([larger * 1000], abs=1e-3)


# ----------------------------------------------------------------------
# Void rules
# ----------------------------------------------------------------------

@pytest.mark.parametrize("start, void", [(0.306, True), (0.294, True), (0.304, False), (0.296, False)])
def test_charged_start_limit_on_both_sides(tmp_path, start, void):
    output, failed = run(tmp_path, start=start)
    assert printed(output, "start_charged_mv") == pytest.approx(start * 1000, abs=1e-3)
    assert failed is void
    assert ("Error: the charged start holds" in output) is void
    for figure in FIGURES:
        assert (f"\n{figure}_mv =" in output) is not void


@pytest.mark.parametrize("short, lost, kept", [
    ("powerup", "powerup", "charged"),
    ("(1 - powerup)", "charged", "powerup"),
])
def test_a_failed_measure_in_either_run_leaves_its_figures_out(tmp_path, short, lost, kept):
    # the short run stops 1 ns before the release instant, so its measures fail
    text = DECK.read_text()
    line = ".csparam t_stop    = {lead + width + 0.25e-9}"
    assert line in text
    text = text.replace(line, f".csparam t_stop    = {{lead + width + 0.25e-9 - {short} * 1.25e-9}}")
    output, failed = run(tmp_path, text=text)
    assert failed
    for figure in FIGURES:
        assert f"\n{figure}_{lost}_mv =" not in output
        assert f"\n{figure}_{kept}_mv =" in output
        assert f"\n{figure}_mv =" not in output


def test_a_missing_block_fails(tmp_path):
    output, failed = ota_benches.run_standin(DECK.read_text(), "* no integrator1 here", tmp_path, "reset")
    assert failed
    assert "diff_mv" not in output

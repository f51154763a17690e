# ----------------------------------------------------------------------
# test_supply_bench.py   Averaging window and void rule of the supply deck
# ----------------------------------------------------------------------
"""A behavioural integrator1 stands in for the block and draws from vdd a
planted current: a fixed part, a part that follows phi2, a part that
follows dn (high in odd periods only) and one short pulse.  IBIAS runs
from vdd into the stand-in's ibias port, so the deck must count it too.
"""

import pytest

from tests import ota_benches, spice_run

DECK   = ota_benches.BENCHES / "supply.sp"
PARAMS = {name: float(value) for name, value in ota_benches.deck_params(DECK.read_text()).items()}
VDD    = 1.8                  # the stand-in header's supply

FIXED       = 40e-6           # A
CLOCK       = 20e-6           # A while phi2 is high
BIT         = 30e-6           # A while dn is high
PULSE       = 1e-3            # A for PULSE_WIDTH
PULSE_WIDTH = 1e-9            # s


def window():
    start = PARAMS["n_settle"] * PARAMS["period"]
    return start, start + PARAMS["n_average"] * PARAMS["period"]


def standin(pulse_at):
    """integrator1 drawing the planted current; the pulse starts at pulse_at, in s."""
    edge = 1e-12
    end = pulse_at + PULSE_WIDTH
    return ota_benches.block_standin([
        "Rp    voutp vss 1e6",
        "Rn    voutn vss 1e6",
        f"Ifixed vdd vss {FIXED!r}",
        f"Bclock vdd vss I = {CLOCK!r} * v(phi2) / {VDD!r}",
        f"Bbit   vdd vss I = {BIT!r} * v(dn) / {VDD!r}",
        f"Ipulse vdd vss PWL(0 0 {pulse_at!r} 0 {pulse_at + edge!r} {PULSE!r} {end!r} {PULSE!r} {end + edge!r} 0)",
    ])


def expected_ua(pulse_counts):
    """Average over the window: IBIAS, the fixed part, phi2's and dn's shares, and the pulse if counted."""
    period, edge = PARAMS["period"], PARAMS["edge"]
    clock_share = (PARAMS["phi2_high"] - edge) / period
    # dn is high for period - dac_gap - edge, with half of each edge, in every second period
    bit_share = (period - PARAMS["dac_gap"] - edge) / (2 * period)
    total = 10e-6 + FIXED + CLOCK * clock_share + BIT * bit_share
    if pulse_counts:
        total += PULSE * PULSE_WIDTH / (window()[1] - window()[0])
    return total * 1e6


def run(tmp_path, pulse_at, text=None):
    return ota_benches.run_standin(text or DECK.read_text(), standin(pulse_at), tmp_path, "supply")


# ----------------------------------------------------------------------
# Deck against the plan
# ----------------------------------------------------------------------

def test_average_spans_ten_whole_periods_after_whole_settling_periods():
    assert PARAMS["n_average"] == 10
    assert PARAMS["n_settle"] == round(PARAMS["n_settle"]) >= 1


# Half-supply crossings in the third period, in ns from its start, with
# the count of that crossing in the run: each phase and its delayed copy,
# and the DAC bits turning in phase 1.  phi1 and phi1d start high, so
# their first rise is in the second period.
CROSSINGS = [
    ("phi1", "rise", 2, 0.025), ("phi1", "fall", 3, 4.775),
    ("phi1d", "rise", 2, 0.225), ("phi1d", "fall", 3, 4.975),
    ("phi2", "rise", 3, 5.025), ("phi2", "fall", 3, 9.775),
    ("phi2d", "rise", 3, 5.225), ("phi2d", "fall", 3, 9.975),
    ("dp", "rise", 1, 2.575), ("dn", "fall", 1, 2.425),
]


@pytest.fixture(scope="module")
def crossings(tmp_path_factory):
    control = [f"meas tran {name}_{sense} when v({name})=0.9 {sense}={count}"
               for name, sense, count, _ in CROSSINGS]
    text = DECK.read_text().replace("\n.endc", "\n" + "\n".join(control) + "\n.endc")
    output, failed = run(tmp_path_factory.mktemp("supply_clock"), window()[0] - 5e-9, text)
    assert not failed, output[-1500:]
    return output


@pytest.mark.parametrize("name, sense, count, at_ns", CROSSINGS)
def test_clock_edges_are_the_plans(crossings, name, sense, count, at_ns):
    start = 2 * PARAMS["period"]
    assert spice_run.values(crossings, f"{name}_{sense}")[0] == pytest.approx(start + at_ns * 1e-9, abs=1e-13)


# ----------------------------------------------------------------------
# Averaging window
# ----------------------------------------------------------------------

@pytest.mark.parametrize("offset, counts", [
    ("before", False),        # ends 0.1 ns before the window opens
    ("opening", True),        # starts 0.1 ns after it opens
    ("closing", True),        # ends 0.1 ns before it closes
])
def test_current_is_the_window_average_with_ibias(tmp_path, offset, counts):
    start, stop = window()
    pulse_at = {"before": start - PULSE_WIDTH - 0.1e-9, "opening": start + 0.1e-9,
                "closing": stop - PULSE_WIDTH - 0.1e-9}[offset]
    output, failed = run(tmp_path, pulse_at)
    assert not failed, output[-1500:]
    assert spice_run.values(output, "current_ua") == pytest.approx([expected_ua(counts)], abs=0.01)


def test_the_pulse_is_large_enough_to_show():
    # 1 mA for 1 ns over 100 ns is 10 uA, far beyond the 0.01 uA tolerance above
    assert expected_ua(True) - expected_ua(False) == pytest.approx(10.0, rel=1e-9)


# ----------------------------------------------------------------------
# Void rule
# ----------------------------------------------------------------------

def test_a_short_run_leaves_the_figure_out(tmp_path):
    # the run stops 1 ns before the window closes
    text = DECK.read_text()
    assert "tran 0.1n $&t_to\n" in text
    text = text.replace("tran 0.1n $&t_to\n", "let t_short = t_to - 1e-9\ntran 0.1n $&t_short\n")
    output, failed = run(tmp_path, window()[0] - 5e-9, text)
    assert failed
    assert "Error: the run ends at" in output
    assert "current_ua" not in output


def test_a_missing_block_fails(tmp_path):
    output, failed = ota_benches.run_standin(DECK.read_text(), "* no integrator1 here", tmp_path, "supply")
    assert failed
    assert "current_ua" not in output

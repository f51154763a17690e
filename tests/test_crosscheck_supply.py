# ----------------------------------------------------------------------
# test_crosscheck_supply.py   Supply current against the designed branch currents
# ----------------------------------------------------------------------
"""The supply deck's average VDD current, on the schematic views at tt,
must lie within 5 % of the sum of the branch currents the sizing designs:
the tail, the three bias branches and IBIAS, which the deck draws from VDD.
"""

import pytest

from brasc import sizing
from tests import ota_benches, spice_run

DECK  = ota_benches.BENCHES / "supply.sp"
LIMIT = 0.05                  # relative


def within(measured, designed):
    return abs(measured / designed - 1) <= LIMIT + 1e-12


@pytest.fixture(scope="module")
def output(tmp_path_factory):
    return spice_run.bench(DECK, "tt", ["integrator1"], tmp_path_factory.mktemp("supply_tt"))


def test_current_within_5_percent_of_the_designed_branches(output):
    measured = spice_run.values(output, "current_ua")[0]
    designed = sizing.result().current * 1e6
    print(f"tt: {measured:.2f} uA against {designed:.2f} uA designed, {100 * (measured / designed - 1):+.2f} %")
    assert within(measured, designed)


def test_designed_current_counts_ibias_and_every_branch():
    found = sizing.result()
    assert found.bias["ibias"] == pytest.approx(10e-6)
    assert found.current == pytest.approx(found.chosen.current + sum(found.bias.values()))


@pytest.mark.parametrize("ratio, passes", [(1.05, True), (1.051, False), (0.95, True), (0.949, False)])
def test_limit_on_both_sides(ratio, passes):
    assert within(ratio * 92.5, 92.5) is passes

# ----------------------------------------------------------------------
# test_psrr_bench.py   Arrangement, bias and void rules of the psrr deck
# ----------------------------------------------------------------------
"""The deck runs on the schematic views at tt.  A planted capacitor from
vdd to one summing node puts a known differential charge on Cint, so the
figure's sense and scale are checked against Cint over the planted value.
"""

import math

import pytest

from brasc import sizing
from brasc.netlist import spice
from tests import ota_benches, spice_run

DECK   = ota_benches.BENCHES / "psrr.sp"
CELLS  = ["integrator1"]
PARAMS = {name: float(value) for name, value in ota_benches.deck_params(DECK.read_text()).items()}
BIAS   = 0.020                # V, operating point against VCMI and VCMO
LIMIT  = 10e-3                # V, output common mode against VCMO
RECORD = ("psrr_100k_db", "psrr_10meg_db", "psrr_cm_db")

# block ports in the integrate phase, clocks and DAC bit at their phase 2 level
PHASE_2 = {"vinp": "vin", "vinn": "vin", "vrefp": "vrefp", "vrefn": "vrefn", "dp": "vdd", "dn": "0",
           "vcmi": "vcmi", "vcmo": "vcmo", "voutp": "voutp", "voutn": "voutn", "ibias": "ibias",
           "phi1": "0", "phi1d": "0", "phi2": "vdd", "phi2d": "vdd", "rst": "0", "vdd": "vdd", "vss": "0"}

# The summing node's own ripple takes a few percent off the planted charge,
# so the figure reads about 0.7 dB above Cint over the planted value; a
# factor of two would miss by 6 dB.
PLANTED = 1.5e-15             # F from vdd to the p half's summing node
SCALE   = 1.5                 # dB


def statements(text):
    """The deck's netlist lines before .control, continuations joined, as word lists."""
    joined = []
    for line in text.split(".control")[0].splitlines()[1:]:
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            joined.append(stripped)
    return [line.split() for line in joined]


def block_nets(text):
    """{port: deck net} of the one integrator1 instance."""
    found = [words for words in statements(text) if words[0].lower().startswith("x") and words[-1] == "integrator1"]
    if len(found) != 1:
        raise ota_benches.DeckError(f"the deck holds {len(found)} integrator1 instances, not one")
    ports = spice.subcircuits(ota_benches.BLOCK_VIEW.read_text())["integrator1"][0]
    if len(found[0]) - 2 != len(ports):
        raise ota_benches.DeckError("the integrator1 instance does not name every port")
    return dict(zip(ports, found[0][1:-1]))


def replaced(text, old, new):
    if text.count(old) != 1:
        raise ota_benches.DeckError(f"the deck has no single line {old!r}")
    return text.replace(old, new)


def run(folder, text=None, name="psrr"):
    """Output and whether the run failed; a failed run's output comes from its log."""
    return ota_benches.run_standin(text or DECK.read_text(), "", folder, name, cells=CELLS)


@pytest.fixture(scope="module")
def output(tmp_path_factory):
    found, failed = run(tmp_path_factory.mktemp("psrr_tt"))
    assert not failed, found[-1500:]
    return found


# ----------------------------------------------------------------------
# The arrangement
# ----------------------------------------------------------------------

def test_deck_holds_the_block_in_phase_2():
    assert block_nets(DECK.read_text()) == PHASE_2


@pytest.mark.parametrize("old, new", [
    ("vrefp vrefn vdd 0 vcmi", "vrefp vrefn 0 vdd vcmi"),
    ("ibias 0 0 vdd vdd 0 vdd 0", "ibias vdd vdd 0 0 0 vdd 0"),
    ("ibias 0 0 vdd vdd 0 vdd 0", "ibias 0 0 vdd vdd vdd vdd 0"),
])
def test_a_deck_off_phase_2_is_caught(old, new):
    assert block_nets(replaced(DECK.read_text(), old, new)) != PHASE_2


def test_an_instance_short_of_ports_cannot_be_read():
    with pytest.raises(ota_benches.DeckError, match="every port"):
        block_nets(replaced(DECK.read_text(), "vdd vdd 0 vdd 0\n", "vdd vdd 0 vdd\n"))


def test_only_vdd_carries_ripple():
    sources = [words for words in statements(DECK.read_text()) if words[0][0].lower() in "vib"]
    rippled = [words[0] for words in sources if "ac" in (word.lower() for word in words)]
    assert rippled == ["Vdd"]
    assert ["Vdd", "vdd", "0", "dc", "{vdd}", "ac", "1"] in sources


def test_the_column_bias_hangs_from_vdd():
    assert ["Ibias", "vdd", "ibias", "{column_bias}"] in statements(DECK.read_text())
    assert PARAMS["column_bias"] == pytest.approx(sizing.result().bias["ibias"])


# ----------------------------------------------------------------------
# Operating point and figure at tt
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, target", [("voutp_v", "vcmo"), ("voutn_v", "vcmo"), ("ocm_v", "vcmo"),
                                          ("sum_p_v", "vcmi"), ("sum_n_v", "vcmi")])
def test_operating_point_holds_the_common_modes(output, name, target):
    value = spice_run.values(output, name)
    assert len(value) == 1
    assert abs(value[0] - PARAMS[target]) <= BIAS


def test_vcmfb_is_printed_between_the_rails(output):
    assert 0 < spice_run.values(output, "vcmfb_v")[0] < spice_run.CORNERS["tt"][0]


def test_psrr_is_printed_once_and_finite(output):
    found = spice_run.values(output, "psrr_db")
    print(f"tt schematic: psrr_db {found[0]:.2f} dB, "
          + ", ".join(f"{name} {spice_run.values(output, name)[0]:.2f}" for name in RECORD))
    assert len(found) == 1
    assert math.isfinite(found[0])


@pytest.mark.parametrize("name", RECORD)
def test_record_figures_are_printed_once(output, name):
    found = spice_run.values(output, name)
    assert len(found) == 1
    assert math.isfinite(found[0])


def test_a_planted_coupling_reads_as_cint_over_it(tmp_path):
    # a larger coupling must read lower
    text = replaced(DECK.read_text(), ".nodeset", f"Cplanted vdd xintegrator.sum_p {PLANTED!r}\n.nodeset")
    found, failed = run(tmp_path, text)
    assert not failed, found[-1500:]
    expected = 20 * math.log10(sizing.CINT / PLANTED)
    measured = spice_run.values(found, "psrr_db")[0]
    print(f"planted {PLANTED * 1e15:.1f} fF: {measured:.2f} dB against {expected:.2f} dB")
    assert abs(measured - expected) <= SCALE


# ----------------------------------------------------------------------
# Void rules
# ----------------------------------------------------------------------

@pytest.mark.parametrize("offset, void", [(1.01, True), (-1.01, True), (0.99, False)])
def test_output_common_mode_limit(tmp_path, output, offset, void):
    # the servo holds the outputs at the deck's VCMO, and the check reads the
    # block's vcmo port, which the integrate phase leaves on open switches
    ocm = spice_run.values(output, "ocm_v")[0]
    text = replaced(DECK.read_text(), "Vcmo    vcmo    0      {vcmo}",
                    f"Vcmo    vcmo    0      {ocm + offset * LIMIT!r}")
    found, failed = run(tmp_path, text)
    assert spice_run.values(found, "ocm_error_mv") == pytest.approx([abs(offset) * LIMIT * 1000], abs=0.01)
    assert failed is void
    assert ("psrr_db" in found) is not void


@pytest.mark.parametrize("offset, void", [(1.01, True), (-1.01, True), (0.99, False)])
def test_summing_node_limit(tmp_path, output, offset, void):
    # the summing nodes sit together on the schematic, and the check reads
    # the block's vcmi port, which the integrate phase leaves on open switches
    sums = [spice_run.values(output, name)[0] for name in ("sum_p_v", "sum_n_v")]
    assert sums[0] == pytest.approx(sums[1], abs=1e-6)
    text = replaced(DECK.read_text(), "Vcmi    vcmi    0      {vcmi}",
                    f"Vcmi    vcmi    0      {sums[0] + offset * BIAS!r}")
    found, failed = run(tmp_path, text)
    for name in ("sum_p_error_mv", "sum_n_error_mv"):
        assert spice_run.values(found, name) == pytest.approx([abs(offset) * BIAS * 1000], abs=0.01)
    assert failed is void
    assert ("psrr_db" in found) is not void


@pytest.mark.parametrize("line", ["Lcm     cmdrive xintegrator.vcmfb  1G",
                                  "Lsum_n  dcsum_n xintegrator.sum_n  1G"])
def test_a_node_without_its_inductor_voids_the_run(tmp_path, line):
    # off switches leak, so the node finds an operating point of its own,
    # and the common-mode checks are what catch it
    found, failed = run(tmp_path, replaced(DECK.read_text(), line, "* " + line))
    assert failed
    assert "strays" in found
    assert "psrr_db" not in found


def test_a_sweep_short_of_a_reading_voids_the_run(tmp_path):
    found, failed = run(tmp_path, replaced(DECK.read_text(), "ac dec 10 $&f_low $&f_high", "ac dec 10 $&f_low 500e3"))
    assert failed
    assert "a reading of the sweep failed" in found
    assert "psrr_db" not in found


def test_a_supply_without_ripple_voids_the_run(tmp_path):
    found, failed = run(tmp_path, replaced(DECK.read_text(), "dc {vdd} ac 1", "dc {vdd}"))
    assert failed
    assert "the supply carries no ripple" in found
    assert "psrr_db" not in found


# ----------------------------------------------------------------------
# test_sizing_capbank.py   The sizing's capbank loads against the extraction
# ----------------------------------------------------------------------

import pathlib

import pytest

from benches import caparrays
from brasc import sizing
from tests import spice_run

ROOT = pathlib.Path(__file__).resolve().parents[1]
COPY = ROOT / "tests" / "cases" / "capbank_extracted.spice"

# sizing constant: the capbank nets it stands for, one per half
PLATES = {"CAPBANK_SUM": ("sum_p", "sum_n"), "CAPBANK_OUT": ("out_p", "out_n"),
          "CAPBANK_CSOUT": ("csout_p", "csout_n")}


def plate_to_vss(text):
    circuit = caparrays.read_netlist(text)["capbank"]
    matrix = caparrays.coupling_matrix(circuit)
    return {one: value for (one, other), value in matrix.items() if other == "vss"}


@pytest.mark.parametrize("constant", PLATES)
def test_constant_is_the_larger_half_of_the_committed_extraction(constant):
    found = plate_to_vss(COPY.read_text())
    larger = max(found[net] for net in PLATES[constant])
    assert getattr(sizing, constant) == pytest.approx(larger, rel=0.01)


def test_committed_copy_matches_a_fresh_extraction(tmp_path):
    fresh = spice_run.extract(["capbank"], tmp_path, config="signoff/integrator.toml")["capbank"]
    now, kept = plate_to_vss(fresh.read_text()), plate_to_vss(COPY.read_text())
    assert set(now) == set(kept)
    for net in now:
        assert now[net] == pytest.approx(kept[net], rel=0.01), net

# ----------------------------------------------------------------------
# test_isd_bench.py   Gain reader of the modulator model bench
# ----------------------------------------------------------------------
"""benches/isd.py takes the least OTA gain from a short input sweep of
benches/isd_gain.sp.  The reader is held on made-up curves, and the deck at
tt on the schematic ota against the gain bench's own least slope.
"""

import math
import os
import subprocess
import sys

import numpy
import pytest

from benches import isd as bench
from benches.caparrays import BenchError
from tests import spice_run

AGREEMENT_DB = 0.1            # isd_gain.sp against gain.sp on the same ota


def curve(gain_of, points=65, reach=0.36, ocm_error=0.0):
    """(din, vod, ocm_error) of an OTA whose local gain at output v is gain_of(v)."""
    vod = numpy.linspace(-reach, reach, points)
    middles = (vod[1:] + vod[:-1]) / 2
    din = numpy.concatenate([[0.0], numpy.cumsum(numpy.diff(vod) / gain_of(middles))])
    return din - din[points // 2], vod, numpy.full(points, ocm_error)


def sloped(centre, ends):
    """A gain falling linearly from centre at 0 V to ends at 0.3 V either way."""
    return lambda v: centre - (centre - ends) * numpy.abs(v) / 0.3


# ----------------------------------------------------------------------
# Least gain
# ----------------------------------------------------------------------

def test_least_gain_is_read_at_the_ends():
    slope, where = bench.least_gain(*curve(sloped(400.0, 250.0)))
    assert slope == pytest.approx(250.0, rel=1e-3)
    assert abs(where) == pytest.approx(0.3)


@pytest.mark.parametrize("low_side", [-1, 1])
def test_least_end_in_either_order(low_side):
    def gain_of(v):
        return numpy.where(v * low_side > 0, 400.0 - 200.0 * numpy.abs(v) / 0.3, 400.0 - 100.0 * numpy.abs(v) / 0.3)

    slope, where = bench.least_gain(*curve(gain_of))
    assert slope == pytest.approx(200.0, rel=1e-3)
    assert where == pytest.approx(0.3 * low_side)


@pytest.mark.parametrize("dip_at", [-0.1, 0.1])
def test_a_dip_inside_the_range_is_found(dip_at):
    def gain_of(v):
        return numpy.where(numpy.abs(v - dip_at) < 0.006, 150.0, 300.0)

    slope, where = bench.least_gain(*curve(gain_of, points=121, reach=0.33))
    assert slope == pytest.approx(150.0, rel=1e-6)
    assert where == pytest.approx(dip_at, abs=0.006)


def test_chords_beyond_the_ends_are_left_out():
    def gain_of(v):
        return numpy.where(numpy.abs(v) > 0.33, 20.0, 300.0)

    assert bench.least_gain(*curve(gain_of))[0] == pytest.approx(300.0, rel=1e-9)


@pytest.mark.parametrize("error, fails", [(0.00999, False), (0.01001, True), (-0.01001, True)])
def test_common_mode_limit_on_both_sides(error, fails):
    din, vod, ocm = curve(sloped(400.0, 250.0))
    ocm[20] = error
    if fails:
        with pytest.raises(BenchError, match="common mode"):
            bench.least_gain(din, vod, ocm)
    else:
        bench.least_gain(din, vod, ocm)


def test_common_mode_beyond_the_used_chords_is_not_judged():
    din, vod, ocm = curve(sloped(400.0, 250.0))
    ocm[0] = ocm[-1] = 0.05
    bench.least_gain(din, vod, ocm)


@pytest.mark.parametrize("reach, fails", [(0.3, True), (0.36, False)])
def test_a_sweep_short_of_an_end_fails(reach, fails):
    arguments = curve(sloped(400.0, 250.0), reach=reach)
    if fails:
        with pytest.raises(BenchError, match="short"):
            bench.least_gain(*arguments)
    else:
        bench.least_gain(*arguments)


def test_a_falling_output_fails():
    din, vod, ocm = curve(sloped(400.0, 250.0))
    with pytest.raises(BenchError, match="falls"):
        bench.least_gain(din, vod[::-1], ocm)


def test_inputs_that_do_not_rise_fail():
    din, vod, ocm = curve(sloped(400.0, 250.0))
    din[10] = din[9]
    with pytest.raises(BenchError, match="rise"):
        bench.least_gain(din, vod, ocm)


def test_unequal_columns_fail():
    din, vod, ocm = curve(sloped(400.0, 250.0))
    with pytest.raises(BenchError, match="three points"):
        bench.least_gain(din[:-1], vod, ocm)


# ----------------------------------------------------------------------
# Sweep file
# ----------------------------------------------------------------------

def write_sweep(path, din, vod, ocm):
    path.write_text("".join(f" {d:.9e} {v:.9e} {d:.9e} {d:.9e} {d:.9e} {o:.9e}\n" for d, v, o in zip(din, vod, ocm)))


def test_sweep_file_round_trip(tmp_path):
    din, vod, ocm = curve(sloped(400.0, 250.0))
    write_sweep(tmp_path / "sweep.txt", din, vod, ocm)
    read = bench.read_sweep(tmp_path / "sweep.txt")
    assert numpy.allclose(read[0], din) and numpy.allclose(read[1], vod) and numpy.allclose(read[2], ocm)


@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    (" 1 2 3 4 5\n", "fields"),
    (" 1 2 3 4 5 x\n", "not numbers"),
    (" 1 2 3 4 5 nan\n", "not finite"),
])
def test_garbled_sweep_fails(tmp_path, text, words):
    (tmp_path / "sweep.txt").write_text(text)
    with pytest.raises(BenchError, match=words):
        bench.read_sweep(tmp_path / "sweep.txt")


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(BenchError, match="not written"):
        bench.read_sweep(tmp_path / "sweep.txt")


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "GAIN_DECK", tmp_path / "nodeck.sp")
    with pytest.raises(BenchError, match="missing"):
        bench.run_gain_deck(tmp_path / "cells.spice", tmp_path / "header.spice", tmp_path)


def test_command_without_its_variables_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(bench.ROOT / "benches" / "isd.py")], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 2 and "not set" in done.stderr


# ----------------------------------------------------------------------
# Stand-in: the gain bench on the same ota
# ----------------------------------------------------------------------

def test_least_gain_agrees_with_the_gain_bench_at_tt(tmp_path):
    folder = tmp_path / "gain"
    folder.mkdir()
    printed = spice_run.bench(spice_run.ROOT / "benches" / "gain.sp", "tt", ["ota"], folder)
    reference = spice_run.values(printed, "gain_min_db")[0]

    folder = tmp_path / "isd"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    header = folder / "header.spice"
    header.write_text(spice_run.header("tt", []))
    slope, _ = bench.least_gain(*bench.run_gain_deck(spice_run.ROOT / "views" / "ota.spice", header, folder))
    found = 20 * math.log10(slope)
    print(f"tt schematic: isd_gain {found:.4f} dB, gain bench {reference:.4f} dB")
    assert abs(found - reference) <= AGREEMENT_DB

# ----------------------------------------------------------------------
# test_crosscheck_pairs.py   Pair offset spread against the kit's Pelgrom term
# ----------------------------------------------------------------------
"""The kit draws pfet_01v8 mismatch as one threshold shift per instance,
sw_mm_vth0 / sqrt(W L), and nothing for the current factor.  A side of four
fingers in parallel averages four draws, so

    sigma(Vos) = sqrt(2) sw_mm_vth0 / sqrt(4 W L)

with W and L those of one finger in um.  A deck of many pairs on the
schematic views, at tt with mismatch and a fixed seed, gives each pair's
offset from two operating points and each finger's threshold from the
same run.  The bench deck itself is held to the threshold difference of
its own pairs, one mismatch sample at a time.
"""

import math
import re
import statistics

import pytest

from brasc import build
from tests import spice_run

SIZES   = "sml"
SAMPLES = 120          # pairs of each size in the spread deck
SEED    = 1
STEP    = 1e-3         # differential gate step for the slope, V
TAIL_UA_PER_UM = 1.25  # tail current per um of side width, as benches/pairs.sp

GLOBAL = spice_run.PDK / "libs.tech" / "combined" / "continuous" / "models_global.spice"
FETS   = spice_run.PDK / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
MODEL  = "sky130_fd_pr__pfet_01v8"
FINGERS = [f"xm{side}_{index}" for side in "ab" for index in range(1, 5)]


# ----------------------------------------------------------------------
# Kit parameters and the hand value
# ----------------------------------------------------------------------

def kit_threshold_constant():
    """sw_mm_vth0 of pfet_01v8 in V um, after checking that it is the only mismatch draw."""
    found = re.search(rf"(?m)^\+\s*sw_mm_vth0_{MODEL}\s*=\s*(\S+)", GLOBAL.read_text())
    assert found, f"{GLOBAL} defines no sw_mm_vth0_{MODEL}"
    body = re.search(rf"(?ms)^\.subckt\s+{MODEL}\s.*?^\.ends", FETS.read_text())
    assert body, f"{FETS} holds no subcircuit {MODEL}"
    draws = [line for line in body.group(0).splitlines() if "AGAUSS" in line.upper() and not line.startswith("*")]
    assert len(draws) == 1 and "delvto" in draws[0], draws
    assert re.search(rf"sw_mm_vth0_{MODEL}\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\(l\*w\*mult\)",
                     draws[0].replace(" ", ""))
    return float(found.group(1))


def finger(size):
    """Width and length of one active finger in um, from the cell description."""
    cell = build.make(f"diffpair_cc_{size}")
    devices = [device for device in cell.devices if device.name.startswith("MA_")]
    assert len(devices) == 4
    return devices[0].w / 1000, devices[0].l / 1000


def hand_sigma_mv(size):
    w, l = finger(size)
    return 1000 * math.sqrt(2) * kit_threshold_constant() / math.sqrt(4 * w * l)


def test_hand_values_scale_with_side_area():
    sigma = {size: hand_sigma_mv(size) for size in SIZES}
    assert sigma["m"] == pytest.approx(1000 * kit_threshold_constant(), rel=1e-9)
    assert sigma["s"] / sigma["m"] == pytest.approx(math.sqrt(2), rel=1e-9)
    assert sigma["m"] / sigma["l"] == pytest.approx(math.sqrt(2), rel=1e-9)


# ----------------------------------------------------------------------
# Spread deck
# ----------------------------------------------------------------------

def _spread_deck():
    lines = ["* offset spread of many pairs", spice_run.header("tt", [f"diffpair_cc_{size}" for size in SIZES], SEED).rstrip(),
             "Vdd vdd 0 {vdd}", "Vcm ga 0 0.2", "Vdiff gb ga 0"]
    saves = []
    for size in SIZES:
        w, _ = finger(size)
        tail = TAIL_UA_PER_UM * 2 * 4 * w
        for index in range(SAMPLES):
            tag = f"{size}{index}"
            lines += [f"It{tag} vdd cs{tag} {tail:g}u", f"Vda{tag} da{tag} 0 0.3", f"Vdb{tag} db{tag} 0 0.3",
                      f"X{tag} ga gb da{tag} db{tag} cs{tag} 0 diffpair_cc_{size}"]
            saves.append(f".save i(vda{tag}) i(vdb{tag})")
            saves += [f".save @m.x{tag}.{name}.m{MODEL}[vth]" for name in FINGERS]
        saves += [f".save @m.x{size}0.xma_1.m{MODEL}[{key}]" for key in ("gm", "id")]
    lines += saves
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              f"dc vdiff 0 {STEP} {STEP}", "wrdata spread.txt all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _columns(path):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    assert len(rows) == 3, f"{path}: {len(rows)} lines, not a header and two points"
    names, first, second = rows
    assert len(names) == len(first) == len(second)
    return {name.lower(): (float(a), float(b)) for name, a, b in zip(names, first, second)}


@pytest.fixture(scope="module")
def spread(tmp_path_factory):
    """Per size: offsets and threshold differences in mV, and gm/ID of one finger."""
    folder = tmp_path_factory.mktemp("pair_spread")
    spice_run.run(_spread_deck(), folder, "spread")
    table = _columns(folder / "spread.txt")
    found = {}
    for size in SIZES:
        offsets, differences = [], []
        for index in range(SAMPLES):
            tag = f"{size}{index}"
            at_zero, stepped = [a - b for a, b in zip(table[f"vda{tag}#branch"], table[f"vdb{tag}#branch"])]
            offsets.append(-1000 * STEP * at_zero / (stepped - at_zero))
            vth = {name: abs(table[f"@m.x{tag}.{name}.m{MODEL}[vth]"][0]) for name in FINGERS}
            side = {letter: statistics.fmean(value for name, value in vth.items() if name[2] == letter) for letter in "ab"}
            differences.append(1000 * (side["a"] - side["b"]))
        gm, current = (table[f"@m.x{size}0.xma_1.m{MODEL}[{key}]"][0] for key in ("gm", "id"))
        found[size] = (offsets, differences, abs(gm / current))
    return found


@pytest.mark.parametrize("size", SIZES)
def test_offset_spread_against_pelgrom(spread, size):
    offsets, _, _ = spread[size]
    assert len(offsets) == SAMPLES and all(map(math.isfinite, offsets))
    ratio = statistics.stdev(offsets) / hand_sigma_mv(size)
    assert 0.8 < ratio < 1.25, f"simulated {statistics.stdev(offsets):.3f} mV against {hand_sigma_mv(size):.3f} mV"


@pytest.mark.parametrize("size", SIZES)
def test_offset_is_the_threshold_difference_of_the_sides(spread, size):
    offsets, differences, _ = spread[size]
    mean_x, mean_y = statistics.fmean(differences), statistics.fmean(offsets)
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in zip(differences, offsets))
             / sum((x - mean_x) ** 2 for x in differences))
    assert 0.9 < slope < 1.1
    assert statistics.correlation(differences, offsets) > 0.98


@pytest.mark.parametrize("size", SIZES)
def test_pair_runs_in_moderate_inversion(spread, size):
    assert 5 < spread[size][2] < 20


# ----------------------------------------------------------------------
# The bench deck, one sample at a time
# ----------------------------------------------------------------------

BENCH_NAMES = {"s": "offset_s_mv", "m": "offset_mv", "l": "offset_l_mv"}
BENCH_SEEDS = (1, 2, 3)


@pytest.fixture(scope="module")
def bench_samples(tmp_path_factory):
    """(bench offset, threshold difference) in mV for each size, one pair a seed."""
    found = {size: [] for size in SIZES}
    control = ["op"]
    for size in SIZES:
        for name in FINGERS:
            control += [f"let vth_{size}_{name} = abs(@m.x{size}.{name}.m{MODEL}[vth])", f"print vth_{size}_{name}"]
    for seed in BENCH_SEEDS:
        folder = tmp_path_factory.mktemp(f"pairs_seed{seed}")
        output = spice_run.bench(spice_run.ROOT / "benches" / "pairs.sp", "tt",
                                 [f"diffpair_cc_{size}" for size in SIZES], folder, seed=seed, control=control)
        for size in SIZES:
            vth = {name: spice_run.values(output, f"vth_{size}_{name}")[0] for name in FINGERS}
            side = {letter: statistics.fmean(value for name, value in vth.items() if name[2] == letter) for letter in "ab"}
            found[size].append((spice_run.values(output, BENCH_NAMES[size])[0], 1000 * (side["a"] - side["b"])))
    return found


@pytest.mark.parametrize("size", SIZES)
def test_bench_prints_each_pairs_threshold_difference(bench_samples, size):
    # The side's threshold is the mean of four draws only to first order; the
    # second-order part stays under 0.25 sigma in the spread deck's 120 pairs.
    tolerance = 0.25 * hand_sigma_mv(size)
    for offset, difference in bench_samples[size]:
        assert abs(offset - difference) < tolerance, (offset, difference)


def test_bench_offsets_follow_the_threshold_difference_with_unit_slope(bench_samples):
    points = [(difference / hand_sigma_mv(size), offset / hand_sigma_mv(size))
              for size in SIZES for offset, difference in bench_samples[size]]
    slope = sum(x * y for x, y in points) / sum(x * x for x, _ in points)
    assert 0.9 < slope < 1.1

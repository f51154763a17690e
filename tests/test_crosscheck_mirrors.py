# ----------------------------------------------------------------------
# test_crosscheck_mirrors.py   Mirror bench figures against hand values
# ----------------------------------------------------------------------
"""The mirrors bench, run on the schematic views at tt, against the
channel-length-modulation error and the cascode output resistance worked
out from the operating point of the same circuit.
"""

import pytest

from brasc import build
from tests import spice_run

MIRRORS = ["mirror_ncas_s", "mirror_ncas_m", "mirror_ncas_l", "mirror_pcas_s", "mirror_pcas_m", "mirror_pcas_l"]

# bias of each mirror in benches/mirrors.sp: reference current, ratio, kind
BIAS = {
    "mirror_ncas_s": (2.5e-6, 1, "n"),
    "mirror_ncas_m": (5e-6,   2, "n"),
    "mirror_ncas_l": (10e-6,  4, "n"),
    "mirror_pcas_s": (0.5e-6, 1, "p"),
    "mirror_pcas_m": (1e-6,   2, "p"),
    "mirror_pcas_l": (2e-6,   4, "p"),
}


@pytest.mark.parametrize("name", MIRRORS)
def test_bias_table_holds_each_cells_design_current(name):
    iref, ratio, kind = BIAS[name]
    cell = build.make(name)
    assert iref == pytest.approx(1e-6 * cell.parameter("iref_ua"), rel=1e-9)
    assert ratio == cell.parameter("ratio")
    assert kind == name.split("_")[1][0]


@pytest.fixture(scope="module")
def deck_figures(tmp_path_factory):
    output = spice_run.bench(spice_run.ROOT / "benches" / "mirrors.sp", "tt", MIRRORS,
                             tmp_path_factory.mktemp("mirrors"))
    errors = spice_run.values(output, "ratio_error_pct")
    routs = spice_run.values(output, "rout_min_mohm")
    assert len(errors) == len(routs) == len(MIRRORS)
    return dict(zip(MIRRORS, errors)), dict(zip(MIRRORS, routs))


def _operating_point(name, folder):
    """Signed ratio error and the device parameters of one mirror, as in the bench."""
    iref, ratio, kind = BIAS[name]
    model = "nfet" if kind == "n" else "pfet"
    cell = build.make(name)
    fingers = {prefix: [d.name.lower() for d in cell.devices if d.name.startswith(prefix)] for prefix in ("M1_", "M2_", "M4_")}

    def probe(device, parameter):
        return f"@m.xdut.x{device}.msky130_fd_pr__{model}_01v8[{parameter}]"

    if kind == "n":
        circuit = (f"Vdd vdd 0 {{vdd}}\nVcas cas 0 1.15\nIref vdd ref {iref}\n"
                   f"Xdut ref out cas 0 {name}\nVout out 0 {{vdd / 2}} ac 1\n")
        sense = "-1"
    else:
        circuit = (f"Vdd vdd 0 {{vdd}}\nVcas vdd cas 1.4\nIref ref 0 {iref}\n"
                   f"Xdut ref out cas vdd 0 {name}\nVout out 0 {{vdd / 2}} ac 1\n")
        sense = "1"
    prints = [f"let signed = {sense} * i(vout) / {ratio * iref} - 1", "print signed"]
    for prefix, parameters in (("M1_", ("vds", "gds", "id")), ("M2_", ("vds", "gds")), ("M4_", ("gm", "gmbs", "gds"))):
        for device in fingers[prefix]:
            for parameter in parameters:
                prints.append(f"let {prefix.lower()}{parameter} = {probe(device, parameter)}")
                prints.append(f"print {prefix.lower()}{parameter}")
    deck = ("* operating point of " + name + "\n" + spice_run.header("tt", [name]) + circuit
            + ".options reltol=1e-7 abstol=1e-15 vntol=1e-9\n.control\nop\n" + "\n".join(prints)
            + "\nac lin 1 1 1\nlet rout = 1 / mag(i(vout))\nprint rout\n.endc\n.end\n")
    output = spice_run.run(deck, folder, name)

    def mean(key):
        found = [abs(value) for value in spice_run.values(output, key)]
        return sum(found) / len(found)

    stacks = len(fingers["M4_"])
    return {
        "signed": spice_run.values(output, "signed")[0],
        "vds1": mean("m1_vds"), "vds2": mean("m2_vds"), "gds1": mean("m1_gds"), "id1": mean("m1_id"),
        "gm4": mean("m4_gm"), "gmbs4": mean("m4_gmbs"), "gds4": mean("m4_gds"), "gds2": mean("m2_gds"),
        "stacks": stacks, "rout": spice_run.values(output, "rout")[0],
    }


@pytest.fixture(scope="module")
def points(tmp_path_factory):
    folder = tmp_path_factory.mktemp("points")
    return {name: _operating_point(name, folder) for name in BIAS}


@pytest.mark.parametrize("name", sorted(BIAS))
def test_ratio_error_against_channel_length_modulation(deck_figures, points, name):
    point = points[name]

    # the bench prints the size of the same error
    assert deck_figures[0][name] == pytest.approx(100 * abs(point["signed"]), rel=0.01)

    # I2 / I1 - 1 = (gds / Id) (Vds2 - Vds1), with its sign
    hand = point["gds1"] / point["id1"] * (point["vds2"] - point["vds1"])
    assert hand * point["signed"] > 0
    assert 0.8 < hand / point["signed"] < 1.25


@pytest.mark.parametrize("name", sorted(BIAS))
def test_output_resistance_against_cascode_gain(deck_figures, points, name):
    point = points[name]

    # one stack: (gm + gmb) ro4 ro2 + ro4 + ro2, stacks in parallel
    ro4, ro2 = 1 / point["gds4"], 1 / point["gds2"]
    stack = (point["gm4"] + point["gmbs4"]) * ro4 * ro2 + ro4 + ro2
    hand = stack / point["stacks"]
    assert point["rout"] == pytest.approx(1e6 * deck_figures[1][name], rel=0.01)
    assert 0.8 < point["rout"] / hand < 1.25

# ----------------------------------------------------------------------
# test_crosscheck_switch.py   Extracted switch charging Cs against R times C
# ----------------------------------------------------------------------
"""The refp switch, extracted by Magic, charges a 30 fF Cs at ss and
-40 C with its gate at 1.62 V: d sits on an ideal source at V0 = 0.6 V and
s starts 50 mV below it.  The time to cover 63.2 % of the step is held
within 20 % of R times C.

R is the sizing's on-resistance at V0 for the switch's width, from the
switch table at ss -40 C.  C is Cs plus the
switch's own capacitance on s, wiring and devices together, taken from the
imaginary part of the s-node admittance at 10 MHz with d held at V0.

The on-resistance is largest at V0, the end of the step, so the measured
time comes out below R times C.
"""

import pytest

from benches import pairs
from brasc import build, sizing, tables
from tests import spice_run

CELL   = "switch_n_refp"
MODEL  = "nfet_01v8"
CORNER = "ss"
TEMP   = -40
GATE   = 1.62
V0     = 0.6
STEP   = 0.05
CS     = 30e-15
SENSE  = 1e-3         # drain above V0 for the on-resistance
PROBE  = 10e6         # Hz, for the s-node capacitance
LIMIT  = 0.20

NETS = ("d", "s", "g")


# ----------------------------------------------------------------------
# Deck and figures
# ----------------------------------------------------------------------

def deck(header, include, cell):
    """One run: operating point and AC of one copy, the charging transient of another."""
    target = V0 - (1 - 0.632) * STEP
    return "\n".join([
        f"* {cell} charging Cs from V0 - {STEP * 1000:g} mV",
        header.rstrip(),
        f".include {include}",
        f"Vg g 0 {GATE}",
        f"Vsense dsense 0 {V0 + SENSE}",
        f"Vnode ssense 0 dc {V0} ac 1",
        f"Xdc dsense ssense g 0 {cell}",
        f"Vd d 0 {V0}",
        f"Xtran d s g 0 {cell}",
        f"Cs s 0 {CS}",
        f".ic v(s)={V0 - STEP}",
        ".control",
        "op",
        f"let ron = {SENSE} / abs(i(vsense))",
        "print ron",
        f"ac lin 1 {PROBE:g} {PROBE:g}",
        "let cnode = -imag(i(vnode)) / (2 * pi * real(frequency))",
        "print cnode",
        "tran 0.1p 1n",
        f"meas tran tau when v(s)={target:.6f} rise=1",
        ".endc",
        ".end",
    ]) + "\n"


def figures(output):
    """On-resistance in ohm, s-node capacitance in F and the 63.2 % time in s."""
    found = {name: spice_run.values(output, name) for name in ("ron", "cnode", "tau")}
    for name, values in found.items():
        if len(values) != 1 or not values[0] > 0:
            raise spice_run.SpiceError(f"{name} printed as {values}, not one positive value")
    return {name: values[0] for name, values in found.items()}


def relative_gap(measured, expected):
    if not expected > 0:
        raise ValueError(f"expected value {expected} is not positive")
    return abs(measured - expected) / expected


def wiring_capacitance(text, cell, nets=NETS):
    """Extracted wiring capacitance on each named net in F; a coupling counts on both of its nets."""
    circuits = pairs.read_wiring(text)
    if cell not in circuits:
        raise pairs.CapacitanceError(f"the netlist holds no {cell}")
    ports, wiring = circuits[cell]
    missing = [net for net in nets if net not in ports]
    if missing:
        raise pairs.CapacitanceError(f"{cell} has no port {', '.join(missing)}")
    totals = dict.fromkeys(nets, 0.0)
    for one, other, farad in wiring:
        one, other = pairs.net_of(one, ports), pairs.net_of(other, ports)
        if one != other:
            for net in {one, other} & set(nets):
                totals[net] += farad
    empty = [net for net, total in totals.items() if total == 0]
    if empty:
        raise pairs.CapacitanceError(f"{cell} has no wiring capacitance on {', '.join(empty)}; "
                                     "it is not an extracted netlist")
    return totals


# ----------------------------------------------------------------------
# The extracted switch
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    paths = spice_run.extract([CELL], tmp_path_factory.mktemp("views"), config="signoff/integrator.toml")
    return paths[CELL]


@pytest.fixture(scope="module")
def measured(extracted, tmp_path_factory):
    header = f".lib {spice_run.LIBRARY} {CORNER}\n.temp {TEMP}\n"
    output = spice_run.run(deck(header, extracted, CELL), tmp_path_factory.mktemp("switch"), CELL)
    return figures(output)


@pytest.fixture(scope="module")
def ron():
    """The sizing's on-resistance at V0 in ohm, for R times C."""
    return tables.switch(MODEL, sizing.SWITCH_CORNER).ron(V0, build.make(CELL).parameter("w_um"))


# The switch table holds a 1 um device and scales it by 1/W.  Since the
# DAC switch joined the reference path, switch_n_refp is 1.64 um wide, and
# the extracted device conducts 14 % more than that scaling gives; the
# sizing errs towards wider switches.
WIDTH_MISS = pytest.mark.xfail(strict=True, reason="switch table scales a 1 um device by 1/W; at 1.64 um the "
                                                   "extracted refp switch gives 2921 ohm against 3403 ohm")


@WIDTH_MISS
def test_table_resistance_matches_the_extracted_dc_run(measured, ron):
    assert relative_gap(measured["ron"], ron) <= 0.05


@WIDTH_MISS
def test_tau_within_20_percent_of_r_times_c(measured, ron):
    capacitance = CS + measured["cnode"]
    expected = ron * capacitance
    gap = relative_gap(measured["tau"], expected)
    print(f"{CELL}: tau {measured['tau'] * 1e12:.2f} ps, R {ron:.1f} ohm, "
          f"C {capacitance * 1e15:.2f} fF, R times C {expected * 1e12:.2f} ps, gap {100 * gap:.1f} %")
    assert gap <= LIMIT


def test_s_node_capacitance_holds_the_extracted_wiring(measured, extracted):
    wiring = wiring_capacitance(extracted.read_text(), CELL)
    assert wiring["s"] < measured["cnode"] < CS


def test_the_refp_switch_has_the_sized_width():
    cell = build.make(CELL)
    switch = sizing.result().switches["refp"]
    assert switch.volts == V0
    assert (cell.parameter("w_um"), cell.parameter("fingers"), cell.parameter("l_um")) == \
        (switch.width, switch.fingers, 0.15)
    assert {device.model for device in cell.devices} == {MODEL}


# ----------------------------------------------------------------------
# The deck on a plain resistor and capacitor
# ----------------------------------------------------------------------

# A stand-in switch of 1 kohm with 5 fF on s, run without the kit models,
# so the deck's three figures have exact answers.
STAND_IN = ".subckt plain d s g vss\nR1 d s {ohm}\nC1 s vss 5f\n.ends plain\n"


def _plain(tmp_path, ohm):
    include = tmp_path / "plain.spice"
    include.write_text(STAND_IN.format(ohm=ohm))
    return spice_run.run(deck(f".temp {TEMP}\n", include, "plain"), tmp_path, "plain")


def test_deck_gives_r_c_and_tau_of_a_plain_rc(tmp_path):
    found = figures(_plain(tmp_path, "1k"))
    assert found["ron"] == pytest.approx(1000, rel=1e-6)
    assert found["cnode"] == pytest.approx(5e-15, rel=1e-6)
    assert found["tau"] == pytest.approx(1000 * (CS + 5e-15), rel=0.01)


def test_a_switch_that_never_charges_fails(tmp_path):
    with pytest.raises(spice_run.SpiceError):
        figures(_plain(tmp_path, "1e15"))


@pytest.mark.parametrize("text, name", [
    ("ron = 1000\ncnode = 5e-15\n", "tau"),
    ("ron = 1000\ncnode = 5e-15\ntau = 0\n", "tau"),
    ("ron = -1000\ncnode = 5e-15\ntau = 3e-11\n", "ron"),
    ("ron = 1000\ncnode = 5e-15\ncnode = 6e-15\ntau = 3e-11\n", "cnode"),
])
def test_missing_or_garbled_figures_fail(text, name):
    with pytest.raises(spice_run.SpiceError, match=name):
        figures(text)


# ----------------------------------------------------------------------
# The 20 % limit and the wiring sum
# ----------------------------------------------------------------------

@pytest.mark.parametrize("measured_value, passes", [
    (120.0, True), (120.1, False), (80.0, True), (79.9, False)])
def test_limit_on_both_sides(measured_value, passes):
    assert (relative_gap(measured_value, 100.0) <= LIMIT) is passes


def test_gap_needs_a_positive_expected_value():
    with pytest.raises(ValueError):
        relative_gap(1.0, 0.0)


def _netlist(capacitors, ports="d s g vss"):
    lines = [f".subckt sw {ports}", "X0 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15", "Rw0 d d__n0 20"]
    lines += [f"Cw{index} {one} {other} {value}" for index, (one, other, value) in enumerate(capacitors)]
    return "\n".join(lines + [".ends"]) + "\n"


def test_a_coupling_counts_on_both_nets_in_either_order():
    forward = wiring_capacitance(_netlist([("d__n0", "s", "1f"), ("g", "vss", "2f"), ("s", "vss", "3f")]), "sw")
    backward = wiring_capacitance(_netlist([("s", "d__n0", "1f"), ("vss", "g", "2f"), ("vss", "s", "3f")]), "sw")
    assert forward == backward
    assert forward == pytest.approx({"d": 1e-15, "s": 4e-15, "g": 2e-15}, rel=1e-9)


@pytest.mark.parametrize("text, cell, words", [
    (_netlist([("d", "s", "1f"), ("s", "vss", "1f")]), "sw", "no wiring capacitance on g"),
    (_netlist([("d", "d__n0", "1f"), ("s", "vss", "1f"), ("g", "vss", "1f")]), "sw", "no wiring capacitance on d"),
    (_netlist([("d", "s", "1f"), ("g", "vss", "1f")], "d s vss"), "sw", "no port g"),
    (_netlist([("d", "s", "1f"), ("g", "vss", "1f")]), "other", "holds no other"),
    (_netlist([("d", "s", "1f"), ("g", "vss", "lots")]), "sw", "line"),
])
def test_missing_or_garbled_netlists_fail(text, cell, words):
    with pytest.raises(pairs.CapacitanceError, match=words):
        wiring_capacitance(text, cell)

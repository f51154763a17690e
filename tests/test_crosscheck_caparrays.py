# ----------------------------------------------------------------------
# test_crosscheck_caparrays.py   MIM array figures against an AC simulation
# ----------------------------------------------------------------------
"""The caparrays bench sums the extracted capacitors.  Here ngspice runs
the same extracted arrays at 1 MHz with each net in its role: every bottom
plate in turn is driven with 1 V while the top plates sit at a virtual
ground, which gives each capacitor and its crosstalk into the summing
nodes, and every top plate in turn is driven, which gives the couplings
between summing nodes.  All other ports are held at 0 V through sources
whose currents are read, so every coupling shows.
"""

import math

import pytest

from benches import caparrays
from tests import spice_run

CELLS = list(caparrays.ARRAYS)
FREQUENCY = 1e6

# couplings agree within this much, absolute, besides 1 % of their size
COUPLING_FLOOR = 0.5e-18


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return spice_run.extract(CELLS, tmp_path_factory.mktemp("views"))


@pytest.fixture(scope="module")
def bench(extracted, tmp_path_factory):
    """The bench's printed figures, totals per capacitor and coupling matrix per array."""
    folder = tmp_path_factory.mktemp("caparrays")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in extracted.values()))
    header = folder / "header.spice"
    header.write_text(spice_run.header("tt", []))
    lines = []
    worst = caparrays.run(netlist, header, out=lines.append)
    errors = [float(line.split("=")[1]) for line in lines if line.startswith("ratio_error_pct")]

    circuits = caparrays.read_netlist(netlist.read_text())
    ca, dw = caparrays.model_parameters(header)
    totals, matrices = {}, {}
    for cell, capacitors in caparrays.ARRAYS.items():
        totals[cell] = caparrays.capacitances(circuits[cell], capacitors, ca, dw)
        matrices[cell] = caparrays.coupling_matrix(circuits[cell])
    return worst, dict(zip(CELLS, errors)), totals, matrices


def simulate(paths, folder, extra=()):
    """Short-circuit capacitance matrix per array, {cell: {(driven, held): F}}.

    extra: (cell, net, net, farad) capacitors added to the named array only.
    """
    lines = ["* each net of the extracted MIM arrays driven in turn", spice_run.header("tt", []).rstrip()]
    lines += [f".include {path}" for path in paths.values()]
    for index, (cell, one, other, value) in enumerate(extra):
        lines.append(f".subckt {cell}_planted {' '.join(_ports(cell))}")
        lines.append(f"Xarray {' '.join(_ports(cell))} {cell}")
        lines.append(f"Cplanted{index} {one} {other} {value:.6e}")
        lines.append(f".ends {cell}_planted")
    planted = {cell for cell, *_ in extra}

    probes = []
    for cell in CELLS:
        ports = _ports(cell)
        for driven in ports[:-1]:
            tag = f"{cell[-1]}_{driven}"
            nodes = [f"{tag}_{port}" for port in ports]
            name = f"{cell}_planted" if cell in planted else cell
            lines.append(f"X{tag} {' '.join(nodes)} {name}")
            for port, node in zip(ports, nodes):
                lines.append(f"V{tag}_{port} {node} 0 dc 0 {'ac 1' if port == driven else 'ac 0'}")
                if port != driven:
                    probes.append((cell, driven, port, f"v{tag}_{port}"))

    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for index, (*_, source) in enumerate(probes):
        lines.append(f"let q{index} = imag(i({source})) / (2 * pi * {FREQUENCY:g})")
        lines.append(f'echo "charge_{index} = $&q{index}"')
    lines += [".endc", ".end", ""]
    output = spice_run.run("\n".join(lines), folder, "roles")

    # charge flows into a held node in phase with the drive's derivative, and
    # ngspice counts it positive through the held node's source
    found = {}
    for index, (cell, driven, held, _) in enumerate(probes):
        found.setdefault(cell, {})[(driven, held)] = spice_run.values(output, f"charge_{index}")[0]
    return found


def _ports(cell):
    return [net for top, bottom, _ in caparrays.ARRAYS[cell] for net in (top, bottom)] + ["vss"]


def from_simulation(matrix, cell):
    """(capacitance, own wiring and devices together, coupling) per capacitor and the ratio error."""
    capacitors = caparrays.ARRAYS[cell]
    totals = []
    for top, bottom, _ in capacitors:
        own = matrix[(bottom, top)]
        others = [net for t, b, _ in capacitors if t != top for net in (t, b)]
        coupling = sum(matrix[(plate, other)] for plate in (top, bottom) for other in others)
        totals.append((own, 0.0, coupling))
    return totals, caparrays.ratio_error_pct(totals, [weight for *_, weight in capacitors])


@pytest.fixture(scope="module")
def roles(extracted, tmp_path_factory):
    return simulate(extracted, tmp_path_factory.mktemp("roles"))


def _agree(simulated, bench_value):
    return abs(simulated - bench_value) <= COUPLING_FLOOR + 0.01 * abs(bench_value)


def _disagreements(bench, simulated):
    """Couplings and capacitances where the simulation and the bench part."""
    _, _, totals, matrices = bench
    found = []
    for cell, capacitors in caparrays.ARRAYS.items():
        matrix = simulated[cell]
        for (one, other), value in matrix.items():
            if {one, other} in ({top, bottom} for top, bottom, _ in capacitors):
                continue
            if "vss" in (one, other):
                continue
            printed = matrices[cell].get((one, other), matrices[cell].get((other, one), 0.0))
            if not _agree(value, printed):
                found.append((cell, one, other, value, printed))
        for (top, bottom, _), (device, own, _) in zip(capacitors, totals[cell]):
            if matrix[(bottom, top)] != pytest.approx(device + own, rel=1e-4):
                found.append((cell, top, bottom, matrix[(bottom, top)], device + own))
    return found


# ----------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------

def test_simulated_capacitances_and_couplings_match_the_bench(bench, roles):
    assert _disagreements(bench, roles) == []


def test_simulated_matrix_is_symmetric(roles):
    for cell, matrix in roles.items():
        for (driven, held), value in matrix.items():
            if held != "vss" and (held, driven) in matrix:
                assert value == pytest.approx(matrix[(held, driven)], rel=1e-6, abs=1e-21), (cell, driven, held)


def test_ratio_errors_agree_with_the_simulation(bench, roles):
    worst, errors, _, _ = bench
    for cell in CELLS:
        _, simulated = from_simulation(roles[cell], cell)
        assert abs(simulated - errors[cell]) < 0.002, cell
    assert worst == pytest.approx(max(errors.values()), abs=1e-6)


def test_units_near_their_design_value(roles):
    for cell, capacitors in caparrays.ARRAYS.items():
        top, bottom, weight = capacitors[0]
        units = 2 if cell.endswith("_m") else 1
        assert math.isclose(roles[cell][(bottom, top)] / units, 30.57e-15, rel_tol=0.02), cell


def test_every_coupling_between_capacitors_under_a_percent_of_a_unit(bench):
    _, _, _, matrices = bench
    for cell, capacitors in caparrays.ARRAYS.items():
        plates = {net: top for top, bottom, _ in capacitors for net in (top, bottom)}
        for (one, other), value in matrices[cell].items():
            if one in plates and other in plates and plates[one] != plates[other]:
                assert value < 0.3e-15, (cell, one, other, value)


# ----------------------------------------------------------------------
# Planted couplings the simulation must see
# ----------------------------------------------------------------------

# The extraction of the shielded arrays leaves ta and tb without any
# coupling, so doubling it plants nothing; a coupling of 1 % of a unit
# between the two summing nodes is planted instead, where the bench
# does not see it.
@pytest.mark.parametrize("one, other", [("ta", "tb"), ("ta", "bb")])
def test_a_planted_coupling_between_capacitors_is_seen(bench, extracted, tmp_path, one, other):
    planted = simulate(extracted, tmp_path, [("capmim_array_s", one, other, 0.3e-15)])
    found = _disagreements(bench, planted)
    assert [(cell, tuple(sorted((a, b)))) for cell, a, b, *_ in found] == \
        [("capmim_array_s", tuple(sorted((one, other))))] * 2
    _, error = from_simulation(planted["capmim_array_s"], "capmim_array_s")
    assert error > bench[1]["capmim_array_s"] + 1.0

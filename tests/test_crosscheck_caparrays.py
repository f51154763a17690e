# ----------------------------------------------------------------------
# test_crosscheck_caparrays.py   MIM array ratios against an AC charge transfer
# ----------------------------------------------------------------------
"""The caparrays bench sums the extracted capacitance between each
capacitor's plates.  Here ngspice drives one top plate of the same extracted
array with 1 V at 1 MHz while every other port sits at 0 V, so the bottom
plate is a virtual ground, and the current into it gives the capacitance
that carries charge from plate to plate.
"""

import math

import pytest

from tests import spice_run
from benches import caparrays

CELLS = list(caparrays.ARRAYS)
FREQUENCY = 1e6


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return spice_run.extract(CELLS, tmp_path_factory.mktemp("views"))


@pytest.fixture(scope="module")
def bench(extracted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("caparrays")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in extracted.values()))
    header = folder / "header.spice"
    header.write_text(spice_run.header("tt", []))
    lines = []
    worst = caparrays.run(netlist, header, out=lines.append)
    errors = [float(line.split("=")[1]) for line in lines if line.startswith("ratio_error_pct")]

    # the bench's totals per capacitor, in F
    circuits = caparrays.read_netlist(netlist.read_text())
    ca, dw = caparrays.model_parameters(header)
    totals = {}
    for cell, capacitors in caparrays.ARRAYS.items():
        for (top, bottom, _), (device, coupling) in zip(capacitors, caparrays.capacitances(circuits[cell], capacitors, ca, dw)):
            totals[(cell, top)] = device + coupling
    return worst, dict(zip(CELLS, errors)), totals


@pytest.fixture(scope="module")
def transfer(extracted, tmp_path_factory):
    """Capacitance per (cell, top) from the current into the held bottom plate."""
    lines = ["* charge transfer through the extracted MIM arrays", spice_run.header("tt", []).rstrip()]
    lines += [f".include {path}" for path in extracted.values()]
    probes = []
    for cell, capacitors in caparrays.ARRAYS.items():
        ports = [net for top, bottom, _ in capacitors for net in (top, bottom)] + ["vss"]
        for driven, bottom_of_driven, _ in capacitors:
            tag = f"{cell[-1]}_{driven}"
            nodes = [f"{tag}_{port}" for port in ports]
            lines.append(f"X{tag} {' '.join(nodes)} {cell}")
            for port, node in zip(ports, nodes):
                drive = "ac 1" if port == driven else "ac 0"
                lines.append(f"V{tag}_{port} {node} 0 dc 0 {drive}")
            probes.append((cell, driven, f"v{tag}_{bottom_of_driven}"))
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for index, (_, _, source) in enumerate(probes):
        lines.append(f"let q{index} = imag(i({source})) / (2 * pi * {FREQUENCY:g})")
        lines.append(f"let r{index} = real(i({source})) / (2 * pi * {FREQUENCY:g})")
        lines.append(f'echo "transfer_{index} = $&q{index}"')
        lines.append(f'echo "loss_{index} = $&r{index}"')
    lines += [".endc", ".end", ""]
    output = spice_run.run("\n".join(lines), tmp_path_factory.mktemp("transfer"), "transfer")
    found = {}
    for index, (cell, driven, _) in enumerate(probes):
        found[(cell, driven)] = (spice_run.values(output, f"transfer_{index}")[0],
                                 spice_run.values(output, f"loss_{index}")[0])
    return found


def test_every_capacitor_transfers_its_summed_capacitance(bench, transfer):
    _, _, totals = bench
    for key, (capacitance, loss) in transfer.items():
        # charge flows into the held plate in phase with the drive's derivative
        assert capacitance > 0, key
        assert abs(loss) < 1e-3 * capacitance, key
        assert capacitance == pytest.approx(totals[key], rel=1e-4), key


def test_ratio_errors_agree_with_the_transfer(bench, transfer):
    worst, errors, _ = bench
    for cell, capacitors in caparrays.ARRAYS.items():
        per_weight = [transfer[(cell, top)][0] / weight for top, _, weight in capacitors]
        simulated = 100 * (max(per_weight) / min(per_weight) - 1)
        assert abs(simulated - errors[cell]) < 0.002, cell
    assert worst == pytest.approx(max(errors.values()), abs=1e-6)
    assert worst < 1.0


def test_transferred_ratio_matches_the_design(transfer):
    for cell, capacitors in caparrays.ARRAYS.items():
        reference = transfer[(cell, capacitors[0][0])][0] / capacitors[0][2]
        for top, _, weight in capacitors[1:]:
            assert transfer[(cell, top)][0] / weight == pytest.approx(reference, rel=0.01), (cell, top)
        unit = transfer[(cell, capacitors[0][0])][0] / capacitors[0][2]
        assert math.isclose(unit, 30.3e-15 * (2 if cell.endswith("_m") else 1), rel_tol=0.02), cell

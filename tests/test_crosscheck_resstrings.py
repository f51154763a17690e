# ----------------------------------------------------------------------
# test_crosscheck_resstrings.py   String bench against a hand divider
# ----------------------------------------------------------------------
"""The resstrings bench, run at tt on Magic's extraction of each string,
against a divider that the test solves from the same extracted wiring and
the kit's res_xhigh_po equations (continuous/models_resistors.spice).

The kit model raises a segment's body resistance with the voltage between
the substrate and its r1 terminal, so the lower segments of a string are a
little longer electrically and every tap sits high.  The hand divider keeps
that term; without it every tap would be exact.
"""

import math
import re

import numpy
import pytest

from benches import resstrings
from brasc.netlist import spice
from brasc.primitives.resstring import SEGMENT_KOHM, SIZES
from tests import spice_run

CELLS = {f"resstring_xhigh_{size}": size for size in "sml"}
VDD, TEMP = spice_run.CORNERS["tt"]

# res_xhigh_po at tt: sheet resistance, head, voltage and substrate terms
SHEET = 2000.0
HEAD  = 188.2
BP2, BQ2, BP22, BP23 = -0.1228, 1.304, -0.2874, 0.5252
SUB1, SUB2, SUB3, SUB4, SUB5 = 1.2, 41.26e-3, 8.697e-3, 24.0, 39.86
HEAD_TC = (-4.3e-4, -1.3e-5)
TNOM = 25.0



# ----------------------------------------------------------------------
# Hand divider
# ----------------------------------------------------------------------

def _temperature(tc):
    delta = TEMP - TNOM
    return 1 + tc[0] * delta + tc[1] * delta ** 2


class Segment:
    """One res_xhigh_po instance by the kit's equations, width and length in um."""

    def __init__(self, width, length):
        self.width, self.length = width, length
        weff = width - 0.056 - 0.0672 * max(0.69 - width, 0)
        leff = length - 0.0592
        self.head = HEAD / (weff + 1.41) * _temperature(HEAD_TC)

        # ngspice leaves the temperature coefficients of the kit's
        # expression-valued body resistor unused, so the body keeps its 25 C value
        self.body = SHEET * leff / weff
        self.efac = 1 / leff * (1 + BP22 / width + BP23 * min(0.2, leff - 0.5) * math.log(leff / width))

    def resistance(self, across, sub_to_r1):
        """Terminal resistance with ``across`` volts from r0 to r1."""
        def scale(vsub):
            return SUB1 + SUB2 * math.tanh(SUB3 * (min(2 * vsub, SUB4) + SUB5))
        substrate = scale(sub_to_r1) / scale(0.0)
        total = 2 * self.head + self.body
        for _ in range(50):
            body_volts = abs(across) * (total - 2 * self.head) / total
            voltage = 1 - BP2 + BP2 * math.sqrt(1 + (BQ2 * body_volts * self.efac) ** 2)
            total = 2 * self.head + self.body * voltage * substrate
        return total


def read_extraction(path):
    """Ports, wiring resistors and string segments of one extracted subcircuit."""
    ports, wires, segments = None, [], []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            ports = fields[2:]
        elif head.startswith(".ends") or head.startswith("c"):
            continue
        elif head.startswith("r"):
            wires.append((fields[1], fields[2], spice.number(fields[3])))
        elif head.startswith("x"):
            model = re.fullmatch(r"sky130_fd_pr__res_xhigh_po_(\d)p(\d\d)", fields[4])
            length = re.fullmatch(r"l=(\S+)", fields[5])
            if not model or not length:
                raise ValueError(f"{path}: unexpected device line {line!r}")
            width = int(model.group(1)) + int(model.group(2)) / 100
            segments.append((fields[1], fields[2], fields[3], Segment(width, spice.number(length.group(1)))))
        else:
            raise ValueError(f"{path}: unexpected line {line!r}")
    if ports is None or not segments:
        raise ValueError(f"{path}: no subcircuit with devices")
    return ports, wires, segments


def hand_divider(path, span):
    """Port voltages from n0 at 0 V to n8 at ``span``, and every node's, by nodal analysis."""
    ports, wires, segments = read_extraction(path)
    fixed = {"n0": 0.0, "n8": span, "vss": 0.0}
    nodes = sorted({node for a, b, _ in wires for node in (a, b)}
                   | {node for a, b, s, _ in segments for node in (a, b, s)} | set(ports))
    free = [node for node in nodes if node not in fixed]
    index = {node: position for position, node in enumerate(free)}
    voltage = dict(fixed)
    voltage.update({node: span / 2 for node in free})

    for _ in range(30):
        # wires and the segments as conductances at the last voltages
        branches = [(a, b, 1 / ohms) for a, b, ohms in wires]
        for r0, r1, sub, segment in segments:
            across = voltage[r0] - voltage[r1]
            branches.append((r0, r1, 1 / segment.resistance(across, voltage[sub] - voltage[r1])))
        matrix = numpy.zeros((len(free), len(free)))
        vector = numpy.zeros(len(free))
        for a, b, conductance in branches:
            for one, other in ((a, b), (b, a)):
                if one not in index:
                    continue
                matrix[index[one], index[one]] += conductance
                if other in index:
                    matrix[index[one], index[other]] -= conductance
                else:
                    vector[index[one]] += conductance * fixed[other]
        solution = numpy.linalg.solve(matrix, vector)
        change = max(abs(solution[index[node]] - voltage[node]) for node in free)
        voltage.update({node: solution[index[node]] for node in free})
        if change < 1e-13:
            break
    else:
        raise AssertionError(f"{path}: hand divider did not settle")
    return [voltage[f"n{node}"] for node in range(9)], voltage


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return spice_run.extract(CELLS, tmp_path_factory.mktemp("views"))


@pytest.fixture(scope="module")
def bench(extracted, tmp_path_factory):
    """Node voltages and string current of each string from the bench deck at tt."""
    folder = tmp_path_factory.mktemp("resstrings")
    lines = (spice_run.ROOT / "benches" / "resstrings.sp").read_text().splitlines()
    header = [f".lib {spice_run.LIBRARY} tt", f".temp {TEMP}", f".param vdd={VDD}"]
    header += [f".include {path}" for path in extracted.values()]
    currents = [f'echo "current_{size} = $&i(v{size}8)"' for size in CELLS.values()]
    body = "\n".join(lines[1:]).replace(".endc", "\n".join(currents) + "\n.endc")
    output = spice_run.run(lines[0] + "\n" + "\n".join(header) + "\n" + body + "\n", folder, "resstrings")
    figures = {}
    for cell, size in CELLS.items():
        nodes = resstrings.read_nodes(folder / f"taps_{cell}.txt", size)
        current = -spice_run.values(output, f"current_{size}")[0]
        figures[cell] = (nodes, current)
    return figures


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(CELLS))
def test_tap_voltages_against_hand_divider(extracted, bench, cell):
    hand, _ = hand_divider(extracted[cell], VDD)
    nodes, _ = bench[cell]

    # each tap's signed error, same sign and within 5 % of the hand value
    measured = resstrings.tap_errors(nodes)
    expected = resstrings.tap_errors(hand)
    for tap, (got, want) in enumerate(zip(measured, expected), start=1):
        assert got * want > 0, f"{cell} n{tap}: bench {got:.3e}, hand {want:.3e}"
        assert 0.95 < got / want < 1.05, f"{cell} n{tap}: bench {got:.3e}, hand {want:.3e}"

    # and the bench's figure
    assert resstrings.worst_tap(nodes)[1] == pytest.approx(resstrings.worst_tap(hand)[1], rel=0.05)


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_string_current_against_hand_resistance(extracted, bench, cell):
    _, voltage = hand_divider(extracted[cell], VDD)
    _, current = bench[cell]
    _, wires, segments = read_extraction(extracted[cell])

    # segments and wiring in series from n0 to n8; dummies and the vss mesh carry nothing
    carrying = [(r0, r1, sub, segment) for r0, r1, sub, segment in segments if not r0.startswith("vss")]
    assert len(carrying) == 8
    body = sum(segment.resistance(voltage[r0] - voltage[r1], voltage[sub] - voltage[r1])
               for r0, r1, sub, segment in carrying)
    wiring = sum(ohms for a, b, ohms in wires if not a.startswith("vss") and not b.startswith("vss"))
    assert VDD / current == pytest.approx(body + wiring, rel=0.002)


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_extracted_segments_have_the_drawn_size(extracted, cell):
    # signoff's lvs does not compare resistor bodies, so this case holds them
    string = SIZES[CELLS[cell]]
    _, _, segments = read_extraction(extracted[cell])
    assert len(segments) == 10
    for _, _, _, segment in segments:
        assert segment.width == pytest.approx(string.width / 1000)
        assert segment.length == pytest.approx(string.length / 1000)


@pytest.mark.parametrize("size", "sml")
def test_segment_is_near_its_design_value(size):
    string = SIZES[size]
    segment = Segment(string.width / 1000, string.length / 1000)
    assert segment.resistance(VDD / 8, 0.0) == pytest.approx(1000 * SEGMENT_KOHM, rel=0.01)

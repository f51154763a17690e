# ----------------------------------------------------------------------
# test_crosscheck_caps.py   caps figures against a charge-transfer transient
# ----------------------------------------------------------------------
"""The caps bench solves the phase 2 charge balance from the extracted
capacitances.  Here ngspice moves the charge instead: in each half csout
is joined to sum, an ideal amplifier holds sum near a fixed 0.2 V and
drives out, and the input plates step by +0.25 V and -0.25 V.  The output
steps, corrected for the finite gain, must give the bench's coefficients.
"""

import pytest

from benches import caps
from tests import spice_run

GAIN  = 1e6
STEP  = 0.25                  # V on each input plate, opposite signs
TIGHT = 0.01                  # relative agreement asked for

STOP  = 5e-9                  # s; the step comes at 1 ns


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    paths = spice_run.extract(["capbank"], tmp_path_factory.mktemp("views"), config="signoff/integrator.toml")
    return paths["capbank"]


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    path = tmp_path_factory.mktemp("header") / "header.spice"
    path.write_text(spice_run.header("tt", []))
    return path


def bench_figures(netlist_text, header, planted=()):
    """Terms, coefficients and feedback factors of the bench's own functions.

    planted: (net, net, farad) wiring lines added before the figures are
    worked out; the limit between the halves is not applied here.
    """
    lines = netlist_text.splitlines()
    end = max(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    for index, (one, other, value) in enumerate(planted):
        lines.insert(end, f"Cplanted{index} {one} {other} {value:.6e}")
    ca, dw = caps.caparrays.model_parameters(header)
    circuit = caps.caparrays.read_netlist("\n".join(lines))[caps.CELL]
    parts = caps.capacitance_matrix(circuit, ca, dw)
    terms = caps.balance(parts)
    beta = {}
    for half in caps.HALVES:
        own = caps.nets(half)
        ground = (own["csout"], own["sum"])
        total = sum(caps.towards(parts, ground, net) for net in caps.PORTS if net not in ground)
        beta[half] = caps.towards(parts, ground, own["out"]) / total
    return caps.g1_halves(terms), caps.g1_differential(terms), beta


def simulate(extracted, folder, planted=()):
    """Output steps of both halves, {h: dO_h} in V."""
    lines = ["* charge transfer through the extracted capbank", spice_run.header("tt", []).rstrip(),
             f".include {extracted}"]
    bank = "capbank"
    if planted:
        ports = " ".join(caps.PORTS)
        lines.append(f".subckt capbank_planted {ports}")
        lines.append(f"Xbank {ports} capbank")
        lines += [f"Cplanted{index} {one} {other} {value:.6e}" for index, (one, other, value) in enumerate(planted)]
        lines.append(".ends capbank_planted")
        bank = "capbank_planted"
    lines.append(f"Xbank csin_p csout_p sum_p out_p csin_n csout_n sum_n out_n 0 {bank}")
    lines.append("Vref vref 0 0.2")
    for half, sign in (("p", 1), ("n", -1)):
        lines += [
            f"Vjoin_{half} csout_{half} sum_{half} 0",
            f"E{half} out_{half} 0 vref sum_{half} {GAIN:g}",
            # DC path across Cint for the operating point; its time constant is 0.15 s
            f"Rdc_{half} out_{half} sum_{half} 1e12",
            f"Vin_{half} csin_{half} 0 pwl(0 0.35 1n 0.35 1.02n {0.35 + sign * STEP:.3f})",
        ]
    lines += [".control", "set numdgt=12", f"tran 2p {STOP:g}"]
    for half in caps.HALVES:
        lines.append(f"let out_{half} = v(out_{half})")
        lines.append(f"let step_{half} = out_{half}[length(out_{half}) - 1] - out_{half}[0]")
        lines.append(f"print step_{half}")
    lines += [".endc", ".end", ""]
    output = spice_run.run("\n".join(lines), folder, "charge")
    return {half: spice_run.values(output, f"step_{half}")[0] for half in caps.HALVES}


def from_simulation(steps, beta):
    """Each half's coefficient and the differential one, corrected by 1 + 1/(beta A)."""
    halves = {half: -steps[half] / (STEP if half == "p" else -STEP) * (1 + 1 / (beta[half] * GAIN))
              for half in caps.HALVES}
    beta_diff = (beta["p"] + beta["n"]) / 2
    differential = -(steps["p"] - steps["n"]) / (2 * STEP) * (1 + 1 / (beta_diff * GAIN))
    return halves, differential


# ----------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def printed(extracted, header, tmp_path_factory):
    """The bench's printed figures at tt, as signoff would read them."""
    lines = []
    caps.run(extracted, header, out=lines.append)
    values = {}
    for line in lines:
        if not line.startswith("*"):
            name, value = (word.strip() for word in line.split("="))
            values.setdefault(name, []).append(float(value))
    return values


def test_transient_gives_the_printed_coefficients(extracted, header, printed, tmp_path):
    _, _, beta = bench_figures(extracted.read_text(), header)
    halves, differential = from_simulation(simulate(extracted, tmp_path), beta)
    assert differential == pytest.approx(printed["g1_diff"][0], rel=TIGHT)
    assert [halves["p"], halves["n"]] == pytest.approx(printed["g1"], rel=TIGHT)


def test_feedback_factor_leaves_a_negligible_gain_correction(extracted, header):
    _, _, beta = bench_figures(extracted.read_text(), header)
    for half in caps.HALVES:
        assert 0.5 < beta[half] < 0.9
        assert 1 / (beta[half] * GAIN) < 1e-5


# DR19's case: the coupling moves the n half's charge, and the balance
# the bench solves must move with the simulation, not only its limit fire.
def test_a_planted_coupling_between_halves_moves_both_alike(extracted, header, tmp_path):
    planted = [("csin_p", "sum_n", 2e-15)]
    g1, g1_diff, beta = bench_figures(extracted.read_text(), header, planted)
    halves, differential = from_simulation(simulate(extracted, tmp_path, planted), beta)
    assert g1_diff < 0.196
    assert differential == pytest.approx(g1_diff, rel=TIGHT)
    assert [halves["p"], halves["n"]] == pytest.approx([g1["p"], g1["n"]], rel=TIGHT)
    assert halves["p"] - halves["n"] > 0.01

# ----------------------------------------------------------------------
# test_crosscheck_caps.py   caps figure against the step gain of integrator1
# ----------------------------------------------------------------------
"""The caps bench solves the charge balance of each virtual ground from
the extracted capacitances.  Here the block moves the charge itself: a
transient of integrator1 on the schematic views at tt runs four cycles,
each with a 20 ns phi2 hold, from its own CMFB balance (DR16), with rst
high over the first phase 1 only, since a residue of reset is a fixed
offset that the figure below takes out.  The DAC level is
the same in the last three cycles and the differential input steps between
the last two, so the output step over the input step is g1 with the DAC,
its changes and every fixed offset taken out.  Through the OTA's finite
gain G the step gain is g1 / (1 + 1/(beta G)), with beta the feedback
factor of the phase 2 half circuit, Cint / (Cint + Cs + the input pair's
gate capacitance).  G is the gain deck's centre gain and the gate
capacitance comes from the same operating point.  The corrected step gain
must give the bench's g1_diff on the committed copy of the extracted block
within 1 %.

Two couplings of 2 fF between the halves are planted in turn.  From csin_p
to csout_n it takes input charge off the n half, and the transient must
move with the bench's figure.  From csin_p to sum_n (DR19's case) it adds
charge only when the DAC decision changes, since sum also integrates in
phase 1 while csin goes back to the input; neither the bench's g1 nor the
step gain may then move by more than a tenth of the first shift.

Every cycle is held, the first ones too.  After a normal 4.8 ns phase 2 the
summing node still carries part of its charge into the next phase 1; in a
trial on the extracted block that put 0.5 % into the step gain.
"""

import pytest

from benches import caps
from brasc import sizing
from tests import ota_benches, spice_run
from tests.cases import integrator1_netlists as cases
from tests.cases import mim_netlists

HOLD    = 20.0                        # ns of phi2 in every cycle
INPUTS  = (0.0, 0.4, -0.4, 0.4)       # V, differential input of each cycle
LEVELS  = ("dn", "dp", "dp", "dp")    # DAC select of each cycle
EDGE    = 0.05                        # ns
DELAY   = 0.2                         # ns from phi1 and phi2 to phi1d and phi2d
TIGHT   = 0.01                        # relative agreement asked for

PLANTED = {"top_plate": ("csin_p", "csout_n", 2e-15), "summing_node": ("csin_p", "sum_n", 2e-15)}


def starts(hold=HOLD):
    """Start of each cycle in ns: phase 1 for 4.8 ns, then phi2 from 5 ns for the hold."""
    return [index * (5.0 + hold) for index in range(len(INPUTS))]


def pulses(intervals, shift=0.0):
    """A clock's PWL source text, high over each (start, stop) in ns, 50 ps edges."""
    points = []
    for start, stop in intervals:
        start, stop = start + shift, stop + shift
        points += [(0.0, "{vdd}")] if start <= 0 else [(start - EDGE, "0"), (start, "{vdd}")]
        points += [(stop - EDGE, "{vdd}"), (stop, "0")]
    if points[0][0] > 0:
        points.insert(0, (0.0, "0"))
    return "pwl(" + " ".join(f"{time:g}n {value}" for time, value in points) + ")"


def stepped(values):
    """PWL text of a level that takes values[k] in the middle of each cycle's phase 1."""
    points = [(0.0, values[0])]
    for start, value in zip(starts()[1:], values[1:]):
        points += [(start + 2.0, points[-1][1]), (start + 2.0 + EDGE, value)]
    return "pwl(" + " ".join(f"{time:g}n {value}" for time, value in points) + ")"


def select(name):
    """The DAC select dp or dn; the falling one leads the rising one by 0.1 ns."""
    high = [level == name for level in LEVELS]
    points = [(0.0, high[0])]
    for start, now in zip(starts()[1:], high[1:]):
        if now != points[-1][1]:
            edge = start + 2.0 + (0.1 if now else 0.0)
            points += [(edge, not now), (edge + EDGE, now)]
    return "pwl(" + " ".join(f"{time:g}n {'{vdd}' if value else 0}" for time, value in points) + ")"


def deck(planted=None):
    """Four held cycles of integrator1 on the schematic views at tt, with an optional (net, net, F) coupling."""
    found = sizing.result()
    phase_1 = [(start, start + 4.8) for start in starts()]
    phase_2 = [(start + 5.0, start + 5.0 + HOLD - 0.2) for start in starts()]
    ends = [stop - 0.3 for _, stop in phase_2]
    lines = [
        "* step gain of integrator1 over four held cycles",
        spice_run.header("tt", ["integrator1"]).rstrip(),
        f".param vcmi = {found.vcmi!r}",
        f".param vcmo = {found.vcmo!r}",
        "Vdd    vdd    0      {vdd}",
        "Ibias  vdd    ibias  10u",
        "Vcmi   vcmi   0      {vcmi}",
        "Vcmo   vcmo   0      {vcmo}",
        "Vrefp  vrefp  0      0.6",
        "Vrefn  vrefn  0      0.1",
        f"Vphi1  phi1   0      {pulses(phase_1)}",
        f"Vphi1d phi1d  0      {pulses(phase_1, DELAY)}",
        f"Vphi2  phi2   0      {pulses(phase_2)}",
        f"Vphi2d phi2d  0      {pulses(phase_2, DELAY)}",
        f"Vrst   rst    0      {pulses(phase_1[:1])}",
        f"Vdp    dp     0      {select('dp')}",
        f"Vdn    dn     0      {select('dn')}",
        f"Vid    vid    0      {stepped(INPUTS)}",
        "Binp   vinp   0      V = 0.35 + 0.5 * v(vid)",
        "Binn   vinn   0      V = 0.35 - 0.5 * v(vid)",
        # DR16: vcmfb is set for the run's own output common mode during the
        # operating point only, and let go at 0.5 ns
        "Bset   cmset  0      V = (v(voutp) + v(voutn)) / 2 - {vcmo} + v(xint.vbref)",
        "Shold  cmset  xint.vcmfb  hold  0  swhold",
        "Vhold  hold   0      pwl(0 1 0.5n 1 0.55n 0)",
        ".model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e15",
        "Xint   vinp vinn vrefp vrefn dp dn vcmi vcmo voutp voutn ibias phi1 phi1d phi2 phi2d rst vdd 0 integrator1",
        ".nodeset v(voutp)={vcmo} v(voutn)={vcmo}",
        ".options klu rshunt=1e12",
    ]
    if planted:
        one, other, value = planted
        lines.append(f"Cplanted xint.{one} xint.{other} {value!r}")
    lines += [".control", f"tran 0.1n {ends[-1] + 0.3:g}n", "let vod = v(voutp) - v(voutn)"]
    for index, time in enumerate(ends):
        lines += [f"meas tran out_{index} find vod at={time:g}n"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def held_outputs(folder, planted=None):
    """Differential output at the end of each held phase 2, in V."""
    output = spice_run.run(deck(planted), folder, "held")
    return [spice_run.values(output, f"out_{index}")[0] for index in range(len(INPUTS))]


def step_gain(outputs, inputs=INPUTS, levels=LEVELS):
    """Change of the last cycle's output step over the change of its input.

    The DAC level may not change over the last three cycles, so that
    neither step holds charge from a DAC change.
    """
    if len(set(levels[-3:])) != 1:
        raise ValueError("the last three cycles must share their DAC level")
    if inputs[-1] == inputs[-2]:
        raise ValueError("the input does not step between the last two cycles")
    first, second = outputs[-2] - outputs[-3], outputs[-1] - outputs[-2]
    return (second - first) / (inputs[-1] - inputs[-2])


def corrected(gain_step, beta, amplifier):
    """The step gain with the finite-gain loss 1 / (1 + 1/(beta G)) taken out."""
    if not (beta > 0 and amplifier > 0):
        raise ValueError(f"beta {beta} and G {amplifier} must both be positive")
    return gain_step * (1 + 1 / (beta * amplifier))


def bench_g1_diff(header, planted=None):
    """The bench's differential coefficient on the committed extraction, the limit between the halves not applied."""
    lines = cases.EXTRACTED.read_text().splitlines()
    if planted:
        one, other, value = planted
        lines.insert(lines.index(f".ends {caps.CELL}"), f"Cplanted {one} {other} {value!r}")
    ca, dw = caps.caparrays.model_parameters(header)
    circuit = caps.caparrays.read_netlist("\n".join(lines), caps.TRANSISTORS)[caps.CELL]
    return caps.g1_differential(caps.balance(caps.capacitance_matrix(circuit, ca, dw)))


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def header(tmp_path_factory):
    path = tmp_path_factory.mktemp("header") / "header.spice"
    path.write_text(mim_netlists.header("tt"))
    return path


@pytest.fixture(scope="module")
def feedback(header, tmp_path_factory):
    """G at output 0 V from the gain deck, and beta with the pair's gate capacitance there."""
    folder = tmp_path_factory.mktemp("gain_centre")
    probe = "@m.xota.xpair_a_1.msky130_fd_pr__pfet_01v8[cgg]"
    output = spice_run.bench(ota_benches.BENCHES / "gain.sp", "tt", ["ota"], folder,
                             control=["alter vin dc = $&in_centre", "op", f"let cgg_pair = {probe}", "print cgg_pair"])
    amplifier = 10 ** (spice_run.values(output, "gain_centre_db")[0] / 20)
    gate = spice_run.values(output, "cgg_pair")[0] * ota_benches.fingers("pair_a")
    ca, dw = caps.caparrays.model_parameters(header)
    unit = ca * (mim_netlists.W + dw) * (mim_netlists.L + dw)
    beta = 5 * unit / (6 * unit + gate)
    return beta, amplifier


@pytest.fixture(scope="module")
def step_gains(tmp_path_factory):
    """Step gains of the plain block and of the block with each planted coupling."""
    found = {"plain": step_gain(held_outputs(tmp_path_factory.mktemp("held_plain")))}
    for name, planted in PLANTED.items():
        found[name] = step_gain(held_outputs(tmp_path_factory.mktemp(f"held_{name}"), planted))
    return found


# ----------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------

def test_corrected_step_gain_gives_the_bench_coefficient(step_gains, feedback, header):
    beta, amplifier = feedback
    transient = corrected(step_gains["plain"], beta, amplifier)
    bench = bench_g1_diff(header)
    print(f"step gain {step_gains['plain']:.6f}, beta {beta:.3f}, G {amplifier:.0f}, corrected {transient:.6f}, "
          f"bench g1_diff {bench:.6f}")
    assert transient == pytest.approx(bench, rel=TIGHT)


def test_coupling_into_a_cs_top_plate_moves_both_alike(step_gains, feedback, header):
    beta, amplifier = feedback
    transient = corrected(step_gains["top_plate"], beta, amplifier)
    bench = bench_g1_diff(header, PLANTED["top_plate"])
    shift, expected = step_gains["plain"] - step_gains["top_plate"], bench_g1_diff(header) - bench
    print(f"csin_p to csout_n: corrected step gain {transient:.6f}, bench g1_diff {bench:.6f}, "
          f"shifts {shift:.6f} and {expected:.6f}")
    assert bench < 0.196
    assert transient == pytest.approx(bench, rel=TIGHT)
    assert shift == pytest.approx(expected, rel=0.05)


# DR19's case: the bench fails it on the limit between the halves, but its
# charge comes with DAC changes, so neither figure may read it as a g1 loss.
def test_coupling_into_a_summing_node_moves_neither(step_gains, feedback, header):
    beta, amplifier = feedback
    transient = corrected(step_gains["summing_node"], beta, amplifier)
    bench = bench_g1_diff(header, PLANTED["summing_node"])
    top_plate = step_gains["plain"] - step_gains["top_plate"]
    shift = step_gains["plain"] - step_gains["summing_node"]
    print(f"csin_p to sum_n: corrected step gain {transient:.6f}, bench g1_diff {bench:.6f}, shift {shift:.6f}")
    assert transient == pytest.approx(bench, rel=TIGHT)
    assert bench == pytest.approx(bench_g1_diff(header), abs=1e-9)
    assert abs(shift) < 0.1 * top_plate


def test_feedback_factor_leaves_a_small_gain_correction(feedback):
    beta, amplifier = feedback
    assert 0.5 < beta < 0.9
    assert 1 / (beta * amplifier) < 0.01


# ----------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------

def test_step_gain_of_ideal_outputs():
    # g1 (vin - vdac) per cycle: dn is -0.5 V, dp +0.5 V
    outputs = [0.1]
    for vin, vdac in ((0.4, 0.5), (-0.4, 0.5), (0.4, 0.5)):
        outputs.append(outputs[-1] + 0.2 * (vin - vdac))
    assert step_gain(outputs) == pytest.approx(0.2, rel=1e-12)


def test_step_gain_takes_out_a_fixed_offset_per_cycle():
    outputs = [0.1 + 0.003, 0.08 + 0.006, -0.1 + 0.009, -0.12 + 0.012]
    assert step_gain(outputs) == pytest.approx(0.2, rel=1e-12)


@pytest.mark.parametrize("inputs, levels", [((0.0, 0.4, -0.4, -0.4), LEVELS),
                                            (INPUTS, ("dn", "dp", "dp", "dn")), (INPUTS, ("dn", "dn", "dp", "dp"))])
def test_step_gain_without_a_clean_step_fails(inputs, levels):
    with pytest.raises(ValueError):
        step_gain([0.1, 0.08, -0.1, -0.12], inputs, levels)


@pytest.mark.parametrize("beta, amplifier", [(0.0, 700.0), (0.67, 0.0), (-0.5, 700.0)])
def test_correction_with_no_loop_fails(beta, amplifier):
    with pytest.raises(ValueError):
        corrected(0.2, beta, amplifier)


@pytest.mark.parametrize("measured, passes", [(0.2 * 1.0099, True), (0.2 * 1.0101, False),
                                               (0.2 * 0.9901, True), (0.2 * 0.9899, False)])
def test_agreement_limit_on_both_sides(measured, passes):
    assert (measured == pytest.approx(0.2, rel=TIGHT)) is passes


def test_correction_of_a_known_loop():
    assert corrected(0.2 / (1 + 1 / 500), 0.5, 1000) == pytest.approx(0.2, rel=1e-12)


def test_clock_sources_follow_the_plan():
    # phi1 high for 4.8 ns from each start, phi2 from 5 ns for the hold less 0.2 ns
    assert pulses([(0.0, 4.8), (25.0, 29.8)]) == \
        "pwl(0n {vdd} 4.75n {vdd} 4.8n 0 24.95n 0 25n {vdd} 29.75n {vdd} 29.8n 0)"
    assert pulses([(5.0, 24.8)], DELAY) == "pwl(0n 0 5.15n 0 5.2n {vdd} 24.95n {vdd} 25n 0)"
    assert select("dn") == "pwl(0n {vdd} 27n {vdd} 27.05n 0)"
    assert select("dp") == "pwl(0n 0 27.1n 0 27.15n {vdd})"
    assert stepped(INPUTS) == "pwl(0n 0.0 27n 0.0 27.05n 0.4 52n 0.4 52.05n -0.4 77n -0.4 77.05n 0.4)"

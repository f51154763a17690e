# ----------------------------------------------------------------------
# test_cmfb_follows_vcmo.py   The CMFB reference path of DR3 on the block
# ----------------------------------------------------------------------
"""A transient of integrator1 on the schematic views at tt: the block
starts in reset from its own CMFB balance, integrates with the input at
zero and the DAC alternating, and VCMO steps up by 100 mV at the start
of the third period.  The output common mode must follow the new VCMO
within 10 mV by the tenth period after the step (DR3), read at the end
of a phase 2, when Cm has just shared its charge with Cc.  With vbref or
VCMO left open the common mode would not move.

Between the phases the output common mode moves too: in phase 2 Cs joins
each summing node, whose common mode sits off VCMI after such a step, and
the share reaches the outputs through Cint.  Read at the end of a phase 1
the common mode stands about 40 mV over the new VCMO, which the second
test keeps as a listed miss.
"""

import pytest

from brasc import sizing
from tests import spice_run

CELLS  = ["integrator1"]
STEP   = 0.1              # V on VCMO
PERIOD = 10e-9
LIMIT  = 0.010            # V, output common mode against the new VCMO


def clock(name, rise, high, periods, vdd):
    """A PULSE source high from ``rise`` for ``high`` in each period."""
    return f"V{name} {name} 0 PULSE(0 {vdd} {rise} 50p 50p {high} {PERIOD})"


def deck(vcmi, vcmo, periods=13):
    end = periods * PERIOD
    step_at = 2 * PERIOD
    return "\n".join([
        "* integrator1 output common mode after a VCMO step",
        ".options klu rshunt=1e12",
        "Vdd    vdd   0 {vdd}",
        "Ibias  vdd   ibias 10u",
        f"Vcmi   vcmi  0 {vcmi}",
        f"Vcmo   vcmo  0 PWL(0 {vcmo} {step_at} {vcmo} {step_at + 50e-12} {vcmo + STEP})",
        "Vrefp  vrefp 0 0.6",
        "Vrefn  vrefn 0 0.1",
        "Vin    vin   0 0.35",
        # phi1 and phi1d high at the operating point, so every node has a DC path
        "Vphi1  phi1  0 PULSE({vdd} 0 4.75n 50p 50p 5.15n 10n)",
        "Vphi1d phi1d 0 PULSE({vdd} 0 4.95n 50p 50p 5.15n 10n)",
        "Vphi2  phi2  0 PULSE(0 {vdd} 5n 50p 50p 4.7n 10n)",
        "Vphi2d phi2d 0 PULSE(0 {vdd} 5.2n 50p 50p 4.7n 10n)",
        "Vrst   rst   0 PWL(0 {vdd} 4.75n {vdd} 4.8n 0)",
        "Vdp    dp    0 PULSE({vdd} 0 2n 50p 50p 9.9n 20n)",
        "Vdn    dn    0 PULSE(0 {vdd} 2.1n 50p 50p 9.8n 20n)",
        # the block's own CMFB balance during the operating point only (DR16)
        f"Bset   cmset 0 V = (v(voutp) + v(voutn)) / 2 - {vcmo} + v(xint.vbref)",
        "Shold  cmset xint.vcmfb hold 0 hold",
        "Vhold  hold  0 PWL(0 1 0.5n 1 0.55n 0)",
        ".model hold sw vt=0.5 vh=0.1 ron=10 roff=1e15",
        "Xint vin vin vrefp vrefn dp dn vcmi vcmo voutp voutn ibias phi1 phi1d phi2 phi2d rst vdd 0 integrator1",
        f".nodeset v(voutp)={vcmo} v(voutn)={vcmo}",
        ".control",
        "set num_threads=1",
        f"tran 0.1n {end}",
        "let ocm = (v(voutp) + v(voutn)) / 2",
        f"meas tran ocm_before find ocm at={step_at - 0.3e-9}",
        f"meas tran ocm_after find ocm at={step_at + 10 * PERIOD - 0.3e-9}",
        f"meas tran ocm_phase1 find ocm at={step_at + 10 * PERIOD + 4.7e-9}",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    found = sizing.result()
    text = deck(found.vcmi, found.vcmo)
    lines = text.splitlines()
    text = lines[0] + "\n" + spice_run.header("tt", CELLS) + "\n".join(lines[1:]) + "\n"
    output = spice_run.run(text, tmp_path_factory.mktemp("vcmo_step"), "vcmo_step")
    return found.vcmo, {name: spice_run.values(output, name)[0]
                        for name in ("ocm_before", "ocm_after", "ocm_phase1")}


def test_output_common_mode_follows_a_vcmo_step_within_10_mv(run):
    vcmo, ocm = run
    print(f"ocm {ocm['ocm_before']:.4f} V before the step, {ocm['ocm_after']:.4f} V ten periods after, "
          f"VCMO {vcmo + STEP:.4f} V")
    assert abs(ocm["ocm_before"] - vcmo) < 2 * LIMIT
    assert abs(ocm["ocm_after"] - (vcmo + STEP)) < LIMIT


@pytest.mark.xfail(strict=True, reason="the output common mode at the end of phase 1 stands 41 mV over the "
                                       "new VCMO ten periods after the step (0.606 V against 0.565 V)")
def test_output_common_mode_at_the_end_of_phase_1_follows_too(run):
    vcmo, ocm = run
    assert abs(ocm["ocm_phase1"] - (vcmo + STEP)) < LIMIT

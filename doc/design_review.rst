..
   -----------------------------------------------------------------------
   design_review.rst   Plan review findings and the tests that close them
   -----------------------------------------------------------------------

=====================================
BRASC Design Review Findings
=====================================

1. Scope
========

This table follows the findings of the plan's design review (the project's
"Design Review of the Plan", findings DR1 to DR11) and the cases of the
"Cases from a second review of the plan" (cases 1 to 4, here C1 to C4). Each row gives the failing case in
short, its severity, the fix the project carries, the test or run that must show
the fix, and whether that test exists in the repository today. A test that
belongs to a later part of the work says so.

2. First review, DR1 to DR11
============================

The first review found four blockers, six serious findings and one minor one.
The table below keeps them in the review's order.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 24 24 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Test exists
   * - DR1
     - Input common mode of 0.45 V leaves the PMOS tail no headroom; the pair's
       source rises above the supply at ss, -40 C.
     - blocker
     - VCMI becomes a sizing output near 0.2 V; the sizing code holds
       VDDmin - VCMI - abs(Vgs,pair) - Vdsat,tail at 0.1 V or more at ss 85 C,
       ss -40 C and ff 85 C at 1.62 V; the pair's well is tied to its source.
     - Headroom table of the sizing report per corner; operating point of the
       extracted ``ota`` at ss, -40 C, 1.62 V with tail Vsd - Vdsat of 50 mV or
       more, in the corner-crossings report.
     - No. The sizing code and ``ota`` come with the Release 2 work. The well
       tie to the source is drawn now in ``diffpair_cc`` (see C4).
   * - DR2
     - Reset across Cint parks the OTA inputs at VCMO and starves the tail in
       the first integrate phase.
     - blocker
     - Differential reset (output to output, input to input) while the inputs
       are held at VCMI.
     - Settle run from reset release with the 0.9 V step in the first integrate
       phase, at ss and at the ss -40 C crossing, virtual-ground common mode
       within 20 mV of VCMI at each phi2 fall.
     - No. Belongs to ``integrator1``. C1 below shows the plan's reset still
       lacks a DC path for the inputs.
   * - DR3
     - The CMFB reference ``vbref`` was connected to nothing, yet LVS matched.
     - blocker
     - ``ota`` gains the output port ``vbref``, wired to ``cmfb_sc.vbref``
       inside ``integrator1``.
     - ``integrator1`` transient at tt with VCMO stepped from 0.55 V to 0.65 V,
       output common mode within 10 mV by the tenth period; netgen report shows
       one net on both pins.
     - No. Belongs to ``ota``, ``cmfb_sc`` and ``integrator1``.
   * - DR4
     - The locked files made signoff fail on the plan's own path (a
       stretch-only configuration; wildcard rows missing).
     - blocker
     - ``buffer.limits.toml`` holds the binding row dc_error; the locked pending
       list holds ``NAME:faults:*`` and ``NAME:spec:*/schematic``.
     - A project with the locked files and drawn cells runs to SIGNOFF OPEN with
       the lock check passing.
     - Yes, in part. ``make test`` runs ``signoff run signoff/primitives.toml``
       on every CI run and ends SIGNOFF OPEN. In the working tree beside the
       shared lock the ``lock`` check passes; a clone with no lock beside it
       reports that check not applicable. The buffer configuration comes with
       Release 3.
   * - DR5
     - NMOS switches do not conduct near 0.75 V at ss (20 kohm at 85 C,
       73 kohm at -40 C for W 1 um).
     - serious
     - DAC levels 0.10 V and 0.60 V, input common mode 0.35 V; each switch
       sized from the kit's on-resistance at its own node at ss, -40 C,
       1.62 V; nfet_01v8_lvt where nfet_01v8 cannot, with the reason recorded.
     - Settle bench at the ss -40 C crossing with the 0.9 V step; output
       common-mode error after 12 periods.
     - No. Belongs to ``switch_n`` and the sizing code.
   * - DR6
     - AC benches have no DC operating point at the floating CMFB and input
       nodes.
     - serious
     - DC-only bias through 1 GH inductors or 1 Tohm resistors; the deck
       prints its operating point and voids the run when the output common mode
       is more than 10 mV off VCMO.
     - pytest case on the printed operating point (outputs within 20 mV of
       VCMO, inputs within 20 mV of VCMI); pm_deg within 5 degrees of the
       ringing cross-check at tt and ss.
     - No. Belongs to the ``loop`` bench.
   * - DR7
     - The mismatch bench took gain and settling from different devices.
     - serious
     - G is measured inside the ``integrator1`` transient from phi2 holds.
     - At tt without mismatch, transient G within 10 % of the ``gain`` bench;
       one seed run twice gives the same G.
     - No. Belongs to the ``mc`` bench. C3 below refines where G is taken.
   * - DR8
     - Single-pole sizing and its cross-check are off by about three times.
     - serious
     - Two-pole settling of equations 5.25 to 5.28 over the real window and the
       slew condition of equation 6.2 with a 1.4 times current margin.
     - pytest case at tt holding the settle bench within 1.5 times of the
       estimate.
     - No. Belongs to the sizing code and the ``settle`` bench.
   * - DR9
     - The planted fault "input-pair W quartered" can pass unseen.
     - serious
     - The sizing code predicts the figure under this fault and under the
       cascode-L fault; an unseen fault stays listed with its figure.
     - ``signoff run signoff/integrator.toml --only faults``, figure under the
       fault within 25 % of the prediction.
     - No. Belongs to the sizing code and the integrator faults.
   * - DR10
     - The CI time budget did not hold the integrator's transients.
     - serious
     - Transient decks under 30 s and other decks under 20 s at tt; the
       integrator run within 25 minutes on 2 cores; pytest simulations within
       8 minutes.
     - pytest case failing when the times listed in ``doc/bench_times.rst`` sum
       past 25 minutes on 2 cores; CI prints each ``signoff run``'s time.
     - In part. ``make test`` prints the elapsed time of each ``signoff run``.
       The bench-time list comes with the first benches.
   * - DR11
     - Twelve periods could not hold the settling holds and CMFB start-up.
     - minor
     - Transient decks start from ``.ic`` values taken from a 30-period run;
       clocks stop during holds.
     - Each transient deck prints the output common-mode error at the first
       integrate edge (under 5 mV); error_pct agrees with a 30-period run at tt
       within 0.1 %.
     - No. Belongs to the transient benches.

3. Second review, C1 to C4
==========================

The second review read the plan and the specification without simulating.
Each case below held for the plan as written. The table gives the project's
reading of it, the rule that the part must keep when it is built, and its
state. The locked pending list takes no new rows other than ``tool:`` rows, so
an open case stays on the list under the existing row of the part it belongs
to.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - No.
     - Case
     - Rule for the part
     - State
   * - C1
     - In phase 1 Cs is away from the OTA, so the OTA inputs have no DC path.
       A reset that shorts outputs and inputs removes only differential charge,
       and from an uncharged Cint the inputs follow the outputs near 0.55 V,
       which the PMOS pair cannot hold at 1.62 V. No bench toggles ``rst``.
     - ``integrator1`` has reset switches from each OTA input to VCMI as well
       as the differential shorts. Reset lasts a stated number of whole periods,
       clocks run during it, and it is released at the start of phase 1. A
       transient check resets from an uncharged Cint and from a 0.3 V
       differential output and holds both common modes and a zero differential
       output at release.
     - Not built yet. Open under ``unbuilt:cell:integrator1``.
   * - C2
     - At the corner crossings only the shortest bench runs. For the
       integrator that is ``caps``, which sums netlist capacitance and does not
       depend on supply or temperature, so settling at ss, -40 C goes unchecked.
     - At every listed crossing the corner-crossings report runs ``gain``,
       ``settle`` and ``loop`` and holds each figure to its binding limit.
     - Not built yet. Open under ``unbuilt:report:corner_crossings``.
   * - C3
     - The ``mc`` bench takes G as the slope between holds at -0.3, 0 and
       +0.3 V, an average over each half of the range. With a local gain of
       260 at zero falling to 170 (44.6 dB) at 0.3 V and inverse gain rising
       with the square of the output, the slope from 0 to 0.3 V is 221
       (46.9 dB), so a failing sample counts as met. The arithmetic was
       repeated here and gives the same figures.
     - The ``mc`` bench takes local slopes between holds at 0.27 V and 0.30 V
       of each sign as well as about zero, and compares the least with 46 dB.
     - Not built yet. Open under ``integrator:spec:mc_yield``.
   * - C4
     - The well ring of the PMOS pair must sit on the pair's source to avoid
       body effect, yet the ring rule asked for a supply ring in every well.
       An ngspice operating point of one side of the medium pair (pfet_01v8,
       4 x 1 um / 0.5 um, 5 uA, gate at 0.2 V, ss, -40 C, 1.62 V) gives a
       source-gate voltage of 1.155 V with the well on the source and 1.203 V
       with the well on the supply, so a supply-tied well spends 48 mV of the
       0.1 V window.
     - ``diffpair_cc`` is PMOS, its n-well ring sits on the source net ``s``
       and a separate p+ ring on ``vss`` surrounds the well. Each ring records
       its net in the cell description, and the ring check compares the ring
       with that declared net.
     - Fixed. The cells are drawn this way, clean in LVS, and held by
       ``tests/test_cells.py``. The ring check ``brasc.rings`` compares every
       ring with the net its cell declares and passes the pairs, and
       ``tests/test_rings.py`` holds a well ring labelled with another net
       failing.

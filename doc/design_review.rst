..
   -----------------------------------------------------------------------
   design_review.rst   Plan review findings and the tests that close them
   -----------------------------------------------------------------------

=====================================
BRASC Design Review Findings
=====================================

1. Scope
========

This table follows the findings of the plan's design review, "Design Review
of the Plan", findings DR1 to DR11 of its first round and DR12 to DR20 of its
second round. Each row gives the failing case in short, its severity, the
fix the project carries, the test or run that must show the fix, and whether
that test exists in the repository today. A test that belongs to a part not
built yet says so, and the finding stays open on ``signoff/pending`` under
the row of that part, because the locked list takes no new rows other than
``tool:`` rows.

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
     - In part. Section 7 of ``doc/sizing.rst`` gives the tail edge at every
       corner and crossing, and ``tests/test_sizing.py`` fails a margin of
       0.099 V and passes 0.101 V. ``tests/test_ota_headroom.py`` takes the
       operating point of the extracted ``ota`` at ss, -40 C, 1.62 V and
       holds the tail at 50 mV or more (84 mV in the run given in section 4.3
       of ``doc/integrator.rst``). The pair's well is tied to its source in
       ``diffpair_cc`` and in ``ota`` (see DR15). Section 6 of
       ``doc/corner_crossings.rst`` gives the same operating point on the
       ``ota`` that the crossing run extracted: 83.6 mV of tail margin.
   * - DR2
     - Reset across Cint parks the OTA inputs at VCMO and starves the tail in
       the first integrate phase.
     - blocker
     - Differential reset (output to output, input to input) while the inputs
       are held at VCMI.
     - Settle run from reset release with the 0.9 V step in the first integrate
       phase, at ss and at the ss -40 C crossing, virtual-ground common mode
       within 20 mV of VCMI at each phi2 fall.
     - Yes. ``benches/release.sp`` holds ``rst`` for N_RST periods from a
       0.3 V output and puts the 0.9 V step in the first integrate phase
       after the release; at ss and ss -40 C the summing nodes' common mode
       lies within 3.7 mV of VCMI at each of twelve phi2 falls (section 7
       of ``doc/corner_crossings.rst``). ``benches/settle.sp`` prints the
       same at its measured falls, 9 to 18 mV over VCMI at tt, ss and ff.
   * - DR3
     - The CMFB reference ``vbref`` was connected to nothing, yet LVS matched.
     - blocker
     - ``ota`` gains the output port ``vbref``, wired to ``cmfb_sc.vbref``
       inside ``integrator1``.
     - ``integrator1`` transient at tt with VCMO stepped from 0.55 V to 0.65 V,
       output common mode within 10 mV by the tenth period; netgen report shows
       one net on both pins.
     - Yes. ``integrator1`` joins ``ota.vbref`` and ``cmfb_sc.vbref`` on one
       net, which LVS of the block matches, and
       ``tests/test_integrator_cells.py`` finds the two pins on that net in
       the view. ``tests/test_cmfb_follows_vcmo.py`` steps VCMO by 100 mV
       at tt on the schematic views: ten periods later the output common
       mode at the end of phase 2 lies 7 mV from the new VCMO. At the end
       of phase 1 it lies 41 mV over it, a strict xfail listed there.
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
     - In part. ``brasc.sizing`` sizes every switch from the switch table at
       its own node at ss, -40 C, 1.62 V (section 2 of ``doc/sizing.rst``);
       the CMFB switches at vbref and at the outputs become nfet_01v8_lvt with
       the reason given. ``tests/test_crosscheck_switch.py`` holds the
       extracted ``switch_n_refp`` charging Cs at 0.6 V within 20 % of the
       table's R times C. At the ss -40 C crossing the settle bench's 0.9 V
       step settles to 0.68 %, and in the release run the output common mode
       lies 3.5 mV from VCMO after 12 periods (sections 4 and 7 of
       ``doc/corner_crossings.rst``).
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
     - Yes. ``benches/loop.sp`` biases ``vcmfb`` and both summing nodes
       through 1 GH inductors, prints its operating point and voids the run
       past 10 mV (``tests/test_loop_bench.py`` holds 9 mV and 11 mV either
       way). ``tests/test_crosscheck_loop.py`` holds the printed outputs
       within 20 mV of VCMO and the inputs within 20 mV of VCMI at tt, and
       the ringing margin of ``benches/ringing.sp`` within 5 degrees of
       pm_deg at tt and ss, both on the schematic views. The ringing deck
       biases through 1 H inductors, because 1 GH ones stalled its
       transient. The ``psrr`` deck and the ``noise`` bench's deck bias the
       same nodes the same way in the integrate arrangement, and void the
       run past 10 mV on the output common mode or 20 mV on a summing node;
       ``tests/test_psrr_bench.py`` and ``tests/test_noise_bench.py`` hold
       their printed operating points to 20 mV on the schematic views at
       tt.
   * - DR7
     - The mismatch bench took gain and settling from different devices.
     - serious
     - G is measured inside the ``integrator1`` transient from phi2 holds.
     - At tt without mismatch, transient G within 10 % of the ``gain`` bench;
       one seed run twice gives the same G.
     - Yes. ``benches/mc.sp`` reads G from 20 ns phi2 holds inside the
       ``integrator1`` transient that also gives the sample's settling
       error. ``tests/test_mc_bench.py`` runs one mismatch seed twice on
       the schematic views at tt and gets the same G; the comparison with
       the ``gain`` bench is under DR14.
   * - DR8
     - Single-pole sizing and its cross-check are off by about three times.
     - serious
     - Two-pole settling of equations 5.25 to 5.28 over the real window and the
       slew condition of equation 6.2 with a 1.4 times current margin.
     - pytest case at tt holding the settle bench within 1.5 times of the
       estimate.
     - In part. ``brasc.sizing`` integrates the slew-limited two-pole half
       circuit, with the right-half-plane zero, over the 4.4 ns window, and
       gives equation 6.2 with its 1.4 margin, which the design does not meet
       (section 4 of ``doc/sizing.rst``). ``tests/test_crosscheck_sizing.py``
       holds the estimate against an ngspice macro-model of the same half
       circuit. The settle bench on the extracted ``integrator1`` settles
       faster than the estimate (2.4 % at ss against 4.4 %): the estimate is
       1.8 to 2.1 times the simulated error at tt and ss and 1.3 times at ff; on the schematic
       views, where ``tests/test_crosscheck_settle.py`` runs it, the block
       settles almost fully, and that cross-check is a strict xfail.
   * - DR9
     - The planted fault "input-pair W quartered" can pass unseen.
     - serious
     - The sizing code predicts the figure under this fault and under the
       cascode-L fault; an unseen fault stays listed with its figure.
     - ``signoff run signoff/integrator.toml --only faults``, figure under the
       fault within 25 % of the prediction.
     - In part. Section 11 of ``doc/sizing.rst`` predicts both faults at tt,
       ss and ff. ``cascode_l_minimum`` is planted and fails ``spec:dc_gain``
       in ``signoff run signoff/integrator.toml``; its figures are in section
       11.4 of ``doc/integrator.rst``, within 25 % of the prediction.
       ``input_pair_w_quartered`` is planted and fails
       ``spec:settling_error`` at every corner, with 7.24, 11.64 and 4.59 %
       at tt, ss and ff against predictions of 12.54, 18.35 and 7.21 %: 36 to
       42 % under the prediction, outside the 25 % asked, as the extracted
       block settles better than the estimate without the fault too (DR8).
       A listed miss.
   * - DR10
     - The CI time budget did not hold the integrator's transients.
     - serious
     - Transient decks under 30 s and other decks under 20 s at tt; the
       integrator run within 25 minutes on 2 cores; pytest simulations within
       8 minutes.
     - pytest case failing when the times listed in ``doc/bench_times.rst`` sum
       past 25 minutes on 2 cores; CI prints each ``signoff run``'s time.
     - Yes, and missed. ``make test`` prints the elapsed time of each
       ``signoff run``. ``doc/bench_times.rst`` lists each deck's time in the
       integrator's run on a clean clone pinned to two cores, and
       ``tests/test_bench_times.py`` sums them: the run of ``ab2917f`` took
       2147 s and the listed times come to 2278 s against 1500 s, kept as
       strict xfails. The 40 mismatch transients take 1124 s of it. The
       transient decks take 35 to 71 s on one core against the 30 s asked,
       the gain deck 148 to 159 s, and the ``isd`` bench's gain sweep 111 s
       at ff. pytest took 762 s in an unpinned CI run of the same commit
       against 8 minutes, and 636 s in the last CI run pinned to two cores,
       of ``2365f77``, which took 2369 s of its 60 minutes.
   * - DR11
     - Twelve periods could not hold the settling holds and CMFB start-up.
     - minor
     - Transient decks start from ``.ic`` values taken from a 30-period run;
       clocks stop during holds.
     - Each transient deck prints the output common-mode error at the first
       integrate edge (under 5 mV); error_pct agrees with a 30-period run at tt
       within 0.1 %.
     - Replaced by DR16. No deck starts from committed ``.ic`` values; each
       transient deck sets its own CMFB balance during the operating point.

3. Second review, DR12 to DR20
==============================

The second round came when Release 2's reset, capacitor bank, mismatch bench,
crossings and ring rule changed. It holds one blocker and eight serious
findings, listed below in the review's order. Only DR15 and DR20 concern
parts of Release 1; DR19 has a Release 1 counterpart in the MIM arrays.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 24 24 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Test exists
   * - DR12
     - In phase 1 Cs is on its sampling side, so the OTA inputs have no DC
       path. A reset that only shorts inputs and outputs removes differential
       charge alone; from an uncharged Cint the inputs follow the outputs near
       0.55 V and the PMOS pair's tail starves at 1.62 V. No bench toggled
       ``rst``.
     - blocker
     - Reset switches from each OTA input to VCMI besides the differential
       shorts; reset length and release phase defined in the plan's section
       6.1; a ``reset`` bench.
     - The ``reset`` bench from uncharged Cint and from a 0.3 V differential
       output, at tt, ss and ff and at ss -40 C.
     - In part. ``benches/reset.sp`` asserts ``rst`` for N_RST periods from
       power-up and from a 0.3 V differential output and prints the three
       figures at the release edge. The power-up start is not ready by then,
       and the output common mode misses 5 mV from both starts, so the two
       common-mode rows print as stretch rows and
       ``unbuilt:case:reset_release`` stays listed (section 9 of
       ``doc/integrator.rst``).
   * - DR13
     - The corner crossings ran only the shortest bench, ``caps``, whose g1
       does not move with supply or temperature, so an integrator that
       settles to 6 % at ss -40 C would pass.
     - serious
     - ``gain``, ``settle`` and ``loop`` at every crossing, each held to its
       binding limit, from ``signoff/integrator_crossings.toml``.
     - ``doc/corner_crossings.rst`` with the commands and figures.
     - Yes. ``signoff/integrator_crossings.toml`` adds ss -40 C, ff 85 C at
       1.62 V, ss with low R and C and ff with high R and C, and ``signoff
       sim`` runs ``gain``, ``settle``, ``loop`` and ``reset`` there. Every
       binding row holds at every crossing; the least gain is 47.84 dB at ss
       with low R and C and the worst settling 2.60 % there
       (``doc/corner_crossings.rst``, section 4).
   * - DR14
     - The mismatch bench took G as the slope over half the output range. A
       sample with local gain 260 at zero and 170 (44.6 dB) at 0.3 V has a
       slope of 221 (46.9 dB), so ``mc`` would count a failing sample as met.
     - serious
     - G from neighbouring holds at 0.27 V and 0.30 V of each sign and about
       zero; the least is compared with 46 dB.
     - At tt without mismatch, each transient G within 10 % of the local
       slope of ``gain`` at the same output.
     - In part. ``benches/mc.sp`` takes G from neighbouring holds at 0.27 V
       and 0.30 V of each sign and about zero and compares the least with
       46 dB; with a stand-in whose gain is 250 on one side and 400 on the
       other it reads 250 in both orders (``tests/test_mc_bench.py``). On
       the schematic views at tt the transient G lies within 10 % of the
       ``gain`` deck's local slope about zero and at -0.285 V, but reads 656
       against 492 at +0.285 V, where the two holds end 7 mV apart in output
       common mode; that case is a strict xfail. Taken at each hold's own
       common mode, the gain deck's chord agrees within 10 % for all three
       pairs.
   * - DR15
     - A supply-tied n+ ring in the input pair's well would short the common
       source to VDD, and a well on VDD costs 48 mV of source-gate voltage at
       ss -40 C, 1.62 V.
     - serious, fixed in Release 1
     - ``diffpair_cc`` is PMOS with its well ring on ``s`` inside a p+ ring on
       ``vss``; each ring records its net and position in the cell
       description, and the ring check compares the layout with both.
     - The ring check and LVS of ``diffpair_cc_{s,m,l}``.
     - Yes. ``signoff run signoff/primitives.toml`` passes LVS of the three
       pairs, ``python3 -m brasc.rings`` passes them in ``make test``, and
       ``tests/test_rings.py`` fails a well ring labelled with another net.
   * - DR16
     - Committed start values are wrong for every mismatch sample. A sample's
       loads need their own gate voltage, so the output common mode starts
       about 8.8 mV sigma off and about 15 of 40 samples would fail a 5 mV
       start check on a design that meets gain and settling.
     - serious
     - Each transient starts from its own CMFB balance, set by a bench source
       during the operating point only; the start check compares with the
       same run's settled common mode; the sizing report carries 3 sigma of
       the CMFB offset in the swing.
     - ``mc`` for the first five seeds at ss, common mode at the first
       integrate edge and at the last phase 2 within 1 mV.
     - In part. ``settle``, ``supply`` and ``reset`` start from the block's own
       CMFB balance, set by a bench source during the operating point only.
       ``settle`` prints the output common mode just before the first and
       the last integrate edge: they differ by 2.8 to 6.3 mV on the
       extracted block, over the 1 mV the finding asks, so the deck prints
       the drift and voids nothing. ``mc`` prints the same for every sample:
       18.4, 7.9, 11.4, 9.2 and 16.4 mV for the first five seeds at ss, and
       4.4 to 20.2 mV over all 40, against 1 mV (section 10 of
       ``doc/integrator.rst``). The sizing report does not yet carry
       3 sigma of the CMFB offset in the swing; the mismatch run puts that
       sigma at 3.3 mV, against 51 mV of room beyond the swing in section 7
       of ``doc/sizing.rst``.
   * - DR17
     - The loop opposes the reset discharge, so Cint's differential voltage
       decays with tau = Cint ((Rs/2)(1 + gm Rin) + Rin), 2.8 ns for 8.3 kohm
       switches and 200 uS. One phase 1 leaves 57 mV of a 0.3 V start, about
       28 LSB, and no row bounded it.
     - serious
     - The sizing code sizes the reset switches and the reset length together
       at ss -40 C for at most 1 mV left; the ``reset`` figures get the
       project's own limits (1 mV differential, 5 mV on each common mode).
     - ``reset`` at ss -40 C from a 0.3 V start below 1 mV, and within 30 %
       of the tau estimate.
     - In part. ``tests/test_crosscheck_reset.py`` fits the decay of a 0.3 V
       start on the schematic views at tt: 1.19 ns against the hand value
       of 1.19 ns. On the extracted block the decay is slower than the hand
       value, 1.8 ns at tt and 4.1 ns at ss; after N_RST periods the residue
       from a 0.3 V start is 0.32 mV at tt, 0.70 mV at ss and 0.18 mV at ff,
       and the project's row ``reset_diff`` (1 mV) is binding.
       At ss -40 C the residue is 0.74 mV, and the fitted decay 3.81 ns
       against the hand value of 1.31 ns, outside the 30 % asked
       (``doc/corner_crossings.rst``, section 8): a listed miss. The
       common-mode rows wait for the output common mode (DR12).
   * - DR18
     - The VCMI window has a second edge at the pair's drain. At ss -40 C,
       1.62 V with 1.17 V of source-gate voltage the tail edge puts VCMI at
       0.22 V at most and the pair edge at 0.22 V plus the cascode gate
       voltage at least, so the window is closed.
     - serious
     - The sizing code checks both edges at every corner and crossing and
       places VCMI between them; the cascodes sit in wells on their own
       sources, at a lower current density, with gates near ``vss``; margins
       of 0.1 V at the corners and 0.05 V at the crossings.
     - Operating point of the extracted ``ota`` at ss -40 C, 1.62 V, inputs at
       VCMI and VCMI - 0.16 V, printing the margins of tail and pair.
     - Yes. ``brasc.sizing`` checks both edges at every corner and crossing
       and places VCMI between them (section 7 of ``doc/sizing.rst``);
       ``tests/test_sizing.py`` fails 0.099 V and passes 0.101 V on each
       edge. ``tests/test_ota_headroom.py`` prints the margins of the
       extracted ``ota`` at ss -40 C, 1.62 V with the inputs at VCMI and at
       VCMI - 0.16 V, holds them within 30 mV of the sizing's edges, and
       holds the move between the two within 20 mV of 0.16 V. At the lower
       input the pair keeps 18 mV (section 4.3 of ``doc/integrator.rst``).
   * - DR19
     - The ``caps`` bench summed each capacitor's own terminals only, so 2 fF
       from one half's input plate to the other half's summing node, and its
       mirror, make the real coefficient 0.187 while 0.200 is printed.
     - serious
     - ``caps`` counts every extracted capacitance among the nets that carry
       the charge, prints the differential coefficient with the couplings,
       and fails any coupling between the halves above 0.3 fF.
     - A copy of the extracted ``capbank`` netlist in ``tests/cases/`` with
       2 fF from one half's input plate to the other half's summing node must
       fail.
     - Yes, with a changed reading. ``benches/caps.py`` now runs on the
       extracted ``integrator1``. A transient of the block showed that 2 fF
       from ``csin_p`` to ``sum_n`` leaves g1 alone: the summing node is held
       in both phases, so over a cycle that coupling carries only the change
       of the DAC level. A coupling into the other half's Cs top plate does
       move g1 (0.193 for 2 fF). The bench therefore solves the balance with
       the input plates reaching the Cs top plates only, prints every
       coupling between the halves, and fails those that move charge into a
       summing node or Cs top plate above 0.3 fF, the DR19 case among them.
       ``tests/test_caps.py`` fails the committed copy with 2 fF from
       ``csin_p`` to ``sum_n``, and ``tests/test_crosscheck_caps.py`` holds
       the corrected step gain of a transient within 1 % of the bench.
   * - DR20
     - Every primitive inside the OTA has its own closed ring, so deleting one
       side of the OTA's outer p+ ring left every device enclosed, no ring
       open and a supply ring present, and the ring check passed.
     - serious
     - Each cell declares its rings with position, implant and net; the check
       fails a declared ring that is not closed in the GDS, whatever else
       encloses the devices.
     - The fault patch on ``ota`` and on ``integrator1`` fails the ring check
       and names the outer ring.
     - Yes. ``brasc.rings`` checks every declared ring at its position,
       and ``tests/test_rings.py`` deletes a side of the outer ring of every
       built cell, and a side of the smallest ring of every cell with more
       than one, and requires the check to name that ring. The fault on
       ``diffpair_cc_m`` in ``signoff/primitives.toml`` is caught by that
       message. ``ota_guard_ring_segment_deleted`` in
       ``signoff/integrator.toml`` deletes the left side of the outer ring of
       ``ota`` and is caught by the message naming that ring, and
       ``integrator1_guard_ring_segment_deleted`` does the same on the outer
       ring of ``integrator1``.

..
   -----------------------------------------------------------------------
   corner_crossings.rst   First integrator at the corner crossings
   -----------------------------------------------------------------------

==================================================
BRASC Release 2 First Integrator Corner Crossings
==================================================

1. Scope
========

The first integrator is signed off at tt, ss and ff. Once it passed there,
it was run once more, outside CI, at the four crossings that the supply and
temperature ranges allow (BRASC Architecture, section 7, and finding DR13
of the design review). The benches are those whose figures move with supply
and temperature: ``gain``, ``settle`` and ``loop``, and ``reset`` with the
project's reset rows. Each figure is held to its binding limit. The report
also gives the operating-point margins of DR1 and DR18, the release from
reset of DR2 and DR5, and the reset decay of DR17, at the crossings those
findings name.

Every binding row is met at every crossing. Two results miss what the
design review asks, and section 9 lists them with the stretch rows that
miss.

2. Corners
==========

``signoff/integrator_crossings.toml`` includes the locked limits of the
integrator first, then the integrator's own configuration, so the cells,
benches and reset rows are those of the sign-off. It adds the four corners
below. A supply and temperature crossing keeps the passives of its device
corner, and a passive crossing keeps the supply and temperature of its
device corner. ss_cold and ff_hot are the sizing's names for the first two.

.. list-table::
   :header-rows: 1
   :widths: 22 16 18 22 22

   * - Corner
     - Devices
     - Supply V
     - Temperature C
     - R and C
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
   * - ff_hot
     - ff
     - 1.62
     - 85
     - low
   * - ss_low_rc
     - ss
     - 1.62
     - 85
     - low
   * - ff_high_rc
     - ff
     - 1.98
     - -40
     - high

The configuration also names the ``release`` bench of section 7, which no
row of the specification reads. ``tests/test_crossings.py`` runs
``signoff validate`` on the configuration, holds the four corners to the
table, and checks that the locked limits come first.

3. Runs
=======

The figures of sections 4, 5 and 7 come from two commands, run from the
project's root at commit ``cd6f9da``. signoff extracted every cell itself
from the built layouts, with wire resistance, and simulated the extracted
netlists.

::

   signoff sim signoff/integrator_crossings.toml gain settle loop reset \
       --corner ss_cold,ff_hot,ss_low_rc,ff_high_rc -j 3 \
       --out build/signoff/integrator_crossings/crossings
   signoff sim signoff/integrator_crossings.toml release --corner ss,ss_cold -j 2 \
       --out build/signoff/integrator_crossings/release

Both runs used the uncommitted ``signoff/integrator_crossings.toml``, and the
second also the uncommitted ``benches/release.sp``. During the second run
``signoff/integrator.toml`` carried an uncommitted ``mc`` bench and one more
fault entry; neither takes part in a ``release`` run. Sections 6, 7 and 8
also use scratch runs on the netlists and decks of these commands, each
named where its figures stand.

The wall times below are per deck, on one core each. A full sign-off run
and its mismatch samples shared the 8 cores at the time, with a load
average near 8, so they stand above the times of an idle machine.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Bench
     - ss_cold s
     - ff_hot s
     - ss_low_rc s
     - ff_high_rc s
   * - gain
     - 156
     - 150
     - 140
     - 155
   * - settle
     - 39
     - 35
     - 41
     - 34
   * - loop
     - 16
     - 17
     - 16
     - 17
   * - reset
     - 49
     - 52
     - 51
     - 58

The ``release`` deck took 86 s at ss and 85 s at ss_cold. The first command
took 6 min 17 s of wall time and 17.3 min of processor time, extraction
included, and the second 93 s.

4. Binding rows
===============

The table gives each binding row at each crossing. The supply row is bound
at tt alone, and g1 does not move with supply or temperature, so neither
is run here.

.. list-table::
   :header-rows: 1
   :widths: 20 14 13 13 13 13 14

   * - Row
     - Limit
     - ss_cold
     - ff_hot
     - ss_low_rc
     - ff_high_rc
     - Worst
   * - dc_gain, dB
     - at least 46
     - 56.98
     - 49.02
     - 47.84
     - 55.75
     - ss_low_rc
   * - settling_error, %
     - at most 4
     - 0.78
     - 2.14
     - 2.60
     - 0.66
     - ss_low_rc
   * - phase_margin, deg
     - at least 45
     - 70.62
     - 72.43
     - 72.51
     - 70.58
     - ff_high_rc
   * - reset_diff, mV
     - at most 1
     - 0.74
     - 0.33
     - 0.74
     - 0.19
     - ss_cold

The least gain at ss_low_rc equals the 47.84 dB at ss that the integrator
datasheet gives in section 11, since the passives do not move a DC figure. At ff_hot the gain is 49.02 dB against the 54.1 dB
end gain that the sizing report predicts there (section 8); at ss_cold it is
56.98 dB against 58.6 dB.

The settling errors split by step as below, in %. The sizing report's
two-pole estimate is 1.58 and 1.69 at ss_cold, and 3.37 and 3.54 at ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Step
     - ss_cold
     - ff_hot
     - ss_low_rc
     - ff_high_rc
   * - 0.3 V
     - 0.78
     - 2.14
     - 2.60
     - 0.66
   * - 0.9 V
     - 0.68
     - 1.78
     - 2.33
     - 0.34

In the same runs the summing nodes' common mode at each measured phi2 fall
lies 8.7 to 15.1 mV over VCMI, within the 20 mV of DR2. The output common
mode before the first and the last measured integrate edge differs by
4.6 mV at ss_cold, 2.2 mV at ff_hot, 2.3 mV at ss_low_rc and 7.5 mV at
ff_high_rc, against the 1 mV of DR16; the deck prints this drift and voids
nothing, as at the three corners. The loop's operating point held the
outputs within 0.17 mV of VCMO at every crossing.

5. Reset rows
=============

The reset bench prints the three figures below at the release of ``rst``,
from power-up and from a 0.3 V output, in mV. The differential row is
binding; the two common-mode rows are stretch rows.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure, start
     - ss_cold
     - ff_hot
     - ss_low_rc
     - ff_high_rc
   * - diff, power-up
     - 0.03
     - 0.08
     - 0.06
     - 0.01
   * - diff, 0.3 V
     - 0.74
     - 0.33
     - 0.74
     - 0.19
   * - ocm, power-up
     - 254.7
     - 220.0
     - 235.9
     - 251.9
   * - ocm, 0.3 V
     - 12.5
     - 17.4
     - 16.4
     - 19.0
   * - icm, power-up
     - 0.20
     - 4.04
     - 6.27
     - 0.62
   * - icm, 0.3 V
     - 0.32
     - 0.36
     - 0.42
     - 0.42

The differential residue stays under 1 mV from both starts. The output
common mode misses 5 mV from both starts at every crossing, for the reasons
the integrator datasheet gives in section 9: after power-up the bias
generator and the CMFB are not ready within N_RST periods, and from the
0.3 V start the SC CMFB settles 12 to 19 mV over VCMO. The input common
mode misses 5 mV after power-up at ss_low_rc, with 6.27 mV.

6. Headroom at ss_cold
======================

DR1 and DR18 ask for the operating point of the extracted ``ota`` at ss,
-40 C and 1.62 V, with the inputs at VCMI and at VCMI - 0.16 V. The margins
come from the ``margins`` function of ``tests/test_ota_headroom.py``, called
in a scratch run on the ``ota`` netlist that the first command of section 3
extracted. Each is source-drain voltage less Vdsat of one finger, in mV;
the sizing column gives the ss_cold edges of the sizing report (section 7).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Inputs
     - Tail mV
     - Pair mV
     - Sizing tail, pair mV
   * - VCMI, 0.195 V
     - 83.6
     - 173.1
     - 102.2, 166.7
   * - VCMI - 0.16 V, 0.035 V
     - 236.2
     - 15.8
     - none

The tail keeps 83.6 mV at VCMI, over the 50 mV of DR1, and both margins at
VCMI exceed the 50 mV that the sizing holds at a crossing. With the inputs
0.16 V lower the pair keeps 15.8 mV; DR18 sets no limit there.

7. Release from reset
=====================

DR2 and DR5 ask for a settle run that starts at the release of reset with
the 0.9 V step in the first integrate phase, at ss and at ss_cold.
``benches/release.sp`` starts as the charged run of the reset bench: the
operating point holds the outputs 0.3 V apart and the summing nodes at
VCMI, with the CMFB balance of DR16, and ``rst`` rises with the second
phase 1 and spans N_RST = 9 periods. The input stays at +0.4 V
differential. The first phi2 after the release has ``dn`` high, so it
carries the 0.9 V step, and is held for 50 ns with the clocks stopped; its
error is read as the settle bench reads it. Eleven ordinary periods follow,
each with ``dp`` high and a step of -0.1 V. The deck prints the summing
nodes' common mode against VCMI at each of the twelve phi2 falls, the
first read where the held phi2 would have fallen, and the output common
mode against VCMO at the twelfth fall. The loads on each output are those
of the settle bench.

The table gives the figures of the second command of section 3.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - ss
     - ss_cold
   * - output held when ``rst`` rises, mV
     - 298.7
     - 299.1
   * - differential residue at the release, mV
     - 0.94
     - 0.92
   * - settling error of the 0.9 V step, %
     - 2.33
     - 0.73
   * - summing nodes' common mode at the twelve falls, mV from VCMI
     - -3.4 to 3.7
     - -3.6 to 3.2
   * - output common-mode error at the twelfth fall, mV
     - 2.8
     - 3.5

The summing nodes stay within 3.7 mV of VCMI at every fall, inside the
20 mV of DR2. At ss_cold the step taken in the first integrate phase
settles to 0.73 %, against 0.68 % for the settle bench's 0.9 V step at the
same corner in section 4. After 12 periods
the output common mode lies 2.8 mV from VCMO at ss and 3.5 mV at ss_cold.

The residue at the release, 0.94 mV at ss, stands above the 0.70 mV of the
reset bench at ss, which runs with no differential input. A scratch run of
the same deck at ss with the input at zero (``step`` set to 0.5 in a copy
of the deck that signoff wrote) left 0.71 mV, so the 0.4 V input held
during the reset adds about 0.23 mV. Its later figures are not used, since
that input drives the output out of range within the twelve periods.

8. Reset decay at ss_cold
=========================

DR17 asks for the reset from a 0.3 V start at ss_cold to leave less than
1 mV, and for its decay to lie within 30 % of the time constant of the
sizing report (section 9), tau = Cint ((Rs/2)(1 + gm Rin) + Rin),
1.307 ns at ss_cold. A scratch copy of the reset deck that the first
command ran at ss_cold, with ``wrdata`` added for the differential output,
gives the waveform. ``fitted_tau`` of ``tests/test_crosscheck_reset.py``
fits it over the first phase 1 of the reset, from 0.5 ns after ``rst``
rises to the end of that phase, as that test fits the schematic run at tt.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - residue at the release, from 0.3 V
     - 0.74 mV
   * - fitted time constant
     - 3.81 ns
   * - hand value of the sizing report
     - 1.31 ns
   * - ratio
     - 2.92

The residue is met. The decay is 2.9 times slower than the hand value,
outside the 30 % of DR17; the integrator datasheet reports the same on the
extracted block at tt and ss (section 9). The differential output at the end
of each phase 1 of the reset is 64.0, 5.16, 1.02 and 0.74 mV for the first
four, and stays between 0.73 and 0.75 mV after that, so the residue is set
by what the switches leave, not by the length of the reset.

9. Misses and open items
========================

No binding row misses at a crossing. The following do not meet what the
design review or a stretch row asks.

- DR17: the reset decay at ss_cold has a time constant of 3.81 ns against
  the hand value of 1.31 ns, a ratio of 2.92 against the 30 % allowed.
- reset_ocm, a stretch row: 220 to 255 mV after power-up and 12.5 to
  19.0 mV from the 0.3 V start, against 5 mV.
- reset_icm, a stretch row: 6.27 mV after power-up at ss_low_rc, against
  5 mV.
- DR16: the output common-mode drift of the settle bench is 2.2 to 7.5 mV
  against 1 mV, printed without a row.

The smallest margins against binding rows are the release residue, 0.94 mV
of the 1 mV of reset_diff at ss with the largest input held during the
reset, and the gain at ss_low_rc, 1.84 dB over its row.

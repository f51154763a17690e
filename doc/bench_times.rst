..
   -----------------------------------------------------------------------
   bench_times.rst   Measured run times of the integrator sign-off
   -----------------------------------------------------------------------

==========================================
BRASC Integrator Sign-off Run Times
==========================================

1. Run
======

The times below come from the integrator's sign-off on a clean clone of
commit ``ab2917f``, pinned to two cores as CI has them:

::

   git clone -q . /tmp/clean13p
   cd /tmp/clean13p && time taskset -c 0,1 sh -c 'make fresh && signoff run signoff/integrator.toml'

It ran on this 8-core machine with other processes kept off cores 0 and 1,
while ``.ci/run`` on another clean clone of the same commit ran on the
other six, and it ended SIGNOFF PASS. Each deck's time is the span from the
deck that signoff writes into its run folder to the last line of its log,
one core each; a command bench's is the span from the header that signoff
writes to the end of the command's log. That CI run passed with
``make test`` at 1816 s, pytest 762 s, the primitives' sign-off 35 s and
the integrator's 1005 s, unpinned. The last CI run pinned to two cores,
of commit ``2365f77``, took 2369 s of its 60 minutes.

2. Decks
========

Each row gives one bench at one corner, the number of runs and their
seconds on one core. The mismatch bench's 40 samples took 46 to 66 s each,
56 s at the median.

.. csv-table::
   :header: "Bench", "Corner", "Runs", "Seconds"
   :widths: 30 20 20 30

   gain, tt, 1, 159
   gain, ss, 1, 148
   gain, ff, 1, 156
   loop, tt, 1, 20
   loop, ss, 1, 20
   loop, ff, 1, 19
   settle, tt, 1, 35
   settle, ss, 1, 38
   settle, ff, 1, 37
   supply, tt, 1, 53
   reset, tt, 1, 57
   reset, ss, 1, 71
   reset, ff, 1, 64
   psrr, tt, 1, 2
   psrr, ss, 1, 2
   psrr, ff, 1, 20
   noise, tt, 1, 13
   noise, ss, 1, 13
   noise, ff, 1, 12
   isd, tt, 1, 41
   isd, ss, 1, 34
   isd, ff, 1, 111
   caps, "tt, ss, ff", 3, 0
   mc, ss, 40, 2248

The ``noise``, ``psrr`` and ``isd`` benches add 248 s on one core. The
``isd`` bench's gain sweep took 111 s at ff against 34 to 41 s at tt and ss,
and the ``psrr`` deck 20 s at ff against 2 s, both on operating points that
converge slowly at ff. The decks add up to 3373 s on one core, 1686 s on two. The gain deck is
the slowest of the others: under signoff's ``ngbehavior=hsa`` a run takes
3.2 times the Newton iterations it takes without it (166 s against 47 s at
ss on one core, in scratch runs of the deck signoff wrote). A sweep of 120
steps in place of 240 took about two thirds of the time and moved the least
gain at ss by 0.003 dB, but its stand-in tests then missed their
tolerances, so the deck keeps 240 steps.

3. Other steps
==============

The steps that are not decks of the specification are given in wall
seconds on the two cores, as signoff printed them. The faults step runs
each fault's own build, checks and decks; ``cascode_l_minimum`` took
378 s of it, three faulted gain runs in turn,
``input_pair_w_quartered`` 116 s and the others 7 to 10 s each.

.. csv-table::
   :header: "Step", "Seconds"
   :widths: 50 50

   rebuilt, 0
   lef, 1
   drc, 8
   lvs, 8
   pex, 164
   faults, 411

4. Budget
=========

The whole run took 2147 s on the two cores. That time includes ``make
fresh``. DR10 of the design review asks
for 25 minutes, 1500 s; the listed steps and half the deck seconds come to
2278 s. Both miss, and ``tests/test_bench_times.py`` keeps the two checks
as strict xfails. The 40 mismatch samples alone take 1124 s of the two
cores: the extracted block holds about 17,000 resistors, and each transient
of 191 ns takes about 2,500 time points at about 7,300 Newton iterations.
In scratch runs of the deck at ss, gear integration took 11 % less time,
and a bound of 1 ns on the time step 61 % less but moved the settling error
from 2.36 % to 2.01 %; the bench keeps the settle bench's trapezoidal
integration and 0.1 ns bound.

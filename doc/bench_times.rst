..
   -----------------------------------------------------------------------
   bench_times.rst   Measured run times of the integrator sign-off
   -----------------------------------------------------------------------

==========================================
BRASC Integrator Sign-off Run Times
==========================================

1. Run
======

The times below come from the CI run of commit ``2365f77`` on a clean clone,
pinned to two cores as CI has them:

::

   git clone -q . /tmp/clean
   cd /tmp/clean && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

It ran on this 8-core machine with other processes kept off cores 0 and 1,
and ended with ``rc`` 0 after ``make test`` took 2369 s: pytest 636 s,
the primitives' sign-off 54 s and the integrator's 1666 s, which ended
SIGNOFF PASS. Each deck's time is the span from the deck that signoff
writes into its run folder to the last line of its log, one core each.

2. Decks
========

Each row gives one bench at one corner, the number of runs and their
seconds on one core. The mismatch bench's 40 samples took 39 to 62 s each,
50 s at the median.

.. csv-table::
   :header: "Bench", "Corner", "Runs", "Seconds"
   :widths: 30 20 20 30

   gain, tt, 1, 98
   gain, ss, 1, 85
   gain, ff, 1, 96
   loop, tt, 1, 24
   loop, ss, 1, 23
   loop, ff, 1, 24
   settle, tt, 1, 32
   settle, ss, 1, 30
   settle, ff, 1, 36
   supply, tt, 1, 50
   reset, tt, 1, 49
   reset, ss, 1, 53
   reset, ff, 1, 55
   caps, "tt, ss, ff", 3, 0
   mc, ss, 40, 2002

The decks add up to 2657 s on one core, 1328 s on two. The gain deck is the
slowest of the others: under signoff's ``ngbehavior=hsa`` a run takes 3.2
times the Newton iterations it takes without it (166 s against 47 s for the
240-step deck at ss on one core, in scratch runs of the deck signoff wrote).
Its sweep went from 240 to 120 steps for this reason, which moved the least
gain at ss by 0.003 dB in a scratch run.

3. Other steps
==============

The steps that are not decks of the specification are given in wall
seconds on the two cores, as signoff printed them. The faults step runs
each fault's own build, checks and decks; ``cascode_l_minimum`` took 266 s
of it, three faulted gain runs in turn, ``input_pair_w_quartered`` 113 s
and the others 8 to 11 s each.

.. csv-table::
   :header: "Step", "Seconds"
   :widths: 50 50

   rebuilt, 0
   lef, 1
   drc, 9
   lvs, 8
   pex, 15
   faults, 300

4. Budget
=========

The whole run took 1666 s on the two cores. DR10 of the design review asks
for 25 minutes, 1500 s; the listed steps and half the deck seconds come to
1662 s. Both miss, and ``tests/test_bench_times.py`` keeps the two checks
as strict xfails. The 40 mismatch samples alone take 1001 s of the two
cores: the extracted block holds about 17,000 resistors, and each transient
of 191 ns takes about 2,500 time points at about 7,300 Newton iterations.
In scratch runs of the deck at ss, gear integration took 11 % less time,
and a bound of 1 ns on the time step 61 % less but moved the settling error
from 2.36 % to 2.01 %; the bench keeps the settle bench's trapezoidal
integration and 0.1 ns bound. The whole CI run, 2369 s, stays within its
60 minutes.

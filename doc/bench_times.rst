..
   -----------------------------------------------------------------------
   bench_times.rst   Measured run times of the integrator sign-off
   -----------------------------------------------------------------------

==========================================
BRASC Integrator Sign-off Run Times
==========================================

1. Run
======

The times below come from one run of the integrator's sign-off pinned to two
cores, as CI has them:

::

   taskset -c 0,1 signoff run signoff/integrator.toml

It ran on the working tree of commit ``cd6f9da`` with the ``mc`` bench, the
``input_pair_w_quartered`` fault and the plot lines of the gain and settle
decks added, before the gain deck's sweep went from 240 to 120 steps, on
this 8-core machine with other processes kept off cores 0 and 1. It ended
SIGNOFF PASS. Each deck's time is the span from the deck that signoff
writes into its run folder to the last line of its log, one core each.

2. Decks
========

Each row gives one bench at one corner, the number of runs and their
seconds on one core. The mismatch bench's 40 samples took 39 to 71 s each,
52 s at the median.

.. csv-table::
   :header: "Bench", "Corner", "Runs", "Seconds"
   :widths: 30 20 20 30

   gain, tt, 1, 153
   gain, ss, 1, 137
   gain, ff, 1, 150
   loop, tt, 1, 16
   loop, ss, 1, 15
   loop, ff, 1, 16
   settle, tt, 1, 30
   settle, ss, 1, 32
   settle, ff, 1, 34
   supply, tt, 1, 37
   reset, tt, 1, 61
   reset, ss, 1, 53
   reset, ff, 1, 56
   caps, "tt, ss, ff", 3, 0
   mc, ss, 40, 2074

The decks add up to 2864 s on one core, 1432 s on two. The gain deck is the
slowest of the others: under signoff's ``ngbehavior=hsa`` the same run
takes 3.2 times the Newton iterations it takes without it (166 s against
47 s for ``gain`` at ss on one core, in a scratch run of the deck signoff
wrote).

3. Other steps
==============

The steps that are not decks of the specification are given in wall
seconds on the two cores, as signoff printed them. The faults step runs
each fault's own build, checks and decks; ``cascode_l_minimum`` took 387 s
of it, three faulted gain runs in turn, ``input_pair_w_quartered`` 120 s
and the others 6 to 13 s each.

.. csv-table::
   :header: "Step", "Seconds"
   :widths: 50 50

   lock, 0
   rebuilt, 0
   lef, 1
   drc, 8
   lvs, 8
   pex, 149
   faults, 425

4. Budget
=========

The whole run took 1893 s on the two cores. DR10 of the design review asks
for 25 minutes, 1500 s; the listed steps and half the deck seconds come to
2023 s. Both miss, and ``tests/test_bench_times.py`` keeps the two checks
as strict xfails. The 40 mismatch samples alone take 1037 s of the two
cores: the extracted block holds about 17,000 resistors, and each transient
of 191 ns takes about 2,500 time points at about 7,300 Newton iterations.
In scratch runs of the deck at ss, gear integration took 11 % less time,
and a bound of 1 ns on the time step 61 % less but moved the settling error
from 2.36 % to 2.01 %; the bench keeps the settle bench's trapezoidal
integration and 0.1 ns bound.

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
commit ``ff8b761``, pinned to two cores as CI has them:

::

   git clone -q . /tmp/clean3
   cd /tmp/clean3 && taskset -c 0,1 sh -c 'make fresh && signoff run signoff/integrator.toml'

It ran on this 8-core machine with other processes kept off cores 0 and 1,
while another clean clone's CI ran on the other six, and ended SIGNOFF
PASS. Each deck's time is the span from the deck that
signoff writes into its run folder to the last line of its log, one core
each. The whole CI run of commit ``2365f77``, pinned the same way, took
2369 s of its 60 minutes: pytest 636 s, the primitives' sign-off 54 s and
the integrator's 1666 s, with the gain deck at 120 steps then.

2. Decks
========

Each row gives one bench at one corner, the number of runs and their
seconds on one core. The mismatch bench's 40 samples took 42 to 64 s each,
51 s at the median.

.. csv-table::
   :header: "Bench", "Corner", "Runs", "Seconds"
   :widths: 30 20 20 30

   gain, tt, 1, 156
   gain, ss, 1, 142
   gain, ff, 1, 150
   loop, tt, 1, 17
   loop, ss, 1, 18
   loop, ff, 1, 17
   settle, tt, 1, 31
   settle, ss, 1, 32
   settle, ff, 1, 33
   supply, tt, 1, 41
   reset, tt, 1, 51
   reset, ss, 1, 55
   reset, ff, 1, 56
   caps, "tt, ss, ff", 3, 0
   mc, ss, 40, 2094

The decks add up to 2893 s on one core, 1446 s on two. The gain deck is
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
376 s of it, three faulted gain runs in turn,
``input_pair_w_quartered`` 112 s and the others 6 to 12 s each.

.. csv-table::
   :header: "Step", "Seconds"
   :widths: 50 50

   rebuilt, 0
   lef, 0
   drc, 10
   lvs, 9
   pex, 156
   faults, 414

4. Budget
=========

The whole run took 1894 s on the two cores. DR10 of the design review asks
for 25 minutes, 1500 s; the listed steps and half the deck seconds come to
2036 s. Both miss, and ``tests/test_bench_times.py`` keeps the two checks
as strict xfails. The 40 mismatch samples alone take 1047 s of the two
cores: the extracted block holds about 17,000 resistors, and each transient
of 191 ns takes about 2,500 time points at about 7,300 Newton iterations.
In scratch runs of the deck at ss, gear integration took 11 % less time,
and a bound of 1 ns on the time step 61 % less but moved the settling error
from 2.36 % to 2.01 %; the bench keeps the settle bench's trapezoidal
integration and 0.1 ns bound.

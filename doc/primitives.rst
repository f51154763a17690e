..
   -----------------------------------------------------------------------
   primitives.rst   Release 1 primitive library datasheet
   -----------------------------------------------------------------------

==================================
BRASC Release 1 Primitives
==================================

1. Design
=========

Every primitive is one frozen cell description in ``brasc/primitives/``. The
GDS, the SPICE subcircuit and the LEF abstract are written from it by
``make``, so the three views cannot disagree. Transistors are drawn as rows of
vertical poly fingers on one diffusion strip. Each finger is one kit device in
the SPICE view, dummies included, because the kit's nfet_01v8 and pfet_01v8
wrappers scale the corner threshold shift with the width of each instance. A
netlist that merged fingers into one wide device would simulate a different
corner shift from the one Magic extracts.

Source and drain straps run up in met1 to met2 rails above the row, and gate
straps run down to met2 rails below it. All straps of one kind have the same
length, whichever rail they land on, so the devices that must match also see
matching wiring. Ports are labelled on their met2 rail or on the met1 of their
ring, in the top cell.

Every cell carries a closed p+ tap ring on ``vss`` with licon, li1, mcon and
met1 on all four sides. A p-channel row sits in its own n-well, which carries
a closed n+ tap ring of its own, and the p+ ring surrounds the well.

2. Cells
========

The cells drawn so far are listed below with their ports in SPICE order.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Cell
     - Ports
     - Content
   * - ``mirror_ncas_{s,m,l}``
     - iref iout vcas vss
     - nfet_01v8 cascoded mirror, 1:1, 1:2 and 1:4, unit width 1, 2 and 4 um
   * - ``mirror_pcas_{s,m,l}``
     - iref iout vcas vdd vss
     - pfet_01v8 cascoded mirror in one n-well, sizes as the NMOS mirror
   * - ``diffpair_cc_{s,m,l}``
     - ga gb da db s vss
     - pfet_01v8 pair, AABBBBAA, 2, 4 and 8 um per side
   * - ``guardring_{s,m,l}``
     - vss; vdd; vdd vss
     - p+ ring, n-well ring and double ring around cores of 5, 10 and 20 um
   * - ``subrow_{s,m,l}``
     - vss
     - p+ tap row of 5, 20 and 60 um

3. Cascoded Mirrors
===================

The mirror is the wide-swing cascode. The reference current enters at
``iref``, the drain of the reference cascode M3, which is also the gate of the
mirror devices M1 and M2. The cascodes M3 and M4 take their gate from
``vcas``. Each mirror device and its cascode are stacked in one diffusion,
and the node between them carries no contact.

A unit is two fingers of the mirror device and two of the cascode about one
shared drain, so the unit begins and ends on the source rail and units abut.
The reference branch is one unit and the output branch ``ratio`` units, placed
about the reference so that both branches share a centroid. A dummy finger on
the source rail ends the row at each side. The source straps run on into the
top side of the ring, so that each source reaches the ring directly. The sizes
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 10 12 14 14

   * - Size
     - Unit W
     - Finger W
     - Ratio
     - Pattern
     - Mirror L
     - Cascode L
   * - s
     - 1 um
     - 0.5 um
     - 1:1
     - AB
     - 2 um
     - 0.5 um
   * - m
     - 2 um
     - 1 um
     - 1:2
     - BAB
     - 2 um
     - 0.5 um
   * - l
     - 4 um
     - 2 um
     - 1:4
     - BBABB
     - 2 um
     - 0.5 um

The design reference current is a fixed density per um of unit width, so the
three sizes of a kind share one bias point and one cascode bias. The densities
and biases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 30 25 25

   * - Kind
     - Reference current, s, m, l
     - Density
     - Cascode bias
   * - NMOS
     - 2.5, 5 and 10 uA
     - 2.5 uA per um
     - vcas = 1.15 V
   * - PMOS
     - 0.5, 1 and 2 uA
     - 0.5 uA per um
     - vcas = vdd - 1.4 V

The PMOS density is lower because pfet_01v8 needs 1.2 V of source-gate
voltage at ss, -40 C, and at 2.5 uA per um the wide-swing cascode leaves the
mirror device in triode there. At 0.5 uA per um every device keeps more than
50 mV above its saturation voltage at tt, ss, ff and at ss, -40 C, 1.62 V, in
an ngspice sweep of the schematic mirror run while choosing the density.

The 1:1 mirror cannot be common-centroid at this unit size. A stacked unit
begins and ends on the source rail with its drain in the middle, so half units
cannot interleave, and the ``s`` mirror is drawn AB with one dummy at each
end.

4. Common-Centroid PMOS Pairs
=============================

Each side of the pair is four pfet_01v8 fingers. The fingers are placed
AABBBBAA about the common source ``s``, so side A has drains at the second and
eighth source-drain regions and side B at the fourth and sixth, and the two
centroids coincide. One dummy finger at each end has its gate, source and
drain on ``s`` and is off.

The pair's n-well is tied to its common source through the well's own n+ ring,
so the pair has no body effect (case C4 of ``doc/design_review.rst``). A p+
ring on ``vss`` surrounds the well. The sizes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 14 18 18

   * - Size
     - Side W
     - Finger W
     - L
     - Fingers per side
     - Tail current
   * - s
     - 2 um
     - 0.5 um
     - 0.5 um
     - 4
     - 5 uA
   * - m
     - 4 um
     - 1 um
     - 0.5 um
     - 4
     - 10 uA
   * - l
     - 8 um
     - 2 um
     - 0.5 um
     - 4
     - 20 uA

The tail currents keep each pair at 1.25 uA per um of side width. The length
of 0.5 um serves the integrator's settling: the pair is the OTA's input, and
its gate capacitance loads the feedback network. The offset spread at this
area misses the stretch row pair_offset_sigma (section 7).

5. Guard Rings and Substrate Rows
=================================

Every ring is a closed tap annulus 0.29 um wide with licon, li1, mcon and met1
on all four sides. The n-well ring of ``guardring_m`` sits in an annular
n-well 0.84 um wide (nwell.1), so its core stays p-substrate and the ring
collects electrons before they reach the core. ``guardring_l`` puts a p+ ring
on ``vss`` round the core and the n-well ring on ``vdd`` outside it.

A substrate row is a straight p+ tap 0.29 um wide, contacted along its
length, labelled ``vss`` on its met1.

These six cells hold no device. signoff's ``lvs`` refuses a schematic with no
device, so their LVS items stay open in ``signoff/pending`` as ``tool:`` rows.
Two own checks stand in. The ring rule check, ``brasc.rings``, traces every
ring to its labelled port, and ``tests/test_cells.py`` holds every tap shape
of these cells on the net of its one port and each tap row contacted along
its length.

6. Benches
==========

The ``mirrors`` bench (``benches/mirrors.sp``) biases the six mirrors at
their reference currents with the output held at half the supply. It prints
the size of the output-to-reference error, ``ratio_error_pct``, and the
output resistance from an AC run at 1 Hz, ``rout_min_mohm``, once per mirror.
The rows judge the greatest error and the least resistance.

The ``pairs`` bench (``benches/pairs.sp``) holds both drains of
``diffpair_cc_m`` at 0.3 V, feeds the common source with 10 uA and sets the
gates about 0.2 V. It sweeps the differential gate voltage and prints the
value that nulls the difference of the drain currents, ``offset_mv``, once
for each of the 30 mismatch samples that signoff draws.

The guard-ring rule is the project's own check, ``python -m brasc.rings``,
run by ``make test`` on every built cell. The planted fault
``tests/faults/guard_ring_segment_deleted.patch`` leaves out the left side of
the p+ ring of ``diffpair_cc_m``, and signoff's ``faults`` check holds the
ring check failing on it.

7. Figures
==========

.. include:: primitives_figures.rst

The mirror errors on the extracted netlists are four to nine times those of
the schematic views. On the schematic views the bench gives 0.015 % to
0.023 % for the NMOS mirrors and 0.006 % to 0.012 % for the PMOS mirrors at
tt (``signoff sim signoff/primitives.toml mirrors --corner tt --schematic``).
An operating point of the extracted ``mirror_ncas_s`` shows its source
terminals between 0.2 mV and 0.55 mV above the ``vss`` pin, the drop in the
source wiring and ring on the way to the pin. At a gm/ID near 10 that
accounts for the extra error.

The offset spread of ``diffpair_cc_m`` misses the stretch limit of 3 mV.
Meeting it at this width needs a gate area near 7.6 um2 per side, a length
near 2 um, which would load the integrator's feedback network with several
times the gate capacitance. The pair keeps its length of 0.5 um.

8. Cross-Checks
===============

``tests/test_crosscheck_mirrors.py`` runs the ``mirrors`` bench deck on the
schematic views at tt and holds two figures of ``mirror_ncas_m`` and
``mirror_pcas_m`` against hand values from the operating point of the same
circuit. The ratio error must have the sign and lie within 20 % of
(gds / ID)(VDS2 - VDS1) of the mirror devices, and the output resistance must
lie within 20 % of the cascode value (gm + gmb) ro4 ro2 + ro4 + ro2, divided
by the number of stacks. The run gives the values below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Mirror
     - Error, bench
     - Error, hand
     - Rout, bench
     - Rout, hand
   * - ``mirror_ncas_m``
     - +0.0182 %
     - +0.0183 %
     - 74.0 Mohm
     - 73.9 Mohm
   * - ``mirror_pcas_m``
     - -0.0065 %
     - -0.0064 %
     - 1534 Mohm
     - 1541 Mohm

9. Layout Figures
=================

The areas below are the figure ``CELL.area_um2`` of
``signoff run signoff/primitives.toml`` on the cells committed with this
datasheet.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Cell
     - Size (um)
     - Area (um2)
   * - ``mirror_ncas_s``
     - 18.91 x 4.71
     - 89.07
   * - ``mirror_ncas_m``
     - 25.03 x 5.21
     - 130.41
   * - ``mirror_ncas_l``
     - 37.27 x 6.21
     - 231.45
   * - ``mirror_pcas_s``
     - 20.15 x 5.95
     - 119.89
   * - ``mirror_pcas_m``
     - 26.27 x 6.45
     - 169.44
   * - ``mirror_pcas_l``
     - 38.51 x 7.45
     - 286.90
   * - ``diffpair_cc_s``
     - 10.91 x 5.95
     - 64.91
   * - ``diffpair_cc_m``
     - 10.91 x 6.45
     - 70.37
   * - ``diffpair_cc_l``
     - 10.91 x 7.45
     - 81.28
   * - ``guardring_s``
     - 5.83 x 5.83
     - 33.99
   * - ``guardring_m``
     - 11.68 x 11.68
     - 136.42
   * - ``guardring_l``
     - 22.56 x 22.56
     - 508.95
   * - ``subrow_s``
     - 5.25 x 0.54
     - 2.83
   * - ``subrow_m``
     - 20.25 x 0.54
     - 10.94
   * - ``subrow_l``
     - 60.25 x 0.54
     - 32.53

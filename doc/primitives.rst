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

The six cells drawn so far are listed below with their ports in SPICE order.

.. list-table::
   :header-rows: 1
   :widths: 18 34 48

   * - Cell
     - Ports
     - Content
   * - ``mirror_ncas_s``
     - iref iout vcas vss
     - nfet_01v8 cascoded mirror, 1:1, unit width 1 um
   * - ``mirror_ncas_m``
     - iref iout vcas vss
     - nfet_01v8 cascoded mirror, 1:2, unit width 2 um
   * - ``mirror_ncas_l``
     - iref iout vcas vss
     - nfet_01v8 cascoded mirror, 1:4, unit width 4 um
   * - ``diffpair_cc_s``
     - ga gb da db s vss
     - pfet_01v8 pair, AABBBBAA, 2 um per side
   * - ``diffpair_cc_m``
     - ga gb da db s vss
     - pfet_01v8 pair, AABBBBAA, 4 um per side
   * - ``diffpair_cc_l``
     - ga gb da db s vss
     - pfet_01v8 pair, AABBBBAA, 8 um per side

3. Cascoded NMOS Mirrors
========================

The mirror is the wide-swing cascode. The reference current enters at
``iref``, the drain of the reference cascode M3, which is also the gate of the
mirror devices M1 and M2. The cascodes M3 and M4 take their gate from
``vcas``. Each mirror device and its cascode are stacked in one diffusion,
and the node between them carries no contact.

A unit is two fingers of the mirror device and two of the cascode about one
shared drain, so the unit begins and ends on ``vss`` and units abut. The
reference branch is one unit and the output branch ``ratio`` units, placed
about the reference so that both branches share a centroid. A dummy finger on
``vss`` ends the row at each side. The chosen sizes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 10 12 14 14 12

   * - Size
     - Unit W
     - Finger W
     - Ratio
     - Pattern
     - Mirror L
     - Cascode L
     - Iref
   * - s
     - 1 um
     - 0.5 um
     - 1:1
     - AB
     - 2 um
     - 0.5 um
     - 2.5 uA
   * - m
     - 2 um
     - 1 um
     - 1:2
     - BAB
     - 2 um
     - 0.5 um
     - 5 uA
   * - l
     - 4 um
     - 2 um
     - 1:4
     - BBABB
     - 2 um
     - 0.5 um
     - 10 uA

The design reference current is 2.5 uA per um of unit width, so all three
sizes sit at one current density and one cascode bias serves them all. The
``m`` mirror gives 10 uA from a 5 uA reference and the ``l`` mirror takes the
10 uA column bias line as its reference. The mirror length of 2 um is chosen
for matching. The benches hold ``vcas`` at 1.15 V.

The 1:1 mirror cannot be common-centroid at this unit size. A stacked unit
begins and ends on ``vss`` with its drain in the middle, so half units cannot
interleave, and the ``s`` mirror is drawn AB with one dummy at each end.

4. Common-Centroid PMOS Pairs
=============================

Each side of the pair is four pfet_01v8 fingers. The fingers are placed
AABBBBAA about the common source ``s``, so side A has drains at the second and
eighth source-drain regions and side B at the fourth and sixth, and the two
centroids coincide. One dummy finger at each end has its gate, source and
drain on ``s`` and is off.

The pair's n-well is tied to its common source through the well's own n+ ring,
so the pair has no body effect (the second review's case C4 in
``doc/design_review.rst``). A p+ ring on ``vss`` surrounds the well. The
sizes are listed below.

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

The tail currents keep each pair at the same current density, 1.25 uA per um
of side width. The length of 0.5 um serves the integrator's settling, and the
offset spread at this area is larger than the stretch row pair_offset_sigma
asks; the pair bench of Release 1 reports the figure.

5. Layout Figures
=================

The areas below are the figure ``CELL.area_um2`` of
``signoff run signoff/primitives.toml``, run on the cells as committed with
this datasheet.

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
   * - ``diffpair_cc_s``
     - 10.91 x 5.95
     - 64.92
   * - ``diffpair_cc_m``
     - 10.91 x 6.45
     - 70.37
   * - ``diffpair_cc_l``
     - 10.91 x 7.45
     - 81.28

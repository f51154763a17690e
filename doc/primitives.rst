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
   * - ``capmim_array_s``
     - ta ba tb bb vss
     - cap_mim_m3_1 array, 1:5, dummy ring (section 6)
   * - ``capmim_array_m``
     - ta ba tb bb tc bc vss
     - cap_mim_m3_1 array, 1:4:1, dummy ring
   * - ``capmim_array_l``
     - tsp bsp tip bip tsn bsn tin bin vss
     - cap_mim_m3_1 array, Cs and Cint of both halves, dummy ring
   * - ``resstring_xhigh_{s,m,l}``
     - n0 .. n8 vss
     - res_xhigh_po strings of 8 segments, 0.35, 0.69 and 1.41 um wide (section 7)
   * - ``pnp_array_{s,m,l}``
     - e1 e8 b vss
     - pnp_05v5 1:8 arrays, 3 x 3 of W0p68L0p68, 3 x 3 and 5 x 5 of W3p40L3p40 (section 8)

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
area misses the stretch row pair_offset_sigma (section 10).

Every drain and gate rail runs in met2 between two rails of the common
source. Above the row the rails are s, da, s, db, s from the strip outwards,
and below it s, ga, s, gb, s, so each drain rail and each gate rail has the
source on both sides at the rail pitch of 0.5 um. The source rails below the
row carry no strap; they join the n-well ring, which is on ``s``, at both
ends. A met1 source shield 0.14 um wide stands below every contact column
between two gates and runs on into the bottom side of the ring, so each gate
strap has the source on both sides at 0.195 um, whichever gates are its
neighbours.

Both top orders, s, da, s, db, s and s, da, db, s, were drawn and extracted
with ``signoff extract`` while choosing, and trial layouts went through
Magic's capacitance extraction alone. Each kept the two drains within
0.02 fF of each other in all three sizes. The first was kept because it cuts
the coupling between the drains from 0.99 fF to 0.16 fF, for 0.5 um more
height.

The row itself is not the same for both sides. The outer A fingers neighbour
the dummies, whose gates are on ``s``, where the inner B fingers neighbour
each other, and in those extractions this left ga 0.106 fF more to ``s`` than
gb in every size, since the gate region is the same in all three. The gb rail
therefore runs on 0.2 um further than the ga rail at each end, which adds
0.105 fF to gb. The value is ``GB_RAIL_EXTENSION`` in
``brasc/primitives/diffpair.py``, and ``tests/test_pairs_bench.py`` holds the
extracted difference under 0.05 fF. Section 10 lists the side capacitances.

The source rails and shields add to the gate's wiring, which is 6.0 to 6.5 fF
a side after extraction. The device's own gate capacitance (cgg) is 5.0, 10.1
and 20.0 fF a side for ``s``, ``m`` and ``l``, in an ngspice operating point of
the schematic pairs at the bench's bias, tt, run while writing this section.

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

6. MIM Unit Arrays
==================

6.1 Design
----------

The arrays ``capmim_array_{s,m,l}`` are built from one unit capacitor,
sky130_fd_pr__cap_mim_m3_1, with its bottom plate on met3 and its top plate
on capm, contacted by via3 to met4. Every unit in a cell is the same tile:
the same plate, the same via3 cuts to its top track and the same met3 tab to
its bottom track. The units sit on one pitch in each direction, each
capacitor's units are spread so that its centroid falls where the design
needs it, and a ring of dummy units with both plates on ``vss`` surrounds the
array, so every working unit has a unit on all eight sides.

The unit is the integrator's Cs. Its capm is 4.2 um across the met4 tracks
and 3.3 um along them. Five tracks fit on it with their via3 cuts, and the
outer ``vss`` tracks of ``capmim_array_l`` reach 0.2 um past it. The kit's
subcircuit gives its capacitance as sw_cap_mim_ca (w + dw) (l + dw), which
at the three corners is listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Corner
     - sw_cap_mim_ca
     - sw_cap_mim_dw
     - Unit capacitance
   * - tt
     - 2.00 fF/um2
     - 0.150 um
     - 30.02 fF
   * - ss (cap high)
     - 2.23 fF/um2
     - 0.245 um
     - 35.14 fF
   * - ff (cap low)
     - 1.78 fF/um2
     - 0.055 um
     - 25.41 fF

Each array carries a closed p+ tap ring on ``vss`` round all of its plates,
because the ring check counts capm as a substrate device. The cells and
their ports, in SPICE order, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 30 22 30

   * - Cell
     - Ports
     - Units
     - Size
   * - ``capmim_array_s``
     - ta ba tb bb vss
     - A 1, B 5 (1:5); 19 dummies
     - 39.07 x 31.55 um, 1232.7 um2
   * - ``capmim_array_m``
     - ta ba tb bb tc bc vss
     - A 2, B 8, C 2 (1:4:1); 18 dummies
     - 50.97 x 32.95 um, 1679.5 um2
   * - ``capmim_array_l``
     - tsp bsp tip bip tsn bsn tin bin vss
     - Cs 1 and Cint 5 per half; 18 dummies
     - 59.43 x 35.75 um, 2124.6 um2

A port name is the plate (``t`` top, ``b`` bottom) followed by the
capacitor. In ``capmim_array_l`` the capacitor is ``s`` for Cs or ``i`` for
Cint, and the last letter is the half, ``p`` or ``n``. Each device line
names the top plate first, as the kit subcircuit and the LVS deck expect.

6.2 Placement
-------------

In the drawings below each letter is one unit, a dot is a dummy, north is up,
and the outer ring of dots is the dummy ring. The row pitch is 4.83 um in
all three cells; the column pitch is 7.7, 8.4 and 9.8 um, because the
channel beside each column widens with the number of bottom tracks.

``capmim_array_s`` puts A in the centre. Five units cannot all stand in
pairs about the centre, so B takes five of the eight places around A whose
offsets still sum to zero, and three dummies fill the rest of the core. Both
centroids lie exactly on the array centre.

::

    .  .  .  .  .
    .  .  B  B  .
    .  B  A  .  .
    .  B  .  B  .
    .  .  .  .  .

``capmim_array_m`` puts A and C on the two diagonals next to the centre and
B on the other eight places. All three centroids lie on the array centre.

::

    .  .  .  .  .  .
    .  B  A  C  B  .
    .  B  B  B  B  .
    .  B  C  A  B  .
    .  .  .  .  .  .

``capmim_array_l`` holds both halves of a differential bank, Cs (``S`` in
the p half, ``s`` in the n half) and Cint (``I`` and ``i``). A Cs of one
unit can only have its centroid at the array centre by sitting there, and
two of them cannot. Each Cs therefore sits beside the centre, and its
half's Cint is spread so that the centroid of Cint falls on that Cs, half a
column pitch from the centre. Cs and Cint of one half share a centroid, so
a linear gradient leaves each half's Cs/Cint ratio alone, and the n half is
the mirror image of the p half.

::

    .  .  .  .  .  .
    .  I  I  i  i  .
    .  I  S  s  i  .
    .  i  I  i  I  .
    .  .  .  .  .  .

6.3 Routing
-----------

Each column carries met4 tracks 0.4 um wide on a 0.7 um pitch over its
plates: one per top net, with ``vss`` tracks at both ends and, in
``capmim_array_l``, one more between the halves. A unit's top plate joins
its own track through a column of via3 cuts along the plate, so a top plate
has no strap at all. Every capacitor's track has a track on each side at one
spacing, so each sees the same fringe to the plates below it.

The bottom plates leave east through a met3 tab 0.4 um wide that crosses the
whole channel beside the column, and a via2 joins the tab to the met2 track
of its own net. Every tab has the same length whatever net it lands on. The
channel holds one met2 track per bottom net, with ``vss`` next to the plate
(and between the halves in ``capmim_array_l``).

Every top track runs over every unit of its column, and every tab crosses
every track of its channel. The coupling that the extraction finds between a
capacitor's two nets, about 0.30 fF per unit, therefore grows with the unit
count and leaves the ratio alone.

The met4 tracks end on met3 buses north of the array and the met2 tracks on
met3 buses south of it, with the ``vss`` bus nearest the array and another
``vss`` bus between the halves of ``capmim_array_l``. The buses keep 1.4 um
from every capm, past Magic's capm.11 of 1.34 um. The top-plate ports are
labelled on the north buses, the bottom-plate ports on the south buses and
``vss`` on the ring's met1. Each ``vss`` bus runs on over both sides of the
ring and drops to its met1 through via2 and via1.

The dummies take their top plate to the ``vss`` met4 track and their bottom
plate to the ``vss`` met2 track, in the same tile as a working unit.

6.4 Bench
---------

The ``caparrays`` bench is a command bench, ``python3 benches/caparrays.py``.
A command bench's ``cell`` may be a list: with all three arrays listed,
``$SIGNOFF_NETLIST`` holds the three extracted subcircuits in one file, so
one run per corner covers the three arrays and the row judges all of them.

For each capacitor the bench adds up every kit MIM device between its top
and bottom nets, each as sw_cap_mim_ca (w + dw) (l + dw), and every wiring
capacitor between the same two nets, in either node order. The pieces that
an R+C extraction gives a net (``ta__label0xt0``) count as the net. The model
parameters come from the files that ``$SIGNOFF_HEADER`` includes at that
corner; the bench also checks that the kit subcircuit still computes its
capacitance in this form, and refuses a header with a Monte Carlo switch on.
It divides each capacitor by its weight in the design ratio (1:5, 1:4:1 and
1:5 per half) and prints the spread of those values,
``ratio_error_pct = 100 (largest / least - 1)``, once per array. Any input it
cannot read in full (a missing, empty or garbled netlist, a missing array,
port or header file, an unknown element) makes it exit non-zero before it
prints any figure.

Couplings between different capacitors and to ``vss`` are not part of the
figure.

6.5 Figures
-----------

The figures below come from ``signoff run signoff/primitives.toml`` (signoff
1.6c) on the cells committed with this datasheet, row cap_ratio_error, limit 1 %. The row is
met at all three corners, with its worst value 0.032 % at ff.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - ``capmim_array_s``
     - ``capmim_array_m``
     - ``capmim_array_l``
   * - tt
     - 0.0073 %
     - 0.0271 %
     - 0.0202 %
   * - ss
     - 0.0062 %
     - 0.0232 %
     - 0.0173 %
   * - ff
     - 0.0086 %
     - 0.0319 %
     - 0.0238 %

The same run gives the layout figures below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Cell
     - area_um2
     - wiring_fF
   * - ``capmim_array_s``
     - 1232.7
     - 127.9
   * - ``capmim_array_m``
     - 1679.5
     - 224.8
   * - ``capmim_array_l``
     - 2124.6
     - 352.1

6.6 Cross-Check
---------------

``tests/test_crosscheck_caparrays.py`` extracts the three arrays with
``signoff extract signoff/primitives.toml`` and runs ngspice at tt on the
extracted netlists. Each capacitor in turn has its top plate driven with 1 V
at 1 MHz while every other port is held at 0 V, so its bottom plate is a
virtual ground, and the imaginary part of the current into that plate gives
the capacitance that carries charge from plate to plate. The test holds
each capacitance within 0.01 % of the bench's sum and each array's ratio
error within 0.002 percentage points of the bench's figure, and it passes.
The same deck, run once outside pytest with more digits printed, gives the
values below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Array
     - Capacitor
     - Bench sum
     - AC transfer
   * - ``capmim_array_s``
     - A
     - 30.3154 fF
     - 30.3154 fF
   * - ``capmim_array_s``
     - B
     - 151.5662 fF
     - 151.5662 fF
   * - ``capmim_array_m``
     - A
     - 60.6267 fF
     - 60.6267 fF
   * - ``capmim_array_m``
     - B
     - 242.4833 fF
     - 242.4833 fF
   * - ``capmim_array_m``
     - C
     - 60.6372 fF
     - 60.6372 fF
   * - ``capmim_array_l``
     - Cs, p
     - 30.3168 fF
     - 30.3168 fF
   * - ``capmim_array_l``
     - Cint, p
     - 151.5536 fF
     - 151.5536 fF
   * - ``capmim_array_l``
     - Cs, n
     - 30.3118 fF
     - 30.3118 fF
   * - ``capmim_array_l``
     - Cint, n
     - 151.5625 fF
     - 151.5625 fF

6.7 Fault
---------

The planted fault ``tests/faults/mim_spacing_cut.patch`` moves one B unit of
``capmim_array_m`` 0.7 um towards the C unit below it, so that their capm
plates stand 0.83 um apart, under capm.2a (0.84 um). In
``signoff run signoff/primitives.toml --only faults`` the drc check catches
it, with the KLayout deck's capm.2a at (19.955, 13.36) um.

6.8 Limits and Open Points
--------------------------

The Cs units of ``capmim_array_l`` are half a column pitch off the array
centre, as set out under Placement. A gradient along x therefore shifts the
two halves against each other, while each half's Cs/Cint ratio keeps its
shared centroid.

Signoff extracts once, so the wiring capacitance is the same at every corner
and only the MIM devices follow the corner's parameters.

Magic's extraction puts no capm between met4 and met3, so a met4 track over
a plate counts as coupling to the bottom plate. This is the 0.30 fF per unit
above, about 1 % of the unit. The layout keeps it equal for every unit; the
figure it adds to each capacitor is the extraction's, not a measurement.

The adjacent top tracks of one group couple strongly: 18.4 fF between ta and
tb in ``capmim_array_s``, 23.0 fF between ta and tb and between tb and tc in
``capmim_array_m``, and 24.8 fF between Cs and Cint of each half in
``capmim_array_l``. Each top track also couples about 0.30 fF to the bottom
plate of every other capacitor's unit it crosses. Between the halves of
``capmim_array_l`` the ``vss`` track and bus keep the top-to-top coupling
to 0.5 fF. The ratio row leaves these out by its definition; the
integrator's capacitor bank must count them where they load its nodes.

Mismatch of the units (the kit's sw_mm_cmim) is not simulated; the row has
no samples.

7. High-Resistance Poly Strings
===============================

7.1 Design
----------

``resstring_xhigh_{s,m,l}`` is a tapped divider of eight equal
res_xhigh_po segments. The three sizes use the kit's fixed-width
subcircuits of 0.35, 0.69 and 1.41 um, one kit device line per segment
(``sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub l=...`` and so on), dummies
included. The ports in SPICE order are ``n0 n1 n2 n3 n4 n5 n6 n7 n8 vss``.
``n0`` is the bottom of the string, ``n8`` the top, and ``nk`` the tap at
k/8 of the string voltage. Each segment's ``sub`` terminal is ``vss``.

Every segment is 40 kohm at tt and 27 C, whatever its width, so the three
sizes are one divider with the same current and tap impedance, and differ
only in area and matching. A string is 320 kohm and draws 5.6 uA from 1.8 V.
The highest tap impedance, at ``n4``, is 80 kohm. At 40 kohm the heads
(about 0.1 kohm each) and the extracted wiring (under 40 ohm per node) are
small parts of a segment, and the string current stays small against a
column's bias. The values below come from the kit's res_xhigh_po equations
at tt, and the body spread from the kit's mismatch term,
4.64 % um / sqrt(W L).

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 14 14 16 18

   * - Size
     - Width
     - Length
     - Body
     - Head, each
     - Segment
     - Body spread, 1 sigma
   * - s
     - 0.35 um
     - 5.45 um
     - 39.76 kohm
     - 112 ohm
     - 39.99 kohm
     - 3.4 %
   * - m
     - 0.69 um
     - 12.70 um
     - 39.88 kohm
     - 92 ohm
     - 40.06 kohm
     - 1.6 %
   * - l
     - 1.41 um
     - 27.05 um
     - 39.87 kohm
     - 68 ohm
     - 40.00 kohm
     - 0.75 %

The length is the length of the 66/13 marker, which Magic extracts as the
device's ``l``. The kit gives res_xhigh_po a temperature coefficient of
-2.47e-3 per K, but ngspice leaves it unused on the expression-valued body
resistor. An ngspice operating point of one 0.35 by 5.45 um device gave
39.985 kohm at 25 C and 39.968 kohm at 85 C, the small change being the
heads'. Tap ratios do not depend on it, but absolute resistances simulated
at ss and ff lack it.

7.2 Layer Recipe
----------------

In Magic's tech file the type ``xhrpoly`` is the 300 ohm per square
res_high_po, read from RPM (86/20) with PSDM. res_xhigh_po is the type
``uhrpoly``, which the cifinput reads as URPM (79/20) and POLYRES (66/13)
and poly and NPC, outside RPM. Poly under URPM but outside POLYRES is the
head contact ``xpc``, grown 80 nm back under POLYRES. The strings therefore
carry URPM and no RPM. The KLayout deck knows URPM as ``urpm`` (urpm.1a,
urpm.2) and names 66/13 ``poly_rs``. The drawn layers are listed below, each
with the rule or output recipe it follows.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Layer
     - GDS
     - Drawn
   * - poly
     - 66/20
     - body and two heads, each head 2.08 um past the body (licon.1c less li.5)
   * - poly resistor marker
     - 66/13
     - over the body only, its length being the device length
   * - URPM
     - 79/20
     - one box over the whole row, 0.2 um past every poly, as Magic writes it
   * - PSDM
     - 94/20
     - one box, 0.11 um past every poly, as Magic writes it round uhrpoly
   * - NPC
     - 95/20
     - one box, 0.095 um past every poly, as Magic writes it round uhrpoly
   * - licon
     - 66/44
     - 0.19 by 2.0 um slots (licon.1b, licon.1c) starting at the body's edge,
       0.52 um apart as Magic spaces them, one per head for s and m, two for l
   * - li1, mcon, met1
     - 67/20, 67/44, 68/20
     - one pad per head, the head's width by 2.16 um, with a column of mcons

The poly keeps at least 0.615 um from the ring's tap. poly.9 asks 0.48 um,
but the resistor's PSDM and the ring's must also keep psdm.1 (0.38 um)
apart. Every value is in ``brasc/layout/sky130.py``, and
``tests/test_rules.py`` reads each back from the kit's decks, the output
enclosures and slot spacing from Magic's gdsii output style.

7.3 Layout
----------

The ten segments (a dummy, eight string segments, a dummy) stand vertical
and side by side on one pitch, each with its r0 head at the bottom, so the
current runs upward in every segment. The pitch is the body width plus
0.58 um: 0.93, 1.27 and 1.99 um.

Node ``nk`` is a met1 strap 0.3 um wide in the gap right of segment k.
Bridges join it to the top head of segment k and the bottom head of
segment k + 1, and its port label sits at its middle. Every segment thus
reaches the labels either side through the same half strap, bridge, pad and
head, and no metal crosses a body. The nine straps are the same size on the
same pitch; ``n0`` and ``n8`` simply have no bridge on their outer side.
The dummies' heads are bridged in met1 to the ring, and the dummies are kit
device lines with all three terminals on ``vss``.

A closed p+ ring on ``vss`` with licon, li1, mcon and met1 on all four sides
surrounds the row, and ``vss`` is labelled on its bottom side. The cell sizes
below are the figure ``CELL.area_um2`` of ``signoff run
signoff/primitives.toml`` on the cells committed with this section.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Cell
     - Size (um)
     - Area (um2)
   * - ``resstring_xhigh_s``
     - 10.78 x 11.67
     - 125.80
   * - ``resstring_xhigh_m``
     - 14.18 x 18.92
     - 268.29
   * - ``resstring_xhigh_l``
     - 21.38 x 33.27
     - 711.31

signoff's ``lvs`` does not compare resistor bodies, so it holds the
devices, their nets and the ports but not the lengths.
``tests/test_crosscheck_resstrings.py`` holds each extracted segment at its
drawn width and length, and ``tests/test_resstrings.py`` holds the pitch,
the order and direction of the segments, the equal straps with their
labels at the middle, and the absence of wiring over the bodies. The
segments are straight, so the bend allowance of the ``lvs`` check does not
arise.

7.4 Bench
---------

The ``resstrings`` bench (``benches/resstrings.sp``) holds ``n0`` at 0 V
and ``n8`` at the supply of the corner, with ``vss`` at 0 V, for all three
strings. From an operating point it writes every node voltage to one file
per string. ``benches/resstrings.py`` reads those files and prints, for
each string, the largest size of (V(nk) - V(n0)) / (V(n8) - V(n0)) - k/8
over the seven taps, as a percentage, ``tap_error_pct``. The row
resistor_tap_error judges the worst of the three. A missing file, a missing
column, a value that is no finite number or a string voltage that is not
positive makes the script exit non-zero, and
``tests/test_resstrings_bench.py`` holds those cases, errors just either
side of 0.5 %, and unequal errors in both orders.

7.5 Figures
-----------

The figures below are the values of ``signoff run signoff/primitives.toml``
on the extracted netlists of the cells committed with this section. Every
string's worst tap is ``n4`` at every corner, and the row is met at all
three.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - ``resstring_xhigh_s``
     - ``resstring_xhigh_m``
     - ``resstring_xhigh_l``
   * - tt, 1.8 V, 27 C
     - 0.01186 %
     - 0.01187 %
     - 0.01189 %
   * - ss, 1.62 V, 85 C
     - 0.01067 %
     - 0.01068 %
     - 0.01069 %
   * - ff, 1.98 V, -40 C
     - 0.01305 %
     - 0.01307 %
     - 0.01309 %

Every tap sits high. The kit model scales a segment's body with a tanh of
the voltage from the substrate to its r1 terminal, about 5e-4 per volt
here, so the segments near ``n0`` are slightly longer electrically than
those near ``n8``. The wiring adds nothing, because every segment sees the
same extracted resistance to the labels below and above it: 17.6 and
17.6 ohm for s, 24.3 and 4.3 ohm for m, 16.2 and 6.4 ohm for l in
``signoff extract``. Magic splits a strap unevenly for m and l, but the same
way at every node. The error follows the
string voltage, which is why ff is the worst corner and ss the least.

7.6 Cross-Check
---------------

``tests/test_crosscheck_resstrings.py`` builds the three strings, extracts
them with ``signoff extract signoff/primitives.toml CELL`` and runs the
bench deck on those netlists at tt. It solves the same extracted network by
nodal analysis with each segment written out from the kit's res_xhigh_po
equations: heads, body, the voltage term of the body and its substrate
term, with the body at its 25 C value as ngspice leaves it. Each tap's signed error must have the hand value's sign and lie
within 5 % of it, and the string's resistance from the bench current must
lie within 0.2 % of the hand sum of segments and wiring. The test's own
fixtures and hand divider, called once outside pytest to print their
values, give the figures below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - String
     - n4 error, bench
     - n4 error, hand
     - String, bench
     - String, hand
   * - ``resstring_xhigh_s``
     - 0.011859 %
     - 0.011858 %
     - 320.02 kohm
     - 320.02 kohm
   * - ``resstring_xhigh_m``
     - 0.011873 %
     - 0.011873 %
     - 320.57 kohm
     - 320.57 kohm
   * - ``resstring_xhigh_l``
     - 0.011889 %
     - 0.011889 %
     - 320.08 kohm
     - 320.08 kohm

7.7 Matching
------------

The row is judged without mismatch, and met. With the kit's mismatch model
the small strings do not hold 0.5 %. In ``signoff sim
signoff/primitives.toml resstrings --corner tt --samples 30`` (not a
sign-off, signoff's fixed seeds) the worst tap error per string was as
below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - String
     - Mean
     - Least
     - Greatest
     - Over 0.5 %
   * - ``resstring_xhigh_s``
     - 0.79 %
     - 0.34 %
     - 1.36 %
     - 29 of 30
   * - ``resstring_xhigh_m``
     - 0.36 %
     - 0.11 %
     - 0.72 %
     - 5 of 30
   * - ``resstring_xhigh_l``
     - 0.17 %
     - 0.08 %
     - 0.31 %
     - 0 of 30

Only ``resstring_xhigh_l`` holds 0.5 % against mismatch in that run. The
smaller strings trade that margin for area at the same 40 kohm. A divider
that needs 0.5 % from a narrow width needs more body area per segment,
which at a fixed width means a longer, higher-valued segment.

8. Vertical pnp 1:8 Arrays
==========================

8.1 Design
----------

The cells ``pnp_array_s``, ``pnp_array_m`` and ``pnp_array_l`` are the
base-emitter voltage pair of a bandgap core. Each unit is the kit's vertical
pnp_05v5: a square p+ emitter in an n-well base, with the p-substrate as the
collector. The centre unit is the 1x device and the eight units around it,
wired in parallel, form the 8x device. Run at equal emitter currents, the two
devices differ in base-emitter voltage by (kT/q) ln 8, 53.78 mV at 27 C.

Only the kit's two emitter sizes are used, because only those have models.
Magic extracts a pnp by its emitter area (0.45 to 0.47 um2 for W0p68L0p68,
11.55 to 11.57 um2 for W3p40L3p40), so every emitter is drawn as an exact
square of the kit size, and the SPICE view carries one kit device line per
drawn unit, dummies included.

The cells and their ports in SPICE order are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 16 14 14 38

   * - Cell
     - Ports
     - Units
     - Dummies
     - Kit device
   * - ``pnp_array_s``
     - e1 e8 b vss
     - 3 x 3
     - none
     - pnp_05v5_W0p68L0p68
   * - ``pnp_array_m``
     - e1 e8 b vss
     - 3 x 3
     - none
     - pnp_05v5_W3p40L3p40
   * - ``pnp_array_l``
     - e1 e8 b vss
     - 5 x 5
     - outer 16
     - pnp_05v5_W3p40L3p40

``e1`` is the 1x emitter, ``e8`` the 8x emitter, ``b`` the common base and
``vss`` the collector, which is the substrate.

8.2 Unit Geometry
-----------------

Each unit is drawn from the rule table. The emitter is a p+ diffusion square
with licon, li1, mcon and met1 over it. A closed n+ ring, 0.29 um wide, sits
difftap.3 (0.27 um) from the emitter and is the base contact. The n-well
encloses the ring by difftap.10 (0.18 um), and the pnp marker (82/44) covers
exactly that well, which is what Magic reads as the device's base. Neighbouring
wells keep nwell.2a (1.27 um). The emitter met1 of the large unit is wider than
3 um, so it stands 10 nm back from the diffusion edge to keep m1.3ab (0.28 um)
from the ring. The unit dimensions are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Unit
     - Emitter
     - Well side
     - Pitch
   * - W0p68L0p68
     - 0.68 x 0.68 um
     - 2.16 um
     - 3.43 um
   * - W3p40L3p40
     - 3.40 x 3.40 um
     - 4.88 um
     - 6.15 um

8.3 Array Pattern
-----------------

The 8x units surround the 1x unit, so the centroid of the 8x device falls on
the 1x emitter and a linear gradient across the array cancels to first order.
The large array adds a ring of sixteen dummies, so each active unit sees the
same neighbours on all sides. The patterns, seen from above, are drawn below
(1 the 1x unit, 8 an 8x unit, D a dummy).

::

    pnp_array_s, pnp_array_m          pnp_array_l

                                       D  D  D  D  D
         8  8  8                       D  8  8  8  D
         8  1  8                       D  8  1  8  D
         8  8  8                       D  8  8  8  D
                                       D  D  D  D  D

The 1x emitter climbs through via1 and via2 to a met3 lead that runs down
to the bottom edge of the cell. The eight 8x emitters join on a met2 loop
through their centres. The base rings are joined by met1 straps between
neighbours, and ``b`` is labelled on one strap. A dummy's emitter is tied to
its own base ring by a met1 plate, so a dummy sits at zero base-emitter
voltage.

8.4 Wells and Rings
-------------------

Every unit has its own n-well and its own closed n+ base ring, and the base
rings are joined in metal. This is the choice a bandgap core needs. The
substrate pnp's collector is the grounded substrate, so its base is tied to
ground in use, and a common base costs nothing in function. Separate wells
keep each unit the kit's characterised device, with the same base ring at the
same distance from every emitter, so the base resistance and the n-well to
substrate junction are equal unit for unit. One shared well would give the
centre unit a different base path from the edge units, and the drawn devices
would no longer be the ones the kit characterised.

A closed p+ ring on ``vss`` surrounds the array at difftap.11 plus 20 nm from
the outermost wells. It is the collector contact of every unit and the
cell's guard ring. All rings carry licon, li1, mcon and met1 on every side,
and ``python3 -m brasc.rings`` passes all three cells.

The cell sizes are the figure ``CELL.area_um2`` of
``signoff run signoff/primitives.toml`` on the cells committed with this
datasheet, listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Cell
     - Size (um)
     - Area (um2)
   * - ``pnp_array_s``
     - 10.15 x 10.15
     - 103.02
   * - ``pnp_array_m``
     - 18.31 x 18.31
     - 335.26
   * - ``pnp_array_l``
     - 30.61 x 30.61
     - 936.97

8.5 Bench
---------

The ``pnparrays`` bench (``benches/pnparrays.sp``) drives both emitters of
each array with the same current from the supply, with base and collector on
ground, so each unit is a diode-connected pnp. Equal currents into the 1x and
the 8x device put each 8x unit at an eighth of the 1x unit's current, and the
current densities differ by 8. The bench prints, once per array,
``dvbe_error_pct``, the size of the error of V(e1) - V(e8) against
(kT/q) ln 8 at the run's temperature. signoff sets the temperature with
``.temp``, and a behavioural source set to ``temper`` carries it into the
control block. A swapped pair reads near 200 %.

The 1x current is 0.15 uA per um2 of emitter area, 69.36 nA for
W0p68L0p68 and 1.734 uA for W3p40L3p40. It lies in the kit models' ideal
region. In ngspice runs of single kit devices over 20 nA to 5 uA, made by
hand while choosing the bias, both models reach their least error near this
density, and the chosen currents lie within 0.1 % of that least value at tt,
ss and ff. Below it the recombination base current (ISE, NE 1.64) lowers the
current gain of the 8x units more than that of the 1x unit. Above it the
emitter resistance and high injection (IKF) add to the 1x unit's voltage.

8.6 Figures
-----------

The figures below are the values of ``signoff run signoff/primitives.toml``
on the extracted netlists of the cells committed with this datasheet. The
row ``pnp_dvbe_error``
allows at most 3 %.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Array
     - tt, 27 C
     - ss, 85 C
     - ff, -40 C
   * - ``pnp_array_s``
     - 4.067 %
     - 3.803 %
     - 3.739 %
   * - ``pnp_array_m``
     - 1.232 %
     - 1.358 %
     - 1.099 %
   * - ``pnp_array_l``
     - 1.233 %
     - 1.359 %
     - 1.100 %

The medium and large arrays meet the row at every corner. The small array
misses it at every corner, and the row stays open in ``signoff/pending``
(section 8). The extracted wiring adds 0.02 % or less against the schematic
views (4.050 %, 1.214 % and 1.214 % at tt with ``--schematic``).

8.7 Cross-Check
---------------

``tests/test_crosscheck_pnp.py`` runs the bench deck on the schematic views
at tt. A second deck, built from the cell descriptions with both emitters at
the cell's own 1x current, prints the signed V(e1) - V(e8). The test holds the
1x emitter higher, the difference within 5 % of the hand value
(kT/q) ln 8 = 53.78 mV at 27 C, and the bench's figure within 0.01 % of the
error worked out from the second deck. A copy of the bench with the small
array's emitters swapped must read above 150 %. The run gives the values
below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Array
     - V(e1) - V(e8)
     - Hand value
     - Bench error
   * - ``pnp_array_s``
     - 55.96 mV
     - 53.78 mV
     - 4.050 %
   * - ``pnp_array_m``
     - 54.44 mV
     - 53.78 mV
     - 1.214 %
   * - ``pnp_array_l``
     - 54.44 mV
     - 53.78 mV
     - 1.214 %

8.8 Unmet
---------

``pnp_array_s`` misses ``pnp_dvbe_error`` by 0.7 % to 1.1 %, and the small
unit's kit model sets the floor. Its emission coefficient NF is 1.028, and
since the difference scales with NF, that alone makes it 2.80 % large. Its
reverse Early voltage VAR of 4.3 V adds about 0.75 % more, an estimate from
the model card, and the current gain of the 8x units at an eighth of the
current adds a few tenths of a per cent. No bias current brings the pair
under 3 %. The study deck ``benches/studies/pnp_dvbe_floor.sp`` (kit devices,
tt, 27 C) sweeps the common emitter current from 20 nA to 5 uA and gives its
least error, 4.05 %, at 100 nA, rising to 4.21 % at 20 nA and 11.9 % at 5 uA.
The W3p40L3p40 model has NF 1.0009, which is why the medium and large arrays
meet the row with the same layout and bench.

The row is kept in ``signoff/pending`` with this reason. The cell is not
redrawn around it, because the emitter size is the kit's and the bench method
is the row's.

9. Mirror and Pair Benches
==========================

The ``mirrors`` bench (``benches/mirrors.sp``) biases the six mirrors at
their reference currents with the output held at half the supply. It prints
the size of the output-to-reference error, ``ratio_error_pct``, and the
output resistance from an AC run at 1 Hz, ``rout_min_mohm``, once per mirror.
The rows judge the greatest error and the least resistance.

The ``pairs`` bench (``benches/pairs.sp``) holds the three pairs in one
deck. Each pair's drains sit at 0.3 V, and a tail of 1.25 uA per um of side
width, 5, 10 and 20 uA, feeds its common source from the supply, so the three
run at one current density. One source holds the gates' common mode at 0.2 V
and another sweeps gb against ga from -80 mV to 80 mV in 0.5 mV steps. For
each pair the deck prints the differential voltage that nulls the difference
of its drain currents, once in each of the 30 mismatch samples that signoff
draws: ``offset_mv`` for ``diffpair_cc_m``, which the stretch row
pair_offset_sigma reads, and ``offset_s_mv`` and ``offset_l_mv`` for the
small and large pairs. A positive offset means that side A has the larger
threshold magnitude.

The bench's post script, ``python3 benches/pairs.py``, reads the extracted
netlists in ``$SIGNOFF_NETLIST`` and prints, for each size, the total wiring
capacitance on each side's drain and gate (``cap_da_m_ff``, ``cap_db_m_ff``,
``cap_ga_m_ff``, ``cap_gb_m_ff``) and the two differences,
``cap_drain_diff_m_ff`` (da less db) and ``cap_gate_diff_m_ff`` (ga less gb),
all in fF. Every capacitor with one end on the net counts, and the pieces of
an R+C extraction (``da__label2xt0``) count as their net, so the coupling
between da and db counts on both drains. A netlist it cannot read in full, a
missing pair or port, or a side with no wiring capacitance at all, as in a
schematic view, makes it exit non-zero, and the run fails. No row reads
these names. signoff accepts them as printed figures and judges none of them,
as the run of section 10 shows.

The guard-ring rule is the project's own check, ``python -m brasc.rings``,
run by ``make test`` on every built cell. The planted fault
``tests/faults/guard_ring_segment_deleted.patch`` leaves out the left side of
the p+ ring of ``diffpair_cc_m``, and signoff's ``faults`` check holds the
ring check failing on it.

10. Figures
===========

.. include:: primitives_figures.rst

The mirror errors on the extracted netlists are four to nine times those of
the schematic views. On the schematic views the bench gives 0.015 % to
0.023 % for the NMOS mirrors and 0.006 % to 0.012 % for the PMOS mirrors at
tt (``signoff sim signoff/primitives.toml mirrors --corner tt --schematic``).
An operating point of the extracted ``mirror_ncas_s`` shows its source
terminals between 0.2 mV and 0.55 mV above the ``vss`` pin, the drop in the
source wiring and ring on the way to the pin. At a gm/ID near 10 that
accounts for the extra error.

The pair figures below come from ``signoff run signoff/primitives.toml``
(signoff 1.6c) on the cells committed with this datasheet. The spread of
``diffpair_cc_m`` is the row's figure. Those of the small and large pairs are
the spread of ``offset_s_mv`` and ``offset_l_mv`` over the same 30 runs, as
``signoff sim signoff/primitives.toml pairs`` prints them from the same
seeds. The Pelgrom value is the hand value of section 11. With 30 samples a
sigma carries a statistical error of about 13 %.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Pair
     - Tail
     - Mean offset
     - Sigma, 30 samples
     - Pelgrom value
   * - ``diffpair_cc_s``
     - 5 uA
     - -2.19 mV
     - 7.44 mV
     - 8.28 mV
   * - ``diffpair_cc_m``
     - 10 uA
     - 0.44 mV
     - 5.62 mV
     - 5.86 mV
   * - ``diffpair_cc_l``
     - 20 uA
     - -0.73 mV
     - 3.47 mV
     - 4.14 mV

Without mismatch the extracted pairs null at -0.29, -0.19 and -0.18 mV for
``s``, ``m`` and ``l`` (``signoff sim signoff/primitives.toml pairs --corner tt
--samples 0``), which is small against the spread.

The offset spread of ``diffpair_cc_m`` misses the stretch limit of 3 mV.
Meeting it at this width needs a gate area near 7.6 um2 per side, a length
near 2 um, which would load the integrator's feedback network with several
times the gate capacitance. The pair keeps its length of 0.5 um.

The same run's post script gives the side capacitances below, in fF. The
largest difference is 0.019 fF, between the drains of ``diffpair_cc_l``,
against the 0.05 fF that ``tests/test_pairs_bench.py`` allows.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Pair
     - da
     - db
     - ga
     - gb
     - da - db
     - ga - gb
   * - ``diffpair_cc_s``
     - 3.458
     - 3.474
     - 5.996
     - 5.993
     - -0.016
     - +0.002
   * - ``diffpair_cc_m``
     - 3.808
     - 3.826
     - 6.177
     - 6.175
     - -0.018
     - +0.002
   * - ``diffpair_cc_l``
     - 4.372
     - 4.391
     - 6.481
     - 6.479
     - -0.019
     - +0.002

The db rail is the outer of the two drain rails. In a trial extraction with
the two gate rails swapped, 0.035 fF moved between the gates, so the outer
place is worth about 0.018 fF, which is the amount by which db leads da.

11. Mirror and Pair Cross-Checks
================================

11.1 Mirrors
------------

``tests/test_crosscheck_mirrors.py`` runs the ``mirrors`` bench deck on the
schematic views at tt and holds two figures of each of the six mirrors
against hand values from the operating point of the same circuit. The ratio
error must have the sign and lie within 20 % of (gds / ID)(VDS2 - VDS1) of
the mirror devices, and the output resistance must lie within 20 % of the
cascode value (gm + gmb) ro4 ro2 + ro4 + ro2, divided by the number of
stacks. A table in the test holds each mirror's reference current and ratio,
and a case holds that table to the cell descriptions. The test's own
fixtures, called once outside pytest to print their values, give the figures
below. All six lie within 1.3 % of their hand values, and none is a listed
miss.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Mirror
     - Error, bench
     - Error, hand
     - Rout, bench
     - Rout, hand
   * - ``mirror_ncas_s``
     - +0.0229 %
     - +0.0230 %
     - 244.4 Mohm
     - 243.9 Mohm
   * - ``mirror_ncas_m``
     - +0.0182 %
     - +0.0183 %
     - 74.0 Mohm
     - 73.9 Mohm
   * - ``mirror_ncas_l``
     - +0.0147 %
     - +0.0148 %
     - 25.1 Mohm
     - 25.0 Mohm
   * - ``mirror_pcas_s``
     - -0.00611 %
     - -0.00603 %
     - 5337 Mohm
     - 5384 Mohm
   * - ``mirror_pcas_m``
     - -0.00645 %
     - -0.00638 %
     - 1534 Mohm
     - 1541 Mohm
   * - ``mirror_pcas_l``
     - -0.0118 %
     - -0.0117 %
     - 246.7 Mohm
     - 246.8 Mohm

11.2 Pair Offset
----------------

The kit draws pfet_01v8 mismatch as one threshold shift per instance. In
``libs.tech/combined/continuous/models_fet.spice`` the subcircuit
sky130_fd_pr__pfet_01v8 adds to delvto the term
sw_mm_vth0_sky130_fd_pr__pfet_01v8 x mismatch_factor x MC_MM_SWITCH x
AGAUSS(0, 1.0, 1) / sqrt(l w mult), with l and w in um. ``models_global.spice``
sets sw_mm_vth0_sky130_fd_pr__pfet_01v8 to 5.856e-3, so one instance has
sigma(Vt) = 5.856 mV um / sqrt(W L). The tt_mm section sets mismatch_factor
and MC_MM_SWITCH to 1. The oxide and mobility terms are commented out in that
subcircuit, so the kit draws no current-factor mismatch, and the beta term of
the offset is zero whatever the pair's gm/ID.

A side is four fingers in parallel, each its own instance, so its threshold
is the mean of four draws, sigma(Vt) / 2 of one finger, which equals
5.856 mV um / sqrt(W L) with W the side width. The offset is the difference
of two sides::

    sigma(Vos) = sqrt(2) x 5.856 mV um / sqrt(4 Wf L)

With L = 0.5 um and finger widths Wf of 0.5, 1 and 2 um this gives 8.28,
5.86 and 4.14 mV for ``s``, ``m`` and ``l``.

``tests/test_crosscheck_pairs.py`` reads the constant and the form of the
term from the kit files, and fails if the subcircuit holds any other
mismatch draw. One deck of 120 pairs of each size on the schematic views, at
tt with mismatch and seed 1, biased as in the bench, gives each pair's offset
from two operating points 1 mV apart and each finger's threshold from the
same run. The case holds the simulated sigma within 0.8 to 1.25 times the
hand value for each size, and the slope of offset on the threshold difference
of the sides, the mean threshold magnitude of A less that of B, within 0.9 to 1.1 with a
correlation above 0.98. A second case runs ``benches/pairs.sp`` itself at
seeds 1, 2 and 3, prints each finger's threshold after the sweep, and holds
each printed offset within a quarter of the hand sigma of its pair's
threshold difference, and the slope over the nine pairs within 0.9 to 1.1.
The fingers' gm/ID at the bench's bias is 12.1 to 12.6 per volt. The test's
fixtures, called once outside pytest to print their values, give the figures
below.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Pair
     - Sigma, 120 pairs
     - Pelgrom value
     - Ratio
   * - ``diffpair_cc_s``
     - 9.11 mV
     - 8.28 mV
     - 1.10
   * - ``diffpair_cc_m``
     - 6.10 mV
     - 5.86 mV
     - 1.04
   * - ``diffpair_cc_l``
     - 4.05 mV
     - 4.14 mV
     - 0.98

At 120 samples a sigma carries about 6.5 % of statistical error. The
threshold of a side is the mean of its four draws only to first order, and
the second-order part leaves a spread between offset and threshold
difference of 0.51, 0.23 and 0.12 mV for ``s``, ``m`` and ``l``.

11.3 Pair Capacitance
---------------------

``tests/test_pairs_bench.py`` extracts the three pairs with ``signoff
extract`` and runs the wiring alone, devices left out, in ngspice: each side
net is driven with 1 V at 1 MHz while every other port sits at 0 V, and the
current gives the net's total capacitance. The post script's sums must agree
with it within 0.1 % on every net and within 0.002 fF on each difference,
and the two agree to 1e-5 fF. The same file holds the script to
small netlists: a difference of 0.0501 fF fails and 0.0499 fF passes on
either side, the larger of the two differences wins in either order and
either sign, and a garbled, partial, missing or schematic netlist fails.

12. Layout Figures
==================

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
     - 10.91 x 8.45
     - 92.19
   * - ``diffpair_cc_m``
     - 10.91 x 8.95
     - 97.64
   * - ``diffpair_cc_l``
     - 10.91 x 9.95
     - 108.55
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
   * - ``pnp_array_s``
     - 10.15 x 10.15
     - 103.02
   * - ``pnp_array_m``
     - 18.31 x 18.31
     - 335.26
   * - ``pnp_array_l``
     - 30.61 x 30.61
     - 936.97
   * - ``capmim_array_s``
     - 39.07 x 31.55
     - 1232.66
   * - ``capmim_array_m``
     - 50.97 x 32.95
     - 1679.46
   * - ``capmim_array_l``
     - 59.43 x 35.75
     - 2124.62
   * - ``resstring_xhigh_s``
     - 10.78 x 11.67
     - 125.80
   * - ``resstring_xhigh_m``
     - 14.18 x 18.92
     - 268.29
   * - ``resstring_xhigh_l``
     - 21.38 x 33.27
     - 711.31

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
     - pnp_05v5_W3p40L3p40 1:8 arrays, 3 x 3, 5 x 5 and 8 x 5 with two 1x units (section 8)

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
so the pair has no body effect (finding DR15 of the design review). A p+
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

5.1 Design
----------

Every ring is a closed tap annulus 0.29 um wide with licon, li1, mcon and met1
on all four sides, drawn by one generator, ``brasc/primitives/guard.py``.
Along each side the licon and mcon cuts run from one end of the side to the
other at most 0.9 um apart, centre to centre, inside the 1 um of ``ring.1``.
At the cut rules' least pitch every cut became a node of the full RC
extraction, and the vss network of the integrator's OTA alone held 14,000
resistors, which made its transient benches too slow to run. Each cell records every ring it draws, with its
implant, its net and the outer box of its tap, and the ring check of 5.2
holds the GDS to that record.

The n-well ring of ``guardring_m`` sits in an annular n-well 0.84 um wide
(nwell.1), so its core stays p-substrate and the ring collects electrons
before they reach the core. ``guardring_l`` puts a p+ ring on ``vss`` round
the core and the n-well ring on ``vdd`` outside it.

A substrate row is a straight p+ tap 0.29 um wide, contacted along its
length, labelled ``vss`` on its met1.

5.2 Ring Rule Check
-------------------

Extraction is R and C only, so an open or missing ring never shows in
simulation. ``python3 -m brasc.rings FILE.gds ...`` is the project's own rule
check of the rings. It reads each GDS with ``klayout.db``, traces every tap
annulus through its cuts to the labelled ports of the top cell, and compares
what it finds with the cell's declared rings. It runs in ``make test`` and
``make rings``, and it is the check of the fault ``guard_ring_segment_deleted``.
A cell fails on any one of the rules below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Rule
     - A cell fails when
   * - Declared ring
     - the tap of a declared ring does not run closed along its declared
       outer box, or the ring found there is on another net, whatever else
       encloses the devices
   * - Undeclared ring
     - a closed tap annulus matches no declared ring
   * - Substrate devices
     - diffusion or poly outside an n-well, a MIM plate or a pnp marker lies
       outside every closed p+ ring
   * - n-well
     - an n-well that holds a device lies outside every closed p+ ring
   * - Well diffusion
     - diffusion in an n-well lies outside every closed n+ ring of that well
   * - Gap
     - a tap piece is neither a straight row nor a closed annulus
   * - Side contacts
     - a side of a ring carries no licon on its tap, or no mcon between its
       li1 and met1
   * - Contact pitch
     - two neighbouring licon, or two neighbouring mcon, of a ring lie more
       than 1 um apart, centre to centre
   * - Strap
     - the li1 or the met1 over a closed tap does not close round the ring
   * - Net
     - a ring is on no labelled net, or joins two labelled nets
   * - Supply
     - a p+ ring is not on a supply port, or no ring of a cell with devices
       is on one
   * - Shape
     - a closed ring is not a rectangular annulus, so its sides cannot be
       checked

An n-well holds a device when it holds diffusion, poly, the pnp marker or any
tap other than n+ tap. Its n+ tap, ring or row, is the well's own contact and
no device. The collector wells of ``guardring_m`` and ``guardring_l`` hold
only their own n+ ring, so they need no p+ ring round them, and any device
placed in either well fails the cell.

The contact pitch of 1 um is the project's rule ``ring.1``, kept in the rule
table ``brasc/layout/sky130.py`` with the deck ``project``. No kit deck holds
it, so ``tests/test_rules.py`` compares only the kit rules with the kit decks
and holds ``ring.1`` to be absent from both. Neighbouring cuts are the next
ones along the ring, corners included, so a missing corner cut counts. For
each ring and cut layer the check names the widest gap and counts the others.
The widest gap in any built ring is 0.9 um, along the sides.

The check prints one line per file, ``PASS NAME`` or ``FAIL NAME:`` with its
problems joined by semicolons. Positions are in um. A declared ring is named
by its implant, net and outer box, any other ring by the lower-left corner of
its tap. With the left side of its p+ ring deleted, as the planted fault
does, ``diffpair_cc_m`` fails with the line below (broken here).

.. code-block:: text

   FAIL diffpair_cc_m: p+ tap at (0.125, 0.125) um has a gap and encloses
   nothing; declared p+ ring on vss at (0.125, 0.125) to (10.785, 8.825) um
   is not closed in the layout: no p+ tap at (0.125, 0.415) to (0.415,
   8.535) um; n-well at (0.565, 0.565) to (10.345, 8.385) um holds devices
   and lies outside every closed p+ ring; no ring of this cell is on a
   supply port

The exit status is 0 when every cell passes, 1 when a cell fails a rule and
2 when a file or an option cannot be read.

5.3 Layouts Not Built by brasc
------------------------------

A cell built by brasc declares its rings in its description. For any other
GDS the rings are declared on the command line, one ``--ring`` for each
ring, as below.

.. code-block:: text

   python3 -m brasc.rings their.gds --ring p:VSS --ring n:VDD --supply VSS,VDD
   python3 -m brasc.rings their.gds --ring p:VSS@0,0,40.5,22 --ring n:VDD

``IMPLANT`` is ``p`` for p+ tap in the substrate or ``n`` for n+ tap in an
n-well, and ``NET`` is the label of the ring's port. Without a position the
ring may lie anywhere in the cell, and rings are matched by count. With
``@X0,Y0,X1,Y1``, the outer box of the ring's tap in um, the ring is held to
its position, and its tap must run closed along that box. Net names come from
the top cell's text labels on li1, met1, met2 and met3 (67/5, 68/5, 69/5 and
70/5). The same declarations hold for every file of the command and replace
the declaration of a built cell.

``--supply`` names the supply ports. Without it the nets of the declared
rings are taken as supply ports, which leaves the supply rule nothing to
hold, so a designer who wants p+ rings held to the supplies names them. A
GDS whose top cell brasc did not build and which comes with no ``--ring``
fails, with a line that gives the form of the declaration. Garbled
``--ring`` or ``--supply`` text exits 2.

5.4 Tests
---------

``tests/test_rings.py`` runs each rule on small layouts from
``tests/cases/ring_layouts.py`` and on the built cells. Each failing case has
its passing counterpart. The cases include the contact pitch at exactly 1 um
(passes) and at 1.005 um (fails) on a horizontal and on a vertical side, for
licon and for mcon, the widest of two gaps in both orders, and a missing
corner cut. A ring drawn one 5 nm step off its declared position fails, as
does the outer of two nested rings with one or two sides deleted while the
inner ring still encloses the device. A cut one grid step wide across the
li1 or the met1 of an intact ring fails on each of the four sides.
``mirror_pcas_m`` with its p+ ring and that ring's declaration removed fails
on its n-well. The collector wells of ``guardring_m`` and ``guardring_l``
fail with diffusion, p+ tap or poly added in them and pass with n+ tap.
Every built cell passes,
every built cell with one side of its outer ring deleted fails by that ring's
name, and so does every cell with more than one ring when a side of its
smallest ring is deleted. A missing file, a file that is not GDS, a
truncated GDS, two top cells and garbled options all fail.

5.5 Cells Without Devices
-------------------------

The six guard-ring and substrate-row cells hold no device. signoff's ``lvs``
refuses a schematic with no device, so their LVS items stay open in
``signoff/pending`` as ``tool:`` rows. Two own checks stand in. The ring
check traces every ring to its labelled port, and ``tests/test_cells.py``
holds every tap shape of these cells on the net of its one port and each tap
row contacted along its length.

6. MIM Unit Arrays
==================

6.1 Design
----------

The arrays ``capmim_array_{s,m,l}`` are built from one unit capacitor,
sky130_fd_pr__cap_mim_m3_1, with its bottom plate on met3 and its top plate
on capm, contacted by via3 to met4. Every unit in a cell is the same tile:
the same plate, the same via3 cuts, a met4 stub from its top plate and a met2
stub from its bottom plate, both of one length. The units sit on one pitch
in each direction, each capacitor's units are spread so that its centroid
falls where the design needs it, and a ring of dummy units with both plates
on ``vss`` surrounds the array, so every working unit has a unit on all
eight sides.

The unit is the integrator's Cs. Its capm is 4.2 um along the rows and
3.3 um across them. The kit's subcircuit gives its capacitance as
sw_cap_mim_ca (w + dw) (l + dw), which at the three corners is listed below.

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
     - 47.73 x 47.58 um, 2271.0 um2
   * - ``capmim_array_m``
     - ta ba tb bb tc bc vss
     - A 2, B 8, C 2 (1:4:1); 18 dummies
     - 58.53 x 47.58 um, 2784.9 um2
   * - ``capmim_array_l``
     - tsp bsp tip bip tsn bsn tin bin vss
     - Cs 1 and Cint 5 per half; 18 dummies
     - 54.53 x 57.15 um, 3116.4 um2

A port name is the plate (``t`` top, ``b`` bottom) followed by the
capacitor. In ``capmim_array_l`` the capacitor is ``s`` for Cs or ``i`` for
Cint, and the last letter is the half, ``p`` or ``n``. Each device line
names the top plate first, as the kit subcircuit and the LVS deck expect.

The top plates are the summing-node side. In a switched-capacitor stage the
bottom plates are driven and the top plates meet the amplifier's virtual
ground, so the capacitance that sets a ratio is the charge into a top plate
per volt on its own bottom plate. Wiring from a plate to ``vss`` moves no
charge from one capacitor to another and is not part of the ratio, while
any wiring from a plate to another capacitor's net carries charge that the
ratio does not intend, and counts as error (section 6.4).

6.2 Placement
-------------

In the drawings below each letter is one unit, a dot is a dummy, north is up,
and the outer ring of dots is the dummy ring. The column pitch is 7.4 um and
the row pitch 9.57 um in all three cells. A row gap carries one track slot
for the row below it and one for the row above (section 6.3), so a core row
holds units of two capacitors at most, and the patterns are chosen so.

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

``capmim_array_m`` puts the two A units at the ends of the middle row and the
two C units on a diagonal about the centre, with B on the other eight
places. All three centroids lie on the array centre.

::

    .  .  .  .  .  .
    .  B  C  B  B  .
    .  A  B  B  A  .
    .  B  B  C  B  .
    .  .  .  .  .  .

``capmim_array_l`` holds both halves of a differential bank, Cs (``S`` in
the p half, ``s`` in the n half) and Cint (``I`` and ``i``), in a core of
four rows and three columns. A Cs of one unit can only have its centroid at
the array centre by sitting there, and two of them cannot. Each Cs therefore
sits beside the centre, half a row pitch above or below it, and its half's
Cint is spread so that the centroid of Cint falls on that Cs. Cs and Cint of
one half share a centroid, so a linear gradient leaves each half's Cs/Cint
ratio alone, and the n half is the p half turned half a turn about the
centre.

::

    .  .  .  .  .
    .  I  i  I  .
    .  I  S  I  .
    .  i  s  i  .
    .  i  I  i  .
    .  .  .  .  .

6.3 Routing
-----------

Each unit sits in its own cell of a met3 mesh on ``vss``. The mesh keeps
1.26 um from every bottom plate, past capm.2b_a (1.2 um) and, with the plate's
0.14 um margin, past Magic's capm.11 (1.34 um) from capm. No two bottom
plates therefore face each other. The study
``python3 benches/studies/mim_neighbours.py`` extracts two bare units side by
side with Magic: their bottom plates couple 0.161 fF at 1.25 um apart,
0.083 fF at 2.8 um, and not at all at 2.8 um with a 0.4 um met3 line on
``vss`` between them.

A row gap is 5.42 um high. Its mesh strip is 2.9 um high and carries five
lines 0.34 um wide on a 0.64 um pitch, the same in met4 above the strip and
in met2 below it: an outer shield, the slot for the row below, a centre
shield, the slot for the row above, and another outer shield. A slot holds
one capacitor's top-plate track in met4 and its bottom-plate track in met2,
with the mesh between them. The shields are on ``vss``, with a via3 or via2
to the strip every micrometre. Every track thus has a shield of its own
layer on both sides and the mesh on its other face. The column gaps are
2.92 um wide, with a mesh line 0.4 um wide and a met4 shield over it.

A unit's top stub, 0.4 um wide, runs in met4 from a column of via3 cuts along
its capm into the row gap above or below the unit, and its bottom stub,
0.3 um wide, runs in met2 from a via2 at the end of its bottom plate into the
same gap. Where a working unit's stubs enter, the outer shields are cut
0.3 um either side of each stub, and the stubs end on the unit's own
tracks. A dummy's stubs end on the outer shields, which are ``vss``. No
met4 lies over a plate other than its own unit's stub, and no met2 under one,
and every track runs over or under the mesh strip, away from every plate.
Which slot each capacitor takes is worked out by ``capmim.routing``: of the
plans that keep one net per slot and never one net in both slots of a gap,
it takes the one with fewest tracks.

The top tracks leave west to met2 buses and the bottom tracks east to met4
buses, one bus per net, 0.4 um wide on a 1.7 um pitch with a ``vss`` shield
between neighbouring buses. A track crosses the buses of other nets with the
mesh strip between them, and reaches its own bus through a stack of via2 and
via3 on a met3 island 0.5 um square, set in a notch of the strip that keeps
m3.3cd (0.4 um) from the island. The top-plate ports are labelled on the west
buses, the bottom-plate ports on the east buses, and ``vss`` on the ring's
met1. The mesh strips north and south of the array run on over both sides of
the ring and drop to its met1 through via2 and via1.

6.4 Bench
---------

The ``caparrays`` bench is a command bench, ``python3 benches/caparrays.py``.
A command bench's ``cell`` may be a list: with all three arrays listed,
``$SIGNOFF_NETLIST`` holds the three extracted subcircuits in one file, so
one run per corner covers the three arrays and the row judges all of them.

For each capacitor X the bench adds up every kit MIM device between its top
and bottom nets, each as sw_cap_mim_ca (w + dw) (l + dw), and every wiring
capacitor between the same two nets, in either node order, to give C(X). It
also adds up the coupling K(X), every wiring capacitor from either plate of X
to a net of another capacitor, so that a coupling between two capacitors
counts against both. The pieces that an R+C extraction gives a net
(``ta__label0xt0``) count as the net, and a wiring capacitor that reaches a
net which is no port stops the bench. The model parameters come from the
files that ``$SIGNOFF_HEADER`` includes at that corner; the bench also
checks that the kit subcircuit still computes its capacitance in this form,
and refuses a header with a Monte Carlo switch on.

With w(X) the weight of X in the design ratio (1:5, 1:4:1 and 1:5 per half),
the figure of an array takes the coupling at its worst sign,

    ratio_error_pct = 100 (max over X, Y of [C(X) + K(X)] w(Y) / ([C(Y) - K(Y)] w(X)) - 1)

over every ordered pair of two different capacitors. The bench prints each
array's whole matrix of wiring capacitance between its ports as comment
lines, each capacitor's C(X) split into devices and wiring with its K(X),
and then the figure. Any input it cannot read in full (a missing, empty or
garbled netlist, a missing array, port or header file, an unknown element)
makes it exit non-zero before it prints any figure.

``tests/test_caparrays.py`` runs the bench on small netlists written by the
test: couplings between capacitors of 1.01 % and 0.99 % of the figure, on
each pairing of plates, a coupling between the halves of the bank, unequal
figures in both array orders, couplings to ``vss`` left out, the printed
matrix, and the inputs that must fail.

6.5 Figures
-----------

The figures below come from ``signoff run signoff/primitives.toml`` (signoff
1.6c) on the cells committed with this datasheet, row cap_ratio_error, limit
1 %. The row is met at all three corners, with its worst value 0.0153 % at
ff.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - ``capmim_array_s``
     - ``capmim_array_m``
     - ``capmim_array_l``
   * - tt
     - 0.00035 %
     - 0.00977 %
     - 0.01302 %
   * - ss
     - 0.00030 %
     - 0.00836 %
     - 0.01115 %
   * - ff
     - 0.00042 %
     - 0.01150 %
     - 0.01533 %

The bench's print at tt in the same run gives the split below. The own wiring
is 0.556 fF per unit in every capacitor. The largest coupling between two
capacitors is 4 aF, between the bottom plates of B and C in
``capmim_array_m`` and between those of the two Cint in ``capmim_array_l``,
and ``capmim_array_s`` has none.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - Array
     - Capacitor
     - Devices
     - Own wiring
     - Coupling
     - Top to vss
   * - ``capmim_array_s``
     - A
     - 30.015 fF
     - 0.556 fF
     - 0
     - 12.03 fF
   * - ``capmim_array_s``
     - B
     - 150.075 fF
     - 2.780 fF
     - 0
     - 42.68 fF
   * - ``capmim_array_m``
     - A
     - 60.030 fF
     - 1.112 fF
     - 0.002 fF
     - 14.56 fF
   * - ``capmim_array_m``
     - B
     - 240.120 fF
     - 4.448 fF
     - 0.006 fF
     - 50.20 fF
   * - ``capmim_array_m``
     - C
     - 60.030 fF
     - 1.112 fF
     - 0.004 fF
     - 32.00 fF
   * - ``capmim_array_l``
     - Cs, p
     - 30.015 fF
     - 0.556 fF
     - 0.002 fF
     - 12.02 fF
   * - ``capmim_array_l``
     - Cint, p
     - 150.075 fF
     - 2.779 fF
     - 0.006 fF
     - 42.93 fF
   * - ``capmim_array_l``
     - Cs, n
     - 30.015 fF
     - 0.556 fF
     - 0.002 fF
     - 13.00 fF
   * - ``capmim_array_l``
     - Cint, n
     - 150.075 fF
     - 2.779 fF
     - 0.006 fF
     - 45.90 fF

The same run gives the layout figures below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Cell
     - area_um2
     - wiring_fF
   * - ``capmim_array_s``
     - 2271.0
     - 112.9
   * - ``capmim_array_m``
     - 2784.9
     - 201.5
   * - ``capmim_array_l``
     - 3116.4
     - 234.2

6.6 Cross-Check
---------------

``tests/test_crosscheck_caparrays.py`` extracts the three arrays with
``signoff extract signoff/primitives.toml`` and runs ngspice at tt and
1 MHz on the extracted netlists with each net in its role. Each bottom plate
in turn is driven with 1 V while every top plate sits at a virtual ground,
which gives the charge into each summing node, and each top plate in turn is
driven, which gives the couplings between summing nodes. Every port that is
not driven is held at 0 V by a source whose current is read, so the run
measures the whole matrix of capacitance between the ports, the MIM devices
through the kit's own subcircuit. The test holds each capacitor within
0.01 % of the bench's C(X), each coupling between two capacitors within
0.5 aF and 1 % of the bench's matrix, the simulated matrix symmetric, and
each array's ratio error, worked out from the simulated matrix by the
bench's formula, within 0.002 percentage points of the bench's figure. It
also holds every coupling between two capacitors under 0.3 fF, 1 % of a
unit.

The same test plants 0.3 fF between ``ta`` and ``tb`` of
``capmim_array_s``, and in a second case between ``ta`` and ``bb``, in the
simulated netlist only, and requires the comparison to name that coupling
and the simulated ratio error to rise by more than one percentage point.
The extraction has no coupling between ``ta`` and ``tb`` at all, so doubling
it would plant nothing, and 1 % of a unit is planted instead. The earlier
cross-check held every other port at 0 V while driving one top plate and
read only the current into its own bottom plate, so it could not see a
coupling between two top plates.

6.7 Fault
---------

The planted fault ``tests/faults/mim_spacing_cut.patch`` moves one B unit of
``capmim_array_m`` 2.4 um east, towards the B unit beside it, so that their
capm plates stand 0.8 um apart, under capm.2a (0.84 um). In
``signoff run signoff/primitives.toml --only faults`` the drc check catches
it.

6.8 Limits and Open Points
--------------------------

Signoff extracts once, so the wiring capacitance is the same at every corner
and only the MIM devices follow the corner's parameters.

Magic's extraction puts no capm between met4 and met3, so the met4 stub over
a unit's own plate counts as coupling to its own bottom plate. The own
wiring of 0.556 fF per unit, about 1.9 % of the unit, holds this and the
stubs' coupling to each other. It is the same for every unit and so leaves
the ratio alone; the figure is the extraction's, not a measurement.

The top plates' wiring to ``vss`` is not in proportion to the unit count: a
single-unit Cs carries 12.0 fF to 13.0 fF, a five-unit Cint 42.9 fF to
45.9 fF. The tracks run over the mesh and between shields, so this
capacitance follows track length. It does not enter the ratio, but it loads
the summing node and lowers an integrator's feedback factor, and the
capacitor bank must count it.

The shielded routing costs area: the arrays grew from 1232.7, 1679.5 and
2124.6 um2 with unshielded tracks to 2271.0, 2784.9 and 3116.4 um2.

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

7.8 Open Points
---------------

No check of the sign-off flow sees a head whose licon slots are missing.
Magic reads poly under URPM outside the body marker as the resistor contact
``xpc`` whether or not licon is drawn. In a copy with every slot removed
from ``_head`` (the case m04 of the fault draw with seed 20261222),
``signoff run signoff/primitives.toml`` passed ``drc`` and ``lvs`` and met
resistor_tap_error at all three corners. ``tests/test_resstrings.py`` counts the licon
slots in each of the 20 heads of every string in the written GDS, one per
head for s and m and two for l, each 0.19 by 2.0 um, and fails on any other
count or size.

8. Vertical pnp 1:8 Arrays
==========================

8.1 Design
----------

The cells ``pnp_array_s``, ``pnp_array_m`` and ``pnp_array_l`` are the
base-emitter voltage pair of a bandgap core. Each unit is the kit's vertical
pnp_05v5_W3p40L3p40: a 3.40 um square p+ emitter in an n-well base, with the
p-substrate as the collector. The 1x device is one unit in the small and
medium arrays and two units in the large array, and the 8x device is eight
times as many units wired in parallel. Run at equal currents, the two devices
differ in base-emitter voltage by (kT/q) ln 8, 53.78 mV at 27 C.

All three sizes use the one large unit. The kit's W0p68L0p68 model sets a
1:8 error floor of 4.05 %, past the 3 % row ``pnp_dvbe_error`` (section 8.9).
Magic extracts a pnp by its emitter area (11.55 to 11.57 um2 for
W3p40L3p40), so every emitter is drawn as an exact 3.40 um square, and the
SPICE view carries one kit device line per drawn unit, dummies included.

The cells, their ports in SPICE order and their units, columns by rows, are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 16 14 12 12 14 14

   * - Cell
     - Ports
     - Units
     - 1x units
     - 8x units
     - Dummies
     - Design current
   * - ``pnp_array_s``
     - e1 e8 b vss
     - 3 x 3
     - 1
     - 8
     - none
     - 1.734 uA
   * - ``pnp_array_m``
     - e1 e8 b vss
     - 5 x 5
     - 1
     - 8
     - 16
     - 1.734 uA
   * - ``pnp_array_l``
     - e1 e8 b vss
     - 8 x 5
     - 2
     - 16
     - 22
     - 3.468 uA

``e1`` is the 1x emitter, ``e8`` the 8x emitter, ``b`` the common base and
``vss`` the collector, which is the substrate. The design current is the
current of each device, 0.15 uA per um2 of 1x emitter, and each cell carries
it as its parameter ``i1x_ua``.

8.2 Unit Geometry
-----------------

Each unit is drawn from the rule table. The emitter is a p+ diffusion square
with licon, li1, mcon and met1 over it. A closed n+ ring, 0.29 um wide, sits
difftap.3 (0.27 um) from the emitter and is the base contact. The n-well
encloses the ring by difftap.10 (0.18 um), and the pnp marker (82/44) covers
exactly that well, which is what Magic reads as the device's base.
Neighbouring wells keep nwell.2a (1.27 um). The emitter met1 is wider than
3 um, so it stands 10 nm back from the diffusion edge to keep m1.3ab
(0.28 um) from the ring. The unit is 4.88 um across its well and is placed on
a pitch of 6.15 um.

8.3 Array Pattern
-----------------

The 8x units surround the 1x units, so the centroids of both devices fall on
the array centre and a linear gradient across the array cancels to first
order. The small array is the 3 x 3 core alone. The medium array adds a ring
of sixteen dummies round that core, so each active unit sees the same
neighbours on all sides. The large array has a core of three rows by six
columns, with the two 1x units at the two middle places of the middle row,
inside a ring of 22 dummies, eight columns by five rows in all. The patterns, seen from above, are drawn below
(1 a 1x unit, 8 an 8x unit, D a dummy).

::

    pnp_array_s     pnp_array_m         pnp_array_l

                     D D D D D         D D D D D D D D
       8 8 8         D 8 8 8 D         D 8 8 8 8 8 8 D
       8 1 8         D 8 1 8 D         D 8 8 1 1 8 8 D
       8 8 8         D 8 8 8 D         D 8 8 8 8 8 8 D
                     D D D D D         D D D D D D D D

A dummy's emitter is tied to its own base ring by a met1 plate, so a dummy
sits at zero base-emitter voltage.

8.4 Routing
-----------

Every active emitter climbs through via1 to a met2 pad over the emitter, and
both emitter nets stay on met2. The base and collector are met1, so an
emitter wire crosses only base rings, base straps and the collector ring. No
emitter wire passes over an emitter of the other device or of a dummy, and
the e1 and e8 wires cross nowhere. The bars and links that join emitters
along a row lie over the base straps between those units, which couples the
emitters to ``b`` in capacitance only.

The 1x emitters join on a met2 bar along their row to a gap between wells.
In the large array that gap lies between the two 1x units, so the 1x wiring
is mirror-symmetric about the array's vertical centre line and both units
see the same wire. In the small and medium arrays it is the gap on the right
of the 1x unit. The ``e1`` lead, 0.6 um wide, runs down that gap and across
the collector ring to the bottom edge of the cell.

The 8x emitters join on 0.5 um met2 links through their centres, along each
row and up the two outer 8x columns. Below the 1x row the link across the
lead's gap is left out, so the ``e1`` lead crosses no 8x metal, and each
half of that row still reaches an outer column. The ``e8`` lead runs up the
same gap from the top 8x row to the top edge of the cell.

The base rings are joined by met1 straps between neighbours, and ``b`` is
labelled on the strap at the bottom left. ``e1`` and ``e8`` are labelled on
their leads and ``vss`` on the bottom side of the collector ring.

8.5 Wells and Rings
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
and ``python3 -m brasc.rings build/gds/*.gds`` passes all three cells.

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
     - 18.31 x 18.31
     - 335.26
   * - ``pnp_array_m``
     - 30.61 x 30.61
     - 936.97
   * - ``pnp_array_l``
     - 49.06 x 30.61
     - 1501.7

8.6 Bench
---------

The ``pnparrays`` bench (``benches/pnparrays.sp``) feeds the 1x and the 8x
device of each array with the same current from the supply, with base and
collector on ground, so each unit is a diode-connected pnp. Each current is
the array's design current, 0.15 uA per um2 of 1x emitter: 1.734 uA in the
small and medium arrays, and 3.468 uA in the large array, whose 1x device is
two units. Every 1x unit then carries 1.734 uA and every 8x unit an eighth of
it, so the current densities differ by 8 in all three arrays.

The bench prints, once per array, ``dvbe_error_pct``, the size of the error
of V(e1) - V(e8) against (kT/q) ln 8 at the run's temperature. signoff sets
the temperature with ``.temp``, and a behavioural source set to ``temper``
carries it into the control block. A swapped pair reads near 200 %.

The density of 0.15 uA per um2 lies in the flat part of the W3p40L3p40
pair's error. The study deck ``benches/studies/pnp_dvbe_floor.sp`` gives its
least error over 0.02 to 10 uA per um2 at 0.1 uA per um2, 1.190 %, against
1.214 % at the bench density (section 8.9). Below it the recombination base
current (ISE, NE 1.64) lowers the current gain of the 8x units more than that
of the 1x unit. Above it the emitter resistance and high injection (IKF) add
to the 1x unit's voltage. Because the error is this flat, a wrong bench
current would pass unseen, so the cross-check holds each source to the
array's ``i1x_ua`` (section 8.8).

8.7 Figures
-----------

The figures below are the values of ``signoff run signoff/primitives.toml``
on the extracted netlists of the cells committed with this datasheet. The
row ``pnp_dvbe_error`` allows at most 3 %.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Array
     - tt, 27 C
     - ss, 85 C
     - ff, -40 C
   * - ``pnp_array_s``
     - 1.236 %
     - 1.361 %
     - 1.105 %
   * - ``pnp_array_m``
     - 1.236 %
     - 1.361 %
     - 1.105 %
   * - ``pnp_array_l``
     - 1.234 %
     - 1.359 %
     - 1.102 %

All three arrays meet the row at every corner, with at least 1.63 % to
spare. On the schematic views the three arrays read alike, 1.214 % at tt,
1.344 % at ss and 1.074 % at ff
(``signoff sim signoff/primitives.toml pnparrays --corner CORNER --schematic``),
so the extracted wiring adds 0.015 % to 0.031 %.

8.8 Cross-Check
---------------

``tests/test_crosscheck_pnp.py`` reads every current source of the bench
deck back, finds the array emitter it feeds, and holds its value to the
array's ``i1x_ua`` within one part in a million. A source that feeds no
array emitter, an emitter fed by no source or by two, or a value that is not
a number fails the test. It then runs the bench deck on the schematic views
at tt. A second deck, built from the cell descriptions with both emitters at
the cell's own ``i1x_ua``, prints the signed V(e1) - V(e8). The test holds
the 1x emitter higher, the difference within 5 % of the hand value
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
     - 54.44 mV
     - 53.78 mV
     - 1.214 %
   * - ``pnp_array_m``
     - 54.44 mV
     - 53.78 mV
     - 1.214 %
   * - ``pnp_array_l``
     - 54.44 mV
     - 53.78 mV
     - 1.214 %

8.9 Choice of Unit
------------------

The small kit unit, W0p68L0p68, cannot meet ``pnp_dvbe_error`` in any
layout, because its model sets the floor. The study deck
``benches/studies/pnp_dvbe_terms.sp`` runs kit devices, one unit against
eight, at 0.15 uA per um2 of 1x emitter (69.36 nA for W0p68L0p68 and
1.734 uA for W3p40L3p40), tt and 27 C. It runs each pair as the kit gives
it, then with the emission coefficient NF set to 1, then with NF 1 and no
reverse Early voltage VAR, altering each instance's copy of the model with
``altermod``. The command ``ngspice -b benches/studies/pnp_dvbe_terms.sp``
gives the errors below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Model
     - Kit model
     - NF 1
     - NF 1, no VAR
   * - W0p68L0p68 (NF 1.028, VAR 4.3 V)
     - 4.050 %
     - 1.069 %
     - 0.367 %
   * - W3p40L3p40 (NF 1.0009, VAR 4.3 V)
     - 1.214 %
     - 1.119 %
     - 0.397 %

The difference scales with NF, so NF 1.028 alone adds about 3 % to the small
unit's error. VAR adds 0.7 % to either unit. About 0.4 % remains with both
terms removed, which leaves the model's base current and series resistances
to account for it. The large unit keeps VAR and that remainder, and its NF of
1.0009 adds only 0.1 %.

No current lifts the small unit off its floor. The command
``ngspice -b benches/studies/pnp_dvbe_floor.sp`` sweeps the current density
of both kit pairs, tt and 27 C, and gives the errors below.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Density (uA per um2)
     - W0p68L0p68
     - W3p40L3p40
   * - 0.02
     - 4.418 %
     - 1.334 %
   * - 0.05
     - 4.180 %
     - 1.212 %
   * - 0.1
     - 4.077 %
     - 1.190 %
   * - 0.15
     - 4.050 %
     - 1.214 %
   * - 0.2
     - 4.048 %
     - 1.255 %
   * - 0.3
     - 4.078 %
     - 1.355 %
   * - 0.5
     - 4.186 %
     - 1.584 %
   * - 1
     - 4.532 %
     - 2.195 %
   * - 2
     - 5.291 %
     - 3.422 %
   * - 5
     - 7.599 %
     - 6.869 %
   * - 10
     - 11.29 %
     - 11.87 %

The small unit's least error is 4.05 % near 0.2 uA per um2, so an array of
W0p68L0p68 units misses the row whatever its pattern. The large unit stays
under 1.6 % from 0.02 to 0.5 uA per um2.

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

The db rail is the outer of the two drain rails, and db leads da by 0.016 to
0.019 fF in the three sizes.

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
     - 18.31 x 18.31
     - 335.26
   * - ``pnp_array_m``
     - 30.61 x 30.61
     - 936.97
   * - ``pnp_array_l``
     - 49.06 x 30.61
     - 1501.7
   * - ``capmim_array_s``
     - 47.73 x 47.58
     - 2270.99
   * - ``capmim_array_m``
     - 58.53 x 47.58
     - 2784.86
   * - ``capmim_array_l``
     - 54.53 x 57.15
     - 3116.39
   * - ``resstring_xhigh_s``
     - 10.78 x 11.67
     - 125.80
   * - ``resstring_xhigh_m``
     - 14.18 x 18.92
     - 268.29
   * - ``resstring_xhigh_l``
     - 21.38 x 33.27
     - 711.31

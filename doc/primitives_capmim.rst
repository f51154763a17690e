..
   -----------------------------------------------------------------------
   primitives_capmim.rst   MIM unit array datasheet section
   -----------------------------------------------------------------------

MIM Unit Arrays
===============

Design
------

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

Placement
---------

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

Routing
-------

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

Bench
-----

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

Figures
-------

The figures below come from ``signoff run signoff/primitives.toml`` (signoff
1.6c) on the cells of this branch, row cap_ratio_error, limit 1 %. The row is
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

Cross-Check
-----------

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

Fault
-----

The planted fault ``tests/faults/mim_spacing_cut.patch`` moves one B unit of
``capmim_array_m`` 0.7 um towards the C unit below it, so that their capm
plates stand 0.83 um apart, under capm.2a (0.84 um). In
``signoff run signoff/primitives.toml --only faults`` the drc check catches
it, with the KLayout deck's capm.2a at (19.955, 13.36) um.

Limits and Open Points
----------------------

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

The figure table ``doc/primitives_figures.rst`` was not regenerated on this
branch; ``make datasheets`` after the merge adds the cap_ratio_error lines.

..
   -----------------------------------------------------------------------
   primitives_pnp.rst   Datasheet section of the pnp 1:8 arrays
   -----------------------------------------------------------------------

==================================
BRASC Release 1 pnp 1:8 Arrays
==================================

1. Design
=========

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

2. Unit Geometry
================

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

3. Array Pattern
================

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

4. Wells and Rings
==================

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
``signoff run signoff/primitives.toml`` on commit 3217449, listed below.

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

5. Bench
========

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

6. Figures
==========

The figures below are the values of ``signoff run signoff/primitives.toml``
on the extracted netlists at commit 3217449. The row ``pnp_dvbe_error``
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

7. Cross-Check
==============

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

8. Unmet
========

``pnp_array_s`` misses ``pnp_dvbe_error`` by 0.7 % to 1.1 %, and the small
unit's kit model sets the floor. Its emission coefficient NF is 1.028, which
alone makes the difference 2.80 % large, and its reverse Early voltage VAR of
4.3 V adds about 0.75 %. A plain Gummel-Poon model holding only the kit's
IS, NF, VAR and VAF gives 3.54 % to 3.57 % at tt from 20 nA to 5 uA (hand
ngspice runs). The
current gain of the 8x units at an eighth of the current adds about 0.36 %
at the chosen bias. No bias current brings the array under 3 %: the least
error over 20 nA to 5 uA is 4.05 % at tt, 3.78 % at ss and 3.65 % at ff. The
W3p40L3p40 model has NF 1.0009, which is why the medium and large arrays meet
the row with the same layout and bench.

The row is kept in ``signoff/pending`` with this reason. The cell is not
redrawn around it, because the emitter size is the kit's and the bench method
is the row's.

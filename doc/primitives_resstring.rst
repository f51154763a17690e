..
   -----------------------------------------------------------------------
   primitives_resstring.rst   xhigh poly resistor string datasheet section
   -----------------------------------------------------------------------

===========================
xhigh Poly Resistor Strings
===========================

Design
======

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

Layer Recipe
============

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

Layout
======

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

Bench
=====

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

Figures
=======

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

Cross-Check
===========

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

Matching
========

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

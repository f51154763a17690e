..
   -----------------------------------------------------------------------
   integrator.rst   Release 2 first integrator datasheet
   -----------------------------------------------------------------------

==================================
BRASC Release 2 First Integrator
==================================

1. Design
=========

``integrator1`` is the first integrator of the second-order incremental
column ADC, fully differential at 1.8 V: a telescopic cascode OTA with its
own bias generator, a switched-capacitor common-mode feedback, Cs of 30 fF
and Cint of 150 fF per half (g1 = 0.2), NMOS switches on two
non-overlapping phases with delayed copies for the input side, a one-bit
DAC and a differential reset. Every cell takes its sizes from
``brasc.sizing``, whose report is ``doc/sizing.rst``.
``signoff run signoff/integrator.toml`` signs off the block and each of its
cells: ``switch_n`` cells, ``capbank``, ``ota``, ``cmfb_sc`` and
``integrator1``.

In phase 1 each half samples its input on Cs against VCMI, and the CMFB
samples VCMO against ``vbref`` on Cm. In phase 2 the Cs top plate joins the
summing node, the bottom plate takes the DAC level, and the charge lands on
Cint; Cm lies between the output and ``vcmfb`` beside Cc. The p half's Cint
runs from the OTA's ``vinp`` to its ``voutn``, which is the block's
``voutp``, so the block's output follows its input:

   d(voutp - voutn) = g1 ((vinp - vinn) - vdac),  vdac = +0.5 V when dp is
   high, -0.5 V when dn is high.

``brasc.sizing`` sets the figures below; ``doc/sizing.rst`` gives each step
with its numbers, at tt, ss and ff and at the crossings ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - Value
     - Sizing report section
   * - VCMI, VCMO
     - 0.195 V, 0.465 V
     - 7
   * - tail current
     - 80 uA, under the 84 uA the settling estimate asks, held by the
       100 uA supply row
     - 4, 12
   * - pair gm at tt, ss, ff
     - 472, 415, 561 uS at gm/ID 12
     - 3, 5
   * - switch path budget
     - 8.33 kohm, 250 ps with Cs
     - 2
   * - Cc, Cm
     - 5 fF each
     - 10
   * - reset length N_RST
     - 9 periods between conversions, 64 after power-up
     - 9
   * - settling estimate, 0.3 V and 0.9 V steps
     - 2.51 and 2.65 % at tt, 4.21 and 4.39 % at ss, 1.15 and 1.24 % at ff
     - 8
   * - telescopic gain at a swing end
     - 56.3, 54.3, 58.1 dB at tt, ss, ff
     - 8
   * - block current by design
     - 97.5 uA, IBIAS included
     - 12

The sections below give the cells from the smallest up, then the block, the
benches, the sign-off and the block's figures in the converter's terms.

2. Switches
===========

Every switch is one NMOS device at L 0.15 um in fingers of at most 2 um,
without dummies, its body and its p+ ring on ``vss``. The sizing gives each
switch its width from the on-resistance at its own node voltage at ss,
-40 C, with the gate at 1.62 V. On most paths the switches in series times
Cs stay under a quarter of T/10. The DAC switch, the input-side switch on
phi2d and the transfer switch carry the integrating charge in phase 2, and
in series they take half that budget, since their resistance times Cs was a
fifth of the loop's time constant on the extracted block at ss. The CMFB
switches are held to the quarter with Cm and come out at the least width,
so that little channel charge lands on Cm. Switches of one model and width
share one cell, named by the first role it serves. The ``d`` and ``s`` rails run 0.2 um past the
device at each end, so that a met3 riser can leave each of them.

The cells below are those of the current sizing. Size is the outline with
the ring. Wiring is the extracted wiring capacitance of the cell in the
sign-off run named in section 11.

.. list-table::
   :header-rows: 1
   :widths: 22 38 14 8 10 8

   * - Cell
     - Roles
     - Model, W um
     - Fingers
     - Size um
     - Wiring fF
   * - ``switch_n_input``
     - input
     - nfet_01v8, 0.66
     - 1
     - 2.21 x 3.87
     - 1.59
   * - ``switch_n_sample``
     - sample, reset_in, reset_out, cmfb_vcmo, cmfb_out
     - nfet_01v8, 0.42
     - 1
     - 2.21 x 3.63
     - 1.45
   * - ``switch_n_refp``
     - refp, dac
     - nfet_01v8, 3.28
     - 2
     - 2.65 x 4.85
     - 2.74
   * - ``switch_n_transfer``
     - transfer
     - nfet_01v8, 1.43
     - 1
     - 2.21 x 4.64
     - 1.93
   * - ``switch_n_refn``
     - refn
     - nfet_01v8, 0.55
     - 1
     - 2.21 x 3.76
     - 1.47
   * - ``switch_n_cmfb_bias``
     - cmfb_bias, cmfb_ctrl
     - nfet_01v8_lvt, 0.42
     - 1
     - 2.21 x 3.63
     - 1.45

The two CMFB switches near 0.72 V, on ``vbref`` and ``vcmfb``, are
nfet_01v8_lvt, because nfet_01v8 would need 5.9 times the width there. Their
cell carries lvtn over the gate, 0.18 um beyond it, as Magic draws it on GDS
output. At L 0.15 um neighbouring gate contacts would stand closer than
poly.2, so the fingers of a switch share one poly bar below the row.

3. Capacitor bank
=================

``capbank`` holds Cs and Cint of both halves: one unit of 30.02 fF and five
units per half, the arrangement of ``capmim_array_l`` with its dummy ring, in
a 54.53 um x 57.15 um outline. The top plates are the charge-summing side.
Each slot track ends just past the last stub or junction it serves, which
keeps the plates' capacitance to ``vss`` down. Every plate bus runs on up
its own column between the bank's shields to the top edge, where its pin
lies: the Cs top plates and summing nodes in met2 on the west side, the Cs
bottom plates and outputs in met4 on the east side.

The ports, in order, are the following.

.. list-table::
   :header-rows: 1
   :widths: 16 20 64

   * - Port
     - Plate
     - Use
   * - ``csin_p``, ``csin_n``
     - Cs bottom
     - input side, switched between the input and a reference
   * - ``csout_p``, ``csout_n``
     - Cs top
     - switched between VCMI and the summing node
   * - ``sum_p``, ``sum_n``
     - Cint top
     - summing node, the OTA input
   * - ``out_p``, ``out_n``
     - Cint bottom
     - the OTA output
   * - ``vss``
     - mesh, shields, dummies and ring
     - ground

4. OTA
======

4.1 Circuit
-----------

``ota`` is a fully differential telescopic cascode. From VDD down, a PMOS
tail feeds the PMOS input pair, whose n-well sits on the common source
``ps``. PMOS cascodes with their gates on ``vss`` stand in wells tied to
their own sources, the pair drains ``xa`` and ``xb``. NMOS cascodes on
``vcn`` and NMOS loads on ``vcmfb`` complete each side. ``vinp`` drives
``voutn`` and ``vinn`` drives ``voutp``, so the gain from the differential
input to ``voutp - voutn`` is positive.

A local bias generator takes IBIAS, 10 uA from the column bias line, into an
nfet diode of four fingers. One nfet finger mirrors a 2.5 uA branch into the
pfet tail reference diode on ``vbp``. The tail is 32 fingers of that diode,
and one finger each feeds the vbref replica and the NMOS cascode bias. The
vbref replica is one load finger as a diode, so ``vbref`` is the gate voltage
at which the loads carry half the tail current, which the CMFB aims at. The
NMOS cascode gate ``vcn`` comes from three series nfet fingers of the bias
row under one gate. The block draws 97.5 uA by design, IBIAS included.

The devices below are those of ``doc/sizing.rst`` section 13. Counts of the
pair, cascodes and loads are per side.

.. list-table::
   :header-rows: 1
   :widths: 24 16 12 14 10 24

   * - Device
     - Model
     - Fingers
     - Finger W um
     - L um
     - Net
   * - tail
     - pfet_01v8
     - 32
     - 2.40
     - 1
     - vbp to ps
   * - pair
     - pfet_01v8
     - 4
     - 6.24
     - 0.35
     - ps to xa, xb
   * - PMOS cascode
     - pfet_01v8
     - 10
     - 3.62
     - 0.25
     - xa, xb to outputs
   * - NMOS cascode
     - nfet_01v8
     - 10
     - 1.92
     - 0.25
     - outputs to ya, yb
   * - load
     - nfet_01v8
     - 16
     - 2.29
     - 1
     - ya, yb to vss
   * - vbref replica
     - nfet_01v8
     - 1
     - 2.29
     - 1
     - diode on vbref
   * - IBIAS diode, sink
     - nfet_01v8
     - 4, 1
     - 1.00
     - 2
     - ibias, vbp
   * - cascode bias
     - nfet_01v8
     - 3 in series
     - 1.00
     - 2
     - diode on vcn
   * - tail reference, replica and cascode sources
     - pfet_01v8
     - 1 each
     - 2.40
     - 1
     - vbp, vbref, vcn

4.2 Layout
----------

The cell is 58.31 um x 54.28 um. Six rows stand from the top down: the tail
row with the three bias pfets in its middle, the pair in the AABBBBAA order
of ``diffpair_cc``, the two PMOS cascode rows side by side, the NMOS
cascodes of both sides, the loads with the vbref replica between the two
sides, and the nfet bias row. Each row is drawn by the row code of the
primitives, with its own rings: an n+ ring on the well's net and a p+ ring
on ``vss`` round each pfet row, a p+ ring on ``vss`` round each nfet row.
The p+ rings of facing rows are joined across the 1 um gap in met1, and an
outer p+ ring on ``vss`` surrounds the whole cell. Nets between rows run in
vertical met3 trunks landing by via2 on the rows' met2 rails. A region
between gates of two nets is 0.1 um longer than the row code's, so separate
gate contacts keep poly.2 at any length down to 0.15 um. At L 0.35 um no
source shield fits between the pair's gate straps, so the OTA's pair has
none.

The inner nets ``ps``, ``xa``, ``xb``, ``ya``, ``yb``, ``vcn`` and ``vbp``
carry labels, so the extracted netlist keeps their names for the ring check
and for probes. The ports, in order, are below.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Port
     - Layer
     - Use
   * - ``vinp``, ``vinn``
     - met2 rail
     - inputs, the pair gates
   * - ``voutp``, ``voutn``
     - met3 trunk
     - outputs
   * - ``vcmfb``
     - met2 rail
     - load gates, the CMFB control input
   * - ``vbref``
     - met3 trunk
     - load-bias replica output, for the CMFB
   * - ``ibias``
     - met2 rail
     - 10 uA into the bias diode
   * - ``vdd``
     - met1 ring
     - supply, the tail row's n+ ring
   * - ``vss``
     - met1 ring
     - ground, the outer p+ ring

4.3 Headroom
------------

``tests/test_ota_headroom.py`` takes the operating point of the extracted
``ota`` at ss, -40 C and 1.62 V, with the outputs held at VCMO, and prints
source-drain voltage less Vdsat of one tail finger and one pair finger
(DR1, DR18). The table gives the figures of that run, against the edges of
section 7 of ``doc/sizing.rst``.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Inputs
     - Tail mV
     - Pair mV
     - Sizing tail, pair mV
   * - VCMI, 0.195 V
     - 84
     - 173
     - 102, 167
   * - VCMI - 0.16 V
     - 236
     - 16
     - none

At the lower input the pair is 16 mV from leaving saturation. The test holds
the tail at 50 mV or more at VCMI, both margins within 30 mV of the sizing,
and each margin's move to the lower input within 20 mV of 0.16 V.

5. Common-mode feedback
=======================

5.1 Circuit
-----------

``cmfb_sc`` holds Cc of 5 fF from each output to ``vcmfb``, the load gates
of the OTA, and Cm of 5 fF per side. In phase 1 each Cm is charged between
VCMO and ``vbref``, the load-bias replica of the OTA; in phase 2 it lies
between its output and ``vcmfb``, beside Cc. Over the cycles Cc then holds
VCMO less ``vbref``, so the output common mode settles where the loads'
gate voltage is ``vbref`` plus the gap between VCMO and the outputs. In
phase 2 each output carries Cc and Cm, 10 fF, a third of Cs.

The eight switches are below. Each is of the least width, so that little
channel charge lands on the 5 fF plates.

.. list-table::
   :header-rows: 1
   :widths: 14 28 18 20 20

   * - Switch
     - Between
     - Phase
     - Role
     - Cell
   * - ``vcmo_p``, ``vcmo_n``
     - Cm top plate and ``vcmo``
     - phi1
     - cmfb_vcmo
     - ``switch_n_sample``
   * - ``bias_p``, ``bias_n``
     - Cm bottom plate and ``vbref``
     - phi1
     - cmfb_bias
     - ``switch_n_cmfb_bias``
   * - ``out_p``, ``out_n``
     - Cm top plate and the output
     - phi2
     - cmfb_out
     - ``switch_n_sample``
   * - ``ctrl_p``, ``ctrl_n``
     - Cm bottom plate and ``vcmfb``
     - phi2
     - cmfb_ctrl
     - ``switch_n_cmfb_bias``

5.2 Layout
----------

The cell is 30.18 um x 19.50 um. The eight switches stand in one row 0.105
um apart, their p+ rings joined in met1 and the gaps filled with psdm.
Gates fall in met3 risers to the phi1 and phi2 tracks below the row; drains
and sources rise to ten met4 tracks above it. The four capacitors, each a
square capm of 1.43 um (5.00 fF at the kit's nominal values), sit above the
tracks in the order Cm_p, Cc_p, Cc_n, Cm_n. A bottom plate drops straight
to its track; a top plate leaves in met4 beyond Magic's capm.11 distance
and drops in met3. Each capacitor's two risers come down between the risers
of the switch row, which is why the switches stand one capacitor pitch
apart in pairs. Each output's track lies between its own side's Cm plates,
and ``vcmfb`` lies as far from one output as from the other. A p+ ring on
``vss`` and an n+ ring in an annular n-well on ``vdd`` surround the cell;
the well ring collects substrate carriers before they reach the switched
plates, and is the cell's use of ``vdd``.

Every port but ``vss`` is a met4 track across the whole cell, with 4 um at
each end where no riser of the cell stands, so the cell above or below lands
its own risers there. ``vss`` is the p+ ring.

6. Integrator
=============

6.1 Ports and timing
--------------------

The ports, in order, are below. The clock generator, comparator and DAC
logic are outside the block.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Port
     - Edge
     - Use
   * - ``vinp``, ``vinn``
     - right
     - differential input, common mode 0.35 V, plus or minus 0.2 V a side
   * - ``vrefp``, ``vrefn``
     - right
     - DAC levels, 0.60 V and 0.10 V
   * - ``dp``, ``dn``
     - left
     - DAC selects: ``dp`` puts VREFP on the p half and VREFN on the n half
       in phase 2, ``dn`` the reverse
   * - ``vcmi``, ``vcmo``
     - right
     - OTA input common mode, 0.195 V, and output common mode, 0.465 V
   * - ``voutp``, ``voutn``
     - right
     - outputs
   * - ``ibias``
     - right
     - 10 uA from the column bias line
   * - ``phi1``, ``phi1d``, ``phi2``, ``phi2d``
     - left
     - the two phases and their delayed copies
   * - ``rst``
     - left
     - reset
   * - ``vdd``, ``vss``
     - OTA, ring
     - supply, on the OTA's n+ ring, and ground, on the outer p+ ring

The clock runs at 100 MHz. phi1 is high for the first 4.8 ns of each 10 ns
period and phi2 from 5.0 ns to 9.8 ns; phi1d and phi2d follow them 0.2 ns
later on both edges. The switches on the Cs top plates (sample, transfer)
take phi1 and phi2, those on the input side (input, dac) the delayed
copies, so a top plate is always let go first. ``dp`` and ``dn`` change
while phi2d is low and are never high together. ``rst`` rises at the start
of a phase 1 and falls at the end of one; while it is high, the DAC logic
holds ``dp`` and ``dn`` low, so no reference reaches Cs during the reset.

Between conversions ``rst`` spans N_RST = 9 periods. After power-up, and
after any return of the supply, ``rst`` must stay high for at least 64
periods once VDD, the references and IBIAS are within range. With nine
periods there the outputs are released about 250 mV under VCMO and the
first conversion fails at every corner. The power-up length is set at ss,
1.62 V and -40 C, where the extracted block needs 51 periods (section 9).

6.2 Layout
----------

The block is 60.74 um wide and 176.01 um tall, one column. From the bottom
up: ``capbank``; seven gate tracks; one row of the fifteen switches; 23
signal tracks; ``cmfb_sc``; twelve upper tracks; the OTA. An outer p+ ring
on ``vss`` surrounds all of it, joined in met1 to the rings of the bank, the
switch row and the OTA, and in met4 to the ring of ``cmfb_sc``, which lies
inside its n-well ring. Wiring runs vertically in met3 and horizontally in
met4, and in met4 over the OTA, which has none.

The capbank's buses leave its top edge in two met2 bundles. On the west,
each half's Cs top plate and summing node stand side by side, one node in
phase 2, and a vss shield parts the two halves; the summing nodes run on
past ``cmfb_sc`` to the upper tracks. On the east the Cs bottom plates and
outputs, all driven, stand 1.7 um apart without shields, and the outputs
run on to the upper tracks as well. Wherever a track of a summing node or
Cs top plate could face one of the other half, a vss track lies between
them. In the switch row no summing-node or Cs top-plate riser of one half
stands beside one of the other half. phi1 and phi2 reach ``cmfb_sc`` by
risers 1 um outside the bank, away from its buses.

The nets reach the OTA by met4 drawn straight over it and via stacks at
clear places on their pins: the summing nodes on the pair's gate rails,
``vcmfb``, ``ibias`` and ``vdd`` on their rails, ``vbref`` on its trunk, and
each output by a met3 stub 3.5 um sideways from its trunk, so that its met4
stands apart from ``vbref``'s and the summing nodes'. Inner nets are
labelled for the benches' probes: ``sum_p``, ``sum_n``, ``csout_p``,
``csout_n``, ``csin_p``, ``csin_n``, ``dac_p``, ``dac_n``, ``vcmfb``,
``vbref`` and the OTA's own.

LVS of the block is flat against the kit's devices of every cell, with no
black box. The block is 60.74 um wide against the 20 um stretch row of a
column pitch.

7. The caps bench
=================

``benches/caps.py`` reads the extracted ``integrator1``. Every kit MIM device
at the corner's model values and every extracted wiring capacitor between
two nets counts. The bench solves the charge balance of both halves over a
cycle and prints g1 of each half, the differential coefficient ``g1_diff``
and the couplings between the halves.

The balance follows where charge can reach. Each summing node is held at
virtual ground in both phases, and each Cs top plate is held at VCMI in
phase 1 and joins its summing node in phase 2. An input plate moves from the
DAC level to the input and back each cycle, so a coupling from it to a
summing node carries only the change of the DAC level from one cycle to the
next, while a coupling to a Cs top plate carries input charge: in a transient
of the block, 2 fF from ``csin_p`` to ``csout_n`` moved g1 to 0.193, and the
same 2 fF to ``sum_n`` left it at 0.199. The bench therefore takes the input
plates through the Cs top plates only and the outputs through both. It
fails a coupling between the halves above 0.3 fF that moves charge into a
summing node or Cs top plate, prints it as ``coupling_charge_ff``, and prints
the largest of the others, between the two summing nodes or the two outputs,
as ``coupling_inert_ff``. It fails any net it cannot class as static, DAC,
clock or OTA node.

Section 11 names the run. There g1 lies between 0.19903 and 0.19956 for
either half at every corner; ``coupling_charge_ff`` is 0.13 fF and
``coupling_inert_ff`` 3.3 fF, between the summing nodes. The Cs plates
couple no more than 0.29 fF to any other charge net.

A transient of ``integrator1`` on the schematic views at tt with a held
phase 2 gives the step gain; corrected by 1/(1 + 1/(beta G)) with G from the
gain bench it lies within 1 % of the bench's ``g1_diff`` on the committed
copy of the extraction (``tests/test_crosscheck_caps.py``), with and without
2 fF planted, and the planted copy of DR19 fails the bench
(``tests/test_caps.py``).

8. The gain, loop, settle, mismatch and supply benches
======================================================

``benches/gain.sp`` runs on the extracted ``ota`` with IBIAS from a bench
source. A bench common-mode source holds the outputs at VCMO through
``vcmfb``, bounded to 0.3 V about ``vbref``. A servo first finds the inputs
for differential outputs of -0.36 V and +0.36 V, and the input alone is then
swept between them in 240 steps. ``gain_min_db`` is the least local slope
over outputs from -0.3 V to +0.3 V, with the slopes at the two ends taken on
their own. The deck voids the run when the output common mode strays more
than 10 mV from VCMO anywhere in the range.

``benches/loop.sp`` assembles the phase 1 arrangement from extracted cells:
the ``ota``, the Cint of ``capbank``, the switch cells of the block in their
phase 1 state, 30 fF of next-stage load and ``cmfb_sc`` with phi1 high. A
differential Tian probe breaks the loop between each summing node and its
OTA input. ``vcmfb`` and the summing nodes take their DC bias through 1 GH
inductors (DR6). ``pm_deg`` is 180 degrees plus the phase of the return ratio
at its unity crossing. ``benches/ringing.sp`` steps 1 uA differentially into
the outputs of the same arrangement; on the schematic views its margin from
the log decrement lies within 5 degrees of ``pm_deg`` at tt and ss
(``tests/test_crosscheck_loop.py``). On the extracted cells the ringing is
too damped to read: the undershoot is about 1 uV.

``benches/settle.sp`` runs the extracted block with its clocks. The run
starts in reset from the block's own CMFB balance: during the operating
point a bench source holds ``vcmfb`` where Cc's voltage equals Cm's, and its
switch opens at 0.5 ns (DR16). After three ordinary periods, the 0.3 V step
(input -0.2 V against the DAC at -0.5 V) and then the largest legal step
(+0.4 V against -0.5 V) each get a phase 2 held for 50 ns with the clocks
stopped. Each output carries the next stage's 30 fF and the comparator's
5 fF. ``error_pct`` is the larger of the two errors, each the output at the
middle of the fall that would have closed the 4.8 ns slot against the output
at the end of the hold, over the step the output makes. The deck also prints
the summing nodes' common mode at each measured fall, and the output common
mode just before the first and the last measured phi2 rise.

``benches/mc.sp`` is the mismatch bench: one transient of the extracted
block per sample, from the same reset start and CMFB balance as the settle
bench. Ten cycles carry the output to six phase 2 holds of 20 ns each, with
the clocks stopped, at about +0.27 V, +0.30 V, +0.015 V, -0.015 V, -0.27 V
and -0.30 V. Two of them are the settle steps: the 0.3 V step ends in the
+0.27 V hold and the largest legal step, here -0.9 V (-0.4 V against the
DAC at +0.5 V), ends in the -0.27 V hold, so their errors are read as in the
settle bench against the end of a 20 ns hold. G of each pair of neighbouring
holds is the change of output over the opposite change of the virtual
ground, ``sum_p - sum_n``, both read just before phi2 falls, and
``gain_min_db`` is the least of the three (DR7, DR14). ``meets`` prints 1
only when ``gain_min_db`` is at least 46 dB and ``error_pct`` at most 4 %,
so both rows come from the same devices; a step more than a fifth from g1
times its input, or a pair in which the output does not move against the
virtual ground, prints 0. The deck also prints each pair's output common
mode and the DR16 drift between the first and the last phi2 rise.

``tests/test_mc_bench.py`` runs the deck with a behavioural transconductor
in place of the ``ota``. With a gain of 500 every pair reads 500 within
0.05 dB; gains of 197 and 202 print ``meets`` 0 and 1, as do error limits
just under and over the error, and a transfer whose slope is 250 on one
side and 400 on the other gives 250 as the least in both orders. On the
whole schematic view at tt the transient G of each pair lies within 10 % of
the chord of the gain deck between the two holds, each taken at its own
output and output common mode, and one mismatch seed run twice gives the
same G. The check as DR14 words it, the gain deck's local slope at the
pair's mean output and common mode, holds within 10 % about zero and
at -0.285 V, but not at +0.285 V: there the transient reads 656 against a
slope of 492. The two holds of that pair end 7 mV apart in output common
mode, and near the end of the swing the OTA's input for a given output moves
with the common mode, so the transient reading takes in the common-mode
drift of section 10. That case is kept as a strict xfail.

``benches/supply.sp`` averages the current from VDD over ten periods after
two settling periods, with IBIAS drawn from VDD. On the schematic views at tt
it gives 95.05 uA, 2.5 % under the 97.5 uA that the branches of section 12
of ``doc/sizing.rst`` add up to (``tests/test_crosscheck_supply.py`` holds
5 %).

9. Reset
========

While ``rst`` is high, each summing node is tied to VCMI and the two
outputs to each other, the clocks run, and the CMFB holds the output common
mode. ``rst`` rises at the start of a phase 1 and falls at the end of one,
N_RST = 9 periods later between conversions (section 9 of
``doc/sizing.rst``) and 64 periods later after power-up. The DAC logic
holds ``dp`` and ``dn`` low meanwhile; with a decision held instead, each
phase 2 kicks the summing nodes by Cs times 0.5 V, and the last kick has
one phase 1 to decay, which left 4.6 mV at ss.

``benches/reset.sp`` runs the extracted block twice. From power-up every
node starts at 0 V, and supply, references and IBIAS ramp up in 2 ns with
the clocks running. From a 0.3 V start, the operating point holds the
outputs 0.3 V apart and the summing nodes at VCMI through bench switches
that open at 0.5 ns, with the DR16 balance on ``vcmfb``, and ``rst`` rises
with the second phase 1. At the instant ``rst`` starts to fall the deck
prints the differential output (``diff_mv``), the output common mode against
VCMO (``ocm_mv``) and the summing nodes' common mode against VCMI
(``icm_mv``), each the larger of the two starts, and each start's own
values. The project's rows are 1 mV, 5 mV and 5 mV (DR17). The figures of
the run named in section 11 are below, in mV.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure, start
     - tt
     - ss
     - ff
   * - diff, power-up
     - 0.01
     - 0.07
     - 0.01
   * - diff, 0.3 V
     - 0.32
     - 0.70
     - 0.18
   * - ocm, power-up
     - 247
     - 238
     - 251
   * - ocm, 0.3 V
     - 16.7
     - 12.4
     - 24.2
   * - icm, power-up
     - 2.9
     - 6.5
     - 0.6
   * - icm, 0.3 V
     - 0.39
     - 0.45
     - 0.38

The differential residue is met from both starts at every corner, and its
row ``reset_diff`` is binding. The two common-mode rows are not met, print
as stretch rows, and ``unbuilt:case:reset_release`` stays on the pending
list:

- After power-up nine periods of ``rst`` are too few, and the first
  conversion fails at every corner. The bias generator's ``vbp`` node,
  pulled down by one 2.5 uA branch against the gates of 32 tail fingers,
  settles only after about 12 periods. At the release after nine periods
  ``vcmfb`` is still under 0.1 V and the outputs sit 238 to 255 mV under
  VCMO at tt, ss, ff and ss -40 C. Held longer, the outputs go to the
  supply, and the CMFB walks ``vcmfb`` up by a few tens of millivolts a
  period, since each Cm shares its 5 fF of charge with about 190 fF of load
  gates as well as with Cc. The common mode settles after 41 to 51 periods,
  as below.
- From the 0.3 V start the output common mode settles 12 to 25 mV over VCMO.
  The SC CMFB's balance holds Cc at Cm's voltage only up to the charge that
  its switches leave on the 5 fF plates each cycle; a tenth of a femtocoulomb
  there is 20 mV. Cc and Cm together may add no more than a third of Cs to
  each output (plan section 6.1), which caps them at 5 fF each.

The power-up length comes from the same bench with ``rst`` held longer,
``signoff sim signoff/integrator_crossings.toml reset --corner C --at
n_rst=N``, on the extractions of 9c9c9f9, whose layout is that of the run
named in section 11. The power-up start is ready when it leaves the output
common mode at the release within 10 mV of where the 0.3 V start leaves it.
The table gives, at each corner, the least length from which that holds
at every longer length, and the gap, power-up start less 0.3 V start, one
period earlier, at that length and at 64 periods, in mV.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Least length, periods
     - Gap one period earlier
     - Gap at least length
     - Gap at 64 periods
   * - tt
     - 41
     - -32.0
     - -9.5
     - -0.07
   * - ss
     - 44
     - -22.1
     - -6.5
     - 0.01
   * - ff
     - 45
     - 10.1
     - 8.1
     - 0.06
   * - ss -40 C
     - 51
     - -14.5
     - -3.8
     - 0.00

That the gap stays inside 10 mV past each least length comes from one run
per corner of a copy of the deck whose control section held ``rst`` for 100
periods and read the common mode at the end of every phase 1; the copy is
not kept. The common mode rings once as it settles, so at ff the gap is
already inside at 42 and 43 periods and at ss -40 C at 45, before it leaves
again. The worst corner, ss -40 C, sets the power-up reset at 64 periods,
13 over its 51. At 64 periods the differential residue from power-up is
0.32, 0.70, 0.18 and 0.74 mV at tt, ss, ff and ss -40 C, inside the
``reset_diff`` row.

The reset bench holds the input at zero. With the largest input held through
the reset instead, the release run of ``doc/corner_crossings.rst`` (section
7) leaves 0.94 mV at ss, inside the row by 0.06 mV.

The decay of a 0.3 V start on the schematic views at tt has a time constant
of 1.19 ns, the hand value of DR17 (``tests/test_crosscheck_reset.py``,
within 30 %). On the extracted block it is slower, 1.8 ns at tt and 4.1 ns
at ss against hand values of 1.19 ns and 1.77 ns.

10. Common mode in operation
============================

The output common mode moves between the phases. In phase 2 Cs joins each
summing node, and Cm joins Cc; both carry a little common-mode charge, and
with only 5 fF of Cc and Cm against the load gates the CMFB corrects it
slowly. In the settle run on the extracted block the output common mode just
before the first and the last measured integrate edge differs by 2.8 to
6.3 mV, against the 1 mV of DR16, and the deck prints the drift as
``ocm_drift_mv`` without voiding the run. The summing nodes' common mode at
each measured fall lies 9 to 18 mV over VCMI, within the 20 mV of DR2.

The mismatch bench holds phi2 for longer and shows more of this. Over its
191 ns the output common mode rises 4.4 to 20.2 mV across the 40 samples at
ss (18.4, 7.9, 11.4, 9.2 and 16.4 mV for the first five seeds), and in each
20 ns hold it falls back by a few millivolts, as each phase 1 kicks it up.
The samples' own CMFB balance puts the output common mode at the first
integrate edge 3.3 mV sigma about its mean of 460.6 mV. No sample meets
the 1 mV of DR16; section 11 names the run.

``tests/test_cmfb_follows_vcmo.py`` steps VCMO by 100 mV at tt on the
schematic views (DR3). Ten periods later the output common mode at the end
of phase 2 lies 7 mV from the new VCMO, which the test holds. At the end of
phase 1 it lies 41 mV over it, kept as a strict xfail in the same file.

11. Sign-off
============

11.1 Run
--------

``signoff run signoff/integrator.toml`` runs drc, lvs, pex, lef and the
rebuilt views on every cell, the ``caps``, ``gain``, ``loop``, ``settle``,
``supply``, ``reset``, ``noise``, ``psrr`` and ``isd`` benches on the
extracted netlists at tt, ss and ff (``supply`` at tt only, as its row
asks), the ``mc`` bench on 40 mismatch samples at ss, and eight faults. The
figures of this sheet come from the run of a clean clone of commit
``ab2917f`` pinned to two cores, which section 1 of
``doc/bench_times.rst`` describes; it took 2147 s. It ended SIGNOFF
PASS: every check passed and no row of the integrator is left on
``signoff/pending``. ``doc/integrator_figures.rst`` holds its figure table,
written from that run by ``python3 -m brasc.datasheet integrator``.

11.2 Binding rows
-----------------

The binding rows came out as below, each at its worst corner.

.. list-table::
   :header-rows: 1
   :widths: 30 22 24 24

   * - Row
     - Limit
     - Worst
     - tt, ss, ff
   * - dc_gain
     - at least 46 dB
     - 47.84 dB at ss
     - 53.42, 47.84, 55.75
   * - settling_error
     - at most 4 %
     - 2.39 % at ss
     - 1.29, 2.39, 0.96
   * - phase_margin
     - at least 45 deg
     - 71.45 deg at ss
     - 71.52, 71.45, 71.70
   * - supply_current
     - at most 100 uA at tt
     - 95.11 uA
     - 95.11 at tt
   * - g1
     - 0.196 to 0.204
     - 0.19903 at ff
     - 0.19903 to 0.19956
   * - reset_diff
     - at most 1 mV
     - 0.70 mV at ss
     - 0.32, 0.70, 0.18
   * - mc_yield
     - at least 0.95 of 40 at ss
     - 1
     - 1 at ss

The stretch rows print. The block is 60.74 um wide against 20 um, the
reset common-mode rows miss as section 9 gives, both DNL rows are met and
the noise and supply rejection rows miss, as section 12 gives.

11.3 Mismatch
-------------

All 40 samples at ss meet both rows, so ``mc_yield`` is 1 against 0.95.
The table gives the spread of the two figures that ``meets`` combines, and
of the common-mode drift of DR16.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Least
     - Median
     - Greatest
   * - least transient gain, dB
     - 47.45
     - 49.03
     - 51.72
   * - settling error, %
     - 2.32
     - 2.86
     - 3.50
   * - common-mode drift, mV
     - 4.4
     - 13.3
     - 20.2

The least transient gain of every sample lies at a swing end, at -0.285 V
in 28 samples and at +0.285 V in 12; about zero the samples read 55.8 to
56.9 dB. The median sits 1.2 dB over the gain bench's 47.84 dB at ss
without mismatch, for two reasons: the transient reads a chord between
0.27 V and 0.30 V where the bench reads the slope at 0.30 V, and it takes
in the common-mode drift between the two holds (section 8).

11.4 Faults
-----------

The faults are these.

.. list-table::
   :header-rows: 1
   :widths: 30 44 26

   * - Fault
     - Change
     - Must fail
   * - ``input_pair_w_quartered``
     - each input-pair finger drawn at a quarter of its width, the tail
       current kept
     - ``spec:settling_error``
   * - ``cint_units_halved``
     - two of the five Cint units of each half become dummies, g1 0.333
     - ``spec:g1``
   * - ``capbank_mim_spacing_cut``
     - one bank unit moves under capm.2a
     - ``drc``
   * - ``integrator1_mim_spacing_cut``
     - the same patch, judged on the block
     - ``drc:integrator1/capm.2a``
   * - ``cascode_l_minimum``
     - both OTA cascode rows drawn at L 0.15 um, widths kept; only the ota is
       rebuilt, since its row judges the ota alone
     - ``spec:dc_gain``
   * - ``tail_via_removed``
     - the via2 joining the tail rail to the ``ps`` trunk is left out
     - ``lvs``
   * - ``ota_guard_ring_segment_deleted``
     - the left side of the OTA's outer p+ ring is left out
     - the ring check, naming that ring
   * - ``integrator1_guard_ring_segment_deleted``
     - the left side of the block's outer p+ ring is left out
     - the ring check, naming that ring

Every fault was caught in that run. The two faults that change sizes were
predicted by section 11 of ``doc/sizing.rst``; the table sets the figures
under each fault beside the prediction.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure under the fault
     - tt
     - ss
     - ff
   * - pair W quartered, settling %
     - 7.24
     - 11.64
     - 4.59
   * - predicted by the sizing, %
     - 12.54
     - 18.35
     - 7.21
   * - cascode L 0.15 um, least gain dB
     - 45.58
     - 43.05
     - 44.89
   * - predicted end gain by the sizing, dB
     - 45.1
     - 45.3
     - 44.7

The cascode figures lie within the 25 % of DR9 in linear gain. The
pair-width figures do not: the extracted block settles 36 to 42 % better
than the prediction, as it settles better than the sizing's estimate
without the fault (section 8 of ``doc/sizing.rst``, and DR8 of
``doc/design_review.rst``). The fault is caught at every corner, by 0.59
points at ff.

12. Converter figures
=====================

12.1 Modulator model
--------------------

``brasc/model/isd.py`` models the DiFF second-order incremental modulator
of section 4.5.2 of the reference in differential volts, with M = 100
cycles, g2 = 0.25, DAC levels of plus and minus 0.5 V and the input range
of plus and minus 0.4 V. The second integrator takes the first one's
output inverted, and the comparator weighs the first output against the
second. A counter and an accumulator decimate the bits, so the bit of
cycle n weighs M - n. Finite OTA gain G makes each integrator leak: its
pole is 1 / (1 + g / (1 + G)) (equation 4.18 of the reference) and its
coefficient g / (1 + (1 + g) / G) (equation 5.14). Both integrators take
the first one's G, since the second is not drawn yet. The comparator has
50 mV of offset and 1 mV of hysteresis, the limits of the reference's
Table 4.6 halved because the full scale here is 1 V against 2 V there at
the same g1.

The model prints the largest DNL over 24 codes either side of 1/3 and 2/3
of the full scale, where DiFF's dead zones sit, by code density on 64
inputs a code. It also prints the first integrator's peak swing over the
whole input range, which must stay within plus or minus 0.3 V.

The ``isd`` bench runs the model at each corner on inputs it measures on
the run's own extractions (``benches/isd.py``). The gain is the least
local slope over outputs from -0.3 V to +0.3 V, from a 64-step input
sweep of the extracted ``ota`` by ``benches/isd_gain.sp``, which holds the
gain deck's circuit. g1 is the differential coefficient of the ``caps``
bench's charge balance on the extracted ``integrator1``. signoff empties
the integrator's report folder when a run starts, so no bench of a run can
read that run's report. ``python3 -m brasc.model.isd --report
build/signoff/integrator/report.json`` runs the same model afterwards on
the report's least gain and g1.

The run of section 11 gave the figures below. The isd bench's least gain
agrees with the gain bench's within 0.005 dB at every corner.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - least gain, isd bench, dB
     - 53.41
     - 47.84
     - 55.75
   * - least gain, gain bench, dB
     - 53.42
     - 47.84
     - 55.75
   * - g1, differential
     - 0.19933
     - 0.19943
     - 0.19921
   * - dnl_third_lsb, at most 1 LSB
     - 0.26
     - 0.38
     - 0.18
   * - dnl_two_thirds_lsb, at most 1 LSB
     - 0.34
     - 0.37
     - 0.32
   * - peak swing, V
     - 0.179
     - 0.179
     - 0.179

Both DNL rows are met at every corner. The peak swing is the first step
from reset at the end of the input range, g1 (0.4 + 0.5) V, well inside
the 0.3 V that the OTA's gain row covers.

12.2 Model checks
-----------------

``tests/test_isd_model.py`` holds the model to three results of the
reference. The ideal ISD2 spans M (M - 1) / 2 codes between the two DAC
levels, 4950 for M = 100 (equation 4.10), for M of 10, 37, 100 and 400;
the ideal ISD1 spans M - 1. The ideal ISD1 estimates its input within half
a step of 1 / (M - 1) (equation 3.19). The leaky ISD1's plateau about
mid-scale has the width of equation 3.28 within two sweep steps, about
0.1 %, for three pairs of gain and coefficient. ``tests/test_isd_bench.py``
holds the isd deck's least gain within 0.1 dB of the gain bench on the
schematic ``ota`` at tt: 53.621 dB against 53.624 dB.

The reference's Figure 4.13 is not in the text copy held by the project,
so the model is compared with what its text says: DiFF's DNL at low gain
is set by dead zones at 1/3 and 2/3 of the full scale (section 4.5.3), the
DNL stays below 1 LSB with G above 200, 46 dB (section 4.6.1), and Table
4.5 gives 0.68 for DiFF. ``python3 -m brasc.model.isd --table`` prints the
model's figures against G with the comparator above, as below; the last
DNL column covers the whole input range, 16 inputs a code.

.. csv-table::
   :header: "G, dB", "DNL near 1/3, LSB", "DNL near 2/3, LSB", "DNL over the range, LSB", "swing, V"
   :widths: 16 21 21 24 18

   20, 1.739, 3.559, 3.498, 0.161
   26, 1.213, 1.568, 1.542, 0.170
   30, 1.083, 1.034, 1.099, 0.173
   34, 0.770, 0.733, 0.782, 0.176
   40, 0.512, 0.495, 0.464, 0.178
   46, 0.400, 0.384, 0.465, 0.179
   52, 0.161, 0.352, 0.401, 0.179
   60, 0.336, 0.320, 0.338, 0.180
   80, 0.336, 0.304, 0.338, 0.180

The model places the dead zones where the reference does and sees them
grow as G falls, but it crosses 1 LSB between 30 and 34 dB rather than
near 46 dB, and reads 0.30 to 0.34 LSB with a high gain against the
reference's 0.68. The reference's section 4.6.2 has the comparator decide
wrongly within its resolution, where this model holds the last decision;
a scratch copy of the model with that comparator read 0.35 and 0.37 LSB at
46 dB and 1 mV, so the comparator model is not the cause. The text does
not say how the reference extracted its DNL or over which range, so the
difference is listed and not explained. The reference's circuit
simulation found 0.6 LSB at the dead zone near 1/3 (its section 8.1.2).

12.3 Sampled noise
------------------

The ``noise`` bench (``benches/noise.py``, with the deck template
``benches/noise.sp``) gives the sampled thermal noise of one conversion
referred to the differential input. Per cycle, two charges on the Cs top
plate net ``csout`` set the noise that reaches the integrator's state.
When phi1 opens the sample switch, ``csout`` freezes a charge whose noise
all reaches Cint in the next phase 2. In phase 2 ``csout`` and the summing
node share a charge that nothing else reaches, and the charge that
``csout`` keeps when phi2 opens the transfer switch leaves the integrator.
Noise that moves between Cint and the summing node's own capacitance stays
on the summing node and is no error of the cycle. The two charges come
from different phases, so their variances add, and over Cs squared they
give the per-cycle input variance of the reference's equation 5.32. Its
equation 3.15 then gives one conversion, with the worsening factor
W = 1.3267 of the model's decimator for M = 100, which tends to the
reference's 4/3.

The bench builds the charge on each ``csout`` from the run's extracted
netlist: the sum, over every capacitor with one terminal on a piece of the
net, of C times the voltage across it. It holds the block with its clocks
at the phase 1 levels, then at the phase 2 levels, and integrates a
``.noise`` run of that charge from 1 MHz, the conversion rate below which
the reset removes slow noise, to 10 THz. A voltage read at a labelled net
would carry the wiring's own thermal noise, which grows with the top of
the band, while the charge does not: ten times the top moves each variance
by less than 0.2 % (scratch runs at tt, recorded in the template). The
input sources are ideal, so the column driver's share, the reference's
F_buff, is not counted. Flicker noise above 1 MHz is counted, so the figure
errs high, and the switches' own junction charge at ``csout``, about 3 to
4 % of the capacitance the probe counts, is left out.

The run of section 11 gave the figures below. The noise factors are those
of one half, in the reference's sense: the charge variance of each phase
over 2 kT Cs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - input_uv, at most 100 uV
     - 109.3
     - 108.5
     - 105.3
   * - per-cycle input noise, uV
     - 949
     - 942
     - 914
   * - F of phase 1 (sampling)
     - 1.47
     - 1.40
     - 1.54
   * - F of phase 2 (transfer)
     - 1.85
     - 1.80
     - 1.83
   * - Cs, fF
     - 30.57
     - 35.70
     - 25.97
   * - all capacitance on ``csout``, fF, mean of the halves
     - 50.52
     - 55.64
     - 45.91

The stretch row misses at every corner, by 5 to 9 %. On the schematic
views at tt the bench gives 89.7 uV, with F of 0.84 and 1.36: the
extracted ``csout`` nets carry 17 to 23 fF besides Cs, from the Cs top
plate tracks and the switch drains, and the charge they freeze raises the
phase 1 factor from 0.84 to 1.47 at tt. ``csout_n`` carries 6 fF more than
``csout_p``, the same imbalance that section 12.4 finds at the summing
nodes.

``tests/test_noise_bench.py`` holds two checks on the schematic at tt. The
hand value of equation 3.15, with F of 1 for the sampling switches and the
reference's equations 5.30 and 5.31 for phase 2 at the sizing's tt loop,
is 65.2 uV; the bench's 89.7 uV lies 1.38 times above it, inside the
factor of the square root of 2 fixed before the comparison. The hand
formula leaves out the summing node's own 134 fF, between which and Cs the
switch noise above the loop bandwidth divides, so that ``csout`` keeps a
larger share. The second check, equipartition, holds phase 1 against 2 kT
times the capacitance the probe counts, and misses: the ratio is 0.84 and
not 1. The test is a listed strict xfail. In scratch runs one
``nfet_01v8`` switch on an ideal 30 fF capacitor gave 0.85 kT/C against
0.997 for a resistor, because the kit's channel noise falls to about 0.72
of 4 kT gds above 3 GHz; a resistor case holds in the same file, and the
switch case is a second strict xfail.

12.4 Supply rejection
---------------------

The ``psrr`` bench (``benches/psrr.sp``) holds ``integrator1`` in the
integrate arrangement with its clocks at their phase 2 levels: phi2,
phi2d and dp on VDD itself, so the switch gates carry the ripple too, and
phi1, phi1d, rst and dn on ground. ``vcmfb`` and both summing nodes take
their DC bias through 1 GH inductors, as in the loop bench, and the deck
voids the run when the output common mode is more than 10 mV from VCMO or
a summing node more than 20 mV from VCMI. Only VDD carries a 1 V AC
source; IBIAS hangs from VDD as an ideal current and passes no ripple.
``psrr_db`` is the ripple over the differential output it causes at
1 MHz, so larger is better.

The run of section 11 gave the figures below, in dB.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - psrr_db, at least 60 dB
     - 50.4
     - 51.0
     - 49.2
   * - at 100 kHz
     - 67.8
     - 61.0
     - 58.5
   * - at 10 MHz
     - 36.5
     - 37.8
     - 35.4
   * - common-mode output, at 1 MHz
     - 21.9
     - 22.4
     - 20.9

The stretch row misses at every corner. On the schematic views the same
deck gives 99.7 dB at tt (``signoff sim`` with ``--schematic``), so the extracted layout's asymmetry sets the
figure. In phase 2 the CMFB rejects little of the ripple, as the
common-mode row shows, and the summing nodes follow it. The ``caps``
bench of the same run prints 49.2 fF from ``sum_p`` to static nets
against 54.1 fF from ``sum_n`` at tt, so that common-mode ripple charges
the halves unequally and Cint takes the difference. In a scratch copy of
the deck at tt, 5.8 fF added from ``sum_p`` to ground raised the figure
from 50.4 dB to 58.4 dB. Balancing the summing-node routes of
``integrator1`` is the remedy, and it is not made here.

13. Plots
=========

``doc/plots.py`` draws the three figures below from the folder that the run
of section 11 left, ``build/signoff/integrator``, with
``python3 doc/plots.py build/signoff/integrator doc/figures``; they are
generated files. It needs matplotlib, the ``doc`` extra of
``pyproject.toml``. The gain deck writes ``gain_curve.txt`` and the settle
deck ``settle_wave.txt`` into their run folders for it.

.. figure:: figures/integrator_gain.png

   Local gain of the extracted ``ota`` against the differential output at
   tt, ss and ff, from the gain deck's sweep, with the 46 dB row and the
   judged range of plus or minus 0.3 V.

.. figure:: figures/integrator_step.png

   Differential output of the extracted block around the 0.3 V and 0.9 V
   steps of the settle deck at tt, ss and ff, with phi2 and the 5 ns slot.

.. figure:: figures/integrator_mc.png

   Least transient gain and worst settling error of the 40 mismatch
   samples at ss, with the two limits.

14. Crossings and run time
==========================

``doc/corner_crossings.rst`` runs ``gain``, ``settle``, ``loop`` and
``reset`` once more at the four crossings the ranges allow, outside CI.
Every binding row holds there; the least gain is 47.84 dB with ss devices
and low R and C, and the worst settling 2.60 % at the same crossing.

``doc/bench_times.rst`` gives each deck's time in the run of section 11.
The run took 2147 s on two cores and misses the 25 minutes that DR10 asks;
1124 s of it are the 40 mismatch transients, at about 56 s each on one
core.

* loop.sp   Differential loop phase margin in the phase 1 arrangement

* VCMI and VCMO as the sizing gives them; tests/test_ota_decks.py holds
* these digits to brasc.sizing.result().
.param vcmi = 0.195
.param vcmo = 0.465

* ---- supplies, references and column bias ------------------------------------
Vdd    vdd     0      {vdd}
Ibias  vdd     ibias  10u
Vcmi   vcmi    0      {vcmi}
Vcmo   vcmoref 0      {vcmo}
Vin    vin     0      0.35
Vrefp  vrefp   0      0.6
Vrefn  vrefn   0      0.1

* ---- OTA ----------------------------------------------------------------------
* vinp sits on the p half's summing node and drives voutn through pair_a,
* so the p half's Cint (sum_p to out_p) must end on voutn for negative
* feedback: out_p is voutn and out_n is voutp.
Xota   gate_p  gate_n out_n  out_p  vcmfb  vbref  ibias  vdd  0  ota

* ---- differential Tian probe --------------------------------------------------
* One probe in each half between the summing node and the OTA input, as in
* the ngspice loop gain probe after Tian et al. 2001 and F. Wiedmann: Vi in
* series, Ii into the OTA side.  The n half's sources run in antiphase, so
* both runs drive the differential mode only.
Vi_p   gate_p  sum_p  dc 0  ac 1
Vi_n   gate_n  sum_n  dc 0  ac 1  180
Ii_p   0       gate_p dc 0  ac 0
Ii_n   0       gate_n dc 0  ac 0  180

* ---- capacitor bank -------------------------------------------------------------
Xbank  csin_p  csout_p sum_p out_p  csin_n csout_n sum_n out_n  0  capbank

* ---- phase 1 switches -------------------------------------------------------------
* Gates as in any phase 1 of the block: phi1, phi1d and dp high, phi2, phi2d,
* dn and rst low.
* on: input to csin, VCMI to csout, the reference that dp selects to the DAC node
Xin_p      csin_p  vin     vdd  0  switch_n_input
Xin_n      csin_n  vin     vdd  0  switch_n_input
Xsample_p  csout_p vcmi    vdd  0  switch_n_sample
Xsample_n  csout_n vcmi    vdd  0  switch_n_sample
Xrefp_p    dac_p   vrefp   vdd  0  switch_n_refp
Xrefn_n    dac_n   vrefn   vdd  0  switch_n_refn

* off: transfer, DAC, the other reference, reset
Xtran_p    csout_p sum_p   0    0  switch_n_transfer
Xtran_n    csout_n sum_n   0    0  switch_n_transfer
Xdac_p     csin_p  dac_p   0    0  switch_n_refp
Xdac_n     csin_n  dac_n   0    0  switch_n_refp
Xrefn_p    dac_p   vrefn   0    0  switch_n_refn
Xrefp_n    dac_n   vrefp   0    0  switch_n_refp
Xreset_p   sum_p   vcmi    0    0  switch_n_sample
Xreset_n   sum_n   vcmi    0    0  switch_n_sample
Xreset_o   out_p   out_n   0    0  switch_n_sample

* ---- next stage load and the CMFB ------------------------------------------------
* cmfb_sc in phase 1: Cc from each output to vcmfb, each Cm between VCMO
* and vbref, its phase 2 switches off on the outputs and on vcmfb.
Cload_p    out_p   0       30f
Cload_n    out_n   0       30f
Xcmfb      out_p   out_n   vcmfb  vcmoref  vbref  vdd  0  vdd  0  cmfb_sc

* ---- DC-only bias ----------------------------------------------------------------
* The 1 GH inductors are shorts for the operating point and open at the
* loop's frequencies, so vcmfb hangs on cmfb_sc alone and the summing nodes on
* their capacitors.  The common-mode source is bounded as in the gain bench.
Bcm        cmdrive 0       V = v(vbref) + 0.3 * tanh(100 * ((v(out_p) + v(out_n)) / 2 - {vcmo}))
Lcm        cmdrive vcmfb   1G
* Each summing node takes VCMI less half the differential output, so the
* OTA's own offset does not push the outputs apart at DC: with the inputs
* tied to VCMI alone the extracted ota sat with 184 mV between its outputs.
Bsum_p     dcsum_p 0       V = {vcmi} - 0.1 * tanh(5 * (v(out_n) - v(out_p)))
Bsum_n     dcsum_n 0       V = {vcmi} + 0.1 * tanh(5 * (v(out_n) - v(out_p)))
Lsum_p     dcsum_p sum_p   1G
Lsum_n     dcsum_n sum_n   1G
.nodeset v(out_p)={vcmo} v(out_n)={vcmo}

.control
set num_threads=1
set void = 0

* ---- operating point -----------------------------------------------------------
op
let ocm_v = (v(out_p) + v(out_n)) / 2
let voutp_v = v(out_n)
let voutn_v = v(out_p)
let vinp_v = v(gate_p)
let vinn_v = v(gate_n)
let vcmfb_v = v(vcmfb)
let vbref_v = v(vbref)
let ocm_error_mv = 1000 * abs(ocm_v - v(vcmoref))
let vod_mv = 1000 * (v(out_n) - v(out_p))
echo "vod_mv = $&vod_mv"
echo "ocm_v = $&ocm_v"
echo "voutp_v = $&voutp_v"
echo "voutn_v = $&voutn_v"
echo "vinp_v = $&vinp_v"
echo "vinn_v = $&vinn_v"
echo "vcmfb_v = $&vcmfb_v"
echo "vbref_v = $&vbref_v"
echo "ocm_error_mv = $&ocm_error_mv"
if ocm_error_mv > 10
  echo "Error: the output common mode strays $&ocm_error_mv mV from VCMO, more than 10 mV"
  set void = 1
end

* ---- voltage injection, then current injection -------------------------------------
ac dec 40 1k 10G
set voltage_run = $curplot
alter @vi_p[acmag] = 0
alter @vi_n[acmag] = 0
alter @ii_p[acmag] = 1
alter @ii_n[acmag] = 1
ac dec 40 1k 10G

* ---- loop gain ---------------------------------------------------------------------
* Differential halves of the probe's node voltage and series current in
* each run, then D = 2 (I1 V2 - V1 I2) + V1 + I2 and Tian's loop gain
* 1 / (1 - 1 / D), which is the negative of the return ratio; the return
* ratio is positive at low frequency for negative feedback.
let v1 = ({$voltage_run}.v(gate_p) - {$voltage_run}.v(gate_n)) / 2
let i1 = ({$voltage_run}.i(vi_p) - {$voltage_run}.i(vi_n)) / 2
let v2 = (v(gate_p) - v(gate_n)) / 2
let i2 = (i(vi_p) - i(vi_n)) / 2
let d = 2 * (i1 * v2 - v1 * i2) + v1 + i2
let ratio = -1 / (1 - 1 / d)
let ratio_mag = mag(ratio)
let ratio_deg = 180 / pi * cph(ratio)

* ---- phase margin at the unity crossing ----------------------------------------------
let ratio_start = ratio_mag[0]
let phase_start = ratio_deg[0]
echo "ratio_start = $&ratio_start"
if ratio_start < 10
  echo "Error: the return ratio starts at $&ratio_start, too low to cross unity from above"
  set void = 1
end
if abs(phase_start) > 45
  echo "Error: the return ratio starts at $&phase_start degrees, not a negative feedback loop"
  set void = 1
end
* A failed measure keeps this mark, so the figure is then left out.
let f_unity = 1e30
let phase_unity = 1e30
meas ac f_unity when ratio_mag=1 fall=1
meas ac phase_unity find ratio_deg at=$&f_unity
if abs(f_unity) + abs(phase_unity) > 1e29
  set void = 1
end
let pm = 180 + phase_unity
if $void = 0
  echo "pm_deg = $&pm"
end
.endc
.end

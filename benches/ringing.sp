* ringing.sp   Ringing of the phase 1 arrangement after an output current step

* VCMI and VCMO as the sizing gives them; tests/test_ota_decks.py holds
* these digits to brasc.sizing.result().
.param vcmi = 0.195
.param vcmo = 0.465

* The undershoot is about a hundredth of the step, so the defaults are tightened.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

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
Xota   sum_p   sum_n  out_n  out_p  vcmfb  vbref  ibias  vdd  0  ota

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

* ---- differential current step into the outputs ------------------------------------
* 1 uA moves the differential output by about 6 mV, small signal.
Istep_p    0       out_p   pwl(0 0 1n 0 1.01n 1u)
Istep_n    out_n   0       pwl(0 0 1n 0 1.01n 1u)

* ---- DC-only bias ----------------------------------------------------------------
* The inductors are shorts for the operating point and open over the few
* nanoseconds of ringing.  They are 1 H, not the loop deck's 1 GH: at 1 GH
* the transient's first steps stalled at ibias with reltol 1e-6, and 1 H
* with the summing node's capacitance resonates near 350 kHz, far below the
* ringing.  The common-mode source is bounded as in the gain bench.
Bcm        cmdrive 0       V = v(vbref) + 0.3 * tanh(100 * ((v(out_p) + v(out_n)) / 2 - {vcmo}))
Lcm        cmdrive vcmfb   1
* Each summing node takes VCMI less half the differential output, so the
* OTA's own offset does not push the outputs apart at DC: with the inputs
* tied to VCMI alone the extracted ota sat with 184 mV between its outputs.
Bsum_p     dcsum_p 0       V = {vcmi} - 0.1 * tanh(5 * (v(out_n) - v(out_p)))
Bsum_n     dcsum_n 0       V = {vcmi} + 0.1 * tanh(5 * (v(out_n) - v(out_p)))
Lsum_p     dcsum_p sum_p   1
Lsum_n     dcsum_n sum_n   1
.nodeset v(out_p)={vcmo} v(out_n)={vcmo}

.control
set num_threads=1
set void = 0

* ---- operating point -----------------------------------------------------------
op
let ocm_v = (v(out_p) + v(out_n)) / 2
let ocm_error_mv = 1000 * abs(ocm_v - v(vcmoref))
let vod_mv = 1000 * (v(out_n) - v(out_p))
echo "vod_mv = $&vod_mv"
echo "ocm_error_mv = $&ocm_error_mv"
if ocm_error_mv > 10
  echo "Error: the output common mode strays $&ocm_error_mv mV from VCMO, more than 10 mV"
  set void = 1
end

* ---- step response ----------------------------------------------------------------
tran 1p 8n 0 2p
let out = v(out_p) - v(out_n)
let slope = deriv(out)
* A failed measure keeps this mark, so the figure is then left out.
let out_final = 1e30
let t_high = 1e30
let t_low = 1e30
let out_high = 1e30
let out_low = 1e30
meas tran out_final avg out from=6n to=8n
meas tran t_high when slope=0 fall=1 td=1.02n
meas tran t_low when slope=0 rise=1 td=$&t_high
meas tran out_high find out at=$&t_high
meas tran out_low find out at=$&t_low
if abs(out_final) + abs(t_high) + abs(t_low) + abs(out_high) + abs(out_low) > 1e29
  set void = 1
end

* ---- log decrement over half a period, damping, phase margin ------------------------
* The first maximum and the next minimum lie half a damped period apart, so
* their excursions from the final value fall by exp(pi zeta / sqrt(1 - zeta^2)).
* The margin is that of the two-pole loop with this damping.
let over = out_high - out_final
let under = out_final - out_low
if over <= 0 or under <= 0
  echo "Error: the step response does not ring"
  set void = 1
end
let decrement = ln(over / under)
let zeta = decrement / sqrt(pi * pi + decrement * decrement)
let pm_ring = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
echo "zeta = $&zeta"
if $void = 0
  echo "pm_ring_deg = $&pm_ring"
end
.endc
.end

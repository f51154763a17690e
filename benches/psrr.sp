* psrr.sp   First integrator supply rejection in the integrate phase

* VCMI and VCMO as the sizing gives them; tests/test_ota_decks.py holds
* these digits to brasc.sizing.result().
.param vcmi = 0.195
.param vcmo = 0.465

* ---- references, input and the loads outside the block ---------------------------
* cnext is the next stage's sampling capacitor and ccomp the comparator
* input, on each output, as the sizing counts them.
.param vrefp       = 0.6
.param vrefn       = 0.1
.param incm        = 0.35
.param column_bias = 10e-6
.param cnext       = 30e-15
.param ccomp       = 5e-15

* ---- frequencies the control section reads ----------------------------------------
.csparam f_low  = 100e3
.csparam f_spec = 1e6
.csparam f_high = 10e6

* At ff the extracted block's operating point needs gmin stepping, twice a
* run since ac makes its own.  KLU ran that deck in 19 s against 88 s with
* the default solver, and moved psrr_db by less than 0.001 dB at tt, ss
* and ff.  rshunt is left out so that no node rests on it.
.options klu

* ---- supply, references and column bias -------------------------------------------
* Only VDD carries the ripple.  IBIAS hangs from vdd as in the other
* benches, but as an ideal current it passes none, so the figure leaves out
* whatever ripple the column bias line would bring.
Vdd     vdd     0      dc {vdd} ac 1
Ibias   vdd     ibias  {column_bias}
Vcmi    vcmi    0      {vcmi}
Vcmo    vcmo    0      {vcmo}
Vrefp   vrefp   0      {vrefp}
Vrefn   vrefn   0      {vrefn}
Vin     vin     0      {incm}

* ---- integrator in the integrate phase --------------------------------------------
* phi2, phi2d and dp sit on vdd itself, as a clock driver on the same
* supply would hold them, so the switch gates carry the ripple too.
* phi1, phi1d, rst and dn sit on ground.
Xintegrator vin vin vrefp vrefn vdd 0 vcmi vcmo voutp voutn ibias 0 0 vdd vdd 0 vdd 0
+  integrator1
Cnext_p voutp   0      {cnext}
Cnext_n voutn   0      {cnext}
Ccomp_p voutp   0      {ccomp}
Ccomp_n voutn   0      {ccomp}

* ---- DC-only bias -----------------------------------------------------------------
* In phase 2 vcmfb and the summing nodes reach only gates, capacitors and
* open switches, whose leakage alone would set them.  The Cm plates of the
* CMFB hang on closed switches to the outputs and to vcmfb.  The 1 GH
* inductors are shorts for the operating point and open from 100 kHz up.
* The common-mode source is bounded as in the loop bench.
Bcm     cmdrive 0      V = v(xintegrator.vbref) + 0.3 * tanh(100 * ((v(voutp) + v(voutn)) / 2 - {vcmo}))
Lcm     cmdrive xintegrator.vcmfb  1G
* Each summing node takes VCMI less a share of the differential output,
* so the OTA's own offset does not push the outputs apart at DC.  sum_p
* raises voutn through the OTA, so the share is of voutn - voutp.
Bsum_p  dcsum_p 0      V = {vcmi} - 0.1 * tanh(5 * (v(voutn) - v(voutp)))
Bsum_n  dcsum_n 0      V = {vcmi} + 0.1 * tanh(5 * (v(voutn) - v(voutp)))
Lsum_p  dcsum_p xintegrator.sum_p  1G
Lsum_n  dcsum_n xintegrator.sum_n  1G
.nodeset v(voutp)={vcmo} v(voutn)={vcmo}

.control
set num_threads=1
set void = 0

* ---- operating point --------------------------------------------------------------
op
let ocm_v = (v(voutp) + v(voutn)) / 2
let voutp_v = v(voutp)
let voutn_v = v(voutn)
let sum_p_v = v(xintegrator.sum_p)
let sum_n_v = v(xintegrator.sum_n)
let vcmfb_v = v(xintegrator.vcmfb)
let vod_mv = 1000 * (v(voutp) - v(voutn))
let ocm_error_mv = 1000 * abs(ocm_v - v(vcmo))
let sum_p_error_mv = 1000 * abs(sum_p_v - v(vcmi))
let sum_n_error_mv = 1000 * abs(sum_n_v - v(vcmi))
echo "ocm_v = $&ocm_v"
echo "voutp_v = $&voutp_v"
echo "voutn_v = $&voutn_v"
echo "sum_p_v = $&sum_p_v"
echo "sum_n_v = $&sum_n_v"
echo "vcmfb_v = $&vcmfb_v"
echo "vod_mv = $&vod_mv"
echo "ocm_error_mv = $&ocm_error_mv"
echo "sum_p_error_mv = $&sum_p_error_mv"
echo "sum_n_error_mv = $&sum_n_error_mv"
if ocm_error_mv > 10
  echo "Error: the output common mode strays $&ocm_error_mv mV from VCMO, more than 10 mV"
  set void = 1
end
* Off switches leak enough to give a summing node left without its
* inductor an operating point of its own, far from VCMI, with the outputs
* apart.  20 mV is the operating-point bound of BRASC Architecture,
* section 6.4.
if sum_p_error_mv > 20 or sum_n_error_mv > 20
  echo "Error: a summing node strays more than 20 mV from VCMI"
  set void = 1
end

* ---- ripple on VDD ----------------------------------------------------------------
* Ten points a decade put one point on each frequency read.
ac dec 10 $&f_low $&f_high
let supply = mag(v(vdd))
let diff = mag(v(voutp) - v(voutn))
let common = mag((v(voutp) + v(voutn)) / 2)

* ---- readings ---------------------------------------------------------------------
* A failed measure keeps this mark.
let supply_low = 1e30
let supply_spec = 1e30
let supply_high = 1e30
let diff_low = 1e30
let diff_spec = 1e30
let diff_high = 1e30
let common_spec = 1e30
meas ac supply_low find supply at=$&f_low
meas ac supply_spec find supply at=$&f_spec
meas ac supply_high find supply at=$&f_high
meas ac diff_low find diff at=$&f_low
meas ac diff_spec find diff at=$&f_spec
meas ac diff_high find diff at=$&f_high
meas ac common_spec find common at=$&f_spec
if supply_low + supply_spec + supply_high + diff_low + diff_spec + diff_high + common_spec > 1e29
  echo "Error: a reading of the sweep failed, so the rejection is not given"
  set void = 1
end

* ---- rejection --------------------------------------------------------------------
* Zero ripple at a reading means the source carried none, not a perfect
* block.
if $void = 0
  if supply_low = 0 or supply_spec = 0 or supply_high = 0
    echo "Error: the supply carries no ripple at a frequency read"
    set void = 1
  end
  if diff_low = 0 or diff_spec = 0 or diff_high = 0 or common_spec = 0
    echo "Error: no ripple reached the outputs at a frequency read"
    set void = 1
  end
end
if $void = 0
  let psrr = 20 * log10(supply_spec / diff_spec)
  let psrr_low = 20 * log10(supply_low / diff_low)
  let psrr_high = 20 * log10(supply_high / diff_high)
  let psrr_cm = 20 * log10(supply_spec / common_spec)
  echo "psrr_100k_db = $&psrr_low"
  echo "psrr_10meg_db = $&psrr_high"
  echo "psrr_cm_db = $&psrr_cm"
  echo "psrr_db = $&psrr"
end
.endc
.end

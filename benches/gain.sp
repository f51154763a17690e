* gain.sp   Least differential DC gain of the OTA over the output range

* VCMI and VCMO as the sizing gives them; tests/test_ota_decks.py holds
* these digits to brasc.sizing.result().
.param vcmi = 0.195
.param vcmo = 0.465

* The local slope is a difference of near points, so reltol and vntol are
* tightened.  abstol stays at its default: at 1e-15 the extracted ota took
* minutes of gmin stepping for the same figures.
.options reltol=1e-6 vntol=1e-9

* ---- supply and column bias ------------------------------------------------
Vdd    vdd    0      {vdd}
Ibias  vdd    ibias  10u

* ---- differential input about VCMI ------------------------------------------
* din is the differential input: the swept source plus the servo, which
* finds the ends of the sweep and is switched off for the sweep itself.
Vcm    cm     0      {vcmi}
Vcmo   vcmoref 0     {vcmo}
Vin    sweep  0      0
Vgoal  goal   0      0
Eservo din    sweep  goal   vod    1e4
Eod    vod    0      voutp  voutn  1
Einp   vinp   cm     din    0      0.5
Einn   vinn   cm     din    0      -0.5

* ---- bench common-mode loop --------------------------------------------------
* The output common mode is held at VCMO through the load gates.  The tanh
* keeps vcmfb within 0.3 V of the load-bias replica, so a wrong start cannot
* run to a rail; a miss shows as a common-mode error and voids the run.
Bcm    vcmfb  0      V = v(vbref) + 0.3 * tanh(100 * ((v(voutp) + v(voutn)) / 2 - {vcmo}))
.nodeset v(voutp)={vcmo} v(voutn)={vcmo}

Xota   vinp   vinn   voutp  voutn  vcmfb  vbref  ibias  vdd  0  ota

.control
set num_threads=1
set void = 0

* ---- ends of the sweep --------------------------------------------------------
* The servo sets the input for a differential output of 0.36 V either way,
* beyond the judged 0.3 V so that the slope at the ends comes from points
* on both sides.
dc vgoal -0.36 0.36 0.72
let in_low = v(din)[0]
let in_high = v(din)[1]
let miss = abs(v(vod) - v(goal))
if miss[0] > 1e-3 or miss[1] > 1e-3
  echo "Error: the differential output does not reach 0.36 V either way"
  set void = 1
end
if in_high <= in_low
  echo "Error: the differential output falls as the input rises"
  set void = 1
end
let in_step = (in_high - in_low) / 240
set in_low = "$&in_low"
set in_high = "$&in_high"
set in_step = "$&in_step"

* ---- input sweep ----------------------------------------------------------------
alter eservo gain = 0
dc vin $in_low $in_high $in_step
let out = v(voutp) - v(voutn)
let slope = deriv(out)
wrdata gain_curve.txt out slope
let ocm = (v(voutp) + v(voutn)) / 2
let icm = (v(vinp) + v(vinn)) / 2
let ocm_error = abs(ocm - v(vcmoref))

* ---- least slope over outputs from -0.3 V to +0.3 V, ends included ----------------
* meas min looks only at the sweep's points, so the slopes at the two ends
* are taken on their own.
* A failed measure keeps this mark, so the figure is then left out.
let in_neg = 1e30
let in_pos = 1e30
let in_centre = 1e30
let slope_neg = 1e30
let slope_pos = 1e30
let slope_inner = 1e30
let slope_centre = 1e30
let ocm_error_inner = 1e30
let ocm_error_neg = 1e30
let ocm_error_pos = 1e30
meas dc in_neg when out=-0.3
meas dc in_pos when out=0.3
meas dc in_centre when out=0
meas dc slope_neg find slope at=$&in_neg
meas dc slope_pos find slope at=$&in_pos
meas dc slope_inner min slope from=$&in_neg to=$&in_pos
meas dc slope_centre find slope at=$&in_centre
let slope_least = slope_inner
if slope_neg < slope_least
  let slope_least = slope_neg
end
if slope_pos < slope_least
  let slope_least = slope_pos
end

* ---- operating point at output 0 V ------------------------------------------------
meas dc ocm_v find ocm at=$&in_centre
meas dc icm_v find icm at=$&in_centre
meas dc vcmfb_v find v(vcmfb) at=$&in_centre
meas dc vbref_v find v(vbref) at=$&in_centre
let offset_mv = 1000 * in_centre
echo "offset_mv = $&offset_mv"

* ---- common-mode error over the same outputs ----------------------------------------
meas dc ocm_error_inner max ocm_error from=$&in_neg to=$&in_pos
meas dc ocm_error_neg find ocm_error at=$&in_neg
meas dc ocm_error_pos find ocm_error at=$&in_pos
let ocm_error_most = ocm_error_inner
if ocm_error_neg > ocm_error_most
  let ocm_error_most = ocm_error_neg
end
if ocm_error_pos > ocm_error_most
  let ocm_error_most = ocm_error_pos
end
let ocm_error_mv = 1000 * ocm_error_most
echo "ocm_error_mv = $&ocm_error_mv"
if ocm_error_most > 0.01
  echo "Error: the output common mode strays $&ocm_error_mv mV from VCMO, more than 10 mV"
  set void = 1
end
if slope_least <= 0
  echo "Error: the local gain is not positive"
  set void = 1
end
if abs(in_neg) + abs(in_pos) + abs(in_centre) + abs(slope_centre) > 1e29
  set void = 1
end
if abs(slope_neg) + abs(slope_pos) + abs(slope_inner) > 1e29
  set void = 1
end
if abs(ocm_error_inner) + abs(ocm_error_neg) + abs(ocm_error_pos) > 1e29
  set void = 1
end

* ---- figures, unless the run is void ----------------------------------------------
if $void = 0
  let gain_min_db = 20 * log10(slope_least)
  let gain_centre_db = 20 * log10(slope_centre)
  echo "gain_min_db = $&gain_min_db"
  echo "gain_centre_db = $&gain_centre_db"
end
.endc
.end

* isd_gain.sp   OTA gain at set outputs for the modulator model

* benches/isd.py runs this deck after the corner's models and the extracted
* cells, and reads isd_gain.txt.  It holds the gain deck's circuit.  The
* gain deck's servo took 23 s an operating point on the extracted ota, so
* here a coarse input sweep finds the ends and a sweep of 64 steps between
* them gives the curve.

* VCMI and VCMO as the sizing gives them; tests/test_ota_decks.py holds
* these digits to brasc.sizing.result().
.param vcmi = 0.195
.param vcmo = 0.465

* The gain is a difference of near points, so reltol and vntol are
* tightened as in the gain deck.
.options reltol=1e-6 vntol=1e-9

* ---- supply and column bias ------------------------------------------------
Vdd    vdd    0      {vdd}
Ibias  vdd    ibias  10u

* ---- differential input about VCMI ------------------------------------------
Vcm    cm     0      {vcmi}
Vcmo   vcmoref 0     {vcmo}
Vin    din    0      0
Eod    vod    0      voutp  voutn  1
Einp   vinp   cm     din    0      0.5
Einn   vinn   cm     din    0      -0.5

* ---- bench common-mode loop --------------------------------------------------
Bcm    vcmfb  0      V = v(vbref) + 0.3 * tanh(100 * ((v(voutp) + v(voutn)) / 2 - {vcmo}))
.nodeset v(voutp)={vcmo} v(voutn)={vcmo}

Xota   vinp   vinn   voutp  voutn  vcmfb  vbref  ibias  vdd  0  ota

.control
set num_threads=1

* ---- ends of the sweep ---------------------------------------------------------
* The extracted ota's offset is about 0.25 mV and its gain 250 to 600, so
* plus or minus 2.5 mV holds outputs of plus or minus 0.36 V at every corner.
* A crossing that is not found leaves its mark, and isd.py then finds the
* sweep short of the ends.
dc vin -2.5m 2.5m 0.25m
let in_low = -2.5m
let in_high = 2.5m
meas dc in_low when v(vod)=-0.36
meas dc in_high when v(vod)=0.36
let in_step = (in_high - in_low) / 64
set in_low = "$&in_low"
set in_high = "$&in_high"
set in_step = "$&in_step"

* ---- input sweep ----------------------------------------------------------------
dc vin $in_low $in_high $in_step
let ocm = (v(voutp) + v(voutn)) / 2
let ocm_error = ocm - v(vcmoref)
wrdata isd_gain.txt v(vod) v(din) ocm_error
.endc
.end

* pnparrays.sp   1:8 base-emitter voltage difference of the three pnp arrays

* The error budget is a few tenths of a millivolt, so the default tolerances would blur it.
.options reltol=1e-7 abstol=1e-16 vntol=1e-9

* signoff sets .temp; a behavioural source carries it into the control block
Btemp temp 0 V = temper

* ---- 1x and 8x at equal currents ----
* Each source is the array's i1x_ua, 0.15 uA per um2 of 1x emitter on
* W3p40L3p40 units of 11.56 um2.  The 1x device of pnp_array_l is two units,
* so its design current is two unit currents.  The currents come from the
* supply, as a bandgap core's PMOS mirror feeds them.
Vdd   vdd   0    {vdd}

* one 1x unit, 1.734 uA
I1s   vdd   e1s  1.734u
I8s   vdd   e8s  1.734u
Xs    e1s   e8s  0    0    pnp_array_s

I1m   vdd   e1m  1.734u
I8m   vdd   e8m  1.734u
Xm    e1m   e8m  0    0    pnp_array_m

* two 1x units, 3.468 uA
I1l   vdd   e1l  3.468u
I8l   vdd   e8l  3.468u
Xl    e1l   e8l  0    0    pnp_array_l

.control
set num_threads=1
op

* (kT/q) ln 8 at the run's temperature
let vt = 1.380649e-23 * (v(temp) + 273.15) / 1.602176634e-19
let ideal = vt * ln(8)

* the 1x sits higher; a swapped pair reads near 200 %
let es = 100 * abs((v(e1s) - v(e8s)) / ideal - 1)
let em = 100 * abs((v(e1m) - v(e8m)) / ideal - 1)
let el = 100 * abs((v(e1l) - v(e8l)) / ideal - 1)
echo "dvbe_error_pct = $&es"
echo "dvbe_error_pct = $&em"
echo "dvbe_error_pct = $&el"
.endc
.end

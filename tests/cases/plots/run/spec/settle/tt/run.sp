* settle.sp   First integrator settling error after two input steps
* run at tt, 1.8 V, 27 C
.temp 27
.param vdd=1.8
.include cells.spice
.param g1     = 0.2
.param step_a = 0.3
.param step_b = 0.9
.param period  = 10e-9
.param slot    = 5e-9
.param high    = 4.8e-9
.param edge    = 50e-12
.param delay   = 0.2e-9
.param hold    = 50e-9
.param t2 = {2 * period}
.param ta = {3 * period}
.param tb = {ta + period + hold - high}
.param s1 = {period + slot}
.param s2 = {t2 + slot}
.param sa = {ta + slot}
.param sb = {tb + slot}
.csparam first_rise = {slot}
.csparam rise_a     = {sa}
.csparam fall_a     = {sa + high - edge / 2}
.csparam end_a      = {sa + hold - edge}
.csparam rise_b     = {sb}
.csparam fall_b     = {sb + high - edge / 2}
.csparam end_b      = {sb + hold - edge}
.csparam run_end    = {sb + hold}
.csparam expected_a = {g1 * step_a}
.csparam expected_b = {g1 * step_b}
.end

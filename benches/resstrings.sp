* resstrings.sp   Tap voltages of the three xhigh poly resistor strings

* Tap errors sit near 1e-4 of the string voltage, so the default tolerances
* would hide them.
.options reltol=1e-9 abstol=1e-15 vntol=1e-12

* ---- each string across the supply, its sub terminal on ground ---------------
Vs0  s0  0  0
Vs8  s8  0  {vdd}
Xs   s0 s1 s2 s3 s4 s5 s6 s7 s8  0  resstring_xhigh_s

Vm0  m0  0  0
Vm8  m8  0  {vdd}
Xm   m0 m1 m2 m3 m4 m5 m6 m7 m8  0  resstring_xhigh_m

Vl0  l0  0  0
Vl8  l8  0  {vdd}
Xl   l0 l1 l2 l3 l4 l5 l6 l7 l8  0  resstring_xhigh_l

.control
set num_threads=1

* every node voltage into one file per string, read by benches/resstrings.py
op
set wr_singlescale
set wr_vecnames
wrdata taps_resstring_xhigh_s.txt v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(s8)
wrdata taps_resstring_xhigh_m.txt v(m0) v(m1) v(m2) v(m3) v(m4) v(m5) v(m6) v(m7) v(m8)
wrdata taps_resstring_xhigh_l.txt v(l0) v(l1) v(l2) v(l3) v(l4) v(l5) v(l6) v(l7) v(l8)
.endc
.end

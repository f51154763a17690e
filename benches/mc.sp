* mc.sp   Gain and settling of one mismatch sample of the integrator

* VCMI and VCMO as the sizing gives them; tests/test_ota_decks.py holds
* these digits to brasc.sizing.result().
.param vcmi = 0.195
.param vcmo = 0.465

* The two binding rows a sample must meet; tests/test_mc_bench.py holds
* them to signoff/integrator.limits.toml.
.param gain_limit_db   = 46
.param error_limit_pct = 4

* ---- references, input and steps ------------------------------------------------
* A step is the differential input less the DAC level of its cycle: a
* 0.3 V step (A) and the largest legal one, -0.9 V (B), as in the settle
* bench but with the other sign for B.
.param vrefp  = 0.6
.param vrefn  = 0.1
.param incm   = 0.35
.param g1     = 0.2
.param step_a = 0.3
.param step_b = -0.9

* ---- column bias and the loads outside the block --------------------------------
.param column_bias = 10e-6
.param cnext       = 30e-15
.param ccomp       = 5e-15

* ---- clock plan -----------------------------------------------------------------
* Ten cycles from reset.  Six of them hold phi2 high for 20 ns with the
* clocks stopped, and the differential output reaches about +0.27 (A),
* +0.30, +0.015, -0.015, -0.27 (B) and -0.30 V in them.  The ordinary
* cycles 0, 1, 4 and 7 carry the output between the holds.  The settle
* steps end in holds of the gain pairs, so one run of 191 ns gives both
* rows.
.param period = 10e-9
.param slot   = 5e-9
.param high   = 4.8e-9
.param gap    = {period - slot - high}
.param edge   = 50e-12
.param delay  = 0.2e-9
.param dacgap = 0.1e-9
.param hold   = 20e-9
.param opening = 0.5e-9

* Starts of phase 1 (t) and rises of phi2 (s).  Cycle 0's phi2 rises at
* slot; each phase 1 starts a gap after the phi2 before it falls.
.param t1 = {slot + high + gap}
.param s1 = {t1 + slot}
.param t2 = {s1 + high + gap}
.param s2 = {t2 + slot}
.param t3 = {s2 + hold + gap}
.param s3 = {t3 + slot}
.param t4 = {s3 + hold + gap}
.param s4 = {t4 + slot}
.param t5 = {s4 + high + gap}
.param s5 = {t5 + slot}
.param t6 = {s5 + hold + gap}
.param s6 = {t6 + slot}
.param t7 = {s6 + hold + gap}
.param s7 = {t7 + slot}
.param t8 = {s7 + high + gap}
.param s8 = {t8 + slot}
.param t9 = {s8 + hold + gap}
.param s9 = {t9 + slot}

* dn is high in cycles 0 to 3 and dp from cycle 4 on; the DAC changes in
* the middle of phase 1
.param c4 = {t4 + high / 2}

* ---- input per cycle ------------------------------------------------------------
* The differential input each cycle samples, for the steps named.
.param in_0 = 0.025
.param in_2 = {step_a - (vrefp - vrefn)}
.param in_3 = -0.35
.param in_4 = -0.2125
.param in_6 = 0.35
.param in_7 = 0.125
.param in_8 = {step_b + (vrefp - vrefn)}
.param in_9 = 0.35

* ---- instants the control section reads -----------------------------------------
* Each step's output is read where its phi2 rises, in the middle of the
* fall that phi2 would make after its high time, and at the end of its
* hold.  Every hold is read just before its phi2 falls.  The output common
* mode is read at the first and the last rise of phi2, at the end of a
* phase 1, as in the settle bench.
.csparam first_rise  = {slot}
.csparam last_rise   = {s9}
.csparam rise_a      = {s2}
.csparam fall_a      = {s2 + high - edge / 2}
.csparam rise_b      = {s8}
.csparam fall_b      = {s8 + high - edge / 2}
.csparam end_2       = {s2 + hold - edge}
.csparam end_3       = {s3 + hold - edge}
.csparam end_5       = {s5 + hold - edge}
.csparam end_6       = {s6 + hold - edge}
.csparam end_8       = {s8 + hold - edge}
.csparam end_9       = {s9 + hold - edge}
.csparam run_end     = {s9 + hold}
.csparam expected_a  = {g1 * step_a}
.csparam expected_b  = {g1 * step_b}
.csparam gain_limit  = {gain_limit_db}
.csparam error_limit = {error_limit_pct}

* KLU with 1 Tohm from every node to ground, as in the settle bench.
.options klu rshunt=1e12

* ---- supply, references and column bias -----------------------------------------
Vdd     vdd     0      {vdd}
Ibias   vdd     ibias  {column_bias}
Vcmi    vcmi    0      {vcmi}
Vcmo    vcmo    0      {vcmo}
Vrefp   vrefp   0      {vrefp}
Vrefn   vrefn   0      {vrefn}

* ---- differential input about its common mode -----------------------------------
* Each change falls in the middle of a phase 2, while the input switches
* are open.
Vin     din     0      PWL(0 {in_0}
+  {s1 + high / 2} {in_0}  {s1 + high / 2 + edge} {in_2}
+  {s2 + hold / 2} {in_2}  {s2 + hold / 2 + edge} {in_3}
+  {s3 + hold / 2} {in_3}  {s3 + hold / 2 + edge} {in_4}
+  {s5 + hold / 2} {in_4}  {s5 + hold / 2 + edge} {in_6}
+  {s6 + hold / 2} {in_6}  {s6 + hold / 2 + edge} {in_7}
+  {s7 + high / 2} {in_7}  {s7 + high / 2 + edge} {in_8}
+  {s8 + hold / 2} {in_8}  {s8 + hold / 2 + edge} {in_9})
Binp    vinp    0      V = {incm} + 0.5 * v(din)
Binn    vinn    0      V = {incm} - 0.5 * v(din)

* ---- clocks ---------------------------------------------------------------------
* The run starts in reset at the end of a long phase 1, as in the settle
* bench.  After the first, each line below is one cycle's phase.
Vphi1   phi1    0      PWL(0 {vdd}  {high - edge} {vdd}  {high} 0
+  {t1} 0  {t1 + edge} {vdd}  {t1 + high - edge} {vdd}  {t1 + high} 0
+  {t2} 0  {t2 + edge} {vdd}  {t2 + high - edge} {vdd}  {t2 + high} 0
+  {t3} 0  {t3 + edge} {vdd}  {t3 + high - edge} {vdd}  {t3 + high} 0
+  {t4} 0  {t4 + edge} {vdd}  {t4 + high - edge} {vdd}  {t4 + high} 0
+  {t5} 0  {t5 + edge} {vdd}  {t5 + high - edge} {vdd}  {t5 + high} 0
+  {t6} 0  {t6 + edge} {vdd}  {t6 + high - edge} {vdd}  {t6 + high} 0
+  {t7} 0  {t7 + edge} {vdd}  {t7 + high - edge} {vdd}  {t7 + high} 0
+  {t8} 0  {t8 + edge} {vdd}  {t8 + high - edge} {vdd}  {t8 + high} 0
+  {t9} 0  {t9 + edge} {vdd}  {t9 + high - edge} {vdd}  {t9 + high} 0)
Vphi1d  phi1d   0      PWL(0 {vdd}  {delay + high - edge} {vdd}  {delay + high} 0
+  {t1 + delay} 0  {t1 + delay + edge} {vdd}  {t1 + delay + high - edge} {vdd}  {t1 + delay + high} 0
+  {t2 + delay} 0  {t2 + delay + edge} {vdd}  {t2 + delay + high - edge} {vdd}  {t2 + delay + high} 0
+  {t3 + delay} 0  {t3 + delay + edge} {vdd}  {t3 + delay + high - edge} {vdd}  {t3 + delay + high} 0
+  {t4 + delay} 0  {t4 + delay + edge} {vdd}  {t4 + delay + high - edge} {vdd}  {t4 + delay + high} 0
+  {t5 + delay} 0  {t5 + delay + edge} {vdd}  {t5 + delay + high - edge} {vdd}  {t5 + delay + high} 0
+  {t6 + delay} 0  {t6 + delay + edge} {vdd}  {t6 + delay + high - edge} {vdd}  {t6 + delay + high} 0
+  {t7 + delay} 0  {t7 + delay + edge} {vdd}  {t7 + delay + high - edge} {vdd}  {t7 + delay + high} 0
+  {t8 + delay} 0  {t8 + delay + edge} {vdd}  {t8 + delay + high - edge} {vdd}  {t8 + delay + high} 0
+  {t9 + delay} 0  {t9 + delay + edge} {vdd}  {t9 + delay + high - edge} {vdd}  {t9 + delay + high} 0)
Vphi2   phi2    0      PWL(0 0
+  {slot} 0  {slot + edge} {vdd}  {slot + high - edge} {vdd}  {slot + high} 0
+  {s1} 0  {s1 + edge} {vdd}  {s1 + high - edge} {vdd}  {s1 + high} 0
+  {s2} 0  {s2 + edge} {vdd}  {s2 + hold - edge} {vdd}  {s2 + hold} 0
+  {s3} 0  {s3 + edge} {vdd}  {s3 + hold - edge} {vdd}  {s3 + hold} 0
+  {s4} 0  {s4 + edge} {vdd}  {s4 + high - edge} {vdd}  {s4 + high} 0
+  {s5} 0  {s5 + edge} {vdd}  {s5 + hold - edge} {vdd}  {s5 + hold} 0
+  {s6} 0  {s6 + edge} {vdd}  {s6 + hold - edge} {vdd}  {s6 + hold} 0
+  {s7} 0  {s7 + edge} {vdd}  {s7 + high - edge} {vdd}  {s7 + high} 0
+  {s8} 0  {s8 + edge} {vdd}  {s8 + hold - edge} {vdd}  {s8 + hold} 0
+  {s9} 0  {s9 + edge} {vdd})
Vphi2d  phi2d   0      PWL(0 0
+  {slot + delay} 0  {slot + delay + edge} {vdd}  {slot + delay + high - edge} {vdd}  {slot + delay + high} 0
+  {s1 + delay} 0  {s1 + delay + edge} {vdd}  {s1 + delay + high - edge} {vdd}  {s1 + delay + high} 0
+  {s2 + delay} 0  {s2 + delay + edge} {vdd}  {s2 + delay + hold - edge} {vdd}  {s2 + delay + hold} 0
+  {s3 + delay} 0  {s3 + delay + edge} {vdd}  {s3 + delay + hold - edge} {vdd}  {s3 + delay + hold} 0
+  {s4 + delay} 0  {s4 + delay + edge} {vdd}  {s4 + delay + high - edge} {vdd}  {s4 + delay + high} 0
+  {s5 + delay} 0  {s5 + delay + edge} {vdd}  {s5 + delay + hold - edge} {vdd}  {s5 + delay + hold} 0
+  {s6 + delay} 0  {s6 + delay + edge} {vdd}  {s6 + delay + hold - edge} {vdd}  {s6 + delay + hold} 0
+  {s7 + delay} 0  {s7 + delay + edge} {vdd}  {s7 + delay + high - edge} {vdd}  {s7 + delay + high} 0
+  {s8 + delay} 0  {s8 + delay + edge} {vdd}  {s8 + delay + hold - edge} {vdd}  {s8 + delay + hold} 0
+  {s9 + delay} 0  {s9 + delay + edge} {vdd})
Vrst    rst     0      PWL(0 {vdd}  {high - edge} {vdd}  {high} 0)

* ---- DAC bit --------------------------------------------------------------------
* The rising line waits dacgap after the falling one.
Vdp     dp      0      PWL(0 0  {c4 + edge + dacgap} 0  {c4 + 2 * edge + dacgap} {vdd})
Vdn     dn      0      PWL(0 {vdd}  {c4} {vdd}  {c4 + edge} 0)

* ---- integrator and its loads ---------------------------------------------------
Xintegrator vinp vinn vrefp vrefn dp dn vcmi vcmo voutp voutn ibias phi1 phi1d phi2 phi2d rst vdd 0
+  integrator1
Cnext_p voutp   0      {cnext}
Cnext_n voutn   0      {cnext}
Ccomp_p voutp   0      {ccomp}
Ccomp_n voutn   0      {ccomp}

* ---- CMFB balance for the operating point ---------------------------------------
* As in the settle bench: the sample's own balance, released before any
* clock moves.
Bbalance balance  0      V = (v(voutp) + v(voutn)) / 2 - {vcmo} + v(xintegrator.vbref)
Sbalance balance  xintegrator.vcmfb  release  0  balance_switch
Vrelease release  0      PWL(0 1  {opening} 1  {opening + edge} 0)
.model balance_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15
.nodeset v(voutp)={vcmo} v(voutn)={vcmo}

.control
set num_threads=1
set void = 0

* ---- transient ------------------------------------------------------------------
* 0.1 ns bounds the time step.  The gain is a difference of virtual-ground
* readings some 50 uV apart: with the bound at 0.3 ns the least gain moved
* by 0.3 dB at ss, while gear integration or reltol 1e-4 moved it by less
* than 0.02 dB.
tran 0.1n $&run_end
let out = v(voutp) - v(voutn)
let ocm = (v(voutp) + v(voutn)) / 2
let vg = v(xintegrator.sum_p) - v(xintegrator.sum_n)

* ---- readings -------------------------------------------------------------------
* A failed measure keeps this mark, so the run is then void.
let ocm_first = 1e30
let ocm_last = 1e30
let start_a = 1e30
let settled_a = 1e30
let start_b = 1e30
let settled_b = 1e30
meas tran ocm_first find ocm at=$&first_rise
meas tran ocm_last find ocm at=$&last_rise
meas tran start_a find out at=$&rise_a
meas tran settled_a find out at=$&fall_a
meas tran start_b find out at=$&rise_b
meas tran settled_b find out at=$&fall_b
if abs(ocm_first) + abs(ocm_last) > 1e29
  set void = 1
end
if abs(start_a) + abs(settled_a) + abs(start_b) + abs(settled_b) > 1e29
  set void = 1
end

let out_2 = 1e30
let out_3 = 1e30
let out_5 = 1e30
let out_6 = 1e30
let out_8 = 1e30
let out_9 = 1e30
let vg_2 = 1e30
let vg_3 = 1e30
let vg_5 = 1e30
let vg_6 = 1e30
let vg_8 = 1e30
let vg_9 = 1e30
meas tran out_2 find out at=$&end_2
meas tran out_3 find out at=$&end_3
meas tran out_5 find out at=$&end_5
meas tran out_6 find out at=$&end_6
meas tran out_8 find out at=$&end_8
meas tran out_9 find out at=$&end_9
meas tran vg_2 find vg at=$&end_2
meas tran vg_3 find vg at=$&end_3
meas tran vg_5 find vg at=$&end_5
meas tran vg_6 find vg at=$&end_6
meas tran vg_8 find vg at=$&end_8
meas tran vg_9 find vg at=$&end_9
if abs(out_2) + abs(out_3) + abs(out_5) + abs(out_6) + abs(out_8) + abs(out_9) > 1e29
  set void = 1
end
if abs(vg_2) + abs(vg_3) + abs(vg_5) + abs(vg_6) + abs(vg_8) + abs(vg_9) > 1e29
  set void = 1
end

* The local gain at the ends moves with the output common mode, which
* drifts through the run, so each pair's common mode is printed with it.
let ocm_2 = 1e30
let ocm_3 = 1e30
let ocm_5 = 1e30
let ocm_6 = 1e30
let ocm_8 = 1e30
let ocm_9 = 1e30
meas tran ocm_2 find ocm at=$&end_2
meas tran ocm_3 find ocm at=$&end_3
meas tran ocm_5 find ocm at=$&end_5
meas tran ocm_6 find ocm at=$&end_6
meas tran ocm_8 find ocm at=$&end_8
meas tran ocm_9 find ocm at=$&end_9
if abs(ocm_2) + abs(ocm_3) + abs(ocm_5) + abs(ocm_6) + abs(ocm_8) + abs(ocm_9) > 1e29
  set void = 1
end

* ---- common mode (DR16) -----------------------------------------------------------
if $void = 0
  let ocm_drift_mv = 1000 * (ocm_last - ocm_first)
  echo "ocm_first_v = $&ocm_first"
  echo "ocm_last_v = $&ocm_last"
  echo "ocm_drift_mv = $&ocm_drift_mv"
end

* ---- output steps -----------------------------------------------------------------
* A step more than a fifth away from g1 times its input marks a dead or
* reversed output.  That fails the sample rather than voiding the run.
set step_fault = 0
if $void = 0
  let out_step_a = out_2 - start_a
  let out_step_b = out_8 - start_b
  echo "out_step_a_v = $&out_step_a"
  echo "out_step_b_v = $&out_step_b"
  if abs(out_step_a / expected_a - 1) > 0.2 or abs(out_step_b / expected_b - 1) > 0.2
    echo "an output step is more than a fifth away from g1 times its input step"
    set step_fault = 1
  end
end

* ---- settling errors ----------------------------------------------------------------
* Against the end of each 20 ns hold.  Negative while the output is still
* short of where the hold leaves it.
if $void = 0 and $step_fault = 0
  let error_a = 100 * (settled_a - out_2) / out_step_a
  let error_b = 100 * (settled_b - out_8) / out_step_b
  let error_worst = abs(error_a)
  if abs(error_b) > error_worst
    let error_worst = abs(error_b)
  end
  echo "error_a_pct = $&error_a"
  echo "error_b_pct = $&error_b"
  echo "error_pct = $&error_worst"
end

* ---- gain between neighbouring holds ------------------------------------------------
* The output moves against the virtual ground, so the gain is the change
* of output over minus the change of vg.
set gain_fault = 0
if $void = 0
  let gain_pos = (out_3 - out_2) / (vg_2 - vg_3)
  let gain_centre = (out_6 - out_5) / (vg_5 - vg_6)
  let gain_neg = (out_9 - out_8) / (vg_8 - vg_9)
  let at_pos = (out_2 + out_3) / 2
  let at_centre = (out_5 + out_6) / 2
  let at_neg = (out_8 + out_9) / 2
  let ocm_pos = (ocm_2 + ocm_3) / 2
  let ocm_centre = (ocm_5 + ocm_6) / 2
  let ocm_neg = (ocm_8 + ocm_9) / 2
  echo "gain_pos_at_v = $&at_pos"
  echo "gain_centre_at_v = $&at_centre"
  echo "gain_neg_at_v = $&at_neg"
  echo "gain_pos_ocm_v = $&ocm_pos"
  echo "gain_centre_ocm_v = $&ocm_centre"
  echo "gain_neg_ocm_v = $&ocm_neg"
  let gain_least = gain_pos
  if gain_centre < gain_least
    let gain_least = gain_centre
  end
  if gain_neg < gain_least
    let gain_least = gain_neg
  end
  if gain_least <= 0
    echo "the output does not move against the virtual ground in every pair of holds"
    set gain_fault = 1
  end
end
if $void = 0 and $gain_fault = 0
  let gain_pos_db = 20 * log10(gain_pos)
  let gain_centre_db = 20 * log10(gain_centre)
  let gain_neg_db = 20 * log10(gain_neg)
  let gain_min_db = 20 * log10(gain_least)
  echo "gain_pos_db = $&gain_pos_db"
  echo "gain_centre_db = $&gain_centre_db"
  echo "gain_neg_db = $&gain_neg_db"
  echo "gain_min_db = $&gain_min_db"
end

* ---- both rows on the same devices ------------------------------------------------------
if $void = 0
  let meets = 0
  if $step_fault = 0 and $gain_fault = 0
    if gain_min_db >= gain_limit and error_worst <= error_limit
      let meets = 1
    end
  end
  echo "meets = $&meets"
end
.endc
.end

* release.sp   First integrator settling from the release of reset

* VCMI and VCMO as the sizing gives them, and N_RST, whole periods of rst.
* tests/test_ota_decks.py holds the common modes and tests/test_crossings.py
* N_RST to brasc.sizing.result().
.param vcmi  = 0.195
.param vcmo  = 0.465
.param n_rst = 9

* ---- references, input and step ------------------------------------------------
* The input stays at +0.4 V differential.  The first integrate phase has dn
* high, a DAC level of -(vrefp - vrefn), so it carries the largest legal
* step; every later one has dp high and moves the output by -0.02 V.
.param vrefp  = 0.6
.param vrefn  = 0.1
.param incm   = 0.35
.param g1     = 0.2
.param step   = 0.9
.param input  = {step - (vrefp - vrefn)}
.param swing  = 0.3
.param cycles = 12

* ---- column bias and the loads outside the block --------------------------------
.param column_bias = 10e-6
.param cnext       = 30e-15
.param ccomp       = 5e-15

* ---- clock plan -----------------------------------------------------------------
* The start is that of reset.sp's charged run.  The operating point holds
* the outputs swing apart, the bench holds open at the opening time, and
* phi2 waits one period, so the output stays put until rst rises with the
* second phase 1.  rst then spans n_rst periods and falls with the last
* phase 1 of them.  The phi2 that follows carries the step and is held for
* the whole hold with the clocks stopped; cycles - 1 ordinary periods come
* after it.
.param period  = 10e-9
.param slot    = 5e-9
.param high    = 4.8e-9
.param edge    = 50e-12
.param delay   = 0.2e-9
.param dacgap  = 0.1e-9
.param hold    = 50e-9
.param opening = 0.5e-9
.param pulse   = {high - 2 * edge}

* last phase 1 of the reset, n_rst periods in since rst rises one period
* in, then the held phi2 and the first ordinary phase 1
.param last    = {n_rst * period}
.param release = {last + high - edge}
.param sa      = {last + slot}
.param t1      = {last + period + hold - high}

* ---- instants the control section reads -----------------------------------------
* The held step is read as settle.sp reads it: where phi2 rises, in the
* middle of the fall it would make after its high time, and at the end of
* the hold.  Every later phi2 is read in the middle of its fall.
.csparam cm_in      = {vcmi}
.csparam cm_out     = {vcmo}
.csparam swing_mv   = {1000 * swing}
.csparam t_rise     = {period}
.csparam t_release  = {release}
.csparam rise_a     = {sa}
.csparam fall_a     = {sa + high - edge / 2}
.csparam end_a      = {sa + hold - edge}
.csparam first_fall = {t1 + slot + high - edge / 2}
.csparam run_period = {period}
.csparam run_cycles = {cycles}
.csparam expected   = {g1 * step}
.csparam run_end    = {t1 + (cycles - 2) * period + slot + high + 0.25e-9}

* KLU and 1 Tohm on every node, as in settle.sp.
.options klu rshunt=1e12

* ---- supply, references, column bias and input -----------------------------------
Vdd     vdd     0      {vdd}
Ibias   vdd     ibias  {column_bias}
Vcmi    vcmi    0      {vcmi}
Vcmo    vcmo    0      {vcmo}
Vrefp   vrefp   0      {vrefp}
Vrefn   vrefn   0      {vrefn}
Vinp    vinp    0      {incm + input / 2}
Vinn    vinn    0      {incm - input / 2}

* ---- clocks ---------------------------------------------------------------------
* Each clock is three sources in series: the start, the reset and the held
* phase, and the ordinary periods.  The pulse counts end each train, so
* only one source of a clock is ever high.
Vphi1_op     phi1    phi1_a   PWL(0 {vdd}  {high - edge} {vdd}  {high} 0)
Vphi1_reset  phi1_a  phi1_b   PULSE(0 {vdd} {period} {edge} {edge} {pulse} {period} {n_rst})
Vphi1_run    phi1_b  0        PULSE(0 {vdd} {t1} {edge} {edge} {pulse} {period} {cycles - 1})
Vphi1d_op    phi1d   phi1d_a  PWL(0 {vdd}  {delay + high - edge} {vdd}  {delay + high} 0)
Vphi1d_reset phi1d_a phi1d_b  PULSE(0 {vdd} {period + delay} {edge} {edge} {pulse} {period} {n_rst})
Vphi1d_run   phi1d_b 0        PULSE(0 {vdd} {t1 + delay} {edge} {edge} {pulse} {period} {cycles - 1})
Vphi2_reset  phi2    phi2_a   PULSE(0 {vdd} {period + slot} {edge} {edge} {pulse} {period} {n_rst - 1})
Vphi2_held   phi2_a  phi2_b   PWL(0 0  {sa} 0  {sa + edge} {vdd}  {sa + hold - edge} {vdd}  {sa + hold} 0)
Vphi2_run    phi2_b  0        PULSE(0 {vdd} {t1 + slot} {edge} {edge} {pulse} {period} {cycles - 1})
Vphi2d_reset phi2d   phi2d_a  PULSE(0 {vdd} {period + slot + delay} {edge} {edge} {pulse} {period} {n_rst - 1})
Vphi2d_held  phi2d_a phi2d_b  PWL(0 0  {sa + delay} 0  {sa + delay + edge} {vdd}
+  {sa + delay + hold - edge} {vdd}  {sa + delay + hold} 0)
Vphi2d_run   phi2d_b 0        PULSE(0 {vdd} {t1 + slot + delay} {edge} {edge} {pulse} {period} {cycles - 1})
Vrst         rst     0        PWL(0 0  {period} 0  {period + edge} {vdd}  {release} {vdd}  {release + edge} 0)

* ---- DAC bit --------------------------------------------------------------------
* The DAC logic holds both low while rst is high, so dn rises dacgap after
* rst has fallen, before the held phi2d.  It falls in the middle of the
* first ordinary phase 1, and dp rises dacgap after it.
Vdp     dp      0      PWL(0 0  {t1 + high / 2 + edge + dacgap} 0  {t1 + high / 2 + 2 * edge + dacgap} {vdd})
Vdn     dn      0      PWL(0 0  {release + edge + dacgap} 0  {release + 2 * edge + dacgap} {vdd}
+  {t1 + high / 2} {vdd}  {t1 + high / 2 + edge} 0)

* ---- integrator and its loads ---------------------------------------------------
Xintegrator vinp vinn vrefp vrefn dp dn vcmi vcmo voutp voutn ibias phi1 phi1d phi2 phi2d rst vdd 0
+  integrator1
Cnext_p voutp   0      {cnext}
Cnext_n voutn   0      {cnext}
Ccomp_p voutp   0      {ccomp}
Ccomp_n voutn   0      {ccomp}

* ---- start: the output a conversion left, and the CMFB balance --------------------
* During the operating point a floating source holds the outputs swing
* apart, the summing nodes sit at VCMI, and vcmfb sits where Cc's voltage
* equals Cm's (DR16).  Every hold opens at the opening time.
Vhold    hold     0      PWL(0 1  {opening} 1  {opening + edge} 0)
Bbalance balance  0      V = (v(voutp) + v(voutn)) / 2 - {vcmo} + v(xintegrator.vbref)
Sbalance balance  xintegrator.vcmfb  hold  0  hold_switch
Vswing   split    voutn  {swing}
Sswing   split    voutp  hold  0  hold_switch
Ssum_p   vcmi     xintegrator.sum_p  hold  0  hold_switch
Ssum_n   vcmi     xintegrator.sum_n  hold  0  hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15
.nodeset v(voutp)={vcmo + swing / 2} v(voutn)={vcmo - swing / 2}

.control
set num_threads=1
set void = 0

* ---- transient ------------------------------------------------------------------
tran 0.1n $&run_end
let out = v(voutp) - v(voutn)
let ocm = (v(voutp) + v(voutn)) / 2
let vgcm = (v(xintegrator.sum_p) + v(xintegrator.sum_n)) / 2

* ---- start and release ----------------------------------------------------------
* A failed measure keeps this mark, so the figures it feeds are left out.
let held = 1e30
let released = 1e30
meas tran held find out at=$&t_rise
meas tran released find out at=$&t_release
if abs(held) + abs(released) > 1e29
  set void = 1
else
  let start_mv = 1000 * held
  let diff_release = 1000 * abs(released)
  echo "start_mv = $&start_mv"
  echo "diff_release_mv = $&diff_release"
  if abs(start_mv - swing_mv) > 5
    echo "Error: the start holds $&start_mv mV at the rise of rst, not the swing within 5 mV"
    set void = 1
  end
end

* ---- the held step --------------------------------------------------------------
let start_a = 1e30
let settled_a = 1e30
let final_a = 1e30
meas tran start_a find out at=$&rise_a
meas tran settled_a find out at=$&fall_a
meas tran final_a find out at=$&end_a
if abs(start_a) + abs(settled_a) + abs(final_a) > 1e29
  set void = 1
end

* A dead or reversed output would leave the ratio meaningless.
if $void = 0
  let out_step = final_a - start_a
  echo "out_step_v = $&out_step"
  if abs(out_step / expected - 1) > 0.2
    echo "Error: the output step is more than a fifth away from g1 times the input step"
    set void = 1
  end
end
if $void = 0
  let error = 100 * (settled_a - final_a) / out_step
  let error_worst = abs(error)
  echo "error_a_pct = $&error"
  echo "error_pct = $&error_worst"
end

* ---- virtual-ground common mode at each phi2 fall ---------------------------------
* The first reading is the held step's, the others one period apart.
let vg_cm_worst = 0
let fall = 1
while fall <= run_cycles
  let at_fall = fall_a
  if fall > 1
    let at_fall = first_fall + (fall - 2) * run_period
  end
  let vg_fall = 1e30
  meas tran vg_fall find vgcm at=$&at_fall
  set index = "$&fall"
  if abs(vg_fall) > 1e29
    set void = 1
  else
    let vg_error = 1000 * (vg_fall - cm_in)
    echo "vg_cm_{$index}_mv = $&vg_error"
    if abs(vg_error) > vg_cm_worst
      let vg_cm_worst = abs(vg_error)
    end
  end
  let fall = fall + 1
end
if $void = 0
  echo "vg_cm_worst_mv = $&vg_cm_worst"
end

* ---- output common mode after the last phi2 -----------------------------------------
if $void = 0
  let ocm_end = 1e30
  let at_end = first_fall + (run_cycles - 2) * run_period
  meas tran ocm_end find ocm at=$&at_end
  if abs(ocm_end) > 1e29
    set void = 1
  else
    let ocm_error = 1000 * abs(ocm_end - cm_out)
    echo "ocm_end_v = $&ocm_end"
    echo "ocm_error_mv = $&ocm_error"
  end
end
.endc
.end

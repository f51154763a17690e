* reset.sp   Integrator reset from power-up and from a 0.3 V output

* VCMI and VCMO as the sizing gives them; tests/test_ota_decks.py holds
* these digits to brasc.sizing.result().
.param vcmi = 0.195
.param vcmo = 0.465

* N_RST, whole periods of rst; tests/test_reset_bench.py holds it to
* brasc.sizing.result().reset.length.
.param n_rst = 9

* ---- clock -------------------------------------------------------------------
.param period    = 10e-9
.param edge      = 50e-12
.param phi1_high = 4.8e-9
.param phi2_rise = 5e-9
.param phi2_high = 4.8e-9
.param delay     = 0.2e-9

* ---- the two starts -------------------------------------------------------------
* powerup = 1: the block starts uncharged.  At the operating point every
* node but the clock inputs sits at 0 V; supply, references and IBIAS then
* ramp up within the first phase 1 while the clocks run, and rst rises
* with that phase 1.
* powerup = 0: the charged start.  Its operating point holds the outputs
* 0.3 V apart and the summing nodes at VCMI through bench switches, which
* open at hold_end.  phi2 then waits one period, so the output does not
* move before rst rises with the second phase 1.
.param powerup  = 1
.param ramp     = 2e-9
.param hold_end = 0.5e-9
.param swing    = 0.3
.param settled  = {1 - powerup}
.param lead     = {(1 - powerup) * period}
.param width    = {(n_rst - 1) * period + phi1_high - edge}

* rst rises at lead and starts to fall at t_release, the end of its last
* phase 1.  The figures are read at that instant, the last of the reset;
* the run stops before the next phi2.
.csparam t_rise    = {lead}
.csparam t_release = {lead + width}
.csparam t_stop    = {lead + width + 0.25e-9}

* KLU is about ten times faster on the extracted netlist; without rshunt
* it stalled in the first nanosecond.
.options klu rshunt=1e12

* ---- supply, references and column bias ------------------------------------------
Vdd    vdd    0      PWL(0 {settled * vdd}   {ramp} {vdd})
Ibias  vdd    ibias  PWL(0 {settled * 10u}   {ramp} 10u)
Vcmi   vcmi   0      PWL(0 {settled * vcmi}  {ramp} {vcmi})
Vcmo   vcmo   0      PWL(0 {settled * vcmo}  {ramp} {vcmo})
Vrefp  vrefp  0      PWL(0 {settled * 0.6}   {ramp} 0.6)
Vrefn  vrefn  0      PWL(0 {settled * 0.1}   {ramp} 0.1)
Vin    vin    0      PWL(0 {settled * 0.35}  {ramp} 0.35)

* ---- clocks -----------------------------------------------------------------------
* phi1 and phi1d are high at the operating point and fall at the end of
* the first phase 1; phi2 and phi2d first rise lead later than that.
Vphi1  phi1   0      PULSE({vdd} 0 {phi1_high - edge} {edge} {edge} {period - phi1_high} {period})
Vphi1d phi1d  0      PULSE({vdd} 0 {phi1_high - edge + delay} {edge} {edge} {period - phi1_high} {period})
Vphi2  phi2   0      PULSE(0 {vdd} {lead + phi2_rise} {edge} {edge} {phi2_high - 2 * edge} {period})
Vphi2d phi2d  0      PULSE(0 {vdd} {lead + phi2_rise + delay} {edge} {edge} {phi2_high - 2 * edge} {period})
Vrst   rst    0      PULSE(0 {vdd} {lead} {edge} {edge} {width - edge} {2 * n_rst * period})

* The DAC logic holds dp and dn low while rst is high (doc/integrator.rst,
* section 7), so no reference reaches Cs during the reset.  With a bit held
* instead, each phase 2 kicks the summing nodes by Cs times 0.5 V, and the
* last kick has one phase 1 to decay: 4.6 mV was left at ss.
Vdp    dp     0      0
Vdn    dn     0      0

Xint   vin vin vrefp vrefn dp dn vcmi vcmo voutp voutn ibias phi1 phi1d phi2 phi2d rst vdd 0 integrator1

* ---- charged start: bench holds during the operating point ---------------------------
* The CMFB balance of the plan (DR16) sets vcmfb for the block's own output
* common mode; a floating source puts the outputs 0.3 V apart.  In the
* power-up run the switches stay open.
Vhold  hold    0       PWL(0 {settled} {hold_end} {settled} {hold_end + edge} 0)
Bbal   balance 0       V = (v(voutp) + v(voutn)) / 2 - {vcmo} + v(xint.vbref)
Sbal   balance xint.vcmfb  hold 0 swhold
Vswing split   voutn   {swing}
Sswing split   voutp   hold 0 swhold
Ssum_p vcmi    xint.sum_p  hold 0 swhold
Ssum_n vcmi    xint.sum_n  hold 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e15
.nodeset v(voutp)={settled * (vcmo + swing / 2)} v(voutn)={settled * (vcmo - swing / 2)}

.control
set num_threads=1
set void = 0

* ---- power-up ------------------------------------------------------------------------
tran 0.1n $&t_stop
set powerup_plot = $curplot
let vod = v(voutp) - v(voutn)
let ocm = (v(voutp) + v(voutn)) / 2
let icm = (v(xint.sum_p) + v(xint.sum_n)) / 2
* A failed measure keeps this mark, so the run's figures are then left out.
let vod_powerup = 1e30
let ocm_powerup = 1e30
let icm_powerup = 1e30
let vcmo_powerup = 1e30
let vcmi_powerup = 1e30
meas tran vod_powerup find vod at=$&t_release
meas tran ocm_powerup find ocm at=$&t_release
meas tran icm_powerup find icm at=$&t_release
meas tran vcmo_powerup find v(vcmo) at=$&t_release
meas tran vcmi_powerup find v(vcmi) at=$&t_release
let diff = 1000 * abs(vod_powerup)
let ocm_error = 1000 * abs(ocm_powerup - vcmo_powerup)
let icm_error = 1000 * abs(icm_powerup - vcmi_powerup)
if abs(vod_powerup) + abs(ocm_powerup) + abs(icm_powerup) + abs(vcmo_powerup) + abs(vcmi_powerup) > 1e29
  set void = 1
else
  echo "diff_powerup_mv = $&diff"
  echo "ocm_powerup_mv = $&ocm_error"
  echo "icm_powerup_mv = $&icm_error"
end

* ---- charged start ---------------------------------------------------------------------
alterparam powerup = 0
reset
tran 0.1n $&t_stop
set run_void = 0
let vod = v(voutp) - v(voutn)
let ocm = (v(voutp) + v(voutn)) / 2
let icm = (v(xint.sum_p) + v(xint.sum_n)) / 2
let vod_held = 1e30
let vod_charged = 1e30
let ocm_charged = 1e30
let icm_charged = 1e30
let vcmo_charged = 1e30
let vcmi_charged = 1e30
meas tran vod_held find vod at=$&t_rise
meas tran vod_charged find vod at=$&t_release
meas tran ocm_charged find ocm at=$&t_release
meas tran icm_charged find icm at=$&t_release
meas tran vcmo_charged find v(vcmo) at=$&t_release
meas tran vcmi_charged find v(vcmi) at=$&t_release
if abs(vod_held) + abs(vod_charged) + abs(ocm_charged) > 1e29
  set run_void = 1
end
if abs(icm_charged) + abs(vcmo_charged) + abs(vcmi_charged) > 1e29
  set run_void = 1
end

* The start is the bench's 0.3 V only if the released outputs stay put
* until rst rises; the OTA's offset moves them well under 1 mV.
let start_mv = 1000 * vod_held
if abs(vod_held) < 1e29
  echo "start_charged_mv = $&start_mv"
  if abs(start_mv - 300) > 5
    echo "Error: the charged start holds $&start_mv mV at the rise of rst, not 300 mV within 5 mV"
    set run_void = 1
  end
end
let diff = 1000 * abs(vod_charged)
let ocm_error = 1000 * abs(ocm_charged - vcmo_charged)
let icm_error = 1000 * abs(icm_charged - vcmi_charged)
if $run_void = 0
  echo "diff_charged_mv = $&diff"
  echo "ocm_charged_mv = $&ocm_error"
  echo "icm_charged_mv = $&icm_error"
else
  set void = 1
end

* ---- figures, the larger of the two starts, unless the run is void ---------------------------
* An if cannot name another plot's vector, so the power-up values are copied first.
let powerup_diff = {$powerup_plot}.diff
let powerup_ocm = {$powerup_plot}.ocm_error
let powerup_icm = {$powerup_plot}.icm_error
if $void = 0
  let diff_most = diff
  let ocm_most = ocm_error
  let icm_most = icm_error
  if powerup_diff > diff_most
    let diff_most = powerup_diff
  end
  if powerup_ocm > ocm_most
    let ocm_most = powerup_ocm
  end
  if powerup_icm > icm_most
    let icm_most = powerup_icm
  end
  echo "diff_mv = $&diff_most"
  echo "ocm_mv = $&ocm_most"
  echo "icm_mv = $&icm_most"
end
.endc
.end

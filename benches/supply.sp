* supply.sp   Average supply current of the first integrator, clocks running

* VCMI and VCMO as the sizing gives them; tests/test_ota_decks.py holds
* these digits to brasc.sizing.result().
.param vcmi = 0.195
.param vcmo = 0.465

* ---- clock -------------------------------------------------------------------
.param period    = 10e-9
.param edge      = 50e-12
.param phi1_high = 4.8e-9
.param phi2_rise = 5e-9
.param phi2_high = 4.8e-9
.param delay     = 0.2e-9
.param dac_turn  = 2.4e-9
.param dac_gap   = 0.1e-9

* ---- run length in whole periods ----------------------------------------------------
.param n_settle  = 2
.param n_average = 10
.csparam t_from  = {n_settle * period}
.csparam t_to    = {(n_settle + n_average) * period}

* KLU is about ten times faster on the extracted netlist; without rshunt
* it stalled in the first nanosecond.
.options klu rshunt=1e12

* ---- supply, references and column bias ------------------------------------------
* IBIAS is drawn from VDD, so the average counts it with the block's own current.
Vdd    vdd    0      {vdd}
Ibias  vdd    ibias  10u
Vcmi   vcmi   0      {vcmi}
Vcmo   vcmo   0      {vcmo}
Vrefp  vrefp  0      0.6
Vrefn  vrefn  0      0.1
Vin    vin    0      0.35

* ---- clocks -----------------------------------------------------------------------
* The run starts in reset with phi1 and phi1d high; rst falls at the end
* of the first phase 1.
Vphi1  phi1   0      PULSE({vdd} 0 {phi1_high - edge} {edge} {edge} {period - phi1_high} {period})
Vphi1d phi1d  0      PULSE({vdd} 0 {phi1_high - edge + delay} {edge} {edge} {period - phi1_high} {period})
Vphi2  phi2   0      PULSE(0 {vdd} {phi2_rise} {edge} {edge} {phi2_high - 2 * edge} {period})
Vphi2d phi2d  0      PULSE(0 {vdd} {phi2_rise + delay} {edge} {edge} {phi2_high - 2 * edge} {period})
Vrst   rst    0      PWL(0 {vdd} {phi1_high - edge} {vdd} {phi1_high} 0)

* ---- DAC bits ---------------------------------------------------------------------
* With no input the bits alternate, dp in even periods and dn in odd ones,
* so the output steps 0.1 V either way and stays in range.  Each bit turns
* in the middle of phase 1, the rising one dac_gap after the other has fallen.
Vdp    dp     0      PULSE({vdd} 0 {period + dac_turn} {edge} {edge} {period + dac_gap} {2 * period})
Vdn    dn     0      PULSE(0 {vdd} {period + dac_turn + edge + dac_gap} {edge} {edge}
+                    {period - dac_gap - 2 * edge} {2 * period})

Xint   vin vin vrefp vrefn dp dn vcmi vcmo voutp voutn ibias phi1 phi1d phi2 phi2d rst vdd 0 integrator1

* ---- CMFB balance during the operating point ------------------------------------------
* As in the plan (DR16), vcmfb takes the block's own output common mode
* until the switch opens at 0.5 ns.
Vhold  hold    0       PWL(0 1 0.5n 1 0.55n 0)
Bbal   balance 0       V = (v(voutp) + v(voutn)) / 2 - {vcmo} + v(xint.vbref)
Sbal   balance xint.vcmfb  hold 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e15
.nodeset v(voutp)={vcmo} v(voutn)={vcmo}

.control
set num_threads=1

tran 0.1n $&t_to

* ---- average over exactly n_average periods ----------------------------------------------
* meas avg stops at the last point without a word, so a short run is caught here.
set void = 0
let t_end = time[length(time) - 1]
if t_end < t_to - 1e-12
  echo "Error: the run ends at $&t_end s, before the averaging window closes at $&t_to s"
  set void = 1
end
* A failed measure keeps this mark, so the figure is then left out.
let idd = 1e30
meas tran idd avg i(vdd) from=$&t_from to=$&t_to
if abs(idd) > 1e29
  set void = 1
end
if $void = 0
  let current = -1e6 * idd
  echo "current_ua = $&current"
end
.endc
.end

* noise.sp   Charge noise on the Cs top plates, both phases

* VCMI and VCMO as the sizing gives them; tests/test_ota_decks.py holds
* these digits to brasc.sizing.result().
.param vcmi = 0.195
.param vcmo = 0.465

* ---- references, input and the loads outside the block -------------------------
* cnext is the next stage's sampling capacitor and ccomp the comparator
* input, on each output, as in the settle bench.
.param vrefp       = 0.6
.param vrefn       = 0.1
.param incm        = 0.35
.param column_bias = 10e-6
.param cnext       = 30e-15
.param ccomp       = 5e-15

* ---- band -----------------------------------------------------------------------
* From the conversion rate, below which the reset between conversions
* removes the slow noise (section 5.8 of the reference), to a top that
* holds the charge on csout, which the switch RC limits.  Flicker noise
* above 1 MHz is counted, which raises the figure.
*
* Scratch runs of benches/noise.py at tt (/tmp/exp/noise2, 10 points a
* decade, worktree on 8ce09b1 with its build/extracted) gave these charge
* variances in fC2, phase 1 then phase 2.
*
*   top        schematic views            extracted block
*   100 GHz    2.0678e-4   3.2811e-4      3.6200e-4   4.5172e-4
*   1 THz      2.0848e-4   3.3493e-4      3.6988e-4   4.6412e-4
*   10 THz     2.0960e-4   3.3721e-4      3.7337e-4   4.6762e-4
*   100 THz    2.0990e-4   3.3768e-4      3.7381e-4   4.6806e-4
*
* Ten times the top of 10 THz moves the four variances by 0.15 %, 0.14 %,
* 0.12 % and 0.09 %, where 1 THz would move them by up to 0.94 %.  Twenty
* points a decade move them by 0.27 % at most.  The top lies far above the
* switch poles near 1 GHz because the charge's density falls more slowly
* than one pole above them, on both views.
.csparam f_low  = 1e6
.csparam f_top  = 1e13
.csparam points = 10
.csparam supply = {vdd}

* ---- supply, references and column bias -----------------------------------------
* The input sources carry an AC value only because .noise needs an input
* to refer to; the figures use the output noise alone.
Vdd     vdd     0      {vdd}
Ibias   vdd     ibias  {column_bias}
Vcmi    vcmi    0      {vcmi}
Vcmo    vcmo    0      {vcmo}
Vrefp   vrefp   0      dc {vrefp} ac 1
Vrefn   vrefn   0      {vrefn}

* ---- inputs ---------------------------------------------------------------------
* Ideal sources, so the reference's F_buff is zero here: the column driver
* that would add it lies outside the block.
Vinp    vinp    0      dc {incm} ac 1
Vinn    vinn    0      {incm}

* ---- clocks, held at the phase 1 levels -----------------------------------------
Vphi1   phi1    0      {vdd}
Vphi1d  phi1d   0      {vdd}
Vphi2   phi2    0      0
Vphi2d  phi2d   0      0
Vrst    rst     0      0
Vdp     dp      0      {vdd}
Vdn     dn      0      0

* ---- integrator and its loads ---------------------------------------------------
Xintegrator vinp vinn vrefp vrefn dp dn vcmi vcmo voutp voutn ibias phi1 phi1d phi2 phi2d rst vdd 0
+  integrator1
Cnext_p voutp   0      {cnext}
Cnext_n voutn   0      {cnext}
Ccomp_p voutp   0      {ccomp}
Ccomp_n voutn   0      {ccomp}

* ---- DC-only bias ---------------------------------------------------------------
* The summing nodes float in both phases and vcmfb has only capacitors
* on it, so each takes its operating point through a 1 GH inductor, open
* in the band.  Every other node has a path through a closed switch: the
* CMFB plates cmt_p and cmt_n to VCMO in phase 1 and to the outputs in
* phase 2, cmb_p and cmb_n to vbref in phase 1 and to vcmfb in phase 2.
* The common-mode source is bounded as in the loop bench.
Bcm     cmdrive 0      V = v(xintegrator.vbref) + 0.3 * tanh(100 * ((v(voutp) + v(voutn)) / 2 - {vcmo}))
Lcm     cmdrive xintegrator.vcmfb  1G

* sum_p drives the ota's voutp port, which is the block's net voutn.  Each
* summing node takes VCMI less a bounded share of the differential output,
* so the OTA's offset does not push the outputs apart at DC.
Bsum_p  dcsum_p 0      V = {vcmi} - 0.1 * tanh(5 * (v(voutn) - v(voutp)))
Bsum_n  dcsum_n 0      V = {vcmi} + 0.1 * tanh(5 * (v(voutn) - v(voutp)))
Lsum_p  dcsum_p xintegrator.sum_p  1G
Lsum_n  dcsum_n xintegrator.sum_n  1G

* Without the nodesets on the summing nodes and the Cs top plates, the
* phase 2 operating point of the extracted block at ff fell back on gmin
* stepping, twice, and the deck took 102 s in place of 10 s.
.nodeset v(voutp)={vcmo} v(voutn)={vcmo}
.nodeset v(xintegrator.sum_p)={vcmi} v(xintegrator.sum_n)={vcmi}
.nodeset v(xintegrator.csout_p)={vcmi} v(xintegrator.csout_n)={vcmi}

* ---- charge probe ---------------------------------------------------------------
* benches/noise.py puts here the source Bq, whose node qdiff reads the
* charge on csout_p less that on csout_n in fC, from the netlist's
* capacitors.
* charge probe

.control
set num_threads=1

* ---- phase 1 operating point ----------------------------------------------------
op
let ocm = (v(voutp) + v(voutn)) / 2
let sum_p = v(xintegrator.sum_p)
let sum_n = v(xintegrator.sum_n)
let vcmfb = v(xintegrator.vcmfb)
let vod_mv = 1000 * (v(voutp) - v(voutn))
echo "sampling_ocm_v = $&ocm"
echo "sampling_sum_p_v = $&sum_p"
echo "sampling_sum_n_v = $&sum_n"
echo "sampling_vcmfb_v = $&vcmfb"
echo "sampling_vod_mv = $&vod_mv"

* ---- phase 1 noise --------------------------------------------------------------
* KLU cannot run .noise in this ngspice, so the default solver stays.
* onoise_total of the integrated plot is in fC rms.
noise v(qdiff) vinp dec $&points $&f_low $&f_top
let sampling_var = onoise_total * onoise_total
echo "sampling_charge_var_fc2 = $&sampling_var"

* ---- phase 2 operating point ----------------------------------------------------
alter @vphi1[dc] = 0
alter @vphi1d[dc] = 0
alter @vphi2[dc] = $&supply
alter @vphi2d[dc] = $&supply
op
let ocm = (v(voutp) + v(voutn)) / 2
let sum_p = v(xintegrator.sum_p)
let sum_n = v(xintegrator.sum_n)
let vcmfb = v(xintegrator.vcmfb)
let vod_mv = 1000 * (v(voutp) - v(voutn))
echo "transfer_ocm_v = $&ocm"
echo "transfer_sum_p_v = $&sum_p"
echo "transfer_sum_n_v = $&sum_n"
echo "transfer_vcmfb_v = $&vcmfb"
echo "transfer_vod_mv = $&vod_mv"

* ---- phase 2 noise --------------------------------------------------------------
noise v(qdiff) vrefp dec $&points $&f_low $&f_top
let transfer_var = onoise_total * onoise_total
echo "transfer_charge_var_fc2 = $&transfer_var"
.endc
.end

* pnp_dvbe_floor.sp   1:8 dVBE error of both pnp units over current density

* Kit devices, not the drawn arrays: eight units against one, base and
* collector grounded, both sides fed the same current, tt and 27 C.  The
* sweep steps the 1x current density, so both units see the same density at
* each step.  Run from the project root with
*   ngspice -b benches/studies/pnp_dvbe_floor.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options reltol=1e-7 abstol=1e-18 vntol=1e-9

* 1x current density, uA per um2 of emitter
.param density=0.15

* ---- W0p68L0p68, 0.4624 um2 of emitter per unit ----
Is1   0  es1  {density * 0.4624u}
Is8   0  es8  {density * 0.4624u}
Xs1   0  0  es1  sky130_fd_pr__pnp_05v5_W0p68L0p68
Xs81  0  0  es8  sky130_fd_pr__pnp_05v5_W0p68L0p68
Xs82  0  0  es8  sky130_fd_pr__pnp_05v5_W0p68L0p68
Xs83  0  0  es8  sky130_fd_pr__pnp_05v5_W0p68L0p68
Xs84  0  0  es8  sky130_fd_pr__pnp_05v5_W0p68L0p68
Xs85  0  0  es8  sky130_fd_pr__pnp_05v5_W0p68L0p68
Xs86  0  0  es8  sky130_fd_pr__pnp_05v5_W0p68L0p68
Xs87  0  0  es8  sky130_fd_pr__pnp_05v5_W0p68L0p68
Xs88  0  0  es8  sky130_fd_pr__pnp_05v5_W0p68L0p68

* ---- W3p40L3p40, 11.56 um2 of emitter per unit ----
Il1   0  el1  {density * 11.56u}
Il8   0  el8  {density * 11.56u}
Xl1   0  0  el1  sky130_fd_pr__pnp_05v5_W3p40L3p40
Xl81  0  0  el8  sky130_fd_pr__pnp_05v5_W3p40L3p40
Xl82  0  0  el8  sky130_fd_pr__pnp_05v5_W3p40L3p40
Xl83  0  0  el8  sky130_fd_pr__pnp_05v5_W3p40L3p40
Xl84  0  0  el8  sky130_fd_pr__pnp_05v5_W3p40L3p40
Xl85  0  0  el8  sky130_fd_pr__pnp_05v5_W3p40L3p40
Xl86  0  0  el8  sky130_fd_pr__pnp_05v5_W3p40L3p40
Xl87  0  0  el8  sky130_fd_pr__pnp_05v5_W3p40L3p40
Xl88  0  0  el8  sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
set num_threads=1
let ideal = 1.380649e-23 * 300.15 / 1.602176634e-19 * ln(8)
foreach step 0.02 0.05 0.1 0.15 0.2 0.3 0.5 1 2 5 10
    alterparam density = $step
    reset
    op
    let small = 100 * ((v(es1) - v(es8)) / ideal - 1)
    let large = 100 * ((v(el1) - v(el8)) / ideal - 1)
    echo "density = $step  W0p68L0p68 dvbe_error_pct = $&small  W3p40L3p40 dvbe_error_pct = $&large"
end
.endc
.end

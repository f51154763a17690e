* pnp_dvbe_terms.sp   Model terms behind the 1:8 dVBE error of both pnp units

* Kit devices, not the drawn arrays: one unit against eight, base and collector
* grounded, both sides at the same current of 0.15 uA per um2 of 1x emitter,
* tt and 27 C.  Each pair runs as the kit draws it, then with NF set to 1,
* then with NF 1 and no reverse Early effect.  Run from the project root with
*   ngspice -b benches/studies/pnp_dvbe_terms.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options reltol=1e-7 abstol=1e-18 vntol=1e-9

* ---- W0p68L0p68, 0.4624 um2 of emitter per unit ----
Is1   0  es1  69.36n
Is8   0  es8  69.36n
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
Il1   0  el1  1.734u
Il8   0  el8  1.734u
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

* as the kit draws them
op
let small = 100 * ((v(es1) - v(es8)) / ideal - 1)
let large = 100 * ((v(el1) - v(el8)) / ideal - 1)
echo "W0p68L0p68 kit        dvbe_error_pct = $&small"
echo "W3p40L3p40 kit        dvbe_error_pct = $&large"

* Every instance holds its own copy of the model, because the kit's
* mismatch parameters are instance parameters, so each copy is altered.
foreach unit xs1 xs81 xs82 xs83 xs84 xs85 xs86 xs87 xs88
    altermod @{$unit}:sky130_fd_pr__pnp_05v5_w0p68l0p68_model[nf] = 1
end
foreach unit xl1 xl81 xl82 xl83 xl84 xl85 xl86 xl87 xl88
    altermod @{$unit}:sky130_fd_pr__pnp_05v5_w0p68l0p68par5x_model[nf] = 1
end
op
let small = 100 * ((v(es1) - v(es8)) / ideal - 1)
let large = 100 * ((v(el1) - v(el8)) / ideal - 1)
echo "W0p68L0p68 nf1        dvbe_error_pct = $&small"
echo "W3p40L3p40 nf1        dvbe_error_pct = $&large"

* VAR of zero is read as no reverse Early effect
foreach unit xs1 xs81 xs82 xs83 xs84 xs85 xs86 xs87 xs88
    altermod @{$unit}:sky130_fd_pr__pnp_05v5_w0p68l0p68_model[var] = 0
end
foreach unit xl1 xl81 xl82 xl83 xl84 xl85 xl86 xl87 xl88
    altermod @{$unit}:sky130_fd_pr__pnp_05v5_w0p68l0p68par5x_model[var] = 0
end
op
let small = 100 * ((v(es1) - v(es8)) / ideal - 1)
let large = 100 * ((v(el1) - v(el8)) / ideal - 1)
echo "W0p68L0p68 nf1 novar  dvbe_error_pct = $&small"
echo "W3p40L3p40 nf1 novar  dvbe_error_pct = $&large"
.endc
.end

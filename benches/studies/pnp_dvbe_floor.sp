* pnp_dvbe_floor.sp   1:8 dVBE error of the small pnp unit over bias current

* Kit devices, not the drawn array: eight W0p68L0p68 units against one, base
* and collector grounded, both devices fed the same total current.  Run with
*   ngspice -b benches/studies/pnp_dvbe_floor.sp
* from the project root; the deck picks tt and 27 C.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options reltol=1e-7 abstol=1e-18 vntol=1e-9
.param ibias=100n

I1  0  e1  {ibias}
I8  0  e8  {ibias}
X1  0  0  e1  sky130_fd_pr__pnp_05v5_W0p68L0p68
X81 0  0  e8  sky130_fd_pr__pnp_05v5_W0p68L0p68
X82 0  0  e8  sky130_fd_pr__pnp_05v5_W0p68L0p68
X83 0  0  e8  sky130_fd_pr__pnp_05v5_W0p68L0p68
X84 0  0  e8  sky130_fd_pr__pnp_05v5_W0p68L0p68
X85 0  0  e8  sky130_fd_pr__pnp_05v5_W0p68L0p68
X86 0  0  e8  sky130_fd_pr__pnp_05v5_W0p68L0p68
X87 0  0  e8  sky130_fd_pr__pnp_05v5_W0p68L0p68
X88 0  0  e8  sky130_fd_pr__pnp_05v5_W0p68L0p68

.control
set num_threads=1
let ideal = 1.380649e-23 * 300.15 / 1.602176634e-19 * ln(8)
foreach current 20n 50n 100n 200n 500n 1u 2u 5u
    alterparam ibias = $current
    reset
    op
    let error = 100 * ((v(e1) - v(e8)) / ideal - 1)
    echo "ibias = $current  dvbe_error_pct = $&error"
end
.endc
.end

* gmid_sweep.sp   Operating points of one kit device over a swept bias

* run.inc is written by benches/gmid_sweep.py for each device and corner.  It
* holds the model section, the temperature, the sweep limits as .csparam
* values, the subcircuit dut around the kit device, one instance of gmid or
* switch per table curve, and the .save lines of their vectors.
.include run.inc

* ---- gm/ID bias: source vsb from the body, gate and drain from the source --
* pol is 1 for an nfet and -1 for a pfet, so every parameter is a magnitude.
.subckt gmid sweep l=1 vds=0.5 vsb=0 pol=1
Vsb   s  0  {pol * vsb}
Egs   g  s  sweep  0  {pol}
Vds   d  s  {pol * vds}
Xdut  d  g  s  0  dut  l={l}
.ends

* ---- switch: source at the swept node, drain 1 mV above it ---------------
* The current of Vds gives the on-resistance.
.subckt switch sweep vg=0
Vg    g  0  {vg}
Es    s  0  sweep  0  1
Vds   d  s  0.001
Xdut  d  g  s  0  dut
.ends

* ---- gate magnitude of gmid, node voltage of switch -----------------------
Vsweep  sweep  0  0

.control
set num_threads=1
dc vsweep $&start $&stop $&step
set filetype=ascii
write sweep.raw
.endc
.end

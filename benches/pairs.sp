* pairs.sp   Input offset of the medium common-centroid pair

* ---- tail, gates and equal loads -------------------------------------------
Vdd   vdd  0   {vdd}
Itail vdd  cs  10u
Vcm   ga   0   0.2
Vdiff gb   ga  0
Vda   da   0   0.3
Vdb   db   0   0.3
Xpair ga   gb  da  db  cs  0  diffpair_cc_m

.control
set num_threads=1

* differential gate voltage that nulls the drain current difference
dc vdiff -0.05 0.05 0.0005
let idiff = i(vda) - i(vdb)
meas dc offset when idiff=0
let offset_mv = 1000 * offset
echo "offset_mv = $&offset_mv"
.endc
.end

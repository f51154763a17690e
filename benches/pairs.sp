* pairs.sp   Input offset of the three common-centroid pairs

* ---- tails at 1.25 uA per um of side width, shared gates, equal loads -------
Vdd   vdd   0     {vdd}
Vcm   ga    0     0.2
Vdiff gb    ga    0

Its   vdd   css   5u
Vdas  das   0     0.3
Vdbs  dbs   0     0.3
Xs    ga    gb    das  dbs  css  0  diffpair_cc_s

Itm   vdd   csm   10u
Vdam  dam   0     0.3
Vdbm  dbm   0     0.3
Xm    ga    gb    dam  dbm  csm  0  diffpair_cc_m

Itl   vdd   csl   20u
Vdal  dal   0     0.3
Vdbl  dbl   0     0.3
Xl    ga    gb    dal  dbl  csl  0  diffpair_cc_l

.control
set num_threads=1

* gb - ga that nulls each pair's drain current difference
dc vdiff -0.08 0.08 0.0005
let idiff_s = i(vdas) - i(vdbs)
let idiff_m = i(vdam) - i(vdbm)
let idiff_l = i(vdal) - i(vdbl)
meas dc null_s when idiff_s=0
meas dc null_m when idiff_m=0
meas dc null_l when idiff_l=0

* the stretch row reads offset_mv, the medium pair's
let offset_mv = 1000 * null_m
let offset_s_mv = 1000 * null_s
let offset_l_mv = 1000 * null_l
echo "offset_mv = $&offset_mv"
echo "offset_s_mv = $&offset_s_mv"
echo "offset_l_mv = $&offset_l_mv"
.endc
.end

* mirrors.sp   Ratio error and output resistance of the six cascoded mirrors

* The errors sit near 1e-3, so the default reltol would hide them.
.options reltol=1e-7 abstol=1e-15 vntol=1e-9

* ---- supplies and biases ---------------------------------------------------
Vdd   vdd   0    {vdd}
Vcasn casn  0    {1.15 + 0}
Vcasp vdd   casp 1.4

* ---- NMOS mirrors, reference 2.5 uA per um of unit width --------------------
Irns  vdd   rns  2.5u
Irnm  vdd   rnm  5u
Irnl  vdd   rnl  10u
Xns   rns   ons  casn 0     mirror_ncas_s
Xnm   rnm   onm  casn 0     mirror_ncas_m
Xnl   rnl   onl  casn 0     mirror_ncas_l
Vons  ons   0    {vdd / 2} ac 1
Vonm  onm   0    {vdd / 2} ac 1
Vonl  onl   0    {vdd / 2} ac 1

* ---- PMOS mirrors, reference 0.5 uA per um of unit width --------------------
Irps  rps   0    0.5u
Irpm  rpm   0    1u
Irpl  rpl   0    2u
Xps   rps   ops  casp vdd 0 mirror_pcas_s
Xpm   rpm   opm  casp vdd 0 mirror_pcas_m
Xpl   rpl   opl  casp vdd 0 mirror_pcas_l
Vops  ops   0    {vdd / 2} ac 1
Vopm  opm   0    {vdd / 2} ac 1
Vopl  opl   0    {vdd / 2} ac 1

.control
set num_threads=1

* output against ratio times reference, output held at mid-supply
op
let ens = 100 * abs(-i(vons) / (1 * 2.5u) - 1)
let enm = 100 * abs(-i(vonm) / (2 * 5u) - 1)
let enl = 100 * abs(-i(vonl) / (4 * 10u) - 1)
let eps = 100 * abs(i(vops) / (1 * 0.5u) - 1)
let epm = 100 * abs(i(vopm) / (2 * 1u) - 1)
let epl = 100 * abs(i(vopl) / (4 * 2u) - 1)
echo "ratio_error_pct = $&ens"
echo "ratio_error_pct = $&enm"
echo "ratio_error_pct = $&enl"
echo "ratio_error_pct = $&eps"
echo "ratio_error_pct = $&epm"
echo "ratio_error_pct = $&epl"

* small-signal output resistance at 1 Hz; the row judges the least
ac lin 1 1 1
let rns = 1e-6 / mag(i(vons))
let rnm = 1e-6 / mag(i(vonm))
let rnl = 1e-6 / mag(i(vonl))
let rps = 1e-6 / mag(i(vops))
let rpm = 1e-6 / mag(i(vopm))
let rpl = 1e-6 / mag(i(vopl))
echo "rout_min_mohm = $&rns"
echo "rout_min_mohm = $&rnm"
echo "rout_min_mohm = $&rnl"
echo "rout_min_mohm = $&rps"
echo "rout_min_mohm = $&rpm"
echo "rout_min_mohm = $&rpl"
.endc
.end

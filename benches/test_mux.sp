test mux, routing table, return gate resistance, node leakage and capacitance
* ==============================================================================
* test_mux.sp    Test paths, return gates and filter node loading
* ==============================================================================

.param vcm0   = {vdd/2+0.1}
.param rpin   = 1meg

vdd vdd 0 {vdd}

* ------------------------------------------------------------
* Routing instance
* ------------------------------------------------------------
* Every pin but vcm rests on 1 MOhm to the parked level, and vcm sees the
* buffer's 30 Ohm. A probe current lifts the connected pins together.
vpark park 0 {vcm0}
rvcm  park vcm  30
rna   park na   {rpin}
rnb   park nb   {rpin}
rx1   park x1   {rpin}
rx2   park x2   {rpin}
ratf  park atf  {rpin}
rats  park ats  {rpin}
iatf  0    atf  0
iats  0    ats  0
ix1   0    x1   0
ix2   0    x2   0
inb   0    nb   0

* Drives that tell x1 from x2 at the sense pin, open until the last sweep
vx1d  x1d  0    {vcm0+0.05}
vx2d  x2d  0    {vcm0-0.05}
rx1d  x1d  x1   1e12
rx2d  x2d  x2   1e12

* the mode number 8*test + tsel is swept, and each logic input is decoded from it
vmode mode 0 0
btest  test_s  0 v = {vdd}*floor((floor(v(mode)+0.5))/8)
btsel0 tsel0_s 0 v = {vdd}*(floor(v(mode)+0.5)-2*floor((floor(v(mode)+0.5))/2))
btsel1 tsel1_s 0 v = {vdd}*(floor((floor(v(mode)+0.5))/2)-2*floor((floor(v(mode)+0.5))/4))
btsel2 tsel2_s 0 v = {vdd}*(floor((floor(v(mode)+0.5))/4)-2*floor((floor(v(mode)+0.5))/8))
rtest  test_s  test  1k
rtsel0 tsel0_s tsel0 1k
rtsel1 tsel1_s tsel1 1k
rtsel2 tsel2_s tsel2 1k

xroute vdd 0 na nb x1 x2 vcm atf ats test tsel0 tsel1 tsel2 test_mux

* ------------------------------------------------------------
* Return gate instance
* ------------------------------------------------------------
* both ends of a closed return gate move together over the swing
vcmr   vcmr 0   {vcm0}
vx1r   x1r  x1s 0
bx1r   x1s  0   v = v(vcmr)+1m
vx2r   x2r  x2s 0
bx2r   x2s  0   v = v(vcmr)+1m
rnar   nar  vcmr {rpin}
rnbr   nbr  vcmr {rpin}
ratfr  atfr vcmr {rpin}
ratsr  atsr vcmr {rpin}
xron vdd 0 nar nbr x1r x2r vcmr atfr atsr 0 0 0 0 test_mux

* ------------------------------------------------------------
* Leakage instance
* ------------------------------------------------------------
* normal operation, every tester gate off and the tester pins parked at vcm
vnal  nals 0  {vcm0} ac 1
vnas  nals nal 0
bnbl  nbls 0  v = v(nals)
vnbs  nbls nbl 0
vcml  vcml 0  {vcm0}
vpinl pinl 0  {vcm0}
xleak vdd 0 nal nbl vcml vcml vcml pinl pinl 0 0 0 0 test_mux

* ------------------------------------------------------------
* Analysis
* ------------------------------------------------------------
.control
* routing, one sweep over the 16 modes with the X probes, one for each
* tester pin, one with x1 and x2 driven apart and one with node B probed
alter ix1 dc = 100n
alter ix2 dc = 100n
dc vmode 0 15 1
alter ix1 dc = 0
alter ix2 dc = 0
alter iatf dc = 100n
dc vmode 0 15 1
alter iatf dc = 0
alter iats dc = 100n
dc vmode 0 15 1
alter iats dc = 0
alter rx1d resistance = 1k
alter rx2d resistance = 1k
dc vmode 0 15 1
alter rx1d resistance = 1e12
alter rx2d resistance = 1e12
alter inb dc = 100n
dc vmode 0 15 1
alter inb dc = 0

let vcm0 = dc1.v(park)[0]
let ret  = (dc1.v(x1)-vcm0 lt 0.01) + 2*(dc1.v(x2)-vcm0 lt 0.01)
let hold = (dc5.v(nb)-vcm0 lt 0.01)
let xsense = (dc4.v(ats)-vcm0 gt 0.002) + 2*(dc4.v(ats)-vcm0 lt -0.002)
let lift = dc2.v(atf)-dc1.v(atf)
let atf_to = (dc2.v(na)-dc1.v(na) gt 0.3*lift) + 2*(dc2.v(nb)-dc1.v(nb) gt 0.3*lift) + 4*(dc2.v(ats)-dc1.v(ats) gt 0.3*lift)
let lift = dc3.v(ats)-dc1.v(ats)
let ats_to = (dc3.v(na)-dc1.v(na) gt 0.3*lift) + 2*(dc3.v(nb)-dc1.v(nb) gt 0.3*lift) + 4*(dc3.v(atf)-dc1.v(atf) gt 0.3*lift)

* expected codes: na = 1, nb = 2, the other tester pin = 4; return 1 closed
* = 1, return 2 closed = 2; node B held = 1; ats on x1 = 1, on x2 = 2
compose expect_atf    values 0 0 0 0 0 0 0 0 1 2 6 5 6 4 0 0
compose expect_ats    values 0 0 0 0 0 0 0 0 2 1 6 5 6 4 0 0
compose expect_ret    values 3 3 3 3 3 3 3 3 3 3 3 0 1 0 3 3
compose expect_hold   values 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0
compose expect_xsense values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 2
let misses = (atf_to ne expect_atf) + (ats_to ne expect_ats) + (ret ne expect_ret)
let misses = misses + (hold ne expect_hold) + (xsense ne expect_xsense)
let route_errors = mean(misses)*length(misses)

let idx = 0
foreach label test0_tsel0 test0_tsel1 test0_tsel2 test0_tsel3 test0_tsel4 test0_tsel5 test0_tsel6 test0_tsel7 test1_tsel0 test1_tsel1 test1_tsel2 test1_tsel3 test1_tsel4 test1_tsel5 test1_tsel6 test1_tsel7
  let code = atf_to[idx]
  echo "route_atf_$label = $&code"
  let code = ats_to[idx]
  echo "route_ats_$label = $&code"
  let code = ret[idx]
  echo "route_returns_$label = $&code"
  let code = hold[idx]
  echo "route_hold_$label = $&code"
  let code = xsense[idx]
  echo "route_xsense_$label = $&code"
  let idx = idx + 1
end
echo "route_errors = $&route_errors"

let low  = vcm0-0.13
let high = vcm0+0.13
set leak_low  = $&low
set leak_high = $&high

* return gate resistance over vcm +/- 126 mV
let low  = vcm0-0.126
let high = vcm0+0.126
dc vcmr $&low $&high 0.006
let ron1 = 1m/abs(i(vx1r))
let ron2 = 1m/abs(i(vx2r))
let ron_max_ohm = max(vecmax(ron1), vecmax(ron2))
echo "ron_max_ohm = $&ron_max_ohm"

* leakage with each node at vcm +/- 0.13 V
dc vnal $leak_low $leak_high 0.26
let leak_na_na = vecmax(abs(i(vnas)))*1e9
let leak_nb_na = vecmax(abs(i(vnbs)))*1e9
echo "leak_na_na = $&leak_na_na"
echo "leak_nb_na = $&leak_nb_na"

* node capacitance from the quadrature current at 100 kHz
ac lin 1 100k 100k
let cnode_na_ff = abs(imag(i(vnas)))/(2*pi*100k)*1e15
let cnode_nb_ff = abs(imag(i(vnbs)))/(2*pi*100k)*1e15
echo "cnode_na_ff = $&cnode_na_ff"
echo "cnode_nb_ff = $&cnode_nb_ff"
.endc

.end

op-amp open loop, offset, swing, noise and idle current
* ==============================================================================
* opamp.sp    Open-loop figures of the output op-amp
* ==============================================================================

* ------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------
.param unit   = 5u
.param tnom_k = 300.15

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
* one source for each instance, so that idd_ua holds one amplifier
vsupply  vdda  0    {vdd}
rsupply  vdda  vdd  1
vsupplyt vddt  0    {vdd}
vground  vss   0    0

* ------------------------------------------------------------------
* Bias reference
* ------------------------------------------------------------------
* PTAT unit currents into diode-connected unit devices
bbiasn   vddt  vbn  i=unit*(temper+273.15)/tnom_k
rbiasn   vddt  vbn  10meg
cbiasn   vddt  vbn  1p
xbiasn   vbn   vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
cwbn     vbn   vss  50f

bbiasp   vbp   vss  i=unit*(temper+273.15)/tnom_k
rbiasp   vbp   vss  10meg
cbiasp   vbp   vss  1p
xbiasp   vbp   vbp  vddt vddt sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
cwbp     vbp   vss  50f

* ------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------
* vref is high at slow_cold and low at fast_hot. The 1 uF bypass keeps
* the 20 kOhm source out of the noise figures, which are the amplifier's.
bref     vrefs vss  v=temper<0 ? 0.97 : (temper>100 ? 0.85 : 0.91)
rref     vrefs vref 20k
cbypass  vref  vss  1u

* ------------------------------------------------------------------
* Open loop
* ------------------------------------------------------------------
* The choke closes the loop at DC only, so the operating point is the
* follower's and every AC figure is open loop.
xamp     vdd   vss  vref inn  out  vbn  vbp  opamp
lchoke   out   inn  1meg
cdrive   inn   drive 1
vdrive   drive vref dc 0 ac 1

* TIA load, Rf to the virtual ground and the ADC
xrload   out   vref vss  sky130_fd_pr__res_high_po w=1 l=152.7
cadc     out   vss  5p

* ------------------------------------------------------------------
* TIA for the swing
* ------------------------------------------------------------------
xtia     vddt  vss  vref innt outt vbn  vbp  opamp
xrf      outt  innt vss  sky130_fd_pr__res_high_po w=1 l=152.7
xcf      innt  outt sky130_fd_pr__cap_mim_m3_1 w=22 l=22
isweep   vss   innt dc 0
rconv    innt  vrefs 2meg
cconv    innt  vss  0.5p
cadct    outt  vss  5p

* ------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------
.control

* idle current and offset
tran 10n 20u
let idd    = -i(vsupply)
let offset = v(out) - v(vref)
meas tran idd_avg    avg idd    from=10u to=20u
meas tran offset_avg avg offset from=10u to=20u
let idd_ua    = idd_avg*1e6
let offset_mv = offset_avg*1e3
print idd_ua offset_mv

* open-loop gain
ac dec 20 1 1g
let aol    = v(out)/(v(inn) - v(vref))
let aol_db = db(aol)
meas ac gain_db  find aol_db at=10

* Gain-bandwidth is read as the product at 500 kHz, on the -20 dB/dec
* slope. The nulling zero lifts the gain near 4 MHz, so the unity-gain
* crossover of this plot overstates it.
meas ac aol_500k find aol_db at=500k
let gbw_mhz = 10^(aol_500k/20)*0.5
print gbw_mhz

* Swing runs outward from zero current in both directions. Its edge is
* where the incremental transimpedance has fallen 0.1 % from the centre.
dc isweep 0 24u 0.1u
let slope    = deriv(v(outt))
let droop    = abs(slope/slope[1] - 1)
meas dc vlow find v(outt) when droop=1e-3 cross=1
let swing_neg_mv = (v(vref)[0] - vlow)*1e3
print swing_neg_mv

dc isweep 0 -24u -0.1u
let slope    = deriv(v(outt))
let droop    = abs(slope/slope[1] - 1)
meas dc vhigh find v(outt) when droop=1e-3 cross=1
let swing_pos_mv = (vhigh - v(vref)[0])*1e3
print swing_pos_mv

* Input noise on a decade grid from 1 Hz, so that index 30 is 1 kHz and
* index 50 is 100 kHz. KLU is left off because it breaks .noise.
noise v(out) vdrive dec 10 1 10meg
setplot previous
let noise_1k_nv   = inoise_spectrum[30]*1e9
let noise_100k_nv = inoise_spectrum[50]*1e9
print noise_1k_nv noise_100k_nv
.endc

.end

* ccii testbench, conveyor with the trim bank at code 31
* ==============================================================================
* ccii.sp    Conveyor figures at one corner and over temperature
* ==============================================================================

.include cells/conveyor.spice
.include benches/include/bias_reference.sp

.param vcm_start = 0.95
.param code      = 31
.param bit0      = 'code - 2*floor(code/2)'
.param bit1      = 'floor(code/2) - 2*floor(code/4)'
.param bit2      = 'floor(code/4) - 2*floor(code/8)'
.param bit3      = 'floor(code/8) - 2*floor(code/16)'
.param bit4      = 'floor(code/16)'

* ==============================================================================
* Supplies and reference
* ==============================================================================

vdut     vdd_dut  0        {vdd}
vbench   vdd_tb   0        {vdd}
xref     vdd_tb   0        vbn      vbp      vbnc     vbpc     bias_reference
xvcm     vdd_tb   0        vbn      vbp      vref_buffer vcm_buffer_out vcm_buffer

* ==============================================================================
* Code pins
* ==============================================================================

vlevel0  level0   0        {(1-bit0)*vdd}
vlevel1  level1   0        {(1-bit1)*vdd}
vlevel2  level2   0        {(1-bit2)*vdd}
vlevel3  level3   0        {(1-bit3)*vdd}
vlevel4  level4   0        {(1-bit4)*vdd}
xdrive0  level0   0 0 vdd_tb vdd_tb b0 sky130_fd_sc_hd__inv_1
xdrive1  level1   0 0 vdd_tb vdd_tb b1 sky130_fd_sc_hd__inv_1
xdrive2  level2   0 0 vdd_tb vdd_tb b2 sky130_fd_sc_hd__inv_1
xdrive3  level3   0 0 vdd_tb vdd_tb b3 sky130_fd_sc_hd__inv_1
xdrive4  level4   0 0 vdd_tb vdd_tb b4 sky130_fd_sc_hd__inv_1

* ==============================================================================
* Device under test
* ==============================================================================

xdut     vdd_dut  0 y x zp zn b0 b1 b2 b3 b4 vbn vbp vbnc vbpc conveyor

* Y source behind 1 kOhm
vy       ysrc     0        {vcm_start} ac 0
ry       ysrc     y        1k

* X return and Z holds, all at vcm
vsense   x        xret     0
vx       xret     0        {vcm_start} ac 0
vzp      zp       0        {vcm_start}
vzn      zn       0        {vcm_start}

.control
set wr_singlescale

* ------------------------------------------------------------------------------
* vcm from the mid-rail buffer
* ------------------------------------------------------------------------------

* The channel returns X to the buffer's vcm, which sits below the centre of
* the diodes' window by design, so the bench holds its pins at that level.
op
let vcm = v(vref_buffer)
echo "vcm_v = $&vcm"
set vcm = $&vcm
alter vy dc = $vcm
alter vx dc = $vcm
alter vzp dc = $vcm
alter vzn dc = $vcm

* ------------------------------------------------------------------------------
* R_X,int and X-path resistance
* ------------------------------------------------------------------------------

alter vx acmag = 1
ac lin 1 1k 1k
let rx_int = real(-v(xdut.xi)/i(vsense))
let rpath  = real(-v(x)/i(vsense))
echo "rx_int_ohm = $&rx_int"
echo "rpath_ohm = $&rpath"
set rpath = $&rpath
alter vx acmag = 0

* ------------------------------------------------------------------------------
* Tracking and Z gains over the Y swing
* ------------------------------------------------------------------------------

let ylo = $vcm - 0.126
let yhi = $vcm + 0.126
dc vy $&ylo $&yhi 0.0063
let ix  = -i(vsense)
let izp = -i(vzp)
let izn = -i(vzn)
let vyp = v(y)
let last = length(ix) - 1
let mid  = floor(last/2)
let gain_low  = (ix[0] - ix[mid])*$rpath/(vyp[mid] - vyp[0])
let gain_high = (ix[mid] - ix[last])*$rpath/(vyp[last] - vyp[mid])
let gain_min  = min(gain_low, gain_high)
let track_err = 100*(1 - gain_min)
let ap = (izp[last] - izp[0])/(ix[last] - ix[0])
let an = -(izn[last] - izn[0])/(ix[last] - ix[0])
echo "gain_low = $&gain_low"
echo "gain_high = $&gain_high"
echo "track_err_pct = $&track_err"
echo "ap = $&ap"
echo "an = $&an"

* ------------------------------------------------------------------------------
* Z output resistance within 130 mV of vcm
* ------------------------------------------------------------------------------

let zlo = $vcm - 0.13
let zhi = $vcm + 0.13
set zlo = $&zlo
set zhi = $&zhi
dc vzp $zlo $zhi 0.0065
let izp  = i(vzp)
let last = length(izp) - 1
let mid  = floor(last/2)
let rzp = min(0.13/abs(izp[mid] - izp[0]), 0.13/abs(izp[last] - izp[mid]))/1e6
set rzp = $&rzp
alter vzp dc = $vcm
dc vzn $zlo $zhi 0.0065
let izn  = i(vzn)
let last = length(izn) - 1
let mid  = floor(last/2)
let rzn = min(0.13/abs(izn[mid] - izn[0]), 0.13/abs(izn[last] - izn[mid]))/1e6
alter vzn dc = $vcm
let rz = min($rzp, rzn)
echo "rzp_mohm = $rzp"
echo "rzn_mohm = $&rzn"
echo "rz_mohm = $&rz"

* ------------------------------------------------------------------------------
* Idle supply current
* ------------------------------------------------------------------------------

tran 50n 20u
meas tran idd_avg avg i(vdut) from=10u to=20u
let idd = -idd_avg*1e6
echo "idd_ua = $&idd"

* ------------------------------------------------------------------------------
* R_X,int over temperature
* ------------------------------------------------------------------------------

alter vx acmag = 1
option temp = -40
ac lin 1 1k 1k
let rx_m40 = real(-v(xdut.xi)/i(vsense))
set rx_m40 = $&rx_m40
option temp = 27
ac lin 1 1k 1k
let rx_27 = real(-v(xdut.xi)/i(vsense))
set rx_27 = $&rx_27
option temp = 125
ac lin 1 1k 1k
let rx_125 = real(-v(xdut.xi)/i(vsense))
let drift = 100*max(abs($rx_m40 - $rx_27), abs(rx_125 - $rx_27))/$rx_27
echo "rx_int_m40_ohm = $rx_m40"
echo "rx_int_27_ohm = $rx_27"
echo "rx_int_125_ohm = $&rx_125"
echo "rx_drift_pct = $&drift"
.endc

.end

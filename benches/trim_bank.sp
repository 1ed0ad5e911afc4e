* trim_bank testbench, X-pin resistance over all codes
* ==============================================================================
* trim_bank.sp    Bank steps and bypass gates at the X pin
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

xdut     vdd_dut  0 y xbank zp zn b0 b1 b2 b3 b4 vbn vbp vbnc vbpc conveyor

* Bank 2's sixth R_min unit, as in the filter core. Bank 1 ends at xbank.
xrmin6   xbank    x        0        sky130_fd_pr__res_high_po w=1.77 l=3.5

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
* X-pin resistance over all codes
* ------------------------------------------------------------------------------

let supply = vecmax(v(vdd_tb))
set supply = $&supply
alter vx acmag = 1
setplot const
let code      = 0
let previous  = 0
let monotonic = 1
repeat 32
  let level0 = (1 - code + 2*floor(code/2))*$supply
  let level1 = (1 - floor(code/2) + 2*floor(code/4))*$supply
  let level2 = (1 - floor(code/4) + 2*floor(code/8))*$supply
  let level3 = (1 - floor(code/8) + 2*floor(code/16))*$supply
  let level4 = (1 - floor(code/16))*$supply
  alter vlevel0 dc = $&level0
  alter vlevel1 dc = $&level1
  alter vlevel2 dc = $&level2
  alter vlevel3 dc = $&level3
  alter vlevel4 dc = $&level4
  ac lin 1 1k 1k
  let rpin = real(-v(x)/i(vsense))
  let rbank1 = real(-v(xbank)/i(vsense))
  set rpin = $&rpin
  set rbank1 = $&rbank1
  setplot const
  if $rpin <= previous
    let monotonic = 0
  end
  if code = 0
    let r0 = $rpin
    let bank1_r0 = $rbank1
  end
  let previous = $rpin
  let code = code + 1
end
let r31 = previous
let lsb = (r31 - r0)/31
let r0_k  = r0/1000
let r31_k = r31/1000
let bank1_r0_k = bank1_r0/1000
echo "r0_kohm = $&r0_k"
echo "bank1_r0_kohm = $&bank1_r0_k"
echo "r31_kohm = $&r31_k"
echo "lsb_ohm = $&lsb"
echo "monotonic = $&monotonic"

* ------------------------------------------------------------------------------
* Bypass gates over the swing
* ------------------------------------------------------------------------------

* Each gate is found from its segment with the gate closed (code 0) and open
* (code 31), with the whole bank moved to vcm - 126 mV, vcm and vcm + 126 mV.
let gate_max = 0
let offset = -0.126
repeat 3
  let level = $vcm + offset
  alter vy dc = $&level
  alter vx dc = $&level
  foreach state 0 1
    let drive = (1 - $state)*$supply
    alter vlevel0 dc = $&drive
    alter vlevel1 dc = $&drive
    alter vlevel2 dc = $&drive
    alter vlevel3 dc = $&drive
    alter vlevel4 dc = $&drive
    ac lin 1 1k 1k
    let current = abs(i(vsense))
    let s4 = real(abs(v(xdut.xbank.seg4) - v(xdut.xbank.seg3))/current)
    let s3 = real(abs(v(xdut.xbank.seg3) - v(xdut.xbank.seg2))/current)
    let s2 = real(abs(v(xdut.xbank.seg2) - v(xdut.xbank.seg1))/current)
    let s1 = real(abs(v(xdut.xbank.seg1) - v(xdut.xbank.seg0))/current)
    let s0 = real(abs(v(xdut.xbank.seg0) - v(xbank))/current)
    set s4_$state = $&s4
    set s3_$state = $&s3
    set s2_$state = $&s2
    set s1_$state = $&s1
    set s0_$state = $&s0
  end
  setplot const
  let gate = vector(5)
  let gate[0] = 1/(1/$s0_0 - 1/$s0_1)
  let gate[1] = 1/(1/$s1_0 - 1/$s1_1)
  let gate[2] = 1/(1/$s2_0 - 1/$s2_1)
  let gate[3] = 1/(1/$s3_0 - 1/$s3_1)
  let gate[4] = 1/(1/$s4_0 - 1/$s4_1)
  let gate_max = max(gate_max, vecmax(gate))
  let offset = offset + 0.126
end
echo "gate_r_max_ohm = $&gate_max"
.endc

.end

* alembic-filter conveyor X-current step into its real loads
* ==============================================================================
* zstep.sp    Z-output overshoot for a step of the X current
* ==============================================================================

.include cells/conveyor.spice
.include benches/include/bias_reference.sp

.param code = 31
.param bit0 = 'code - 2*floor(code/2)'
.param bit1 = 'floor(code/2) - 2*floor(code/4)'
.param bit2 = 'floor(code/4) - 2*floor(code/8)'
.param bit3 = 'floor(code/8) - 2*floor(code/16)'
.param bit4 = 'floor(code/16)'

* ==============================================================================
* Supplies, bias and the mid-rail return
* ==============================================================================

vdut     vdd_dut  0        {vdd}
vbench   vdd_tb   0        {vdd}
xref     vdd_tb   0        vbn      vbp      vbnc     vbpc     bias_reference
xvcm     vdd_tb   0        vbn      vbp      vref     vcm      vcm_buffer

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

* Y follows vref with a 20 mV step of 10 ns edges, behind 1 kOhm
ey       ysrc     ystep    vref     0        1
vstep    ystep    0        pwl(0 0 1u 0 1.01u 20m 1.6u 20m 1.61u 0)
ry       ysrc     y        1k

* X returns to the buffer through the return gate's 100 Ohm and the wire
rret     x        vcm      100
cwx      x        0        40f

* Z+ into node B's 56 pF behind its lead resistor, Z- into node A's 28 pF
vzpsense zp       zpload   0
rleadp   zpload   zpcap    450
xc2_1    zpcap    0        sky130_fd_pr__cap_mim_m3_1 w=74 l=74
xc2_2    zpcap    0        sky130_fd_pr__cap_mim_m3_1 w=74 l=74
xc2_3    zpcap    0        sky130_fd_pr__cap_mim_m3_1 w=74 l=74
xc2_4    zpcap    0        sky130_fd_pr__cap_mim_m3_1 w=74 l=74
xc2_5    zpcap    0        sky130_fd_pr__cap_mim_m3_1 w=74 l=74
vznsense zn       znload   0
rleadn   znload   zncap    700
xc1_1    zncap    0        sky130_fd_pr__cap_mim_m3_1 w=74 l=74
xc1_2    zncap    0        sky130_fd_pr__cap_mim_m3_1 w=74 l=75

* Inductive DC holds, so that the Z outputs' quiescent offsets stay at vref
* while the step sees only the capacitors
lholdp   zpcap    vref     10
lholdn   zncap    vref     10

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Step response
* ------------------------------------------------------------------------------

tran 1n 2.2u

* Each edge: the level before it, the extreme past the level it settles at,
* from Z's current into its load. The windows are short because the loads
* integrate the step and Z's current sags as its node leaves vcm.
foreach output zp zn
  meas tran before_up avg i(v{$output}sense) from=0.7u to=1u
  meas tran settled_up avg i(v{$output}sense) from=1.5u to=1.6u
  meas tran max_up max i(v{$output}sense) from=1u to=1.6u
  meas tran min_up min i(v{$output}sense) from=1u to=1.6u
  meas tran settled_down avg i(v{$output}sense) from=2.1u to=2.2u
  meas tran max_down max i(v{$output}sense) from=1.6u to=2.2u
  meas tran min_down min i(v{$output}sense) from=1.6u to=2.2u
  let step = settled_up - before_up
  let rising = step gt 0
  let over_up = rising*(max_up - settled_up) + (1 - rising)*(settled_up - min_up)
  let over_down = rising*(settled_down - min_down) + (1 - rising)*(max_down - settled_down)
  let overshoot = 100*max(over_up, over_down)/abs(step)
  let step_ua = step*1e6
  echo "{$output}_step_ua = $&step_ua"
  echo "{$output}_overshoot_pct = $&overshoot"
  set overshoot_$output = $&overshoot
end
let worst = max($overshoot_zp, $overshoot_zn)
echo "overshoot_pct = $&worst"

* Buffer's deviation during the steps
meas tran vcm_rest avg v(vcm) from=0.7u to=1u
meas tran vcm_high max v(vcm) from=1u to=2.2u
meas tran vcm_low min v(vcm) from=1u to=2.2u
let vcm_dev = 1e3*max(vcm_high - vcm_rest, vcm_rest - vcm_low)
echo "vcm_deviation_mv = $&vcm_dev"
.endc
.end

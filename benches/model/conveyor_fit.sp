* conveyor model fit testbench, one transistor conveyor in its real loads
* ==============================================================================
* conveyor_fit.sp    Bank steps, lags, gains and admittances at one corner
* ==============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/conveyor.spice
.include $ROOT/benches/include/bias_reference.sp

.param vcm_start = 0.95

* ==============================================================================
* Supplies and reference
* ==============================================================================

vdut     vdd_dut  0        {vdd}
vbench   vdd_tb   0        {vdd}
xref     vdd_tb   0        vbn      vbp      vbnc     vbpc     bias_reference
xvcm     vdd_tb   0        vbn      vbp      vref     vcm_out  vcm_buffer

* ==============================================================================
* Code pins
* ==============================================================================

vlevel0  level0   0        {vdd}
vlevel1  level1   0        {vdd}
vlevel2  level2   0        {vdd}
vlevel3  level3   0        {vdd}
vlevel4  level4   0        {vdd}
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

* X: bank 2's sixth R_min unit, the return gate's 100 Ohm and the wire
xrmin6   x        xunit    0        sky130_fd_pr__res_high_po w=1.77 l=3.5
cwx      xunit    0        40f
rret     xunit    xsense   100
vsense   xsense   xret     0
vx       xret     0        {vcm_start} ac 0

* Z+ into node B's 56 pF behind its lead resistor, Z- into node A's 28 pF
vzpsense zp       zpload   0        ac 0
cwzp     zpload   0        120f
rleadp   zpload   zpcap    450
xc2_1    zpcap    0        sky130_fd_pr__cap_mim_m3_1 w=74 l=74
xc2_2    zpcap    0        sky130_fd_pr__cap_mim_m3_1 w=74 l=74
xc2_3    zpcap    0        sky130_fd_pr__cap_mim_m3_1 w=74 l=74
xc2_4    zpcap    0        sky130_fd_pr__cap_mim_m3_1 w=74 l=74
xc2_5    zpcap    0        sky130_fd_pr__cap_mim_m3_1 w=74 l=74
vznsense zn       znload   0        ac 0
cwzn     znload   0        120f
rleadn   znload   zncap    700
xc1_1    zncap    0        sky130_fd_pr__cap_mim_m3_1 w=74 l=74
xc1_2    zncap    0        sky130_fd_pr__cap_mim_m3_1 w=74 l=75

* Inductive DC holds, so that the Z outputs' quiescent offsets stay at vcm
* while the AC sees only the capacitors
vhold    hold     0        {vcm_start}
lholdp   zpcap    hold     10
lholdn   zncap    hold     10

.control
set wr_singlescale

* ------------------------------------------------------------------------------
* vcm from the mid-rail buffer
* ------------------------------------------------------------------------------

op
let vcm = v(vref)
echo "vcm_v = $&vcm"
set vcm = $&vcm
alter vy dc = $vcm
alter vx dc = $vcm
alter vhold dc = $vcm
let supply = vecmax(v(vdd_tb))
set supply = $&supply

* ------------------------------------------------------------------------------
* X-pin resistance at the codes of one bit each
* ------------------------------------------------------------------------------

alter vx acmag = 1
foreach code 0 1 2 4 8 16 31
  let level0 = (1 - $code + 2*floor($code/2))*$supply
  let level1 = (1 - floor($code/2) + 2*floor($code/4))*$supply
  let level2 = (1 - floor($code/4) + 2*floor($code/8))*$supply
  let level3 = (1 - floor($code/8) + 2*floor($code/16))*$supply
  let level4 = (1 - floor($code/16))*$supply
  alter vlevel0 dc = $&level0
  alter vlevel1 dc = $&level1
  alter vlevel2 dc = $&level2
  alter vlevel3 dc = $&level3
  alter vlevel4 dc = $&level4
  ac lin 1 1k 1k
  let rpin = real(-v(x)/i(vsense))
  let rint = real(-v(xdut.xi)/i(vsense))
  echo "r_pin_$code = $&rpin"
  echo "r_int_$code = $&rint"
end
alter vx acmag = 0

* ------------------------------------------------------------------------------
* Transfers at 400 kHz in the real loads
* ------------------------------------------------------------------------------

foreach code 0 16 31
  let level0 = (1 - $code + 2*floor($code/2))*$supply
  let level1 = (1 - floor($code/2) + 2*floor($code/4))*$supply
  let level2 = (1 - floor($code/4) + 2*floor($code/8))*$supply
  let level3 = (1 - floor($code/8) + 2*floor($code/16))*$supply
  let level4 = (1 - floor($code/16))*$supply
  alter vlevel0 dc = $&level0
  alter vlevel1 dc = $&level1
  alter vlevel2 dc = $&level2
  alter vlevel3 dc = $&level3
  alter vlevel4 dc = $&level4

  * Y driven: currents into the pins
  alter vy acmag = 1
  ac lin 1 400k 400k
  let vy_re = real(v(y))
  let vy_im = imag(v(y))
  let vx_re = real(v(x))
  let vx_im = imag(v(x))
  let ix_re = real(-i(vsense))
  let ix_im = imag(-i(vsense))
  let vp_re = real(v(zp))
  let vp_im = imag(v(zp))
  let ip_re = real(-i(vzpsense))
  let ip_im = imag(-i(vzpsense))
  let vn_re = real(v(zn))
  let vn_im = imag(v(zn))
  let in_re = real(-i(vznsense))
  let in_im = imag(-i(vznsense))
  let iy_re = real(-i(vy))
  let iy_im = imag(-i(vy))
  echo "vy_re_$code = $&vy_re"
  echo "vy_im_$code = $&vy_im"
  echo "vx_re_$code = $&vx_re"
  echo "vx_im_$code = $&vx_im"
  echo "ix_re_$code = $&ix_re"
  echo "ix_im_$code = $&ix_im"
  echo "vp_re_$code = $&vp_re"
  echo "vp_im_$code = $&vp_im"
  echo "ip_re_$code = $&ip_re"
  echo "ip_im_$code = $&ip_im"
  echo "vn_re_$code = $&vn_re"
  echo "vn_im_$code = $&vn_im"
  echo "in_re_$code = $&in_re"
  echo "in_im_$code = $&in_im"
  echo "iy_re_$code = $&iy_re"
  echo "iy_im_$code = $&iy_im"
  alter vy acmag = 0

  * Z outputs driven one at a time: their own admittance
  alter vzpsense acmag = 1
  ac lin 1 400k 400k
  let yp_re = real(-i(vzpsense)/v(zp))
  let yp_im = imag(-i(vzpsense)/v(zp))
  echo "yp_re_$code = $&yp_re"
  echo "yp_im_$code = $&yp_im"
  alter vzpsense acmag = 0
  alter vznsense acmag = 1
  ac lin 1 400k 400k
  let yn_re = real(-i(vznsense)/v(zn))
  let yn_im = imag(-i(vznsense)/v(zn))
  echo "yn_re_$code = $&yn_re"
  echo "yn_im_$code = $&yn_im"
  alter vznsense acmag = 0
end

* ------------------------------------------------------------------------------
* Z currents over the Y swing at code 16
* ------------------------------------------------------------------------------

alter vlevel0 dc = $supply
alter vlevel1 dc = $supply
alter vlevel2 dc = $supply
alter vlevel3 dc = $supply
alter vlevel4 dc = 0
let ylo = $vcm - 0.126
let yhi = $vcm + 0.126
dc vy $&ylo $&yhi 0.0042
let ix = -i(vsense)
let izp = -i(vzpsense)
let izn = -i(vznsense)
wrdata sweep.dat ix izp izn
.endc

.end

* TIA transimpedance testbench
* ==============================================================================
* tia.sp    The TIA's transimpedance at 400 kHz against 1 kHz, as one pole and
*           as a pole pair
* ==============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/tia_feedback.spice

* ------------------------------------------------------------------------------
* Supply, bias and reference as in the channel
* ------------------------------------------------------------------------------
vsupply vdd    0      {vdd}
bbias   0      ibias  i = 10u*(temper + 273.15)/300.15
rbias   ibias  0      10meg
cbias   ibias  0      1p
xbias   vdd 0 ibias vbn vbp vbnc vbpc                                    bias
xbuf    vdd 0 vbn vbp vref vcm                                           vcm_buffer
xcref1  vref   0      sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcref2  vref   0      sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ------------------------------------------------------------------------------
* TIA with conveyor 2's Z+ output on its input and the ADC on its output
* ------------------------------------------------------------------------------
xtia    vdd 0 vref tin vout vbn vbp                                      opamp
xfb     0 vout tin                                                       tia_feedback
izp     0      tin    dc 0 ac 1
rzp     tin    vref   $ZP_OHM
czp     tin    0      $ZP_FARAD
cw_tin  tin    0      40f
cw_vout vout   0      150f
cadc    vout   0      5p

.control
set num_threads=1
op
ac lin 1 1k 1k
let vo_low = v(vout)
ac lin 1 400k 400k
let vo = v(vout)
* vout = -Rf/(1 + s/wp) x I: the phase behind -Rf is the one pole's
let lag_rad = -ph(-vo)
let tia_phase_deg = lag_rad*180/pi
let tia_pole_mhz = 0.4/tan(lag_rad)
let tia_ohm = mag(vo)
* vout(1 kHz)/vout(400 kHz) = 1 + a1 s + a2 s^2 at s = j w: the pair that
* gives both the phase and the magnitude, as the channel's -3 dB point needs
let w = 2*pi*400e3
* The 1 kHz point is read from its own plot, ac1, the deck's first AC run
let tia_ratio = ac1.vo_low/vo
let tia_a1_ns = imag(tia_ratio)/w*1e9
let tia_a2_ns2 = (1 - real(tia_ratio))/(w*w)*1e18
print tia_phase_deg tia_pole_mhz tia_ohm tia_a1_ns tia_a2_ns2
.endc

.end

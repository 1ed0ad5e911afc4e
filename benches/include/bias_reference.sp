* ==============================================================================
* bias_reference.sp    Testbench PTAT reference for the bias lines
* ==============================================================================

.subckt bias_reference vdd vss vbn vbp vbnc vbpc

* PTAT unit currents
bunitn   vdd      vbn      i = 5u*(temper+273.15)/300.15
bunitp   vbp      vss      i = 5u*(temper+273.15)/300.15
bunitnc  vdd      vbnc     i = 5u*(temper+273.15)/300.15
bunitpc  vbpc     vss      i = 5u*(temper+273.15)/300.15

* Unit diodes. No cascode in the diode: a cascoded diode fed by an ideal
* current has a second operating point with the cascode off, which ngspice
* found at slow_cold with vbp at -1.6 kV.
xmn      vbn      vbn      vss      vss      sky130_fd_pr__nfet_01v8     w=6 l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp      vbp      vbp      vdd      vdd      sky130_fd_pr__pfet_01v8     w=24 l=6  ad=6.96 as=6.96 pd=48.58 ps=48.58

* Cascode gates, one V_GS over a 0.25 V step from each rail
xmncd    vbnc     vbnc     nstep    vss      sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vnstep   nstep    vss      0.25
xmpcd    vbpc     vbpc     pstep    vdd      sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vpstep   vdd      pstep    0.25

.ends bias_reference

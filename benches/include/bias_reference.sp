* ------------------------------------------------------------------------------
* bias_reference.spice
* Testbench PTAT reference for vbn, vbp, vbnc and vbpc
* ------------------------------------------------------------------------------

.subckt bias_reference vdd vss vbn vbp vbnc vbpc

* PTAT unit currents
bunitn   vdd      vbn      i = 5u*(temper+273.15)/300.15
bunitp   vbp      vss      i = 5u*(temper+273.15)/300.15
bunitnc  vdd      vbnc     i = 5u*(temper+273.15)/300.15
bunitpc  vbpc     vss      i = 5u*(temper+273.15)/300.15

* NMOS sink diode with its cascode
xmnc     vbn      vbnc     ntail    vss      sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn      ntail    vbn      vss      vss      sky130_fd_pr__nfet_01v8     w=2 l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS source diode with its cascode
xmpc     vbp      vbpc     ptail    vdd      sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp      ptail    vbp      vdd      vdd      sky130_fd_pr__pfet_01v8     w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58

* Cascode gates, one V_GS over a 0.25 V step from each rail
xmncd    vbnc     vbnc     nstep    vss      sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vnstep   nstep    vss      0.25
xmpcd    vbpc     vbpc     pstep    vdd      sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vpstep   vdd      pstep    0.25

.ends bias_reference

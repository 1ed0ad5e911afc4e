* ==============================================================================
* vcm_buffer.spice    Y window reference and class-AB mid-rail buffer
* ==============================================================================

.subckt vcm_buffer vdd vss vbn vbp vref vcm

* ------------------------------------------------------------
* Y branch replica
* ------------------------------------------------------------
* The ccii's M1 and M2 fingers at its own 2.5 uA, under vdd, then sixteen
* equal units to vss. The lift tap sits six and a quarter units above vss,
* so vref lands below the diodes' centre by the extra V_SD that the Y
* branch's PMOS source needs over its NMOS sink. Six units left the
* follower, its cascode and the conveyors' M4 short of V_SD at fs, 1.71 V
* and 125 C; six and a half gave M4 enough V_SD at fast_hot that R_X,int
* fell below the 1600 Ohm the bank's range absorbs. The tap three units
* above vss biases the cascodes.
xm1a   vdd   vdd   yrep  yrep  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1b   vdd   vdd   yrep  yrep  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1c   vdd   vdd   yrep  yrep  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1d   vdd   vdd   yrep  yrep  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2a   stack stack yrep  yrep  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2b   stack stack yrep  yrep  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2c   stack stack yrep  yrep  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2d   stack stack yrep  yrep  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2e   stack stack yrep  yrep  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2f   stack stack yrep  yrep  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2g   stack stack yrep  yrep  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2h   stack stack yrep  yrep  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xru1   stack ru1   vss sky130_fd_pr__res_high_po w=0.35 l=22.5
xru2   ru1   ru2   vss sky130_fd_pr__res_high_po w=0.35 l=22.5
xru3   ru2   ru3   vss sky130_fd_pr__res_high_po w=0.35 l=22.5
xru4   ru3   ru4   vss sky130_fd_pr__res_high_po w=0.35 l=22.5
xru5   ru4   ru5   vss sky130_fd_pr__res_high_po w=0.35 l=22.5
xru6   ru5   ru6   vss sky130_fd_pr__res_high_po w=0.35 l=22.5
xru7   ru6   ru7   vss sky130_fd_pr__res_high_po w=0.35 l=22.5
xru8   ru7   ru8   vss sky130_fd_pr__res_high_po w=0.35 l=22.5
xru9   ru8   ru9   vss sky130_fd_pr__res_high_po w=0.35 l=22.5
xru10a ru9   lift  vss sky130_fd_pr__res_high_po w=0.35 l=16.875
xru10b lift  ru10  vss sky130_fd_pr__res_high_po w=0.35 l=5.625
xru11  ru10  ru11  vss sky130_fd_pr__res_high_po w=0.35 l=22.5
xru12  ru11  ru12  vss sky130_fd_pr__res_high_po w=0.35 l=22.5
xru13  ru12  ctap  vss sky130_fd_pr__res_high_po w=0.35 l=22.5
xru14  ctap  ru14  vss sky130_fd_pr__res_high_po w=0.35 l=22.5
xru15  ru14  ru15  vss sky130_fd_pr__res_high_po w=0.35 l=22.5
xru16  ru15  vss   vss sky130_fd_pr__res_high_po w=0.35 l=22.5
* The cascode tap sees 50 kOhm of the stack; 10 pF keeps the stack's noise
* off the followers' cascodes above about 300 kHz.
xcctap ctap  vss   sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* ------------------------------------------------------------
* Reference filter
* ------------------------------------------------------------
* The follower gates draw no current, so the long leg adds no offset. With the
* MIM it holds the stack's thermal noise to a few nV/rtHz at 100 kHz.
* A quarter of the MIM returns to vdd: vg ends the supply ramp within a few
* mV of its 0.25 x vdd, where a MIM to vss alone starts from 0 V and left
* 52 us of start-up at ss and 125 C. The DC share of vdd on lift is about
* 0.34, so the quarter keeps vg's supply gain above the corner below DC's.
xrfilt lift  vg    vss sky130_fd_pr__res_high_po w=0.35 l=199
xcfilt vg    vss   sky130_fd_pr__cap_mim_m3_1 w=112 l=84
xcfiltd vg   vdd   sky130_fd_pr__cap_mim_m3_1 w=56  l=56

* ------------------------------------------------------------
* Reference output
* ------------------------------------------------------------
* one unit on four M2 fingers, cascoded like the buffer follower so that both
* followers see the same V_SD and vcm tracks vref
xvsrc  vref   vbp  vdd    vdd    sky130_fd_pr__pfet_01v8     w=24  l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xvf1   rdrain vg   vref   vref   sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvf2   rdrain vg   vref   vref   sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvf3   rdrain vg   vref   vref   sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvf4   rdrain vg   vref   vref   sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvc1   vss    ctap rdrain rdrain sky130_fd_pr__pfet_01v8_lvt w=10 l=1   ad=2.9 as=2.9 pd=20.58 ps=20.58
xvc2   vss    ctap rdrain rdrain sky130_fd_pr__pfet_01v8_lvt w=10 l=1   ad=2.9 as=2.9 pd=20.58 ps=20.58

* ------------------------------------------------------------
* Cascoded flipped follower
* ------------------------------------------------------------
* 22.5 uA on eighteen M2 fingers, the conveyor's own density, so that the
* follower's gm outweighs the sink and source noise behind it
xfol1  fdrain vg   sense  sense  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfol2  fdrain vg   sense  sense  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfol3  fdrain vg   sense  sense  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfol4  fdrain vg   sense  sense  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfol5  fdrain vg   sense  sense  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfol6  fdrain vg   sense  sense  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfol7  fdrain vg   sense  sense  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfol8  fdrain vg   sense  sense  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfol9  fdrain vg   sense  sense  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfol10 fdrain vg   sense  sense  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfol11 fdrain vg   sense  sense  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfol12 fdrain vg   sense  sense  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfol13 fdrain vg   sense  sense  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfol14 fdrain vg   sense  sense  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfol15 fdrain vg   sense  sense  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfol16 fdrain vg   sense  sense  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfol17 fdrain vg   sense  sense  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfol18 fdrain vg   sense  sense  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcas1  driven ctap fdrain fdrain sky130_fd_pr__pfet_01v8_lvt w=10 l=1   ad=2.9 as=2.9 pd=20.58 ps=20.58
xcas2  driven ctap fdrain fdrain sky130_fd_pr__pfet_01v8_lvt w=10 l=1   ad=2.9 as=2.9 pd=20.58 ps=20.58
xcas3  driven ctap fdrain fdrain sky130_fd_pr__pfet_01v8_lvt w=10 l=1   ad=2.9 as=2.9 pd=20.58 ps=20.58
xcas4  driven ctap fdrain fdrain sky130_fd_pr__pfet_01v8_lvt w=10 l=1   ad=2.9 as=2.9 pd=20.58 ps=20.58
xcas5  driven ctap fdrain fdrain sky130_fd_pr__pfet_01v8_lvt w=10 l=1   ad=2.9 as=2.9 pd=20.58 ps=20.58
xcas6  driven ctap fdrain fdrain sky130_fd_pr__pfet_01v8_lvt w=10 l=1   ad=2.9 as=2.9 pd=20.58 ps=20.58
xcas7  driven ctap fdrain fdrain sky130_fd_pr__pfet_01v8_lvt w=10 l=1   ad=2.9 as=2.9 pd=20.58 ps=20.58
xcas8  driven ctap fdrain fdrain sky130_fd_pr__pfet_01v8_lvt w=10 l=1   ad=2.9 as=2.9 pd=20.58 ps=20.58
xcas9  driven ctap fdrain fdrain sky130_fd_pr__pfet_01v8_lvt w=10 l=1   ad=2.9 as=2.9 pd=20.58 ps=20.58

* Kelvin strap from the output devices to the follower source, 40 squares of metal 1
rstrap sense vcm sky130_fd_pr__res_generic_m1 w=0.5 l=20

* Five sinks at 5 uA, 22.5 uA for the follower and 2.5 uA for the pair.
* They sit straight on driven without a cascode, which frees the V_DS for a
* quarter-density channel of four times the unit area, for flicker, and for
* the fast_hot saturation margin. W is trimmed to 11 because at full unit
* density these long devices carry about 5 % more than the vbn diode, and the
* excess would land in the follower and pull vcm off vref.
xsnk1  driven vbn vss vss sky130_fd_pr__nfet_01v8 w=11 l=12 ad=3.19 as=3.19 pd=22.58 ps=22.58
xsnk2  driven vbn vss vss sky130_fd_pr__nfet_01v8 w=11 l=12 ad=3.19 as=3.19 pd=22.58 ps=22.58
xsnk3  driven vbn vss vss sky130_fd_pr__nfet_01v8 w=11 l=12 ad=3.19 as=3.19 pd=22.58 ps=22.58
xsnk4  driven vbn vss vss sky130_fd_pr__nfet_01v8 w=11 l=12 ad=3.19 as=3.19 pd=22.58 ps=22.58
xsnk5  driven vbn vss vss sky130_fd_pr__nfet_01v8 w=11 l=12 ad=3.19 as=3.19 pd=22.58 ps=22.58

* half unit for the pair, since its noise reaches vcm through the follower
xsrc1  drivep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ------------------------------------------------------------
* Class-AB control
* ------------------------------------------------------------
* floating pair at 1.25 uA each, a quarter of the width of the diodes it copies
xfpn   drivep va driven vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfpp   driven vb drivep vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS side diodes, dionb copies the output sink at equal width
xsrca  va   vbp  vdd  vdd sky130_fd_pr__pfet_01v8     w=24  l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xdiona va   va   nmid vss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdionb nmid nmid vss  vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58

* PMOS side diodes, diopb sized for about 28 uA in the output source at rest
xdiopb pmid pmid vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=1  ad=1.305 as=1.305 pd=9.58 ps=9.58
xdiopa vb   vb   pmid vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsnkb  vb   vbn  vss  vss sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58

* ------------------------------------------------------------
* Output stage
* ------------------------------------------------------------
* about 28 uA source and 7 uA sink at rest, the source also feeds the follower.
* L = 1 on the source keeps its V_SG above the top unit's saturation when hot.
xoutp  vcm  drivep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1   ad=6.96 as=6.96 pd=48.58 ps=48.58
xoutn  vcm  driven vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58

* ------------------------------------------------------------
* Compensation
* ------------------------------------------------------------
* Dominant pole on driven, series leg for the zero. The impedance at 1 MHz
* rises with the whole capacitance on driven, so the leg is kept to 0.5 pF,
* about as much again as the devices there, and its resistor is doubled to
* hold the zero near 30 MHz.
xrzero driven zcomp  vss sky130_fd_pr__res_high_po w=0.35 l=10
xccomp zcomp  vss    sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* Only driven carries the follower's signal, so drivep would integrate on its
* own when the floating PMOS turns off while sourcing. The 8 pF ties it to
* driven above about 2 MHz and keeps the PMOS path to one pole.
xcpair drivep driven sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* Output snubber, 1 kOhm of damping above 8 MHz and no DC current. It lifts
* the output pole, which is set by the 2 pF of return wiring, clear of the
* loop's crossing.
xrsnub vcm    snub   vss sky130_fd_pr__res_high_po w=1.41 l=3.75
xcsnub snub   vss    sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* ------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------
* vref runs about 300 um to the TIA
cwire_vref vref vss 30f

.ends vcm_buffer

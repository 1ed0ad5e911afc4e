* ==============================================================================
* bias.spice    Cascoded gate voltages from the PTAT bias current
* ==============================================================================

.subckt bias vdd vss ibias vbn vbp vbnc vbpc

* ------------------------------------------------------------
* Input branch, ibias into two cascoded sink units
* ------------------------------------------------------------
* Rshift lifts the cascode gates above vbn so that the sinks sit near 0.25 V
xrshift ibias vbn vss sky130_fd_pr__res_high_po w=0.35 l=14
xcasc1  vbn   ibias sink  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
xcasc2  vbn   ibias sink  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
xsink1  sink  vbn   vss   vss sky130_fd_pr__nfet_01v8     w=6 l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xsink2  sink  vbn   vss   vss sky130_fd_pr__nfet_01v8     w=6 l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58

* Stacking units for more area at this current breaks the copy ratio by
* 6 % to 13 % over the corners, so the diode stays two parallel units and
* the capacitor cuts only its white noise. A series resistor would add
* its own kT/C at the same settling time. Half this capacitance put the
* diode's corner near 120 kHz, and vbn's white noise above it was 7 % of
* the output noise between 400 kHz and 1 MHz at ff and 125 C. At slow_cold
* the pair leaves vbn 0.25 V low when the ramp ends; it settles before the
* buffer's reference filter does.
xcvbn1  vbn   vss   sky130_fd_pr__cap_mim_m3_1 w=126 l=126
xcvbn2  vbn   vss   sky130_fd_pr__cap_mim_m3_1 w=126 l=126

* the cascode line carries no DC current, so it takes the pin voltage through a filter
xrfilter ibias vbnc vss sky130_fd_pr__res_high_po w=0.35 l=54

* ------------------------------------------------------------
* PMOS source line
* ------------------------------------------------------------
* Three units pull a three-unit cascoded diode. The third unit lowers the
* share of the sinks' and sources' own flicker on vbp.
xnsink1 nsink vbn   vss   vss sky130_fd_pr__nfet_01v8     w=6 l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnsink2 nsink vbn   vss   vss sky130_fd_pr__nfet_01v8     w=6 l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnsink3 nsink vbn   vss   vss sky130_fd_pr__nfet_01v8     w=6 l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xncasc1 vbp   vbnc  nsink vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
xncasc2 vbp   vbnc  nsink vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
xncasc3 vbp   vbnc  nsink vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58

xpsrc1  psrc  vbp   vdd   vdd sky130_fd_pr__pfet_01v8     w=24 l=6  ad=6.96 as=6.96 pd=48.58 ps=48.58
xpsrc2  psrc  vbp   vdd   vdd sky130_fd_pr__pfet_01v8     w=24 l=6  ad=6.96 as=6.96 pd=48.58 ps=48.58
xpsrc3  psrc  vbp   vdd   vdd sky130_fd_pr__pfet_01v8     w=24 l=6  ad=6.96 as=6.96 pd=48.58 ps=48.58
xpcasc1 vbp   vbpc  psrc  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcasc2 vbp   vbpc  psrc  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcasc3 vbp   vbpc  psrc  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Returned to vss, because returned to vdd it must slew 1.3 V down at
* start-up and vbp then settles in 12 us. vbp thus stops following vdd
* above about 200 kHz.
xcvbp1  vbp   vss   sky130_fd_pr__cap_mim_m3_1 w=126 l=126
xcvbp2  vbp   vss   sky130_fd_pr__cap_mim_m3_1 w=126 l=126

* ------------------------------------------------------------
* PMOS cascode line
* ------------------------------------------------------------
* Rdrop stands for the 0.25 V drop across a source unit, so vbpc is one cascode V_SG below it
xrdrop  vdd   ptop  vss sky130_fd_pr__res_high_po w=0.35 l=54
xpdiode vbpc  vbpc  ptop  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncasc4 vbpc  vbnc  sink4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
xsink4  sink4 vbn   vss   vss sky130_fd_pr__nfet_01v8     w=6 l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58

* ------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------
* each line runs about 600 um to both conveyors, the op-amp and the buffer
cwire_vbn  vbn  vss 60f
cwire_vbnc vbnc vss 60f
cwire_vbp  vbp  vss 60f
cwire_vbpc vbpc vss 60f

.ends bias

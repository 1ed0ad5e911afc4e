* ============================================================
* bias.spice
* Cascoded gate voltages from the PTAT bias current
* ============================================================

.subckt bias vdd vss ibias vbn vbp vbnc vbpc

* ------------------------------------------------------------
* Input branch, ibias into two cascoded sink units
* ------------------------------------------------------------
* Rshift lifts the cascode gates above vbn so that the sinks sit near 0.25 V
xrshift ibias vbn vss sky130_fd_pr__res_high_po w=0.35 l=10.5
xcasc1  vbn  ibias sink1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc2  vbn  ibias sink2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink1  sink1 vbn  vss   vss sky130_fd_pr__nfet_01v8     w=2 l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2  sink2 vbn  vss   vss sky130_fd_pr__nfet_01v8     w=2 l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58

* The cascode line takes the pin voltage through a filter, it carries no DC current
xrfilter ibias vbnc vss sky130_fd_pr__res_high_po w=0.35 l=54

* ------------------------------------------------------------
* PMOS source line
* ------------------------------------------------------------
* one sink unit pulls one source unit through its cascode
xpsrc   pdrain vbp  vdd    vdd sky130_fd_pr__pfet_01v8     w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcasc  vbp    vbpc pdrain vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncasc3 vbp    vbnc sink3  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink3  sink3  vbn  vss    vss sky130_fd_pr__nfet_01v8     w=2 l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------
* PMOS cascode line
* ------------------------------------------------------------
* Rdrop stands for the 0.25 V drop across a source unit, so vbpc is one cascode V_SG below it
xrdrop  vdd    ptop vss sky130_fd_pr__res_high_po w=0.35 l=54
xpdiode vbpc   vbpc ptop   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncasc4 vbpc   vbnc sink4  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink4  sink4  vbn  vss    vss sky130_fd_pr__nfet_01v8     w=2 l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------
* each line runs about 600 um to both conveyors, the op-amp and the buffer
cwire_vbn  vbn  vss 60f
cwire_vbnc vbnc vss 60f
cwire_vbp  vbp  vss 60f
cwire_vbpc vbpc vss 60f

.ends bias

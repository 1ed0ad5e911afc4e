bias generator, unit copies against the pin current
* ==============================================================================
* bias.sp    Unit copy accuracy, gate voltages and supply current
* ==============================================================================

.param vcopy_low  = 0.7
.param vcopy_high = 1.1

* ------------------------------------------------------------
* Supplies
* ------------------------------------------------------------
* the block and its loads draw from separate sources so that idd is the block's own
vramp  ramp  0    pwl(0 0 1u 0 11u 1)
bvdd   vdd   0    v = {vdd}*v(ramp)
vblock vdd   vddb 0
vload  vdd   vddl 0

* ------------------------------------------------------------
* PTAT bias current behind its source impedance
* ------------------------------------------------------------
bibias 0     ibsrc i = 10u*(temper+273.15)/300.15*v(ramp)
rib    ibsrc 0     10meg
cib    ibsrc 0     1p
vpin   ibsrc ibias 0

* nominal unit current as a voltage in uA, for the error against the ideal PTAT value
bnominal nominal 0 v = 5*(temper+273.15)/300.15
rnominal nominal 0 1meg

* ------------------------------------------------------------
* Block under test
* ------------------------------------------------------------
xdut vddb 0 ibias vbn vbp vbnc vbpc bias

* ------------------------------------------------------------
* Channel load, 30 sink and 30 source units
* ------------------------------------------------------------
* Drains are spread over vcm +/- 0.2 V
xns01 ns01 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc01 no01 vbnc ns01  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn01  no01 0    {vcopy_low+(vcopy_high-vcopy_low)*0/29}
xns02 ns02 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc02 no02 vbnc ns02  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn02  no02 0    {vcopy_low+(vcopy_high-vcopy_low)*1/29}
xns03 ns03 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc03 no03 vbnc ns03  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn03  no03 0    {vcopy_low+(vcopy_high-vcopy_low)*2/29}
xns04 ns04 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc04 no04 vbnc ns04  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn04  no04 0    {vcopy_low+(vcopy_high-vcopy_low)*3/29}
xns05 ns05 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc05 no05 vbnc ns05  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn05  no05 0    {vcopy_low+(vcopy_high-vcopy_low)*4/29}
xns06 ns06 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc06 no06 vbnc ns06  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn06  no06 0    {vcopy_low+(vcopy_high-vcopy_low)*5/29}
xns07 ns07 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc07 no07 vbnc ns07  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn07  no07 0    {vcopy_low+(vcopy_high-vcopy_low)*6/29}
xns08 ns08 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc08 no08 vbnc ns08  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn08  no08 0    {vcopy_low+(vcopy_high-vcopy_low)*7/29}
xns09 ns09 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc09 no09 vbnc ns09  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn09  no09 0    {vcopy_low+(vcopy_high-vcopy_low)*8/29}
xns10 ns10 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc10 no10 vbnc ns10  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn10  no10 0    {vcopy_low+(vcopy_high-vcopy_low)*9/29}
xns11 ns11 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc11 no11 vbnc ns11  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn11  no11 0    {vcopy_low+(vcopy_high-vcopy_low)*10/29}
xns12 ns12 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc12 no12 vbnc ns12  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn12  no12 0    {vcopy_low+(vcopy_high-vcopy_low)*11/29}
xns13 ns13 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc13 no13 vbnc ns13  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn13  no13 0    {vcopy_low+(vcopy_high-vcopy_low)*12/29}
xns14 ns14 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc14 no14 vbnc ns14  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn14  no14 0    {vcopy_low+(vcopy_high-vcopy_low)*13/29}
xns15 ns15 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc15 no15 vbnc ns15  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn15  no15 0    {vcopy_low+(vcopy_high-vcopy_low)*14/29}
xns16 ns16 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc16 no16 vbnc ns16  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn16  no16 0    {vcopy_low+(vcopy_high-vcopy_low)*15/29}
xns17 ns17 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc17 no17 vbnc ns17  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn17  no17 0    {vcopy_low+(vcopy_high-vcopy_low)*16/29}
xns18 ns18 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc18 no18 vbnc ns18  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn18  no18 0    {vcopy_low+(vcopy_high-vcopy_low)*17/29}
xns19 ns19 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc19 no19 vbnc ns19  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn19  no19 0    {vcopy_low+(vcopy_high-vcopy_low)*18/29}
xns20 ns20 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc20 no20 vbnc ns20  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn20  no20 0    {vcopy_low+(vcopy_high-vcopy_low)*19/29}
xns21 ns21 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc21 no21 vbnc ns21  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn21  no21 0    {vcopy_low+(vcopy_high-vcopy_low)*20/29}
xns22 ns22 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc22 no22 vbnc ns22  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn22  no22 0    {vcopy_low+(vcopy_high-vcopy_low)*21/29}
xns23 ns23 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc23 no23 vbnc ns23  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn23  no23 0    {vcopy_low+(vcopy_high-vcopy_low)*22/29}
xns24 ns24 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc24 no24 vbnc ns24  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn24  no24 0    {vcopy_low+(vcopy_high-vcopy_low)*23/29}
xns25 ns25 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc25 no25 vbnc ns25  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn25  no25 0    {vcopy_low+(vcopy_high-vcopy_low)*24/29}
xns26 ns26 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc26 no26 vbnc ns26  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn26  no26 0    {vcopy_low+(vcopy_high-vcopy_low)*25/29}
xns27 ns27 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc27 no27 vbnc ns27  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn27  no27 0    {vcopy_low+(vcopy_high-vcopy_low)*26/29}
xns28 ns28 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc28 no28 vbnc ns28  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn28  no28 0    {vcopy_low+(vcopy_high-vcopy_low)*27/29}
xns29 ns29 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc29 no29 vbnc ns29  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn29  no29 0    {vcopy_low+(vcopy_high-vcopy_low)*28/29}
xns30 ns30 vbn  0     0    sky130_fd_pr__nfet_01v8     w=6  l=6   ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc30 no30 vbnc ns30  0    sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
vn30  no30 0    {vcopy_low+(vcopy_high-vcopy_low)*29/29}
xps01 ps01 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc01 po01 vbpc ps01  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp01  po01 0    {vcopy_low+(vcopy_high-vcopy_low)*29/29}
xps02 ps02 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc02 po02 vbpc ps02  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp02  po02 0    {vcopy_low+(vcopy_high-vcopy_low)*28/29}
xps03 ps03 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc03 po03 vbpc ps03  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp03  po03 0    {vcopy_low+(vcopy_high-vcopy_low)*27/29}
xps04 ps04 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc04 po04 vbpc ps04  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp04  po04 0    {vcopy_low+(vcopy_high-vcopy_low)*26/29}
xps05 ps05 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc05 po05 vbpc ps05  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp05  po05 0    {vcopy_low+(vcopy_high-vcopy_low)*25/29}
xps06 ps06 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc06 po06 vbpc ps06  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp06  po06 0    {vcopy_low+(vcopy_high-vcopy_low)*24/29}
xps07 ps07 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc07 po07 vbpc ps07  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp07  po07 0    {vcopy_low+(vcopy_high-vcopy_low)*23/29}
xps08 ps08 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc08 po08 vbpc ps08  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp08  po08 0    {vcopy_low+(vcopy_high-vcopy_low)*22/29}
xps09 ps09 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc09 po09 vbpc ps09  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp09  po09 0    {vcopy_low+(vcopy_high-vcopy_low)*21/29}
xps10 ps10 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc10 po10 vbpc ps10  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp10  po10 0    {vcopy_low+(vcopy_high-vcopy_low)*20/29}
xps11 ps11 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc11 po11 vbpc ps11  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp11  po11 0    {vcopy_low+(vcopy_high-vcopy_low)*19/29}
xps12 ps12 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc12 po12 vbpc ps12  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp12  po12 0    {vcopy_low+(vcopy_high-vcopy_low)*18/29}
xps13 ps13 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc13 po13 vbpc ps13  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp13  po13 0    {vcopy_low+(vcopy_high-vcopy_low)*17/29}
xps14 ps14 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc14 po14 vbpc ps14  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp14  po14 0    {vcopy_low+(vcopy_high-vcopy_low)*16/29}
xps15 ps15 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc15 po15 vbpc ps15  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp15  po15 0    {vcopy_low+(vcopy_high-vcopy_low)*15/29}
xps16 ps16 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc16 po16 vbpc ps16  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp16  po16 0    {vcopy_low+(vcopy_high-vcopy_low)*14/29}
xps17 ps17 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc17 po17 vbpc ps17  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp17  po17 0    {vcopy_low+(vcopy_high-vcopy_low)*13/29}
xps18 ps18 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc18 po18 vbpc ps18  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp18  po18 0    {vcopy_low+(vcopy_high-vcopy_low)*12/29}
xps19 ps19 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc19 po19 vbpc ps19  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp19  po19 0    {vcopy_low+(vcopy_high-vcopy_low)*11/29}
xps20 ps20 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc20 po20 vbpc ps20  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp20  po20 0    {vcopy_low+(vcopy_high-vcopy_low)*10/29}
xps21 ps21 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc21 po21 vbpc ps21  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp21  po21 0    {vcopy_low+(vcopy_high-vcopy_low)*9/29}
xps22 ps22 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc22 po22 vbpc ps22  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp22  po22 0    {vcopy_low+(vcopy_high-vcopy_low)*8/29}
xps23 ps23 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc23 po23 vbpc ps23  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp23  po23 0    {vcopy_low+(vcopy_high-vcopy_low)*7/29}
xps24 ps24 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc24 po24 vbpc ps24  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp24  po24 0    {vcopy_low+(vcopy_high-vcopy_low)*6/29}
xps25 ps25 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc25 po25 vbpc ps25  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp25  po25 0    {vcopy_low+(vcopy_high-vcopy_low)*5/29}
xps26 ps26 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc26 po26 vbpc ps26  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp26  po26 0    {vcopy_low+(vcopy_high-vcopy_low)*4/29}
xps27 ps27 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc27 po27 vbpc ps27  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp27  po27 0    {vcopy_low+(vcopy_high-vcopy_low)*3/29}
xps28 ps28 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc28 po28 vbpc ps28  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp28  po28 0    {vcopy_low+(vcopy_high-vcopy_low)*2/29}
xps29 ps29 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc29 po29 vbpc ps29  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp29  po29 0    {vcopy_low+(vcopy_high-vcopy_low)*1/29}
xps30 ps30 vbp  vddl  vddl sky130_fd_pr__pfet_01v8     w=24 l=6   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpc30 po30 vbpc ps30  vddl sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vp30  po30 0    {vcopy_low+(vcopy_high-vcopy_low)*0/29}

* The copies give about 0.2 pF and 0.72 pF of gate each; these add
* the overlap and Miller share to reach 0.25 pF and 1 pF a unit.
cgate_vbn vbn 0 1.5p
cgate_vbp vbp vddl 8.4p

* ------------------------------------------------------------
* Analysis
* ------------------------------------------------------------
.control
tran 20n 60u 50u
let ipin = mean(i(vpin))
let iblock = mean(i(vblock))
let vbn_v = mean(v(vbn))
let vbnc_v = mean(v(vbnc))
let vbp_v = mean(v(vbp))
let vbpc_v = mean(v(vbpc))
let vsink = mean(v(ns01))
let vsrc = mean(v(ps01))
let unit    = ipin/2
let unit_nominal = mean(v(nominal))
let nominal = unit_nominal*1e-6
let worst     = 0
let worst_nom = 0

* every copy against half the pin current
foreach k 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let isink   = mean(i(vn$k))
  let isource = mean(i(vp$k))
  let errn = abs(-isink/unit-1)*100
  let errp = abs(isource/unit-1)*100
  let worst = max(worst, max(errn, errp))
  let errn = abs(-isink/nominal-1)*100
  let errp = abs(isource/nominal-1)*100
  let worst_nom = max(worst_nom, max(errn, errp))
end

let idd_ua        = iblock*1e6
let itotal_ua     = (iblock+ipin)*1e6
let itotal_27c_ua = itotal_ua*5/unit_nominal
let ibias_ua      = ipin*1e6
let vsink_v       = vsink
let vsource_drop_v = mean(v(vdd))-vsrc
echo "bias_err_pct = $&worst"
echo "bias_err_nominal_pct = $&worst_nom"
echo "ibias_ua = $&ibias_ua"
echo "idd_ua = $&idd_ua"
echo "itotal_ua = $&itotal_ua"
echo "itotal_27c_ua = $&itotal_27c_ua"
echo "vbn_v = $&vbn_v"
echo "vbnc_v = $&vbnc_v"
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "vsink_v = $&vsink_v"
echo "vsource_drop_v = $&vsource_drop_v"
.endc

.end

* ============================================================
* vcm_buffer.spice
* Y window reference and class-AB mid-rail buffer
* ============================================================

.subckt vcm_buffer vdd vss vbn vbp vref vcm

* ------------------------------------------------------------
* Y branch replica
* ------------------------------------------------------------
* M1 and M2 of the conveyor at full size and 10 uA. Two equal resistors put
* the follower gate halfway between vdd and the top of the stack, which is the
* window centre plus one M1 V_GS.
xrtop  vdd  gate vss sky130_fd_pr__res_high_po w=0.35 l=43
xrbot  gate top  vss sky130_fd_pr__res_high_po w=0.35 l=43
xm1a   top  top  yrep yrep sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1b   top  top  yrep yrep sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1c   top  top  yrep yrep sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1d   top  top  yrep yrep sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2a   vss  vss  yrep yrep sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2b   vss  vss  yrep yrep sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2c   vss  vss  yrep yrep sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2d   vss  vss  yrep yrep sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2e   vss  vss  yrep yrep sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2f   vss  vss  yrep yrep sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2g   vss  vss  yrep yrep sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2h   vss  vss  yrep yrep sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* divider noise filter
xcgate gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ------------------------------------------------------------
* Reference output
* ------------------------------------------------------------
* half-size M1 copy at 2.5 uA a finger drops exactly one M1 V_GS to vref
xvref1 vdd  gate vref vref sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvref2 vdd  gate vref vref sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvrefs vref vbn  vss  vss  sky130_fd_pr__nfet_01v8     w=2  l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------
* Flipped follower
* ------------------------------------------------------------
* M1 copy at 10 uA, so vcm sits one M1 V_GS under the gate
xfol1  drive gate sense sense sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfol2  drive gate sense sense sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfol3  drive gate sense sense sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfol4  drive gate sense sense sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Kelvin strap from the output devices to the follower source, about 40 um of metal 1
rstrap sense vcm 5

* three source units feed the follower and the class-AB control
xsrc1  drive vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsrc2  drive vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsrc3  drive vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* one sink unit returns the control current
xsnk1  lower vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------
* Class-AB control
* ------------------------------------------------------------
* floating pair at half the density of its diodes below
xctln  drive va lower vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xctlp  lower vb drive vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop compensation at the output gates
xccomp  drive vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xccompn lower vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* push-pull output, 5 uA source and 15 uA sink at rest
xoutp  vcm  drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xoutn  vcm  lower vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5  ad=3.48 as=3.48 pd=24.58 ps=24.58

* NMOS side translinear diodes
xsrca  va   vbp  vdd  vdd sky130_fd_pr__pfet_01v8     w=8 l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiona va   va   nmid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xdionb nmid nmid vss  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS side translinear diodes
xdiopb pmid pmid vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdiopa vb   vb   pmid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35  ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnkb  vb   vbn  vss  vss sky130_fd_pr__nfet_01v8     w=2 l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------
* vref runs about 300 um to the TIA
cwire_vref vref vss 30f

.ends vcm_buffer

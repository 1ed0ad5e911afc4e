* ==============================================================================
* ccii.spice    Dual-output class-AB mixed-translinear conveyor
* ==============================================================================
* Typed out by tools/ccii_netlist.py; edit the script, not this file.

.subckt ccii vdd vss y xi zp zn vbn vbp vbnc vbpc

* ------------------------------------------------------------------------------
* Y branch
* ------------------------------------------------------------------------------
* 2.3 uA through M1 and M2: a quarter of the X branch's current, so both
* diodes run a low V_GS and the Y window holds +/-126 mV at slow_cold.
xmsrcy     gate_n       vbp          vdd          vdd   sky130_fd_pr__pfet_01v8      w=11.1 l=6    ad=3.219  as=3.219  pd=22.78  ps=22.78
xm1_1      gate_n       gate_n       y            y     sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm1_2      gate_n       gate_n       y            y     sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm1_3      gate_n       gate_n       y            y     sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm1_4      gate_n       gate_n       y            y     sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm2_1      gate_p       gate_p       y            y     sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm2_2      gate_p       gate_p       y            y     sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm2_3      gate_p       gate_p       y            y     sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm2_4      gate_p       gate_p       y            y     sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm2_5      gate_p       gate_p       y            y     sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm2_6      gate_p       gate_p       y            y     sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm2_7      gate_p       gate_p       y            y     sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm2_8      gate_p       gate_p       y            y     sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xmsnky     gate_p       vbn          vss          vss   sky130_fd_pr__nfet_01v8      w=5.55 l=12.5 ad=1.609  as=1.609  pd=11.68  ps=11.68

* ------------------------------------------------------------------------------
* X branch
* ------------------------------------------------------------------------------
* Four times the Y fingers, 9.3 uA in weak inversion: R_X,int about 2 kOhm
xm3_1      top_in       gate_n       xi           xi    sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm3_2      top_in       gate_n       xi           xi    sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm3_3      top_in       gate_n       xi           xi    sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm3_4      top_in       gate_n       xi           xi    sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm3_5      top_in       gate_n       xi           xi    sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm3_6      top_in       gate_n       xi           xi    sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm3_7      top_in       gate_n       xi           xi    sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm3_8      top_in       gate_n       xi           xi    sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm3_9      top_in       gate_n       xi           xi    sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm3_10     top_in       gate_n       xi           xi    sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm3_11     top_in       gate_n       xi           xi    sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm3_12     top_in       gate_n       xi           xi    sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm3_13     top_in       gate_n       xi           xi    sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm3_14     top_in       gate_n       xi           xi    sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm3_15     top_in       gate_n       xi           xi    sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm3_16     top_in       gate_n       xi           xi    sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_1      bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_2      bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_3      bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_4      bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_5      bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_6      bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_7      bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_8      bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_9      bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_10     bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_11     bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_12     bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_13     bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_14     bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_15     bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_16     bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_17     bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_18     bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_19     bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_20     bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_21     bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_22     bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_23     bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_24     bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_25     bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_26     bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_27     bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_28     bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_29     bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_30     bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_31     bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_32     bottom_in    gate_p       xi           xi    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58

* ------------------------------------------------------------------------------
* Mirror inputs
* ------------------------------------------------------------------------------
* Flipped-follower sensors hold the M3 and M4 drains 0.4 V from the rails,
* so no diode stacks over the X branch.
xmtop1     top_in       top_gate     vdd          vdd   sky130_fd_pr__pfet_01v8      w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58
xmtop2     top_in       top_gate     vdd          vdd   sky130_fd_pr__pfet_01v8      w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58
xmtop3     top_in       top_gate     vdd          vdd   sky130_fd_pr__pfet_01v8      w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58
xmtop4     top_in       top_gate     vdd          vdd   sky130_fd_pr__pfet_01v8      w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58
xmtopf     top_gate     vbpc_lift    top_in       vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmtopfc    top_gate     vbnc         top_tail     vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmtopfs    top_tail     vbn          vss          vss   sky130_fd_pr__nfet_01v8      w=1.5  l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58

* The mirrors run at low gm/I for noise and need about 0.4 V across them,
* so their cascodes and followers take local biases lifted beyond vbnc's
* and vbpc's 0.25 V. The followers run a quarter unit each.
* Each NMOS finger drops about a third of that 0.4 V across a source
* resistor, which makes less thermal noise per volt than the kit's NMOS.
* The PMOS fingers have none: at slow_cold the class-AB peak then pushed
* them out of saturation.

* bottom_in sits at 4/15 of vdd, one V_GS step below vbnc_lift. The
* window falls with heat, so an I x R lift on the PTAT current left M4
* 60 mV at ss and 125 C. The supply share holds 0.42 V to 0.47 V at every
* corner and rises with the window at 1.89 V. The long follower runs at
* three times the lift diode's density, so its step grows with heat,
* where M4 needs the room at the foot of the X swing. xmliftk returns the
* diode's current, so the tap carries no I x R of its own.
xmlifts    vbnc_lift    vbp          vdd          vdd   sky130_fd_pr__pfet_01v8      w=24   l=6    ad=6.96   as=6.96   pd=48.58  ps=48.58
xmliftd    vbnc_lift    vbnc_lift    lift_r       vss   sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmliftk    lift_r       vbn          vss          vss   sky130_fd_pr__nfet_01v8      w=6    l=6    ad=1.74   as=1.74   pd=12.58  ps=12.58
xrlift1    vdd          lift_t1      vss          sky130_fd_pr__res_high_po w=0.5 l=40
xrlift2    lift_t1      lift_t2      vss          sky130_fd_pr__res_high_po w=0.5 l=40
xrlift3    lift_t2      lift_t3      vss          sky130_fd_pr__res_high_po w=0.5 l=40
xrlift4    lift_t3      lift_t4      vss          sky130_fd_pr__res_high_po w=0.5 l=40
xrlift5    lift_t4      lift_t5      vss          sky130_fd_pr__res_high_po w=0.5 l=40
xrlift6    lift_t5      lift_t6      vss          sky130_fd_pr__res_high_po w=0.5 l=40
xrlift7    lift_t6      lift_t7      vss          sky130_fd_pr__res_high_po w=0.5 l=40
xrlift8    lift_t7      lift_t8      vss          sky130_fd_pr__res_high_po w=0.5 l=40
xrlift9    lift_t8      lift_t9      vss          sky130_fd_pr__res_high_po w=0.5 l=40
xrlift10   lift_t9      lift_t10     vss          sky130_fd_pr__res_high_po w=0.5 l=40
xrlift11   lift_t10     lift_r       vss          sky130_fd_pr__res_high_po w=0.5 l=40
xrlift12   lift_r       lift_b1      vss          sky130_fd_pr__res_high_po w=0.5 l=40
xrlift13   lift_b1      lift_b2      vss          sky130_fd_pr__res_high_po w=0.5 l=40
xrlift14   lift_b2      lift_b3      vss          sky130_fd_pr__res_high_po w=0.5 l=40
xrlift15   lift_b3      vss          vss          sky130_fd_pr__res_high_po w=0.5 l=40

* The PMOS side keeps its I x R lift, because at slow_cold the top fingers
* need all of its 0.37 V, and at slow_hot it still leaves M3 0.15 V.
xmpliftd   vbpc_lift    vbpc_lift    plift_r      vdd   sky130_fd_pr__pfet_01v8_lvt  w=16   l=0.5  ad=4.64   as=4.64   pd=32.58  ps=32.58
xrplift    vdd          plift_r      vss          sky130_fd_pr__res_high_po w=0.5 l=112.2
xmplifts   vbpc_lift    vbn          vss          vss   sky130_fd_pr__nfet_01v8      w=6    l=6    ad=1.74   as=1.74   pd=12.58  ps=12.58
xmbot1     bottom_in    bottom_gate  bot1_source  vss   sky130_fd_pr__nfet_01v8      w=6    l=6    ad=1.74   as=1.74   pd=12.58  ps=12.58
xrbot1     bot1_source  vss          vss          sky130_fd_pr__res_high_po w=0.5 l=45.1
xmbot2     bottom_in    bottom_gate  bot2_source  vss   sky130_fd_pr__nfet_01v8      w=6    l=6    ad=1.74   as=1.74   pd=12.58  ps=12.58
xrbot2     bot2_source  vss          vss          sky130_fd_pr__res_high_po w=0.5 l=45.1
xmbot3     bottom_in    bottom_gate  bot3_source  vss   sky130_fd_pr__nfet_01v8      w=6    l=6    ad=1.74   as=1.74   pd=12.58  ps=12.58
xrbot3     bot3_source  vss          vss          sky130_fd_pr__res_high_po w=0.5 l=45.1
xmbot4     bottom_in    bottom_gate  bot4_source  vss   sky130_fd_pr__nfet_01v8      w=6    l=6    ad=1.74   as=1.74   pd=12.58  ps=12.58
xrbot4     bot4_source  vss          vss          sky130_fd_pr__res_high_po w=0.5 l=45.1
xmbotf     bottom_gate  vbnc_lift    bottom_in    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=3    ad=0.58   as=0.58   pd=4.58   ps=4.58
xmbotfc    bottom_gate  vbpc         bottom_tail  vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmbotfs    bottom_tail  vbp          vdd          vdd   sky130_fd_pr__pfet_01v8      w=6    l=6    ad=1.74   as=1.74   pd=12.58  ps=12.58

* ------------------------------------------------------------------------------
* Z+ output, +I_X
* ------------------------------------------------------------------------------
xmzpp1     zp_top       top_gate     vdd          vdd   sky130_fd_pr__pfet_01v8      w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58
xmzppc1    zp           vbpc_lift    zp_top       vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmzpp2     zp_top       top_gate     vdd          vdd   sky130_fd_pr__pfet_01v8      w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58
xmzppc2    zp           vbpc_lift    zp_top       vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmzpp3     zp_top       top_gate     vdd          vdd   sky130_fd_pr__pfet_01v8      w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58
xmzppc3    zp           vbpc_lift    zp_top       vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmzpp4     zp_top       top_gate     vdd          vdd   sky130_fd_pr__pfet_01v8      w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58
xmzppc4    zp           vbpc_lift    zp_top       vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmzpn1     zp_bottom    bottom_gate  zpn1_source  vss   sky130_fd_pr__nfet_01v8      w=6    l=6    ad=1.74   as=1.74   pd=12.58  ps=12.58
xrzpn1     zpn1_source  vss          vss          sky130_fd_pr__res_high_po w=0.5 l=45.1
xmzpnc1    zp           vbnc_lift    zp_bottom    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmzpn2     zp_bottom    bottom_gate  zpn2_source  vss   sky130_fd_pr__nfet_01v8      w=6    l=6    ad=1.74   as=1.74   pd=12.58  ps=12.58
xrzpn2     zpn2_source  vss          vss          sky130_fd_pr__res_high_po w=0.5 l=45.1
xmzpnc2    zp           vbnc_lift    zp_bottom    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmzpn3     zp_bottom    bottom_gate  zpn3_source  vss   sky130_fd_pr__nfet_01v8      w=6    l=6    ad=1.74   as=1.74   pd=12.58  ps=12.58
xrzpn3     zpn3_source  vss          vss          sky130_fd_pr__res_high_po w=0.5 l=45.1
xmzpnc3    zp           vbnc_lift    zp_bottom    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmzpn4     zp_bottom    bottom_gate  zpn4_source  vss   sky130_fd_pr__nfet_01v8      w=6    l=6    ad=1.74   as=1.74   pd=12.58  ps=12.58
xrzpn4     zpn4_source  vss          vss          sky130_fd_pr__res_high_po w=0.5 l=45.1
xmzpnc4    zp           vbnc_lift    zp_bottom    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* Z- output, -I_X
* ------------------------------------------------------------------------------
* Full-size turnarounds, so no finger's noise is mirrored up
xmtrnp1    trn_top      top_gate     vdd          vdd   sky130_fd_pr__pfet_01v8      w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58
xmtrnpc1   trn_in       vbpc_lift    trn_top      vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmtrnp2    trn_top      top_gate     vdd          vdd   sky130_fd_pr__pfet_01v8      w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58
xmtrnpc2   trn_in       vbpc_lift    trn_top      vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmtrnp3    trn_top      top_gate     vdd          vdd   sky130_fd_pr__pfet_01v8      w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58
xmtrnpc3   trn_in       vbpc_lift    trn_top      vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmtrnp4    trn_top      top_gate     vdd          vdd   sky130_fd_pr__pfet_01v8      w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58
xmtrnpc4   trn_in       vbpc_lift    trn_top      vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmtrnnc1   trn_in       vbnc_lift    trn_mid      vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmtrnn1    trn_mid      trn_in       trnn1_source vss   sky130_fd_pr__nfet_01v8      w=6    l=6    ad=1.74   as=1.74   pd=12.58  ps=12.58
xrtrnn1    trnn1_source vss          vss          sky130_fd_pr__res_high_po w=0.5 l=45.1
xmtrnnc2   trn_in       vbnc_lift    trn_mid      vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmtrnn2    trn_mid      trn_in       trnn2_source vss   sky130_fd_pr__nfet_01v8      w=6    l=6    ad=1.74   as=1.74   pd=12.58  ps=12.58
xrtrnn2    trnn2_source vss          vss          sky130_fd_pr__res_high_po w=0.5 l=45.1
xmtrnnc3   trn_in       vbnc_lift    trn_mid      vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmtrnn3    trn_mid      trn_in       trnn3_source vss   sky130_fd_pr__nfet_01v8      w=6    l=6    ad=1.74   as=1.74   pd=12.58  ps=12.58
xrtrnn3    trnn3_source vss          vss          sky130_fd_pr__res_high_po w=0.5 l=45.1
xmtrnnc4   trn_in       vbnc_lift    trn_mid      vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmtrnn4    trn_mid      trn_in       trnn4_source vss   sky130_fd_pr__nfet_01v8      w=6    l=6    ad=1.74   as=1.74   pd=12.58  ps=12.58
xrtrnn4    trnn4_source vss          vss          sky130_fd_pr__res_high_po w=0.5 l=45.1
xmtrpn1    trp_bottom   bottom_gate  trpn1_source vss   sky130_fd_pr__nfet_01v8      w=6    l=6    ad=1.74   as=1.74   pd=12.58  ps=12.58
xrtrpn1    trpn1_source vss          vss          sky130_fd_pr__res_high_po w=0.5 l=45.1
xmtrpnc1   trp_in       vbnc_lift    trp_bottom   vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmtrpn2    trp_bottom   bottom_gate  trpn2_source vss   sky130_fd_pr__nfet_01v8      w=6    l=6    ad=1.74   as=1.74   pd=12.58  ps=12.58
xrtrpn2    trpn2_source vss          vss          sky130_fd_pr__res_high_po w=0.5 l=45.1
xmtrpnc2   trp_in       vbnc_lift    trp_bottom   vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmtrpn3    trp_bottom   bottom_gate  trpn3_source vss   sky130_fd_pr__nfet_01v8      w=6    l=6    ad=1.74   as=1.74   pd=12.58  ps=12.58
xrtrpn3    trpn3_source vss          vss          sky130_fd_pr__res_high_po w=0.5 l=45.1
xmtrpnc3   trp_in       vbnc_lift    trp_bottom   vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmtrpn4    trp_bottom   bottom_gate  trpn4_source vss   sky130_fd_pr__nfet_01v8      w=6    l=6    ad=1.74   as=1.74   pd=12.58  ps=12.58
xrtrpn4    trpn4_source vss          vss          sky130_fd_pr__res_high_po w=0.5 l=45.1
xmtrpnc4   trp_in       vbnc_lift    trp_bottom   vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmtrppc1   trp_in       vbpc_lift    trp_mid      vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmtrpp1    trp_mid      trp_in       vdd          vdd   sky130_fd_pr__pfet_01v8      w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58
xmtrppc2   trp_in       vbpc_lift    trp_mid      vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmtrpp2    trp_mid      trp_in       vdd          vdd   sky130_fd_pr__pfet_01v8      w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58
xmtrppc3   trp_in       vbpc_lift    trp_mid      vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmtrpp3    trp_mid      trp_in       vdd          vdd   sky130_fd_pr__pfet_01v8      w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58
xmtrppc4   trp_in       vbpc_lift    trp_mid      vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmtrpp4    trp_mid      trp_in       vdd          vdd   sky130_fd_pr__pfet_01v8      w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58
xmznn1     zn_bottom    trn_in       znn1_source  vss   sky130_fd_pr__nfet_01v8      w=6    l=6    ad=1.74   as=1.74   pd=12.58  ps=12.58
xrznn1     znn1_source  vss          vss          sky130_fd_pr__res_high_po w=0.5 l=45.1
xmznnc1    zn           vbnc_lift    zn_bottom    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmznn2     zn_bottom    trn_in       znn2_source  vss   sky130_fd_pr__nfet_01v8      w=6    l=6    ad=1.74   as=1.74   pd=12.58  ps=12.58
xrznn2     znn2_source  vss          vss          sky130_fd_pr__res_high_po w=0.5 l=45.1
xmznnc2    zn           vbnc_lift    zn_bottom    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmznn3     zn_bottom    trn_in       znn3_source  vss   sky130_fd_pr__nfet_01v8      w=6    l=6    ad=1.74   as=1.74   pd=12.58  ps=12.58
xrznn3     znn3_source  vss          vss          sky130_fd_pr__res_high_po w=0.5 l=45.1
xmznnc3    zn           vbnc_lift    zn_bottom    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmznn4     zn_bottom    trn_in       znn4_source  vss   sky130_fd_pr__nfet_01v8      w=6    l=6    ad=1.74   as=1.74   pd=12.58  ps=12.58
xrznn4     znn4_source  vss          vss          sky130_fd_pr__res_high_po w=0.5 l=45.1
xmznnc4    zn           vbnc_lift    zn_bottom    vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmznp1     zn_top       trp_in       vdd          vdd   sky130_fd_pr__pfet_01v8      w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58
xmznpc1    zn           vbpc_lift    zn_top       vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmznp2     zn_top       trp_in       vdd          vdd   sky130_fd_pr__pfet_01v8      w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58
xmznpc2    zn           vbpc_lift    zn_top       vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmznp3     zn_top       trp_in       vdd          vdd   sky130_fd_pr__pfet_01v8      w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58
xmznpc3    zn           vbpc_lift    zn_top       vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmznp4     zn_top       trp_in       vdd          vdd   sky130_fd_pr__pfet_01v8      w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58
xmznpc4    zn           vbpc_lift    zn_top       vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58

.ends ccii

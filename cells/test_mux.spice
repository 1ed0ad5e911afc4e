* ==============================================================================
* test_mux.spice    X return gates, tester paths and their decoder
* ==============================================================================

.subckt test_mux vdd vss na nb x1 x2 vcm atf ats test tsel0 tsel1 tsel2

* ------------------------------------------------------------
* Decoder
* ------------------------------------------------------------
xinv_test  test  vss vss vdd vdd test_n sky130_fd_sc_hd__inv_1

* force to node A at tsel 0 and 3
xeq10      tsel1 tsel0 vss vss vdd vdd eq10 sky130_fd_sc_hd__xnor2_1
xand_fa    tsel2 test eq10 vss vss vdd vdd en_fa sky130_fd_sc_hd__and3b_1

* force to node B at tsel 1, 2 and 4
xodd       tsel0 tsel1 tsel2 vss vss vdd vdd odd sky130_fd_sc_hd__xor3_1
xnot_all   tsel0 tsel1 tsel2 vss vss vdd vdd not_all sky130_fd_sc_hd__nand3_1
xand_fb    test odd not_all vss vss vdd vdd en_fb sky130_fd_sc_hd__and3_1

* sense to node A at tsel 1 and 3
xand_sa    tsel2 test tsel0 vss vss vdd vdd en_sa sky130_fd_sc_hd__and3b_1

* sense to node B at tsel 0, 2 and 4
xnot_six   tsel1 tsel2 vss vss vdd vdd not_six sky130_fd_sc_hd__nand2_1
xand_sb    tsel0 test not_six vss vss vdd vdd en_sb sky130_fd_sc_hd__and3b_1

* pins joined at tsel 5
xand_join  tsel1 test tsel2 tsel0 vss vss vdd vdd en_join sky130_fd_sc_hd__and4b_1

* return 2 open at tsel 3, 4 and 5, return 1 at 3 and 5
xdiff21    tsel2 tsel1 vss vss vdd vdd diff21 sky130_fd_sc_hd__xor2_1
xany20     tsel2 tsel0 vss vss vdd vdd any20 sky130_fd_sc_hd__or2_1
xopen2     test diff21 any20 vss vss vdd vdd open2_n sky130_fd_sc_hd__nand3_1
xinv_open2 open2_n vss vss vdd vdd open2 sky130_fd_sc_hd__inv_2
xopen1     test diff21 tsel0 vss vss vdd vdd open1_n sky130_fd_sc_hd__nand3_1
xinv_open1 open1_n vss vss vdd vdd open1 sky130_fd_sc_hd__inv_2

* node B held at vcm at tsel 3
xand_hold  tsel2 test tsel1 tsel0 vss vss vdd vdd en_hold sky130_fd_sc_hd__and4b_1

* sense to x1 at tsel 6, to x2 at tsel 7
xand_sx1   tsel0 test tsel1 tsel2 vss vss vdd vdd en_sx1 sky130_fd_sc_hd__and4b_1
xand_sx2   test tsel0 tsel1 tsel2 vss vss vdd vdd en_sx2 sky130_fd_sc_hd__and4_1

* complements for the PMOS gates
xinv_fa    en_fa   vss vss vdd vdd en_fa_n   sky130_fd_sc_hd__inv_1
xinv_fb    en_fb   vss vss vdd vdd en_fb_n   sky130_fd_sc_hd__inv_1
xinv_sa    en_sa   vss vss vdd vdd en_sa_n   sky130_fd_sc_hd__inv_1
xinv_sb    en_sb   vss vss vdd vdd en_sb_n   sky130_fd_sc_hd__inv_1
xinv_join  en_join vss vss vdd vdd en_join_n sky130_fd_sc_hd__inv_1
xinv_hold  en_hold vss vss vdd vdd en_hold_n sky130_fd_sc_hd__inv_1
xinv_sx1   en_sx1  vss vss vdd vdd en_sx1_n  sky130_fd_sc_hd__inv_1
xinv_sx2   en_sx2  vss vss vdd vdd en_sx2_n  sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------
* X return gates
* ------------------------------------------------------------
* Sized for 150 Ohm at slow_cold with both bodies on vcm, where the NMOS alone
* is nearly off at the top of the swing.
xret1n  x1 open1_n vcm vcm sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xret1p  x1 open1   vcm vcm sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
xret2n  x2 open2_n vcm vcm sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xret2p  x2 open2   vcm vcm sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58

* ------------------------------------------------------------
* Tester gates
* ------------------------------------------------------------
* Small and long to keep leakage and capacitance off the filter nodes. The
* force path drops 26 mV (tt) to 35 mV (ss) at 10 uA. During a timed charge
* the sense gate carries the sense line's charge and the force gate the ramp
* current, so a resistance that moved with the ramp's level would read as
* capacitance of one sign: the PMOS is four times the NMOS, which puts the
* gate's resistance maximum at the pre-charge level (2.6 kOhm at tt, 3.5 kOhm
* at ss, within 4 % and 6 % over +-0.1 V, where a 1:2 gate moves by 25 %).
xfan  atf en_fa     na  vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfap  atf en_fa_n   na  vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfbn  atf en_fb     nb  vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfbp  atf en_fb_n   nb  vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsan  ats en_sa     na  vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsap  ats en_sa_n   na  vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsbn  ats en_sb     nb  vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsbp  ats en_sb_n   nb  vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xjn   atf en_join   ats vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xjp   atf en_join_n ats vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xx1n  ats en_sx1    x1  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx1p  ats en_sx1_n  x1  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xx2n  ats en_sx2    x2  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx2p  ats en_sx2_n  x2  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hold of node B during C1's charge. It carries only conveyor 1's Z+ offset,
* a fraction of a uA, so the tester's size holds B within a few mV of vcm.
xhbn  nb  en_hold   vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhbp  nb  en_hold_n vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------
* pin lines from the pads, about 300 um each
cwire_atf atf vss 30f
cwire_ats ats vss 30f
* return straps between the banks and the buffer, about 100 um each
cwire_x1  x1  vss 10f
cwire_x2  x2  vss 10f

.ends test_mux

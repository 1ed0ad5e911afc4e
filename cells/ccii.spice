* ------------------------------------------------------------------------------
* ccii.spice
* Dual-output class-AB current conveyor, mixed translinear
* ------------------------------------------------------------------------------

.subckt ccii vdd vss y xi zp zn vbn vbp vbnc vbpc

* ==============================================================================
* Y branch
* ==============================================================================

* Y source, two vbp units, no cascode to keep the top of the Y window
xmsrcy1    gate_n       vbp          vdd          vdd          sky130_fd_pr__pfet_01v8      w=8    l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58
xmsrcy2    gate_n       vbp          vdd          vdd          sky130_fd_pr__pfet_01v8      w=8    l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58

* M1, four fingers of W=10
xm1_1      gate_n       gate_n       y            y            sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm1_2      gate_n       gate_n       y            y            sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm1_3      gate_n       gate_n       y            y            sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm1_4      gate_n       gate_n       y            y            sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58

* M2, eight fingers of W=10
xm2_1      gate_p       gate_p       y            y            sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm2_2      gate_p       gate_p       y            y            sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm2_3      gate_p       gate_p       y            y            sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm2_4      gate_p       gate_p       y            y            sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm2_5      gate_p       gate_p       y            y            sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm2_6      gate_p       gate_p       y            y            sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm2_7      gate_p       gate_p       y            y            sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm2_8      gate_p       gate_p       y            y            sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58

* Y sink, two vbn units, no cascode to keep the bottom of the Y window
xmsnky1    gate_p       vbn          vss          vss          sky130_fd_pr__nfet_01v8      w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58
xmsnky2    gate_p       vbn          vss          vss          sky130_fd_pr__nfet_01v8      w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58

* ==============================================================================
* X branch
* ==============================================================================

* M3, same fingers as M1 for a 1:1 loop
xm3_1      top_in       gate_n       xi           xi           sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm3_2      top_in       gate_n       xi           xi           sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm3_3      top_in       gate_n       xi           xi           sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm3_4      top_in       gate_n       xi           xi           sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58

* M4, same fingers as M2 for a 1:1 loop
xm4_1      bottom_in    gate_p       xi           xi           sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_2      bottom_in    gate_p       xi           xi           sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_3      bottom_in    gate_p       xi           xi           sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_4      bottom_in    gate_p       xi           xi           sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_5      bottom_in    gate_p       xi           xi           sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_6      bottom_in    gate_p       xi           xi           sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_7      bottom_in    gate_p       xi           xi           sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
xm4_8      bottom_in    gate_p       xi           xi           sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58

* ==============================================================================
* Low-voltage mirror inputs
* ==============================================================================

* Top shunt, four long fingers for flicker noise
xmtop1     top_in       top_gate     vdd          vdd          sky130_fd_pr__pfet_01v8      w=16   l=2    ad=4.64   as=4.64   pd=32.58  ps=32.58
xmtop2     top_in       top_gate     vdd          vdd          sky130_fd_pr__pfet_01v8      w=16   l=2    ad=4.64   as=4.64   pd=32.58  ps=32.58
xmtop3     top_in       top_gate     vdd          vdd          sky130_fd_pr__pfet_01v8      w=16   l=2    ad=4.64   as=4.64   pd=32.58  ps=32.58
xmtop4     top_in       top_gate     vdd          vdd          sky130_fd_pr__pfet_01v8      w=16   l=2    ad=4.64   as=4.64   pd=32.58  ps=32.58

* Top follower, a vbpc unit copy, so top_in sits 0.25 V under vdd
xmtopf     top_gate     vbpc         top_in       vdd          sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmtopfc    top_gate     vbnc         top_tail     vss          sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmtopfs    top_tail     vbn          vss          vss          sky130_fd_pr__nfet_01v8      w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58

* Bottom shunt, four long fingers for flicker noise
xmbot1     bottom_in    bottom_gate  vss          vss          sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
xmbot2     bottom_in    bottom_gate  vss          vss          sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
xmbot3     bottom_in    bottom_gate  vss          vss          sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
xmbot4     bottom_in    bottom_gate  vss          vss          sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58

* Bottom follower, a vbnc unit copy, so bottom_in sits 0.25 V over vss
xmbotf     bottom_gate  vbnc         bottom_in    vss          sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmbotfc    bottom_gate  vbpc         bottom_tail  vdd          sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmbotfs    bottom_tail  vbp          vdd          vdd          sky130_fd_pr__pfet_01v8      w=8    l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58

* ==============================================================================
* Z+ output, +I_X
* ==============================================================================

* Copy of I3 plus the top follower current
xmzpp1     zp_top       top_gate     vdd          vdd          sky130_fd_pr__pfet_01v8      w=16   l=2    ad=4.64   as=4.64   pd=32.58  ps=32.58
xmzpp2     zp_top       top_gate     vdd          vdd          sky130_fd_pr__pfet_01v8      w=16   l=2    ad=4.64   as=4.64   pd=32.58  ps=32.58
xmzpp3     zp_top       top_gate     vdd          vdd          sky130_fd_pr__pfet_01v8      w=16   l=2    ad=4.64   as=4.64   pd=32.58  ps=32.58
xmzpp4     zp_top       top_gate     vdd          vdd          sky130_fd_pr__pfet_01v8      w=16   l=2    ad=4.64   as=4.64   pd=32.58  ps=32.58
xmzppc1    zp           vbpc         zp_top       vdd          sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmzppc2    zp           vbpc         zp_top       vdd          sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmzppc3    zp           vbpc         zp_top       vdd          sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmzppc4    zp           vbpc         zp_top       vdd          sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58

* Copy of I4 plus the bottom follower current
xmzpn1     zp_bottom    bottom_gate  vss          vss          sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
xmzpn2     zp_bottom    bottom_gate  vss          vss          sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
xmzpn3     zp_bottom    bottom_gate  vss          vss          sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
xmzpn4     zp_bottom    bottom_gate  vss          vss          sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
xmzpnc1    zp           vbnc         zp_bottom    vss          sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmzpnc2    zp           vbnc         zp_bottom    vss          sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmzpnc3    zp           vbnc         zp_bottom    vss          sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmzpnc4    zp           vbnc         zp_bottom    vss          sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ==============================================================================
* Z- output, -I_X
* ==============================================================================

* Quarter copy of the top shunt into a wide-swing NMOS input
xmtrnp     trn_top      top_gate     vdd          vdd          sky130_fd_pr__pfet_01v8      w=16   l=2    ad=4.64   as=4.64   pd=32.58  ps=32.58
xmtrnpc    trn_in       vbpc         trn_top      vdd          sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmtrnnc    trn_in       vbnc         trn_mid      vss          sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmtrnn     trn_mid      trn_in       vss          vss          sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58

* Quarter copy of the bottom shunt into a wide-swing PMOS input
xmtrpn     trp_bottom   bottom_gate  vss          vss          sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
xmtrpnc    trp_in       vbnc         trp_bottom   vss          sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmtrppc    trp_in       vbpc         trp_mid      vdd          sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmtrpp     trp_mid      trp_in       vdd          vdd          sky130_fd_pr__pfet_01v8      w=16   l=2    ad=4.64   as=4.64   pd=32.58  ps=32.58

* Sink, four fingers of the quarter copy
xmznn1     zn_bottom    trn_in       vss          vss          sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
xmznn2     zn_bottom    trn_in       vss          vss          sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
xmznn3     zn_bottom    trn_in       vss          vss          sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
xmznn4     zn_bottom    trn_in       vss          vss          sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
xmznnc1    zn           vbnc         zn_bottom    vss          sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmznnc2    zn           vbnc         zn_bottom    vss          sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmznnc3    zn           vbnc         zn_bottom    vss          sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmznnc4    zn           vbnc         zn_bottom    vss          sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58

* Source, four fingers of the quarter copy
xmznp1     zn_top       trp_in       vdd          vdd          sky130_fd_pr__pfet_01v8      w=16   l=2    ad=4.64   as=4.64   pd=32.58  ps=32.58
xmznp2     zn_top       trp_in       vdd          vdd          sky130_fd_pr__pfet_01v8      w=16   l=2    ad=4.64   as=4.64   pd=32.58  ps=32.58
xmznp3     zn_top       trp_in       vdd          vdd          sky130_fd_pr__pfet_01v8      w=16   l=2    ad=4.64   as=4.64   pd=32.58  ps=32.58
xmznp4     zn_top       trp_in       vdd          vdd          sky130_fd_pr__pfet_01v8      w=16   l=2    ad=4.64   as=4.64   pd=32.58  ps=32.58
xmznpc1    zn           vbpc         zn_top       vdd          sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmznpc2    zn           vbpc         zn_top       vdd          sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmznpc3    zn           vbpc         zn_top       vdd          sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmznpc4    zn           vbpc         zn_top       vdd          sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58

* ==============================================================================
* Wire loads
* ==============================================================================

cw_y            y            vss  20f
cw_xi           xi           vss  15f
cw_zp           zp           vss  20f
cw_zn           zn           vss  20f
cw_gate_n       gate_n       vss  5f
cw_gate_p       gate_p       vss  5f
cw_top_gate     top_gate     vss  10f
cw_bottom_gate  bottom_gate  vss  10f

.ends ccii

* ==============================================================================
* trim_bank.spice    Five-bit binary resistor bank with transmission-gate bypasses
* ==============================================================================

.subckt trim_bank vdd vss xi x b0 b1 b2 b3 b4

* ==============================================================================
* Fixed part
* ==============================================================================

* R_min, five units in series. Conveyor 2 adds a sixth outside the bank, so
* bank 1 alone reaches down to Q = 0.707 with no source capacitance.
xrmin1     xi           rmin1        vss          sky130_fd_pr__res_high_po w=1.77 l=3.5
xrmin2     rmin1        rmin2        vss          sky130_fd_pr__res_high_po w=1.77 l=3.5
xrmin3     rmin2        rmin3        vss          sky130_fd_pr__res_high_po w=1.77 l=3.5
xrmin4     rmin3        rmin4        vss          sky130_fd_pr__res_high_po w=1.77 l=3.5
xrmin5     rmin4        seg4         vss          sky130_fd_pr__res_high_po w=1.77 l=3.5

* ==============================================================================
* Switched segments
* ==============================================================================

* Segment 4, four units in series
xrseg4_1   seg4         seg4_1       vss          sky130_fd_pr__res_high_po w=1.77 l=3.5
xrseg4_2   seg4_1       seg4_2       vss          sky130_fd_pr__res_high_po w=1.77 l=3.5
xrseg4_3   seg4_2       seg4_3       vss          sky130_fd_pr__res_high_po w=1.77 l=3.5
xrseg4_4   seg4_3       seg3         vss          sky130_fd_pr__res_high_po w=1.77 l=3.5

* Segment 3, two units in series
xrseg3_1   seg3         seg3_1       vss          sky130_fd_pr__res_high_po w=1.77 l=3.5
xrseg3_2   seg3_1       seg2         vss          sky130_fd_pr__res_high_po w=1.77 l=3.5

* Segment 2, one unit
xrseg2_1   seg2         seg1         vss          sky130_fd_pr__res_high_po w=1.77 l=3.5

* Segment 1, two units in parallel
xrseg1_1   seg1         seg0         vss          sky130_fd_pr__res_high_po w=1.77 l=3.5
xrseg1_2   seg1         seg0         vss          sky130_fd_pr__res_high_po w=1.77 l=3.5

* Segment 0, four units in parallel
xrseg0_1   seg0         x            vss          sky130_fd_pr__res_high_po w=1.77 l=3.5
xrseg0_2   seg0         x            vss          sky130_fd_pr__res_high_po w=1.77 l=3.5
xrseg0_3   seg0         x            vss          sky130_fd_pr__res_high_po w=1.77 l=3.5
xrseg0_4   seg0         x            vss          sky130_fd_pr__res_high_po w=1.77 l=3.5

* ==============================================================================
* Bypass gates
* ==============================================================================

* One gate per bit, equal sizes. Both bodies sit on the x-side node, so the
* NMOS needs an isolated p-well and the PMOS its own n-well.

* Gate 4, sized for 150 Ohm at slow_cold
xmgn4_1    seg4         on4          seg3         seg3         sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgn4_2    seg4         on4          seg3         seg3         sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgn4_3    seg4         on4          seg3         seg3         sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgn4_4    seg4         on4          seg3         seg3         sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp4_1    seg4         off4         seg3         seg3         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp4_2    seg4         off4         seg3         seg3         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp4_3    seg4         off4         seg3         seg3         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp4_4    seg4         off4         seg3         seg3         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp4_5    seg4         off4         seg3         seg3         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp4_6    seg4         off4         seg3         seg3         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp4_7    seg4         off4         seg3         seg3         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp4_8    seg4         off4         seg3         seg3         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58

* Gate 3, sized for 150 Ohm at slow_cold
xmgn3_1    seg3         on3          seg2         seg2         sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgn3_2    seg3         on3          seg2         seg2         sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgn3_3    seg3         on3          seg2         seg2         sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgn3_4    seg3         on3          seg2         seg2         sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp3_1    seg3         off3         seg2         seg2         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp3_2    seg3         off3         seg2         seg2         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp3_3    seg3         off3         seg2         seg2         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp3_4    seg3         off3         seg2         seg2         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp3_5    seg3         off3         seg2         seg2         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp3_6    seg3         off3         seg2         seg2         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp3_7    seg3         off3         seg2         seg2         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp3_8    seg3         off3         seg2         seg2         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58

* Gate 2, sized for 150 Ohm at slow_cold
xmgn2_1    seg2         on2          seg1         seg1         sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgn2_2    seg2         on2          seg1         seg1         sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgn2_3    seg2         on2          seg1         seg1         sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgn2_4    seg2         on2          seg1         seg1         sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp2_1    seg2         off2         seg1         seg1         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp2_2    seg2         off2         seg1         seg1         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp2_3    seg2         off2         seg1         seg1         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp2_4    seg2         off2         seg1         seg1         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp2_5    seg2         off2         seg1         seg1         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp2_6    seg2         off2         seg1         seg1         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp2_7    seg2         off2         seg1         seg1         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp2_8    seg2         off2         seg1         seg1         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58

* Gate 1, sized for 150 Ohm at slow_cold
xmgn1_1    seg1         on1          seg0         seg0         sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgn1_2    seg1         on1          seg0         seg0         sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgn1_3    seg1         on1          seg0         seg0         sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgn1_4    seg1         on1          seg0         seg0         sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp1_1    seg1         off1         seg0         seg0         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp1_2    seg1         off1         seg0         seg0         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp1_3    seg1         off1         seg0         seg0         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp1_4    seg1         off1         seg0         seg0         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp1_5    seg1         off1         seg0         seg0         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp1_6    seg1         off1         seg0         seg0         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp1_7    seg1         off1         seg0         seg0         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp1_8    seg1         off1         seg0         seg0         sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58

* Gate 0, sized for 150 Ohm at slow_cold
xmgn0_1    seg0         on0          x            x            sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgn0_2    seg0         on0          x            x            sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgn0_3    seg0         on0          x            x            sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgn0_4    seg0         on0          x            x            sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp0_1    seg0         off0         x            x            sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp0_2    seg0         off0         x            x            sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp0_3    seg0         off0         x            x            sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp0_4    seg0         off0         x            x            sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp0_5    seg0         off0         x            x            sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp0_6    seg0         off0         x            x            sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp0_7    seg0         off0         x            x            sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmgp0_8    seg0         off0         x            x            sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35 ad=2.9    as=2.9    pd=20.58  ps=20.58

* ==============================================================================
* Gate drivers
* ==============================================================================

* b_i high opens gate i and puts segment i in series
xinvon0  b0  vss vss vdd vdd  on0  sky130_fd_sc_hd__inv_1
xinvoff0  on0  vss vss vdd vdd  off0  sky130_fd_sc_hd__inv_1
xinvon1  b1  vss vss vdd vdd  on1  sky130_fd_sc_hd__inv_1
xinvoff1  on1  vss vss vdd vdd  off1  sky130_fd_sc_hd__inv_1
xinvon2  b2  vss vss vdd vdd  on2  sky130_fd_sc_hd__inv_1
xinvoff2  on2  vss vss vdd vdd  off2  sky130_fd_sc_hd__inv_1
xinvon3  b3  vss vss vdd vdd  on3  sky130_fd_sc_hd__inv_1
xinvoff3  on3  vss vss vdd vdd  off3  sky130_fd_sc_hd__inv_1
xinvon4  b4  vss vss vdd vdd  on4  sky130_fd_sc_hd__inv_1
xinvoff4  on4  vss vss vdd vdd  off4  sky130_fd_sc_hd__inv_1

.ends trim_bank

* ==============================================================================
* filter_core.spice    Biquad core: conveyors, capacitors, bias, returns
* ==============================================================================

.subckt filter_core vdd vss iin tin vref vbn vbp ibias
+ code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
+ test tsel0 tsel1 tsel2 atf ats

* ------------------------------------------------------------------------------
* Bias and mid-rail return
* ------------------------------------------------------------------------------

xbias  vdd vss ibias vbn vbp vbnc vbpc                                  bias
xbuf   vdd vss vbn vbp vref vcm                                         vcm_buffer

* vref feeds two op-amp inputs whose gate capacitance couples their outputs
* back into it. The decoupling capacitor holds it, so the follower keeps its
* margin, and filters the reference's noise.
xcref1 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcref2 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ------------------------------------------------------------------------------
* Conveyors
* ------------------------------------------------------------------------------
* Node A is iin. Conveyor 1 damps node A from Z- and integrates onto node B
* from Z+. Conveyor 2 feeds node A back from Z- and drives the TIA from Z+.

xcv1   vdd vss iin x1_bank nb  iin code1_0 code1_1 code1_2 code1_3 code1_4 vbn vbp vbnc vbpc conveyor
xcv2   vdd vss nb  x2_bank tin iin code2_0 code2_1 code2_2 code2_3 code2_4 vbn vbp vbnc vbpc conveyor

* The rest of R_min, outside the banks. Bank 2 takes a sixth unit for the
* corner's reach. Bank 1 takes about 600 Ohm, which keeps Q = 0.707 within
* its range from 5 pF of source with the passives high to none with them
* low, on the drawn conveyor (815 Ohm did on the schematic's first cut).
xrmin1_6 x1_bank x1 vss sky130_fd_pr__res_high_po w=1.77 l=2.1
xrmin2_6 x2_bank x2 vss sky130_fd_pr__res_high_po w=1.77 l=3.5

xmux   vdd vss iin nb x1 x2 vcm atf ats test tsel0 tsel1 tsel2          test_mux

* ------------------------------------------------------------------------------
* C1 on node A
* ------------------------------------------------------------------------------
* 25.0 pF of MIM: with about 0.5 pF of devices and wire and a 2.5 pF source
* the node totals 28 pF at the middle of the allowed 0 to 5 pF source.

xc1_1  na_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.4
xc1_2  na_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.4
xc1_3  na_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.4
xc1_4  na_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.4
xc1_5  na_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.4
xc1_6  na_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.4
xc1_7  na_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.4
xc1_8  na_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.4
xc1_9  na_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.4
xc1_10 na_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.4
xc1_11 na_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.4
xc1_12 na_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.4
xc1_13 na_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.4
xc1_14 na_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.4

* ------------------------------------------------------------------------------
* C2 on node B
* ------------------------------------------------------------------------------
* 55.5 pF of MIM, 56 pF with the devices and wire on node B

xc2_1  nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_2  nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_3  nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_4  nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_5  nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_6  nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_7  nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_8  nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_9  nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_10 nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_11 nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_12 nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_13 nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_14 nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_15 nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_16 nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_17 nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_18 nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_19 nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_20 nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_21 nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_22 nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_23 nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_24 nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_25 nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_26 nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_27 nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_28 nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_29 nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc2_30 nb_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5

* ------------------------------------------------------------------------------
* Phase lead
* ------------------------------------------------------------------------------
* The conveyors' Y-to-X and mirror poles lag each integrator by about 2 degrees
* at 400 kHz, which raises Q to about 0.74. A resistor in series with each
* capacitor adds back that phase, with its zero near 9 MHz on C1 and 6 MHz on
* C2. Both are set on the channel bench at the nominal code. With the NMOS
* mirror fingers degenerated, the earlier 1.2 kOhm and 600 Ohm left the corner
* about 3 % low.

xlead1  iin  na_cap vss sky130_fd_pr__res_high_po w=4.89 l=9.3   $ 700 Ohm
xlead2  nb   nb_cap vss sky130_fd_pr__res_high_po w=7.64 l=9.3   $ 450 Ohm

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cw_na   iin  vss 120f   $ node A across both conveyors and the mux
cw_nb   nb   vss 120f   $ node B across both conveyors and the mux
cw_x1   x1   vss 40f    $ bank 1 to its return gate
cw_x2   x2   vss 40f    $ bank 2 to its return gate
cw_vcm  vcm  vss 80f    $ buffer to both return gates
cw_bias vbn  vss 60f    $ bias lines along the core
cw_biap vbp  vss 60f
cw_bnc  vbnc vss 60f
cw_bpc  vbpc vss 60f
cw_tin  tin  vss 40f    $ conveyor 2 Z+ to the TIA
cw_vref vref vss 80f    $ buffer to both op-amps

.ends filter_core

* ==============================================================================
* alembic_filter.spice    Current-input anti-alias channel
* ==============================================================================

.subckt alembic_filter vdd vss iin vout vrefo ibias
+ code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
+ test tsel0 tsel1 tsel2 atf ats

xcore  vdd vss iin tin vref vbn vbp ibias
+      code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
+      test tsel0 tsel1 tsel2 atf ats                                   filter_core

* ------------------------------------------------------------------------------
* Output TIA
* ------------------------------------------------------------------------------
* vout = vref - Rf x Iout with Rf = 50 kOhm in five matched units

xtia   vdd vss vref tin vout vbn vbp                                    opamp
xfb    vss vout tin                                                     tia_feedback

* ------------------------------------------------------------------------------
* ADC reference
* ------------------------------------------------------------------------------
* vrefo follows vref, so the ADC reads vout against the level it idles at.
* The series resistor isolates the ADC's capacitance from the follower's loop.

xfollow vdd vss vref follow follow vbn vbp                              opamp
xriso   follow vrefo vss sky130_fd_pr__res_high_po w=1 l=1.9

cw_vout vout  vss 150f  $ TIA to the output pin
cw_fol  follow vss 20f
cw_refo vrefo vss 150f  $ follower to its pin

.ends alembic_filter

* ==============================================================================
* core.sp    Channel core for the loop benches
* ==============================================================================

.include cells/conveyor.spice
.include cells/filter_core.spice
.include cells/tia_feedback.spice
.include benches/include/surroundings.sp

xcore vdd 0 iin tin vref vbn vbp ibias
+     code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
+     test tsel0 tsel1 tsel2 atf ats filter_core

* Top-level wire loads of alembic_filter
cw_vout vout  0 150f
cw_refo vrefo 0 150f

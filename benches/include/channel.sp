* ==============================================================================
* channel.sp    Channel cells and the device under test
* ==============================================================================

.include cells/conveyor.spice
.include cells/filter_core.spice
.include cells/tia_feedback.spice
.include cells/alembic_filter.spice
.include benches/include/surroundings.sp

xdut vdd 0 iin vout vrefo ibias
+    code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
+    test tsel0 tsel1 tsel2 atf ats alembic_filter

* conveyor model comparison testbench, channel corner at each code
* ==============================================================================
* channel.sp    Whole channel with one kind of conveyor, AC at each code
* ==============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $CONVEYOR
.include $ROOT/cells/filter_core.spice
.include $ROOT/cells/tia_feedback.spice
.include $ROOT/cells/alembic_filter.spice
.include $ROOT/benches/include/surroundings.sp

xdut vdd 0 iin vout vrefo ibias
+    code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
+    test tsel0 tsel1 tsel2 atf ats alembic_filter

.control

* ------------------------------------------------------------------------------
* Corner at each code
* ------------------------------------------------------------------------------

foreach code $CODES
  alterparam code = $code
  reset
  ac dec 200 1k 3meg
  meas ac gain_low_db find vdb(vout) at=1k
  let corner_level = gain_low_db - 3
  meas ac f3db when vdb(vout)=corner_level fall=1
  let f3db_khz = f3db/1e3
  echo "f3db_khz_$code = $&f3db_khz"
end
.endc

.end

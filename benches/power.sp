* alembic-filter idle power
* ==============================================================================
* power.sp    Idle power and output offset against vrefo
* ==============================================================================

.include benches/include/channel.sp

.control
set num_threads=1

tran 100n 20u
meas tran supply_current avg i(vsupply) from=10u to=20u
meas tran bias_current avg i(vbiasm) from=10u to=20u
meas tran supply_voltage avg v(supply) from=10u to=20u
meas tran vout_idle avg v(vout) from=10u to=20u
meas tran vrefo_idle avg v(vrefo) from=10u to=20u
let idd_ua = -supply_current*1e6
let power_mw = (-supply_current + abs(bias_current))*supply_voltage*1e3
let output_offset_mv = abs(vout_idle - vrefo_idle)*1e3
print idd_ua power_mw output_offset_mv
.endc
.end

* alembic-filter start-up from a supply ramp
* ==============================================================================
* startup.sp    10 us supply ramp, output settling to 1 mV
* ==============================================================================

.include benches/include/channel.sp

.param vstart = 0
.param ramp   = 10u

.control
set num_threads=1

tran 20n 150u 0 20n
meas tran vout_final avg v(vout) from=140u to=150u
let error = abs(v(vout) - vout_final)
meas tran settle when error=1m cross=last
let settle_us = settle/1e-6
print vout_final settle_us
.endc
.end

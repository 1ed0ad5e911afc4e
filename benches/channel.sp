* alembic-filter channel: corner and transimpedance
* ==============================================================================
* channel.sp    Corner at the nominal code, gain from a transient
* ==============================================================================

.include benches/include/channel.sp

.param amp = 8u

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Corner
* ------------------------------------------------------------------------------

ac dec 100 1k 10meg
meas ac gain_low_db find vdb(vout) at=1k
let corner_level = gain_low_db - 3
meas ac f3db when vdb(vout)=corner_level fall=1
let f3db_khz = f3db/1e3
meas ac peak_db max vdb(vout)
let peaking_db = peak_db - gain_low_db
print f3db_khz peaking_db

* ------------------------------------------------------------------------------
* Transimpedance at 20 kHz, 8 uA peak
* ------------------------------------------------------------------------------

tran 20n 150u 0 20n
meas tran vout_max max v(vout) from=100u to=150u
meas tran vout_min min v(vout) from=100u to=150u
let gain_kohm = (vout_max - vout_min)/2/8u/1e3

print gain_kohm
.endc
.end

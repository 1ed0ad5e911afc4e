* alembic-filter response for the datasheet
* ==============================================================================
* response.sp    Transimpedance against frequency at one code
* ==============================================================================

.include benches/include/channel.sp

.control
set num_threads=1

ac dec 50 1k 3meg
meas ac gain_low_db find vdb(vout) at=1k
let corner_level = gain_low_db - 3
meas ac f3db when vdb(vout)=corner_level fall=1
let f3db_khz = f3db/1e3
print f3db_khz
wrdata response.txt vdb(vout)
.endc
.end

* alembic-filter distortion at full scale
* ==============================================================================
* thd.sp    8 uA peak at 20 kHz, harmonics 2 to 9
* ==============================================================================

.include benches/include/channel.sp

.param amp = 8u

.control
set num_threads=1
set wr_singlescale

* Three periods: the filter settles within the first, the last two are read.
* A 20 ns step gives the same THD as 10 ns to 0.001 dB in half the time.
tran 20n 150u 0 20n
wrdata thd.dat v(vout)
.endc
.end

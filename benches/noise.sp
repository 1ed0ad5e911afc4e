* alembic-filter output noise and dynamic range
* ==============================================================================
* noise.sp    Output noise from 10 Hz to 1 MHz
* ==============================================================================

.include benches/include/channel.sp

.control
set num_threads=1

ac lin 1 1k 1k
let transimpedance_ohm = vm(vout)

noise v(vout) isignal dec 20 10 1meg
setplot noise2
let noise_vrms = onoise_total
let input_noise_na = inoise_total*1e9
print input_noise_na
let transimpedance_ohm = ac1.transimpedance_ohm
print transimpedance_ohm noise_vrms > noise.txt
.endc
.end

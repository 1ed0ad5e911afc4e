* alembic-filter output noise density for the datasheet
* ==============================================================================
* noise_density.sp    Output noise spectrum from 10 Hz to 1 MHz
* ==============================================================================

.include benches/include/channel.sp

.control
set num_threads=1

noise v(vout) isignal dec 20 10 1meg

* the spectrum is the plot before the integrated one
setplot previous
wrdata density.txt onoise_spectrum
let density_peak_nv = vecmax(onoise_spectrum)*1e9
print density_peak_nv
.endc
.end

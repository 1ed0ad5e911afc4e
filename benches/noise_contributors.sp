* alembic-filter output noise by source
* ==============================================================================
* noise_contributors.sp    Integrated output noise of every noise source
* ==============================================================================

.include benches/include/channel.sp

.control
set num_threads=1

* One summary over the whole band gives each source's integrated output noise
noise v(vout) isignal dec 20 10 1meg 1
setplot noise2
let noise_vrms = onoise_total
print noise_vrms
print all > contributions.txt
.endc
.end

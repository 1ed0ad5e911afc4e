* alembic-filter mid-rail buffer loop gain and output impedance
* ==============================================================================
* vcm_loop.sp    Mid-rail buffer loop gain and output impedance
* ==============================================================================

*-------------------------------------------------------------------------------
* Include
*-------------------------------------------------------------------------------

.include benches/include/channel.sp

*-------------------------------------------------------------------------------
* Probe across the buffer's Kelvin strap
*-------------------------------------------------------------------------------
* The loop closes inside the buffer, from its output devices on vcm (driven)
* to its follower's source on sense (loaded), through a metal-1 strap R. A
* series source of 1 V at the vcm end of the strap equals, by Thevenin and
* Norton, a current of 1/R pushed from sense into vcm across the strap. The
* branch current from vcm towards sense is then (v(vcm) - v(sense) - 1)/R.

ivolt   xdut.xcore.xbuf.sense  xdut.xcore.vcm  dc 0 ac 0
icurr   0                      xdut.xcore.vcm  dc 0 ac 0

* A copy of the strap on its own net gives R at this corner, because the
* instance reports the metal resistor before its temperature coefficient.
rstrapcopy strapcopy 0 sky130_fd_pr__res_generic_m1 w=0.5 l=20
istrapcopy 0 strapcopy dc 0 ac 1

*-------------------------------------------------------------------------------
* Tian probe, two runs
*-------------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
alter isignal acmag=0

ac lin 1 1k 1k
let strap_ohm = real(v(strapcopy))
let strap_current = 1/strap_ohm
set strap = "$&strap_ohm"
set injection = "$&strap_current"
alter istrapcopy acmag=0

alter ivolt acmag=$injection
ac dec 50 1k 1g
let driven = v(xdut.xcore.vcm)
let branch = (v(xdut.xcore.vcm) - v(xdut.xcore.xbuf.sense) - 1)/$strap

alter ivolt acmag=0
alter icurr acmag=1
ac dec 50 1k 1g
let driven = v(xdut.xcore.vcm)
let branch = (v(xdut.xcore.vcm) - v(xdut.xcore.xbuf.sense))/$strap
wrdata loop.dat ac2.driven ac2.branch ac3.driven ac3.branch

* The shunt run is also the buffer's closed-loop output impedance.
let impedance = abs(driven)
meas ac zout_100k_ohm find impedance at=100k
meas ac zout_1meg_ohm find impedance at=1meg
.endc
.end

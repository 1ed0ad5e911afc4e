* alembic-filter reference follower loop gain
* ==============================================================================
* follower_loop.sp    Reference follower loop gain by Tian's probe
* ==============================================================================

*-------------------------------------------------------------------------------
* Include
*-------------------------------------------------------------------------------

.include benches/include/core.sp

xtia    vdd 0 vref tin vout vbn vbp    opamp
xfb     0 vout tin                     tia_feedback

*-------------------------------------------------------------------------------
* Loop broken between the follower's output and its inverting input
*-------------------------------------------------------------------------------

xfollow vdd 0 vref fbin follow vbn vbp opamp
vprobe  follow fbin  dc 0 ac 1
iprobe  0      follow dc 0 ac 0
xriso   follow vrefo 0 sky130_fd_pr__res_high_po w=1 l=1.9
cw_fol  follow 0 20f

*-------------------------------------------------------------------------------
* Tian probe, two runs
*-------------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
alter isignal acmag=0
ac dec 50 10 1g
alter iprobe acmag=1
alter vprobe acmag=0
ac dec 50 10 1g
wrdata loop.dat ac1.v(follow) ac1.i(vprobe) ac2.v(follow) ac2.i(vprobe)
.endc
.end

* alembic-filter TIA loop gain
* ==============================================================================
* tia_loop.sp    TIA loop gain by Tian's probe
* ==============================================================================

*-------------------------------------------------------------------------------
* Include
*-------------------------------------------------------------------------------

.include benches/include/core.sp

*-------------------------------------------------------------------------------
* Loop broken at the op-amp output, ahead of the feedback network
*-------------------------------------------------------------------------------

xtia    vdd 0 vref tin vout vbn vbp    opamp
vprobe  vout  fbin  dc 0 ac 1
iprobe  0     vout  dc 0 ac 0
xfb     0 fbin tin                     tia_feedback

xfollow vdd 0 vref follow follow vbn vbp opamp
xriso   follow vrefo 0 sky130_fd_pr__res_high_po w=1 l=1.9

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
wrdata loop.dat ac1.v(vout) ac1.i(vprobe) ac2.v(vout) ac2.i(vprobe)
.endc
.end

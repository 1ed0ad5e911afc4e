* alembic-filter trim readings through atf and ats
* ==============================================================================
* readings.sp    DC readings and timed charges at the trim conditions
* ==============================================================================

.include $HEADER
.include $NETLIST
.include $TESTER

.options klu noopiter reltol=$RELTOL

.control
set num_threads=1
set numdgt=10
$STEPS
.endc

.end

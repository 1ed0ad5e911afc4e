* alembic-filter trimmed corner over temperature
* ==============================================================================
* corner.sp    -3 dB corner with the chosen codes at each temperature
* ==============================================================================

.include $HEADER
.include $NETLIST
.include $TESTER

.options klu noopiter

.control
set num_threads=1
set numdgt=10
$STEPS
.endc

.end

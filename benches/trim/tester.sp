* ==============================================================================
* tester.sp    Channel on the tester's force and sense pins
* ==============================================================================

.include $ROOT/cells/conveyor.spice
.include $ROOT/cells/filter_core.spice
.include $ROOT/cells/tia_feedback.spice
.include $ROOT/cells/alembic_filter.spice
.include $ROOT/benches/include/surroundings.sp

xdut vdd 0 iin vout vrefo ibias
+    code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
+    test tsel0 tsel1 tsel2 atf ats alembic_filter

* ------------------------------------------------------------------------------
* Force pin
* ------------------------------------------------------------------------------
* Norton current source on a guarded line, so that only the probe's stub adds
* capacitance. Its dc value serves the operating points and its waveform,
* with real edges, the timed charges.

iforce  0      atf    dc 0 pwl(0 0 1 0)
rforce  atf    0      100meg
cforce  atf    0      2p

* Pre-charge to the level read at x1. The relay opens just before each force
* edge, so the node is released when the current starts.
vpre    pre    0      0.9
vrelay  relay  0      dc 0 pwl(0 0 1 0)
srelay  pre    atf    relay  0      relay
.model relay sw vt=0.5 vh=0.1 ron=100 roff=1e12

* ------------------------------------------------------------------------------
* Sense pin
* ------------------------------------------------------------------------------

* Guarded meter line. Capacitance behind the sense gate lags ats by an amount
* that moves with the gate's resistance, so it is kept to the probe's stub.

rmeter  ats    0      1g
csense  ats    0      0.5p

* ------------------------------------------------------------------------------
* Conditions of the run
* ------------------------------------------------------------------------------

btemper temper_c 0    v = temper

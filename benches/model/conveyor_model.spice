* ==============================================================================
* conveyor_model.spice    Conveyor as the fitted Verilog-A model
* ==============================================================================

* Same ports as cells/conveyor.spice. The model takes its code from the
* deck's code parameter, so both conveyors run at one code and the bit pins
* only load their drivers.
.subckt conveyor vdd vss y x zp zn b0 b1 b2 b3 b4 vbn vbp vbnc vbpc
ncv    y x zp zn vss  conveyor_fit  code={code}
.ends conveyor

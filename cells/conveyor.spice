* ==============================================================================
* conveyor.spice    Resistance-tunable conveyor, ccii with its trim bank
* ==============================================================================

.subckt conveyor vdd vss y x zp zn b0 b1 b2 b3 b4 vbn vbp vbnc vbpc

xccii  vdd vss y xi zp zn vbn vbp vbnc vbpc  ccii
xbank  vdd vss xi x b0 b1 b2 b3 b4           trim_bank

* strap between the two drawn cells, about 60 um of metal 2
cw_xi  xi  vss 15f

.ends conveyor

* ==============================================================================
* surroundings.sp    Sources and loads around the channel
* ==============================================================================

.func bit(word, place) {floor(word/pow(2, place)) - 2*floor(word/pow(2, place + 1))}

* Nominal code: the one that gives 400 kHz at tt (399.6 kHz, channel bench),
* and the control register's reset value for both banks.
.param code  = 13
.param code1 = {code}
.param code2 = {code}
.param test  = 0
.param tsel  = 0
.param amp   = 0
.param fin   = 20k
.param vstart = {vdd}
.param ramp   = 10u
.param csource = 5p

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
* Held at vdd unless a bench sets vstart, then ramped over ramp

vsupply supply 0      dc {vdd} pwl(0 {vstart} {ramp} {vdd})
rsupply supply vdd    1

* ------------------------------------------------------------------------------
* Bias current
* ------------------------------------------------------------------------------
* 10 uA PTAT from the chip's bias generator, as a Norton source

bbias   0      ibiasm i = 10u*(temper + 273.15)/300.15*min(1, max(0, v(supply)/{vdd}))
vbiasm  ibiasm ibias  0
rbias   ibias  0      10meg
cbias   ibias  0      1p

* ------------------------------------------------------------------------------
* Sensor current
* ------------------------------------------------------------------------------

isignal 0      iin    dc 0 ac 1 sin(0 {amp} {fin})
rsource iin    0      10meg
csource iin    0      {csource}

* ------------------------------------------------------------------------------
* Code, test and select pins
* ------------------------------------------------------------------------------
* Static levels through kit buffers, as the control register's outputs

.subckt level_driver vdd vss out level=0
vlevel  in     vss    {level*vdd}
rlevel  in     gate   1k
xbuffer gate   vss    vss    vdd    vdd    out    sky130_fd_sc_hd__buf_1
.ends level_driver

xcode1_0 vdd 0 code1_0 level_driver level={bit(code1, 0)}
xcode1_1 vdd 0 code1_1 level_driver level={bit(code1, 1)}
xcode1_2 vdd 0 code1_2 level_driver level={bit(code1, 2)}
xcode1_3 vdd 0 code1_3 level_driver level={bit(code1, 3)}
xcode1_4 vdd 0 code1_4 level_driver level={bit(code1, 4)}
xcode2_0 vdd 0 code2_0 level_driver level={bit(code2, 0)}
xcode2_1 vdd 0 code2_1 level_driver level={bit(code2, 1)}
xcode2_2 vdd 0 code2_2 level_driver level={bit(code2, 2)}
xcode2_3 vdd 0 code2_3 level_driver level={bit(code2, 3)}
xcode2_4 vdd 0 code2_4 level_driver level={bit(code2, 4)}
xtest    vdd 0 test    level_driver level={test}
xtsel0   vdd 0 tsel0   level_driver level={bit(tsel, 0)}
xtsel1   vdd 0 tsel1   level_driver level={bit(tsel, 1)}
xtsel2   vdd 0 tsel2   level_driver level={bit(tsel, 2)}

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

cadc    vout   0      5p
cadcref vrefo  0      5p

* Tester pins idle: pad and ESD capacitance, board leakage
catf    atf    0      1p
ratf    atf    0      100meg
cats    ats    0      1p
rats    ats    0      100meg

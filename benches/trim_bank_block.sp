* trim_bank block testbench, resistance span between xi and x
* ==============================================================================
* trim_bank_block.sp    Bank span from code 0 to code 31
* ==============================================================================

.param vmid = 0.8

* ==============================================================================
* Supplies
* ==============================================================================

vdut     vdd_dut  0        {vdd}
vbench   vdd_tb   0        {vdd}

* ==============================================================================
* Code pins
* ==============================================================================

* Levels at vdd hold every bit low, so the deck starts at code 0
vlevel0  level0   0        {vdd}
vlevel1  level1   0        {vdd}
vlevel2  level2   0        {vdd}
vlevel3  level3   0        {vdd}
vlevel4  level4   0        {vdd}
xdrive0  level0   0 0 vdd_tb vdd_tb b0 sky130_fd_sc_hd__inv_1
xdrive1  level1   0 0 vdd_tb vdd_tb b1 sky130_fd_sc_hd__inv_1
xdrive2  level2   0 0 vdd_tb vdd_tb b2 sky130_fd_sc_hd__inv_1
xdrive3  level3   0 0 vdd_tb vdd_tb b3 sky130_fd_sc_hd__inv_1
xdrive4  level4   0 0 vdd_tb vdd_tb b4 sky130_fd_sc_hd__inv_1

* ==============================================================================
* Device under test
* ==============================================================================

xdut     vdd_dut  0 xi x b0 b1 b2 b3 b4 trim_bank

* x at mid-rail; xi floats on the bank, so only the AC test current flows
ixi      0        xi       dc 0 ac 1
vx       x        0        {vmid}

.control

* ------------------------------------------------------------------------------
* Resistance at codes 0 and 31
* ------------------------------------------------------------------------------

ac lin 1 1k 1k
let r0 = real(v(xi))
set r0 = $&r0
alter vlevel0 dc = 0
alter vlevel1 dc = 0
alter vlevel2 dc = 0
alter vlevel3 dc = 0
alter vlevel4 dc = 0
ac lin 1 1k 1k
let r31 = real(v(xi))
set r31 = $&r31
let r0_kohm = $r0/1000
let r31_kohm = $r31/1000
let span_kohm = ($r31 - $r0)/1000
echo "r0_kohm = $&r0_kohm"
echo "r31_kohm = $&r31_kohm"
echo "span_kohm = $&span_kohm"

* ------------------------------------------------------------------------------
* Thermal noise at code 31, against 4kTR in the post script
* ------------------------------------------------------------------------------

* the spectral density plot is the current one after noise
noise v(xi) ixi lin 1 1k 1k
let resistance_ohm = $r31
let density_v = onoise_spectrum
print resistance_ohm density_v > bank_noise.txt
.endc

.end

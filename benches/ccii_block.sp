* ccii block testbench, R_X,int on the drawn conveyor
* ==============================================================================
* ccii_block.sp    Resistance into xi with y held at vcm
* ==============================================================================

.include cells/vcm_buffer.spice
.include benches/include/bias_reference.sp

.param vcm_start = 0.95

* ==============================================================================
* Supplies and reference
* ==============================================================================

vdut     vdd_dut  0        {vdd}
vbench   vdd_tb   0        {vdd}
xref     vdd_tb   0        vbn      vbp      vbnc     vbpc     bias_reference
xvcm     vdd_tb   0        vbn      vbp      vref_buffer vcm_buffer_out vcm_buffer

* ==============================================================================
* Device under test
* ==============================================================================

xdut     vdd_dut  0 y xi zp zn vbn vbp vbnc vbpc ccii

* Y held at vcm, xi driven through a sense source, Z outputs held at vcm
vy       y        0        {vcm_start} ac 0
vsense   xi       xret     0
vx       xret     0        {vcm_start} ac 0
vzp      zp       0        {vcm_start}
vzn      zn       0        {vcm_start}

.control
set wr_singlescale

* ------------------------------------------------------------------------------
* vcm from the mid-rail buffer
* ------------------------------------------------------------------------------

op
let vcm = v(vref_buffer)
echo "vcm_v = $&vcm"
set vcm = $&vcm
alter vy dc = $vcm
alter vx dc = $vcm
alter vzp dc = $vcm
alter vzn dc = $vcm

* ------------------------------------------------------------------------------
* R_X,int
* ------------------------------------------------------------------------------

alter vx acmag = 1
ac lin 1 1k 1k
let rx_int = real(-v(xi)/i(vsense))
echo "rx_int_ohm = $&rx_int"
.endc

.end

* alembic-filter driven by its control register
* ==============================================================================
* register.sp    Register loads through d_cosim into the channel at tt
* ==============================================================================

.include cells/conveyor.spice
.include cells/filter_core.spice
.include cells/tia_feedback.spice
.include cells/alembic_filter.spice
.include benches/include/surroundings.sp

* The surroundings' static code levels drive nets that nothing else uses here
xdut vdd 0 iin vout vrefo ibias
+    rcode1_0 rcode1_1 rcode1_2 rcode1_3 rcode1_4 rcode2_0 rcode2_1 rcode2_2 rcode2_3 rcode2_4
+    rtest rtsel0 rtsel1 rtsel2 atf ats alembic_filter

* ==============================================================================
* Serial port
* ==============================================================================
* Four words at 1 MHz, most significant bit first, each followed by le and
* a +/-1 uA force into atf:
* 1: test, tsel 0, code1 13, code2 0    rho0 at code2 = 0
* 2: test, tsel 0, code1 13, code2 31   rho0 at code2 = 31
* 3: word 1 in 15 edges                 nothing may change
* 4: test, tsel 3, codes 13             both X returns open
.include benches/include/register_words.sp

* A power-on reset pulse: the register clears on the falling edge of rst_n
vrstn  rstn_s 0 pwl(0 {vdd} 100n {vdd} 105n 0 300n 0 305n {vdd})
rsclk  sclk_s sclk_a 1k
rsdi   sdi_s  sdi_a  1k
rle    le_s   le_a   1k
rrstn  rstn_s rstn_a 1k
csclk  sclk_a 0 0.2p
csdi   sdi_a  0 0.2p
cle    le_a   0 0.2p
crstn  rstn_a 0 0.2p

abridge_in [sclk_a sdi_a le_a rstn_a] [sclk sdi le rst_n] to_logic
* One threshold: an unknown state between two thresholds would reach the
* register as 0 to x to 1, two posedges for every edge of sclk
.model to_logic adc_bridge(in_low = {0.5*vdd} in_high = {0.5*vdd})

aregister [sclk sdi le rst_n]
+         [sdo c1_4 c1_3 c1_2 c1_1 c1_0 c2_4 c2_3 c2_2 c2_1 c2_0 test_d ts_2 ts_1 ts_0] null ctrl
.model ctrl d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/register/alembic_ctrl"]

* Register outputs through the kit's buffers, as in the chip
abridge_out [c1_0 c1_1 c1_2 c1_3 c1_4 c2_0 c2_1 c2_2 c2_3 c2_4 test_d ts_0 ts_1 ts_2]
+           [d1_0 d1_1 d1_2 d1_3 d1_4 d2_0 d2_1 d2_2 d2_3 d2_4 dtest dts_0 dts_1 dts_2] to_level
.model to_level dac_bridge(out_low = 0 out_high = {vdd} t_rise = 2n t_fall = 2n)

.subckt output_buffer vdd vss in out
rin     in     gate   1k
xbuffer gate   vss    vss    vdd    vdd    out    sky130_fd_sc_hd__buf_1
.ends output_buffer

xo1_0  vdd 0 d1_0  rcode1_0 output_buffer
xo1_1  vdd 0 d1_1  rcode1_1 output_buffer
xo1_2  vdd 0 d1_2  rcode1_2 output_buffer
xo1_3  vdd 0 d1_3  rcode1_3 output_buffer
xo1_4  vdd 0 d1_4  rcode1_4 output_buffer
xo2_0  vdd 0 d2_0  rcode2_0 output_buffer
xo2_1  vdd 0 d2_1  rcode2_1 output_buffer
xo2_2  vdd 0 d2_2  rcode2_2 output_buffer
xo2_3  vdd 0 d2_3  rcode2_3 output_buffer
xo2_4  vdd 0 d2_4  rcode2_4 output_buffer
xotest vdd 0 dtest rtest    output_buffer
xots0  vdd 0 dts_0 rtsel0   output_buffer
xots1  vdd 0 dts_1 rtsel1   output_buffer
xots2  vdd 0 dts_2 rtsel2   output_buffer

.control
set num_threads=1

tran 10n $&words_end 0 20n

* rho0 from the sense pin at the end of each force step
let ats_high1 = 0
meas tran ats_high1 find v(ats) at=$&word1_high
meas tran ats_low1  find v(ats) at=$&word1_low
meas tran ats_high2 find v(ats) at=$&word2_high
meas tran ats_low2  find v(ats) at=$&word2_low
meas tran ats_high3 find v(ats) at=$&word3_high
meas tran ats_low3  find v(ats) at=$&word3_low
let rho0_code0_kohm  = (ats_high1 - ats_low1)/2u/1k
let rho0_code31_kohm = (ats_high2 - ats_low2)/2u/1k
let rho0_extra_kohm  = (ats_high3 - ats_low3)/2u/1k

* X returns: closed at the end of word 1, open at the end of word 4
meas tran x1_closed find v(xdut.xcore.x1) at=$&word1_low
meas tran vcm_closed find v(xdut.xcore.vcm) at=$&word1_low
meas tran x1_open find v(xdut.xcore.x1) at=$&word4_low
meas tran vcm_open find v(xdut.xcore.vcm) at=$&word4_low
let return_closed_mv = abs(x1_closed - vcm_closed)*1000
let return_open_mv = abs(x1_open - vcm_open)*1000

* The code must move rho0 by most of the bank's span, a 15-edge load must
* leave it, and the returns must follow tsel
let code_moved = rho0_code31_kohm - rho0_code0_kohm gt 4
let extra_kept = abs(rho0_extra_kohm - rho0_code31_kohm) lt 0.01*rho0_code31_kohm
let returns_ok = (return_closed_mv lt 5) * (return_open_mv gt 20)
let failures = 3 - code_moved - extra_kept - returns_ok
print rho0_code0_kohm rho0_code31_kohm rho0_extra_kohm return_closed_mv return_open_mv failures
.endc
.end

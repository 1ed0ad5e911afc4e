* conveyor X-side capacitance testbench, return open as in the timed charges
* ==============================================================================
* x_side.sp    What the timed charge of a node reads beyond the normal mode
* ==============================================================================
* With its X return open, a conveyor's X node follows Y, and the current that
* charges its X side (bank, R_min, wire, the open return gate) comes out of Z-
* into node A. The timed charge reads it as capacitance that the closed loop
* does not see, where the X pin rests at vcm. The node sees the Y pin and Z-
* together: their capacitance with the return open, less the Y pin's with it
* closed, is printed for each bank's R_min at code 13.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/conveyor.spice
.include $ROOT/benches/include/bias_reference.sp

.param rmin_l = 2.1

* ==============================================================================
* Supplies, reference and static inputs
* ==============================================================================

vdut     vdd_dut  0        {vdd}
vbench   vdd_tb   0        {vdd}
xref     vdd_tb   0        vbn      vbp      vbnc     vbpc     bias_reference
xvcm     vdd_tb   0        vbn      vbp      vref     vcm      vcm_buffer

* code 13 on the bank, test state on the mux
vb0      b0       0        {vdd}
vb1      b1       0        0
vb2      b2       0        {vdd}
vb3      b3       0        {vdd}
vb4      b4       0        0
vtest    test     0        {vdd}
vtsel0   tsel0    0        {vdd}
vtsel1   tsel1    0        {vdd}
vtsel2   tsel2    0        0

* ==============================================================================
* Conveyor with its X side as in the channel
* ==============================================================================

xdut     vdd_dut  0 y x zp zn b0 b1 b2 b3 b4 vbn vbp vbnc vbpc conveyor
xrmin6   x        xpin     0        sky130_fd_pr__res_high_po w=1.77 l={rmin_l}
cw_x     xpin     0        40f
xmux     vdd_dut  0 nquiet nquiet xpin xquiet vcm atf ats test tsel0 tsel1 tsel2 test_mux
catf     atf      0        1p
cats     ats      0        1p

* Y driven from vcm; both Z outputs and the mux's other nodes held at vcm
vy       y        0        0.9 ac 0
vzp      zp       0        0.9
vzn      zn       0        0.9
vquiet   nquiet   0        0.9
vxquiet  xquiet   0        0.9

.control
set num_threads=1
op
let vcm_level = v(vcm)
set vcm_level = $&vcm_level
let supply = v(vdd_tb)
set supply = $&supply
foreach source vy vzp vzn vquiet vxquiet
  alter $source dc = $vcm_level
end

* return open (tsel 3), then closed (test low), for each bank's R_min
* bank 1: R_min l = 2.1
alterparam rmin_l = 2.1
reset
alter vtest dc = $supply
alter vy acmag = 1
ac lin 1 100k 100k
let c_open = imag(-i(vy) - i(vzn))/(2*pi*100e3)
set c_open = $&c_open
alter vtest dc = 0
ac lin 1 100k 100k
let c_closed = imag(-i(vy))/(2*pi*100e3)
alter vy acmag = 0
let x_side_ff = ($c_open - c_closed)*1e15
echo "x_side_ff_1 = $&x_side_ff"

* bank 2: R_min l = 3.5
alterparam rmin_l = 3.5
reset
alter vtest dc = $supply
alter vy acmag = 1
ac lin 1 100k 100k
let c_open = imag(-i(vy) - i(vzn))/(2*pi*100e3)
set c_open = $&c_open
alter vtest dc = 0
ac lin 1 100k 100k
let c_closed = imag(-i(vy))/(2*pi*100e3)
alter vy acmag = 0
let x_side_ff = ($c_open - c_closed)*1e15
echo "x_side_ff_2 = $&x_side_ff"
.endc

.end

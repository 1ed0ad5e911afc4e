* ==============================================================================
* opamp.spice    Two-stage Miller op-amp, NMOS lvt input
* ==============================================================================

.subckt opamp vdd vss inp inn out vbn vbp

* vbp is not used here. The port stays so that the cell plugs into
* the shared bias bus like every other block.

* ------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------
* Four W=40 L=2 fingers a side, repeated so that each finger draws its
* own mismatch. Weak inversion at 20 uA a side for noise, L=2 for flicker
* and gain. Bodies sit on the tail in an isolated p-well, which keeps the
* tail sink in saturation at slow_cold with the inputs near 0.97 V.
xmina1    mir    inn    tail  tail  sky130_fd_pr__nfet_01v8_lvt  w=40     l=2      ad=11.6   as=11.6   pd=80.58  ps=80.58
xmina2    mir    inn    tail  tail  sky130_fd_pr__nfet_01v8_lvt  w=40     l=2      ad=11.6   as=11.6   pd=80.58  ps=80.58
xmina3    mir    inn    tail  tail  sky130_fd_pr__nfet_01v8_lvt  w=40     l=2      ad=11.6   as=11.6   pd=80.58  ps=80.58
xmina4    mir    inn    tail  tail  sky130_fd_pr__nfet_01v8_lvt  w=40     l=2      ad=11.6   as=11.6   pd=80.58  ps=80.58
xminb1    first  inp    tail  tail  sky130_fd_pr__nfet_01v8_lvt  w=40     l=2      ad=11.6   as=11.6   pd=80.58  ps=80.58
xminb2    first  inp    tail  tail  sky130_fd_pr__nfet_01v8_lvt  w=40     l=2      ad=11.6   as=11.6   pd=80.58  ps=80.58
xminb3    first  inp    tail  tail  sky130_fd_pr__nfet_01v8_lvt  w=40     l=2      ad=11.6   as=11.6   pd=80.58  ps=80.58
xminb4    first  inp    tail  tail  sky130_fd_pr__nfet_01v8_lvt  w=40     l=2      ad=11.6   as=11.6   pd=80.58  ps=80.58

* tail sink, eight units (40 uA)
xmtail1   tail   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=6      l=6      ad=1.74   as=1.74   pd=12.58   ps=12.58
xmtail2   tail   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=6      l=6      ad=1.74   as=1.74   pd=12.58   ps=12.58
xmtail3   tail   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=6      l=6      ad=1.74   as=1.74   pd=12.58   ps=12.58
xmtail4   tail   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=6      l=6      ad=1.74   as=1.74   pd=12.58   ps=12.58
xmtail5   tail   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=6      l=6      ad=1.74   as=1.74   pd=12.58   ps=12.58
xmtail6   tail   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=6      l=6      ad=1.74   as=1.74   pd=12.58   ps=12.58
xmtail7   tail   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=6      l=6      ad=1.74   as=1.74   pd=12.58   ps=12.58
xmtail8   tail   vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=6      l=6      ad=1.74   as=1.74   pd=12.58   ps=12.58

* ------------------------------------------------------------------
* Mirror load
* ------------------------------------------------------------------
* lvt at W=16 keeps Vsg low, which leaves the input pair about 0.4 V of
* drain headroom at slow_cold and brings the output device near weak
* inversion for gain into the 50 kOhm feedback load
xmla1     mir    mir    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=16     l=2      ad=4.64   as=4.64   pd=32.58  ps=32.58
xmla2     mir    mir    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=16     l=2      ad=4.64   as=4.64   pd=32.58  ps=32.58
xmla3     mir    mir    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=16     l=2      ad=4.64   as=4.64   pd=32.58  ps=32.58
xmla4     mir    mir    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=16     l=2      ad=4.64   as=4.64   pd=32.58  ps=32.58
xmlb1     first  mir    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=16     l=2      ad=4.64   as=4.64   pd=32.58  ps=32.58
xmlb2     first  mir    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=16     l=2      ad=4.64   as=4.64   pd=32.58  ps=32.58
xmlb3     first  mir    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=16     l=2      ad=4.64   as=4.64   pd=32.58  ps=32.58
xmlb4     first  mir    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=16     l=2      ad=4.64   as=4.64   pd=32.58  ps=32.58

* ------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------
* Same finger as the load and twice one side of it, so that the first
* stage output rests at the mirror voltage and the systematic offset stays
* small at every corner. A shorter L lifts that node and pushes the load
* out of saturation at fast_hot.
xmout1    out    first  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=16     l=2      ad=4.64   as=4.64   pd=32.58  ps=32.58
xmout2    out    first  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=16     l=2      ad=4.64   as=4.64   pd=32.58  ps=32.58
xmout3    out    first  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=16     l=2      ad=4.64   as=4.64   pd=32.58  ps=32.58
xmout4    out    first  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=16     l=2      ad=4.64   as=4.64   pd=32.58  ps=32.58
xmout5    out    first  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=16     l=2      ad=4.64   as=4.64   pd=32.58  ps=32.58
xmout6    out    first  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=16     l=2      ad=4.64   as=4.64   pd=32.58  ps=32.58
xmout7    out    first  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=16     l=2      ad=4.64   as=4.64   pd=32.58  ps=32.58
xmout8    out    first  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=16     l=2      ad=4.64   as=4.64   pd=32.58  ps=32.58

* output sink, eight units (40 uA)
xmsink1   out    vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=6      l=6      ad=1.74   as=1.74   pd=12.58   ps=12.58
xmsink2   out    vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=6      l=6      ad=1.74   as=1.74   pd=12.58   ps=12.58
xmsink3   out    vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=6      l=6      ad=1.74   as=1.74   pd=12.58   ps=12.58
xmsink4   out    vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=6      l=6      ad=1.74   as=1.74   pd=12.58   ps=12.58
xmsink5   out    vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=6      l=6      ad=1.74   as=1.74   pd=12.58   ps=12.58
xmsink6   out    vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=6      l=6      ad=1.74   as=1.74   pd=12.58   ps=12.58
xmsink7   out    vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=6      l=6      ad=1.74   as=1.74   pd=12.58   ps=12.58
xmsink8   out    vbn    vss   vss   sky130_fd_pr__nfet_01v8      w=6      l=6      ad=1.74   as=1.74   pd=12.58   ps=12.58

* ------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------
* nulling resistor, about 6.8 kOhm at tt, puts a left-half-plane zero
* near 4 MHz that lifts the phase at the crossover of both loops
xrz       first  zero   vss   sky130_fd_pr__res_high_po w=1 l=20

* 9 pF in two plates, bottom plate on the output
xcc1      zero   out    sky130_fd_pr__cap_mim_m3_1 w=47 l=47
xcc2      zero   out    sky130_fd_pr__cap_mim_m3_1 w=47 l=47

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
cwfirst   first  vss    10f  $ gate bus across the output array
cwout     out    vss    20f  $ output strap to the pin
cwtail    tail   vss    5f   $ common source strap of the pair

.ends opamp

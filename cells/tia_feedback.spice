* ==============================================================================
* tia_feedback.spice    TIA feedback resistor and capacitor
* ==============================================================================

.subckt tia_feedback vss out in

* Rf = 50 kOhm at tt in five matched units
xrf1   out  rf1  vss sky130_fd_pr__res_high_po w=1 l=29.6
xrf2   rf1  rf2  vss sky130_fd_pr__res_high_po w=1 l=29.6
xrf3   rf2  rf3  vss sky130_fd_pr__res_high_po w=1 l=29.6
xrf4   rf3  rf4  vss sky130_fd_pr__res_high_po w=1 l=29.6
xrf5   rf4  in   vss sky130_fd_pr__res_high_po w=1 l=29.6

* Cf, about 1 pF: TIA pole near 3 MHz, well above the corner
xcf    in   out  sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends tia_feedback

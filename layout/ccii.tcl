# ==============================================================================
# ccii.tcl    Conveyor layout from the kit's device generators
# ==============================================================================

load ccii_build
snap internal
file mkdir build/layout

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc grid {value} { return [format %.3fum [expr {round($value * 200) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc centred {x y half} {
    box [grid [expr {$x - $half}]] [grid [expr {$y - $half}]] [grid [expr {$x + $half}]] [grid [expr {$y + $half}]]
}

proc square {layer x y half} { centred $x $y $half; paint $layer }

proc via1 {x y} { centred $x $y 0.13; sky130::via1_draw }
proc via2 {x y} { centred $x $y 0.14; sky130::via2_draw }
proc via3 {x y} { centred $x $y 0.16; sky130::via3_draw }

# m1 up to m3 at one point
proc stack {x y} {
    square metal1 $x $y 0.2
    via1 $x $y
    square metal2 $x $y 0.21
    via2 $x $y
}

# m1 up to m4 at one point
proc stack4 {x y} {
    via1 $x $y
    square metal2 $x $y 0.21
    via2 $x $y
    square metal3 $x $y 0.25
    via3 $x $y
    square metal4 $x $y 0.22
}

# Horizontal strap on m2 through every stripe of one net, out to any trunk x
proc strap {y net xs nets {reach {}}} {
    set points $reach
    foreach x $xs n $nets {
        if {$n eq $net} { lappend points $x; via1 $x $y }
    }
    set points [lsort -real $points]
    rect metal2 [expr {[lindex $points 0] - 0.25}] [expr {$y - 0.2}] [expr {[lindex $points end] + 0.25}] [expr {$y + 0.2}]
}

# Vertical m3 trunk with landings on m2, on m1 through a via1, or bare m3 ends
proc trunk {x landings} {
    set ys {}
    foreach {y layer} $landings {
        lappend ys $y
        if {$layer eq "m1"} { stack $x $y } elseif {$layer eq "m2"} { via2 $x $y }
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.22}] [expr {[lindex $ys 0] - 0.22}] [expr {$x + 0.22}] [expr {[lindex $ys end] + 0.22}]
}

proc tap {kind x1 x2 y} {
    if {$kind eq "p"} { set diff psd; set contact psc } else { set diff nsd; set contact nsc }
    rect $diff    [expr {$x1 - 0.125}] [expr {$y - 0.21}] [expr {$x2 + 0.125}] [expr {$y + 0.21}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect locali   [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect viali    $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect metal1   [expr {$x1 - 0.06}] [expr {$y - 0.115}] [expr {$x2 + 0.06}] [expr {$y + 0.115}]
}

proc pin {name index layer x y} {
    centred $x $y 0.1
    label $name FreeSans 0.3 0 0 0 c $layer
    port make $index
    port class inout
}

# ------------------------------------------------------------------------------
# Finger groups
# ------------------------------------------------------------------------------

# Gate contacts sit in a row beyond each end of the stripes. The pad row starts
# 0.16 um (NMOS) or 0.205 um (PMOS) past the diffusion and is 0.23 um tall.
proc pad_rows {model y w} {
    set lift [expr {[string match *pfet* $model] ? 0.205 : 0.16}]
    return [list [expr {$y + $w / 2.0 + $lift}] [expr {$y - $w / 2.0 - $lift}]]
}

# The generators draw about the origin, so each device is drawn in a cell of
# its own and placed; the whole is flattened at the end.
proc generate {model sizes x y} {
    set name ccii_part[incr ::parts]
    load $name
    box 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] $sizes {guard 0}]
    load ccii_build
    box [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $name child 0 0
}
set parts 0

# Draws nf fingers centred at x, y and returns the stripe x positions
proc fingers {model x y w l nf} {
    generate $model [list w $w l $l nf $nf] $x $y
    set pitch [expr {$l + 0.29}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} { lappend xs [expr {$x + ($k - $nf / 2.0) * $pitch}] }
    return $xs
}

# Gate bar over the pad row from finger first to finger last; returns its centre y
proc gate_bar {model y w l xs first last side} {
    lassign [pad_rows $model $y $w] top bottom
    set half [expr {$l / 2.0 - 0.02}]
    set x1 [expr {([lindex $xs $first] + [lindex $xs [expr {$first + 1}]]) / 2.0 - $half}]
    set x2 [expr {([lindex $xs $last] + [lindex $xs [expr {$last + 1}]]) / 2.0 + $half}]
    if {$side eq "top"} {
        rect metal1 $x1 $top $x2 [expr {$top + 0.39}]
        return [expr {$top + 0.195}]
    }
    rect metal1 $x1 [expr {$bottom - 0.39}] $x2 $bottom
    return [expr {$bottom - 0.195}]
}

# End finger shorted to the outer stripe through its own gate pad
proc dummy_tie {model y w l xs end side} {
    lassign [pad_rows $model $y $w] top bottom
    set half [expr {$l / 2.0 - 0.02}]
    if {$end eq "left"} {
        set outer [lindex $xs 0]
        set centre [expr {($outer + [lindex $xs 1]) / 2.0}]
        set x1 [expr {$outer - 0.115}]
        set x2 [expr {$centre + $half}]
    } else {
        set outer [lindex $xs end]
        set centre [expr {($outer + [lindex $xs end-1]) / 2.0}]
        set x1 [expr {$centre - $half}]
        set x2 [expr {$outer + 0.115}]
    }
    if {$side eq "top"} {
        rect metal1 [expr {$outer - 0.115}] [expr {$y + $w / 2.0 - 0.2}] [expr {$outer + 0.115}] [expr {$top + 0.23}]
        rect metal1 $x1 $top $x2 [expr {$top + 0.23}]
    } else {
        rect metal1 [expr {$outer - 0.115}] [expr {$bottom - 0.23}] [expr {$outer + 0.115}] [expr {$y - $w / 2.0 + 0.2}]
        rect metal1 $x1 [expr {$bottom - 0.23}] $x2 $bottom
    }
}

# Single-finger dummy on its own diffusion, every terminal on one stripe pair
proc lone_dummy {model x y w l side} {
    set xs [fingers $model $x $y $w $l 1]
    lassign [pad_rows $model $y $w] top bottom
    set x1 [expr {[lindex $xs 0] - 0.115}]
    set x2 [expr {[lindex $xs 1] + 0.115}]
    if {$side eq "top"} {
        rect metal1 $x1 [expr {$y + $w / 2.0 - 0.2}] $x2 [expr {$top + 0.23}]
    } else {
        rect metal1 $x1 [expr {$bottom - 0.23}] $x2 [expr {$y - $w / 2.0 + 0.2}]
    }
    return $xs
}

# The 0.5 um width is off the kit's fixed widths, so each unit extracts as the
# generic res_high_po with its thermal noise and full temperature coefficient.
proc resistor {x y l} {
    generate sky130_fd_pr__res_high_po_0p35 [list w 0.5 l $l nx 1] $x $y
}

set NLVT sky130_fd_pr__nfet_01v8_lvt
set PLVT sky130_fd_pr__pfet_01v8_lvt
set NFET sky130_fd_pr__nfet_01v8
set PFET sky130_fd_pr__pfet_01v8

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# Source, divider and lift resistors, as in the schematic
set source_length  45.1
set divider_length 40.0
set divider_units  15
set divider_tap    11
set plift_length   112.2

# Rows above the source resistors rise with their length
set rise [expr {$source_length - 45.1}]

# Row centres, bottom to top
set y_nbias     -4.9
set y_trn        3.5
set y_res       [expr {33.0 + $rise / 2.0}]
set y_bottom    [expr {63.0 + $rise}]
set y_ncascode  [expr {70.0 + $rise}]
set y_core_n    [expr {82.0 + $rise}]
set y_core_p    [expr {100.5 + $rise}]
set y_pcascode  [expr {113.5 + $rise}]
set y_top       [expr {124.0 + $rise}]
set y_pbias     [expr {142.2 + $rise}]

# Substrate taps and resistor bars (vss), n-well taps (vdd)
set tap_floor   -8.9
set tap_low     -1.0
set bar_low      7.6
set bar_high    [expr {58.6 + $rise}]
set tap_bottom  [expr {67.5 + $rise}]
set tap_ncasc   [expr {72.5 + $rise}]
set tap_pcasc   [expr {108.3 + $rise}]
set tap_mid     [expr {119.1 + $rise}]
set tap_top     [expr {129.3 + $rise}]
set tap_roof    [expr {155.8 + $rise}]

# Deep n-well under the M1 and M3 islands
set dnw [list 15.25 [expr {$y_core_n - 8.0}] 44.35 [expr {$y_core_n + 7.0}]]

# Rail trunks
set x_vss -4.0
set x_vdd -2.5

# ==============================================================================
# Top mirror row and PMOS turnaround (w 8, l 4)
# ==============================================================================

set top_nets {vdd vdd top_in vdd zp_top vdd trn_top vdd trn_top vdd zp_top vdd top_in vdd vdd}
set top_xs [fingers $PFET 30.5 $y_top 8 4 14]
set top_gate_y [gate_bar $PFET $y_top 8 4 $top_xs 1 12 top]
dummy_tie $PFET $y_top 8 4 $top_xs left top
dummy_tie $PFET $y_top 8 4 $top_xs right top

set turn_nets {vdd vdd trp_mid vdd zn_top vdd zn_top vdd trp_mid vdd vdd}
set turn_xs [fingers $PFET 83.8 $y_top 8 4 10]
gate_bar $PFET $y_top 8 4 $turn_xs 1 8 top
dummy_tie $PFET $y_top 8 4 $turn_xs left top
dummy_tie $PFET $y_top 8 4 $turn_xs right top

set p2_xs   [concat $top_xs $turn_xs]
set p2_nets [concat $top_nets $turn_nets]
strap [expr {$y_top - 3.0}] vdd     $p2_xs $p2_nets [list $x_vdd 111.0]
strap [expr {$y_top - 1.8}] top_in  $p2_xs $p2_nets {4.0}
strap [expr {$y_top - 0.6}] zp_top  $p2_xs $p2_nets {12.5}
strap [expr {$y_top + 0.6}] trn_top $p2_xs $p2_nets {20.5}
strap [expr {$y_top + 1.8}] trp_mid $p2_xs $p2_nets {99.5}
strap [expr {$y_top + 3.0}] zn_top  $p2_xs $p2_nets {28.5}

# One row of cascodes and followers: each entry places its fingers and their
# source and drain straps; one metal1 bar joins the gates from x = 4 to 28,
# and a metal2 link above the row reaches the far group at x = 99. Returns
# the bar's y; the fingers' x go into the array named by store.
proc cascode_row {model width y_row pitch link store rows} {
    upvar $store placed
    foreach {name centre count length nets s_reach d_reach} $rows {
        set xs [fingers $model $centre $y_row $width $length $count]
        set placed($name) $xs
        set bar_y [gate_bar $model $y_row $width $length $xs 0 [expr {$count - 1}] top]
        strap [expr {$y_row - $pitch}] [lindex $nets 0] $xs $nets $s_reach
        strap [expr {$y_row + $pitch}] [lindex $nets 1] $xs $nets $d_reach
    }
    rect metal1 4.0 [expr {$bar_y - 0.195}] 28.0 [expr {$bar_y + 0.195}]
    set link_y [expr {$bar_y + $link}]
    foreach x {24.0 99.0} {
        via1 $x $bar_y
        rect metal2 [expr {$x - 0.2}] $bar_y [expr {$x + 0.2}] [expr {$link_y + 0.2}]
    }
    rect metal2 23.8 [expr {$link_y - 0.2}] 99.2 [expr {$link_y + 0.2}]
    return $bar_y
}

# ==============================================================================
# PMOS cascodes, followers and bias sources
# ==============================================================================

set s_p [expr {$y_pcascode - 2.0}]
set d_p [expr {$y_pcascode + 2.0}]

# name centre fingers length stripe-nets, then the trunk x of the source and
# the drain
set pcascodes {
    topf     4  1  0.5  {top_in top_gate}                           4.0   6.5
    zppc    12  4  0.5  {zp_top zp zp_top zp zp_top}               12.5  11.5
    trnpc   20  4  0.5  {trn_top trn_in trn_top trn_in trn_top}    20.5  19.5
    znpc    28  4  0.5  {zn_top zn zn_top zn zn_top}               28.5  27.5
    botfc   44  1  0.5  {bottom_tail bottom_gate}                48.145  45.0
    trppc   99  4  0.5  {trp_mid trp_in trp_mid trp_in trp_mid}    99.5  98.5
}
# one bar for every vbpc_lift gate from topf to znpc, linked to trppc
set pbar_y [cascode_row $PLVT 8 $y_pcascode 2.0 0.65 pcasc $pcascodes]
set link_p [expr {$pbar_y + 0.65}]

# Gate bars of one core row's groups: the inner fingers share a bar, the end
# fingers are tied off as dummies, and a metal2 stub from the bar's middle
# comes down to the row's gate strap. Returns the stubs' x.
proc core_gates {model y_row groups} {
    set stubs {}
    foreach xs $groups {
        set count [expr {[llength $xs] - 1}]
        set bar_y [gate_bar $model $y_row 10 0.5 $xs 1 [expr {$count - 2}] top]
        dummy_tie $model $y_row 10 0.5 $xs left top
        dummy_tie $model $y_row 10 0.5 $xs right top
        set middle [expr {$count / 2 - 1}]
        set x_gate [expr {([lindex $xs $middle] + [lindex $xs [expr {$middle + 1}]]) / 2.0}]
        via1 $x_gate $bar_y
        rect metal2 [expr {$x_gate - 0.15}] [expr {$y_row + 1.0}] [expr {$x_gate + 0.15}] [expr {$bar_y + 0.18}]
        lappend stubs $x_gate
    }
    return $stubs
}

# The rest of a core row: the gates, then straps for xi, the cascode source
# net, y on the middle group, and the gate net out to the follower at
# gate_far. The last xi trunk also takes the halves' well tap at tap_y.
proc core_row {model y_row groups group_nets gate gate_far second second_reach xi_reach tap_y} {
    set stubs [core_gates $model $y_row $groups]
    set xs   [concat {*}$groups]
    set nets [concat {*}$group_nets]
    strap [expr {$y_row - 3.5}] xi      $xs $nets $xi_reach
    strap [expr {$y_row - 2.0}] $second $xs $nets [list $second_reach]
    strap [expr {$y_row - 0.5}] y       [lindex $groups 1] [lindex $group_nets 1] {30.5}
    strap [expr {$y_row + 1.0}] $gate   $xs $nets [concat $stubs $gate_far]
    set x_tap [lindex $xi_reach end]
    via1 $x_tap $tap_y
    rect metal2 [expr {$x_tap - 0.15}] $tap_y [expr {$x_tap + 0.15}] [expr {$y_row - 3.5}]
}

# ==============================================================================
# Core PMOS: M4 in two halves about M2, each group in its own n-well
# ==============================================================================

set m4_nets {xi xi}
for {set k 2} {$k <= 16} {incr k} { lappend m4_nets [expr {$k % 2 ? "xi" : "bottom_in"}] }
lappend m4_nets xi xi
set m2_nets {y y gate_p y gate_p y gate_p y gate_p y y}

set m4a_xs [fingers $PLVT 15.85 $y_core_p 10 0.5 18]
set m2_xs  [fingers $PLVT 29.8  $y_core_p 10 0.5 10]
set m4b_xs [fingers $PLVT 43.75 $y_core_p 10 0.5 18]

set well_low  [expr {$y_core_p - 6.9}]
set well_high [expr {$y_core_p + 6.0}]
rect nwell  8.0  $well_low 23.7 $well_high
rect nwell 25.1  $well_low 34.5 $well_high
rect nwell 35.9  $well_low 51.6 $well_high
set tap_p [expr {$y_core_p - 6.3}]
tap n  8.6 23.1 $tap_p
tap n 25.7 33.9 $tap_p
tap n 36.5 51.0 $tap_p

# M4b's well tap reaches the xi strap on m2 at x = 50
core_row $PLVT $y_core_p [list $m4a_xs $m2_xs $m4b_xs] [list $m4_nets $m2_nets $m4_nets] \
    gate_p 56.605 bottom_in 5.0 {17.0 50.0} $tap_p

# ==============================================================================
# Core NMOS: M3 in two halves about M1, each on its own p-well island
# ==============================================================================

box [grid [lindex $dnw 0]] [grid [lindex $dnw 1]] [grid [lindex $dnw 2]] [grid [lindex $dnw 3]]
sky130::deep_nwell_draw
set sep_low  [expr {[lindex $dnw 1] - 0.4}]
set sep_high [expr {[lindex $dnw 3] + 0.4}]
rect nwell 25.7 $sep_low 26.7 $sep_high
rect nwell 32.9 $sep_low 33.9 $sep_high

set m3_nets {xi xi top_in xi top_in xi top_in xi top_in xi xi}
set m1_nets {y y gate_n y gate_n y y}
set m3a_xs [fingers $NLVT 21.0 $y_core_n 10 0.5 10]
set m1_xs  [fingers $NLVT 29.8 $y_core_n 10 0.5 6]
set m3b_xs [fingers $NLVT 38.6 $y_core_n 10 0.5 10]

set tap_n [expr {$y_core_n - 6.2}]
tap p 16.9 25.1 $tap_n
tap p 27.3 32.3 $tap_n
tap p 34.5 42.7 $tap_n

core_row $NLVT $y_core_n [list $m3a_xs $m1_xs $m3b_xs] [list $m3_nets $m1_nets $m3_nets] \
    gate_n 60.725 top_in 4.0 {17.0 42.0} $tap_n

# Deep n-well ring to vdd
set ring_x [expr {[lindex $dnw 0] - 0.03}]
set ring_y [expr {$y_core_n - 2.0}]
rect viali  [expr {$ring_x - 0.085}] [expr {$ring_y - 1.0}] [expr {$ring_x + 0.085}] [expr {$ring_y + 1.0}]
rect metal1 [expr {$ring_x - 0.145}] [expr {$ring_y - 1.06}] [expr {$ring_x + 0.145}] [expr {$ring_y + 1.06}]
rect metal1 [expr {$x_vdd - 0.2}] [expr {$ring_y - 0.15}] $ring_x [expr {$ring_y + 0.15}]

# ==============================================================================
# NMOS cascodes, followers and bias sinks
# ==============================================================================

set s_n [expr {$y_ncascode - 0.5}]
set d_n [expr {$y_ncascode + 0.5}]

set ncascodes {
    botf    4  1  3    {bottom_in bottom_gate}                              5.0   8.5
    zpnc   12  4  0.5  {zp_bottom zp zp_bottom zp zp_bottom}               12.5  11.5
    trnnc  20  4  0.5  {trn_mid trn_in trn_mid trn_in trn_mid}             20.5  19.5
    znnc   28  4  0.5  {zn_bottom zn zn_bottom zn zn_bottom}               28.5  27.5
    topfc  44  1  0.5  {top_tail top_gate}                               51.145  43.0
    trpnc  99  4  0.5  {trp_bottom trp_in trp_bottom trp_in trp_bottom}    99.5  98.5
}
set nbar_y [cascode_row $NLVT 2 $y_ncascode 0.5 0.6 ncasc $ncascodes]
set link_n [expr {$nbar_y + 0.6}]

# ==============================================================================
# Bottom mirror row on bottom_gate, each finger over its source resistor
# ==============================================================================

# Pairs share a drain, in the order bot zpn trpn trpn zpn bot
set bottom_pairs {bottom_in zp_bottom trp_bottom trp_bottom zp_bottom bottom_in}

# Resistor contact centres
set res_top_y [expr {$y_res + $source_length / 2.0 + 1.0}]
set res_low_y [expr {$y_res - $source_length / 2.0 - 1.0}]

set x_pair 14.015
set bottom_xs {}
set bottom_dnets {}
foreach drain $bottom_pairs {
    set xs [fingers $NFET $x_pair $y_bottom 6 6 2]
    lappend bottom_xs [lindex $xs 1]
    lappend bottom_dnets $drain
    foreach side {0 2} {
        set xs_source [lindex $xs $side]
        resistor $xs_source $y_res $source_length
        via1 $xs_source [expr {$y_bottom - 2.0}]
        via1 $xs_source $res_top_y
        rect metal2 [expr {$xs_source - 0.15}] [expr {$res_top_y - 0.18}] [expr {$xs_source + 0.15}] [expr {$y_bottom - 1.82}]
        rect metal1 [expr {$xs_source - 0.2}] $bar_low [expr {$xs_source + 0.2}] [expr {$res_low_y + 0.5}]
    }
    set last_xs $xs
    set x_pair [expr {$x_pair + 13.87}]
}
lassign [pad_rows $NFET $y_bottom 6] top bottom
set bottom_bar_y [expr {$top + 0.195}]
rect metal1 [expr {14.015 - 6.125}] $top [expr {[lindex $last_xs 1] + 6.125}] [expr {$top + 0.39}]
strap [expr {$y_bottom - 0.8}] bottom_in  $bottom_xs $bottom_dnets {5.0}
strap [expr {$y_bottom + 0.4}] zp_bottom  $bottom_xs $bottom_dnets {12.5}
strap [expr {$y_bottom + 1.6}] trp_bottom $bottom_xs $bottom_dnets {99.5}

foreach {x outer} {3.29 6.435 94.09 90.945} {
    lone_dummy $NFET $x $y_bottom 6 6 top
    via1 $outer [expr {$y_bottom - 2.0}]
    via1 $outer $bar_high
    square metal1 $outer $bar_high 0.2
    rect metal2 [expr {$outer - 0.15}] [expr {$bar_high - 0.18}] [expr {$outer + 0.15}] [expr {$y_bottom - 1.82}]
}

# ==============================================================================
# NMOS turnaround on trn_in, each finger under its source resistor
# ==============================================================================

set turn_pairs {trn_mid zn_bottom zn_bottom trn_mid}
set x_pair 17.515
set trn_xs {}
set trn_dnets {}
foreach drain $turn_pairs {
    set xs [fingers $NFET $x_pair $y_trn 6 6 2]
    lappend trn_xs [lindex $xs 1]
    lappend trn_dnets $drain
    foreach side {0 2} {
        set xs_source [lindex $xs $side]
        resistor $xs_source $y_res $source_length
        via1 $xs_source [expr {$y_trn + 2.0}]
        via1 $xs_source $res_low_y
        rect metal2 [expr {$xs_source - 0.15}] [expr {$y_trn + 1.82}] [expr {$xs_source + 0.15}] [expr {$res_low_y + 0.18}]
        rect metal1 [expr {$xs_source - 0.2}] [expr {$res_top_y - 0.5}] [expr {$xs_source + 0.2}] $bar_high
    }
    set x_pair [expr {$x_pair + 13.87}]
}
lassign [pad_rows $NFET $y_trn 6] top bottom
set trn_bar_y [expr {$bottom - 0.195}]
rect metal1 [expr {17.515 - 6.125}] [expr {$bottom - 0.39}] [expr {17.515 + 3 * 13.87 + 6.125}] $bottom
strap [expr {$y_trn - 2.0}] trn_mid   $trn_xs $trn_dnets {20.5}
strap [expr {$y_trn - 0.8}] zn_bottom $trn_xs $trn_dnets {28.5}

foreach {x outer} {6.79 9.935 69.85 66.705} {
    lone_dummy $NFET $x $y_trn 6 6 bottom
    via1 $outer [expr {$y_trn + 2.0}]
    via1 $outer $bar_low
    square metal1 $outer $bar_low 0.2
    rect metal2 [expr {$outer - 0.15}] [expr {$y_trn + 1.82}] [expr {$outer + 0.15}] [expr {$bar_low + 0.18}]
}

# ==============================================================================
# vbnc_lift divider beside the source resistors, lift_r after unit 11
# ==============================================================================

# Units in a serpentine from vdd at the top of the first to vss at the bottom
# of the last, joined alternately at the bottom and the top.
set divider_half [expr {$divider_length / 2.0 + 1.0}]
set divider_y    [expr {$res_low_y + $divider_half}]
set divider_top  [expr {$divider_y + $divider_half}]
for {set k 1} {$k <= $divider_units} {incr k} {
    set x [expr {91.0 + $k}]
    resistor $x $divider_y $divider_length
    if {$k == $divider_units} { break }
    set joint [expr {$k % 2 ? $res_low_y : $divider_top}]
    rect metal1 [expr {$x - 0.2}] [expr {$joint - 0.3}] [expr {$x + 1.2}] [expr {$joint + 0.3}]
    if {$k == $divider_tap} { set tap_x [expr {$x + 0.5}]; set tap_y $joint }
}
rect metal1 [expr {90.8 + $divider_units}] $bar_low [expr {91.2 + $divider_units}] [expr {$res_low_y + 0.5}]
trunk 92.0 [list $divider_top m1 [expr {$y_top - 3.0}] m2]
trunk $tap_x [list $y_nbias m3 $tap_y m1]

# ==============================================================================
# PMOS lift resistor along the right edge
# ==============================================================================

set lift_half [expr {$plift_length / 2.0 + 1.0}]
set lift_y    [expr {$res_low_y + $lift_half}]
resistor 111.0 $lift_y $plift_length
set lift_top [expr {$lift_y + $lift_half}]
set lift_low [expr {$lift_y - $lift_half}]

# xrplift: vdd at the top, plift_r at the bottom
via1 111.0 $lift_top
rect metal2 110.85 [expr {$y_top - 3.0}] 111.15 [expr {$lift_top + 0.18}]
trunk 111.0 [list $lift_low m1 [expr {$y_pbias - 2.0}] m3]

# ==============================================================================
# PMOS bias sources on vbp and the vbpc_lift diode, each at its full width
# ==============================================================================

# Each drain stripe sits under the trunk that carries its net down.
set s_pb [expr {$y_pbias - 2.0}]
set d_pb [expr {$y_pbias + 2.0}]
set vbp_y [expr {$y_pbias + 13.1}]

# botfs, srcy, lifts
foreach {centre w drain} {45.0 6 48.145  57.58 11.1 60.725  70.16 24 73.305} {
    set xs [fingers $PFET $centre $y_pbias $w 6 1]
    set bar_y [gate_bar $PFET $y_pbias $w 6 $xs 0 0 top]
    via1 $centre $bar_y
    rect metal2 [expr {$centre - 0.15}] [expr {$bar_y - 0.18}] [expr {$centre + 0.15}] $vbp_y
    stack $drain $d_pb
}
rect metal2 44.8 [expr {$vbp_y - 0.2}] 70.36 [expr {$vbp_y + 0.2}]
strap $s_pb vdd {41.855 54.435 67.015} {vdd vdd vdd} [list $x_vdd]

set pliftd_xs [fingers $PLVT 76.7 $y_pbias 16 0.5 1]
dummy_tie $PLVT $y_pbias 16 0.5 $pliftd_xs left top
stack 76.305 $d_pb
stack4 77.095 $s_pb
rect metal4 76.875 [expr {$s_pb - 0.22}] 111.22 [expr {$s_pb + 0.22}]
via3 111.0 $s_pb

# ==============================================================================
# NMOS bias sinks on vbn and the vbnc_lift diode, each at its full width
# ==============================================================================

set vbn_y -0.9

# topfs, plifts, liftk
foreach {centre w drain source} {48.0 1.5 51.145 44.855  79.45 6 76.305 82.595  99.355 6 102.5 96.21} {
    set xs [fingers $NFET $centre $y_nbias $w 6 1]
    set bar_y [gate_bar $NFET $y_nbias $w 6 $xs 0 0 top]
    via1 $centre $bar_y
    rect metal2 [expr {$centre - 0.15}] [expr {$bar_y - 0.18}] [expr {$centre + 0.15}] $vbn_y
    stack $drain $y_nbias
    via1 $source $y_nbias
    via1 $source $tap_floor
    square metal1 $source $tap_floor 0.2
    rect metal2 [expr {$source - 0.15}] [expr {$tap_floor - 0.18}] [expr {$source + 0.15}] [expr {$y_nbias + 0.18}]
}
rect metal2 47.8 [expr {$vbn_y - 0.2}] 99.555 [expr {$vbn_y + 0.2}]

# snky at twice the unit's length, drain on the left under the gate_p trunk
set snky_xs [fingers $NFET 63.0 $y_nbias 5.55 12.5 1]
set bar_y [gate_bar $NFET $y_nbias 5.55 12.5 $snky_xs 0 0 top]
via1 63.0 $bar_y
rect metal2 62.85 [expr {$bar_y - 0.18}] 63.15 $vbn_y
stack 56.605 $y_nbias
via1 69.395 $y_nbias
via1 69.395 $tap_floor
square metal1 69.395 $tap_floor 0.2
rect metal2 69.245 [expr {$tap_floor - 0.18}] 69.545 [expr {$y_nbias + 0.18}]

set liftd_xs [fingers $NLVT 72.91 $y_nbias 4 0.5 1]
dummy_tie $NLVT $y_nbias 4 0.5 $liftd_xs right top
stack 73.305 $y_nbias
stack4 72.515 $y_nbias
rect metal4 72.295 [expr {$y_nbias - 0.22}] [expr {$tap_x + 0.22}] [expr {$y_nbias + 0.22}]
via3 $tap_x $y_nbias

# ==============================================================================
# Taps and wells
# ==============================================================================

tap p [expr {$x_vss - 0.3}] 100.0 $tap_floor
tap p [expr {$x_vss - 0.3}] 70.0  $tap_low
tap p [expr {$x_vss - 0.3}] 106.5 $bar_low
tap p [expr {$x_vss - 0.3}] 99.0  $bar_high
tap p [expr {$x_vss - 0.3}] 101.0 $tap_bottom
tap p [expr {$x_vss - 0.3}] 101.0 $tap_ncasc

rect nwell -3.5 [expr {$tap_pcasc - 0.5}] 107.0 [expr {$tap_roof + 0.7}]
tap n [expr {$x_vdd - 0.2}] 106.0 $tap_pcasc
tap n [expr {$x_vdd - 0.2}] 106.0 $tap_mid
tap n [expr {$x_vdd - 0.2}] 106.0 $tap_top
tap n [expr {$x_vdd - 0.2}] 106.0 $tap_roof

# ==============================================================================
# Trunks
# ==============================================================================

trunk $x_vss [list $tap_floor m1 $tap_low m1 $bar_low m1 $bar_high m1 $tap_bottom m1 $tap_ncasc m1]
trunk $x_vdd [list $ring_y m1 $tap_pcasc m1 [expr {$y_top - 3.0}] m2 $tap_mid m1 $tap_top m1 $s_pb m2 $tap_roof m1]

trunk   4.0 [list [expr {$y_top - 1.8}] m2 $s_p m2 [expr {$y_core_n - 2.0}] m2]
trunk   5.0 [list [expr {$y_core_p - 2.0}] m2 $s_n m2 [expr {$y_bottom - 0.8}] m2]
trunk   6.5 [list $top_gate_y m1 $d_p m2]
trunk   8.5 [list $d_n m2 $bottom_bar_y m1]
trunk  11.5 [list $d_p m2 $d_n m2]
trunk  12.5 [list [expr {$y_top - 0.6}] m2 $s_p m2]
trunk  12.5 [list $s_n m2 [expr {$y_bottom + 0.4}] m2]
trunk  17.0 [list $tap_p m1 [expr {$y_core_p - 3.5}] m2 [expr {$y_core_n - 3.5}] m2 $tap_n m1]
trunk  19.5 [list $d_p m2 $d_n m2 $trn_bar_y m1]
trunk  20.5 [list [expr {$y_top + 0.6}] m2 $s_p m2]
trunk  20.5 [list $s_n m2 [expr {$y_trn - 2.0}] m2]
trunk  27.5 [list $d_p m2 $d_n m2]
trunk  28.5 [list [expr {$y_top + 3.0}] m2 $s_p m2]
trunk  28.5 [list $s_n m2 [expr {$y_trn - 0.8}] m2]
trunk  30.5 [list $tap_p m1 [expr {$y_core_p - 0.5}] m2 [expr {$y_core_n - 0.5}] m2 $tap_n m1]
trunk  43.0 [list $top_gate_y m1 $d_n m2]
trunk  45.0 [list $d_p m2 $bottom_bar_y m1]
trunk  48.145 [list $d_pb m3 $s_p m2]
trunk  51.145 [list $y_nbias m3 $s_n m2]
trunk  60.725 [list $d_pb m3 [expr {$y_core_n + 1.0}] m2]
trunk  73.305 [list $d_pb m3 $link_n m2 $y_nbias m3]
trunk  76.305 [list $d_pb m3 $link_p m2 $y_nbias m3]
trunk  56.605 [list $y_nbias m3 [expr {$y_core_p + 1.0}] m2]
trunk  98.5 [list $top_gate_y m1 $d_p m2 $d_n m2]
trunk  99.5 [list [expr {$y_top + 1.8}] m2 $s_p m2]
trunk  99.5 [list $s_n m2 [expr {$y_bottom + 1.6}] m2]

# Bias gate stubs
trunk  44.0 [list $pbar_y m1 [expr {$pbar_y + 1.0}] m3]
trunk  44.0 [list $nbar_y m1 [expr {$nbar_y + 0.8}] m3]

# ==============================================================================
# Ports, in the schematic's order
# ==============================================================================

pin vdd   1 metal3 $x_vdd [expr {$y_top + 1.0}]
pin vss   2 metal3 $x_vss 30.0
pin y     3 metal3 30.5 [expr {$y_core_n + 8.0}]
pin xi    4 metal3 17.0 [expr {$y_core_n + 8.0}]
pin zp    5 metal3 11.5 [expr {$y_core_n + 8.0}]
pin zn    6 metal3 27.5 [expr {$y_core_n + 8.0}]
pin vbn   7 metal2 60.0 $vbn_y
pin vbp   8 metal2 60.0 $vbp_y
pin vbnc  9 metal3 44.0 [expr {$nbar_y + 0.6}]
pin vbpc 10 metal3 44.0 [expr {$pbar_y + 0.8}]

flatten ccii
load ccii
cd build/layout
save ccii
gds write ccii
cd ../..
quit -noprompt

# ==============================================================================
# trim_bank.tcl    Trim bank layout from the kit's device generators
# ==============================================================================

set cell trim_bank
file mkdir build/layout
cd build/layout
foreach view {"" _unit _nmos _pmos} {
    file delete -force $cell$view.mag
}
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# ------------------------------------------------------------------------------
# Drawing helpers (um)
# ------------------------------------------------------------------------------

proc grid {value} { return [expr {round($value * 200) / 200.0}] }

proc at {x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

# via1 and via2 stacked, centred on (x, y)
proc stack {x y} {
    at [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
    at [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc via1 {x y} {
    at [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    at [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

# Tap strip with contacts, local interconnect and metal 1
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    set inner [list [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]]
    rect $cont {*}$inner
    rect mcon {*}$inner
}

# Tap ring 0.41 um wide inside the box
proc ring {kind x1 y1 x2 y2} {
    set w 0.41
    tap $kind $x1 $y1 $x2 [expr {$y1 + $w}]
    tap $kind $x1 [expr {$y2 - $w}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + $w}] $y2
    tap $kind [expr {$x2 - $w}] $y1 $x2 $y2
}

proc place {name x y} {
    box 0 0 0 0
    getcell $name child 0 0 parent [grid $x]um [grid $y]um
}

proc pin {name layer x1 y1 x2 y2 {index 0}} {
    at $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
    if {$index > 0} { port make $index }
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

# Unit resistor at 1.77 um, off the kit's fixed widths, so that it extracts as
# the generic res_high_po with its noise and full temperature coefficient.
load ${cell}_unit -silent
sky130::sky130_fd_pr__res_high_po_1p41_draw \
    [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] {w 1.77 l 3.5 guard 0}]
save ${cell}_unit.mag

load ${cell}_nmos -silent
sky130::sky130_fd_pr__nfet_01v8_lvt_draw \
    [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 10 l 0.15 nf 4 guard 0}]
save ${cell}_nmos.mag

load ${cell}_pmos -silent
sky130::sky130_fd_pr__pfet_01v8_lvt_draw \
    [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 10 l 0.35 nf 8 guard 0}]
save ${cell}_pmos.mag

load $cell -silent
snap internal

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

set pitch     9.0
set rowStd    0.0
set rowPmos   10.5
set rowTap    18.205
set rowNmos   27.8
set rowRes    45.5
set unitPitch 2.25
set unitX0    -2.0
set vssX      -7.5
set vddX      43.5

proc column {c} { return [expr {$c * $::pitch}] }
proc track  {j} { return [expr {($j - 0.5) * $::pitch}] }
proc unitx  {i} { return [expr {$::unitX0 + $i * $::unitPitch}] }

# Gate g sits in column 4 - g, between tracks 4 - g and 5 - g

# ------------------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------------------

# Units 1 to 18 carry R_min and the segments, units 0 and 19 are dummies.
for {set i 0} {$i < 20} {incr i} {
    place ${cell}_unit [unitx $i] $rowRes
}

set top [expr {$rowRes + 2.9}]
set bottom [expr {$rowRes - 2.9}]
proc strap {first last y} {
    rect m1 [unitx $first] [expr {$y - 0.3}] [unitx $last] [expr {$y + 0.3}]
}

# R_min, five units in series
strap 1 2 $bottom
strap 2 3 $top
strap 3 4 $bottom
strap 4 5 $top

# Segments 4 to 2 in series, 1 and 0 in parallel
strap 5 6 $bottom
strap 6 7 $top
strap 7 8 $bottom
strap 8 9 $top
strap 9 10 $bottom
strap 10 11 $top
strap 11 12 $bottom
strap 12 14 $top
strap 13 18 $bottom
strap 15 18 $top

# Dummies shorted to vss
foreach i {0 19} {
    set ux [unitx $i]
    rect m1 [expr {$ux - 0.3}] [expr {$rowRes - 3.8}] [expr {$ux + 0.3}] [expr {$rowRes + 3.8}]
}

# Guard ring
set ringX1 [expr {[unitx 0] - 2.295}]
set ringX2 [expr {[unitx 19] + 2.295}]
set ringY1 [expr {$rowRes - 5.24}]
set ringY2 [expr {$rowRes + 5.24}]
ring p $ringX1 $ringY1 $ringX2 $ringY2
rect m1 $ringX1 [expr {$rowRes - 0.3}] [unitx 0] [expr {$rowRes + 0.3}]
rect m1 [unitx 19] [expr {$rowRes - 0.3}] $ringX2 [expr {$rowRes + 0.3}]

# ------------------------------------------------------------------------------
# Isolated p-wells for the NMOS groups
# ------------------------------------------------------------------------------

set holeX 2.415
set holeY 6.0
set dnX1 [expr {[column 0] - $holeX - 1.03}]
set dnX2 [expr {[column 4] + $holeX + 1.03}]
set dnY1 [expr {$rowNmos - $holeY - 1.03}]
set dnY2 [expr {$rowNmos + $holeY + 1.03}]
rect dnwell $dnX1 $dnY1 $dnX2 $dnY2
rect nwell [expr {$dnX1 - 0.4}] [expr {$dnY1 - 0.4}] [expr {$dnX2 + 0.4}] [expr {$dnY2 + 0.4}]
for {set c 0} {$c < 5} {incr c} {
    set cx [column $c]
    at [expr {$cx - $holeX}] [expr {$rowNmos - $holeY}] [expr {$cx + $holeX}] [expr {$rowNmos + $holeY}]
    erase nwell
}
ring n [expr {$dnX1 + 0.15}] [expr {$dnY1 + 0.15}] [expr {$dnX2 - 0.15}] [expr {$dnY2 - 0.15}]

# ------------------------------------------------------------------------------
# Bypass gates
# ------------------------------------------------------------------------------

for {set c 0} {$c < 5} {incr c} {
    set cx [column $c]
    set drainX [track $c]
    set sourceX [track [expr {$c + 1}]]

    # NMOS, body tapped in its own p-well
    place ${cell}_nmos $cx $rowNmos
    foreach side {-1 1} {
        set x1 [expr {$cx + $side * 1.505}]
        set x2 [expr {$cx + $side * 1.915}]
        tap p [expr {min($x1, $x2)}] [expr {$rowNmos - 4.8}] [expr {max($x1, $x2)}] [expr {$rowNmos + 4.8}]
        via1 [expr {$cx + $side * 1.71}] [expr {$rowNmos - 2.0}]
    }
    foreach y {-5.275 5.275} {
        rect m1 [expr {$cx - 1.2}] [expr {$rowNmos + $y - 0.115}] [expr {$cx + 0.9}] [expr {$rowNmos + $y + 0.115}]
        stack [expr {$cx - 1.0}] [expr {$rowNmos + $y}]
    }
    foreach k {-0.96 0 0.96} { via1 [expr {$cx + $k}] [expr {$rowNmos - 2.0}] }
    foreach k {-0.48 0.48} { via1 [expr {$cx + $k}] [expr {$rowNmos + 2.0}] }
    rect m2 [expr {$drainX - 0.2}] [expr {$rowNmos + 1.75}] [expr {$cx + 0.68}] [expr {$rowNmos + 2.25}]
    rect m2 [expr {$cx - 1.9}] [expr {$rowNmos - 2.25}] [expr {$sourceX + 0.2}] [expr {$rowNmos - 1.75}]
    via2 $drainX [expr {$rowNmos + 2.0}]
    via2 $sourceX [expr {$rowNmos - 2.0}]

    # PMOS in its own n-well on the same body node
    place ${cell}_pmos $cx $rowPmos
    rect nwell [expr {$cx - 3.8}] [expr {$rowPmos - 5.6}] [expr {$cx + 3.8}] [expr {$rowPmos + 5.6}]
    foreach side {-1 1} {
        set x1 [expr {$cx + $side * 3.105}]
        set x2 [expr {$cx + $side * 3.515}]
        tap n [expr {min($x1, $x2)}] [expr {$rowPmos - 4.8}] [expr {max($x1, $x2)}] [expr {$rowPmos + 4.8}]
        via1 [expr {$cx + $side * 3.31}] [expr {$rowPmos - 2.0}]
    }
    foreach y {-5.32 5.32} {
        rect m1 [expr {$cx - 2.4}] [expr {$rowPmos + $y - 0.115}] [expr {$cx + 2.4}] [expr {$rowPmos + $y + 0.115}]
    }
    stack [expr {$cx + 0.25}] [expr {$rowPmos - 5.32}]
    for {set i 0} {$i < 9} {incr i} {
        set y [expr {$i % 2 ? 2.0 : -2.0}]
        via1 [expr {$cx - 2.56 + 0.64 * $i}] [expr {$rowPmos + $y}]
    }
    rect m2 [expr {$drainX - 0.2}] [expr {$rowPmos + 1.75}] [expr {$cx + 2.12}] [expr {$rowPmos + 2.25}]
    rect m2 [expr {$cx - 3.5}] [expr {$rowPmos - 2.25}] [expr {$sourceX + 0.2}] [expr {$rowPmos - 1.75}]
    via2 $drainX [expr {$rowPmos + 2.0}]
    via2 $sourceX [expr {$rowPmos - 2.0}]
}

# ------------------------------------------------------------------------------
# Node tracks from the resistor taps
# ------------------------------------------------------------------------------

# Tap position on the array, its end of the units and the height of its jog
set taps {
    seg4 10.375 bottom 36.0
    seg3 19.375 bottom 36.8
    seg2 23.875 bottom 37.6
    seg1 27.25  top    38.4
    seg0 31.5   bottom 39.2
    x    35.125 top    40.0
}
set j 0
foreach {node tapX side jogY} $taps {
    set trackX [track $j]
    set padY [set $side]
    stack $tapX $padY
    rect m3 [expr {$tapX - 0.2}] $jogY [expr {$tapX + 0.2}] $padY
    via2 $tapX $jogY
    rect m2 [expr {min($tapX, $trackX) - 0.2}] [expr {$jogY - 0.2}] [expr {max($tapX, $trackX) + 0.2}] [expr {$jogY + 0.2}]
    via2 $trackX $jogY
    rect m3 [expr {$trackX - 0.2}] [expr {$rowPmos - 2.3}] [expr {$trackX + 0.2}] $jogY
    incr j
}

# ------------------------------------------------------------------------------
# Gate drivers
# ------------------------------------------------------------------------------

set rowX1 [expr {[column 0] - 2.285 - 0.46}]
set rowX2 [expr {[column 4] - 2.285 + 2.76 + 0.46}]
for {set c 0} {$c < 5} {incr c} {
    set cx [column $c]
    set x0 [expr {$cx - 2.285}]
    place sky130_fd_sc_hd__tapvpwrvgnd_1 [expr {$x0 - 0.46}] $rowStd
    place sky130_fd_sc_hd__inv_1 $x0 $rowStd
    place sky130_fd_sc_hd__inv_1 [expr {$x0 + 1.38}] $rowStd
}
place sky130_fd_sc_hd__tapvpwrvgnd_1 [expr {$rowX2 - 0.46}] $rowStd
rect nwell $rowX1 [expr {$rowStd + 1.305}] $rowX2 [expr {$rowStd + 2.91}]

for {set c 0} {$c < 5} {incr c} {
    set cx [column $c]

    # Code input on the first inverter
    rect mcon [expr {$cx - 1.925}] [expr {$rowStd + 1.105}] [expr {$cx - 1.755}] [expr {$rowStd + 1.275}]
    rect m1 [expr {$cx - 1.985}] [expr {$rowStd + 1.045}] [expr {$cx - 1.695}] [expr {$rowStd + 1.335}]

    # on: first output to the second input and the NMOS gates
    rect mcon [expr {$cx - 1.465}] [expr {$rowStd + 1.7}] [expr {$cx - 1.295}] [expr {$rowStd + 1.87}]
    rect mcon [expr {$cx - 0.545}] [expr {$rowStd + 1.105}] [expr {$cx - 0.375}] [expr {$rowStd + 1.275}]
    rect m1 [expr {$cx - 1.525}] [expr {$rowStd + 1.67}] [expr {$cx - 0.375}] [expr {$rowStd + 1.9}]
    rect m1 [expr {$cx - 0.605}] [expr {$rowStd + 1.045}] [expr {$cx - 0.315}] [expr {$rowStd + 1.9}]
    stack [expr {$cx - 1.0}] [expr {$rowStd + 1.785}]
    rect m3 [expr {$cx - 1.2}] [expr {$rowStd + 1.785}] [expr {$cx - 0.8}] [expr {$rowNmos + 5.275}]

    # off: second output to the PMOS gates
    rect mcon [expr {$cx - 0.085}] [expr {$rowStd + 1.7}] [expr {$cx + 0.085}] [expr {$rowStd + 1.87}]
    rect m1 [expr {$cx - 0.115}] [expr {$rowStd + 1.64}] [expr {$cx + 0.43}] [expr {$rowStd + 1.93}]
    stack [expr {$cx + 0.25}] [expr {$rowStd + 1.785}]
    rect m3 [expr {$cx + 0.05}] [expr {$rowStd + 1.785}] [expr {$cx + 0.45}] [expr {$rowPmos - 5.32}]
}

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

# Rails of the driver row, joined across the gaps
rect m1 [expr {$vssX - 0.5}] [expr {$rowStd - 0.24}] $rowX2 [expr {$rowStd + 0.24}]
rect m1 $rowX1 [expr {$rowStd + 2.48}] [expr {$vddX + 0.5}] [expr {$rowStd + 2.96}]

# Substrate tap between the PMOS wells and the deep n-well
tap p [expr {$vssX - 0.5}] [expr {$rowTap - 0.205}] 41.5 [expr {$rowTap + 0.205}]

# vss spine to the rail, the substrate tap and the resistor ring
rect m3 [expr {$vssX - 0.5}] [expr {$rowStd - 0.24}] [expr {$vssX + 0.5}] [expr {$rowRes + 0.3}]
rect m1 [expr {$vssX - 0.5}] [expr {$rowRes - 0.3}] $ringX1 [expr {$rowRes + 0.3}]
foreach y [list $rowStd $rowTap $rowRes] {
    foreach dx {-0.25 0.25} { stack [expr {$vssX + $dx}] $y }
}

# vdd spine to the rail and the deep n-well's ring
rect m3 [expr {$vddX - 0.5}] [expr {$rowStd + 2.48}] [expr {$vddX + 0.5}] [expr {$rowNmos + 0.3}]
rect m1 [expr {$dnX2 - 0.56}] [expr {$rowNmos - 0.3}] [expr {$vddX + 0.5}] [expr {$rowNmos + 0.3}]
foreach y [list [expr {$rowStd + 2.72}] $rowNmos] {
    foreach dx {-0.25 0.25} { stack [expr {$vddX + $dx}] $y }
}

# ------------------------------------------------------------------------------
# Ports and probed nodes
# ------------------------------------------------------------------------------

pin vdd metal1 [expr {$vddX - 0.5}] [expr {$rowStd + 2.48}] [expr {$vddX + 0.5}] [expr {$rowStd + 2.96}] 1
pin vss metal1 [expr {$vssX - 0.5}] [expr {$rowStd - 0.24}] [expr {$vssX + 0.5}] [expr {$rowStd + 0.24}] 2
pin xi metal1 [expr {[unitx 1] - 0.3}] [expr {$top - 0.3}] [expr {[unitx 1] + 0.3}] [expr {$top + 0.3}] 3
pin x metal1 [expr {[unitx 17] - 0.3}] [expr {$top - 0.3}] [expr {[unitx 17] + 0.3}] [expr {$top + 0.3}] 4
for {set bit 0} {$bit < 5} {incr bit} {
    set cx [column [expr {4 - $bit}]]
    pin b$bit metal1 [expr {$cx - 1.985}] [expr {$rowStd + 1.045}] [expr {$cx - 1.695}] [expr {$rowStd + 1.335}] [expr {5 + $bit}]
}
pin seg4 metal1 [expr {[unitx 5] + 0.2}] [expr {$bottom - 0.3}] [expr {[unitx 6] - 0.2}] [expr {$bottom + 0.3}]
pin seg3 metal1 [expr {[unitx 9] + 0.2}] [expr {$bottom - 0.3}] [expr {[unitx 10] - 0.2}] [expr {$bottom + 0.3}]
pin seg2 metal1 [expr {[unitx 11] + 0.2}] [expr {$bottom - 0.3}] [expr {[unitx 12] - 0.2}] [expr {$bottom + 0.3}]
pin seg1 metal1 [expr {[unitx 12] + 0.2}] [expr {$top - 0.3}] [expr {[unitx 13] - 0.2}] [expr {$top + 0.3}]
pin seg0 metal1 [expr {[unitx 14] + 0.2}] [expr {$bottom - 0.3}] [expr {[unitx 15] - 0.2}] [expr {$bottom + 0.3}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
save $cell.mag
gds write $cell.gds
quit -noprompt

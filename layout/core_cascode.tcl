# Cascode half of the core

set kit $env(PDK_ROOT)/ihp-sg13g2
set root [file dirname [file dirname [file normalize [info script]]]]
set pitch_x 5.8
set pitch_y 6.21

# Floorplan, bottom to top
set y_ra 8.0
set x_ra -53.18
set y_switch 8.0
set y_bus 22.5
set y_sink_r 26.63
set y_sink 40.04
set y_ce {}
for {set row 1} {$row <= 4} {incr row} {
    lappend y_ce [expr {$y_sink + $row * $pitch_y}]
}
set y_ce_top [lindex $y_ce end]
set y_side_pins [expr {$y_ce_top + 8.2}]
set y_cb [expr {$y_side_pins + 2.8}]
set y_bleed [expr {$y_cb + 0.08}]
set x_bleed -57.9
set y_unit [expr {$y_cb + 4.21}]
set load_w 2.2
set load_l 7.35
set head [expr {$load_l - 0.28}]
set top [expr {$y_unit + $load_l + 1.5}]

# e2 tracks of each CE row, in the gap below it, A for p and B for n
# Both sides of a row share one layer, so they lie at two heights. The upper two
# rows swap the heights of the lower two, so both sides run about the same length
# of base drop, and there the tracks lie 2 um apart to keep down their coupling.
# The tracks under the emitter ties (row 1 A, row 2 B) are 0.4 um wide, the
# others 0.2 um, ample for base current.
proc span {base low high} {list [expr {$base + $low}] [expr {$base + $high}]}
lassign $y_ce y_ce1 y_ce2 y_ce3
set e2_tracks [list \
    [dict create A [span $y_ce1 -3.75 -3.35] B [span $y_ce1 -1.85 -1.65]] \
    [dict create A [span $y_ce1 2.05 2.25] B [span $y_ce1 3.2 3.6]] \
    [dict create A [span $y_ce2 4.3 4.5] B [span $y_ce2 2.05 2.25]] \
    [dict create A [span $y_ce3 4.3 4.5] B [span $y_ce3 2.05 2.25]]]
set x_bus [dict create A [span $y_ce_top 2.0 4.7] B [span $y_ce_top 7.1 9.8]]

# Strap and riser widths, indexed by CE row
# A column's strap carries the sink current up, losing a quarter at each row, and
# its riser gathers the collector currents on the way to the x bus. Each segment
# is sized for 0.75 mA/um at most.
set strap_widths {1.0 0.75 0.5 0.3}
set riser_widths {0.3 0.5 0.75 1.0}

# Paint one rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Paint a p-side rectangle and its mirror image
proc twin {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# Paint a via box with its metals
# Magic's via box holds the cuts with 5 nm to spare, so both metals are grown by
# 5 nm across the box and 50 nm along it to meet Vn.c and Vn.c1. A box takes
# n cuts a side when it is 0.41 n - 0.2 um long, and at most three rows keep
# the close cut spacing.
proc via {cut lower upper x1 y1 x2 y2} {
    if {$x2 - $x1 >= $y2 - $y1} {
        set along_x 0.05
        set along_y 0.005
    } else {
        set along_x 0.005
        set along_y 0.05
    }
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x1 - $along_x}] [expr {$y1 - $along_y}] [expr {$x2 + $along_x}] [expr {$y2 + $along_y}]
    }
    rect $cut $x1 $y1 $x2 $y2
}

# Stack the vias from metal first to metal last + 1 on one box
proc vias {first last x1 y1 x2 y2} {
    for {set n $first} {$n <= $last} {incr n} {
        via via$n metal$n metal[expr {$n + 1}] $x1 $y1 $x2 $y2
    }
}

proc twin_vias {first last x1 y1 x2 y2} {
    vias $first $last $x1 $y1 $x2 $y2
    vias $first $last [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# Place a cell with its origin at x y
proc place {cell x y {orientation ""}} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    if {$orientation eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
}

# Place a p-side cell and its mirror image
proc twin_place {cell x y} {
    place $cell $x $y
    place $cell [expr {-$x}] $y h
}

# Place a substrate tie and its mirror image, with Metal1 from x + 0.14 to x + 0.64
proc twin_tie {x y} {
    place ptap1 $x $y
    place ptap1 [expr {-$x - 0.78}] $y
}

# Label a port on painted metal
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc slot_x {index count} {
    global pitch_x
    expr {($index - ($count - 1) / 2.0) * $pitch_x}
}

proc low {bus kind} {lindex [dict get $bus $kind] 0}
proc high {bus kind} {lindex [dict get $bus $kind] 1}
proc middle {bus kind} {expr {([low $bus $kind] + [high $bus $kind]) / 2.0}}

# Read kit and PCell layouts as they are
gds readonly true
gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
foreach cell {core_bleed core_switch core_ra core_rb core_sink_r core_load_unit} {
    gds read $root/build/layout/pcells/$cell.gds
}

load core_cascode -force
snap internal

# Sink and CE columns, each sink under the four CE units of its own side
# All four CE rows repeat the sink row's order, so a column holds one side only.
# Its sink takes the four emitter currents through a metal2 strap in the gap on
# the column's outer side, and the four collectors rise on a metal2 riser in the
# gap on its inner side. No long sp or sn bus is left, and only the step current
# reaches Ra.
set unit_order {D A B B A A B B A A B B A A B B A D}
set e2_low [lindex $e2_tracks 0]
set e2_high [lindex $e2_tracks 1]

# Emitter ties, each over an e2 track of its own side
# The sp tie lies over e2p below the CE rows and the sn tie over e2n between the
# first two, so each runs along a node that moves with it, and the track screens
# it in part from the straps of the other side. Each strap taps its tie beside
# the track.
set emitter_tie [dict create A [middle $e2_low A] B [middle $e2_high B]]
set emitter_tap [dict create A [expr {[low $e2_low A] - 0.385}] B [expr {[high $e2_high B] + 0.445}]]

# Give a column's strap and riser positions, in the gaps on its outer and inner sides
proc strap_x {index} {
    set x [slot_x $index 18]
    expr {$x + ($x < 0 ? -1.8 : 1.8)}
}

proc riser_x {index} {
    set x [slot_x $index 18]
    expr {$x + ($x < 0 ? 2.0 : -2.0)}
}

# Sink row over its emitter resistors
# Each sink collector carries up to 0.75 mA. Half of it rises through five Via1
# cuts on the bar itself and half through five more on a Metal1 extension.
for {set index 0} {$index < 18} {incr index} {
    set x [slot_x $index 18]
    set kind [lindex $unit_order $index]
    place npn13G2 $x $y_sink
    place core_sink_r [expr {$x - 2}] $y_sink_r

    # Join the sink emitter to its resistor
    via via1 metal1 metal2 [expr {$x - 1.85}] [expr {$y_sink_r + 4.08}] [expr {$x + 1.85}] [expr {$y_sink_r + 4.28}]
    rect metal2 [expr {$x - 0.7}] [expr {$y_sink_r + 4.075}] [expr {$x + 0.7}] $y_sink

    if {$kind eq "D"} {
        # Short the dummy and ground it through the shorted dummy resistor
        rect metal1 [expr {$x - 0.2}] [expr {$y_sink - 1.26}] [expr {$x + 0.2}] [expr {$y_sink + 1.25}]
        set outer [expr {$x < 0 ? $x - 2.55 : $x + 2.25}]
        rect metal1 $outer [expr {$y_sink_r - 0.6}] [expr {$outer + 0.3}] [expr {$y_sink_r + 4.33}]
        rect metal1 [expr {min($outer, $x - 1.9)}] [expr {$y_sink_r + 4.03}] [expr {max($outer + 0.3, $x + 1.9)}] [expr {$y_sink_r + 4.33}]
        continue
    }

    # Jog the collector out to the column's strap
    set strap [strap_x $index]
    set half [expr {[lindex $strap_widths 0] / 2.0}]
    rect metal1 [expr {$x - 1.0}] [expr {$y_sink + 1.01}] [expr {$x + 1.0}] [expr {$y_sink + 1.7}]
    via via1 metal1 metal2 [expr {$x - 0.925}] [expr {$y_sink + 1.03}] [expr {$x + 0.925}] [expr {$y_sink + 1.65}]
    rect metal2 [expr {min($x - 0.975, $strap - $half)}] [expr {$y_sink + 1.025}] [expr {max($x + 0.975, $strap + $half)}] [expr {$y_sink + 2.235}]
}

# Run bias_ce along the sink bases and out to the left edge
rect metal1 -46.85 [expr {$y_sink - 1.26}] 46.85 [expr {$y_sink - 1.02}]
vias 1 2 -46.8 [expr {$y_sink - 1.24}] -46.0 [expr {$y_sink - 1.04}]
rect metal3 -70 [expr {$y_sink - 1.64}] -45.95 [expr {$y_sink - 0.64}]

# CE rows
# Emitters join their column's strap through a metal2 stub, bases drop on metal2
# to their e2 tracks in the gap below, and collectors jog inward to the riser.
# The collector cuts sit on a Metal1 extension of the bar, which keeps the jog
# 0.67 um clear of the emitter box and takes 6 fF off the coupling of sp to xp.
for {set row 0} {$row < 4} {incr row} {
    set y [lindex $y_ce $row]
    set below [expr {$row == 0 ? $y_sink + 1.025 : [lindex $y_ce [expr {$row - 1}]] - 0.2}]
    set above [expr {$row == 3 ? "" : [lindex $y_ce [expr {$row + 1}]] + 1.705}]
    set tracks [lindex $e2_tracks $row]
    for {set index 0} {$index < 18} {incr index} {
        set x [slot_x $index 18]
        set kind [lindex $unit_order $index]
        place npn13G2 $x $y
        if {$kind eq "D"} {
            rect metal1 [expr {$x - 0.2}] [expr {$y - 1.26}] [expr {$x + 0.2}] [expr {$y + 1.25}]
            continue
        }

        # Run the strap up from the row below and join the emitter to it
        set strap [strap_x $index]
        set half [expr {[lindex $strap_widths $row] / 2.0}]
        rect metal2 [expr {$strap - $half}] $below [expr {$strap + $half}] [expr {$y + 0.2}]
        rect metal2 [expr {min($x, $strap)}] [expr {$y - 0.2}] [expr {max($x, $strap)}] [expr {$y + 0.2}]

        # Drop the base to its e2 track
        set track [middle $tracks $kind]
        via via1 metal1 metal2 [expr {$x - 0.8}] [expr {$y - 1.24}] [expr {$x + 0.8}] [expr {$y - 1.04}]
        rect metal2 [expr {$x - 0.2}] [expr {$track - 0.2}] [expr {$x + 0.2}] [expr {$y - 1.04}]
        via via2 metal2 metal3 [expr {$x - 0.2}] [expr {$track - 0.1}] [expr {$x + 0.2}] [expr {$track + 0.1}]

        # Jog the collector to the riser and run the riser up to the row above or the x bus
        set riser [riser_x $index]
        set half [expr {[lindex $riser_widths $row] / 2.0}]
        set riser_top [expr {$above eq "" ? [high $x_bus $kind] : $above}]
        rect metal1 [expr {$x - 0.925}] [expr {$y + 1.01}] [expr {$x + 0.925}] [expr {$y + 1.69}]
        via via1 metal1 metal2 [expr {$x - 0.8}] [expr {$y + 1.44}] [expr {$x + 0.8}] [expr {$y + 1.65}]
        rect metal2 [expr {min($x - 0.85, $riser - $half)}] [expr {$y + 1.435}] [expr {max($x + 0.85, $riser + $half)}] [expr {$y + 1.705}]
        rect metal2 [expr {$riser - $half}] [expr {$y + 1.435}] [expr {$riser + $half}] $riser_top
        if {$above eq ""} {
            set bus_mid [middle $x_bus $kind]
            vias 2 3 [expr {$riser - 0.31}] [expr {$bus_mid - 0.515}] [expr {$riser + 0.31}] [expr {$bus_mid + 0.515}]
        }
    }

    # Tie the row ends to their dummies
    twin_tie -53.5 [expr {$y - 0.39}]
    twin metal1 -53.36 [expr {$y - 0.3}] -49.1 [expr {$y + 0.3}]
}

# Tie each side's straps together
# The ties carry only the mismatch between columns, so they are 0.3 um lines. The
# sn tie runs on metal5, one layer further from the sp straps that cross it.
foreach kind {A B} {
    set y [dict get $emitter_tie $kind]
    set tap [dict get $emitter_tap $kind]
    set straps {}
    for {set index 0} {$index < 18} {incr index} {
        if {[lindex $unit_order $index] eq $kind} {
            lappend straps [strap_x $index]
        }
    }
    set top_layer [dict get {A 4 B 5} $kind]
    rect metal$top_layer [expr {[lindex $straps 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $straps end] + 0.15}] [expr {$y + 0.15}]
    foreach strap $straps {
        vias 2 [expr {$top_layer - 1}] [expr {$strap - 0.31}] [expr {$tap - 0.155}] [expr {$strap + 0.31}] [expr {$tap + 0.155}]
        rect metal$top_layer [expr {$strap - 0.15}] [expr {min($y, $tap)}] [expr {$strap + 0.15}] [expr {max($y, $tap)}]
    }
}

# Lay the e2 tracks and join the four levels of a side at its own row end
foreach {kind left right joint} {A -47.9 44.2 -47.7 B -44.2 47.9 47.7} {
    set bottom {}
    set upper {}
    foreach tracks $e2_tracks {
        rect metal3 $left [low $tracks $kind] $right [high $tracks $kind]
        lappend bottom [low $tracks $kind]
        lappend upper [high $tracks $kind]
    }
    rect metal3 [expr {$joint - 0.2}] [tcl::mathfunc::min {*}$bottom] [expr {$joint + 0.2}] [tcl::mathfunc::max {*}$upper]
}

# Lay the xp and xn buses on metal3 and metal4 between the CE and CB rows
# Up to 4.2 mA runs along xp between its bleed end and the CB unit at x = 8.7,
# so the two layers carry it together. Beyond that unit no more than 1.25 mA
# runs, so there xp drops to a 1.6 um metal4 line, and xn is the mirror image.
# The two buses lie 2.4 um apart to keep down their coupling, which limits the
# high-range bandwidth.
foreach {kind left right} {A -56.82 9.6 B -9.6 56.82} {
    foreach layer {metal3 metal4} {
        rect $layer $left [low $x_bus $kind] $right [high $x_bus $kind]
    }
}
foreach {kind left right} {A 9.6 42.6 B -42.6 -9.6} {
    rect metal4 $left [expr {[middle $x_bus $kind] - 0.8}] $right [expr {[middle $x_bus $kind] + 0.8}]
}

# CB row above the middle twelve columns, each unit under its own sixth of its side's load
# A side's load is six parallel rppd units, one over each CB unit, so every
# collector feeds its own unit straight up and no wire along the row carries DC.
# The order maps A onto B when mirrored, so the two sides' columns are mirror
# images and both ties span the same ten pitches.
# A collector's 1.5 mA rises through five Via1 cuts on its bar and five on a
# 2 um Metal1 extension above it, and a 2 um metal2 strip runs up to twelve Via1
# cuts at the unit's bottom head. The cuts on the bar halve what crosses the
# bar's edge. A wider extension would add 1.2 fF to cn and cp. The emitter strap
# covers the cell's emitter box, so the 1.5 mA leaves it on 2 um of metal2.
set cb_order {D A B A B B B A A A B A B D}
set tie [dict create A [list 5 [expr {$y_cb + 2.35}] -35.2] B [list 4 [expr {$y_unit + 0.25}] 35.2]]
for {set index 0} {$index < 14} {incr index} {
    set x [slot_x $index 14]
    set kind [lindex $cb_order $index]
    place npn13G2 $x $y_cb
    place core_load_unit [expr {$x - $load_w / 2}] $y_unit
    if {$kind eq "D"} {
        rect metal1 [expr {$x - 0.2}] [expr {$y_cb - 1.26}] [expr {$x + 0.2}] [expr {$y_cb + 1.25}]
        continue
    }

    # Drop the emitter to its x bus
    set bus_mid [middle $x_bus $kind]
    rect metal2 [expr {$x - 1.0}] [low $x_bus $kind] [expr {$x + 1.0}] [expr {$y_cb + 0.77}]
    vias 2 3 [expr {$x - 0.72}] [expr {$bus_mid - 0.515}] [expr {$x + 0.72}] [expr {$bus_mid + 0.515}]

    # Raise the collector to the bottom head of its load unit
    rect metal1 [expr {$x - 1.0}] [expr {$y_cb + 1.01}] [expr {$x + 1.0}] [expr {$y_cb + 1.7}]
    via via1 metal1 metal2 [expr {$x - 0.925}] [expr {$y_cb + 1.03}] [expr {$x + 0.925}] [expr {$y_cb + 1.65}]
    rect metal2 [expr {$x - 1.0}] [expr {$y_cb + 1.025}] [expr {$x + 1.0}] [expr {$y_unit + 0.28}]

    # Take both heads of the load unit through twelve cuts
    # One row of cuts sits on the head bar and one on each side of it, the inner
    # one over the end of the resistor body. The PCell's bar then passes on
    # only a third of the current each way.
    rect metal1 [expr {$x - 1.08}] [expr {$y_unit - 0.85}] [expr {$x + 1.08}] [expr {$y_unit + 0.28}]
    via via1 metal1 metal2 [expr {$x - 0.925}] [expr {$y_unit - 0.8}] [expr {$x + 0.925}] [expr {$y_unit + 0.23}]
    rect metal1 [expr {$x - 1.08}] [expr {$y_unit + $head}] [expr {$x + 1.08}] [expr {$y_unit + $head + 1.13}]
    vias 1 4 [expr {$x - 0.925}] [expr {$y_unit + $head + 0.05}] [expr {$x + 0.925}] [expr {$y_unit + $head + 1.08}]
    rect metal5 [expr {$x - 1.25}] [expr {$y_unit + $head}] [expr {$x + 1.25}] [expr {$y_unit + $head + 1.18}]
    rect via5 [expr {$x - 1.15}] [expr {$y_unit + $head + 0.46}] [expr {$x + 1.15}] [expr {$y_unit + $head + 1.08}]

    # Tap the collector for its side's tie
    set y [lindex [dict get $tie $kind] 1]
    if {$kind eq "A"} {
        vias 2 4 [expr {$x - 0.31}] [expr {$y - 0.1}] [expr {$x + 0.31}] [expr {$y + 0.1}]
    } else {
        vias 2 3 [expr {$x - 0.1}] [expr {$y_unit - 0.82}] [expr {$x + 0.1}] [expr {$y_unit - 0.2}]
        rect metal4 [expr {$x - 0.1}] [expr {$y_unit - 0.8}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Tie each side's six collectors together and lead them up to its pad
# The ties carry only the mismatch between units, so they are 0.2 um lines: cn on
# metal5 between the CB collectors and the unit heads, cp on metal4 just above
# the unit heads. Each rises at its own end of the row, 1.7 um beyond the vcc band.
foreach kind {A B} {
    lassign [dict get $tie $kind] layer y riser
    set xs {}
    for {set index 0} {$index < 14} {incr index} {
        if {[lindex $cb_order $index] eq $kind} {
            lappend xs [slot_x $index 14]
        }
    }
    rect metal$layer [expr {min([lindex $xs 0], $riser - 0.1)}] [expr {$y - 0.1}] [expr {max([lindex $xs end], $riser + 0.1)}] [expr {$y + 0.1}]
    if {$layer < 5} {
        via via4 metal4 metal5 [expr {$riser - 0.3}] [expr {$y - 0.1}] [expr {$riser + 0.3}] [expr {$y + 0.1}]
    }
    rect metal5 [expr {$riser - 0.1}] [expr {$y - 0.1}] [expr {$riser + 0.1}] [expr {$top - 0.3}]
}

# Run vcb along the CB bases, dummies included, and out under the bleed sink to the left edge
# The line is 0.44 um wide, because the twelve bases draw up to 0.11 mA at 125 C
# with the slow HBT models. The CB row sits 2.8 um above the height the contract
# pins were drawn for, so vcb and cmfb_ctl drop to their pins at the cell edges.
rect metal1 -69.5 [expr {$y_cb - 1.46}] 41.05 [expr {$y_cb - 1.02}]
vias 1 2 -69.4 [expr {$y_cb - 1.24}] -68.2 [expr {$y_cb - 1.04}]
rect metal3 -69.45 [expr {$y_side_pins - 1.64}] -68.15 [expr {$y_cb - 1.0}]

# Tie the CB row ends to the bleed ground
twin_tie -41.9 [expr {$y_cb - 0.39}]
twin metal1 -41.76 [expr {$y_cb - 0.3}] -41.26 [expr {$y_bleed + 6.2}]

# Bleed sinks beyond the CB row ends
# Odd strips are drains on xp or xn, even strips sources on gnd, and the gate bar
# lies below. Every strip takes Via1 along its length onto a 1.12 um metal2
# strip, because a strip carries up to 0.875 mA.
twin_place core_bleed $x_bleed $y_bleed
for {set strip 0} {$strip <= 8} {incr strip} {
    set x [expr {$x_bleed + 0.15 + 1.38 * $strip}]
    twin_vias 1 1 [expr {$x - 0.1}] [expr {$y_bleed + 0.2}] [expr {$x + 0.1}] [expr {$y_bleed + 3.3}]
    if {$strip % 2} {
        foreach {kind center} [list A $x B [expr {-$x}]] {
            set bus_mid [middle $x_bus $kind]
            rect metal2 [expr {$center - 0.56}] [low $x_bus $kind] [expr {$center + 0.56}] [expr {$y_bleed + 3.35}]
            vias 2 3 [expr {$center - 0.31}] [expr {$bus_mid - 0.515}] [expr {$center + 0.31}] [expr {$bus_mid + 0.515}]
        }
    } else {
        twin metal2 [expr {$x - 0.56}] [expr {$y_bleed + 0.15}] [expr {$x + 0.56}] [expr {$y_bleed + 4.0}]
    }
}

# Gang the bleed gates and join them to cmfb_ctl
# The run between the two sinks goes on metal5 below the x buses, to keep it
# away from the collectors.
twin poly [expr {$x_bleed + 0.34}] [expr {$y_bleed - 0.6}] [expr {$x_bleed + 11.0}] [expr {$y_bleed - 0.18}]
twin polycont [expr {$x_bleed + 0.34}] [expr {$y_bleed - 0.6}] [expr {$x_bleed + 11.0}] [expr {$y_bleed - 0.3}]
twin metal1 [expr {$x_bleed - 1.3}] [expr {$y_bleed - 0.6}] [expr {$x_bleed + 11.0}] [expr {$y_bleed - 0.3}]
twin_vias 1 3 [expr {$x_bleed - 1.2}] [expr {$y_bleed - 0.55}] [expr {$x_bleed - 0.4}] [expr {$y_bleed - 0.35}]
set y_cmfb [expr {$y_ce_top + 0.8}]
twin metal4 [expr {$x_bleed - 1.3}] $y_cmfb [expr {$x_bleed - 0.3}] [expr {$y_bleed + 0.9}]
twin metal4 [expr {$x_bleed - 1.3}] $y_cmfb -55.2 [expr {$y_cmfb + 0.4}]
twin_vias 4 4 -55.8 [expr {$y_cmfb + 0.1}] -55.18 [expr {$y_cmfb + 0.3}]
rect metal5 -55.8 $y_cmfb 55.8 [expr {$y_cmfb + 0.4}]
rect metal4 [expr {-$x_bleed + 0.3}] [expr {$y_bleed + 0.5}] 70 [expr {$y_bleed + 0.9}]
rect metal4 68.8 [expr {$y_side_pins + 0.18}] 70 [expr {$y_bleed + 0.9}]

# Collect the bleed sources on a ground plate over the sink and take it to the spine
# The plate is stacked up to metal5 over its whole area and is 4.6 um tall, which
# alone keeps the 3.5 mA of a sink under 0.8 mA/um on its way to the spine.
twin_tie [expr {$x_bleed - 1.7}] [expr {$y_bleed + 1.5}]
twin metal1 [expr {$x_bleed - 1.56}] [expr {$y_bleed + 1.59}] [expr {$x_bleed - 1.06}] [expr {$y_bleed + 3.9}]
twin metal1 -61.0 [expr {$y_bleed + 3.9}] -41.26 [expr {$y_bleed + 6.2}]
foreach layer {metal2 metal3 metal4} {
    twin $layer -61.0 [expr {$y_bleed + 3.9}] -46.0 [expr {$y_bleed + 8.5}]
}
twin metal5 -65.0 [expr {$y_bleed + 3.9}] -46.0 [expr {$y_bleed + 8.5}]
twin_vias 1 1 -60.9 [expr {$y_bleed + 4.0}] -46.1 [expr {$y_bleed + 6.1}]
twin_vias 2 4 -60.9 [expr {$y_bleed + 4.0}] -46.1 [expr {$y_bleed + 8.4}]

# Ra stacks, four stripes between dummies on each side
# Neighbouring stripes are mirror images that share a head, so the four stripes of
# a side need only five bars instead of eight: mp at both ends and in the middle,
# sp between. The mp bars meet a metal1 line at their inner ends, and the sp bars
# take a via stack each onto the sp link.
set ra_inner [expr {$x_ra + 12.38}]
foreach {y flipped} [list $y_ra 0 [expr {$y_ra + 4.56}] 1 [expr {$y_ra + 5.12}] 0 [expr {$y_ra + 9.68}] 1] {
    place core_ra $x_ra $y [expr {$flipped ? "v" : ""}]
    place core_ra [expr {-$x_ra}] $y [expr {$flipped ? 180 : "h"}]
}
set sp_bars [list [expr {$y_ra + 2.13}] [expr {$y_ra + 7.25}]]
set mp_bars [list [expr {$y_ra - 0.43}] [expr {$y_ra + 4.69}] [expr {$y_ra + 9.81}]]
set sp_link [strap_x 1]
foreach bar $sp_bars {
    twin_vias 1 3 [expr {$sp_link - 0.31}] [expr {$bar + 0.045}] [expr {$sp_link + 0.31}] [expr {$bar + 0.255}]
}
foreach bar $mp_bars {
    twin metal1 $ra_inner $bar [expr {$ra_inner + 0.6}] [expr {$bar + 0.3}]
}
set mp_bar [expr {$y_switch - 0.7}]
set mn_bar [expr {$y_switch + 5.6}]
twin metal1 [expr {$ra_inner + 0.3}] $mp_bar [expr {$ra_inner + 0.6}] [expr {[lindex $mp_bars end] + 0.3}]

# Place the Ra dummies, shorted, and ground the top one into the bus and the bottom one into the spine
set dummies [list [expr {$y_ra - 3.55}] [expr {$y_ra + 11.23}]]
foreach y $dummies {
    twin_place core_ra $x_ra $y
    twin metal1 [expr {$x_ra - 0.6}] [expr {$y - 0.43}] [expr {$x_ra - 0.3}] [expr {$y + 2.43}]
    foreach bar [list [expr {$y - 0.43}] [expr {$y + 2.13}]] {
        twin metal1 [expr {$x_ra - 0.6}] $bar [expr {$x_ra + 0.1}] [expr {$bar + 0.3}]
    }
}
lassign $dummies y_low y_high
twin metal1 [expr {$x_ra + 0.02}] [expr {$y_high + 2.13}] $ra_inner $y_bus
twin metal1 -60.6 [expr {$y_low + 1.89}] [expr {$x_ra - 0.3}] [expr {$y_low + 2.43}]
twin_vias 1 4 -60.5 [expr {$y_low + 1.99}] -57.6 [expr {$y_low + 2.33}]

# Link sp and sn down to their Ra stripes on metal4
# The sp link drops from its tie along the outer sp strap. The sn tie lies
# between the CE rows, so its link leaves the outermost sn strap under the sink
# row and jogs out to the mirror image of the sp link.
set y_jog [expr {$y_sink - 6.04}]
set sn_strap [strap_x 15]
rect metal4 [expr {$sp_link - 0.15}] [lindex $sp_bars 0] [expr {$sp_link + 0.15}] [expr {[dict get $emitter_tie A] + 0.15}]
vias 2 3 [expr {$sn_strap - 0.31}] [expr {$y_sink + 1.68}] [expr {$sn_strap + 0.31}] [expr {$y_sink + 1.99}]
rect metal4 [expr {$sn_strap - 0.15}] [expr {$y_jog - 0.15}] [expr {$sn_strap + 0.15}] [expr {$y_sink + 1.99}]
rect metal4 [expr {$sn_strap - 0.15}] [expr {$y_jog - 0.15}] [expr {0.15 - $sp_link}] [expr {$y_jog + 0.15}]
rect metal4 [expr {-0.15 - $sp_link}] [lindex $sp_bars 0] [expr {0.15 - $sp_link}] [expr {$y_jog + 0.15}]

# Switch on the axis, drains down to the mp bar and sources up to the mn bar
# The PCell keeps drain contacts in the lower half of each finger and source
# contacts in the upper half (layout/pcells.py), and no metal runs over the
# strips. The source strips cross the gate bar on metal1, so the gate bar is
# contacted at its left end only. The 0.2 um bars carry only the step current.
place core_switch -33.35 $y_switch
for {set strip 0} {$strip <= 80} {incr strip} {
    set x [expr {-33.2 + 0.83 * $strip}]
    if {$strip % 2} {
        rect metal1 [expr {$x - 0.08}] $mp_bar [expr {$x + 0.08}] [expr {$y_switch + 0.05}]
    } else {
        rect metal1 [expr {$x - 0.08}] [expr {$y_switch + 4.95}] [expr {$x + 0.08}] [expr {$mn_bar + 0.2}]
    }
}
rect metal1 [expr {$ra_inner + 0.3}] $mp_bar 32.45 [expr {$mp_bar + 0.2}]
rect metal1 -35.87 $mn_bar [expr {-$ra_inner - 0.3}] [expr {$mn_bar + 0.2}]

# Gang the switch gates and bring gain_high in from the left edge
# The gate bar is 0.2 um, which halves what the source strips see of it.
rect poly -34.2 [expr {$y_switch + 5.18}] 33.01 [expr {$y_switch + 5.38}]
rect poly -34.2 [expr {$y_switch + 4.1}] -33.64 [expr {$y_switch + 5.38}]
rect polycont -34.1 [expr {$y_switch + 4.2}] -33.74 [expr {$y_switch + 4.5}]
vias 1 2 -34.03 [expr {$y_switch + 4.245}] -33.82 [expr {$y_switch + 4.455}]
rect metal2 -34.13 [expr {$y_switch + 4.14}] -33.72 [expr {$y_switch + 4.56}]
rect metal3 -34.13 [expr {$y_switch + 4.14}] -33.72 [expr {$y_switch + 5.95}]
rect metal3 -70 [expr {$y_switch + 4.95}] -33.72 [expr {$y_switch + 5.95}]

# Place Rb upright between the switch and the p-side Ra stack
# Its left bar drops onto the mp bar and its right bar meets the mn bar.
place core_rb -38.0 [expr {$y_switch + 8.1}] 90
rect metal1 -38.43 [expr {$mp_bar + 0.15}] -38.13 [expr {$mp_bar + 0.78}]

# Tie the substrate beside the switch into the ground bus
twin_tie -35.3 [expr {$y_switch + 9.0}]
twin metal1 -35.16 [expr {$y_switch + 9.09}] -34.66 $y_bus

# Tie the substrate along the switch every 10 um, 2.5 um above its Activ, so
# that no part of its 66.7 um of N+ Activ lies more than 20 um from a tie (LU.b)
# The risers keep the ptap1 cell's 0.5 um Metal1 width, as they carry no DC.
set y_tie [expr {$y_switch + 7.5}]
place ptap1 -0.39 $y_tie
rect metal1 -0.25 [expr {$y_tie + 0.09}] 0.25 $y_bus
foreach x {-10.39 -20.39 -30.39} {
    twin_tie $x $y_tie
    twin metal1 [expr {$x + 0.14}] [expr {$y_tie + 0.09}] [expr {$x + 0.64}] $y_bus
}

# Ground bus under the sink resistors, joined to the spines at both sides
foreach layer {metal1 metal2 metal3} {
    rect $layer -65 $y_bus 65 [expr {$y_sink_r - 0.13}]
}
twin metal4 -65 $y_bus -57 [expr {$y_sink_r - 0.13}]
foreach y [list [expr {$y_bus + 0.1}] [expr {$y_bus + 1.3}] [expr {$y_bus + 2.5}]] {
    vias 1 2 -64.9 $y 64.9 [expr {$y + 0.6}]
    twin_vias 3 4 -64.9 $y -57.1 [expr {$y + 0.6}]
}

# Run the ground spines on metal5 from the contract pins up to the bleed plates, with a pad at each side
twin metal5 -65 3 -57 [expr {$y_bleed + 6.2}]
twin metal5 -70 8 -57 [expr {$y_sink_r - 0.13}]

# Feed the load units from a vcc band on TopMetal1 along the top edge
# The pad on metal5 spans the six middle units, which it feeds directly. The
# other six take up to 4.5 mA a side along the band, which the pad reaches
# through 33 TopVia1 cuts, its own and those of the units under it.
rect metal6 -33.4 [expr {$y_unit + $head + 0.14}] 33.4 $top
rect metal5 -16.0 [expr {$top - 1.04}] 16.0 $top
foreach x {-11.6 -5.8 0.0 5.8 11.6} {
    rect via5 [expr {$x - 1.15}] [expr {$top - 0.94}] [expr {$x + 1.15}] [expr {$top - 0.32}]
}

# Short the dummy load units and ground them from the CB row ties
twin metal1 -41.76 [expr {$y_bleed + 6.2}] -41.26 [expr {$y_unit + $head + 0.71}]
foreach bar [list [expr {$y_unit - 0.43}] [expr {$y_unit + $head + 0.41}]] {
    twin metal1 -41.76 $bar -38.4 [expr {$bar + 0.3}]
}

# Lead e2p and e2n from the contract pins to the tracks clear of the emitter ties
twin metal5 -21 0 -19 4
twin metal5 -24.0 3 -19 4
foreach {kind sign tracks} [list A -1 $e2_high B 1 $e2_low] {
    set track [middle $tracks $kind]
    set x [expr {23.5 * $sign}]
    rect metal5 [expr {$x - 0.5}] 3 [expr {$x + 0.5}] [expr {$track + 0.3}]
    vias 3 4 [expr {$x - 0.31}] [expr {$track - 0.1}] [expr {$x + 0.31}] [expr {$track + 0.1}]
}

# Carry vcc from its contract pin to the band on TopMetal1
# The contract strap is only 2 um wide, so the top level feeds vcc through the top pad.
# Between the two middle collectors the spine drops to a 1 um metal3 line, to
# keep it off cn and cp. It carries only the small difference between the vcc
# pieces, which its single TopVia1 cuts limit to 0.56 mA.
rect metal5 -1 0 1 4
rect metal6 -1 0.5 1 [expr {$y_cb + 0.65}]
vias 3 4 -0.31 [expr {$y_cb - 0.31}] 0.31 [expr {$y_cb + 0.31}]
rect metal5 -0.41 [expr {$y_cb - 0.41}] 0.41 [expr {$y_cb + 0.41}]
rect via5 -0.31 [expr {$y_cb - 0.31}] 0.31 [expr {$y_cb + 0.31}]
rect metal3 -0.5 [expr {$y_cb - 0.31}] 0.5 [expr {$y_unit + 2.92}]
vias 3 4 -0.31 [expr {$y_unit + 2.3}] 0.31 [expr {$y_unit + 2.92}]
rect metal5 -0.41 [expr {$y_unit + 2.2}] 0.41 [expr {$y_unit + 3.02}]
rect via5 -0.31 [expr {$y_unit + 2.3}] 0.31 [expr {$y_unit + 2.92}]
rect metal6 -1 [expr {$y_unit + 1.98}] 1 [expr {$y_unit + $head + 0.14}]
rect via5 -0.36 0.9 0.36 3.2

# Label the contract pins and the pads
pin e2p metal5 -21 0 -19 3
pin e2n metal5 19 0 21 3
pin vcc metal5 -1 0 1 3
pin gnd metal5 -61 0 -59 3
pin gnd metal5 59 0 61 3
pin cn metal5 -35.5 [expr {$top - 0.6}] -34.9 $top
pin cp metal5 34.9 [expr {$top - 0.6}] 35.5 $top
pin vcc metal5 -16.0 [expr {$top - 1.04}] 16.0 $top
pin bias_ce metal3 -70 [expr {$y_sink - 1.64}] -68.8 [expr {$y_sink - 0.64}]
pin gain_high metal3 -70 [expr {$y_switch + 4.95}] -68.8 [expr {$y_switch + 5.95}]
pin vcb metal3 -70 [expr {$y_side_pins - 1.64}] -68.8 [expr {$y_side_pins - 0.64}]
pin gnd metal5 -70 8 -68.8 [expr {$y_sink_r - 0.13}]
pin gnd metal5 68.8 8 70 [expr {$y_sink_r - 0.13}]
pin cmfb_ctl metal4 68.8 [expr {$y_side_pins + 0.18}] 70 [expr {$y_side_pins + 1.38}]

# Write the layout
select top cell
expand
gds write $root/build/layout/core_cascode.gds
puts "wrote $root/build/layout/core_cascode.gds"
puts [format "core_cascode: top edge at %.2f um" $top]
quit -noprompt

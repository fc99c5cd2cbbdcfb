# Follower ladder of the core

set kit $env(PDK_ROOT)/ihp-sg13g2
set root [file dirname [file dirname [file normalize [info script]]]]
set pitch_x 5.8

# Row origins at the 6.21 um pitch, and the top edge
set row_y {}
for {set row 0} {$row < 10} {incr row} {
    lappend row_y [expr {14.5 + 6.21 * $row}]
}
set top [expr {[lindex $row_y end] + 9.87}]

# TopMetal1 emitter bands between the two rows of a pair, one for each side
# The bands are drawn at TopMetal1's minimum width, which is ample for the
# 3.8 mA at their ends and keeps their capacitance to the planes down.
set row_pitch [expr {[lindex $row_y 1] - [lindex $row_y 0]}]
set band_low 1.3
set band_high [expr {$row_pitch - $band_low}]
set band_half 0.82
set islands {}

# Sink placement, n side (the p side is its mirror image)
set sink_y 3.5
set finger_w 4.5
set ef1_x 3.0
set ef2_x 25.4
set tap_y 5.4
set bias_y 8.3

# TopMetal1 over the sinks
set plate_bottom 3.38
set plate_top 8.12
set lane_bottom 9.8
set lane_top 11.8

# Side channel, n side
set base_join 54.6
set e1_column 53.5
set e1_x 56.0
set e2_column 57.5
set gnd_x 60.0
set vcc_x 66.0
set inp_y 15.3

# Supply planes on metal5
set plane_bottom 8.2
set vcc_top [expr {[lindex $row_y 5] + 3.7}]
set rail_bottom [expr {$vcc_top + 0.6}]
set plane_top [expr {$top - 1.1}]

# Paint one rectangle in um, corners in any order
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a rectangle and its mirror image about x = 0
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# Paint a via bar with its metals
# Magic's via box holds the cuts with 5 nm to spare, so both metals are grown by
# 5 nm across the bar and 50 nm along it to meet Vn.c and Vn.c1.
proc via {cut lower upper x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    lassign [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] y1 y2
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

# Paint a via bar and its mirror image
proc via_pair {cut lower upper x1 y1 x2 y2} {
    via $cut $lower $upper $x1 $y1 $x2 $y2
    via $cut $lower $upper [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# Stack vias from one metal to another on one box
proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level metal$level metal[expr {$level + 1}] $x1 $y1 $x2 $y2
    }
}

# Stack vias on a box and on its mirror image
proc stack_pair {from to x1 y1 x2 y2} {
    stack $from $to $x1 $y1 $x2 $y2
    stack $from $to [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# Open the metal5 planes round a via box before a stack passes through
# The 0.3 um margin clears Mn.e beside the grown metal5 of the stack.
proc hole {x1 y1 x2 y2} {
    box [format %.3fum [expr {$x1 - 0.35}]] [format %.3fum [expr {$y1 - 0.31}]] \
        [format %.3fum [expr {$x2 + 0.35}]] [format %.3fum [expr {$y2 + 0.31}]]
    erase metal5
}

# Place a cell with its origin at x y
proc place {cell x y {orientation ""}} {
    set x [format %.3f $x]
    set y [format %.3f $y]
    box ${x}um ${y}um ${x}um ${y}um
    if {$orientation eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
}

# Label a net on painted metal
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Draw one row of units centred on the axis, D for a dummy
# Flip is 1 for a row with its collectors up and -1 for one turned over. The
# tracks argument gives each kind's base track on the base side of the units,
# and the risers argument the height of its emitter band above the row origin
# and the riser's offset in x. The reach argument gives how far the base
# tracks run on their own side, and on the far side they stop just past the
# last unit. The TopMetal1 stacks are only listed here, and are drawn once every
# row has opened its holes in metal5.
proc unit_row {y flip kinds tracks risers reach base_via} {
    global pitch_x gnd_x islands
    set count [llength $kinds]
    set first [expr {-($count - 1) * $pitch_x / 2}]
    set last [expr {-$first}]
    set far [expr {$last - $pitch_x + 0.6}]

    # Place the units, mirrored left of the axis
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$first + $index * $pitch_x}]
        if {$flip > 0} {
            place npn13G2 $x $y [expr {$x < 0 ? "h" : ""}]
        } else {
            place npn13G2 $x $y [expr {$x < 0 ? "180" : "v"}]
        }
    }

    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$first + $index * $pitch_x}]
        set kind [lindex $kinds $index]

        # Give each unit its own collector bar, fed from metal5 at both ends
        # The bars stop 0.24 um apart at every seam, because one bar along the
        # whole row would run beside the plane and take a share of its current.
        set left [expr {$index == 0 ? $x - 0.925 : $x - $pitch_x / 2 + 0.12}]
        set right [expr {$index == $count - 1 ? $x + 0.925 : $x + $pitch_x / 2 - 0.12}]
        rect metal1 $left [expr {$y + $flip * 1.01}] $right [expr {$y + $flip * 2.4}]
        if {$index > 0} {
            stack 1 5 [expr {$left + 0.05}] [expr {$y + $flip * 1.1}] [expr {$left + 0.85}] [expr {$y + $flip * 1.72}]
        }
        if {$index < $count - 1} {
            stack 1 5 [expr {$right - 0.85}] [expr {$y + $flip * 1.1}] [expr {$right - 0.05}] [expr {$y + $flip * 1.72}]
        }

        # Short the dummies to the collector bar
        if {$kind eq "D"} {
            rect metal1 [expr {$x - 0.2}] [expr {$y - $flip * 1.26}] [expr {$x + 0.2}] [expr {$y + $flip * 1.25}]
            continue
        }

        # Drop the base to its metal3 track
        set base [expr {$y - $flip * [dict get $tracks $kind]}]
        via via1 metal1 metal2 [expr {$x - 0.8}] [expr {$y - $flip * 1.24}] [expr {$x + 0.8}] [expr {$y - $flip * 1.04}]
        rect metal2 [expr {$x - 0.25}] [expr {$base - $flip * 0.15}] [expr {$x + 0.25}] [expr {$y - $flip * 1.04}]
        via via2 metal2 metal3 [expr {$x - 0.2}] [expr {$base - 0.1}] [expr {$x + 0.2}] [expr {$base + 0.1}]

        # Lift the emitter to metal4 and run it to its band
        # A riser that crosses the other band moves 0.9 um aside, so that it
        # clears the riser coming the other way from the next row.
        lassign [dict get $risers $kind] rise shift
        set band [expr {$y + $rise}]
        set x_riser [expr {$x + $shift}]
        stack 2 4 [expr {$x - 0.73}] [expr {$y - 0.31}] [expr {$x + 0.73}] [expr {$y + 0.31}]
        rect metal4 [expr {$x_riser - 0.5}] [expr {min($y, $band)}] [expr {$x_riser + 0.5}] [expr {max($y, $band)}]
        lappend islands [list [expr {$x_riser - 0.73}] [expr {$band - 0.31}] [expr {$x_riser + 0.73}] [expr {$band + 0.31}]]
    }

    # Lay the base tracks, side A leaving on the left and side B on the right
    foreach kind {A B} sign {-1 1} {
        set base [expr {$y - $flip * [dict get $tracks $kind]}]
        set x1 [expr {$sign < 0 ? -$reach : -$far}]
        set x2 [expr {$sign < 0 ? $far : $reach}]
        rect metal3 $x1 [expr {$base - 0.15}] $x2 [expr {$base + 0.15}]

        # Join the base tracks to the side channel
        if {$base_via ne ""} {
            set x [expr {$sign * $base_via}]
            via via2 metal2 metal3 [expr {$x - 0.2}] [expr {$base - 0.1}] [expr {$x + 0.2}] [expr {$base + 0.1}]
        }
    }

    # Tie the substrate at both ends and run the ties to the ground verticals
    place ptap1 [expr {$first - 4.2}] [expr {$y - 0.39}]
    place ptap1 [expr {$last + 4.2}] [expr {$y - 0.39}] h
    pair metal1 [expr {$last + 3.56}] [expr {$y - 0.3}] [expr {$gnd_x - 0.5}] [expr {$y + 0.3}]
}

# Lay the two emitter bands of a pair of rows, side A's from the left
# The order argument names the kind of the lower band first. Each band stops
# 2.5 um past the last unit on the far side, which clears the TopVia1 of a
# riser moved aside and keeps both sides' TopMetal1 equal.
proc bands {y column count order} {
    global band_low band_high band_half pitch_x
    set far [expr {($count - 3) * $pitch_x / 2 + 2.5}]
    foreach rise [list $band_low $band_high] kind $order {
        set sign [expr {$kind eq "A" ? -1 : 1}]
        set band [expr {$y + $rise}]
        set x1 [expr {$sign < 0 ? -$column : -$far}]
        set x2 [expr {$sign < 0 ? $far : $column}]
        rect metal6 $x1 [expr {$band - $band_half}] $x2 [expr {$band + $band_half}]
    }
}

# Draw a pair of nmosHV sinks with every drain stacked up to TopMetal1
proc sink_pair {cell x fingers} {
    global sink_y finger_w
    place $cell $x $sink_y
    place $cell [expr {-$x}] $sink_y h
    set top [expr {$sink_y + $finger_w}]

    # Widen every strip and stack it
    # Odd strips are drains and rise through a via stack to the TopMetal1 plate.
    # Even strips are sources and fall to the ground sheets on metal2 and
    # metal3, which gives the larger source area of the schematic. The drain
    # stack is narrow on metal2 to metal4 to keep its capacitance to the
    # sources down, and all vias below TopVia1 take one column, because two on
    # every strip make one array across the sink that breaks V1.b1.
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set center [expr {$x + 0.15 + 0.88 * $strip}]
        set x1 [expr {$center - 0.315}]
        set x2 [expr {$center + 0.315}]
        set cut_x1 [expr {$center - 0.31}]
        set cut_x2 [expr {$center + 0.31}]
        set cut_y1 [expr {$sink_y + 0.2}]
        set cut_y2 [expr {$top - 0.2}]
        pair metal1 $x1 $sink_y $x2 $top
        if {$strip % 2} {
            foreach layer {metal2 metal3 metal4} {
                pair $layer [expr {$center - 0.2}] [expr {$cut_y1 - 0.05}] [expr {$center + 0.2}] [expr {$cut_y2 + 0.05}]
            }
            stack_pair 1 5 [expr {$center - 0.1}] $cut_y1 [expr {$center + 0.1}] $cut_y2
            stack_pair 5 6 $cut_x1 $cut_y1 $cut_x2 $cut_y2
        } else {
            foreach layer {metal2 metal3} {
                pair $layer $x1 3.0 $x2 [expr {$top - 0.15}]
            }
            stack_pair 1 3 [expr {$center - 0.1}] $cut_y1 [expr {$center + 0.1}] $cut_y2
        }
    }

    # Gang the gates with a poly bar under the bias_f bar
    # The contacts stop 0.1 um short of the bar's ends, because cuts at the very
    # end break Cnt.d.
    set x1 [expr {$x + 0.34}]
    set x2 [expr {$x + 0.34 + 0.88 * ($fingers - 1) + 0.5}]
    pair poly $x1 [expr {$top + 0.18}] $x2 [expr {$top + 0.6}]
    pair polycont [expr {$x1 + 0.1}] [expr {$top + 0.3}] [expr {$x2 - 0.1}] [expr {$top + 0.6}]
}

# Read the kit's cells and the PCells as they are
gds readonly true
gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
foreach cell {core_ef1_sink core_ef2_sink} {
    gds read $root/build/layout/pcells/$cell.gds
}

load core_ladder -force
snap internal

# Spread vcc over the EF1 rows and rail over the EF2 rows
# The planes go down first, so that every stack to TopMetal1 can open its own
# hole before it is painted.
rect metal5 -70 $plane_bottom 70 $vcc_top
rect metal5 -70 $rail_bottom 70 $plane_top

# Split the vcc plane between the first and second pair of EF1 rows
# Metal5 wider than 30 um both ways needs slits (Slt.c.M5). The gap keeps both
# parts of the plane under that and crosses no via, and the side pads join them.
set split [expr {[lindex $row_y 1] + 3.7}]
box -67um [format %.3fum $split] 67um [format %.3fum [expr {$split + 0.6}]]
erase metal5

# Clear the rail plane round the contract pins and the e2 drops
box -2.0um [expr {$top - 5.7}]um 2.0um ${plane_top}um
erase metal5
foreach sign {-1 1} {
    foreach {x1 x2} {18.3 21.7 56.8 61.7} {
        set left [expr {$sign > 0 ? $x1 : -$x2}]
        set right [expr {$sign > 0 ? $x2 : -$x1}]
        box ${left}um [expr {$top - 2.9}]um ${right}um ${plane_top}um
        erase metal5
    }
}

# Draw the sinks, EF1 next to the axis and EF2 outside
# EF2's plate runs straight out to its vertical, and EF1's plate leaves in a
# lane above it, so that e2's vertical stays outside e1's as the rows need.
# TopMetal1 space is 1.64 um, which sets the plate and lane heights.
sink_pair core_ef1_sink $ef1_x 20
sink_pair core_ef2_sink $ef2_x 16
pair metal6 $ef1_x $plate_bottom [expr {$ef1_x + 17.9}] $plate_top
pair metal6 [expr {$ef1_x + 15.9}] $plate_bottom [expr {$ef1_x + 17.9}] $lane_top
pair metal6 [expr {$ef1_x + 15.9}] $lane_bottom [expr {$e1_column + 1}] $lane_top
pair metal6 $ef2_x $plate_bottom [expr {$e2_column + 1}] $plate_top

# Join all four gates on one metal1 bar
set gate_end [expr {$ef2_x + 0.34 + 0.88 * 15 + 0.5}]
rect metal1 -$gate_end $bias_y $gate_end [expr {$bias_y + 0.3}]

# Tie the substrate beside every sink
place ptap1 -0.39 $tap_y
foreach x [list [expr {$ef1_x + 19.0}] [expr {$ef2_x + 16.3}]] {
    place ptap1 $x $tap_y
    place ptap1 [expr {-$x}] $tap_y h
    pair metal1 [expr {$x + 0.14}] 2.6 [expr {$x + 0.64}] [expr {$tap_y + 0.69}]
    via_pair via1 metal1 metal2 [expr {$x + 0.19}] 2.7 [expr {$x + 0.59}] 2.9
}
rect metal1 -0.25 2.6 0.25 [expr {$tap_y + 0.69}]
via via1 metal1 metal2 -0.2 2.7 0.2 2.9

# Lay the ground sheets along the bottom
# The sheets hold each side's sink current even when the sheet is fed only at
# its ends. Metal1 stays out, because it reaches its limit at a lower voltage
# drop than the other metals and would carry more than its share. Metal4 leaves
# a gap for bias_f.
rect metal2 -61 0 61 3.2
rect metal3 -61 0 61 3.2
pair metal4 1.5 0 61 3.2
rect metal5 -61 0 61 3.2
rect metal6 -61 0 61 1.64
foreach y {0.3 0.9 1.5 2.1 2.7} {
    via via2 metal2 metal3 -60.8 $y 60.8 [expr {$y + 0.2}]
}
foreach y {1.2 1.8 2.4} {
    stack_pair 3 5 1.8 $y 60.8 [expr {$y + 0.2}]
}
via via5 metal5 metal6 -60.5 0.35 60.5 0.97

# Units of each stage from the bottom row up, in pairs of rows that face their bands
# Every row holds as many A units as B units. The rows of 12 and 16 read the
# same backwards, so each of them has both centroids on the axis. A row of 14
# puts side A's centroid 0.41 um left of the axis and the row above it puts it
# as far right, so the pair balances exactly.
set ef1_rows {
    {D A B B A A B B A A B B A D}
    {D B A A B B A A B B A A B D}
    {D A B B A A B B A A B B A D}
    {D B A A B B A A B B A A B D}
    {D A B B A A B B A A B B A D}
    {D B A A B B A A B B A A B D}
}
set ef2_rows {
    {D A B B A A B B A A B B A A B B A D}
    {D B A A B B A A B B A A B B A A B D}
    {D A B B A A B B A A B B A A B D}
    {D B A A B B A A B B A A B B A D}
}

# Base tracks by kind
# The lower row of each pair is turned over, so both rows face their bands
# with their bases and the two sides' bands see the same surroundings.
# Alternate rows swap the base tracks, so both sides run equal lengths. The four
# tracks between a pair of rows are spread as far apart as the base vias allow,
# because p and n tracks run side by side along the whole row.
set lower_tracks {A 1.14 B 2.45}
set upper_tracks {A 2.45 B 1.14}

# Draw the pairs of rows of one stage from a given row up
# The lows argument gives, pair by pair, the kind whose band lies lower.
proc stage {rows row reach base_via column lows} {
    global row_y row_pitch band_low band_high lower_tracks upper_tracks
    foreach {lower upper} $rows low $lows {
        set high [expr {$low eq "A" ? "B" : "A"}]
        set order [list $low $high]
        set lower_risers [list $low [list $band_low 0] $high [list $band_high -0.9]]
        set upper_risers [list $low [list [expr {$band_low - $row_pitch}] 0.9] $high [list [expr {$band_high - $row_pitch}] 0]]
        set y [lindex $row_y $row]
        unit_row $y -1 $lower $lower_tracks $lower_risers $reach $base_via
        unit_row [lindex $row_y [expr {$row + 1}]] 1 $upper $upper_tracks $upper_risers $reach $base_via
        bands $y $column [llength $lower] $order
        incr row 2
    }
}

# Draw EF1 in rows 0 to 5 and EF2 in rows 6 to 9
# Bands that face each other across two pairs belong to one side, and the top
# EF1 band (e1n) faces the bottom EF2 band (e2n), which keeps p and n apart. The
# two EF2 pairs share one order, so that the outer EF2 bands belong to different
# sides. The EF2 bases land straight on the thin e1 verticals, so each side's
# base tracks stop short of the other side's vertical.
set e1_edge [expr {$e1_x + 0.5}]
set e1_outer [expr {$e1_column + 1}]
set e2_outer [expr {$e2_column + 1}]
stage $ef1_rows 0 [expr {$base_join + 0.25}] $base_join $e1_outer {A B A}
stage $ef2_rows 6 $e1_edge "" $e2_outer {B B}

# Stack every emitter up to its band through a hole in the supply plane
foreach island $islands {
    hole {*}$island
}
foreach island $islands {
    stack 4 6 {*}$island
}

# Run the TopMetal1 verticals up the side channel
set e1_top [expr {[lindex $row_y 4] + $band_high + 1.8}]
pair metal6 [expr {$e1_column - 1}] $lane_bottom $e1_outer $e1_top
pair metal6 [expr {$e2_column - 1}] $plate_bottom $e2_outer [expr {$top - 1.0}]

# Run the base join and the ground verticals
pair metal2 [expr {$base_join - 0.2}] [expr {$inp_y - 0.3}] [expr {$base_join + 0.2}] [expr {[lindex $row_y 5] - 1.0}]
pair metal1 [expr {$gnd_x - 1}] 0 [expr {$gnd_x + 1}] [expr {$top - 1.2}]
via_pair via1 metal1 metal2 [expr {$gnd_x - 0.8}] 0.3 [expr {$gnd_x + 0.8}] 0.5

# Drop e1 from the top of its vertical to the thin metal3 vertical of the EF2 bases
# The drop is the only joint between the two, so the metal3 carries base
# current alone. It sits above the last EF1 band, which keeps the metal3 out
# of the EF1 rows.
set drop [expr {$e1_top - 0.7}]
set drop_y1 [expr {$drop - 0.31}]
set drop_y2 [expr {$drop + 0.31}]
foreach sign {-1 1} {
    set x [expr {$sign * $e1_column}]
    hole [expr {$x - 0.31}] $drop_y1 [expr {$x + 0.31}] $drop_y2
}
stack_pair 3 6 [expr {$e1_column - 0.31}] $drop_y1 [expr {$e1_column + 0.31}] $drop_y2
pair metal3 [expr {$e1_column - 0.31}] $drop_y1 $e1_edge $drop_y2
pair metal3 [expr {$e1_x - 0.5}] $drop_y1 $e1_edge [lindex $row_y end]

# Bring inp and inn in from the side edges
pair metal2 [expr {$base_join - 0.2}] [expr {$inp_y - 0.3}] 69.8 [expr {$inp_y + 0.3}]
via_pair via2 metal2 metal3 68.4 [expr {$inp_y - 0.1}] 69.6 [expr {$inp_y + 0.1}]

# Take bias_f down to the bottom edge on metal4
stack 1 4 -0.8 [expr {$bias_y + 0.05}] 0.8 [expr {$bias_y + 0.25}]
rect metal4 -1 0 1 [expr {$bias_y + 0.3}]

# Join the vcc pin to the vcc plane round the rail plane on metal4
rect metal4 [expr {-$vcc_x - 1}] [expr {$top - 4.2}] [expr {$vcc_x + 1}] [expr {$top - 3.0}]
pair metal4 [expr {$vcc_x - 1}] [expr {$vcc_top - 1.8}] [expr {$vcc_x + 1}] [expr {$top - 3.0}]
via_pair via4 metal4 metal5 [expr {$vcc_x - 0.8}] [expr {$vcc_top - 1.6}] [expr {$vcc_x + 0.8}] [expr {$vcc_top - 0.4}]
via via4 metal4 metal5 -0.8 [expr {$top - 4.1}] 0.8 [expr {$top - 3.1}]

# Take e2 from the top of its vertical to its pin on metal4
stack_pair 4 6 [expr {$e2_column - 0.31}] [expr {$top - 2.01}] [expr {$e2_column + 0.31}] [expr {$top - 1.39}]
pair metal4 19 [expr {$top - 2.2}] [expr {$e2_column + 0.36}] [expr {$top - 1.2}]
via_pair via4 metal4 metal5 19.2 [expr {$top - 2.0}] 20.8 [expr {$top - 1.4}]

# Turn gnd up into its pins
foreach sign {-1 1} {
    set x [expr {$sign * $gnd_x}]
    stack 1 5 [expr {$x - 0.8}] [expr {$top - 2.1}] [expr {$x + 0.8}] [expr {$top - 1.3}]
}

# Label the contract pins
pin e2p metal5 -21 [expr {$top - 2.2}] -19 $top
pin e2n metal5 19 [expr {$top - 2.2}] 21 $top
pin vcc metal5 -1 [expr {$top - 5}] 1 $top
pin gnd metal5 -61 [expr {$top - 2.2}] -59 $top
pin gnd metal5 59 [expr {$top - 2.2}] 61 $top

# Label the edge pads
pin inp metal3 -70 [expr {$inp_y - 0.5}] -68 [expr {$inp_y + 0.5}]
pin inn metal3 68 [expr {$inp_y - 0.5}] 70 [expr {$inp_y + 0.5}]
pin vcc metal5 -70 $plane_bottom -68 $vcc_top
pin vcc metal5 68 $plane_bottom 70 $vcc_top
pin rail metal5 -70 $rail_bottom -68 $plane_top
pin rail metal5 68 $rail_bottom 70 $plane_top
pin bias_f metal4 -1 0 1 1
pin gnd metal3 -61 0 61 3.2

# Write the layout
select top cell
expand
gds write $root/build/layout/core_ladder.gds
puts "wrote $root/build/layout/core_ladder.gds"
quit -noprompt

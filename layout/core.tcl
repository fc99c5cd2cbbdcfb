# Ladder and cascode core

set root [file dirname [file dirname [file normalize [info script]]]]
set ladder_top 80.26
set cascode_y 84.26

# Paint one rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Label a port on painted metal
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Read both halves, whose GDS carry their kit cells and PCells
gds readonly true
gds read $root/build/layout/core_ladder.gds
gds read $root/build/layout/core_cascode.gds
load core -force
snap internal

# Place the ladder below the cascode
box 0um 0um 0um 0um
getcell core_ladder child 0 0
box 0um ${cascode_y}um 0um ${cascode_y}um
getcell core_cascode child 0 0

# Join the halves across the gap on metal5
foreach {x1 x2} {-21 -19 19 21 -1 1 -61 -59 59 61} {
    rect metal5 $x1 [expr {$ladder_top - 1}] $x2 [expr {$cascode_y + 1}]
}

# Ports of the ladder
pin inp metal3 -70 14.8 -68 15.8
pin inn metal3 68 14.8 70 15.8
pin bias_f metal4 -1 0 1 1
pin rail metal5 -70 49.85 -68 79.16
pin rail metal5 68 49.85 70 79.16
pin vcc metal5 -70 8.2 -68 49.25
pin vcc metal5 68 8.2 70 49.25
pin gnd metal3 -61 0 61 3.2

# Ports of the cascode
set y $cascode_y
pin cn metal5 -35.5 [expr {$y + 88.34}] -34.9 [expr {$y + 88.94}]
pin cp metal5 34.9 [expr {$y + 88.34}] 35.5 [expr {$y + 88.94}]
pin vcc metal5 -16.0 [expr {$y + 87.90}] 16.0 [expr {$y + 88.94}]
pin vcb metal3 -70 [expr {$y + 71.44}] -68.15 [expr {$y + 72.44}]
pin bias_ce metal3 -70 [expr {$y + 38.4}] -45.95 [expr {$y + 39.4}]
pin gain_high metal3 -70 [expr {$y + 12.95}] -33.72 [expr {$y + 13.95}]
pin cmfb_ctl metal4 68.8 [expr {$y + 73.26}] 70 [expr {$y + 74.46}]
pin gnd metal5 -70 [expr {$y + 8}] -57 [expr {$y + 26.5}]
pin gnd metal5 57 [expr {$y + 8}] 70 [expr {$y + 26.5}]

# Name the sink emitters as the schematic does, so that benches can probe them
# The straps sit in the cascode's sink row at its 5.8 um unit pitch.
set count {A 0 B 0}
set index 0
foreach kind {D A B B A A B B A A B B A A B B A D} {
    if {$kind ne "D"} {
        set x [expr {($index - 8.5) * 5.8}]
        set net [dict get {A tp B tn} $kind]
        rect metal2 [expr {$x - 0.7}] [expr {$y + 31.13}] [expr {$x + 0.7}] [expr {$y + 31.33}]
        label "$net\[[dict get $count $kind]\]" c metal2
        dict incr count $kind
    }
    incr index
}

# Write the layout
select top cell
expand
gds write $root/build/layout/core.gds
puts "wrote $root/build/layout/core.gds"
quit -noprompt

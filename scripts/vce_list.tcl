#!/usr/bin/env tclsh
# Collector-emitter measurement list

set root [file normalize [file join [file dirname [info script]] ..]]
set target [file join $root benches meas vce.inc]

# Name each npn13G2 group by its collector and emitter nets
set groups {}
foreach {side output} {p cn n cp} {
    lappend groups ef1$side vcc xdut.xcore.e1$side
    lappend groups ef2$side xdut.rail xdut.xcore.e2$side
    lappend groups ce$side xdut.xcore.x$side xdut.xcore.s$side
    lappend groups cb$side xdut.$output xdut.xcore.x$side
    for {set unit 0} {$unit < 8} {incr unit} {
        lappend groups sink$side$unit xdut.xcore.s$side "xdut.xcore.t$side\[$unit\]"
    }
    lappend groups buffer$side xdut.rail out$side
}
lappend groups rail vcc xdut.rail
lappend groups widlar_a xdut.xbias.na 0
lappend groups widlar_b xdut.xbias.nc xdut.xbias.nw
lappend groups reference xdut.bias_ce xdut.xbias.nr

# Write one maximum a group, then fold them pairwise
set lines [list "* largest collector-emitter voltage of every npn13G2 group" \
    "* Written by scripts/vce_list.tcl; edit that script, not this file." ""]
set names {}
set saved {}
foreach {name collector emitter} $groups {
    set low [expr {$emitter eq "0" ? "0" : "v($emitter)"}]
    lappend lines ".meas tran vce_$name max par('v($collector)-$low')"
    lappend names vce_$name
    foreach node [list $collector $emitter] {
        if {$node ne "0" && $node ni $saved} {
            lappend saved $node
        }
    }
}
lappend lines "" "* Fold the groups pairwise with max(a, b) = (a + b + |a - b|)/2."
set folded [lindex $names 0]
set count [llength $names]
for {set index 1} {$index < $count} {incr index} {
    set next [lindex $names $index]
    set result [expr {$index == $count - 1 ? "vce_max_v" : "vce_upto$index"}]
    lappend lines ".meas tran $result param='($folded+$next+abs($folded-$next))/2'"
    set folded $result
}

# Report the least headroom of the cascode pair
lappend lines "" "* smallest collector-emitter voltage of the CE and CB pairs"
foreach {name collector emitter} $groups {
    if {[regexp {^c[eb][pn]$} $name]} {
        lappend lines ".meas tran vce_least_$name min par('v($collector)-v($emitter)')"
    }
}

# Keep only the nodes the measurements read
lappend lines "" ".save [join [lmap node $saved {string cat v( $node )}]]"

set handle [open $target w]
puts $handle [join $lines \n]
close $handle
puts "vce_list: wrote [llength $names] groups to $target"

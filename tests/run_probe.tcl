#!/usr/bin/env tclsh
# Follower probe tests

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join benches probe.tcl]
set cases [file join tests cases probe]

source [file join tests report.tcl]

proc lines {path} {
    set handle [open $path]
    set text [read -nonewline $handle]
    close $handle
    return [split $text \n]
}

# Rewrite known netlists
set status [catch {probe::core [lines [file join $cases known.spice]]} result]
if {$status} {
    report core_known 0 $result
} else {
    lassign $result units rewritten
    set wanted [lines [file join $cases known.expected]]
    report core_known [expr {$units == 2 && $rewritten eq $wanted}] "$units units, got:\n[join $rewritten \n]"
}

set status [catch {probe::top [lines [file join $cases top_known.spice]]} result]
set wanted [lines [file join $cases top_known.expected]]
report top_known [expr {!$status && $result eq $wanted}] $result

# Refuse netlists the probe cannot place
foreach {name proc} {crossed core no_ef2 core no_core core no_ends core top_swapped top} {
    set status [catch {probe::$proc [lines [file join $cases $name.spice]]} result]
    report $name $status "rewrote it without an error"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

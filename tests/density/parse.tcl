#!/usr/bin/env tclsh
# density log parser tests

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases density]
source [file join $root studies density sweep.tcl]

set failures 0

proc report {name passed detail} {
    global failures
    if {$passed} {
        puts "pass  $name"
    } else {
        puts "FAIL  $name: $detail"
        incr failures
    }
}

# read the known typical log
set rows [density::parse_log [file join $cases typical.log]]
report "typical: nine rows" [expr {[dict size $rows] == 9}] [dict keys $rows]
report "typical: fT at 0.3 mA" \
    [expr {[dict get $rows 0.3 ft_ghz] == 191.226}] [dict get $rows 0.3]
report "typical: dVbe at 1 mA" \
    [expr {[dict get $rows 1 dvbe_mv] == 5.27542}] [dict get $rows 1]

# reject broken logs
foreach {name pattern} {
    absent.log    "no ngspice log*"
    truncated.log "*stopped before the end*"
    missing.log   "ft_ghz missing*"
    garbled.log   "ft_ghz not a number*"
} {
    set status [catch {density::parse_log [file join $cases $name]} message]
    report "$name: rejected" \
        [expr {$status == 1 && [string match "density: $pattern" $message]}] \
        $message
}

if {$failures > 0} {
    puts "$failures density parser tests failed"
    exit 1
}
puts "all density parser tests passed"

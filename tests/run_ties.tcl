#!/usr/bin/env tclsh
# Tests of the substrate tie distance (layout/tie_distance.py)

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set cases [file join tests cases ties]
set work [file join build tests ties]
file mkdir $work

source [file join tests report.tcl]

# Run a KLayout script with the given environment; give its exit status and output
proc klayout_run {script environment} {
    set settings {}
    dict for {name value} $environment {
        lappend settings $name=$value
    }
    set status [catch {exec env {*}$settings klayout -zz -r $script 2>@1} output options]
    if {!$status} {
        return [list 0 $output]
    }
    set code [lindex [dict get $options -errorcode] end]
    if {![string is integer -strict $code]} {
        set code -1
    }
    return [list $code $output]
}

# Write every case from its box list
set lists [lsort [glob [file join $cases *.txt]]]
foreach path $lists {
    file delete [file join $work [file rootname [file tail $path]].gds]
}
lassign [klayout_run tests/gds_from_boxes.py [list BOXES [join $lists] OUT $work]] code output
report cases_written [expr {$code == 0}] $output

proc measure {name} {
    global work
    set gds [file join $work $name.gds]
    if {![file exists $gds]} {
        error "no case layout $gds"
    }
    klayout_run layout/tie_distance.py [list GDS $gds CELL ties]
}

proc near {value wanted tolerance} {
    expr {[string is double -strict $value] && abs($value - $wanted) <= $tolerance}
}

# Known answers: largest distance, its place, the contacted distance, the verdict
# The distances are read through a 64-sided polygon inside the circle, which
# reads them at most 0.12 % long.
foreach {name distance x y contacted code verdict} {
    strip_one_tie  31.00 30.0 0.5 31.00 1 missed
    strip_two_ties 16.00 15.0 0.5 16.00 0 met
    diagonal       14.14  1.0 1.0 14.14 0 met
    nwell           5.00  1.0 0.5  5.00 0 met
    uncontacted     3.00  0.0 0.5 20.00 0 met
    near_left      12.00 100.0 0.5 12.00 0 met
    near_right     12.00  1.0 0.5 12.00 0 met
} {
    if {[catch {measure $name} result]} {
        report $name 0 $result
        continue
    }
    lassign $result status output
    set pattern {largest (\S+) um at \((\S+), (\S+)\), limit 20.0 um, margin (\S+) um, (\w+)}
    if {![regexp $pattern $output -> got gx gy margin got_verdict]
            || ![regexp {to a contacted tie (\S+) um} $output -> got_contacted]} {
        report $name 0 "unparsed output: $output"
        continue
    }
    set ok [expr {[near $got $distance 0.05] && [near $gx $x 0.1] && [near $gy $y 0.1]
        && [near $got_contacted $contacted 0.05] && [near $margin [expr {20.0 - $distance}] 0.05]
        && $got_verdict eq $verdict && $status == $code}]
    report $name $ok "exit $status, $output"
}

# Inputs that cannot be measured must fail
foreach {name pattern} {
    no_n_activ "*no N+ Activ outside NWell*"
    no_contact "*no contacted substrate tie*"
} {
    if {[catch {measure $name} result]} {
        report $name 0 $result
        continue
    }
    lassign $result status output
    report $name [expr {$status != 0 && [string match $pattern $output]}] "exit $status, $output"
}
foreach {name environment pattern} [list \
    missing [list GDS [file join $work absent.gds] CELL ties] "*no layout at*" \
    garbled [list GDS [file join $cases garbled.stream] CELL ties] "*cannot read*" \
    wrong_cell [list GDS [file join $work diagonal.gds] CELL nocell] "*no cell nocell*"] {
    lassign [klayout_run layout/tie_distance.py $environment] status output
    report $name [expr {$status != 0 && [string match $pattern $output]}] "exit $status, $output"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

#!/usr/bin/env tclsh
# Eye measurement tests

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join studies eye measure.tcl]
set cases [file join tests cases eye]
set folder [file join build tests eye]
file mkdir $folder

# Synthetic output levels, in V
set offset 0.02
set amplitude 0.3

# Read one case: settings, expectations and an optional waveform file
proc read_case {path} {
    set settings [dict create latency 37 edge 15 rise_shift 0 fall_shift 0 \
        jitter {0 0} dip_one {0 0} bump_zero {0 0} flip {} invert 0 stuck 0 truncate 1 repeat 0]
    set wanted {}
    set failure ""
    set waveform ""
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        set rest [lrange $words 1 end]
        if {$key eq "expect" && [lindex $rest 0] eq "failure"} {
            set failure [join [lrange $rest 1 end]]
        } elseif {$key eq "expect" && [llength $rest] == 3} {
            lappend wanted {*}$rest
        } elseif {$key eq "waveform"} {
            set waveform [file join [file dirname $path] [lindex $rest 0]]
        } elseif {[dict exists $settings $key]} {
            dict set settings $key $rest
        } else {
            error "$path: unknown line '$line'"
        }
    }
    if {$failure eq "" && [llength $wanted] == 0} {
        error "$path: no expectation"
    }
    return [list $settings $wanted $failure $waveform]
}

proc rise {share} {
    if {$share <= 0} {
        return 0.0
    }
    if {$share >= 1} {
        return 1.0
    }
    return [expr {(1 - cos(acos(-1) * $share)) / 2}]
}

# Write a raised-cosine NRZ answer to the study's pattern, times in ps
proc synthesize {settings path} {
    global offset amplitude
    set ui [expr {$pattern::ui * 1e12}]
    set first [expr {[pattern::first_symbol] * 1e12}]
    set window [expr {[pattern::window_start] * 1e12}]
    set half [expr {$window + $pattern::symbols * $ui / 2}]
    set latency [dict get $settings latency]
    set edge [expr {double([dict get $settings edge])}]
    set swing [expr {2 * $amplitude}]
    set center_shift [expr {([dict get $settings rise_shift] + [dict get $settings fall_shift]) / 2.0}]

    # Set the levels that the output shows for the sent symbols
    set levels [pattern::sequence]
    foreach index [dict get $settings flip] {
        set symbol [expr {$pattern::guard + $index}]
        lset levels $symbol [expr {1 - [lindex $levels $symbol]}]
    }
    if {[dict get $settings invert]} {
        set levels [lmap level $levels {expr {1 - $level}}]
    }
    if {[dict get $settings stuck]} {
        set levels [lmap level $levels {expr 1}]
    }

    # List the edges and the pinches of the levels
    set edges [list [expr {$pattern::settle * 1e12 + $latency}] 1]
    set pinches {}
    set previous 1
    set count 0
    set index 0
    foreach level $levels {
        set boundary [expr {$first + $index * $ui + $latency}]
        set part [expr {$boundary < $half + $latency ? 0 : 1}]
        if {$level != $previous} {
            set shift [dict get $settings [expr {$level ? "rise_shift" : "fall_shift"}]]
            set jitter [lindex [dict get $settings jitter] $part]
            set sign [expr {($count / 2) % 2 ? -1 : 1}]
            lappend edges [expr {$boundary + $shift + $sign * $jitter}] [expr {$level ? 1 : -1}]
            incr count
        }
        set depth [lindex [dict get $settings [expr {$level ? "dip_one" : "bump_zero"}]] $part]
        if {$depth != 0} {
            lappend pinches [expr {$boundary + $center_shift + $edge / 2 + $ui / 2}] \
                [expr {($level ? -1 : 1) * $depth * $swing}]
        }
        set previous $level
        incr index
    }

    # Sample every half picosecond
    set stop [expr {[pattern::stop] * 1e12 + $latency + $ui}]
    set last [expr {$window + [dict get $settings truncate] * $pattern::symbols * $ui}]
    if {$last < $stop} {
        set stop $last
    }
    set width [expr {0.4 * $ui}]
    set handle [open $path w]
    set base [expr {-$amplitude}]
    for {set step 0} {$step * 0.5 <= $stop} {incr step} {
        set time [expr {$step * 0.5}]
        while {[llength $edges] > 0 && $time >= [lindex $edges 0] + $edge} {
            set base [expr {$base + [lindex $edges 1] * $swing}]
            set edges [lrange $edges 2 end]
        }
        set value $base
        foreach {start direction} [lrange $edges 0 3] {
            set value [expr {$value + $direction * $swing * [rise [expr {($time - $start) / $edge}]]}]
        }
        while {[llength $pinches] > 0 && $time > [lindex $pinches 0] + $width / 2} {
            set pinches [lrange $pinches 2 end]
        }
        if {[llength $pinches] > 0} {
            lassign $pinches center depth
            set distance [expr {$time - $center}]
            if {abs($distance) < $width / 2} {
                set value [expr {$value + $depth * (1 + cos(2 * acos(-1) * $distance / $width)) / 2}]
            }
        }
        set line [format " %.12e  %.9e" [expr {$time * 1e-12}] [expr {$offset + $value}]]
        puts $handle $line
        if {[dict get $settings repeat] > 0 && $step % [dict get $settings repeat] == 0} {
            puts $handle $line
        }
    }
    close $handle
}

set paths [lsort [glob -nocomplain -directory $cases *.eye]]
if {[llength $paths] == 0} {
    puts "no eye cases found in $cases"
    exit 1
}
set passed 0
set failed 0
foreach path $paths {
    set case [file rootname [file tail $path]]
    lassign [read_case $path] settings wanted failure waveform

    # Build or name the waveform, then measure it
    if {$waveform eq ""} {
        set waveform [file join $folder $case.txt]
        synthesize $settings $waveform
    }
    set status [catch {eye::evaluate $waveform} outcome]

    # Judge the case
    set problems {}
    if {$failure ne ""} {
        if {!$status} {
            lappend problems "measured cleanly but should have failed"
        } elseif {![string match $failure $outcome]} {
            lappend problems "failed with '$outcome', expected '$failure'"
        }
    } elseif {$status} {
        lappend problems $outcome
    } else {
        set result [lindex $outcome 1]
        foreach {name value tolerance} $wanted {
            set got [dict get $result ${name}_share]
            if {abs($got - $value) > $tolerance} {
                lappend problems [format "%s %.4f, expected %s within %s" $name $got $value $tolerance]
            }
        }
    }

    if {[llength $problems] == 0} {
        incr passed
        puts "pass  $case"
    } else {
        incr failed
        puts "FAIL  $case: [join $problems {; }]"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

#!/usr/bin/env tclsh
# Follower input resistance with lighter loads

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set folder [file normalize [lindex [concat $argv build/follower] 0]]
set jobs [lindex [concat [lrange $argv 1 end] 4] 0]
set corners {typical slow_cold slow_hot fast_hot fast_cold}

proc fail {message} {
    puts stderr "follower: FAIL $message"
    exit 1
}

source [file join $root scripts files.tcl]

# Load cuts: CE units a side kept, and the share of the e1 and e2 wiring kept
set attempts {
    present      32 1.0
    ce16         16 1.0
    wiring_half  32 0.5
    wiring_none  32 0.0
    least_load    8 0.0
}

# Cut the load of the followers in the probed core netlist
proc lighten {lines keep wiring} {
    set first [lsearch -regexp -nocase $lines {^\.subckt\s+core\s}]
    set last [lsearch -start $first -regexp -nocase $lines {^\.ends}]
    if {$first < 0 || $last < 0} {
        fail "no core subcircuit in the probed netlist"
    }
    set kept {p 0 n 0}
    set scaled 0
    set result [lrange $lines 0 $first]
    foreach line [lrange $lines [expr {$first + 1}] $last] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] >= 6 && [string equal -nocase [lindex $fields 5] npn13g2]} {
            lassign $fields device collector base emitter
            set side [string index $base end]
            if {$collector eq "x$side" && $base eq "e2$side" && $emitter eq "s$side"} {
                if {[dict get $kept $side] >= $keep} {
                    continue
                }
                dict incr kept $side
            }
        } elseif {[regexp -nocase {^Cw\S*$} [lindex $fields 0]] && [llength $fields] == 4
                && [llength [lsearch -all -regexp [lrange $fields 1 2] {^e[12][pn]$}]] > 0} {
            lset fields 3 [expr {[lindex $fields 3] * $wiring}]
            set line [join $fields " "]
            incr scaled
        }
        lappend result $line
    }
    if {[dict get $kept p] != $keep || [dict get $kept n] != $keep} {
        fail "kept [dict get $kept p] and [dict get $kept n] CE units, not $keep"
    }
    if {$scaled == 0} {
        fail "no wiring capacitor on e1 or e2 in the probed netlist"
    }
    return [concat $result [lrange $lines [expr {$last + 1}] end]]
}

# Run the bench at every corner, core extracted
# signoff sim exits non-zero when the row is missed, so each corner's deck is
# checked for being new instead.
set start [clock seconds]
puts "follower: signoff sim of follower_zin at every corner"
if {[catch {exec signoff sim signoff/elmtaper.toml follower_zin >@ stdout 2>@ stderr}]} {
    puts "follower: signoff sim exited non-zero, reading its decks"
}
set bench [file join build signoff elmtaper.sim.follower_zin]
set spiceinit [file join $bench spice .spiceinit]
if {![file isfile $spiceinit]} {
    fail "no $spiceinit"
}

# Write one run folder for each attempt and corner
file delete -force $folder
set runs {}
foreach corner $corners {
    set source [file join $bench spec follower_zin $corner]
    if {![file isfile [file join $source zin.sp]] || [file mtime [file join $source zin.sp]] < $start} {
        fail "signoff sim wrote no deck at $corner"
    }
    set deck [slurp [file join $source zin.sp]]
    set probed [file normalize [file join $source cells_probed.spice]]
    set header [file normalize [file join $source header.spice]]
    if {[string first $probed $deck] < 0 || [string first $header $deck] < 0} {
        fail "the $corner deck does not include $probed and $header"
    }
    set lines [split [slurp $probed] \n]
    foreach {attempt keep wiring} $attempts {
        set run [file join $folder $attempt $corner]
        file mkdir $run
        file copy $spiceinit $header $run
        spill [file join $run cells.spice] [join [lighten $lines $keep $wiring] \n]
        spill [file join $run zin.sp] [string map [list $probed cells.spice $header header.spice] $deck]
        lappend runs $run
    }
}

# Run them, a few at a time
puts "follower: [llength $runs] runs in $folder, $jobs at once"
set list [file join $folder runs.txt]
spill $list [join $runs \n]\n
exec sh -c "xargs -P $jobs -I@ sh -c 'cd @ && ngspice -b zin.sp > zin.log 2>&1' < $list" >@ stdout 2>@ stderr

# Read each run's least real parts
set table [list "| Attempt | Corner | EF1 (ohm) | EF2 (ohm) |" "|---|---|---:|---:|"]
foreach {attempt keep wiring} $attempts {
    foreach corner $corners {
        set log [slurp [file join $folder $attempt $corner zin.log]]
        if {[regexp -line {^\s*(Error|error:)} $log]} {
            fail "$attempt at $corner: ngspice reported an error"
        }
        set row [list $attempt $corner]
        foreach stage {ef1 ef2} {
            if {![regexp -line "^r_${stage}_ohm\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
                fail "$attempt at $corner printed no r_${stage}_ohm"
            }
            lappend row [format %.1f $value]
        }
        lappend table "| [join $row { | }] |"
    }
}
spill [file join $folder table.md] [join $table \n]\n
puts [join $table \n]

# One unit against its load, typical
set run [file join $folder unit]
file mkdir $run
file copy [file join studies follower unit.sp] $run
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
spill [file join $run .spiceinit] "set num_threads=1\nset sourcepath = ( $models )\n"
if {[catch {exec sh -c "cd $run && ngspice -b unit.sp > unit.log 2>&1"}]} {
    fail "ngspice failed on the unit deck, see $run/unit.log"
}
set lines [regexp -all -line -inline {^(?:capacitance|resistance) \S+ least_ohm \S+$} [slurp [file join $run unit.log]]]
if {[llength $lines] != 10} {
    fail "the unit deck printed [llength $lines] of its 10 points"
}
puts "follower: one unit at 0.25 mA, least real part of its input impedance"
puts [join $lines \n]

#!/usr/bin/env tclsh
# Measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set folder [file join build tests meas]
file mkdir $folder

# Read the expectations of one case
proc expectations {deck} {
    set handle [open $deck]
    set text [read $handle]
    close $handle
    set wanted {}
    set failure 0
    foreach line [split $text \n] {
        if {[regexp {^\*\s+expect\s+failure\s*$} $line]} {
            set failure 1
        } elseif {[regexp {^\*\s+expect\s+(\w+)\s+(\S+)\s+(\S+)\s*$} $line -> name value tolerance]} {
            if {![string is double -strict $value] || ![string is double -strict $tolerance]} {
                error "$deck: unreadable expectation '$line'"
            }
            lappend wanted $name $value $tolerance
        }
    }
    if {!$failure && [llength $wanted] == 0} {
        error "$deck: no expectation"
    }
    return [list $failure $wanted]
}

# Collect the figures a log prints
proc figures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

set passed 0
set failed 0
set decks [lsort [glob -directory [file join tests cases meas] *.sp]]
if {[llength $decks] == 0} {
    puts "no measurement cases found"
    exit 1
}

foreach deck $decks {
    set case [file rootname [file tail $deck]]
    lassign [expectations $deck] failure wanted

    # Run the case
    set log [file join $folder $case.log]
    set status ok
    if {[catch {exec ngspice -b $deck >& $log}]} {
        set status crashed
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set broken [expr {$status ne "ok" || [regexp -line {^\s*(Error|error:)} $text] || [regexp -line {=\s+failed\s*$} $text]}]
    set values [figures $text]

    # Judge it
    set problems {}
    if {$failure} {
        if {!$broken} {
            lappend problems "ran cleanly but should have failed"
        }
    } elseif {$broken} {
        lappend problems "ngspice reported an error, see $log"
    } else {
        foreach {name value tolerance} $wanted {
            if {![dict exists $values $name]} {
                lappend problems "$name was not printed"
                continue
            }
            set got [dict get $values $name]
            if {![string is double -strict $got] || abs($got - $value) > $tolerance} {
                lappend problems "$name = $got, expected $value within $tolerance"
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

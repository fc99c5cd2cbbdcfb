#!/usr/bin/env tclsh
# npn13G2 unit density sweep

package require Tcl 8.6

namespace eval density {
    variable here [file dirname [file normalize [info script]]]

    # corner name, model section, temperature in C
    variable corners {
        typical   hbt_typ  27
        slow_cold hbt_wcs -40
    }

    variable fields {ic_ma ft_ghz dvbe_mv}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc density::fail {message} {
    return -code error -errorcode {DENSITY} "density: $message"
}

# read one corner log into a dict of density rows
proc density::parse_log {path} {
    variable fields
    variable number

    if {![file isfile $path]} {
        fail "no ngspice log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set grid {}
    set done 0
    set rows [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]

        # reject simulator errors
        if {[string match -nocase "error*" $line]} {
            fail "ngspice error in $path: $line"
        }

        # collect the grid and the end marker
        if {[regexp {^density_grid\s+(.*)$} $line -> values]} {
            set grid [regexp -all -inline {\S+} $values]
            continue
        }
        if {$line eq "density_done"} {
            set done 1
            continue
        }
        if {![string match "density *" $line]} {
            continue
        }

        # check every field of the row
        set row [dict create]
        foreach {-> key value} [regexp -all -inline {(\w+)=(\S+)} $line] {
            dict set row $key $value
        }
        foreach field $fields {
            if {![dict exists $row $field]} {
                fail "$field missing in $path: $line"
            }
            if {![regexp $number [dict get $row $field]]} {
                fail "$field not a number in $path: $line"
            }
        }
        if {[dict get $row ft_ghz] <= 0 || [dict get $row dvbe_mv] < 0} {
            fail "value out of range in $path: $line"
        }

        set key [format %.3g [dict get $row ic_ma]]
        if {[dict exists $rows $key]} {
            fail "density $key reported twice in $path"
        }
        dict set rows $key $row
    }

    # check the grid is complete
    if {!$done} {
        fail "ngspice stopped before the end of the sweep in $path"
    }
    if {[llength $grid] == 0} {
        fail "no density grid in $path"
    }
    foreach current $grid {
        if {![regexp $number $current]} {
            fail "density grid entry $current not a number in $path"
        }
        if {![dict exists $rows [format %.3g $current]]} {
            fail "no row for $current mA in $path"
        }
    }
    if {[dict size $rows] != [llength $grid]} {
        fail "rows outside the density grid in $path"
    }
    return $rows
}

# run the deck at one corner in its own folder
proc density::run_corner {folder section temperature} {
    variable here

    file mkdir $folder
    file copy -force [file join $here unit.sp] [file join $folder unit.sp]

    # write the corner and the run options
    # Paths are written out in full because ngspice 45 silently skips a
    # .lib path holding $PDK_ROOT when a comment line comes before it in an
    # included file. The kit loads its OSDI models from .spiceinit, which
    # ngspice reads from the working folder.
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set library [file join $kit models cornerHBT.lib]
    if {![file isfile $library]} {
        fail "no HBT corner library at $library"
    }
    set channel [open [file join $folder corner.inc] w]
    puts $channel "* corner $section at $temperature C"
    puts $channel ".lib $library $section"
    puts $channel ".temp $temperature"
    close $channel

    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $channel "osdi '[file join $kit osdi $model.osdi]'"
    }
    close $channel

    set log [file join $folder ngspice.log]
    set start [pwd]
    cd $folder
    set status [catch {exec ngspice -b unit.sp >& ngspice.log} message]
    cd $start
    if {$status} {
        fail "ngspice failed in $folder, see $log ($message)"
    }
    return [parse_log $log]
}

# print and save the results table
proc density::tabulate {results path} {
    set lines {}
    lappend lines [format "%-9s %14s %14s %14s %14s" \
        density "fT typical" "fT slow_cold" "dVbe typical" "dVbe slow_cold"]
    lappend lines [format "%-9s %14s %14s %14s %14s" mA/unit GHz GHz mV mV]

    set typical [dict get $results typical]
    set cold [dict get $results slow_cold]
    if {[dict size $cold] != [dict size $typical]} {
        fail "corners report different density grids"
    }
    foreach key [lsort -real [dict keys $typical]] {
        if {![dict exists $cold $key]} {
            fail "density $key missing at slow_cold"
        }
        lappend lines [format "%-9s %14.1f %14.1f %14.2f %14.2f" $key \
            [dict get $typical $key ft_ghz] [dict get $cold $key ft_ghz] \
            [dict get $typical $key dvbe_mv] [dict get $cold $key dvbe_mv]]
    }

    set table [join $lines \n]
    set channel [open $path w]
    puts $channel $table
    close $channel
    puts $table
}

proc density::main {arguments} {
    variable corners

    if {[llength $arguments] != 1} {
        fail "usage: tclsh sweep.tcl BUILD_FOLDER"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice not found on PATH"
    }
    set build [file normalize [lindex $arguments 0]]

    # run the corners one after the other
    set results [dict create]
    foreach {corner section temperature} $corners {
        set folder [file join $build $corner]
        puts "density: running $corner ($section, $temperature C) in $folder"
        dict set results $corner [run_corner $folder $section $temperature]
        puts "density: $corner done, [dict size [dict get $results $corner]] points"
    }

    set path [file join $build table.txt]
    tabulate $results $path
    puts "density: table written to $path"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {density::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}

#!/usr/bin/env tclsh
# Thermal tail of the high-range step

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root

# group, cell, npn13G2 instance pattern
set groups {
    EF1           core          XQEF1*
    EF2           core          XQEF2*
    CE            core          XQCE*
    "CE sinks"    core          XQSK*
    CB            core          XQCB*
    buffer        output_buffer XQBF*
    "rail diodes" diode_rail    XQ1*
    bias          bias          XQ*
}

set times {0.2 1 2 5 10 20 50 100}

# Take a group's heating out with selft=0 and again with selft=0.001 (rth
# of 11 K/W, a static rise under 0.01 K). In ngspice 45, selft=0 on a single
# group gives tails that do not add up, while selft=0.001 and 1e-5 agree, so
# the shares come from selft=0.001.
set faint 0.001

proc fail {message} {
    puts stderr "tail: $message"
    exit 1
}

source [file join $root scripts files.tcl]

proc group_of {cell name} {
    foreach {group owner pattern} $::groups {
        if {$cell eq $owner && [string match $pattern $name]} {
            return $group
        }
    }
    return ""
}

# Set selft on the npn13G2 units of the chosen groups
proc with_selft {netlists chosen value} {
    set text ""
    dict for {cell netlist} $netlists {
        foreach line [split $netlist \n] {
            if {[regexp {^(\S+)\s.*\snpn13G2\s} $line -> name]} {
                set group [group_of $cell $name]
                if {$group eq ""} {
                    fail "npn13G2 $name of $cell is in no group"
                }
                if {$group in $chosen} {
                    append line " selft=$value"
                }
            }
            append text $line \n
        }
    }
    return $text
}

# Run one deck and read the figures it prints
proc simulate {name title cells body} {
    global folder header
    spill [file join $folder $name.spice] $cells
    spill [file join $folder $name.sp] "* $title\n$header.include $name.spice\n$body\n.end\n"
    puts "tail: running $name"
    flush stdout
    set start [pwd]
    cd $folder
    set status [catch {exec env SPICE_USERINIT_DIR=$folder ngspice -b $name.sp >& $name.log}]
    cd $start
    set log [slurp [file join $folder $name.log]]
    if {$status || [regexp -line {^\s*(Error|error:)} $log] || [regexp -line {=\s+failed\s*$} $log]} {
        fail "ngspice failed, see [file join $folder $name.log]"
    }
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> key value] && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc figure {figures key} {
    if {![dict exists $figures $key]} {
        fail "no figure $key"
    }
    return [dict get $figures $key]
}

# Run the tail bench with selft set in the chosen groups, in mV
proc tail {label chosen value {netlists ""}} {
    if {$netlists eq ""} {
        set netlists $::netlists
    }
    set name [string map {" " _ . p} tail_$label]
    set figures [simulate $name "elmtaper step tail, $label" [with_selft $netlists $chosen $value] $::body]
    set ::last_pct [figure $figures tail_pct]
    set ::last_step [expr {[figure $figures tail_early] - [figure $figures tail_before]}]
    return [expr {1000 * ([figure $figures tail_late] - [figure $figures tail_early])}]
}

if {$argc != 1} {
    fail "usage: tclsh studies/tail/study.tcl BUILD_FOLDER"
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
if {[auto_execok ngspice] eq ""} {
    fail "ngspice not found on PATH"
}
set folder [file normalize [lindex $argv 0]]
file mkdir $folder
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

# Copy the cell netlists
set config [slurp signoff/elmtaper.toml]
if {![regexp -line {^cells\s*=\s*\[(.*)\]} $config -> listed]} {
    fail "no cells in signoff/elmtaper.toml"
}
set netlists {}
foreach cell [regexp -all -inline {\w+} $listed] {
    dict set netlists $cell [slurp [file join build xschem $cell.spice]]
}

# Write the start-up file
set handle [open [file join $folder .spiceinit] w]
puts $handle "set num_threads=1"
puts $handle "set ng_nomodcheck"
foreach library [lsort [glob -directory [file join $kit osdi] *.osdi]] {
    puts $handle "osdi '$library'"
}
puts $handle "setcs sourcepath = ( \$sourcepath '$root' )"
close $handle

# Build the typical header and the bench body
set header ""
foreach {library section} {
    cornerMOSlv.lib mos_tt
    cornerMOShv.lib mos_tt
    cornerRES.lib   res_typ
    cornerCAP.lib   cap_typ
    cornerHBT.lib   hbt_typ
    cornerDIO.lib   dio_tt
} {
    append header ".lib [file join $kit models $library] $section\n"
}
append header ".option seed=1 reltol=1e-4\n.temp 27\n.param vdd=3.45 vcm=1.65\n"
set bench [slurp benches/step_tail.sp]
regsub {^[^\n]*\n} $bench "" body
regsub -line {^\.end\s*$} $body "" body
if {![regexp -line {^\.tran .*$} $body] || ![regexp -line {^\.include benches/meas/tail\.inc$} $body]} {
    fail "benches/step_tail.sp has no .tran line or tail measurement"
}

# Take each group's heating out alone, then leave it in alone
set names [lmap {group cell pattern} $groups {set group}]
set reference [tail heating {} 1]
set reference_pct $last_pct
set reference_step $last_step
set cold [tail "selft 0" $names 0]
set tails {}
foreach group $names {
    set others [lsearch -all -inline -exact -not $names $group]
    dict set tails $group [list \
        [tail "$group selft 0" [list $group] 0] \
        [tail "$group selft $faint" [list $group] $faint] \
        [tail "$group only" $others $faint]]
}

# Run the step to 100 ns with self-heating on and off
set readings ".save v(outp) v(outn)\n"
foreach time $times {
    append readings ".meas tran out_[string map {. p} $time]n find par('v(outp)-v(outn)') at=${time}n\n"
}
set long [regsub -line {^\.tran .*$} $body ".tran 1p 100n 0 20p"]
set long [regsub -line {^\.include benches/meas/tail\.inc$} $long $readings]
set steps {}
foreach {variant value} {heating 1 cold 0} {
    set figures [simulate long_$variant "elmtaper step to 100 ns, selft=$value" [with_selft $netlists $names $value] $long]
    foreach time $times {
        dict set steps $variant $time [figure $figures out_[string map {. p} $time]n]
    }
}

# Print and save the tables
set lines {}
lappend lines [format "%-12s %14s %14s %10s %14s %10s" group \
    "selft=0 mV" "selft=$faint mV" "share %" "only mV" "share %"]
set removed 0.0
set alone 0.0
foreach group $names {
    lassign [dict get $tails $group] zero off only
    set removed [expr {$removed + $reference - $off}]
    set alone [expr {$alone + $only}]
    lappend lines [format "%-12s %14.3f %14.3f %10.1f %14.3f %10.1f" $group $zero $off \
        [expr {100 * ($reference - $off) / $reference}] $only [expr {100 * $only / $reference}]]
}
lappend lines [format "%-12s %14s %14s %10.1f %14s %10.1f" sum "" "" \
    [expr {100 * $removed / $reference}] "" [expr {100 * $alone / $reference}]]
lappend lines ""
lappend lines [format "tail %.3f mV (%.3f %% of the step) with self-heating, %.3f mV with selft=0 everywhere" \
    $reference $reference_pct $cold]
lappend lines ""
lappend lines [format "%-8s %14s %14s" "time ns" "heating V" "selft=0 V"]
foreach time $times {
    lappend lines [format "%-8s %14.4f %14.4f" $time [dict get $steps heating $time] [dict get $steps cold $time]]
}

set table [join $lines \n]
spill [file join $folder table.txt] $table\n
puts $table
puts "tail: table written to [file join $folder table.txt]"

#!/usr/bin/env tclsh
# Offset contributions by device group

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set folder [file normalize [lindex [concat $argv build/offset] 0]]
set seeds 40
set jobs 4

proc fail {message} {
    puts stderr "contributions: FAIL $message"
    exit 1
}

source [file join $root scripts files.tcl]

# Group kit devices by cell and instance name
# Each group keeps its mismatch, every other instance gets mm_ok=0.
set groups {
    termination  input_termination {^XR}
    ef1          core              {^XQEF1}
    ef1_sink     core              {^XMEF1}
    ef2          core              {^XQEF2}
    ef2_sink     core              {^XMEF2}
    ce           core              {^XQCE}
    ra           core              {^XRA}
    ce_sink      core              {^X(QSK|RSK)}
    rb_switch    core              {^X(RB|MSW)}
    cb           core              {^XQCB}
    bleed        core              {^XMBL}
    load         core              {^XRL}
    buffer       output_buffer     {^XQBF}
    buffer_sink  output_buffer     {^XMBF}
    cmfb         cmfb              {^X}
    bias         bias              {^X}
    rail         diode_rail        {^X}
}
set cells {input_termination core output_buffer cmfb bias diode_rail}
set kitdevices {npn13G2 sg13_hv_nmos sg13_hv_pmos rppd rsil rhigh cap_cmim}

# Write the cell netlists with one group's mismatch left on
proc cells_text {keep_cell keep_pattern} {
    global cells kitdevices
    set out {}
    foreach cell $cells {
        set text [slurp [file join build xschem $cell.spice]]
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} $line]
            set device [lsearch -inline -regexp $words "^([join $kitdevices |])\$"]
            if {[string match X* $line] && $device ne {}} {
                set name [lindex $words 0]
                if {!([string match $keep_cell $cell] && [regexp $keep_pattern $name])} {
                    append line " mm_ok=0"
                }
            }
            append out $line \n
        }
    }
    return $out
}

# Deck of one mismatch run at slow_cold
proc deck_text {seed} {
    global env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set lines [list "* offset contribution run, seed $seed"]
    foreach {lib section} {
        cornerMOSlv.lib mos_ss_mismatch cornerMOShv.lib mos_ss_mismatch
        cornerRES.lib res_wcs_mismatch cornerCAP.lib cap_wcs_mismatch
        cornerHBT.lib hbt_wcs_mismatch cornerDIO.lib dio_ss
    } {
        lappend lines ".lib [file join $models $lib] $section"
    }
    lappend lines ".option seed=$seed reltol=1e-4" ".temp -40" ".param vdd=3.3" ".param vcm=1.65" \
        ".param range_level={vdd}" ".include cells.spice" \
        ".include [file join $::root netlist elmtaper.spice]" \
        ".include [file join $::root benches fixture.inc]" \
        "vcc vcc 0 pwl(0 0 1u {vdd})" "vsourcep srcp vcc 0" "vsourcen srcn vcc 0" \
        ".include [file join $::root benches meas idle.inc]" ".end"
    return [join $lines \n]\n
}

# Check the tools and netlists
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
foreach cell $cells {
    if {![file exists [file join build xschem $cell.spice]]} {
        fail "no netlist of $cell, run make netlist first"
    }
}
set spiceinit [list "set num_threads=1"]
foreach osdi [lsort [glob -nocomplain [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi *.osdi]]] {
    lappend spiceinit "osdi '$osdi'"
}

# Write every run folder
file delete -force $folder
set runs {}
foreach {group cell pattern} [concat {all {} {.}} $groups] {
    if {$group eq "all"} {
        set cellstext [cells_text * .]
    } else {
        set cellstext [cells_text $cell $pattern]
    }
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        set run [file join $folder $group seed$seed]
        file mkdir $run
        foreach {name text} [list cells.spice $cellstext run.sp [deck_text $seed] .spiceinit [join $spiceinit \n]\n] {
            set handle [open [file join $run $name] w]
            puts -nonewline $handle $text
            close $handle
        }
        lappend runs $run
    }
}

# Run them, a few at a time
puts "contributions: [llength $runs] runs in $folder, $jobs at once"
set list [file join $folder runs.txt]
set handle [open $list w]
puts $handle [join $runs \n]
close $handle
exec sh -c "xargs -P $jobs -I@ sh -c 'cd @ && ngspice -b run.sp > run.log 2>&1' < $list" >@ stdout 2>@ stderr

# Read each group's offsets
proc sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

set table [list "| Group | Sigma high (mV) | Sigma low (mV) | Within 30 mV |" "|---|---:|---:|---:|"]
foreach {group cell pattern} [concat {all {} {.}} $groups] {
    set high {}
    set low {}
    set within 0
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        set log [slurp [file join $folder $group seed$seed run.log]]
        if {![regexp -line {^offset_high = (\S+)} $log -> value_high]
                || ![regexp -line {^offset_low\s+=\s+(\S+)} $log -> value_low]
                || ![string is double -strict $value_high] || ![string is double -strict $value_low]} {
            fail "$group seed $seed printed no offsets"
        }
        lappend high $value_high
        lappend low $value_low
        if {abs($value_high) <= 30 && abs($value_low) <= 30} {
            incr within
        }
    }
    lappend table [format "| %s | %.2f | %.2f | %d of %d |" $group [sigma $high] [sigma $low] $within $seeds]
}

set handle [open [file join $folder table.md] w]
puts $handle [join $table \n]
close $handle
puts [join $table \n]

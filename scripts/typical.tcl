#!/usr/bin/env tclsh
# Typical-corner results

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config signoff/elmtaper.toml

# List the benches of the configuration
set handle [open $config]
set text [read $handle]
close $handle
set benches {}
foreach block [regexp -all -inline {\[\[bench\]\][^\[]*} $text] {
    if {[regexp -line {^\s*name\s*=\s*"(\w+)"} $block -> name]} {
        lappend benches $name
    }
}
if {[llength $benches] == 0} {
    puts stderr "typical: no benches in $config"
    exit 1
}

# Run each bench once at typical
set rows {}
set broken 0
foreach bench $benches {
    puts "typical: running $bench"
    if {[catch {exec signoff sim $config $bench --corner typical --samples 0 2>@1} output]} {
        puts "typical: $bench failed"
        puts $output
        set broken 1
        continue
    }
    if {![regexp -line "^$bench typical: (.*)$" $output -> figures] || [string match "*ngspice*" $figures]} {
        puts "typical: $bench printed no figures"
        puts $output
        set broken 1
        continue
    }
    puts "  $figures"
    foreach line [split $output \n] {
        if {[regexp {^row (\w+), ([^:]+): (.*)$} $line -> row status detail]} {
            lappend rows [list $row $status $detail]
        }
    }
}

# Print the rows
puts ""
puts [format "%-22s %-26s %s" row status figure]
foreach row [lsort -unique -index 0 $rows] {
    lassign $row name status detail
    puts [format "%-22s %-26s %s" $name $status $detail]
}
exit $broken

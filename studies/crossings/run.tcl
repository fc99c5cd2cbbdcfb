#!/usr/bin/env tclsh
# Corner study runs: every bench of a study configuration at each of its
# corners, one table of corner by row

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root

set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

# Read the arguments
set usage "usage: tclsh studies/crossings/run.tcl CONFIG BUILD ?JOBS?"
if {$argc < 2 || $argc > 3} {
    puts stderr $usage
    exit 1
}
lassign $argv config build jobs
set study [file rootname [file tail $config]]
if {$jobs eq ""} {
    set jobs 2
}
if {![string is integer -strict $jobs]} {
    puts stderr $usage
    exit 1
}
if {$jobs < 1 || $jobs > 6} {
    puts stderr "$study: run 1 to 6 jobs at once, not $jobs"
    exit 1
}
if {![file isfile $config]} {
    puts stderr "$study: no configuration $config"
    exit 1
}

# Check the tools
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    puts stderr "$study: PDK_ROOT is not set"
    exit 1
}
foreach tool {signoff ngspice} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "$study: $tool not found on PATH"
        exit 1
    }
}

# List the benches, the rows and the corners of the configuration
# A row names its bench in its figure (bench.figure). A bench that feeds no
# row still has to find its operating point and print its figures.
# Included files add up, as signoff reads them.
proc configuration {path} {
    global study
    if {![file isfile $path]} {
        puts stderr "$study: no configuration $path"
        exit 1
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[regexp -line {^\s*include\s*=\s*"([^"]+)"} $text -> included]} {
        set text "[configuration $included]\n$text"
    }
    return $text
}
set text [configuration $config]
set benches {}
set columns {}
set corners {}
foreach block [regexp -all -inline {\[\[(?:bench|spec|corner)\]\][^\[]*} $text] {
    regexp {^\[\[(\w+)\]\]} $block -> kind
    if {![regexp -line {^\s*name\s*=\s*"(\w+)"} $block -> name]} {
        puts stderr "$study: a \[\[$kind\]\] of $config has no name"
        exit 1
    }
    switch $kind {
        bench {
            lappend benches $name
        }
        corner {
            lappend corners $name
        }
        spec {
            if {![regexp -line {^\s*figure\s*=\s*"(\w+)\.\w+"} $block -> source]} {
                puts stderr "$study: row $name of $config has no bench.figure"
                exit 1
            }
            lappend columns $name $source
        }
    }
}
if {[llength $corners] == 0} {
    puts stderr "$study: no corners in $config"
    exit 1
}
if {[llength $benches] == 0} {
    puts stderr "$study: no benches in $config"
    exit 1
}
foreach {row source} $columns {
    if {$source ni $benches} {
        puts stderr "$study: row $row takes its figure from $source, which is no bench of $config"
        exit 1
    }
}

# Clear the last table
file mkdir $build
file delete -force [file join $build table.md]

# Queue every bench at every corner
set queue {}
foreach corner $corners {
    foreach bench $benches {
        lappend queue [list $bench $corner]
    }
}
set total [llength $queue]
set running 0
set finished 0
set failures {}
set nonop [dict create]
set results [dict create]
set started [clock milliseconds]

# Start one run in its own output folder
# Each run gets its own --out folder, because signoff sim empties and locks
# the folder it writes to. Two corners of one bench can then run at once.
proc launch {bench corner} {
    global config build running study
    set folder [file join $build runs $bench $corner]
    file mkdir $folder
    set command [list signoff sim $config $bench --corner $corner --samples 0 --out $folder -j 1]
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0 -buffering line
    set ::output($channel) ""
    fileevent $channel readable [list collect $channel $bench $corner]
    incr running
    puts "$study: started $bench at $corner"
}

proc fill {} {
    global queue running jobs
    while {$running < $jobs && [llength $queue] > 0} {
        set next [lindex $queue 0]
        set queue [lrange $queue 1 end]
        launch {*}$next
    }
}

# Read the rows one run printed
# signoff sim exits with 1 when a row misses its limit, which is a finding
# here. Only a fault, another exit code or a row left unmeasured is a failure.
proc judge_run {bench corner code output} {
    global columns number results
    if {$code ni {0 1}} {
        return "signoff sim exited with $code"
    }
    if {![regexp -line "^$bench $corner: (.*)$" $output -> summary]} {
        return "no figures printed"
    }
    if {![regexp {^\w+=\S} $summary]} {
        return "the run failed: $summary"
    }
    set found [dict create]
    foreach {row source} $columns {
        if {$source ne $bench} {
            continue
        }
        if {![regexp -line "^row $row, (\[^:\]+): (.*)$" $output -> status detail]} {
            return "no row $row printed"
        }
        if {![string match "met*" $status] && ![string match "missed*" $status]} {
            return "row $row $status: $detail"
        }
        if {![regexp {^(\S+)} $detail -> value] || ![regexp $number $value]} {
            return "row $row has no number: $detail"
        }
        set unit ""
        regexp {^\S+ ([^ (]+) \(} $detail -> unit
        set least ""
        set most ""
        regexp {at least ([^,)]+)} $detail -> least
        regexp {at most ([^,)]+)} $detail -> most
        dict set found $row [dict create value $value unit $unit \
            missed [string match "missed*" $status] least $least most $most]
    }
    if {$code == 1 && ![string match "*, missed*" $output]} {
        return "signoff sim exited with 1 and no row was missed"
    }
    dict for {row result} $found {
        dict set results $corner $row $result
    }
    return ""
}

# Collect a run's output once it ends
proc collect {channel bench corner} {
    global running finished total failures study nonop
    append ::output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set code -1
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            set code [lindex $error 2]
        }
    }
    set output $::output($channel)
    unset ::output($channel)
    incr running -1
    incr finished

    set problem [judge_run $bench $corner $code $output]
    if {$problem eq ""} {
        puts "$study: $bench at $corner done ($finished of $total)"
    } else {
        lappend failures "$bench at $corner"
        dict lappend nonop $corner $bench
        puts "$study: $bench at $corner FAILED, $problem ($finished of $total)"
        puts [string trimright $output]
    }
    fill
    if {$running == 0} {
        set ::done 1
    }
}

# Run the queue
puts "$study: $total runs, [llength $corners] corners, $jobs at once"
fill
vwait done

# Fill the table and list the misses
set header [list corner]
set units [dict create]
foreach {row bench} $columns {
    lappend header $row
}
lappend header "operating point"
set rows [list $header]
set misses {}
foreach corner $corners {
    set line [list $corner]
    foreach {row bench} $columns {
        if {![dict exists $results $corner $row]} {
            lappend line failed
            continue
        }
        set result [dict get $results $corner $row]
        dict with result {}
        dict set units $row $unit
        if {!$missed} {
            lappend line $value
            continue
        }
        lappend line "$value MISS"
        if {$least ne "" && $value < $least} {
            set margin "[format %.4g [expr {$least - $value}]] $unit under $least"
        } elseif {$most ne "" && $value > $most} {
            set margin "[format %.4g [expr {$value - $most}]] $unit over $most"
        } else {
            set margin "outside its limit"
        }
        lappend misses "$row at $corner: $value $unit, $margin"
    }
    if {[dict exists $nonop $corner]} {
        lappend line "none in [join [dict get $nonop $corner] {, }]"
    } else {
        lappend line "all [llength $benches] benches"
    }
    lappend rows $line
}
for {set index 1} {$index < [llength $header]} {incr index} {
    set row [lindex $header $index]
    if {[dict exists $units $row] && [dict get $units $row] ne ""} {
        lset rows 0 $index "$row ([dict get $units $row])"
    }
}

# Format the table as Markdown
set widths {}
foreach cell [lindex $rows 0] {
    lappend widths [string length $cell]
}
foreach line $rows {
    set index 0
    foreach cell $line {
        if {[string length $cell] > [lindex $widths $index]} {
            lset widths $index [string length $cell]
        }
        incr index
    }
}
set lines {}
foreach line $rows {
    set cells {}
    foreach cell $line width $widths {
        lappend cells [format "%-*s" $width $cell]
    }
    lappend lines "| [join $cells { | }] |"
    if {[llength $lines] == 1} {
        set rule {}
        foreach width $widths {
            lappend rule [string repeat - $width]
        }
        lappend lines "| [join $rule { | }] |"
    }
}
lappend lines ""
if {[llength $misses] == 0} {
    lappend lines "Every figure meets its limit."
} else {
    lappend lines "Limits missed:"
    lappend lines ""
    foreach miss $misses {
        lappend lines "- $miss"
    }
}
set table [join $lines \n]

# Print and save the table
set path [file join $build table.md]
set handle [open $path w]
puts $handle $table
close $handle
puts ""
puts $table
puts ""
puts "$study: table written to $path"
puts "$study: [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s for $total runs"

if {[llength $failures] > 0} {
    puts "$study: [llength $failures] runs failed: [join $failures {, }]"
    exit 1
}

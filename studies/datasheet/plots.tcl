#!/usr/bin/env tclsh
# elmtaper datasheet curves

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set config studies/datasheet/datasheet.toml
set build build/datasheet
set images doc/img
set largest_png 61440
set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc progress {text} {
    puts "datasheet: $text"
    flush stdout
}

source [file join $root scripts files.tcl]

# Run benches at some corners in one folder and check every run printed figures
proc simulate {name benches corners} {
    global config build
    set folder [file join $build $name]
    set log [file join $build $name.log]
    set command [list signoff sim $config {*}$benches --corner [join $corners ,] --out $folder -j 2]
    progress "running [join $benches {, }] at [join $corners {, }]"
    set started [clock milliseconds]
    set status [catch {exec {*}$command >& $log}]
    set output [slurp $log]
    set problems {}
    foreach bench $benches {
        foreach corner $corners {
            if {![regexp -line "^$bench $corner: (.*)$" $output -> summary]} {
                lappend problems "$bench at $corner printed no figures"
            } elseif {![regexp {^\w+=\S} $summary]} {
                lappend problems "$bench at $corner failed: $summary"
            } else {
                progress "  $bench at $corner: $summary"
            }
        }
    }
    if {[llength $problems] > 0} {
        fail "[join $problems {; }]; see $log"
    }
    if {$status} {
        fail "signoff sim exited with an error, see $log"
    }
    progress [format "  %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    return [file join $folder spec]
}

# Read the columns of a wrdata file, checking that every entry is a number
proc columns {path least} {
    global number
    set rows {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        foreach entry $line {
            if {![regexp $number $entry]} {
                fail "$path holds '$entry', which is no number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < $least} {
        fail "$path holds [llength $rows] rows, fewer than $least"
    }
    return $rows
}

# Draw one gnuplot script into a PNG and check its size
proc draw {name script} {
    global build images largest_png
    set path [file join $images $name.png]
    set commands [file join $build $name.gp]
    spill $commands "set terminal pngcairo size 640,400 font 'DejaVu Sans,9' noenhanced\nset output '$path'\n$script"
    file delete $path
    if {[catch {exec gnuplot $commands >& [file join $build $name.gp.log]}]} {
        fail "gnuplot failed on $commands, see [file join $build $name.gp.log]"
    }
    if {![file isfile $path] || [file size $path] == 0} {
        fail "gnuplot wrote no $path"
    }
    if {[file size $path] > $largest_png} {
        fail "$path is [file size $path] bytes, more than $largest_png"
    }
    progress "wrote $path ([expr {[file size $path] / 1024}] kB)"
}

# Check the tools and inputs
if {$argc != 0} {
    fail "usage: tclsh studies/datasheet/plots.tcl"
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
foreach tool {signoff ngspice gnuplot git} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found on PATH"
    }
}
foreach cell {input_termination core output_buffer cmfb bias diode_rail} {
    if {![file isfile build/xschem/$cell.spice]} {
        fail "no build/xschem/$cell.spice, run make netlist first"
    }
}
if {![file isfile build/layout/core.gds]} {
    fail "no build/layout/core.gds, run make layout first"
}
if {[catch {exec git describe --always --dirty} revision]} {
    fail "git describe failed: $revision"
}
set started [clock milliseconds]
file mkdir $build $images

# List the corners of the configuration
set corners {}
foreach block [regexp -all -inline {\[\[corner\]\][^\[]*} [slurp $config]] {
    if {[regexp -line {^\s*name\s*=\s*"(\w+)"} $block -> name]} {
        lappend corners $name
    }
}
if {[llength $corners] != 5 || [lindex $corners 0] ne "typical"} {
    fail "$config must list the five corners, typical first, not '$corners'"
}

# Run the curves
set gain_runs [simulate gain {gain_high gain_low} $corners]
set typical_runs [simulate typical {step_high step_low noise} typical]

# Check the curves
foreach range {high low} {
    foreach corner $corners {
        columns [file join $gain_runs gain_$range $corner gain.txt] 100
    }
    columns [file join $typical_runs step_$range typical step.txt] 1000
}
columns [file join $typical_runs noise typical noise.txt] 39
set source "ngspice on the extracted core with the other blocks as schematics, work tree $revision"

# Draw the gain in both ranges
set colours {typical #1f5fa8 slow_cold #2ca02c slow_hot #d62728 fast_hot #ff7f0e fast_cold #9467bd}
set curves {}
foreach range {high low} dash {1 2} {
    foreach corner $corners {
        set data [file join $gain_runs gain_$range $corner gain.txt]
        set title [expr {$range eq "high" ? $corner : ""}]
        lappend curves "'$data' using (\$1/1e9):2 with lines dt $dash lw 1.5 lc rgb '[dict get $colours $corner]' title '$title'"
    }
}
draw datasheet_gain [join [list \
    "set title 'elmtaper differential gain, high range (solid) and low range (dashed), five corners'" \
    "set label 1 'make datasheet: signoff sim $config gain_high gain_low,' at screen 0.01, screen 0.05" \
    "set label 2 '$source' at screen 0.01, screen 0.02" \
    "set bmargin 6" \
    "set logscale x" \
    "set format x '%g'" \
    "set xrange \[0.01:100\]" \
    "set yrange \[-10:20\]" \
    "set xlabel 'frequency (GHz)'" \
    "set ylabel '(outp - outn) / (inp - inn) (dB)'" \
    "set grid" \
    "set key bottom left" \
    "plot [join $curves {, }]"] \n]\n

# Draw the step in both ranges at typical
# The left panel widens the first 400 ps, because the edge is lost at the scale of 3 ns.
set high [file join $typical_runs step_high typical step.txt]
set low [file join $typical_runs step_low typical step.txt]
set traces [join [list \
    "plot '$high' using (\$1*1e9):(\$4*1e3) with lines lw 1.5 lc rgb '#1f5fa8' title 'outp - outn, high range', \\" \
    "     '$low' using (\$1*1e9):(\$4*1e3) with lines lw 1.5 lc rgb '#d62728' title 'outp - outn, low range', \\" \
    "     '$high' using (\$1*1e9):(\$2*1e3) with lines lw 1 lc rgb '#808080' title 'inp - inn'"] \n]
draw datasheet_step [join [list \
    "set label 1 'make datasheet: signoff sim $config step_high step_low --corner typical,' at screen 0.01, screen 0.05" \
    "set label 2 '$source' at screen 0.01, screen 0.02" \
    "set multiplot title 'elmtaper response to a 100 mV differential input step, typical'" \
    "set yrange \[-50:700\]" \
    "set xlabel 'time (ns)'" \
    "set ylabel 'differential voltage (mV)'" \
    "set grid" \
    "set tmargin 3" \
    "set bmargin 7" \
    "set size 0.5, 1" \
    "set origin 0, 0" \
    "set xrange \[0:0.4\]" \
    "set xtics 0.1" \
    "unset key" \
    $traces \
    "unset label 1" \
    "unset label 2" \
    "unset ylabel" \
    "set origin 0.5, 0" \
    "set xrange \[0:3\]" \
    "set xtics 0.5" \
    "set key center right" \
    $traces \
    "unset multiplot"] \n]\n

# Draw the noise figure at typical
draw datasheet_noise [join [list \
    "set title 'elmtaper noise figure, high range, typical, source at 290 K'" \
    "set label 1 'make datasheet: signoff sim $config noise --corner typical (.noise),' at screen 0.01, screen 0.05" \
    "set label 2 '$source' at screen 0.01, screen 0.02" \
    "set bmargin 6" \
    "set xrange \[1:20\]" \
    "set xlabel 'frequency (GHz)'" \
    "set ylabel 'noise figure (dB)'" \
    "set grid" \
    "unset key" \
    "plot '[file join $typical_runs noise typical noise.txt]' using (\$1/1e9):2 with linespoints pt 7 ps 0.5 lw 1.5 lc rgb '#1f5fa8'"] \n]\n

# Check the pictures of the other studies
set missing {}
foreach {picture command} {eye_high_typical.png "make eye" core_layout.png "make picture"} {
    set path [file join $images $picture]
    if {![file isfile $path]} {
        lappend missing "$path (made by $command)"
        continue
    }
    set size [file size $path]
    set note [expr {$size > $largest_png ? ", over [expr {$largest_png / 1024}] kB" : ""}]
    progress "found $path from $command ([expr {$size / 1024}] kB$note)"
}
progress [format "curves done in %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
if {[llength $missing] > 0} {
    fail "the datasheet shows pictures that are missing: [join $missing {, }]"
}

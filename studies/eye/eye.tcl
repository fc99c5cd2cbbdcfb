#!/usr/bin/env tclsh
# elmtaper eye study

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source [file join studies eye measure.tcl]

set build [file join $root build eye]
set limits signoff/elmtaper.limits.toml
set config signoff/elmtaper.toml
set study studies/eye/eye.toml
set osdi [file join $root build model elmtaper.osdi]

proc fail {message} {
    regsub {^eye: } $message "" message
    puts stderr "eye: $message"
    exit 1
}

proc progress {text} {
    puts "eye: $text"
    flush stdout
}

source [file join $root scripts files.tcl]

# Read the corners of the locked limits
proc corners {} {
    set corners [dict create]
    foreach block [regexp -all -inline {\[\[corner\]\][^\[]*} [slurp $::limits]] {
        set corner [dict create process tt res typ cap typ hbt typ params {}]
        foreach key {name process res cap hbt} {
            if {[regexp -line "^\\s*$key\\s*=\\s*\"(\\w+)\"" $block -> value]} {
                dict set corner $key $value
            }
        }
        foreach key {vdd temp} {
            if {![regexp -line "^\\s*$key\\s*=\\s*(\\S+)" $block -> value]} {
                fail "a corner of $::limits has no $key"
            }
            dict set corner $key $value
        }
        if {[regexp -line {^\s*params\s*=\s*\{(.*)\}} $block -> listed]} {
            foreach {-> name value} [regexp -all -inline {(\w+)\s*=\s*([^,\s]+)} $listed] {
                dict set corner params $name $value
            }
        }
        if {![dict exists $corner name]} {
            fail "a corner of $::limits has no name"
        }
        dict set corners [dict get $corner name] $corner
    }
    if {![dict exists $corners typical]} {
        fail "no typical corner in $::limits"
    }
    return $corners
}

# Build the model section and conditions of one corner
proc header {corner} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set process [dict get $corner process]
    set text ""
    foreach {library section} [list \
        cornerMOSlv.lib mos_$process cornerMOShv.lib mos_$process \
        cornerRES.lib res_[dict get $corner res] cornerCAP.lib cap_[dict get $corner cap] \
        cornerHBT.lib hbt_[dict get $corner hbt] cornerDIO.lib dio_$process] {
        append text ".lib [file join $kit $library] $section\n"
    }
    append text ".include [file join $kit sg13g2_bondpad.lib]\n"
    if {![regexp -line {^options\s*=\s*"(.*)"} [slurp $::config] -> options]} {
        fail "no spice options in $::config"
    }
    # Integrate the model with Gear. The fit parks unused poles near 10 THz,
    # where trapezoidal steps ring and crawl, and at typical both methods agree
    # to 0.01 % in height and width.
    append text ".option seed=1 $options method=gear\n"
    append text ".temp [dict get $corner temp]\n.param vdd=[dict get $corner vdd]\n"
    dict for {name value} [dict get $corner params] {
        append text ".param $name=$value\n"
    }
    return $text
}

# Run the model bench at one corner and read what it prints
proc fit {corner} {
    set folder [file join $::build model $corner]
    set log [file join $::build model $corner.log]
    file mkdir [file dirname $folder]
    progress "fitting the model at $corner"
    set code [catch {exec signoff sim $::config model --corner $corner --out $folder -j 1 >& $log}]
    set output [slurp $log]
    if {![regexp -line "^model $corner: (.*)$" $output -> summary] || ![regexp {^\w+=\S} $summary]} {
        fail "the model bench printed no figures at $corner, see $log"
    }
    if {$code && ![regexp -line {^row model_bandwidth, (met|missed)} $output]} {
        fail "the model bench failed at $corner, see $log"
    }
    set figures [dict create]
    foreach item [split $summary ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value] || ![eye::finite $value]} {
            fail "unreadable figure '$item' from the model bench at $corner"
        }
        dict set figures $name $value
    }
    return $figures
}

# Turn the printed figures into a model card
# A parameter is printed under its own name or with a unit after it. Those
# the bench does not print keep the defaults of model/elmtaper.va.
proc card {figures} {
    set scales {"" 1 ghz 1e9 mhz 1e6 khz 1e3 hz 1 ns 1e-9 ps 1e-12 us 1e-6 pct 0.01
        ohm 1 kohm 1e3 ma 1e-3 ua 1e-6 mv 1e-3 v 1 db db}
    set parameters [regexp -all -inline {parameter\s+real\s+(\w+)\s*=} [slurp model/elmtaper.va]]
    if {[llength $parameters] == 0} {
        fail "no parameters in model/elmtaper.va"
    }
    set card ".model elmtaper_fit elmtaper"
    set kept {}
    foreach {-> name} $parameters {
        set found 0
        foreach {unit scale} $scales {
            set key [expr {$unit eq "" ? $name : "${name}_$unit"}]
            if {![dict exists $figures $key]} {
                continue
            }
            set value [dict get $figures $key]
            if {$scale eq "db"} {
                set value [expr {pow(10, $value / 20.0)}]
            } else {
                set value [expr {$value * $scale}]
            }
            append card [format " %s=%.7g" $name $value]
            set found 1
            break
        }
        if {!$found} {
            lappend kept $name
        }
    }
    return [list $card $kept]
}

# Write the start-up file for the model runs
proc write_init {folder} {
    set text "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
    foreach library [lsort [glob -directory [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi] *.osdi]] {
        append text "osdi '$library'\n"
    }
    append text "osdi '$::osdi'\n"
    append text "setcs sourcepath = ( \$sourcepath '$::root' )\n"
    spill [file join $folder .spiceinit] $text
}

# Copy the fixture without its node sets
# The node sets name nets inside the transistor netlist, which the model
# does not have, and ngspice stops on them.
proc fixture {} {
    set text ""
    set skipping 0
    foreach line [split [slurp benches/fixture.inc] \n] {
        if {[regexp -nocase {^\s*\.nodeset\M} $line]} {
            set skipping 1
            continue
        }
        if {$skipping && [string match "+*" $line]} {
            continue
        }
        set skipping 0
        append text $line \n
    }
    return [string trimright $text]
}

# Drive the fitted model with the pattern in the eye deck
proc model_run {name corner range card} {
    set folder [file join $::build runs $name]
    file delete -force $folder
    file mkdir $folder
    write_init $folder

    set body [slurp studies/eye/eye_high.sp]
    regsub {^[^\n]*\n} $body "" body
    set model "$card\n.subckt elmtaper inp inn outp outn gain_high vcm iref vcc gnd\n"
    append model "nmodel inp inn outp outn gain_high vcm iref vcc gnd elmtaper_fit\n.ends elmtaper"
    set level [expr {$range eq "high" ? "{vdd}" : "0"}]
    foreach {pattern replacement} [list {^\.include netlist/elmtaper\.spice$} $model \
        {^\.param range_level=.*$} ".param range_level=$level" \
        {^\.include benches/fixture\.inc$} [fixture]] {
        if {![regsub -line $pattern $body [string map {\\ \\\\ & \\&} $replacement] body]} {
            fail "studies/eye/eye_high.sp has no line matching $pattern"
        }
    }
    spill [file join $folder eye.sp] "* elmtaper eye, model, $range range, $corner\n[header [dict get $::corners $corner]]$body"

    progress "running the model, $range range, $corner"
    set start [pwd]
    cd $folder
    set status [catch {exec env SPICE_USERINIT_DIR=$folder ngspice -b eye.sp >& eye.log}]
    cd $start
    set log [slurp [file join $folder eye.log]]
    set broken {^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|[Tt]imestep too small|Unable to open|no such command|is not a valid|^Undefined parameter}
    if {$status || [regexp -line $broken $log]} {
        fail "ngspice failed on $name, see [file join $folder eye.log]"
    }
    return [file join $folder eye.txt]
}

# Draw the eye with gnuplot
proc plot {waveform result title path} {
    set data [file rootname $path].dat
    set handle [open $data w]
    foreach trace [eye::traces $waveform $result] {
        foreach {offset value} $trace {
            puts $handle [format "%.3f %.3f" [expr {$offset * 1e12}] [expr {$value * 1e3}]]
        }
        puts $handle ""
    }
    close $handle

    set ui [expr {$pattern::ui * 1e12}]
    set label [format "height %.2f %% of the settled swing, width %.2f %% of the unit interval" \
        [expr {100 * [dict get $result height_share]}] [expr {100 * [dict get $result width_share]}]]
    set script "set terminal pngcairo size 640,400 font 'DejaVu Sans,9' noenhanced\n"
    append script "set output '$path'\n"
    append script "set title \"$title\"\n"
    append script "set xlabel 'time from the sampling instant (ps)'\n"
    append script "set ylabel 'outp - outn (mV)'\n"
    append script "set xrange \[-$ui:$ui\]\nset grid\nunset key\n"
    append script "set label 1 \"$label\" at graph 0.02, graph 0.96 front\n"
    append script [format "set arrow 1 from 0, %.3f to 0, %.3f heads size 2,90 lw 2 lc rgb '#c03030' front\n" \
        [expr {[dict get $result highest_zero] * 1e3}] [expr {[dict get $result lowest_one] * 1e3}]]
    append script [format "set arrow 2 from %.3f, %.3f to %.3f, %.3f heads size 2,90 lw 2 lc rgb '#c03030' front\n" \
        [expr {-[dict get $result width] * 0.5e12}] [expr {[dict get $result threshold] * 1e3}] \
        [expr {[dict get $result width] * 0.5e12}] [expr {[dict get $result threshold] * 1e3}]]
    append script "plot '$data' using 1:2 with lines lw 1 lc rgb '#c02060b0'\n"
    set commands [file rootname $path].gp
    spill $commands $script
    if {[catch {exec gnuplot $commands >& [file rootname $path].log}]} {
        fail "gnuplot failed, see [file rootname $path].log"
    }
    if {![file isfile $path] || [file size $path] == 0} {
        fail "gnuplot wrote no $path"
    }
    file delete $data
    return [file size $path]
}

proc figures_line {label result} {
    return [format "%-44s %9.2f %9.2f %9.1f %9.1f" $label \
        [expr {100 * [dict get $result height_share]}] [expr {100 * [dict get $result width_share]}] \
        [expr {1000 * [dict get $result swing]}] [expr {1e12 * [dict get $result delay]}]]
}

# Check the tools
set mode model
if {$argc == 1 && [lindex $argv 0] eq "transistors"} {
    set mode transistors
} elseif {$argc != 0} {
    fail "usage: tclsh studies/eye/eye.tcl ?transistors?"
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
foreach tool {signoff ngspice gnuplot} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found on PATH"
    }
}
if {![file isfile $osdi]} {
    fail "no $osdi, run make model first"
}
set corners [corners]
set rate "[format %g [expr {1e-9 / $pattern::ui}]] GBd"
set command [expr {$mode eq "model" ? "make eye" : "make eye-transistors"}]
set started [clock seconds]

# Write the stimulus
file mkdir $build
spill [file join $build prbs7.inc] "[pattern::sources].tran 0.5p [pattern::picoseconds [pattern::stop]]\n"
progress "PRBS7 at $rate, $pattern::symbols symbols measured after [format %g [expr {[pattern::window_start] * 1e9}]] ns"

# Fit the model where it is needed
set wanted [expr {$mode eq "model" ? [dict keys $corners] : "typical"}]
set fits [dict create]
foreach corner $wanted {
    dict set fits $corner [fit $corner]
}
set least typical
foreach corner $wanted {
    set bandwidth [dict get $fits $corner bw_h_ghz]
    progress [format "%-10s high-range bandwidth on transistors %.2f GHz, low range %.2f GHz" $corner $bandwidth [dict get $fits $corner bw_l_ghz]]
    if {$bandwidth < [dict get $fits $least bw_h_ghz]} {
        set least $corner
    }
}
if {$mode eq "model"} {
    progress "least high-range bandwidth at $least"
}

# Run the model cases
set cases {}
set chosen typical
if {$least ne "typical"} {
    lappend chosen $least
}
if {$mode eq "model"} {
    foreach corner $chosen {
        foreach range {high low} {
            lappend cases $corner $range
        }
    }
} else {
    set cases {typical high}
}
set lines {}
set told 0
foreach {corner range} $cases {
    lassign [card [dict get $fits $corner]] text kept
    if {[llength $kept] > 0 && !$told} {
        progress "the model bench prints no [join $kept {, }], so these keep their defaults"
        set told 1
    }
    set name model_${range}_$corner
    if {[catch {eye::evaluate [model_run $name $corner $range $text]} outcome]} {
        fail $outcome
    }
    lassign $outcome waveform result
    set image [file join $build $name.png]
    set size [plot $waveform $result "elmtaper model, $range range, $corner: $rate PRBS7 ($command)" $image]
    progress "wrote $image ([expr {($size + 1023) / 1024}] kB)"
    lappend lines [figures_line "model, $range range, $corner" $result]
}
if {$mode eq "model"} {
    file mkdir doc/img
    file copy -force [file join $build model_high_typical.png] doc/img/eye_high_typical.png
    progress "copied the typical high-range eye to doc/img/eye_high_typical.png"
}

# Run the transistors through signoff
if {$mode eq "transistors"} {
    set folder [file join $build transistors]
    set log [file join $build transistors.log]
    progress "running the transistors, high range, typical (a few minutes)"
    set code [catch {exec signoff sim $study eye_high --corner typical --out $folder -j 1 >& $log}]
    set output [slurp $log]
    if {$code || ![regexp -line {^eye_high typical: (.*)$} $output -> summary]} {
        fail "signoff sim of the eye bench failed, see $log"
    }
    set printed [dict create]
    foreach item [split $summary ,] {
        if {[regexp {^\s*(\w+)=(\S+)\s*$} $item -> key value] && [eye::finite $value]} {
            dict set printed $key $value
        }
    }
    foreach key {eye_height_pct eye_width_pct eye_swing_mv eye_delay_ps} {
        if {![dict exists $printed $key]} {
            fail "the eye bench printed no $key, see $log"
        }
    }
    set result [dict create \
        height_share [expr {[dict get $printed eye_height_pct] / 100}] \
        width_share [expr {[dict get $printed eye_width_pct] / 100}] \
        swing [expr {[dict get $printed eye_swing_mv] / 1000}] \
        delay [expr {[dict get $printed eye_delay_ps] * 1e-12}]]
    lappend lines [figures_line "extracted transistors, high range, typical" $result]

    # Draw the transistor eye from the waveform of the run
    set data [file join $folder spec eye_high typical eye.txt]
    if {[catch {eye::evaluate $data} outcome]} {
        fail $outcome
    }
    lassign $outcome waveform measured
    set image [file join $build transistors_high_typical.png]
    set size [plot $waveform $measured "elmtaper extracted transistors, high range, typical: $rate PRBS7 ($command)" $image]
    progress "wrote $image ([expr {($size + 1023) / 1024}] kB)"
}

# Print and keep the table
set table [list [format "%-44s %9s %9s %9s %9s" case "height %" "width %" "swing mV" "delay ps"]]
lappend table {*}$lines
spill [file join $build $mode.txt] "[join $table \n]\n"
puts [join $table \n]
progress "finished in [expr {[clock seconds] - $started}] s"

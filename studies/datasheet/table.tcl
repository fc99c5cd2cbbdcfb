#!/usr/bin/env tclsh
# elmtaper datasheet table

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set table_path doc/datasheet_table.md
set datasheet_path doc/datasheet.md
set start_marker "<!-- electrical characteristics: copied from $table_path by studies/datasheet/table.tcl -->"
set end_marker "<!-- end of electrical characteristics -->"
set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

# row, label in the datasheet, in the order printed
set labels {
    elmtaper:function_corners   "Step gain, high range"
    elmtaper:function_typical   "Step gain, high range"
    elmtaper:gain_high          "Gain at 100 MHz, high range"
    elmtaper:gain_low           "Gain at 100 MHz, low range"
    elmtaper:bandwidth_high     "-3 dB bandwidth, high range"
    elmtaper_core:bandwidth_high "-3 dB bandwidth, high range, core configuration"
    elmtaper:bandwidth_low      "-3 dB bandwidth, low range"
    elmtaper:overshoot_high     "Step overshoot, high range"
    elmtaper:overshoot_low      "Step overshoot, low range"
    elmtaper:step_tail          "Step change from 1 ns to 20 ns, high range"
    elmtaper:input_return_loss  "Differential input return loss to 8 GHz"
    elmtaper:noise_figure       "Noise figure at 5 GHz, high range"
    elmtaper:cmfb_phase_margin  "Common-mode loop phase margin"
    elmtaper:startup            "Output common-mode error after power-up"
    elmtaper:offset_yield       "Offset yield, within 30 mV in both ranges"
    elmtaper:cm_yield           "Common-mode yield, within 60 mV in both ranges"
    elmtaper:vce_max            "Largest npn13G2 VCE, idle and high-range step"
    elmtaper:vce_max_powerup    "Largest npn13G2 VCE, supply ramp of 1 us"
    elmtaper:follower_input_resistance "Least real part of a follower's differential input impedance, 0.1 to 300 GHz"
    elmtaper:power              "Supply power"
    elmtaper:model_gain_high    "Model DC gain, high range"
    elmtaper:model_bandwidth    "Model bandwidth error against the transistors"
}

proc fail {message} {
    puts stderr "datasheet table: $message"
    exit 1
}

proc progress {text} {
    puts "datasheet table: $text"
    flush stdout
}

source [file join $root scripts files.tcl]

# Read the [[spec]] rows of a configuration and its included limits, in signoff's order
proc spec_rows {config} {
    set text [slurp $config]
    set files {}
    if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> included]} {
        lappend files $included
    }
    lappend files $config
    set rows {}
    foreach path $files {
        set body [slurp $path]
        foreach section [regexp -all -inline {(?n)^\[\[spec\]\]\n(?:[^\[\n].*\n|\n)*} "$body\n"] {
            set row [dict create stretch false]
            foreach key {name figure about} {
                if {![regexp -line "^$key\\s*=\\s*\"(\[^\"\]*)\"" $section -> value]} {
                    fail "a row of $path has no $key"
                }
                dict set row $key $value
            }
            if {[regexp -line {^stretch\s*=\s*true} $section]} {
                dict set row stretch true
            }
            lappend rows $row
        }
    }
    if {[llength $rows] == 0} {
        fail "no rows in $config"
    }
    return $rows
}

# Read signoff's table.md, one list of cells a row
proc summary_rows {path} {
    set rows {}
    foreach line [lrange [split [string trim [slurp $path]] \n] 2 end] {
        set cells {}
        foreach cell [lrange [split $line |] 1 end-1] {
            lappend cells [string trim $cell]
        }
        if {[llength $cells] != 8} {
            fail "$path has a row of [llength $cells] columns: $line"
        }
        lappend rows $cells
    }
    return $rows
}

# Read values.csv into row name -> list of {where value}
proc csv_values {path} {
    global number
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not begin with the columns row,where,value,unit,netlist"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [lmap field [regexp -all -inline {(?:"[^"]*"|[^,]*)(?:,|$)} $line] {
            string trim [string trimright $field ,] \"
        }]
        lassign $fields row where value
        if {![regexp $number $value]} {
            fail "$path gives $row at $where as '$value', which is no number"
        }
        dict lappend values $row [list $where $value]
    }
    return $values
}

proc figure {value} {
    set text [format %.4g $value]
    if {[regexp {e} $text]} {
        set text [format %.3e $value]
    }
    return $text
}

proc limit_words {limit} {
    if {[regexp {^at least (\S+), at most (\S+)$} $limit -> least most]} {
        return "$least to $most"
    }
    return $limit
}

# Build the table entries of one signoff run
proc run_entries {name config folder} {
    set spec [file join $folder spec]
    set rows [spec_rows $config]
    set summary [summary_rows [file join $spec table.md]]
    set values [csv_values [file join $spec values.csv]]
    if {[llength $rows] != [llength $summary]} {
        fail "$config has [llength $rows] rows and [file join $spec table.md] [llength $summary]"
    }

    # Mark transistor rows extracted when the run used the drawn core
    set core [file join $folder netlists core.spice]
    set first [lindex [split [slurp $core] \n] 0]
    set transistors [expr {[string match "*extracted*" $first] ? "extracted" : "schematic"}]

    set entries {}
    foreach row $rows cells $summary {
        lassign $cells about limit worst unit where least most status
        if {$about ne [dict get $row about]} {
            fail "row [dict get $row name] of $config is '[dict get $row about]', but its line in table.md is '$about'"
        }
        set key $name:[dict get $row name]
        set found {}
        if {[dict exists $values [dict get $row name]]} {
            set found [dict get $values [dict get $row name]]
        }
        if {[string match "met*" $status]} {
            set verdict met
        } elseif {[string match "missed*" $status]} {
            set verdict unmet
        } elseif {$status eq "not measured"} {
            set verdict "no value"
        } else {
            fail "$key has the status '$status', which this script does not know"
        }
        if {$verdict ne "no value" && [llength $found] == 0} {
            fail "$key is $verdict in table.md but has no value in values.csv"
        }
        set bench [lindex [split [dict get $row figure] .] 0]
        lappend entries $key [dict create figure [dict get $row figure] limit [limit_words $limit] \
            unit $unit verdict $verdict stretch [dict get $row stretch] values $found \
            netlist [expr {$bench eq "model" ? "model" : $transistors}] names [list [dict get $row name]]]
    }
    return $entries
}

# Read the runs
set main_run [expr {$argc > 0 ? [lindex $argv 0] : "build/signoff/elmtaper"}]
set core_run [expr {$argc > 1 ? [lindex $argv 1] : "build/signoff/elmtaper_core"}]
if {$argc > 2} {
    fail "usage: tclsh studies/datasheet/table.tcl ?MAIN_RUN? ?CORE_RUN?"
}
foreach run [list $main_run $core_run] {
    if {![file isfile [file join $run spec values.csv]]} {
        fail "no [file join $run spec values.csv], so run signoff run on its configuration first"
    }
    set age [file mtime [file join $run spec values.csv]]
    foreach input [concat [glob -nocomplain build/xschem/*.spice] build/layout/core.gds] {
        if {[file isfile $input] && [file mtime $input] > $age} {
            progress "warning: $input is newer than the run in $run"
        }
    }
}
set entries [dict merge \
    [run_entries elmtaper signoff/elmtaper.toml $main_run] \
    [run_entries elmtaper_core signoff/elmtaper_core.toml $core_run]]
progress "read [dict size $entries] rows from $main_run and $core_run"
set verdict unknown
regexp {"verdict":\s*"(\w+)"} [slurp [file join $main_run report.json]] -> verdict

# Fold rows that judge one figure against one limit into the row with the most values
dict for {key entry} $entries {
    dict for {other kept} $entries {
        if {$other eq $key || ![dict exists $entries $other] || ![dict exists $entries $key]} {
            continue
        }
        if {[dict get $kept figure] ne [dict get $entry figure] || [dict get $kept limit] ne [dict get $entry limit]
                || [lindex [split $other :] 0] ne [lindex [split $key :] 0]} {
            continue
        }
        if {[llength [dict get $kept values]] >= [llength [dict get $entry values]]} {
            dict set kept names [concat [dict get $kept names] [dict get $entry names]]
            if {[dict get $entry verdict] ne "met"} {
                dict set kept verdict [dict get $entry verdict]
            }
            dict set entries $other $kept
            dict unset entries $key
        }
    }
}

# Order the rows, putting any row without a label last
set order {}
foreach {key label} $labels {
    if {[dict exists $entries $key]} {
        lappend order $key
    }
}
foreach key [dict keys $entries] {
    if {$key ni $order} {
        lappend order $key
    }
}

# Write the Markdown table
set lines [list "<!-- Generated by studies/datasheet/table.tcl (make datasheet) from $main_run/spec and $core_run/spec. Edit the script, not this file. -->" ""]
lappend lines "| Parameter | Row | Limit | Least | Typical | Greatest | Unit | Corners | Netlist | Status |"
lappend lines "|---|---|---|---:|---:|---:|---|---|---|---|"
set empty {}
set unmet {}
foreach key $order {
    set entry [dict get $entries $key]
    set label [expr {[dict exists $labels $key] ? [dict get $labels $key] : [dict get $entry figure]}]
    set run [lindex [split $key :] 0]
    set names [join [lmap row [dict get $entry names] {string cat `$row`}] ", "]
    if {$run ne "elmtaper"} {
        set names "$names ($run)"
    }
    set found [dict get $entry values]
    set least -
    set typical -
    set most -
    set corners -
    if {[llength $found] > 0} {
        set numbers [lsort -real [lmap pair $found {lindex $pair 1}]]
        set least [figure [lindex $numbers 0]]
        set most [figure [lindex $numbers end]]
        foreach pair $found {
            if {[lindex $pair 0] eq "typical"} {
                set typical [figure [lindex $pair 1]]
            }
        }
        set corners [expr {[llength $found] == 5 ? "all five" : [join [lmap pair $found {lindex $pair 0}] "; "]}]
    }
    set status [dict get $entry verdict]
    if {$status eq "unmet"} {
        set measured [string trim "[expr {$least eq $most ? $least : "$least to $most"}] [dict get $entry unit]"]
        lappend unmet "$label, $measured against [dict get $entry limit]"
        set status "**unmet**"
    } elseif {$status eq "no value"} {
        lappend empty $label
        set status "**no value**"
    }
    if {[dict get $entry stretch]} {
        append status " (stretch)"
    }
    set unit [expr {[dict get $entry unit] eq "" ? "share" : [dict get $entry unit]}]
    lappend lines "| $label | $names | [dict get $entry limit] | $least | $typical | $most | $unit | $corners | [dict get $entry netlist] | $status |"
}
lappend lines "" "The run in `$main_run` ended SIGNOFF $verdict."
if {[llength $unmet] > 0} {
    lappend lines "" "These rows are unmet:" ""
    foreach row $unmet {
        lappend lines "- $row"
    }
}
if {[llength $empty] > 0} {
    lappend lines "" "These rows have no value, because a simulation failed at one corner or more (`$main_run/report.json` gives the reason):" ""
    foreach row $empty {
        lappend lines "- $row"
    }
}

# Quote the pending rows of the table's open rows
set pending [dict create]
foreach line [split [slurp signoff/pending] \n] {
    if {[regexp {^(\S+):spec:(\S+)\s+(.*)$} $line -> run row reason]} {
        dict set pending $run:$row $reason
    }
}
foreach key $order {
    if {[dict get $entries $key verdict] ne "met" && [dict exists $pending $key]} {
        lappend lines "" "Pending, as signoff/pending gives it for `[lindex [split $key :] 1]`: [dict get $pending $key]."
    }
}
set table [join $lines \n]
spill $table_path "$table\n"
progress "wrote $table_path, [llength $order] rows, [llength $unmet] unmet, [llength $empty] without a value"

# Copy the table into the datasheet between its markers
set text [slurp $datasheet_path]
set start [string first $start_marker $text]
set end [string first $end_marker $text]
if {$start < 0 || $end < $start} {
    fail "$datasheet_path lacks the markers '$start_marker' and '$end_marker'"
}
set body [join [lrange $lines 2 end] \n]
set text "[string range $text 0 [expr {$start + [string length $start_marker] - 1}]]\n$body\n[string range $text $end end]"
spill $datasheet_path $text
progress "copied the table into $datasheet_path"

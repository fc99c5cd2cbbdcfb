#!/usr/bin/env tclsh
# Noise contributions at typical

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root

# group, patterns of device paths under the fixture
set groups {
    source              {rsourcep rsourcen}
    "input termination" {xdut.xterm.*}
    EF1                 {xdut.xcore.xqef1* xdut.xcore.xmef1*}
    EF2                 {xdut.xcore.xqef2* xdut.xcore.xmef2*}
    CE                  {xdut.xcore.xqce*}
    "CE sinks"          {xdut.xcore.xqsk* xdut.xcore.xrsk*}
    Ra/Rb               {xdut.xcore.xra* xdut.xcore.xrb}
    "gain switch"       xdut.xcore.xmsw
    CB                  {xdut.xcore.xqcb*}
    loads               {xdut.xcore.xrl*}
    "bleed sinks"       {xdut.xcore.xmbl*}
    buffer              {xdut.xbuf.*}
    others              {*}
}

proc fail {message} {
    puts stderr "noise: $message"
    exit 1
}

source [file join $root scripts files.tcl]

# Map each subcircuit's instances to what they instantiate
proc instances {text} {
    set map {}
    set owner ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> owner]} {
            set owner [string tolower $owner]
            dict set map $owner ""
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set owner ""
            continue
        }
        if {![regexp -nocase {^x\S*} $line name]} {
            continue
        }
        set name [string tolower $name]
        set words {}
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend words $word
        }
        dict set map "$owner.$name" [lindex $words end]
    }
    return $map
}

# Find the first group that a device path matches
proc group {path} {
    foreach {group patterns} $::groups {
        foreach pattern $patterns {
            if {[string match $pattern $path]} {
                return $group
            }
        }
    }
}

# Find the kit device that a noise path belongs to, as its instance and kind
proc device {map path} {
    set owner ""
    set instance {}
    set kind resistor
    foreach part [split $path .] {
        lappend instance $part
        if {![dict exists $map "$owner.$part"]} {
            break
        }
        set kind [dict get $map "$owner.$part"]
        set owner [string tolower $kind]
        if {![dict exists $map $owner]} {
            break
        }
    }
    return [list [join $instance .] $kind]
}

if {$argc != 1} {
    fail "usage: tclsh studies/noise/contributions.tcl BUILD_FOLDER"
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
set cells ""
foreach cell [regexp -all -inline {\w+} $listed] {
    append cells [slurp [file join build xschem $cell.spice]] \n
}
set handle [open [file join $folder cells.spice] w]
puts -nonewline $handle $cells
close $handle

# Write the start-up file
set handle [open [file join $folder .spiceinit] w]
puts $handle "set num_threads=1"
puts $handle "set ng_nomodcheck"
foreach library [lsort [glob -directory [file join $kit osdi] *.osdi]] {
    puts $handle "osdi '$library'"
}
puts $handle "setcs sourcepath = ( \$sourcepath '$root' )"
close $handle

# Write the deck at typical from the noise bench
set bench [slurp benches/noise.sp]
regsub {(?s)\n\.control.*} $bench "" body
regsub {^[^\n]*\n} $body "" body
set handle [open [file join $folder contributions.sp] w]
puts $handle "* elmtaper noise contributions at typical"
foreach {library section} {
    cornerMOSlv.lib mos_tt
    cornerMOShv.lib mos_tt
    cornerRES.lib   res_typ
    cornerCAP.lib   cap_typ
    cornerHBT.lib   hbt_typ
    cornerDIO.lib   dio_tt
} {
    puts $handle ".lib [file join $kit models $library] $section"
}
puts $handle ".option seed=1 reltol=1e-4"
puts $handle ".temp 27"
puts $handle ".param vdd=3.45 vcm=1.65"
puts $handle ".include cells.spice"
puts $handle $body
puts $handle {.control
* Hold the source at 290 K as the bench does.
op
let source_shift = 16.85 - @rsourcep[temp]
alter @rsourcep[dtemp] = source_shift
alter @rsourcen[dtemp] = source_shift

* Keep every density in V^2/Hz, so that a negative one shows its sign.
set sqrnoise
noise v(outp,outn) vinput lin 1 5g 5g 1
setplot noise1
print all > contributions.txt
.endc
.end}
close $handle

# Run ngspice
puts "noise: running the typical corner in $folder"
flush stdout
file delete -force [file join $folder contributions.txt]
set start [pwd]
cd $folder
set status [catch {exec env SPICE_USERINIT_DIR=$folder ngspice -b contributions.sp >& contributions.log} message]
cd $start
set log [slurp [file join $folder contributions.log]]
if {$status || [regexp -line {^\s*(Error|error:)} $log]} {
    fail "ngspice failed, see $folder/contributions.log"
}

# Read the densities
set values {}
foreach line [split [slurp [file join $folder contributions.txt]] \n] {
    if {[regexp {^(\S.*?)\s+=\s+(\S+)\s*$} $line -> name value]} {
        if {![string is double -strict $value]} {
            fail "$name is not a number: $value"
        }
        dict set values $name $value
    }
}
foreach name {onoise_spectrum inoise_spectrum} {
    if {![dict exists $values $name]} {
        fail "ngspice printed no $name"
    }
}
set output [dict get $values onoise_spectrum]
set input [dict get $values inoise_spectrum]

# Check that no generator is negative
set negative {}
dict for {name value} $values {
    if {[string match onoise_* $name] && $value < 0} {
        lappend negative "$name = $value"
    }
}

# Find each device's total among its generators
set names [lsort [dict keys $values]]
set stems {}
foreach name $names {
    set end [string length onoise_]
    while {[set end [string first _ $name $end]] > 0} {
        dict set stems [string range $name 0 [expr {$end - 1}]] 1
        incr end
    }
}
set devices {}
foreach name $names {
    if {[string match onoise_* $name] && $name ne "onoise_spectrum" && [dict exists $stems $name]} {
        lappend devices $name
    }
}
if {[llength $devices] == 0} {
    fail "no device contributions in $folder/contributions.txt"
}

# Add the generators up by instance
set map [instances "$cells\n[slurp netlist/elmtaper.spice]\n[slurp benches/fixture.inc]"]
set sum 0.0
set found {}
foreach total $devices {
    set value [dict get $values $total]
    set sum [expr {$sum + $value}]
    regexp {^onoise_(?:[a-z]\.)?(.*)$} $total -> path
    lassign [device $map $path] instance kind
    dict set found $instance kind $kind
    dict set found $instance group [group $instance]
    dict set found $instance value [expr {[dict exists $found $instance value] ? [dict get $found $instance value] + $value : $value}]
}
if {abs($sum - $output) > 1e-3 * $output} {
    fail "the devices add up to $sum V^2/Hz, not to the total of $output"
}

# Add the instances up by group and by kind
set shares {}
set kinds {}
dict for {instance entry} $found {
    dict with entry {}
    if {$group eq "others" && [string match xdut.xcore.* $instance]} {
        fail "core device $instance is in no group"
    }
    foreach {table key} [list shares $group kinds $kind] {
        set row [expr {[dict exists [set $table] $key] ? [dict get [set $table] $key] : {0 0.0 inf}}]
        lassign $row count total least
        dict set $table $key [list [incr count] [expr {$total + $value}] [expr {min($least, $value)}]]
    }
}

# Print and save the tables
set gain [expr {$output / $input}]
set lines {}
lappend lines [format "%-18s %7s %12s %12s %12s" group devices "in nV/rtHz" "share %" "least V2/Hz"]
foreach {group patterns} $groups {
    if {![dict exists $shares $group]} {
        fail "no device in group $group"
    }
    lassign [dict get $shares $group] count total least
    lappend lines [format "%-18s %7d %12.3f %12.2f %12.3g" $group $count \
        [expr {1e9 * sqrt($total / $gain)}] [expr {100 * $total / $output}] $least]
}
lappend lines ""
lappend lines [format "%-18s %7s %12s %12s %12s" kind devices "in nV/rtHz" "share %" "least V2/Hz"]
foreach kind [lsort [dict keys $kinds]] {
    lassign [dict get $kinds $kind] count total least
    lappend lines [format "%-18s %7d %12.3f %12.2f %12.3g" $kind $count \
        [expr {1e9 * sqrt($total / $gain)}] [expr {100 * $total / $output}] $least]
}
lappend lines ""
lappend lines [format "input-referred noise %.3f nV/rtHz, output noise %.3f nV/rtHz" \
    [expr {1e9 * sqrt($input)}] [expr {1e9 * sqrt($output)}]]
lappend lines [format "noise figure %.3f dB with the source at 290 K" \
    [expr {10 * log10($input / (4 * 1.380649e-23 * 290 * 100))}]]
lappend lines "negative generators: [llength $negative] of [llength [lsearch -all -glob $names onoise_*]]"
lappend lines {*}$negative

set table [join $lines \n]
set handle [open [file join $folder table.txt] w]
puts $handle $table
close $handle
puts $table
puts "noise: table written to [file join $folder table.txt]"
if {[llength $negative] > 0} {
    fail "negative noise contributions"
}

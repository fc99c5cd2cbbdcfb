# elmtaper model bench

package require Tcl 8.6

set root [pwd]
source [file join $root model fit.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

source [file join $root scripts files.tcl]

proc progress {text} {
    puts "model: $text"
    flush stdout
}

source [file join $root scripts simulate.tcl]

# Read what signoff provides
lassign [signoff_setup] folder corner header netlist
set osdi [file join $root build model elmtaper.osdi]
if {![file isfile $osdi]} {
    fail "no $osdi, run make model first"
}
file mkdir $folder

# Write the response out after the sweep of the shared AC measurement
set measure [slurp [file join $root benches meas ac.inc]]
if {![regexp -line -indices {^ac .*$} $measure sweep]} {
    fail "benches/meas/ac.inc has no ac line"
}
set end [lindex $sweep 1]
set written [string range $measure 0 $end]
append written "\nlet response = (v(outp)-v(outn))/(v(inp)-v(inn))\nwrdata @RESPONSE@ response"
append written [string range $measure [expr {$end + 1}] end]

set stimulus {
vcc vcc 0 {vdd}

vsourcep srcp vcc dc 0 ac 0.5
vsourcen srcn vcc dc 0 ac -0.5
}
set levels {high {{vdd}} low 0}
set tags {high h low l}

# Buffer output resistance (typical, from an AC study of the output impedance)
# and the sampler load of the fixture, taken out of the response before the fit
set output_resistance 17.5
set sampler_resistance 500.0
set sampler_capacitance 100e-15
set reference_current 100e-6

# The fixture for the model, less any .nodeset or .ic, since those name inner
# nodes of the transistor netlist that the model does not have
set fixture ""
set dropping 0
foreach line [split [slurp [file join $root benches fixture.inc]] \n] {
    if {[regexp -nocase {^\s*\.(nodeset|ic)\y} $line]} {
        set dropping 1
        continue
    }
    if {$dropping && [string match +* [string trimleft $line]]} {
        continue
    }
    set dropping 0
    append fixture $line \n
}

# Supply current and iref voltage, read once before the high-range sweep
# (the fixture feeds iref with reference_current)
set idle {
.control
op
let supply = -i(vcc)
let reference = v(iref)
print supply reference
.endc
}

# Simulate both ranges on transistors
set responses {}
set bandwidths {}
foreach {range level} $levels {
    progress "$corner, $range range on transistors"
    set data [file join $folder transistors_$range.txt]
    file delete $data
    set deck "* elmtaper model fit, $range range, transistors\n"
    append deck ".include \"$header\"\n.include \"$netlist\"\n"
    append deck ".param range_level=$level\n"
    append deck ".include \"[file join $root netlist elmtaper.spice]\"\n"
    append deck ".include \"[file join $root benches fixture.inc]\"\n"
    append deck ".include \"[file join $root benches nodeset.inc]\"\n"
    append deck $stimulus \n
    if {$range eq "high"} {
        append deck $idle \n
    }
    append deck [string map [list @RESPONSE@ $data] $written] \n
    append deck ".end\n"
    set figures [simulate transistors_$range $deck]
    dict set bandwidths $range [figure $figures bw_ghz transistors_$range]
    if {$range eq "high"} {
        set supply [figure $figures supply transistors_$range]
        set reference [figure $figures reference transistors_$range]
    }
    if {[catch {fit::read_response $data} points]} {
        fail $points
    }
    dict set responses $range [fit::deembed $points $output_resistance $sampler_resistance $sampler_capacitance]
}

# Fit each range with its own doublet
set fits {}
foreach {range level} $levels {
    progress "fitting the $range range"
    if {[catch {fit::fit [dict get $responses $range]} result]} {
        fail "$range range: $result"
    }
    dict set fits $range $result
}

# Share the time constant of the range with the larger tail
set strong high
set weak low
if {abs([dict get $fits low tail]) > abs([dict get $fits high tail])} {
    set strong low
    set weak high
}
set tau [dict get $fits $strong tau]
progress "refitting the $weak range with the $strong range's tail time constant"
if {[catch {fit::fit [dict get $responses $weak] -tau $tau} result]} {
    fail "$weak range: $result"
}
dict set fits $weak $result

# Model card
set card ".model elmtaper_fit elmtaper"
foreach {range tag} $tags {
    set fitted [dict get $fits $range]
    foreach name {gain fp1 fp2 f0 q fz tail} {
        append card [format " %s_%s=%.7g" $name $tag [dict get $fitted $name]]
    }
}
append card [format " tau_tail=%.7g r_out=%.7g i_supply=%.7g r_iref=%.7g" $tau $output_resistance $supply [expr {$reference / $reference_current}]]

# Load the compiled model after the kit's own
set init [slurp [file join $env(SPICE_USERINIT_DIR) .spiceinit]]
if {![regexp -line {^set num_threads=1} $init]} {
    append init "set num_threads=1\n"
}
append init "osdi '$osdi'\n"
spill [file join $folder .spiceinit] $init

# Measure the model in the same fixture
set measured {}
foreach {range level} $levels {
    progress "$corner, $range range on the model"
    set deck "* elmtaper model, $range range\n"
    append deck ".include \"$header\"\n"
    append deck "$card\n"
    append deck ".subckt elmtaper inp inn outp outn gain_high vcm iref vcc gnd\n"
    append deck "nmodel inp inn outp outn gain_high vcm iref vcc gnd elmtaper_fit\n"
    append deck ".ends elmtaper\n"
    append deck ".param range_level=$level\n"
    append deck $fixture \n
    append deck $stimulus \n
    append deck ".include \"[file join $root benches meas ac.inc]\"\n"
    append deck ".end\n"
    set figures [simulate model_$range $deck $folder]
    dict set measured $range [figure $figures bw_ghz model_$range]
}

# Fitted parameters
foreach {range tag} $tags {
    set fitted [dict get $fits $range]
    puts [format "gain_%s_db = %.5f" $tag [expr {20 * log10([dict get $fitted gain])}]]
    foreach name {fp1 fp2 f0 fz} {
        puts [format "%s_%s_ghz = %.5f" $name $tag [expr {[dict get $fitted $name] / 1e9}]]
    }
    puts [format "q_%s = %.5f" $tag [dict get $fitted q]]
    puts [format "tail_%s_pct = %.5f" $tag [expr {100 * [dict get $fitted tail]}]]
    puts [format "delay_%s_ps = %.5f" $tag [expr {[dict get $fitted delay] * 1e12}]]
    puts [format "fit_%s_rms_db = %.5f" $tag [dict get $fitted rms_db]]
    puts [format "fit_%s_rms_deg = %.5f" $tag [dict get $fitted rms_deg]]
}
puts [format "tau_tail_ns = %.5f" [expr {$tau * 1e9}]]
puts [format "i_supply_ma = %.5f" [expr {$supply * 1e3}]]
puts [format "r_iref_kohm = %.5f" [expr {$reference / $reference_current / 1e3}]]

# Bandwidths and the worse range's error
set errors {}
foreach {range tag} $tags {
    set transistors [dict get $bandwidths $range]
    set model [dict get $measured $range]
    puts [format "bw_%s_ghz = %.5f" $tag $transistors]
    puts [format "bw_%s_model_ghz = %.5f" $tag $model]
    lappend errors [fit::bandwidth_error $transistors $model]
}
puts [format "bw_error_pct = %.5f" [fit::worst_error $errors]]

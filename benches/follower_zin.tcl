# elmtaper follower input impedance bench

package require Tcl 8.6

set root [pwd]

proc fail {message} {
    puts stderr "follower_zin: $message"
    exit 1
}

source [file join $root scripts files.tcl]
source [file join $root scripts simulate.tcl]
source [file join $root benches probe.tcl]

proc progress {text} {
    puts "follower_zin: $text"
    flush stdout
}

# Read what signoff provides
lassign [signoff_setup] folder corner header netlist
file mkdir $folder

# Move the EF2 bases and the core's inputs onto probe nets
if {[catch {probe::core [split [slurp $netlist] \n]} result]} {
    fail "$netlist: $result"
}
lassign $result units cells
set probed [file join $folder cells_probed.spice]
spill $probed [join $cells \n]
progress "$corner, EF2 bases of $units units a side moved onto zin2p and zin2n"
if {[catch {probe::top [split [slurp [file join $root netlist elmtaper.spice]] \n]} top]} {
    fail "netlist/elmtaper.spice: $top"
}

# Drive the pins differentially, high range
set deck "* elmtaper follower input impedance\n"
append deck ".include \"$header\"\n.include \"$probed\"\n"
append deck ".param range_level={vdd}\n"
append deck [join $top \n] \n
append deck ".include \"[file join $root benches fixture.inc]\"\n"
append deck ".include \"[file join $root benches nodeset.inc]\"\n"
append deck "vcc vcc 0 {vdd}\n\n"
append deck "vsourcep srcp vcc dc 0 ac 0.5\nvsourcen srcn vcc dc 0 ac -0.5\n\n"
append deck ".include \"[file join $root benches meas zin.inc]\"\n.end\n"
progress "$corner, high range"
set figures [simulate zin $deck]

# Figures, with the frequency of each follower's least real part
set log [slurp [file join $folder zin.log]]
foreach stage {ef1 ef2} {
    set name r_${stage}_ohm
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s+at=\\s*(\\S+)" $log -> value frequency]} {
        fail "zin printed no $name with its frequency"
    }
    if {![string is double -strict $value] || ![string is double -strict $frequency]} {
        fail "zin printed $name as '$value' at '$frequency'"
    }
    puts [format "%s = %.4f" $name $value]
    puts [format "f_%s_ghz = %.4f" $stage [expr {$frequency / 1e9}]]
}
puts [format "r_least_ohm = %.4f" [figure $figures r_least_ohm zin]]

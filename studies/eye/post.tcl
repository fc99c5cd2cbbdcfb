# Eye figures of one transistor run

source [file join [file dirname [info script]] measure.tcl]

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    puts stderr "eye: SIGNOFF_DIR is not set, so run this through signoff"
    exit 1
}

# Measure the waveform that the deck wrote
if {[catch {eye::evaluate [file join $env(SIGNOFF_DIR) eye.txt]} outcome]} {
    puts stderr $outcome
    exit 1
}
set result [lindex $outcome 1]
puts [format "eye_height_pct = %.3f" [expr {100 * [dict get $result height_share]}]]
puts [format "eye_width_pct = %.3f" [expr {100 * [dict get $result width_share]}]]
puts [format "eye_swing_mv = %.3f" [expr {1000 * [dict get $result swing]}]]
puts [format "eye_delay_ps = %.3f" [expr {1e12 * [dict get $result delay]}]]

# ngspice runs of the command benches
# A script that sources this file defines fail and sets folder.

# Check what signoff provides and return the run folder, corner, header and netlist
proc signoff_setup {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SPICE_USERINIT_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set, so run this bench through signoff"
        }
    }
    return [list [file normalize $env(SIGNOFF_DIR)] $env(SIGNOFF_CORNER) \
        [file normalize $env(SIGNOFF_HEADER)] [file normalize $env(SIGNOFF_NETLIST)]]
}

# Run one deck in the bench folder and read the figures it prints
proc simulate {name deck {init ""}} {
    global folder env
    set path [file join $folder $name.sp]
    set log [file join $folder $name.log]
    spill $path $deck
    set saved $env(SPICE_USERINIT_DIR)
    if {$init ne ""} {
        set env(SPICE_USERINIT_DIR) $init
    }
    set status [catch {exec ngspice -b $path >& $log}]
    set env(SPICE_USERINIT_DIR) $saved
    set text [slurp $log]
    set broken {^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|[Tt]imestep too small|Unable to open|no such command|is not a valid|^Undefined parameter|Too (few|many) parameters}
    if {$status || [regexp -line $broken $text]} {
        fail "ngspice failed on $name, see $log"
    }
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> key value]} {
            continue
        }
        if {$value eq "failed"} {
            fail "$key in $name has no value, see $log"
        }
        if {[string is double -strict $value]} {
            dict set figures [string tolower $key] $value
        }
    }
    return $figures
}

proc figure {figures key name} {
    if {![dict exists $figures $key]} {
        fail "$name printed no $key"
    }
    return [dict get $figures $key]
}

#!/usr/bin/env tclsh
# Leaf cell netlisting

set repo [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $repo build xschem]

proc fail {message} {
    puts stderr "netlist: FAIL $message"
    exit 1
}

# Locate the PDK
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
    fail "PDK_ROOT is not set"
}
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
if {![file readable $rcfile]} {
    fail "kit xschemrc not found at $rcfile"
}

# Prepare HOME and output folder
# Create ~/.xschem up front because CI starts with an empty HOME and xschem keeps its state there.
if {![info exists env(HOME)] || $env(HOME) eq {}} {
    fail "HOME is not set"
}
file mkdir [file join $env(HOME) .xschem]
file mkdir $outdir

# Pick the schematics
if {$argc > 0} {
    set schematics $argv
} else {
    set schematics [lsort [glob -nocomplain -directory [file join $repo xschem] *.sch]]
}
if {[llength $schematics] == 0} {
    fail "no schematics to netlist"
}

# Read the pin order of a symbol
proc symbol_pins {path} {
    set handle [open $path]
    set pins {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^B 5 .*\{.*\mname=([^ \}]+)} $line -> pin]} {
            lappend pins $pin
        }
    }
    close $handle
    return $pins
}

# Check one netlist
proc check_netlist {cell netlist symbol} {
    if {![file exists $netlist]} {
        fail "$cell: no netlist written"
    }
    if {[file size $netlist] == 0} {
        fail "$cell: netlist is empty"
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle

    set headers [regexp -all -inline -line -nocase {^\.subckt\s+\S+.*$} $text]
    if {[llength $headers] != 1} {
        fail "$cell: expected one .subckt line, found [llength $headers]"
    }
    set ports [lassign [regexp -all -inline {\S+} [lindex $headers 0]] keyword name]
    if {$name ne $cell} {
        fail "$cell: .subckt is named $name"
    }
    if {[llength $ports] == 0} {
        fail "$cell: .subckt has no ports"
    }
    if {![regexp -line {^[^*.\s]} $text]} {
        fail "$cell: netlist has no devices"
    }
    if {![regexp -line -nocase {^\.ends\M} $text]} {
        fail "$cell: .ends is missing"
    }
    if {[regexp -line {^\*.*IS MISSING} $text line]} {
        fail "$cell: unresolved symbol ([string trim $line {* }])"
    }
    if {[regexp -line -nocase {^\s*\.(lib|include|inc)\M.*$} $text line]} {
        fail "$cell: model line in netlist ($line)"
    }

    # A pin without a label lands on a net that xschem names netN.
    foreach line [split $text \n] {
        if {[string match {[*.]*} $line]} {
            continue
        }
        if {[regexp {\m(net[0-9]+)\M} $line -> net]} {
            fail "$cell: unlabelled net $net in \"$line\""
        }
    }

    if {[file exists $symbol]} {
        set pins [symbol_pins $symbol]
        if {$pins ne $ports} {
            fail "$cell: ports \"$ports\" differ from symbol pins \"$pins\""
        }
    } else {
        puts "netlist: warning $cell has no symbol, ports follow the pin order in the schematic"
    }
    return $ports
}

# Netlist each schematic
set settings {set undo_type memory; set top_is_subckt 1; set lvs_netlist 0; set spiceprefix 1}
foreach schematic $schematics {
    set schematic [file normalize $schematic]
    if {![file readable $schematic]} {
        fail "cannot read $schematic"
    }
    set cell [file rootname [file tail $schematic]]
    set netlist [file join $outdir $cell.spice]
    set symbol [file rootname $schematic].sym
    puts "netlist: $cell"

    file delete -force $netlist
    if {[catch {
        exec xschem -n -s -q -x --rcfile $rcfile --tcl $settings \
            -o $outdir -N $cell.spice $schematic >@ stdout 2>@ stderr
    } message]} {
        if {[lindex $::errorCode 0] eq {CHILDSTATUS}} {
            set message "exit status [lindex $::errorCode 2]"
        }
        fail "$cell: xschem failed ($message)"
    }

    set ports [check_netlist $cell $netlist $symbol]
    puts "netlist: $cell ok, ports $ports -> [file join build xschem $cell.spice]"
}

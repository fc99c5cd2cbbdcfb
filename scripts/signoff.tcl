#!/usr/bin/env tclsh
# Sign-off of every configuration

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
if {$argc == 0} {
    puts stderr "signoff: no configuration given"
    exit 1
}

# Print the open items first
if {[file exists signoff/pending]} {
    puts "Open items (signoff/pending):"
    set handle [open signoff/pending]
    puts [string trimright [read $handle]]
    close $handle
    puts ""
}

# Run each configuration whole
set failed 0
foreach config $argv {
    puts "signoff: running $config"
    set status [catch {exec signoff run $config >@stdout 2>@stderr}]
    set path [file join build signoff [file rootname [file tail $config]] report.json]
    if {![file exists $path]} {
        puts "signoff: $config left no report"
        set failed 1
        continue
    }
    set handle [open $path]
    set report [read $handle]
    close $handle
    if {![regexp {"verdict":\s*"([^"]+)"} $report -> verdict]} {
        puts "signoff: $config left no verdict"
        set failed 1
    } elseif {$status || [string tolower $verdict] in {fail error}} {
        puts "signoff: $config ended in $verdict"
        set failed 1
    } else {
        puts "signoff: $config ended in $verdict"
    }
}
exit $failed

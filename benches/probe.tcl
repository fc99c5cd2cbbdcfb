# Probe nets at the follower bases
# Each proc returns the rewritten lines, or raises an error that says why not.

namespace eval probe {}

# Move the EF2 bases of the core subcircuit off e1p and e1n onto zin2p and zin2n
proc probe::core {lines} {
    set first [lsearch -regexp -nocase $lines {^\.subckt\s+core\s}]
    if {$first < 0} {
        error "no core subcircuit"
    }
    set last [lsearch -start $first -regexp -nocase $lines {^\.ends}]
    if {$last < 0} {
        error "the core subcircuit has no .ends"
    }
    if {[lsearch -regexp [lrange $lines $first $last] {\yzin2[pn]\y}] >= 0} {
        error "the core already has a net named zin2p or zin2n"
    }
    set moved {p 0 n 0}
    for {set index $first} {$index < $last} {incr index} {
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        if {[llength $fields] < 6 || ![string equal -nocase [lindex $fields 5] npn13g2]} {
            continue
        }
        lassign $fields device collector base emitter
        foreach side {p n} {
            if {$collector eq "rail" && $base eq "e1$side" && $emitter eq "e2$side"} {
                lset fields 2 zin2$side
                lset lines $index [join $fields " "]
                dict incr moved $side
            }
        }
    }
    set units [dict get $moved p]
    if {$units == 0 || $units != [dict get $moved n]} {
        error "found $units and [dict get $moved n] EF2 units on e1p and e1n"
    }
    return [list $units [linsert $lines $last "vzin2p e1p zin2p 0" "vzin2n e1n zin2n 0"]]
}

# Take the core's inputs in the top level off inp and inn onto zin1p and zin1n
proc probe::top {lines} {
    set result {}
    set found 0
    foreach line $lines {
        if {[regexp {^xcore\s+inp\s+inn\s+(.*)$} $line -> rest]} {
            lappend result "vzin1p inp zin1p 0" "vzin1n inn zin1n 0" "xcore zin1p zin1n $rest"
            incr found
        } else {
            lappend result $line
        }
    }
    if {$found != 1} {
        error "$found core instances on inp and inn"
    }
    return $result
}

# Eye study pattern

# Each source swings by 50 mV either way, which its 50 ohm and the input's
# own 50 ohm halve, so the pins see 100 mV of differential swing.
namespace eval pattern {
    variable ui 50e-12
    variable edge 15e-12
    variable amplitude 0.05
    variable seed 0x7f
    variable settle 1e-9
    variable reading 300e-12
    variable guard 8
    variable symbols 127
    variable trailer 4
}

# Generate PRBS7 (x^7 + x^6 + 1) from a seven-bit register
proc pattern::prbs7 {count {seed ""}} {
    if {$seed eq ""} {
        set seed $pattern::seed
    }
    set state [expr {$seed & 0x7f}]
    if {$state == 0} {
        error "pattern: a PRBS7 seed must not be zero"
    }
    set bits {}
    for {set index 0} {$index < $count} {incr index} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# List the symbols sent after the lead-in
# The guard symbols are the end of the period, so the measured window starts
# with the history that a repeating PRBS7 would give it.
proc pattern::sequence {} {
    variable guard
    variable symbols
    variable trailer
    set period [prbs7 $symbols]
    return [concat [lrange $period end-[expr {$guard - 1}] end] $period [lrange $period 0 [expr {$trailer - 1}]]]
}

# Give the time of the first symbol after the lead-in
proc pattern::first_symbol {} {
    return [expr {2 * $pattern::settle}]
}

# Give the start of the measured window
proc pattern::window_start {} {
    return [expr {[first_symbol] + $pattern::guard * $pattern::ui}]
}

proc pattern::stop {} {
    return [expr {[first_symbol] + [llength [sequence]] * $pattern::ui}]
}

# Give the windows of the settled low and high levels
proc pattern::level_windows {} {
    variable settle
    variable reading
    return [list [expr {$settle - $reading}] $settle [expr {2 * $settle - $reading}] [expr {2 * $settle}]]
}

proc pattern::picoseconds {time} {
    return [format %.10gp [expr {$time * 1e12}]]
}

# Build one side's PWL: low, then high, then the symbols, each edge a ramp
proc pattern::pwl {polarity} {
    variable ui
    variable edge
    variable settle
    variable amplitude
    set level(0) [expr {-$polarity * $amplitude}]
    set level(1) [expr {$polarity * $amplitude}]
    set points [list 0 $level(0) [picoseconds $settle] $level(0) [picoseconds [expr {$settle + $edge}]] $level(1)]
    set previous 1
    set time [first_symbol]
    foreach bit [sequence] {
        if {$bit != $previous} {
            lappend points [picoseconds $time] $level($previous) [picoseconds [expr {$time + $edge}]] $level($bit)
            set previous $bit
        }
        set time [expr {$time + $ui}]
    }
    lappend points [picoseconds [stop]] $level($previous)

    set lines {}
    set line "+ pwl("
    foreach {time value} $points {
        append line "$time $value "
        if {[string length $line] > 70} {
            lappend lines [string trimright $line]
            set line "+ "
        }
    }
    lappend lines "[string trimright $line])"
    return [join $lines \n]
}

# Write the two sources as a deck include
proc pattern::sources {} {
    set text "* PRBS7 at [format %g [expr {1e-9 / $pattern::ui}]] GBd, seed $pattern::seed\n"
    append text "vsourcep srcp vcc\n[pwl 1]\n"
    append text "vsourcen srcn vcc\n[pwl -1]\n"
    return $text
}

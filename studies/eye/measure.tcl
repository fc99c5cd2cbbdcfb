# Eye measurement

source [file join [file dirname [info script]] pattern.tcl]

namespace eval eye {}

# Read a time and value table written by wrdata
proc eye::read {path} {
    if {![file isfile $path]} {
        error "eye: no waveform $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    set times {}
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields time value
        if {[llength $fields] < 2 || ![finite $time] || ![finite $value]} {
            error "eye: line $number of $path is not a time and a value"
        }
        # Keep the last of points that print at one time, as ngspice's tiny
        # steps do at ten digits.
        if {[llength $times] > 0 && $time <= [lindex $times end]} {
            if {$time < [lindex $times end]} {
                error "eye: time runs backwards at line $number of $path"
            }
            lset values end [expr {double($value)}]
            continue
        }
        lappend times [expr {double($time)}]
        lappend values [expr {double($value)}]
    }
    if {[llength $times] < 100} {
        error "eye: $path holds [llength $times] points, too few for an eye"
    }
    return [list $times $values]
}

proc eye::finite {text} {
    return [expr {[string is double -strict $text] && $text == $text && abs($text) < 1e30}]
}

# Find the last point at or before a time
proc eye::locate {times time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "eye: the waveform ends before [format %.1f [expr {$time * 1e12}]] ps"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Interpolate the waveform at a time
proc eye::value {waveform time} {
    lassign $waveform times values
    set index [locate $times $time]
    if {$index == [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Average the waveform over an interval
proc eye::mean {waveform from to} {
    lassign $waveform times values
    if {$to <= $from} {
        error "eye: empty interval for a mean"
    }
    set first [locate $times $from]
    locate $times $to
    set area 0.0
    set time $from
    set level [value $waveform $from]
    for {set index [expr {$first + 1}]} {$index < [llength $times] && [lindex $times $index] < $to} {incr index} {
        set next [lindex $times $index]
        set next_level [lindex $values $index]
        set area [expr {$area + 0.5 * ($level + $next_level) * ($next - $time)}]
        set time $next
        set level $next_level
    }
    set last [value $waveform $to]
    set area [expr {$area + 0.5 * ($level + $last) * ($to - $time)}]
    return [expr {$area / ($to - $from)}]
}

# Measure one eye
# The latency option is the most whole symbols by which the output may lag
# the sent bits.
proc eye::measure {waveform options} {
    foreach name {ui start symbols low high bits bits_start latency} {
        if {![dict exists $options $name]} {
            error "eye: no $name given"
        }
        set $name [dict get $options $name]
    }
    lassign $waveform times values
    set swing [expr {$high - $low}]
    if {$swing <= 0} {
        error "eye: the settled high level is not above the low level"
    }
    set threshold [expr {($high + $low) / 2}]
    set stop [expr {$start + $symbols * $ui}]
    locate $times $start
    locate $times $stop

    # Collect the threshold crossings as phases of the unit interval
    set phases {}
    set first [locate $times $start]
    set previous_time [lindex $times $first]
    set previous [expr {[lindex $values $first] - $threshold}]
    for {set index [expr {$first + 1}]} {$index < [llength $times]} {incr index} {
        set time [lindex $times $index]
        if {$time > $stop} {
            break
        }
        set offset [expr {[lindex $values $index] - $threshold}]
        if {($previous < 0) != ($offset < 0)} {
            set crossing [expr {$previous_time + ($time - $previous_time) * $previous / ($previous - $offset)}]
            if {$crossing >= $start} {
                set phase [expr {fmod($crossing - $start, $ui)}]
                lappend phases $phase
            }
        }
        set previous_time $time
        set previous $offset
    }
    if {[llength $phases] < $symbols / 4} {
        error "eye: only [llength $phases] crossings in $symbols symbols"
    }

    # Take the widest gap between crossings as the opening
    set phases [lsort -real $phases]
    set width [expr {[lindex $phases 0] + $ui - [lindex $phases end]}]
    set center [expr {fmod([lindex $phases end] + $width / 2, $ui)}]
    for {set index 1} {$index < [llength $phases]} {incr index} {
        set gap [expr {[lindex $phases $index] - [lindex $phases $index-1]}]
        if {$gap > $width} {
            set width $gap
            set center [expr {[lindex $phases $index-1] + $gap / 2}]
        }
    }

    # Sample every symbol at the centre of the opening
    set samples {}
    for {set index 0} {$index < $symbols} {incr index} {
        lappend samples [value $waveform [expr {$start + $center + $index * $ui}]]
    }

    # Align the samples with the sent symbols
    set best ""
    for {set lag 0} {$lag <= $latency} {incr lag} {
        set score 0.0
        for {set index 0} {$index < $symbols} {incr index} {
            set symbol [expr {int(floor(($start + $center + $index * $ui - $bits_start) / $ui)) - $lag}]
            if {$symbol < 0 || $symbol >= [llength $bits]} {
                error "eye: the sent symbols do not cover the window"
            }
            set sign [expr {[lindex $bits $symbol] ? 1 : -1}]
            set score [expr {$score + $sign * ([lindex $samples $index] - $threshold)}]
        }
        set score [expr {2 * $score / ($symbols * $swing)}]
        if {$best eq "" || $score > $best} {
            set best $score
            set best_lag $lag
        }
    }

    # Refuse an output that does not follow the symbols
    # An inverted or unrelated output still correlates by about 1/127 at
    # other lags, so a quarter of the half swing is asked for.
    if {$best < 0.25} {
        error "eye: the output does not follow the sent symbols (correlation [format %.3f $best])"
    }

    # Take the lowest one and the highest zero
    set lowest_one ""
    set highest_zero ""
    for {set index 0} {$index < $symbols} {incr index} {
        set time [expr {$start + $center + $index * $ui}]
        set symbol [expr {int(floor(($time - $bits_start) / $ui)) - $best_lag}]
        set sample [lindex $samples $index]
        if {[lindex $bits $symbol]} {
            if {$lowest_one eq "" || $sample < $lowest_one} {
                set lowest_one $sample
            }
        } elseif {$highest_zero eq "" || $sample > $highest_zero} {
            set highest_zero $sample
        }
    }
    if {$lowest_one eq "" || $highest_zero eq ""} {
        error "eye: the window holds only one kind of symbol"
    }
    set delay [expr {$start + $center - ($bits_start + (int(floor(($start + $center - $bits_start) / $ui)) - $best_lag + 0.5) * $ui)}]

    set height [expr {$lowest_one - $highest_zero}]
    return [dict create \
        height $height height_share [expr {$height / $swing}] \
        width $width width_share [expr {$width / $ui}] \
        swing $swing threshold $threshold center $center delay $delay \
        lowest_one $lowest_one highest_zero $highest_zero crossings [llength $phases]]
}

# Measure an output that the study's pattern drove
proc eye::evaluate {path} {
    set waveform [read $path]
    lassign [pattern::level_windows] low_from low_to high_from high_to
    set options [dict create \
        ui $pattern::ui start [pattern::window_start] symbols $pattern::symbols \
        low [mean $waveform $low_from $low_to] high [mean $waveform $high_from $high_to] \
        bits [pattern::sequence] bits_start [pattern::first_symbol] latency $pattern::guard]
    return [list $waveform [measure $waveform $options]]
}

# Cut the window into two-symbol traces around each sampling instant
proc eye::traces {waveform result} {
    lassign $waveform times values
    set ui $pattern::ui
    set start [expr {[pattern::window_start] + [dict get $result center]}]
    set traces {}
    for {set index 1} {$index < $pattern::symbols} {incr index} {
        set middle [expr {$start + $index * $ui}]
        set from [locate $times [expr {$middle - $ui}]]
        set trace {}
        for {set point $from} {$point < [llength $times]} {incr point} {
            set offset [expr {[lindex $times $point] - $middle}]
            if {$offset > $ui} {
                break
            }
            if {$offset >= -$ui} {
                lappend trace $offset [lindex $values $point]
            }
        }
        lappend traces $trace
    }
    return $traces
}

# elmtaper response fit

package require Tcl 8.6

namespace eval fit {
    variable pi [expr {acos(-1)}]

    # How each parameter is held while fitting, and its range
    variable scales {gain log fp1 log fp2 log f0 log q log fz log tail linear tau log delay pico}
    variable bounds {
        gain {1e-3 1e3} fp1 {1e6 1e13} fp2 {1e6 1e13} f0 {1e6 1e13}
        q {0.05 20} fz {1e6 1e13} tail {-0.5 1} tau {1e-12 1e-5} delay {0 1e-10}
    }

    variable least_points 20
    variable least_decades 2.0
}

# Read an ngspice wrdata file of one complex vector
proc fit::read_response {path} {
    if {![file isfile $path]} {
        error "fit: no response file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set points {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "fit: $path line $number has [llength $fields] fields, not frequency, real and imaginary"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                error "fit: $path line $number holds '$field', not a number"
            }
        }
        lappend points $fields
    }

    # Check the sweep
    variable least_points
    variable least_decades
    if {[llength $points] < $least_points} {
        error "fit: $path holds [llength $points] points, fewer than $least_points"
    }
    set previous 0
    foreach point $points {
        lassign $point frequency real imaginary
        if {$frequency <= $previous} {
            error "fit: $path frequencies do not rise at $frequency Hz"
        }
        if {$real == 0 && $imaginary == 0} {
            error "fit: $path response is zero at $frequency Hz"
        }
        set previous $frequency
    }
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {log10($last / $first) < $least_decades} {
        error "fit: $path spans only $first to $last Hz"
    }
    return $points
}

# Magnitude in dB of one point
proc fit::db {real imaginary} {
    return [expr {10 * log10($real * $real + $imaginary * $imaginary)}]
}

# -3 dB point against the response at a reference frequency, last fall, linear between points
proc fit::bandwidth {points {reference 100e6}} {
    set level [expr {[db_at $points $reference] - 3}]
    set found ""
    set previous ""
    foreach point $points {
        lassign $point frequency real imaginary
        set gain [db $real $imaginary]
        if {$previous ne "" && [lindex $previous 1] >= $level && $gain < $level} {
            lassign $previous low low_gain
            set found [expr {$low + ($level - $low_gain) * ($frequency - $low) / ($gain - $low_gain)}]
        }
        set previous [list $frequency $gain]
    }
    if {$found eq ""} {
        error "fit: the response never falls 3 dB below its gain at $reference Hz"
    }
    return $found
}

# Gain in dB at one frequency, linear between points
proc fit::db_at {points frequency} {
    set previous ""
    foreach point $points {
        lassign $point here real imaginary
        set gain [db $real $imaginary]
        if {$here == $frequency} {
            return $gain
        }
        if {$previous ne "" && $here > $frequency} {
            lassign $previous low low_gain
            return [expr {$low_gain + ($gain - $low_gain) * ($frequency - $low) / ($here - $low)}]
        }
        set previous [list $here $gain]
    }
    error "fit: $frequency Hz is outside the response"
}

# Natural log of the model at one frequency, as {log magnitude, phase in radians}
proc fit::log_response {parameters frequency} {
    variable pi
    dict with parameters {}
    set ratio [expr {$frequency / $f0}]
    set magnitude [expr {log($gain)
        + 0.5 * log(1 + ($frequency / $fz) ** 2)
        - 0.5 * log(1 + ($frequency / $fp1) ** 2)
        - 0.5 * log(1 + ($frequency / $fp2) ** 2)
        - 0.5 * log((1 - $ratio * $ratio) ** 2 + ($ratio / $q) ** 2)}]
    set phase [expr {atan($frequency / $fz) - atan($frequency / $fp1) - atan($frequency / $fp2)
        - atan2($ratio / $q, 1 - $ratio * $ratio)}]

    # Thermal doublet (1 + tail / (1 + s tau)) / (1 + tail)
    set x [expr {2 * $pi * $frequency * $tau}]
    set denominator [expr {1 + $x * $x}]
    set real [expr {1 + $tail / $denominator}]
    set imaginary [expr {-$tail * $x / $denominator}]
    set magnitude [expr {$magnitude + 0.5 * log($real * $real + $imaginary * $imaginary) - log(1 + $tail)}]
    set phase [expr {$phase + atan2($imaginary, $real) - 2 * $pi * $frequency * $delay}]
    return [list $magnitude $phase]
}

# Complex response of the model, as {real imaginary}
proc fit::response {parameters frequency} {
    lassign [log_response $parameters $frequency] magnitude phase
    return [list [expr {exp($magnitude) * cos($phase)}] [expr {exp($magnitude) * sin($phase)}]]
}

# Complex log error of the model against each point, as log magnitude and phase in radians
proc fit::residuals {parameters points} {
    variable pi
    set result {}
    foreach point $points {
        lassign $point frequency real imaginary
        lassign [log_response $parameters $frequency] magnitude phase
        set error_phase [expr {$phase - atan2($imaginary, $real)}]
        lappend result [expr {$magnitude - 0.5 * log($real * $real + $imaginary * $imaginary)}]
        lappend result [expr {$error_phase - 2 * $pi * round($error_phase / (2 * $pi))}]
    }
    return $result
}

# Starting point from the measured gain and -3 dB point
proc fit::start {points} {
    variable pi
    lassign [lindex $points 0] lowest real imaginary
    set gain [expr {hypot($real, $imaginary)}]
    set corner [bandwidth $points [lindex $points 0 0]]

    # Tail from the change over the first decade
    set decade [db_at $points [expr {min(10 * $lowest, [lindex $points end 0])}]]
    set tail [expr {10 ** (([db $real $imaginary] - $decade) / 20.0) - 1}]
    set tau [expr {1 / (2 * $pi * 2 * $lowest)}]

    return [dict create gain $gain fp1 $corner fp2 [expr {3 * $corner}] f0 [expr {2 * $corner}] q 0.7 \
        fz [expr {4 * $corner}] tail $tail tau $tau delay 0.0]
}

# Whether the response changes over its first decade by more than the poles can explain
proc fit::shows_tail {points {threshold_db 0.005}} {
    set lowest [lindex $points 0 0]
    set first [db {*}[lrange [lindex $points 0] 1 2]]
    set decade [db_at $points [expr {min(10 * $lowest, [lindex $points end 0])}]]
    return [expr {abs($first - $decade) > $threshold_db}]
}

# Between the held and the fitted form of a parameter
proc fit::to_free {name value} {
    variable scales
    switch [dict get $scales $name] {
        log {return [expr {log($value)}]}
        pico {return [expr {$value * 1e12}]}
    }
    return $value
}

proc fit::from_free {name value limits} {
    variable scales
    switch [dict get $scales $name] {
        log {set value [expr {exp($value)}]}
        pico {set value [expr {$value * 1e-12}]}
    }
    lassign [dict get $limits $name] low high
    return [expr {min(max($value, $low), $high)}]
}

# Solve a small dense system by Gaussian elimination with partial pivoting
proc fit::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "fit: singular normal equations"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        set head [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $head}]
            if {$factor == 0} {
                continue
            }
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

proc fit::cost {residuals} {
    set sum 0.0
    foreach value $residuals {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# Levenberg-Marquardt on the chosen points, moving only the free parameters
proc fit::levenberg {points parameters free limits iterations} {
    set unpack {{parameters free x limits} {
        foreach name $free value $x {
            dict set parameters $name [fit::from_free $name $value $limits]
        }
        return $parameters
    }}
    set x {}
    foreach name $free {
        lappend x [to_free $name [dict get $parameters $name]]
    }
    set parameters [apply $unpack $parameters $free $x $limits]
    set residual [residuals $parameters $points]
    set cost [cost $residual]
    set count [llength $free]
    set lambda 1e-3
    set step 1e-6

    for {set iteration 1} {$iteration <= $iterations} {incr iteration} {
        # Jacobian by forward differences
        set columns {}
        for {set index 0} {$index < $count} {incr index} {
            set moved [lreplace $x $index $index [expr {[lindex $x $index] + $step}]]
            set shifted [residuals [apply $unpack $parameters $free $moved $limits] $points]
            set column {}
            foreach after $shifted before $residual {
                lappend column [expr {($after - $before) / $step}]
            }
            lappend columns $column
        }

        # Normal equations
        set normal {}
        set gradient {}
        set largest 0.0
        for {set i 0} {$i < $count} {incr i} {
            set row {}
            for {set j 0} {$j < $count} {incr j} {
                set sum 0.0
                foreach a [lindex $columns $i] b [lindex $columns $j] {
                    set sum [expr {$sum + $a * $b}]
                }
                lappend row $sum
            }
            lappend normal $row
            set largest [expr {max($largest, [lindex $row $i])}]
            set sum 0.0
            foreach a [lindex $columns $i] r $residual {
                set sum [expr {$sum + $a * $r}]
            }
            lappend gradient [expr {-$sum}]
        }

        # Raise the damping until a step lowers the cost
        set accepted 0
        while {$lambda < 1e12} {
            set damped $normal
            for {set i 0} {$i < $count} {incr i} {
                set diagonal [lindex $normal $i $i]
                lset damped $i $i [expr {$diagonal + $lambda * ($diagonal + 1e-9 * $largest)}]
            }
            set delta [solve $damped $gradient]
            set trial {}
            foreach value $x change $delta {
                lappend trial [expr {$value + $change}]
            }
            set trial_parameters [apply $unpack $parameters $free $trial $limits]
            set trial_residual [residuals $trial_parameters $points]
            set trial_cost [cost $trial_residual]
            if {$trial_cost < $cost} {
                set accepted 1
                break
            }
            set lambda [expr {$lambda * 4}]
        }

        # No step lowers the cost any more
        if {!$accepted} {
            return [list $parameters $cost $iteration]
        }

        set drop [expr {$cost - $trial_cost}]
        set settled [expr {$drop < 1e-5 * $cost || $drop < 1e-9 * [llength $trial_residual]}]
        set parameters $trial_parameters
        set residual $trial_residual
        set cost $trial_cost
        set lambda [expr {max($lambda / 3, 1e-9)}]
        set x {}
        foreach name $free {
            lappend x [to_free $name [dict get $parameters $name]]
        }
        if {$settled} {
            return [list $parameters $cost $iteration]
        }
    }
    error "fit: no convergence in $iterations iterations, cost [format %.3g $cost]"
}

# Fit one range on the complex log error.
# Options: -tail auto|yes|no, -tau SECONDS (held), -drop DB (depth of the fit band),
# -delay 0|1, -rounds N, -iterations N, -start {NAME VALUE ...}
proc fit::fit {points args} {
    variable pi
    variable bounds
    set options [dict merge {-tail auto -tau {} -drop 10 -rounds 2 -iterations 400 -start {} -delay 1} $args]
    set iterations [dict get $options -iterations]
    set initial [dict merge [start $points] [dict get $options -start]]
    set lowest [lindex $points 0 0]
    set corner [bandwidth $points $lowest]

    # Keep the doublet within the first two decades, where it can neither trade
    # against the gain below the sweep nor stand in for a pole
    set limits $bounds
    dict set limits tau [list [expr {1 / (2 * $pi * 100 * $lowest)}] [expr {1 / (2 * $pi * $lowest)}]]

    # Poles and zero on the band down to -drop dB
    set level [expr {[db {*}[lrange [lindex $points 0] 1 2]] - [dict get $options -drop]}]
    set band {}
    foreach point $points {
        lappend band $point
        if {[db {*}[lrange $point 1 2]] < $level} {
            break
        }
    }
    set shape {gain fp1 fp2 f0 q fz}
    if {[dict get $options -delay]} {
        lappend shape delay
    }
    if {[llength $band] < 3 * [llength $shape]} {
        error "fit: only [llength $band] points before the response falls [dict get $options -drop] dB"
    }

    # Doublet on the points well below the -3 dB point
    set tail [dict get $options -tail]
    if {$tail eq "auto"} {
        set tail [shows_tail $points]
    }
    if {[dict get $options -tau] ne ""} {
        dict set initial tau [dict get $options -tau]
    }
    if {$tail} {
        set thermal {}
        foreach point $points {
            if {[lindex $point 0] <= $corner / 20} {
                lappend thermal $point
            }
        }
        if {[llength $thermal] < 8} {
            error "fit: only [llength $thermal] points below [format %.3g [expr {$corner / 20}]] Hz for the thermal tail"
        }
        set slow {gain tail}
        if {[dict get $options -tau] eq ""} {
            lappend slow tau
        }
    } else {
        dict set initial tail 0.0
    }

    # Start the zero and the poles at several places, since a zero far out and
    # one below the -3 dB point of a peaking range are separate minima, and go
    # on from the lowest cost
    set best ""
    set total 0
    set starts [list $initial]
    if {[dict size [dict get $options -start]] == 0} {
        set starts {}
        foreach scale {1.0 0.5} {
            foreach zero {0.25 0.5 1.0 4.0} {
                lappend starts [dict replace $initial fp1 [expr {$scale * $corner}] fp2 [expr {3 * $scale * $corner}] \
                    f0 [expr {2 * $scale * $corner}] fz [expr {$zero * $corner}]]
            }
        }
    }
    foreach first $starts {
        lassign [levenberg $band $first $shape $limits $iterations] parameters cost used
        incr total $used
        if {$best eq "" || $cost < [lindex $best 1]} {
            set best [list $parameters $cost]
        }
    }
    set parameters [lindex $best 0]

    # Alternate the doublet and the shape, since they barely overlap
    if {$tail} {
        for {set round 1} {$round <= [dict get $options -rounds]} {incr round} {
            lassign [levenberg $thermal $parameters $slow $limits $iterations] parameters cost used
            incr total $used
            lassign [levenberg $band $parameters $shape $limits $iterations] parameters cost used
            incr total $used
        }
    }

    # Keep the first pole the lower one
    if {[dict get $parameters fp1] > [dict get $parameters fp2]} {
        set swap [dict get $parameters fp1]
        dict set parameters fp1 [dict get $parameters fp2]
        dict set parameters fp2 $swap
    }

    # Fit quality in dB and degrees
    set magnitude 0.0
    set phase 0.0
    foreach {a b} [residuals $parameters $band] {
        set magnitude [expr {$magnitude + $a * $a}]
        set phase [expr {$phase + $b * $b}]
    }
    set count [llength $band]
    dict set parameters rms_db [expr {20 / log(10) * sqrt($magnitude / $count)}]
    dict set parameters rms_deg [expr {180 / $pi * sqrt($phase / $count)}]
    dict set parameters top [lindex $band end 0]
    dict set parameters points $count
    dict set parameters iterations $total
    return $parameters
}

# Remove an output resistance and its load from a measured response, which
# leaves the open-circuit transfer behind the resistance
proc fit::deembed {points resistance load capacitance} {
    variable pi
    set result {}
    foreach point $points {
        lassign $point frequency real imaginary
        set factor_real [expr {1 + $resistance / $load}]
        set factor_imaginary [expr {2 * $pi * $frequency * $resistance * $capacitance}]
        lappend result [list $frequency [expr {$real * $factor_real - $imaginary * $factor_imaginary}] \
            [expr {$real * $factor_imaginary + $imaginary * $factor_real}]]
    }
    return $result
}

# Bandwidth error of the model against the transistors, in percent
proc fit::bandwidth_error {transistors model} {
    if {$transistors <= 0} {
        error "fit: transistor bandwidth $transistors is not positive"
    }
    return [expr {100.0 * ($model - $transistors) / $transistors}]
}

# Larger magnitude of several errors
proc fit::worst_error {errors} {
    if {[llength $errors] == 0} {
        error "fit: no errors to compare"
    }
    set worst 0.0
    foreach error $errors {
        if {![string is double -strict $error]} {
            error "fit: error '$error' is not a number"
        }
        set worst [expr {max($worst, abs($error))}]
    }
    return $worst
}

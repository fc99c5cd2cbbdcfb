#!/usr/bin/env tclsh
# Response fit tests

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join model fit.tcl]
set cases [file join tests cases fit]
set folder [file join build tests fit]
file mkdir $folder

source [file join tests report.tcl]

# Complex product and quotient of {real imaginary} pairs
proc times {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc over {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]]
}

# Write the model equation as ngspice wrdata would, 40 points a decade from 10 MHz to 100 GHz
proc synthetic {path known} {
    set pi [expr {acos(-1)}]
    dict with known {}
    set handle [open $path w]
    for {set k 0} {$k <= 160} {incr k} {
        set f [expr {1e7 * 10 ** ($k / 40.0)}]
        set w [expr {2 * $pi * $f}]
        set numerator [list $gain [expr {$gain * $f / $fz}]]
        set poles [times [list 1.0 [expr {$f / $fp1}]] [list 1.0 [expr {$f / $fp2}]]]
        set pair [list [expr {1 - ($f / $f0) ** 2}] [expr {$f / ($q * $f0)}]]
        set h [over $numerator [times $poles $pair]]
        set doublet [over [list 1.0 0.0] [list 1.0 [expr {$w * $tau}]]]
        set doublet [list [expr {(1 + $tail * [lindex $doublet 0]) / (1 + $tail)}] [expr {$tail * [lindex $doublet 1] / (1 + $tail)}]]
        set h [times $h $doublet]
        set h [times $h [list [expr {cos($w * $delay)}] [expr {-sin($w * $delay)}]]]
        puts $handle [format " %.10e  %.10e %.10e " $f {*}$h]
    }
    close $handle
}

proc within {got wanted tolerance} {
    if {$wanted == 0} {
        return [expr {abs($got) <= $tolerance}]
    }
    return [expr {abs($got - $wanted) <= $tolerance * abs($wanted)}]
}

# Recover a known response to 1 %
set known {gain 6.3 fp1 9e9 fp2 31e9 f0 22e9 q 0.8 fz 14e9 tail 0.012 tau 4e-9 delay 3e-12}
set path [file join $folder synthetic.txt]
synthetic $path $known
puts "fitting the synthetic response with a tail"
set fitted [fit::fit [fit::read_response $path]]
dict for {name value} $known {
    report "synthetic: $name" [within [dict get $fitted $name] $value 0.01] \
        "fitted [dict get $fitted $name], known $value"
}

# No tail where the response shows none
set plain {gain 2.5 fp1 15e9 fp2 45e9 f0 35e9 q 1.1 fz 20e9 tail 0.0 tau 4e-9 delay 4e-12}
set path [file join $folder plain.txt]
synthetic $path $plain
puts "fitting the synthetic response without a tail"
set fitted [fit::fit [fit::read_response $path]]
report "plain: no tail seen" [expr {![fit::shows_tail [fit::read_response $path]]}] "a tail was seen"
foreach name {gain fp1 fp2 f0 q fz tail delay} {
    report "plain: $name" [within [dict get $fitted $name] [dict get $plain $name] 0.01] \
        "fitted [dict get $fitted $name], known [dict get $plain $name]"
}

# -3 dB point of a single pole at 10 GHz, which lies at 0.9976 of the pole
set path [file join $folder pole.txt]
set handle [open $path w]
for {set k 0} {$k <= 160} {incr k} {
    set f [expr {1e7 * 10 ** ($k / 40.0)}]
    puts $handle [format " %.10e  %.10e %.10e " $f {*}[over {2.0 0.0} [list 1.0 [expr {$f / 1e10}]]]]
}
close $handle
set corner [fit::bandwidth [fit::read_response $path]]
report "pole: -3 dB point" [within $corner 0.9976e10 0.002] "found $corner Hz"

# Take 17.5 ohm and the sampler load back out of a loaded pole
set pi [expr {acos(-1)}]
set loaded {}
set inner {}
foreach f {1e7 1e9 1e10 3e10} {
    set h [over {2.0 0.0} [list 1.0 [expr {$f / 1e10}]]]
    lappend inner $h
    set divider [list [expr {1 + 17.5 / 500.0}] [expr {2 * $pi * $f * 17.5 * 100e-15}]]
    lappend loaded [list $f {*}[over $h $divider]]
}
set worst 0.0
foreach point [fit::deembed $loaded 17.5 500.0 100e-15] wanted $inner {
    lassign $point f real imaginary
    lassign $wanted wanted_real wanted_imaginary
    set worst [expr {max($worst, hypot($real - $wanted_real, $imaginary - $wanted_imaginary))}]
}
report "deembed: sampler load removed" [expr {$worst < 1e-12}] "largest difference $worst"

# Worse of the two ranges, in both orders
set high [fit::bandwidth_error 10.0 10.3]
set low [fit::bandwidth_error 20.0 18.8]
report "error: model above" [within $high 3.0 1e-9] "got $high"
report "error: model below" [within $low -6.0 1e-9] "got $low"
report "worst: high then low" [within [fit::worst_error [list $high $low]] 6.0 1e-9] [fit::worst_error [list $high $low]]
report "worst: low then high" [within [fit::worst_error [list $low $high]] 6.0 1e-9] [fit::worst_error [list $low $high]]
set high [fit::bandwidth_error 10.0 9.2]
set low [fit::bandwidth_error 20.0 20.4]
report "worst: larger first" [within [fit::worst_error [list $high $low]] 8.0 1e-9] [fit::worst_error [list $high $low]]
report "worst: larger last" [within [fit::worst_error [list $low $high]] 8.0 1e-9] [fit::worst_error [list $low $high]]

# Inputs that must be refused
foreach {name action pattern} {
    missing   {fit::read_response [file join $cases absent.txt]}   "fit: no response file *"
    garbled   {fit::read_response [file join $cases garbled.txt]}  "fit: * line 18 holds '-nan', not a number"
    truncated {fit::read_response [file join $cases truncated.txt]} "fit: * line 30 has 2 fields*"
    short     {fit::read_response [file join $cases short.txt]}    "fit: * holds 6 points, fewer than 20"
    stalled   {fit::fit [fit::read_response [file join $folder synthetic.txt]] -iterations 2} "fit: no convergence in 2 iterations*"
    empty     {fit::worst_error {}} "fit: no errors to compare"
} {
    set status [catch $action message]
    report "$name: refused" [expr {$status == 1 && [string match $pattern $message]}] $message
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

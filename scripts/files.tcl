# File helpers of the project's scripts
# Each script that sources this file defines its own fail proc.

proc slurp {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

package require Tcl 8.6

namespace eval hold {}

# VALUE over ESTIMATE must lie in LOW to HIGH, or the fitted figure is not trusted
proc hold::ratio {name value estimate low high} {
    if {![string is double -strict $value] || ![string is double -strict $estimate]
            || $estimate == 0} {
        error "$name: no figure to hold ($value against $estimate)"
    }
    set ratio [expr {double($value) / $estimate}]
    if {$ratio < $low || $ratio > $high} {
        error "$name is [format %.4g $value], [format %.3g $ratio] times its hand estimate\
            [format %.4g $estimate] (allowed $low to $high)"
    }
    return $ratio
}

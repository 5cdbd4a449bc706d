package require Tcl 8.6
package require math::linearalgebra

namespace eval polyfit {}

# least-squares coefficients c0..cORDER of y = sum(ck x^k); x is scaled to
# its largest magnitude first, which keeps the normal equations well conditioned
proc polyfit::fit {xs ys order} {
    if {[llength $xs] != [llength $ys]} {
        error "polyfit: [llength $xs] x values and [llength $ys] y values"
    }
    if {[llength $xs] <= $order} {
        error "polyfit: [llength $xs] points cannot fix $order + 1 coefficients"
    }
    set scale 0.0
    foreach x $xs {
        set scale [expr {max($scale, abs(double($x)))}]
    }
    if {$scale == 0} {
        error "polyfit: every x is zero"
    }

    set matrix {}
    set vector {}
    for {set row 0} {$row <= $order} {incr row} {
        set line {}
        for {set column 0} {$column <= $order} {incr column} {
            set sum 0.0
            foreach x $xs {
                set sum [expr {$sum + pow($x / $scale, $row + $column)}]
            }
            lappend line $sum
        }
        lappend matrix $line
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + $y * pow($x / $scale, $row)}]
        }
        lappend vector $sum
    }
    set scaled [math::linearalgebra::solveGauss $matrix $vector]

    set result {}
    set k 0
    foreach c $scaled {
        lappend result [expr {$c / pow($scale, $k)}]
        incr k
    }
    return $result
}

proc polyfit::value {coefficients x} {
    set sum 0.0
    set power 1.0
    foreach c $coefficients {
        set sum [expr {$sum + $c * $power}]
        set power [expr {$power * $x}]
    }
    return $sum
}

# largest misfit of the fitted curve over the points
proc polyfit::residual {coefficients xs ys} {
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs([value $coefficients $x] - $y))}]
    }
    return $worst
}

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. model polyfit.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

test polyfit-exact-cubic {a cubic through its own points comes back exactly} -body {
    set xs {}
    set ys {}
    for {set i -10} {$i <= 10} {incr i} {
        set x [expr {0.02 * $i}]
        lappend xs $x
        lappend ys [expr {0.5 - 2.0 * $x + 0.25 * $x * $x + 3.0 * $x * $x * $x}]
    }
    lassign [polyfit::fit $xs $ys 3] c0 c1 c2 c3
    list [near $c0 0.5 1e-9] [near $c1 -2.0 1e-9] [near $c2 0.25 1e-8] [near $c3 3.0 1e-7]
} -result {1 1 1 1}

test polyfit-least-squares {a line through three points that do not lie on it} -body {
    lassign [polyfit::fit {0 1 2} {0 1 0} 1] c0 c1
    list [near $c0 [expr {1.0 / 3}] 1e-12] [near $c1 0.0 1e-12]
} -result {1 1}

test polyfit-too-few {two points cannot fix a quadratic} -body {
    polyfit::fit {0 1} {1 2} 2
} -returnCodes error -match glob -result {*cannot fix*}

test polyfit-value-residual {value and residual of a known curve} -body {
    list [polyfit::value {1 2 3} 2.0] [polyfit::residual {0 1} {0 1 2} {0 1 2.5}]
} -result {17.0 0.5}

cleanupTests

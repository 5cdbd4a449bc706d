package require tcltest
namespace import tcltest::*
set model [file join [file dirname [info script]] .. model]
source [file join $model fit_output.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# readings of the held integrators in which each capacitor holds its sampled voltage plus
# 1e-3 x + 2e-3 x^3, x the voltage it samples; C4 samples int2's output crossed
proc readings {} {
    set figures {}
    set index 0
    foreach level $outfit::levels {
        dict set figures level${index}_held1 $level
        dict set figures level${index}_held2 $level
        dict set figures level${index}_read2 [expr {$level - 1e-4 * $level ** 3}]
        dict set figures level${index}_tsample 32.5e-9
        foreach cap {3 4 6} sign {1 -1 1} {
            set x [expr {$sign * $level}]
            dict set figures level${index}_across$cap [expr {$x + 1e-3 * $x + 2e-3 * $x ** 3}]
        }
        incr index
    }
    return $figures
}

test outfit-levels {seventeen levels from -0.5 to 0.5 V} -body {
    list [llength $outfit::levels] [near [lindex $outfit::levels 0] -0.5 1e-12] \
        [near [lindex $outfit::levels 8] 0 1e-12] [near [lindex $outfit::levels end] 0.5 1e-12]
} -result {17 1 1 1}

test outfit-table {each capacitor's error, and the output's as read, as a rising table in the voltage taken} -body {
    set parameters [outfit::parameters [readings]]
    set result {}
    foreach cap {c3 c4 c6} {
        lappend result [dict get $parameters samp_${cap}_n] \
            [near [dict get $parameters samp_${cap}_v0] -0.5 1e-12] \
            [near [dict get $parameters samp_${cap}_e0] [expr {-0.5e-3 - 2e-3 * 0.5 ** 3}] 1e-12] \
            [near [dict get $parameters samp_${cap}_e16] [expr {0.5e-3 + 2e-3 * 0.5 ** 3}] 1e-12] \
            [near [dict get $parameters samp_${cap}_c3] 2e-3 1e-9]
    }
    lappend result [dict get $parameters read_out_n] \
        [near [dict get $parameters read_out_e0] [expr {1e-4 * 0.5 ** 3}] 1e-12] \
        [near [dict get $parameters read_out_c3] -1e-4 1e-9]
} -result {17 1 1 1 1 17 1 1 1 1 17 1 1 1 1 17 1 1}

test outfit-held-off {an integrator held away from its level fails} -body {
    set figures [readings]
    dict set figures level3_held2 [expr {[dict get $figures level3_held2] + 0.02}]
    outfit::parameters $figures
} -returnCodes error -match glob -result {int2 is held at * V, not at -0.3125 V}

test outfit-missing {a reading the deck did not print fails} -body {
    set figures [readings]
    dict unset figures level5_across6
    outfit::parameters $figures
} -returnCodes error -match glob -result {*level5_across6*}

test outfit-names {every level has its seven readings} -body {
    llength [outfit::names]
} -result 119

cleanupTests

package require tcltest
namespace import tcltest::*
set model [file join [file dirname [info script]] .. model]
source [file join $model spice.tcl]
source [file join $model polyfit.tcl]
source [file join $model fit_switch.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# readings of one variant whose capacitors hold exactly q(u) = 1 + 2u - 3u^3 fC per side
proc synthetic {cap units} {
    set cunit 0.2
    set figures [dict create cunit_pf $cunit]
    set j 0
    foreach u [swfit::levels] {
        dict set figures vcm_t_$j 0.85
        dict set figures vcmi_t_$j 0.09
        set center [expr {$cap eq "c1" ? 0.9 : 0.85}]
        foreach s {p n} sign {1 -1} {
            set side [expr {$sign * $u}]
            set q [expr {1.0 + 2.0 * $side - 3.0 * $side ** 3}]
            set vc [expr {$center + $side - 0.09 + $q / (1e3 * $units * $cunit)}]
            dict set figures vq_t_${cap}${s}_$j $vc
        }
        incr j
    }
    return $figures
}

test swfit-levels {seventeen distinct levels from -0.25 to 0.25 V} -body {
    set levels [swfit::levels]
    list [llength $levels] [llength [lsort -unique -real $levels]] \
        [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels]
} -result {17 17 -0.25 0.25}

test swfit-charges-c1 {charge error of C1 about 0.9 V comes back from the plate voltages} -body {
    lassign [swfit::charges [synthetic c1 5] t c1 5] us qs
    lassign [swfit::polynomial $us $qs] coefficients misfit
    lassign $coefficients b0 b1 b2 b3 b4
    list [llength $us] [near $b0 1.0 1e-9] [near $b1 2.0 1e-9] [near $b2 0.0 1e-8] \
        [near $b3 -3.0 1e-7] [near $b4 0.0 1e-6] [expr {$misfit < 1e-9}]
} -result {34 1 1 1 1 1 1}

test swfit-charges-c3 {charge error of C3 about vcm, ten units} -body {
    lassign [swfit::charges [synthetic c3 10] t c3 10] us qs
    lassign [lindex [swfit::polynomial $us $qs] 0] b0 b1
    list [near $b0 1.0 1e-9] [near $b1 2.0 1e-9]
} -result {1 1}

test swfit-differential {qp(u) - qn(-u) keeps only the odd terms, twice} -body {
    lassign [swfit::charges [synthetic c1 5] t c1 5] us qs
    set xs {}
    set ys {}
    foreach {x y} [swfit::differential $us $qs] {
        lappend xs $x
        lappend ys $y
    }
    lassign [polyfit::fit $xs $ys 3] d0 d1 d2 d3
    list [llength $xs] [near $d0 0.0 1e-9] [near $d1 4.0 1e-9] [near $d2 0.0 1e-8] [near $d3 -6.0 1e-7]
} -result {17 1 1 1 1}

test swfit-misfit-bound {a point off the quartic by more than the bound is an error} -body {
    lassign [swfit::charges [synthetic c1 5] t c1 5] us qs
    lset qs 5 [expr {[lindex $qs 5] + 0.2}]
    swfit::polynomial $us $qs 0.05
} -returnCodes error -match glob -result {injection fit misses a point by*}

test swfit-missing-reading {a reading the deck did not print is an error} -body {
    set figures [synthetic c1 5]
    dict unset figures vq_t_c1n_3
    swfit::charges $figures t c1 5
} -returnCodes error -match glob -result {*vq_t_c1n_3*}

test swfit-pwl {each level starts in the middle of the phase 2 before its sample} -body {
    set points [regexp -all -inline {[-0-9.e]+} [swfit::pwl 1]]
    list [llength $points] [near [lindex $points 2] 1.277e-6 1e-15] [lindex $points 5]
} -result {70 1 -0.25}

test swfit-table {the pair's error as a rising table in the differential signal 2u} -body {
    lassign [swfit::charges [synthetic c1 5] t c1 5] us qs
    set points [swfit::table $us $qs]
    set first [lindex $points 0]
    set last [lindex $points end]
    # q(u) - q(-u) = 4u - 6u^3, so 2x - 0.75x^3 in x = 2u
    list [llength $points] [near [lindex $first 0] -0.5 1e-12] [near [lindex $first 1] -0.90625 1e-9] \
        [near [lindex $last 0] 0.5 1e-12] [near [lindex $last 1] 0.90625 1e-9] \
        [expr {[lsort -real -index 0 $points] eq $points}]
} -result {17 1 1 1 1 1}

test swfit-table-repeated {two readings at one signal fail} -body {
    swfit::table {0.1 -0.1 0.1 -0.1 0.2 -0.2} {1 1 1 1 1 1}
} -returnCodes error -match glob -result {two levels sample the same signal, 0.2 V}

# C1's bottom plates fall by 1.6 fC on five 0.2 pF units on the p side and 0.8 fC on the n side
# while p1n falls
proc plates {} {
    set figures [dict create cunit_pf 0.2]
    for {set j 0} {$j < 17} {incr j} {
        foreach s {p n} drop {1.6 0.8} {
            dict set figures vbs_t_c1${s}_$j [expr {0.09 + 1e-4 * $j}]
            dict set figures vbe_t_c1${s}_$j [expr {0.09 + 1e-4 * $j - $drop / 1e3}]
        }
    }
    return $figures
}

test swfit-local-charge {charge left on C1's plates as p1n falls, mean of both sides} -body {
    format %.4f [swfit::local_charge [plates] t 5]
} -result 1.2000

test swfit-local-charge-missing {a plate reading the deck did not print is an error} -body {
    set figures [plates]
    dict unset figures vbe_t_c1n_16
    swfit::local_charge $figures t 5
} -returnCodes error -match glob -result {*vbe_t_c1n_16*}

set cells {
.subckt bq_swsplit a b gw gn vss
XMwide a gw b vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnarrow a gn b vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends bq_swsplit
.subckt bq_swsingle a b gw gn vss
XMsingle a gn b vss sky130_fd_pr__nfet_01v8 l=0.15 w=5.5 nf=2 ad=1.6 as=1.6 pd=11.58 ps=11.58
.ends bq_swsingle
}

# 1.5 x 0.15 um x 8.3 fF/um2 x (1.8 - 0.09 - 0.45 V) / 2, and the 5.5 um single switch
test swfit-switch-estimate {W L Cox (Vgs - Vt) / 2 of the device on gn of each cell} -body {
    list [format %.4f [swfit::switch_estimate $cells bq_swsplit 1.8 0.09]] \
        [format %.4f [swfit::switch_estimate $cells bq_swsingle 1.62 0.081]]
} -result {1.1765 3.7285}

test swfit-switch-estimate-missing {a cell with no device on gn, or one without W, fails} -body {
    list [catch {swfit::switch_estimate $cells bq_nothing 1.8 0.09} first] $first \
        [catch {swfit::switch_estimate [string map {w=1.5 {}} $cells] bq_swsplit 1.8 0.09} second] $second
} -result {1 {the netlist has no device of bq_nothing on gn} 1 {bq_swsplit: no W and L on 'XMnarrow a gn b vss sky130_fd_pr__nfet_01v8 l=0.15  nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58'}}

cleanupTests

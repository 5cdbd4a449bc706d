source [file join [file dirname [info script]] cases support.tcl]
source [file join $support::root model fit_ramp.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance * abs($b)}
}

# one period a sample of a cosine cycle as model/ramp.sp drives it, from the top
proc cycle {peak count} {
    set result {}
    for {set n 0} {$n <= $count} {incr n} {
        lappend result [expr {$peak * cos(2 * acos(-1) * $n / $count)}]
    }
    return $result
}

# summing node of an ota with 1/A given by COEFFICIENTS, an input offset, and (STEP + CURVE vo^2)
# times the last change of the output left unsettled
proc summing_node {vos offset coefficients {step 0} {curve 0}} {
    set result {}
    set previous [lindex $vos 0]
    foreach vo $vos {
        lappend result [expr {$offset + $vo * [polyfit::value $coefficients $vo]
            + ($step + $curve * $vo ** 2) * ($vo - $previous)}]
        set previous $vo
    }
    return $result
}

proc flat_table {span count} {
    set points {}
    for {set j 0} {$j < $count} {incr j} {
        lappend points [list [expr {-$span + 2.0 * $span * $j / ($count - 1)}] 0.0]
    }
    return $points
}

test rampfit-inverse-1.1 {1/A, the offset and the unsettled step come back from a cycle} -body {
    set vos [cycle 0.47 40]
    lassign [rampfit::inverse_gain $vos [summing_node $vos 4e-7 {2.5e-4 -1e-6 6e-5 2e-6 2e-4} 3.7e-6 -2e-5] 4] \
        inverse lag misfit
    lassign $inverse c0 c1 c2 c3 c4
    lassign $lag g0 g1 g2
    list [near $c0 2.5e-4 1e-6] [near $c1 -1e-6 1e-4] [near $c2 6e-5 1e-5] [near $c3 2e-6 1e-3] \
        [near $c4 2e-4 1e-4] [near $g0 3.7e-6 1e-6] [expr {abs($g1) < 1e-12}] [near $g2 -2e-5 1e-6] \
        [expr {$misfit < 1e-12}]
} -result {1 1 1 1 1 1 1 1 1}

test rampfit-inverse-1.2 {a gain of 4000 is 2.5e-4, a gain of 2000 5e-4} -body {
    set vos [cycle 0.47 40]
    lmap gain {4000 2000} {
        format %.3e [lindex [rampfit::inverse_gain $vos [lmap vo $vos {expr {$vo / $gain}}] 4] 0 0]
    }
} -result {2.500e-04 5.000e-04}

test rampfit-inverse-1.3 {the unsettled step keeps its sign either way, and leaves 1/A alone} -body {
    set vos [cycle 0.47 40]
    lmap step {2e-6 -2e-6} {
        lassign [rampfit::inverse_gain $vos [summing_node $vos 0 {2.5e-4 0 6e-5} $step] 4] inverse lag
        list [format %.2e [lindex $lag 0]] [format %.3e [lindex $inverse 2]]
    }
} -result {{2.00e-06 6.000e-05} {-2.00e-06 6.000e-05}}

test rampfit-inverse-2.1 {nine points cannot fix six terms and the lag} -body {
    set vos {0 0.1 0.2 0.3 0.4 0.3 0.2 0.1 0}
    rampfit::inverse_gain $vos [summing_node $vos 0 {2.5e-4}] 4
} -returnCodes error -match glob -result {*cannot fix*}

test rampfit-inverse-2.2 {outputs and summing-node values of unequal length fail} -body {
    rampfit::inverse_gain {0 0.1 0.2} {0 1e-5} 1
} -returnCodes error -result {3 outputs and 2 summing-node values}

test rampfit-solve-1.1 {least squares of a line through points that do not lie on it} -body {
    lmap value [rampfit::solve {{1 0} {1 1} {1 2} {1 3}} {0 1 0 1}] {format %.4f $value}
} -result {0.2000 0.2000}

test rampfit-solve-2.1 {a term that is zero everywhere fails} -body {
    rampfit::solve {{1 0} {1 0} {1 0}} {1 2 3}
} -returnCodes error -result {a term is zero at every point}

test rampfit-lookup-1.1 {the interpolation is exact for a quadratic, at the ends too} -body {
    set points [lmap x {-0.5 -0.3 -0.1 0.2 0.5} {list $x [expr {1 - 2 * $x + 3 * $x ** 2}]}]
    lmap x {-0.5 -0.42 0.05 0.37 0.5} {
        expr {abs([rampfit::lookup $points $x] - (1 - 2 * $x + 3 * $x ** 2)) < 1e-12}
    }
} -result {1 1 1 1 1}

# on x^3 with h = 0.125 the neighbours' slopes at 0.25 and 0.375 are h^2 too steep, so 0.3 reads
# 0.027094 for 0.027
test rampfit-lookup-1.2 {between two points of a cubic, by hand} -body {
    set points [lmap j {0 1 2 3 4 5 6 7 8} {set x [expr {-0.5 + 0.125 * $j}]; list $x [expr {$x ** 3}]}]
    list [format %.6f [rampfit::lookup $points 0.3]] [format %.6f [rampfit::lookup $points -0.3]]
} -result {0.027094 -0.027094}

test rampfit-lookup-2.1 {a level outside the table fails} -body {
    rampfit::lookup {{-0.5 0} {0 0} {0.5 0}} 0.51
} -returnCodes error -result {0.51 V lies outside the table's -0.5 to 0.5 V}

test rampfit-slopes {the central difference about each reading, or the step into it} -body {
    lmap kind {central last} {lmap slope [rampfit::slopes {0 0.1 0.3 0.6} $kind] {format %.3f $slope}}
} -result {{0.150 0.250} {0.100 0.200}}

test rampfit-slopes-2.1 {an unknown kind of slope fails} -body {
    rampfit::slopes {0 0.1 0.3} forward
} -returnCodes error -result {no slope of kind forward}

# the filter adds 1e-3 + 2e-4 x - 3e-4 x^2 to a table and lags by 2 ns at 62.5 ns a period
proc lagged {xs} {
    set es {}
    set slopes [concat 0 [rampfit::slopes $xs central] 0]
    foreach x $xs s $slopes {
        lappend es [expr {1e-3 + 2e-4 * $x - 3e-4 * $x ** 2 + $s * (-0.032 + 0.002 * $x ** 2)}]
    }
    return $es
}

test rampfit-correction-1.1 {what the filter adds to a table comes back at each level, and its lag} -body {
    set xs [cycle 0.47 40]
    lassign [rampfit::correction $xs [lagged $xs] [flat_table 0.5 17] central] corrections lag misfit
    set result {}
    foreach j {2 8 12} {
        set x [expr {-0.5 + 0.0625 * $j}]
        lappend result [near [lindex $corrections $j] [expr {1e-3 + 2e-4 * $x - 3e-4 * $x ** 2}] 1e-6]
    }
    lassign $lag d0 d1 d2
    list {*}$result [near $d0 -0.032 1e-6] [expr {abs($d1) < 1e-9}] [near $d2 0.002 1e-4] [expr {$misfit < 1e-10}]
} -result {1 1 1 1 1 1 1}

test rampfit-correction-1.2 {the table's own error is taken off, so a reading on the table adds nothing} -body {
    set points [lmap j {0 1 2 3 4 5 6 7 8} {set x [expr {-0.5 + 0.125 * $j}]; list $x [expr {2e-3 * $x - 5e-4 * $x ** 2}]}]
    set xs [cycle 0.47 40]
    set es [lmap x $xs {expr {2e-3 * $x - 5e-4 * $x ** 2}}]
    lassign [rampfit::correction $xs $es $points last] corrections lag
    expr {max([tcl::mathfunc::max {*}[lmap value [concat $corrections $lag] {expr {abs($value)}}]], 0) < 1e-12}
} -result 1

test rampfit-correction-2.1 {errors and levels of unequal length fail} -body {
    rampfit::correction {0 0.1} {0} [flat_table 0.5 17] last
} -returnCodes error -result {2 levels and 1 errors}

set netlists {
.subckt bq_int1 vdda vss inp inn fbp fbn outp outn
X31 xsc_b1p a1p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X15 xsc_b4n xsc_a4n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X19 xsc_b4p a4p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends bq_int1
.subckt bq_int2 vdda vss inp inn outp outn
Xsc vdda vss inp inn vgp vgn outp outn vcm vcmi a3p a6p bq_sc2
Xota vdda vss vgp vgn outp outn cmc bq_ota
.ends bq_int2
}

test rampfit-plates-1.1 {a drawn integrator's flattened nets, and a schematic's own network} -body {
    list [rampfit::plates $netlists bq_int1 c4] [rampfit::plates $netlists bq_int2 c6]
} -result {{xdut.xint1.a4p xdut.xint1.xsc_b4p xdut.xint1.xsc_a4n xdut.xint1.xsc_b4n} {xdut.xint2.a6p xdut.xint2.xsc.b6p xdut.xint2.xsc.a6n xdut.xint2.xsc.b6n}}

test rampfit-plates-2.1 {an integrator that is missing or holds no network fails} -body {
    list [catch {rampfit::plates $netlists bq_int3 c1} first] $first \
        [catch {rampfit::plates [string map {Xsc Xnet} $netlists] bq_int2 c3} second] $second
} -result {1 {the netlist has no subcircuit bq_int3} 1 {bq_int2 holds neither the nets of its network nor the network itself}}

# a raw table: clk high in the first half of each 62.5 ns period with 0.2 ns edges, p1n falling
# 2 ns after clk, every other column a known function of time
proc raw_table {name periods {drop ""}} {
    set columns {time vin vo1 vd1 vo2 vd2 cm1 cm2 sum1 sum2 p1n clk c1 c3 c4 c6}
    set rows {}
    for {set i 0} {$i <= 250 * $periods} {incr i} {
        set t [expr {2.4e-6 + $i * 0.25e-9}]
        set phase [expr {fmod($t - 10e-9, 62.5e-9)}]
        set clk [expr {$phase < 0.2e-9 ? 9e9 * $phase : ($phase < 31.25e-9 ? 1.8
            : ($phase < 31.45e-9 ? 1.8 - 9e9 * ($phase - 31.25e-9) : 0.0))}]
        set p1n [expr {$phase < 33.25e-9 ? 1.8 : ($phase < 33.45e-9 ? 1.8 - 9e9 * ($phase - 33.25e-9) : 0.0)}]
        set x [expr {0.47 * cos(2 * acos(-1) * ($t - 2.5e-6) / 2.5e-6)}]
        set row [list $t $x [expr {-$x}] [expr {-2.5e-4 * $x}] $x [expr {2.5e-4 * $x}] -2.7e-3 -3.2e-3 \
            13e-3 9e-3 $p1n $clk [expr {1.001 * $x}] [expr {-$x}] [expr {-$x}] $x]
        lappend rows $row
    }
    if {$drop ne ""} {
        set index [lsearch $columns $drop]
        set columns [lreplace $columns $index $index]
        set rows [lmap row $rows {lreplace $row $index $index}]
    }
    return [spice::table [support::write_table $name $columns $rows]]
}

test rampfit-periods-1.1 {one reading a period from the start, each with the phase 2 and the output read before it} -body {
    set readings [rampfit::periods [raw_table raw_ok.txt 45] 1.8 2.5e-6]
    # the tenth, where the cosine is steepest, tells the instants apart
    set reading [lindex $readings 10]
    set time [dict get $reading time]
    set x [expr {0.47 * cos(2 * acos(-1) * ($time - 2.5e-6) / 2.5e-6)}]
    # on the 0.25 ns grid clk passes 5% of vdd 0.0125 ns into its period and p1n 33.4875 ns
    set t2 [expr {$time - 33.475e-9}]
    set x2 [expr {0.47 * cos(2 * acos(-1) * ($t2 - 2.5e-6) / 2.5e-6)}]
    # clk passes 95% of vdd 31.2625 ns into its period, so the output is read at 31.0625 ns,
    # 2.425 ns before the p1n reading
    set t1 [expr {$time - 2.425e-9}]
    set x1 [expr {0.47 * cos(2 * acos(-1) * ($t1 - 2.5e-6) / 2.5e-6)}]
    list [llength $readings] [expr {[dict get [lindex $readings 0] time] >= 2.5e-6}] \
        [near [dict get $reading c1] [expr {1.001 * $x}] 1e-6] [near [dict get $reading vo2] $x2 1e-6] \
        [near [dict get $reading out] $x1 1e-6] [near [dict get $reading cm1] -2.7e-3 1e-9]
} -result {43 1 1 1 1 1}

test rampfit-periods-2.1 {a missing column fails} -body {
    rampfit::periods [raw_table raw_short.txt 2 c4] 1.8 2.5e-6
} -returnCodes error -result {no column c4}

test rampfit-table-2.1 {a garbled ramp table fails} -body {
    spice::table [support::write_file raw_garbled.txt " time vo1 vd1\n 2.4e-6 0.1 nan5\n"]
} -returnCodes error -match glob -result {*'nan5' is not a number}

# readings of a filter whose integrators have a gain of 4000 and whose capacitors hold exactly
# what they sample, plus 3e-4 x^3 on C4 (4.6875e-6 V at 0.25 V); the output reads 1.1e-4 x^3
# low (1.71875e-6 V high at -0.25 V)
proc readings {peak {gain 4000}} {
    set result {}
    foreach x [cycle $peak 40] {
        lappend result [dict create time 3e-6 vin $x vo1 [expr {-$x}] vd1 [expr {-$x / $gain}] \
            vo2 $x vd2 [expr {$x / $gain}] cm1 -2.7e-3 cm2 -3.2e-3 sum1 13e-3 sum2 9e-3 \
            c1 $x c3 [expr {-$x}] c4 [expr {-$x + 3e-4 * (-$x) ** 3}] c6 $x \
            out [expr {$x - 1.1e-4 * $x ** 3}]]
    }
    return $result
}

proc tables {} {
    set params [dict create c1_units 5 unit_pf 0.2]
    foreach {table column} {inj_c1_g11 q samp_c3 e samp_c4 e samp_c6 e read_out e} {
        dict set params ${table}_n 17
        set j 0
        foreach point [flat_table 0.5 17] {
            dict set params ${table}_v$j [lindex $point 0]
            dict set params ${table}_$column$j 0.0
            incr j
        }
    }
    return $params
}

test rampfit-parameters-1.1 {1/A of each integrator, C4's table takes the cubic it holds, the output's its read} -body {
    set result [rampfit::parameters [readings 0.47] [tables]]
    list [format %.3e [dict get $result int1_inva_c0]] [format %.3e [dict get $result int2_inva_c0]] \
        [format %.2f [dict get $rampfit::checks int1_gain0_db]] \
        [format %.3e [dict get $result samp_c4_e12]] [format %.1e [dict get $result samp_c6_e12]] \
        [format %.1e [dict get $rampfit::checks ramp_c4_c3]] [dict get $result inj_c1_g11_n] \
        [format %.2e [dict get $result read_out_e4]] [expr {abs([dict get $result lag_c4_d0]) < 1e-9}]
} -result {2.500e-04 2.500e-04 72.04 4.686e-06 0.0e+00 3.0e-04 17 1.72e-06 1}

test rampfit-parameters-1.2 {C1's table is charge: 1 mV held on five 0.2 pF units is 1 fC} -body {
    set readings [lmap reading [readings 0.47] {dict set reading c1 [expr {[dict get $reading c1] + 1e-3}]}]
    format %.4f [dict get [rampfit::parameters $readings [tables]] inj_c1_g11_q8]
} -result 1.0000

test rampfit-parameters-2.1 {a ramp that does not reach full scale fails} -body {
    rampfit::parameters [readings 0.3] [tables]
} -returnCodes error -result {int1: the ramp does not reach +/-0.40 V}

test rampfit-parameters-2.2 {a summing node that moves against the output fails} -body {
    rampfit::parameters [readings 0.47 -4000] [tables]
} -returnCodes error -result {int1: the summing node does not follow the output with the gain's sign}

test rampfit-parameters-2.3 {a capacitor's reading that the correction cannot follow fails} -body {
    set readings [readings 0.47]
    set reading [lindex $readings 17]
    lset readings 17 [dict replace $reading c6 [expr {[dict get $reading c6] + 1e-3}]]
    rampfit::parameters $readings [tables]
} -returnCodes error -match glob -result {c6: the ramp's error misfits by *}

test rampfit-parameters-2.4 {too few readings fail} -body {
    rampfit::parameters [lrange [readings 0.47] 0 20] [tables]
} -returnCodes error -result {only 21 periods read from the ramp}

cleanupTests

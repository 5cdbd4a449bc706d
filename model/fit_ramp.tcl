package require Tcl 8.6
package require math::linearalgebra

namespace eval rampfit {
    variable here [file dirname [file normalize [info script]]]

    # 1/A to order 4 in the output, so the summing node to order 5
    variable order 4

    # the cosine of model/ramp.sp starts at 2.5 us; at ff_hot the common modes still move by a few
    # millivolts in the first periods after, so the readings start three periods later
    variable start 2.7e-6

    # each integrator's output must reach this far both ways (full scale is 0.412 V in the hd3
    # testbench); the summing node must be followed to a fraction of its span, and each
    # capacitor's error to a voltage
    variable reach 0.40
    variable gain_misfit 0.005
    variable error_misfit 50e-6

    # capacitor and its integrator
    variable capacitors {c1 bq_int1 c3 bq_int2 c4 bq_int1 c6 bq_int2}

    # reading, what it takes and with which sign, its table and column, and the slope it lags
    # by: each capacitor's charge, and int2's output as read at the end of phase 1. C1 tracks the
    # input through phase 1, so its slope is the input's about the sample; the others take an
    # output that stepped in the phase 2 before. Every filter testbench runs at gap code 11.
    variable errors {
        c1 vin 1 inj_c1_g11 q central
        c3 vo1 1 samp_c3 e last
        c4 vo2 -1 samp_c4 e last
        c6 vo2 1 samp_c6 e last
        out vo2 1 read_out e last
    }

    # figures that show what the fit found, filled by parameters
    variable checks {}
}

source [file join $rampfit::here spice.tcl]
source [file join $rampfit::here polyfit.tcl]

# least squares of ys on the columns of rows, each column scaled to its largest magnitude
proc rampfit::solve {rows ys} {
    if {[llength $rows] != [llength $ys]} {
        error "[llength $rows] rows and [llength $ys] values"
    }
    set width [llength [lindex $rows 0]]
    if {[llength $rows] <= $width} {
        error "[llength $rows] points cannot fix $width coefficients"
    }
    set scales [lrepeat $width 0.0]
    foreach row $rows {
        if {[llength $row] != $width} {
            error "a row has [llength $row] terms, the first $width"
        }
        set scales [lmap scale $scales term $row {expr {max($scale, abs(double($term)))}}]
    }
    if {0.0 in $scales} {
        error "a term is zero at every point"
    }
    set scaled [lmap row $rows {lmap term $row scale $scales {expr {$term / $scale}}}]
    set solution [math::linearalgebra::leastSquaresSVD $scaled $ys]
    return [lmap value $solution scale $scales {expr {$value / $scale}}]
}

proc rampfit::misfit {rows ys solution} {
    set worst 0.0
    foreach row $rows y $ys {
        set value 0.0
        foreach term $row coefficient $solution {
            set value [expr {$value + $term * $coefficient}]
        }
        set worst [expr {max($worst, abs($value - $y))}]
    }
    return $worst
}

# the summing node vd = d0 + d1 vo + ... + d(order+1) vo^(order+1) + s (g0 + g1 vo + g2 vo^2), where
# s is the last step of the output and the g terms take up what it leaves unsettled, so that the
# rising and the falling halves agree. 1/A(vo) = d1 + d2 vo + ...; returns the 1/A coefficients,
# {g0 g1 g2} and the largest misfit of vd.
proc rampfit::inverse_gain {vos vds order} {
    if {[llength $vos] != [llength $vds]} {
        error "[llength $vos] outputs and [llength $vds] summing-node values"
    }
    set rows {}
    set ys {}
    set previous ""
    foreach vo $vos vd $vds {
        if {$previous ne ""} {
            set row {}
            for {set j 0} {$j <= $order + 1} {incr j} {
                lappend row [expr {pow($vo, $j)}]
            }
            set s [expr {$vo - $previous}]
            lappend row $s [expr {$s * $vo}] [expr {$s * $vo ** 2}]
            lappend rows $row
            lappend ys $vd
        }
        set previous $vo
    }
    set solution [solve $rows $ys]
    return [list [lrange $solution 1 end-3] [lrange $solution end-2 end] [misfit $rows $ys $solution]]
}

# the model's interpolation: cubic Hermite between the points, the slope at each point from its
# neighbours (exact for a quadratic), one-sided at the ends; points are {x y}, x rising
proc rampfit::lookup {points x} {
    set last [expr {[llength $points] - 1}]
    if {$last < 2} {
        error "a table of [llength $points] points"
    }
    set xs [lmap point $points {lindex $point 0}]
    set ys [lmap point $points {lindex $point 1}]
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x V lies outside the table's [lindex $xs 0] to [lindex $xs end] V"
    }
    set i 0
    while {$i < $last - 1 && $x > [lindex $xs $i+1]} {
        incr i
    }
    set slopes {}
    foreach j [list $i [expr {$i + 1}]] {
        set k [expr {$j == 0 ? 1 : ($j == $last ? $last - 1 : $j)}]
        set h0 [expr {[lindex $xs $k] - [lindex $xs $k-1]}]
        set h1 [expr {[lindex $xs $k+1] - [lindex $xs $k]}]
        set d0 [expr {([lindex $ys $k] - [lindex $ys $k-1]) / $h0}]
        set d1 [expr {([lindex $ys $k+1] - [lindex $ys $k]) / $h1}]
        if {$j == 0} {
            lappend slopes [expr {((2 * $h0 + $h1) * $d0 - $h0 * $d1) / ($h0 + $h1)}]
        } elseif {$j == $last} {
            lappend slopes [expr {((2 * $h1 + $h0) * $d1 - $h1 * $d0) / ($h0 + $h1)}]
        } else {
            lappend slopes [expr {($h1 * $d0 + $h0 * $d1) / ($h0 + $h1)}]
        }
    }
    lassign $slopes m0 m1
    set h [expr {[lindex $xs $i+1] - [lindex $xs $i]}]
    set s [expr {($x - [lindex $xs $i]) / $h}]
    return [expr {(2 * $s ** 3 - 3 * $s ** 2 + 1) * [lindex $ys $i] + ($s ** 3 - 2 * $s ** 2 + $s) * $h * $m0
        + (-2 * $s ** 3 + 3 * $s ** 2) * [lindex $ys $i+1] + ($s ** 3 - $s ** 2) * $h * $m1}]
}

# the slope of a series of readings at each one: the central difference, or the step from the
# reading before; the first and the last reading have none
proc rampfit::slopes {xs kind} {
    set result {}
    for {set n 1} {$n < [llength $xs] - 1} {incr n} {
        switch -- $kind {
            central {lappend result [expr {([lindex $xs $n+1] - [lindex $xs $n-1]) / 2.0}]}
            last {lappend result [expr {[lindex $xs $n] - [lindex $xs $n-1]}]}
            default {error "no slope of kind $kind"}
        }
    }
    return $result
}

# what the running filter adds to a table: the error e read in the filter less the table's is a
# table on the same levels, interpolated as the model does, plus a lag s (d0 + d1 x + d2 x^2) in
# the slope s from slopes. Returns the table's corrections, {d0 d1 d2} and the largest misfit.
proc rampfit::correction {xs es points kind} {
    if {[llength $xs] != [llength $es]} {
        error "[llength $xs] levels and [llength $es] errors"
    }
    # the interpolation is linear in the table's values, so each level's own table of one at that
    # level and zero elsewhere gives its column
    set count [llength $points]
    set units {}
    for {set j 0} {$j < $count} {incr j} {
        set unit {}
        set k 0
        foreach point $points {
            lappend unit [list [lindex $point 0] [expr {$k == $j ? 1.0 : 0.0}]]
            incr k
        }
        lappend units $unit
    }
    set rows {}
    set ys {}
    foreach x [lrange $xs 1 end-1] e [lrange $es 1 end-1] s [slopes $xs $kind] {
        set row [lmap unit $units {lookup $unit $x}]
        lappend row $s [expr {$s * $x}] [expr {$s * $x ** 2}]
        lappend rows $row
        lappend ys [expr {$e - [lookup $points $x]}]
    }
    set solution [solve $rows $ys]
    return [list [lrange $solution 0 $count-1] [lrange $solution $count end] \
        [misfit $rows $ys $solution]]
}

# the text of one subcircuit
proc rampfit::subcircuit {netlist cell} {
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $netlist]} {
        error "the netlist has no subcircuit $cell"
    }
    set start [lindex [regexp -nocase -line -indices -inline "^\\s*\\.subckt\\s+$cell\\s" $netlist] 0 0]
    set end [lindex [regexp -nocase -line -indices -inline -start $start {^\s*\.ends} $netlist] 0 1]
    return [string range $netlist $start $end]
}

# the four plates of a capacitor (p top, p bottom, n top, n bottom) as ngspice nodes. A drawn
# integrator's extraction flattens its network's nets to xsc_NAME, a schematic keeps xsc.NAME;
# the p top plate is a net of the integrator itself in both.
proc rampfit::plates {netlist cell cap} {
    set text [subcircuit $netlist $cell]
    set k [string index $cap 1]
    if {[regexp -nocase "\\sxsc_b${k}p\\s" $text]} {
        set network xsc_
    } elseif {[regexp -nocase -line {^\s*xsc\s} $text]} {
        set network xsc.
    } else {
        error "$cell holds neither the nets of its network nor the network itself"
    }
    set instance [dict get {bq_int1 xint1 bq_int2 xint2} $cell]
    return [list xdut.$instance.a${k}p xdut.$instance.${network}b${k}p \
        xdut.$instance.${network}a${k}n xdut.$instance.${network}b${k}n]
}

proc rampfit::deck {netlist} {
    variable capacitors
    set nodes {sigp sign xdut.mid_p xdut.mid_n outp outn xdut.xint1.vgp xdut.xint1.vgn
        xdut.xint2.vgp xdut.xint2.vgn xdut.vcm xdut.vcmi xdut.p1n clk}
    set lets {
        "vin = v(sigp) - v(sign)"
        "vo1 = v(xdut.mid_p) - v(xdut.mid_n)"
        "vd1 = v(xdut.xint1.vgp) - v(xdut.xint1.vgn)"
        "vo2 = v(outp) - v(outn)"
        "vd2 = v(xdut.xint2.vgp) - v(xdut.xint2.vgn)"
        "cm1 = (v(xdut.mid_p) + v(xdut.mid_n)) / 2 - v(xdut.vcm)"
        "cm2 = (v(outp) + v(outn)) / 2 - v(xdut.vcm)"
        "sum1 = (v(xdut.xint1.vgp) + v(xdut.xint1.vgn)) / 2 - v(xdut.vcmi)"
        "sum2 = (v(xdut.xint2.vgp) + v(xdut.xint2.vgn)) / 2 - v(xdut.vcmi)"
        "p1n = v(xdut.p1n)"
        "clk = v(clk)"
    }
    set columns {vin vo1 vd1 vo2 vd2 cm1 cm2 sum1 sum2 p1n clk}

    # an integrator that the cells leave out comes from the deck's own includes, as a schematic
    set body [spice::body model/ramp.sp]
    foreach {cap cell} $capacitors {
        lassign [plates "$netlist\n$body" $cell $cap] top_p bottom_p top_n bottom_n
        lappend nodes $top_p $bottom_p $top_n $bottom_n
        lappend lets "$cap = v($top_p) - v($bottom_p) - v($top_n) + v($bottom_n)"
        lappend columns $cap
    }
    append body "\n.save [join [lmap node $nodes {set node v($node)}]]\n.control\nrun\n"
    foreach line $lets {
        append body "let $line\n"
    }
    append body "set wr_singlescale\nset wr_vecnames\nwrdata ramp.txt [join $columns]\n.endc\n"
    return $body
}

# one reading a period from the simulator's own points: the end of phase 2 where clk starts to
# rise through 5% of vdd, int2's output 0.2 ns before clk starts to fall (through 95% of vdd),
# where the hd3 testbench reads it, and each capacitor's charge where p1n falls through 5% of
# vdd, as the switch fit reads it. Each charge reading from START on is paired with the end of
# the phase 2 and the output read before it; returns a list of dicts.
proc rampfit::periods {table vdd start} {
    variable capacitors
    set times [spice::column $table time]
    set clocks [spice::column $table clk]
    set narrows [spice::column $table p1n]
    set ends {vo1 vd1 vo2 vd2 cm1 cm2 sum1 sum2}
    set charges [concat vin [dict keys $capacitors]]
    foreach name [concat $ends $charges] {
        set values($name) [spice::column $table $name]
    }
    set low [expr {0.05 * $vdd}]
    set high [expr {0.95 * $vdd}]
    set last ""
    set read ""
    set result {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        set j [expr {$i - 1}]
        if {[lindex $clocks $j] < $low && [lindex $clocks $i] >= $low} {
            set s [expr {($low - [lindex $clocks $j]) / ([lindex $clocks $i] - [lindex $clocks $j])}]
            set last {}
            foreach name $ends {
                dict set last $name [expr {[lindex $values($name) $j]
                    + $s * ([lindex $values($name) $i] - [lindex $values($name) $j])}]
            }
            set read ""
        }
        if {[lindex $clocks $j] > $high && [lindex $clocks $i] <= $high} {
            set s [expr {($high - [lindex $clocks $j]) / ([lindex $clocks $i] - [lindex $clocks $j])}]
            set moment [expr {[lindex $times $j] + $s * ([lindex $times $i] - [lindex $times $j]) - 0.2e-9}]
            set k $j
            while {$k > 0 && [lindex $times $k] > $moment} {
                incr k -1
            }
            set s [expr {($moment - [lindex $times $k]) / ([lindex $times $k+1] - [lindex $times $k])}]
            set read [expr {[lindex $values(vo2) $k] + $s * ([lindex $values(vo2) $k+1] - [lindex $values(vo2) $k])}]
        }
        if {[lindex $narrows $j] > $low && [lindex $narrows $i] <= $low && $last ne "" && $read ne ""
                && [lindex $times $i] >= $start} {
            set s [expr {($low - [lindex $narrows $j]) / ([lindex $narrows $i] - [lindex $narrows $j])}]
            set reading $last
            dict set reading time [expr {[lindex $times $j] + $s * ([lindex $times $i] - [lindex $times $j])}]
            dict set reading out $read
            foreach name $charges {
                dict set reading $name [expr {[lindex $values($name) $j]
                    + $s * ([lindex $values($name) $i] - [lindex $values($name) $j])}]
            }
            lappend result $reading
        }
    }
    return $result
}

# a table of the parameters as {x y} points
proc rampfit::points {params table column} {
    set count [dict get $params ${table}_n]
    set points {}
    for {set j 0} {$j < $count} {incr j} {
        lappend points [list [dict get $params ${table}_v$j] [dict get $params ${table}_$column$j]]
    }
    return $points
}

# 1/A of each integrator and each capacitor's table with what the running filter adds, from the
# readings of periods; params holds the tables of the switch and output fits, the unit
# capacitance and C1's units
proc rampfit::parameters {readings params} {
    variable order
    variable reach
    variable gain_misfit
    variable error_misfit
    variable errors
    variable checks
    set checks {}
    if {[llength $readings] < 30} {
        error "only [llength $readings] periods read from the ramp"
    }
    foreach name [dict keys [lindex $readings 0]] {
        set series($name) [lmap reading $readings {dict get $reading $name}]
    }

    set result {}
    foreach k {1 2} {
        set vos $series(vo$k)
        set vds $series(vd$k)
        if {[tcl::mathfunc::min {*}$vos] > -$reach || [tcl::mathfunc::max {*}$vos] < $reach} {
            error "int$k: the ramp does not reach +/-$reach V"
        }
        lassign [inverse_gain $vos $vds $order] inverse lag worst
        set span [expr {[tcl::mathfunc::max {*}$vds] - [tcl::mathfunc::min {*}$vds]}]
        if {$worst > $gain_misfit * $span} {
            error "int$k: 1/A misfits the summing node by [format %.3g [expr {1e6 * $worst}]] uV"
        }
        if {[lindex $inverse 0] <= 0} {
            error "int$k: the summing node does not follow the output with the gain's sign"
        }
        for {set j 0} {$j <= $order} {incr j} {
            dict set result int${k}_inva_c$j [lindex $inverse $j]
        }
        dict set checks int${k}_gain0_db [expr {-20 * log10([lindex $inverse 0])}]
        dict set checks int${k}_inva_fit_uv [expr {1e6 * $worst}]
        dict set checks int${k}_inva_lag [lindex $lag 0]
        foreach name {cm sum} {
            set values $series($name$k)
            dict set checks int${k}_${name}_mv \
                [expr {1e3 * [tcl::mathop::+ {*}$values] / [llength $values]}]
        }
    }

    # C1's table is charge in fC, the others are volts
    set charge [expr {[dict get $params c1_units] * [dict get $params unit_pf] * 1e3}]
    foreach {cap sampled sign table column kind} $errors {
        set xs [lmap value $series($sampled) {expr {$sign * $value}}]
        set es [lmap x $xs reading $series($cap) {expr {$reading - $x}}]
        set scale [expr {$cap eq "c1" ? $charge : 1.0}]
        set points [lmap point [points $params $table $column] {
            list [lindex $point 0] [expr {[lindex $point 1] / $scale}]
        }]
        lassign [correction $xs $es $points $kind] corrections lag worst
        if {$worst > $error_misfit} {
            error "$cap: the ramp's error misfits by [format %.3g [expr {1e6 * $worst}]] uV"
        }
        dict set result ${table}_n [llength $points]
        set levels {}
        set values {}
        set j 0
        foreach point $points correction $corrections {
            set value [expr {$scale * ([lindex $point 1] + $correction)}]
            dict set result ${table}_v$j [lindex $point 0]
            dict set result ${table}_$column$j $value
            lappend levels [lindex $point 0]
            lappend values $value
            incr j
        }
        foreach d $lag k {0 1 2} {
            dict set result lag_${cap}_d$k [expr {$scale * $d}]
        }
        dict set checks ramp_${cap}_c3 [lindex [polyfit::fit $levels $values 4] 3]
        dict set checks ramp_${cap}_fit_uv [expr {1e6 * $worst}]
    }
    return $result
}

proc rampfit::fit {dir params} {
    spice::run $dir ramp [deck [spice::read_file $::env(SIGNOFF_NETLIST)]]
    set readings [periods [spice::table [file join $dir ramp.txt]] $::env(SIGNOFF_VDD) $rampfit::start]
    return [parameters $readings $params]
}

package require Tcl 8.6

namespace eval outfit {
    variable here [file dirname [file normalize [info script]]]
    # 17 levels 62.5 mV apart over the outputs' reach in the ramp of model/ramp.sp
    variable levels {}
    for {set index 0} {$index <= 16} {incr index} {
        lappend levels [expr {-0.5 + 0.0625 * $index}]
    }
}
source [file join $outfit::here spice.tcl]
source [file join $outfit::here polyfit.tcl]

# each integrator's output held in phase 2 at a level, then one whole phase 1 as in the filter:
# the output sampler connects from its reset level 1 ns in and opens with the clk falling edge.
# C3 (from int1), C4 and C6 (from int2) are read across their plates as p1n falls, which is the
# charge they take into phase 2. The switch testbench's stiff source gets the sign of their
# cubic error wrong, because the output sampler's and the gates' edges move the ota outputs
# while the bottom-plate switches open. int2's output is also read 0.2 ns before the clk falling
# edge, where the hd3 testbench and an ADC take it; it is not quite the level held in phase 2.
proc outfit::deck {} {
    variable levels
    set fixture [spice::read_file model/ota_held.sp]
    foreach {pattern replacement} {
        {\n\.param tedge=\S+} "\n.param tedge=32.25n"
        {\nvmode mode 0 0} "\nvmode mode 0 pwl(0 0 1n 0 1.2n 1)"
        {\nbps ps 0 v = [^\n]*} "\nbps ps 0 v = {vdd}*v(mode)*(1 - v(edge))*v(connect)\nvconnect connect 0 pwl(0 0 2n 0 2.2n 1)"
    } {
        if {![regsub $pattern $fixture $replacement fixture]} {
            error "model/ota_held.sp has no line matching '$pattern'"
        }
    }
    set body "$fixture
.option reltol=1e-4
.save v(mid_p) v(mid_n) v(outp) v(outn) v(p1n) v(a3p) v(xsc2.a3n) v(xsc2.b3p) v(xsc2.b3n)
.save v(a6p) v(xsc2.a6n) v(xsc2.b6p) v(xsc2.b6n) v(a4p) v(xsc1.a4n) v(xsc1.b4p) v(xsc1.b4n)
.control
"
    set index 0
    foreach level $levels {
        append body [format {
alter vt1 dc = %.6f
alter vt2 dc = %.6f
tran 0.02n 37n 0 0.05n
let vo1 = v(mid_p) - v(mid_n)
let vo2 = v(outp) - v(outn)
let low = 0.05 * vsupply
meas tran held1 find vo1 at=0.9n
meas tran held2 find vo2 at=0.9n
meas tran read2 find vo2 at=32.05n
meas tran tsample when v(p1n)=$&low fall=1 td=30n
let vc3 = v(a3p) - v(xsc2.b3p) - v(xsc2.a3n) + v(xsc2.b3n)
let vc4 = v(a4p) - v(xsc1.b4p) - v(xsc1.a4n) + v(xsc1.b4n)
let vc6 = v(a6p) - v(xsc2.b6p) - v(xsc2.a6n) + v(xsc2.b6n)
meas tran across3 find vc3 at=$&tsample
meas tran across4 find vc4 at=$&tsample
meas tran across6 find vc6 at=$&tsample
echo "level%d_held1 = $&held1"
echo "level%d_held2 = $&held2"
echo "level%d_read2 = $&read2"
echo "level%d_across3 = $&across3"
echo "level%d_across4 = $&across4"
echo "level%d_across6 = $&across6"
echo "level%d_tsample = $&tsample"
destroy all
} $level $level $index $index $index $index $index $index $index]
        incr index
    }
    append body ".endc\n"
    return $body
}

proc outfit::names {} {
    variable levels
    set names {}
    for {set index 0} {$index < [llength $levels]} {incr index} {
        foreach name {held1 held2 read2 across3 across4 across6 tsample} {
            lappend names level${index}_$name
        }
    }
    return $names
}

proc outfit::fit {dir} {
    set log [spice::run $dir output_fit [deck]]
    return [parameters [spice::figures $log [names]]]
}

proc outfit::parameters {figures} {
    variable levels

    # each capacitor's sampled voltage: C3 takes int1's output, C6 int2's, C4 int2's crossed;
    # the output as read against the level it held
    set parameters {}
    foreach {k sign reading prefix} {
        1 1 across3 samp_c3
        2 -1 across4 samp_c4
        2 1 across6 samp_c6
        2 1 read2 read_out
    } {
        set sampled {}
        set errors {}
        for {set index 0} {$index < [llength $levels]} {incr index} {
            set level [lindex $levels $index]
            set held [dict get $figures level${index}_held$k]
            if {abs($held - $level) > 0.01} {
                error "int$k is held at $held V, not at $level V"
            }
            set ideal [expr {$sign * $held}]
            lappend sampled $ideal
            lappend errors [expr {[dict get $figures level${index}_$reading] - $ideal}]
        }
        set points [lsort -real -index 0 [lmap x $sampled y $errors {list $x $y}]]
        dict set parameters ${prefix}_n [llength $points]
        set j 0
        foreach point $points {
            dict set parameters ${prefix}_v$j [lindex $point 0]
            dict set parameters ${prefix}_e$j [lindex $point 1]
            incr j
        }

        # the quartic is a figure only; at ss_cold the top-plate gates' dead zone near vcm leaves
        # a step in the error that it follows to about 60 uV, and the table follows it exactly
        set coefficients [polyfit::fit $sampled $errors 4]
        for {set j 0} {$j <= 4} {incr j} {
            dict set parameters ${prefix}_c$j [lindex $coefficients $j]
        }
        dict set parameters ${prefix}_fit_uv \
            [expr {1e6 * [polyfit::residual $coefficients $sampled $errors]}]
    }
    return $parameters
}

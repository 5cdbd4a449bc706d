source [file join [file dirname [info script]] cases support.tcl]

set degrees [expr {180.0 / acos(-1.0)}]

# T(jf) = gain / prod(1 + jf/p), swept logarithmically
proc loop_gain {gain poles frequency} {
    set real $gain
    set imaginary 0.0
    foreach pole $poles {
        set x [expr {$frequency / $pole}]
        set d [expr {1.0 + $x * $x}]
        lassign [list [expr {($real + $imaginary * $x) / $d}] \
                      [expr {($imaginary - $real * $x) / $d}]] real imaginary
    }
    return [list $real $imaginary]
}

proc sweep {name gain poles {start 1.0} {stop 1e10} {per_decade 50}} {
    set rows {}
    set count [expr {int(round(log10($stop / $start) * $per_decade))}]
    for {set i 0} {$i <= $count} {incr i} {
        set frequency [expr {$start * pow(10.0, $i / double($per_decade))}]
        lappend rows [list $frequency {*}[loop_gain $gain $poles $frequency]]
    }
    support::write_table $name {frequency re im} $rows
}

# exact unity crossing by bisection and its margin, for comparison
proc exact_margin {gain poles} {
    set low 0.0
    set high 12.0
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {($low + $high) / 2}]
        lassign [loop_gain $gain $poles [expr {pow(10.0, $middle)}]] real imaginary
        if {hypot($real, $imaginary) > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set frequency [expr {pow(10.0, $low)}]
    set margin 180.0
    foreach pole $poles {
        set margin [expr {$margin - $::degrees * atan($frequency / $pole)}]
    }
    return [list $margin [expr {$frequency / 1e6}]]
}

proc measured {path} {
    set result [meas::phase_margin [meas::read_table $path]]
    list [dict get $result pm] [dict get $result ugf_mhz] [dict get $result dc_db]
}

test pm-1.1 {one pole: 90 deg at f = p sqrt(A^2 - 1)} -body {
    lassign [measured [sweep one.txt 1000 1e3]] margin ugf dc
    list [format %.3f $margin] [format %.4f $ugf] [format %.4f $dc]
} -result [list [format %.3f [expr {180 - $degrees * atan(sqrt(999999))}]] 1.0000 60.0000]

test pm-1.2 {two poles against the closed form} -body {
    set gain 1000.0
    set p1 10e3
    set p2 10e6
    # |T| = 1: x^2 / (p1 p2)^2 + x (1/p1^2 + 1/p2^2) + 1 - A^2 = 0 with x = f^2
    set a [expr {1.0 / ($p1 * $p1 * $p2 * $p2)}]
    set b [expr {1.0 / ($p1 * $p1) + 1.0 / ($p2 * $p2)}]
    set c [expr {1.0 - $gain * $gain}]
    set crossing [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    set expected [expr {180 - $degrees * (atan($crossing / $p1) + atan($crossing / $p2))}]
    lassign [measured [sweep two.txt $gain [list $p1 $p2]]] margin ugf
    list [support::close_to $margin $expected 0.02] \
         [support::close_to $ugf [expr {$crossing / 1e6}] 1e-3] \
         [expr {$expected > 50 && $expected < 55}]
} -result {1 1 1}

test pm-1.3 {a second pole nearer the crossing lowers the margin} -body {
    lassign [exact_margin 1000.0 {10e3 3e6}] expected
    lassign [measured [sweep near.txt 1000.0 {10e3 3e6}]] margin
    list [support::close_to $margin $expected 0.02] [expr {$expected < 40}]
} -result {1 1}

test pm-1.4 {three poles past -180 deg give a negative margin} -body {
    lassign [exact_margin 1000.0 {1e3 1e5 2e5}] expected
    lassign [measured [sweep unstable.txt 1000.0 {1e3 1e5 2e5}]] margin
    list [support::close_to $margin $expected 0.05] [expr {$expected < -10}]
} -result {1 1}

proc polar_sweep {name magnitudes phases} {
    set rows {}
    set frequency 1e3
    foreach magnitude $magnitudes phase $phases {
        set angle [expr {$phase / $::degrees}]
        lappend rows [list $frequency [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
        set frequency [expr {$frequency * 10}]
    }
    support::write_table $name {frequency re im} $rows
}

test pm-1.5 {the lower margin of two crossings counts, in either order} -body {
    set fraction [expr {log(10) / (log(10) + log(2))}]
    set magnitudes {10 0.5 2 0.5 0.1}
    lassign [measured [polar_sweep later.txt $magnitudes {0 -60 -90 -120 -150}]] margin1 ugf1
    lassign [measured [polar_sweep earlier.txt $magnitudes {0 -120 -90 -60 -30}]] margin2 ugf2
    list [support::close_to $margin1 75.0 1e-6] [support::close_to $ugf1 [expr {pow(10, 5.5) / 1e6}] 1e-9] \
         [support::close_to $margin2 [expr {180 - 120 * $fraction}] 1e-6] \
         [support::close_to $ugf2 [expr {pow(10, 3 + $fraction) / 1e6}] 1e-9]
} -result {1 1 1 1}

test pm-1.6 {phase is unwrapped through -180 deg} -body {
    lassign [measured [polar_sweep wrap.txt {10 5 2 0.5 0.1} {0 -90 -170 -250 -300}]] margin
    format %.3f $margin
} -result -30.000

test pm-2.1 {a loop that never reaches 1 fails} -body {
    support::failure {measured [sweep low.txt 0.5 {1e3}]}
} -match glob -result {loop gain starts below 1*}

test pm-2.2 {a loop still above 1 at the end of the sweep fails} -body {
    support::failure {measured [sweep short.txt 1000 {1e3} 1 1e5]}
} -match glob -result {loop gain does not fall below 1*}

test pm-2.3 {the wrong sign fails rather than passing} -body {
    support::failure {measured [sweep inverted.txt -1000 {10e3 10e6}]}
} -match glob -result {loop gain at 1 Hz has phase 180.0 deg, not positive*}

test pm-2.4 {frequency must increase} -body {
    set path [support::write_table back.txt {frequency re im} {{1e3 10 0} {1e2 1 0} {1e4 0.1 0}}]
    support::failure {measured $path}
} -match glob -result {frequency in * does not increase*}

test pm-2.5 {two columns fail} -body {
    set path [support::write_table two_columns.txt {frequency t} {{1e3 10} {1e4 0.1}}]
    support::failure {measured $path}
} -match glob -result {*needs 3 columns*}

test pm-3.1 {command prints the margin, crossing and DC gain under the given name} -body {
    lassign [support::run_script pm.tcl pm_int1_ph1_deg [sweep one.txt 1000 1e3]] code output message
    list $code [dict keys [support::figures $output]] $message
} -result {0 {pm_int1_ph1_deg pm_int1_ph1_deg_ugf_mhz pm_int1_ph1_deg_dc_db} {}}

test pm-3.2 {command fails with no figure} -body {
    set results {}
    foreach arguments [list \
            [list pmcm_int1_deg [sweep inverted.txt -1000 {10e3 10e6}]] \
            [list pmcm_int1_deg [sweep low.txt 0.5 {1e3}]] \
            [list pmcm_int1_deg [support::write_file nan.txt "frequency t t\n1 10 nan\n1e9 0.1 0\n"]] \
            [list pmcm_int1_deg [support::write_file empty.txt ""]] \
            [list "pm deg" [sweep one.txt 1000 1e3]] \
            [list pmcm_int1_deg]] {
        lassign [support::run_script pm.tcl {*}$arguments] code output message
        lappend results [expr {$code != 0 && $output eq "" && $message ne ""}]
    }
    set results
} -result {1 1 1 1 1 1}

cleanupTests

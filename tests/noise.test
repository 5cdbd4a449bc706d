source [file join [file dirname [info script]] cases support.tcl]

set keys {temp_c ca c1 c4 cb c3 c6 nc1 nc3 nc4 nc6 ny nc46 nc4y nc6y q1 q2 f1 f2}
set plan [meas::read_values [support::case noise_plan.txt] $keys]

# complex arithmetic for the reference sums, numbers as {real imaginary}
proc cmul {x y} {
    lassign $x a b
    lassign $y c d
    list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]
}
proc cdiv {x y} {
    lassign $y c d
    set m [expr {$c * $c + $d * $d}]
    cmul $x [list [expr {$c / $m}] [expr {-$d / $m}]]
}
proc cadd {x y} {
    list [expr {[lindex $x 0] + [lindex $y 0]}] [expr {[lindex $x 1] + [lindex $y 1]}]
}
proc cabs2 {x} {
    expr {[lindex $x 0] ** 2 + [lindex $x 1] ** 2}
}

# Midpoint sum of |H|^2 (times 1/f when asked) from the filter's state equations, written
# independently of measlib: x1' = x1 + e1 - k4 y, y' = (1 - c6r) y + c3r x1 + e2. transfer
# names the source: e1, e2, out (white samples into int1, int2, the output), ota1 or ota2
# (a slow ota input source), or corr (int2's output noise read by C4, C6 and the sampler).
proc reference {values transfer {low 10e3} {high 1e6} {points 100000}} {
    dict with values {}
    set k1 [expr {$c1 / $ca}]
    set k4 [expr {$c4 / $ca}]
    set c3r [expr {$c3 / $cb}]
    set c6r [expr {$c6 / $cb}]
    set step [expr {($high - $low) / $points}]
    set sum 0.0
    for {set i 0} {$i < $points} {incr i} {
        set frequency [expr {$low + ($i + 0.5) * $step}]
        set theta [expr {2 * acos(-1) * $frequency / 16e6}]
        set z [list [expr {cos($theta)}] [expr {sin($theta)}]]
        set u [cadd $z {-1 0}]
        set d [cadd [cmul $u [cadd $u [list $c6r 0]]] [list [expr {$k4 * $c3r}] 0]]
        switch $transfer {
            e1 {set h [cdiv [list $c3r 0] $d]}
            e2 {set h [cdiv $u $d]}
            out {set h {1 0}}
            ota1 {set h [cdiv [cmul [list $c3r 0] [cadd $u [list [expr {$k1 + $k4}] 0]]] $d]}
            ota2 {set h [cdiv [cmul $u [cadd $u [list [expr {$c3r + $c6r}] 0]]] $d]}
            corr {set h [cdiv [cmul $u $u] $d]}
        }
        set term [cabs2 $h]
        if {$transfer in {ota1 ota2}} {
            set term [expr {$term / $frequency}]
        } else {
            set term [expr {2.0 / 16e6 * $term}]
        }
        set sum [expr {$sum + $term}]
    }
    expr {$sum * $step}
}

# ideal switch noise: kT/C sampled on each capacitor, and the same left on the switched
# capacitors at the end of phase 2
proc ideal {values} {
    dict with values {}
    set kt [expr {1.380649e-23 * ($temp_c + 273.15)}]
    set result $values
    foreach key {c1 c3 c4 c6} {
        dict set result n$key [expr {2 * $kt / [set $key]}]
    }
    dict set result nc46 [expr {2 * $kt / $c4 + 2 * $kt / $c6}]
    dict set result nc4y [expr {2 * $kt / $c4}]
    dict set result nc6y [expr {2 * $kt / $c6}]
    dict set result q1 [expr {2 * $kt * ($c1 + $c4) / ($ca * $ca)}]
    dict set result q2 [expr {2 * $kt * ($c3 + $c6) / ($cb * $cb)}]
    return $result
}

proc ktc_uv {values} {
    dict with values {}
    set kt [expr {1.380649e-23 * ($temp_c + 273.15)}]
    expr {1e6 * sqrt(4 * $kt * (($c1 + $c4) / ($ca * $ca) * [reference $values e1]
                                + ($c3 + $c6) / ($cb * $cb) * [reference $values e2]))}
}

proc variance {values} {
    expr {pow([dict get [meas::noise_estimate $values] vn_uv] * 1e-6, 2)}
}

test noise-1.1 {ideal switch noise gives the kT/C of the plan against a reference sum} -body {
    set result [meas::noise_estimate [ideal $plan]]
    set expected [ktc_uv $plan]
    list [support::close_to [dict get $result vn_ktc_uv] $expected [expr {0.001 * $expected}]] \
         [support::close_to [dict get $result vn_uv] $expected [expr {0.001 * $expected}]] \
         [expr {$expected > 70 && $expected < 80}]
} -result {1 1 1}

test noise-1.2 {doubling every capacitor halves the variance} -body {
    set doubled $plan
    foreach key {ca c1 c4 cb c3 c6} {
        dict set doubled $key [expr {2 * [dict get $plan $key]}]
    }
    format %.9f [expr {[variance [ideal $plan]] / [variance [ideal $doubled]]}]
} -result 2.000000000

test noise-1.3 {temperature scales kT/C but not a measured variance} -body {
    set measured [ideal $plan]
    set hot [dict replace $measured temp_c 127]
    set cold [meas::noise_estimate $measured]
    set warm [meas::noise_estimate $hot]
    list [format %.9f [expr {([dict get $warm vn_ktc_uv] / [dict get $cold vn_ktc_uv]) ** 2 * 300.15 / 400.15}]] \
         [expr {[dict get $warm vn_uv] == [dict get $cold vn_uv]}]
} -result {1.000000000 1}

test noise-1.4 {each white sample reaches the output through the gain from where it enters} -body {
    set v 1e-9
    set k1 [expr {1.0 / 4.8}]
    set k4 [expr {1.0 / 4.8}]
    set r [expr {2.0 / 3.6}]
    set e1 [reference $plan e1]
    set e2 [reference $plan e2]
    set cases [list \
        [dict create nc1 $v] [expr {$k1 * $k1 * $e1}] \
        [dict create nc3 $v] [expr {$r * $r * $e2}] \
        [dict create q1 $v] $e1 \
        [dict create q2 $v] $e2 \
        [dict create nc4 $v nc46 $v nc4y $v] [expr {$k4 * $k4 * $e1}] \
        [dict create nc6 $v nc46 $v nc6y $v] [expr {$r * $r * $e2}] \
        [dict create ny $v nc4y $v nc6y $v] [expr {2.0 * 990e3 / 16e6}]]
    lmap {change gain} $cases {
        set added [variance [dict merge $plan $change]]
        expr {abs($added / $v / $gain - 1) < 1e-3}
    }
} -result {1 1 1 1 1 1 1}

test noise-1.5 {int2's output noise read by C4, C6 and the sampler alike is shaped by (z - 1)^2/D} -body {
    # C4 is fed crossed, so it holds -w while C6 and the sampler hold +w
    set v 1e-9
    set correlated [dict merge $plan [dict create nc4 $v nc6 $v ny $v nc46 0 nc4y 0 nc6y [expr {4 * $v}]]]
    set uncorrelated [dict merge $plan [dict create nc4 $v nc6 $v ny $v \
        nc46 [expr {2 * $v}] nc4y [expr {2 * $v}] nc6y [expr {2 * $v}]]]
    set expected [expr {$v * [reference $plan corr]}]
    set added [variance $correlated]
    list [expr {abs($added / $expected - 1) < 1e-3}] \
         [expr {[variance $uncorrelated] > 10 * $added}]
} -result {1 1}

test noise-1.6 {1/f noise of each ota counts in band with its own gain} -body {
    set k 1e-12
    set one [variance [dict replace $plan f1 $k]]
    set two [variance [dict replace $plan f2 $k]]
    set flicker [dict get [meas::noise_estimate [dict replace $plan f1 $k]] vn_flicker_uv]
    list [expr {abs($one / ($k * [reference $plan ota1]) - 1) < 1e-3}] \
         [expr {abs($two / ($k * [reference $plan ota2]) - 1) < 1e-3}] \
         [expr {abs(($flicker * 1e-6) ** 2 / $one - 1) < 1e-9}]
} -result {1 1 1}

test noise-1.7 {slow noise of ota1 reaches the output twice, of ota2 with the slope of (z - 1)} -body {
    # C1 = C4, so the output offset is twice ota1's. Near DC ota2's gain is
    # theta (c3r + c6r)/(k4 c3r), theta = 2 pi f/fs.
    set ratios {k1 0.2083333333 k4 0.2083333333 c3r 0.5555555556 c6r 0.5555555556}
    set gains [meas::noise_gains $ratios 10e3 11e3]
    set slope [expr {2 * acos(-1) / 16e6 * (0.5555555556 + 0.5555555556) / (0.2083333333 * 0.5555555556)}]
    list [expr {abs([dict get $gains gv1] / (4 * log(1.1)) - 1) < 0.01}] \
         [expr {abs([dict get $gains gv2] / ($slope * $slope * (11e3 ** 2 - 10e3 ** 2) / 2) - 1) < 0.01}]
} -result {1 1}

test noise-1.8 {dynamic range from 0.4 V peak over the noise} -body {
    set result [meas::noise_estimate [dict replace $plan q2 1e-8]]
    set expected [expr {20 * log10(0.4 / sqrt(2) / ([dict get $result vn_uv] * 1e-6))}]
    support::close_to [dict get $result dr_db] $expected 1e-9
} -result 1

test noise-1.9 {the parts add up to the total} -body {
    set values [dict merge [ideal $plan] {ny 2e-9 nc4y 3e-9 nc6y 3e-9 f1 1e-12 f2 1e-12}]
    set result [meas::noise_estimate $values]
    set sum 0.0
    foreach part {c1 c3 out transfer1 transfer2 flicker} {
        set sum [expr {$sum + [dict get $result vn_${part}_uv] ** 2}]
    }
    support::close_to [expr {sqrt($sum)}] [dict get $result vn_uv] 1e-9
} -result 1

test noise-2.1 {negative variance fails} -body {
    list [support::failure {meas::noise_estimate [dict replace $plan q1 -1e-12]}] \
         [support::failure {meas::noise_estimate [dict replace $plan f2 -1e-12]}]
} -match glob -result {{noise variance q1 is negative*} {noise variance f2 is negative*}}

test noise-2.2 {zero capacitor fails} -body {
    support::failure {meas::noise_estimate [dict replace $plan cb 0]}
} -match glob -result {capacitor cb is 0*}

test noise-2.3 {unstable ratios fail} -body {
    support::failure {meas::noise_estimate [dict replace $plan c4 20e-12]}
} -match glob -result {capacitor ratios give an unstable loop*}

test noise-2.4 {a pair sum that no correlation allows fails, in either order} -body {
    set values [dict merge $plan {nc4 1e-9 nc6 4e-9 ny 1e-9 nc46 5e-9 nc4y 2e-9 nc6y 5e-9}]
    list [support::failure {meas::noise_estimate [dict replace $values nc46 9.1e-9]}] \
         [support::failure {meas::noise_estimate [dict replace $values nc6y 0.9e-9]}] \
         [support::failure {meas::noise_estimate [dict replace $values nc4y 4.1e-9]}] \
         [catch {meas::noise_estimate [dict replace $values nc46 9e-9]}]
} -match glob -result {{pair sum nc46 *} {pair sum nc6y *} {pair sum nc4y *} 0}

proc values_file {text} {
    meas::read_values [support::write_file values.txt $text] $::keys
}

set plan_text [join [lmap {key value} $plan {list $key $value}] \n]

test noise-3.1 {reading keys, with '=' and comments allowed} -body {
    set values [values_file "# header\nTEMP_C = 85\n[join [lrange [split $plan_text \n] 1 end] \n]\n"]
    list [dict get $values temp_c] [dict get $values ca]
} -result {85.0 4.8e-12}

test noise-3.2 {a missing key fails} -body {
    support::failure {values_file [join [lrange [split $plan_text \n] 0 end-1] \n]}
} -match glob -result {*has no f2}

test noise-3.3 {a repeated, unknown or garbled key fails} -body {
    list [support::failure {values_file "$plan_text\nca 1e-12\n"}] \
         [support::failure {values_file "$plan_text\nc7 1e-12\n"}] \
         [support::failure {values_file "$plan_text\nc7\n"}] \
         [support::failure {values_file [string map {"nc1 0.0" "nc1 nan"} $plan_text]}] \
         [support::failure {values_file ""}]
} -match glob -result {{*gives ca twice} {*unknown key c7} {*is not 'key value'*} {nc1 in * is not a number: 'nan'} {*is empty}}

test noise-4.1 {command labels the figures as estimates} -body {
    set text [join [lmap {key value} [ideal $plan] {list $key $value}] \n]
    lassign [support::run_script noise.tcl [support::write_file values.txt $text]] code output message
    set notes [lsearch -all -inline [split $output \n] note:*]
    list $code [dict keys [support::figures $output]] $notes $message
} -result {0 {vn_uv dr_db vn_ktc_uv vn_c1_uv vn_c3_uv vn_out_uv vn_transfer1_uv vn_transfer2_uv vn_flicker_uv} {{note: noise figures are estimates from .noise in each held phase, sampled once a period}} {}}

test noise-4.2 {command fails with no figure} -body {
    set results {}
    foreach text [list "" [string map {"ny 0.0" "ny -1e-9"} $plan_text] \
                      [join [lrange [split $plan_text \n] 1 end] \n] $plan_text] {
        lassign [support::run_script noise.tcl [support::write_file values.txt $text]] code output message
        lappend results [expr {$code != 0 && $output eq "" && [string match "noise.tcl: *" $message]}]
    }
    lassign [support::run_script noise.tcl [support::path none.txt]] code output message
    lappend results [expr {$code != 0 && $output eq ""}]
} -result {1 1 1 1 1}

cleanupTests

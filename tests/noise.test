source [file join [file dirname [info script]] cases support.tcl]

set plan [meas::read_values [support::case noise_plan.txt] {temp_c ca c1 c4 cb c3 c6 n1p1 n1p2 n2p1 n2p2}]

# reference integrals by a fine midpoint sum in complex arithmetic,
# {e1 e2} in V2 per V2 of per-sample variance, 2/fs included
proc reference_gains {values {points 100000}} {
    dict with values {}
    set fs 16e6
    set k4 [expr {$c4 / $ca}]
    set c3r [expr {$c3 / $cb}]
    set c6r [expr {$c6 / $cb}]
    set step [expr {(1e6 - 10e3) / $points}]
    set sum1 0.0
    set sum2 0.0
    for {set i 0} {$i < $points} {incr i} {
        set theta [expr {2 * acos(-1) * (10e3 + ($i + 0.5) * $step) / $fs}]
        set zr [expr {cos($theta)}]
        set zi [expr {sin($theta)}]
        # D = z (z - (2 - c6r)) + (1 - c6r + k4 c3r)
        set ar [expr {$zr - (2 - $c6r)}]
        set dr [expr {$zr * $ar - $zi * $zi + 1 - $c6r + $k4 * $c3r}]
        set di [expr {$zr * $zi + $zi * $ar}]
        set d2 [expr {$dr * $dr + $di * $di}]
        set sum1 [expr {$sum1 + $c3r * $c3r / $d2}]
        set sum2 [expr {$sum2 + (($zr - 1) * ($zr - 1) + $zi * $zi) / $d2}]
    }
    list [expr {2.0 / $fs * $sum1 * $step}] [expr {2.0 / $fs * $sum2 * $step}]
}

proc ktc_uv {values} {
    dict with values {}
    set kt [expr {1.380649e-23 * ($temp_c + 273.15)}]
    lassign [reference_gains $values] g1 g2
    expr {1e6 * sqrt(4 * $kt * (($c1 + $c4) / ($ca * $ca) * $g1 + ($c3 + $c6) / ($cb * $cb) * $g2))}
}

proc estimate {values} {
    meas::noise_estimate $values
}

test noise-1.1 {kT/C of the plan capacitors against a fine reference sum} -body {
    set result [estimate $plan]
    set expected [ktc_uv $plan]
    list [support::close_to [dict get $result vn_ktc_uv] $expected [expr {0.01 * $expected}]] \
         [expr {$expected > 70 && $expected < 80}] \
         [expr {[dict get $result vn_uv] == [dict get $result vn_ktc_uv]}]
} -result {1 1 1}

test noise-1.2 {Simpson sum is within 0.1% of the reference} -body {
    set expected [ktc_uv $plan]
    expr {abs([dict get [estimate $plan] vn_ktc_uv] / $expected - 1) < 1e-3}
} -result 1

test noise-1.3 {doubling every capacitor halves the variance} -body {
    set doubled $plan
    foreach key {ca c1 c4 cb c3 c6} {
        dict set doubled $key [expr {2 * [dict get $plan $key]}]
    }
    set ratio [expr {[dict get [estimate $plan] vn_uv] / [dict get [estimate $doubled] vn_uv]}]
    format %.9f [expr {$ratio * $ratio}]
} -result 2.000000000

test noise-1.4 {variance scales with absolute temperature} -body {
    set hot [dict replace $plan temp_c 127]
    set ratio [expr {[dict get [estimate $hot] vn_uv] / [dict get [estimate $plan] vn_uv]}]
    format %.9f [expr {$ratio * $ratio * 300.15 / 400.15}]
} -result 1.000000000

test noise-1.5 {each OTA variance reaches the output through its own gain} -body {
    lassign [reference_gains $plan] g1 g2
    set k4 [expr {1.0 / 4.8}]
    set r [expr {2.0 / 3.6}]
    set variance 1e-9
    set ktc [expr {pow([dict get [estimate $plan] vn_uv] * 1e-6, 2)}]
    set expected [dict create \
        n1p1 [expr {$r * $r * $g2}] \
        n1p2 $g1 \
        n2p1 [expr {$k4 * $k4 * $g1 + $r * $r * $g2 + 2.0 * 990e3 / 16e6}] \
        n2p2 $g2]
    lmap key {n1p1 n1p2 n2p1 n2p2} {
        set result [estimate [dict replace $plan $key $variance]]
        set added [expr {pow([dict get $result vn_uv] * 1e-6, 2) - $ktc}]
        set gain [expr {$added / $variance}]
        expr {abs($gain / [dict get $expected $key] - 1) < 1e-3}
    }
} -result {1 1 1 1}

test noise-1.6 {dynamic range from 0.4 V peak over the noise} -body {
    set result [estimate [dict replace $plan n2p2 1e-8]]
    set expected [expr {20 * log10(0.4 / sqrt(2) / ([dict get $result vn_uv] * 1e-6))}]
    support::close_to [dict get $result dr_db] $expected 1e-9
} -result 1

test noise-2.1 {negative variance fails} -body {
    support::failure {estimate [dict replace $plan n1p2 -1e-12]}
} -match glob -result {noise variance n1p2 is negative*}

test noise-2.2 {zero capacitor fails} -body {
    support::failure {estimate [dict replace $plan cb 0]}
} -match glob -result {capacitor cb is 0*}

test noise-2.3 {unstable ratios fail} -body {
    support::failure {estimate [dict replace $plan c4 20e-12]}
} -match glob -result {capacitor ratios give an unstable loop*}

proc values_file {text} {
    set keys {temp_c ca c1 c4 cb c3 c6 n1p1 n1p2 n2p1 n2p2}
    meas::read_values [support::write_file values.txt $text] $keys
}

set plan_text [join [lmap {key value} $plan {list $key $value}] \n]

test noise-3.1 {reading keys, with '=' and comments allowed} -body {
    set values [values_file "# header\nTEMP_C = 85\n[join [lrange [split $plan_text \n] 1 end] \n]\n"]
    list [dict get $values temp_c] [dict get $values ca]
} -result {85.0 4.8e-12}

test noise-3.2 {a missing key fails} -body {
    support::failure {values_file [join [lrange [split $plan_text \n] 0 end-1] \n]}
} -match glob -result {*has no n2p2}

test noise-3.3 {a repeated, unknown or garbled key fails} -body {
    list [support::failure {values_file "$plan_text\nca 1e-12\n"}] \
         [support::failure {values_file "$plan_text\nc7 1e-12\n"}] \
         [support::failure {values_file "$plan_text\nc7\n"}] \
         [support::failure {values_file [string map {"n1p1 0.0" "n1p1 nan"} $plan_text]}] \
         [support::failure {values_file ""}]
} -match glob -result {{*gives ca twice} {*unknown key c7} {*is not 'key value'*} {n1p1 in * is not a number: 'nan'} {*is empty}}

test noise-4.1 {command labels the figures as estimates} -body {
    lassign [support::run_script noise.tcl [support::case noise_plan.txt]] code output message
    set notes [lsearch -all -inline [split $output \n] note:*]
    list $code [dict keys [support::figures $output]] $notes [string first = $notes] $message
} -result {0 {vn_uv dr_db vn_ktc_uv} {{note: noise figures are estimates from .noise and sampled kT/C}} -1 {}}

test noise-4.2 {command fails with no figure} -body {
    set results {}
    foreach text [list "" [string map {"n2p1 0.0" "n2p1 -1e-9"} $plan_text] \
                      [join [lrange [split $plan_text \n] 1 end] \n]] {
        lassign [support::run_script noise.tcl [support::write_file values.txt $text]] code output message
        lappend results [expr {$code != 0 && $output eq "" && [string match "noise.tcl: *" $message]}]
    }
    lassign [support::run_script noise.tcl [support::path none.txt]] code output message
    lappend results [expr {$code != 0 && $output eq ""}]
} -result {1 1 1 1}

cleanupTests

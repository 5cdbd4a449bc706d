source [file join [file dirname [info script]] cases support.tcl]

set binary [file join $support::root build model obj bq_model]
set ideal {}
foreach line [split [string trim [read [set channel [open [support::case model_ideal.params]]]]] \n] {
    dict set ideal {*}$line
}
close $channel

proc run_model {name params} {
    set path [support::path $name.params]
    set channel [open $path w]
    dict for {key value} $params {
        puts $channel "$key $value"
    }
    close $channel
    set out [support::path $name.txt]
    exec $::binary +params=$path +out=$out 2>@1
    return [meas::read_table $out]
}

proc gain_at {table bin} {
    set vin [meas::column $table vin]
    set vout [meas::column $table vout]
    meas::db [expr {[meas::amplitude $vout $bin] / [meas::amplitude $vin $bin]}]
}

test model-1.1 {the ideal charge balance gives the Butterworth response of the capacitor ratios} -body {
    set params [dict merge $ideal {amplitude_vppd 0.08 tone_hz 187.5e3}]
    set low [gain_at [run_model low $params] 3]
    set high [gain_at [run_model high [dict merge $params {tone_hz 1e6}]] 16]
    list [format %.3f $low] [format %.3f $high]
} -result {-0.028 -3.254}

test model-1.2 {a parameter missing from the fit stops the model} -body {
    support::failure {run_model missing [dict remove $ideal int2_tau_ns]}
} -match glob -result {*parameter int2_tau_ns is missing*}

test model-1.3 {an ideal model has no third harmonic to speak of} -body {
    expr {[dict get [meas::dft_hd3 [run_model clean $ideal]] hd3_dbc] < -150}
} -result 1

test model-1.4 {a flat 1/A of 1e-3 lowers the passband gain by about (1 + cp/C + csum/C) / A} -body {
    set params [dict merge $ideal {amplitude_vppd 0.08 int1_inva_c0 1e-3 int2_inva_c0 1e-3}]
    set gain [gain_at [run_model flat $params] 3]
    expr {$gain < -0.028 && $gain > -0.1}
} -result 1

# 2kT/C a pair frozen twice a period, shaped by the filter, against the noise estimate's
# sampled kT/C part at tt (70.7 uV)
test model-2.1 {the model's kT/C alone reads within 1 dB of the estimate's kT/C part} -body {
    set params [dict merge $ideal [dict create amplitude_vppd [expr {0.8 * pow(10, -1 / 20.0)}] \
        tone_hz [expr {47 * 16e6 / 4096}] record 4096 noise 1 noise_scale 1]]
    set sndr [dict get [meas::dft_sndr [run_model noise $params]] sndr_db]
    set noise_uv [expr {0.8 * pow(10, -1 / 20.0) / sqrt(8) / pow(10, $sndr / 20) * 1e6}]
    expr {abs(20 * log10($noise_uv / 70.7)) < 1.0}
} -result 1

test model-2.2 {the same seed gives the same record} -body {
    set params [dict merge $ideal {noise 1 seed 7}]
    set first [meas::column [run_model seed_a $params] vout]
    set second [meas::column [run_model seed_b $params] vout]
    expr {$first eq $second}
} -result 1

# |H| of the charge-balance biquad at f, from its capacitor ratios; C6's sample may lag by d
# times the step of the output before it: k1 c3 / ((z - 1)(z - 1 + c6 (1 + d) - c6 d / z) + k4 c3)
proc response_db {f k1 k4 c3 c6 {d 0}} {
    set w [expr {2 * acos(-1) * $f / 16e6}]
    set zr [expr {cos($w)}]
    set zi [expr {sin($w)}]
    # second factor: z - 1 + c6 (1 + d) - c6 d (cos w - j sin w)
    set br [expr {$zr - 1 + $c6 * (1 + $d) - $c6 * $d * $zr}]
    set bi [expr {$zi + $c6 * $d * $zi}]
    set re [expr {($zr - 1) * $br - $zi * $bi + $k4 * $c3}]
    set im [expr {($zr - 1) * $bi + $zi * $br}]
    expr {20 * log10($k1 * $c3 / hypot($re, $im))}
}

proc phase_at {table bin} {
    lassign [meas::dft_bin [meas::column $table vout] $bin] real imaginary
    expr {atan2($imaginary, $real) * 180 / acos(-1)}
}

# a table of N points from -SPAN to SPAN of the function BODY of x
proc table {prefix column span count body} {
    set result [dict create ${prefix}_n $count]
    for {set j 0} {$j < $count} {incr j} {
        set x [expr {-$span + 2.0 * $span * $j / ($count - 1)}]
        dict set result ${prefix}_v$j $x
        dict set result ${prefix}_$column$j [apply [list x $body] $x]
    }
    return $result
}

test model-3.1 {the ratio formula gives the ideal model's response} -body {
    list [format %.3f [response_db 187.5e3 [expr {5 / 24.0}] [expr {5 / 24.0}] [expr {10 / 18.0}] [expr {10 / 18.0}]]] \
        [format %.3f [response_db 1e6 [expr {5 / 24.0}] [expr {5 / 24.0}] [expr {10 / 18.0}] [expr {10 / 18.0}]]]
} -result {-0.028 -3.254}

# C1's charge error of k vs fC scales the input by 1 + k / (5 units x 0.2 pF x 1e3)
test model-3.2 {a linear C1 table of +50 and -50 fC/V moves the gain by 20 log 1.05 and 20 log 0.95} -body {
    set params [dict merge $ideal {amplitude_vppd 0.08}]
    set flat [gain_at [run_model c1_flat $params] 3]
    lmap slope {50 -50} {
        set gain [gain_at [run_model c1_linear [dict merge $params \
            [table inj_c1_g11 q 1 5 "expr {$slope * \$x}"]]] 3]
        format %.3f [expr {$gain - $flat}]
    }
} -result {0.424 -0.446}

# errors of the voltage that C3, C4 and C6 hold: 10% on C4 lowers k4, on C3 raises c3, on C6 raises c6
test model-3.3 {a 10% sampled error on C4, C3 or C6 gives the response of the changed ratio} -body {
    set k [expr {5 / 24.0}]
    set c [expr {10 / 18.0}]
    set params [dict merge $ideal {amplitude_vppd 0.08 tone_hz 1e6}]
    set result {}
    foreach cap {c4 c3 c6} ratios [list [list $k [expr {1.1 * $k}] $c $c] \
            [list $k $k [expr {1.1 * $c}] $c] [list $k $k $c [expr {1.1 * $c}]]] {
        set model [gain_at [run_model samp_$cap [dict merge $params \
            [table samp_$cap e 1 5 {expr {0.1 * $x}}]]] 16]
        lappend result [expr {abs($model - [response_db 1e6 {*}$ratios]) < 0.01}]
    }
    set result
} -result {1 1 1}

# a cubic error a vs^3 fC on C1, tabled at 17 levels over +/-0.5 V as the switch fit gives it,
# makes a third harmonic of a A^2 / (4 x 1000 fC/V) at the input, A = 0.412 V, shaped by the
# filter's response at 562.5 kHz against 187.5 kHz: -80 dBc at the input for a = 2.3566
test model-3.4 {a cubic C1 table of 2.3566 and 4.7132 fC/V3 gives HD3 of -80 and -74 dBc at the input} -body {
    set k [expr {5 / 24.0}]
    set c [expr {10 / 18.0}]
    set shape [expr {[response_db 562.5e3 $k $k $c $c] - [response_db 187.5e3 $k $k $c $c]}]
    lmap a {2.3566 4.7132} {
        set hd3 [dict get [meas::dft_hd3 [run_model c1_cubic [dict merge $ideal \
            [table inj_c1_g11 q 0.5 17 "expr {$a * \$x ** 3}"]]]] hd3_dbc]
        format %.1f [expr {$hd3 - $shape}]
    }
} -result {-80.0 -74.0}

test model-3.8 {an output read 10% high raises the response by 20 log 1.1 and leaves the loop alone} -body {
    set params [dict merge $ideal {amplitude_vppd 0.08 tone_hz 1e6}]
    set flat [gain_at [run_model read_flat $params] 16]
    set read [gain_at [run_model read_high [dict merge $params [table read_out e 1 5 {expr {0.1 * $x}}]]] 16]
    format %.3f [expr {$read - $flat}]
} -result 0.828

# 500 fC/V of lag on C1's 1 pF adds half the input's central difference, A sin(wT) cos(wt): at
# 1 MHz the input leads by atan(0.5 sin(2 pi / 16)) = 10.83 deg, and lags as much for -500
test model-3.9 {a lag on C1 in the input's slope shifts the phase by atan(d sin wT)} -body {
    set params [dict merge $ideal {amplitude_vppd 0.08 tone_hz 1e6}]
    set flat [phase_at [run_model lag_flat $params] 16]
    lmap d {500 -500} {
        format %.2f [expr {[phase_at [run_model lag_c1 [dict merge $params [list lag_c1_d0 $d]]] 16] - $flat}]
    }
} -result {10.83 -10.83}

test model-3.10 {a lag of 0.1 of the output's last step on C6 gives the response of the changed recursion} -body {
    set k [expr {5 / 24.0}]
    set c [expr {10 / 18.0}]
    set params [dict merge $ideal {amplitude_vppd 0.08 tone_hz 1e6 lag_c6_d0 0.1}]
    set model [gain_at [run_model lag_c6 $params] 16]
    list [expr {abs($model - [response_db 1e6 $k $k $c $c 0.1]) < 0.01}] \
        [expr {abs($model - [response_db 1e6 $k $k $c $c]) > 0.05}]
} -result {1 1}

test model-3.5 {a signal outside a table stops the model} -body {
    support::failure {run_model narrow [dict merge $ideal [table samp_c6 e 0.3 5 {expr {0}}]]}
} -match glob -result {*samp_c6: * V lies outside the fitted -0.3* to 0.3* V*}

test model-3.6 {a table whose signal does not rise stops the model} -body {
    set params [dict merge $ideal [table samp_c3 e 1 5 {expr {0}}]]
    dict set params samp_c3_v3 -0.2
    support::failure {run_model unordered $params}
} -match glob -result {*samp_c3: the signal does not rise from point 2 to 3*}

test model-3.7 {a missing table point and a count that is not one stop the model} -body {
    set missing [dict remove $ideal inj_c1_g11_q1]
    set fraction [dict merge $ideal {samp_c4_n 2.5}]
    list [support::failure {run_model missing_point $missing}] \
        [support::failure {run_model fraction $fraction}]
} -match glob -result {{*parameter inj_c1_g11_q1 is missing*} {*samp_c4_n is 2.5*, not a count*}}

cleanupTests

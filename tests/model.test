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

cleanupTests

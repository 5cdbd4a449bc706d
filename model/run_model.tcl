package require Tcl 8.6

set model_dir [file dirname [file normalize [info script]]]
foreach file {spice.tcl polyfit.tcl hold.tcl fit_switch.tcl fit_ota.tcl fit_output.tcl fit_ramp.tcl} {
    source [file join $model_dir $file]
}
source [file join $model_dir .. meas measlib.tcl]

namespace eval runner {
    variable binary build/model/obj/bq_model
    variable fs 16e6
    # the tt noise estimate over its sampled kT/C part, 101.858 / 70.6946 uV, from the noise
    # testbench of the clean-clone CI run of commit e40ca1d; the model's own kT/C sets the rest
    variable noise_scale 1.4408
}

# unit capacitors of each array, counted in the integrators' netlists (the drawn first
# integrator is LVS-matched to its netlist)
proc runner::units {} {
    set result {}
    foreach {file names} {spice/bq_sc1.spice {C1 C4 CA} spice/bq_sc2.spice {C3 C6 CB}} {
        set text [spice::read_file $file]
        foreach name $names {
            set count [llength [regexp -all -inline -line "^X${name}p_\\d+ " $text]]
            if {$count == 0} {
                error "no unit capacitors X${name}p_* in $file"
            }
            dict set result [string tolower $name]_units $count
        }
    }
    return $result
}

# every fitted ota parameter against its hand estimate: the DC gain against gm ro at the held
# operating point, the time constant against the load over beta gm, the slew rate against the
# tail current over the load, the MIM unit against 2 fF/um2 on 100 um2. The first integrator's
# fitted time constant is 0.56 of its estimate at tt and 0.45 at ff_hot (make model on 3299fc5),
# so this check stops the testbench at ff_hot; the gap is untraced
# (doc/failures/ota_fit_time_constant.md).
proc runner::estimates {ota ramp params} {
    set result {}
    foreach k {1 2} {
        set gain_db [dict get $ramp int${k}_gain0_db]
        set gmro_db [dict get $ota int${k}_gmro_db]
        hold::ratio "int$k DC gain (times)" [expr {pow(10, $gain_db / 20)}] \
            [expr {pow(10, $gmro_db / 20)}] 0.5 2
        hold::ratio "int$k time constant (ns)" [dict get $params int${k}_tau_ns] \
            [dict get $ota int${k}_tau_gm_ns] 0.5 2
        hold::ratio "int$k slew rate (V/ns)" [dict get $params int${k}_sr_vpns] \
            [dict get $ota int${k}_sr_tail_vpns] 0.3 1.2
        foreach name [list int${k}_gmro_db int${k}_tau_gm_ns int${k}_sr_tail_vpns] {
            dict set result $name [dict get $ota $name]
        }
    }
    set result [dict merge $result $ramp]
    hold::ratio "MIM unit (pF)" [dict get $params mim_unit_pf] 0.2 0.8 1.25
    return $result
}

proc runner::write_params {path params} {
    set channel [open $path w]
    dict for {name value} $params {
        puts $channel "$name $value"
    }
    close $channel
}

proc runner::model {dir name params} {
    variable binary
    if {![file executable $binary]} {
        error "no model binary $binary (make model-binary)"
    }
    set path [file join $dir $name.params]
    write_params $path $params
    set out [file join $dir $name.txt]
    file delete $out
    if {[catch {exec $binary +params=$path +out=$out 2>@1} message]} {
        error "the model stopped on $name: $message"
    }
    return [meas::read_table $out]
}

proc runner::run {dir} {
    variable fs
    variable noise_scale

    # the transistors' own run of the hd3 testbench, the longest, beside the fits
    set transistor [spice::start [file join $dir transistor] hd3 [spice::body benches/hd3.sp]]

    # fits on transistors at this corner: the switches, the held integrators, then the running
    # filter for the gain curves and what it adds to each capacitor's table
    try {
        set params [dict merge [swfit::fit [file join $dir switch]] \
            [otafit::fit [file join $dir ota]] [outfit::fit [file join $dir output]] [units]]
        dict set params unit_pf [dict get $params mim_unit_pf]
        set params [dict merge $params [rampfit::fit [file join $dir ramp] $params]]
        set params [dict merge $params [estimates $otafit::checks $rampfit::checks $params]]
        dict set params fs_hz $fs
        dict set params temp_c $::env(SIGNOFF_TEMP)
        dict set params noise_scale $noise_scale
        dict set params seed 1
        dict set params settle_periods 64

        # the hd3 testbench's tone, noiseless like the transistors in a transient
        set hd3 [dict merge $params \
            [dict create amplitude_vppd 0.824 tone_hz 187.5e3 record 256 noise 0]]
        set model_hd3 [dict get [meas::dft_hd3 [model $dir model_hd3 $hd3]] hd3_dbc]

        # -1 dBFS at bin 47 of a 4096-sample record, with noise
        set sndr [dict merge $params [dict create amplitude_vppd [expr {0.8 * pow(10, -1 / 20.0)}] \
            tone_hz [expr {47 * $fs / 4096}] record 4096 noise 1]]
        set model_sndr [dict get [meas::dft_sndr [model $dir model_sndr $sndr]] sndr_db]
    } on error {message options} {
        spice::stop $transistor
        return -options $options $message
    }

    spice::finish $transistor
    set transistor_hd3 [dict get [meas::dft_hd3 [meas::read_table \
        [file join $dir transistor hd3.txt]]] hd3_dbc]

    set figures [dict create model_hd3_dbc $model_hd3 transistor_hd3_dbc $transistor_hd3 \
        hd3_err_db [expr {abs($model_hd3 - $transistor_hd3)}] sndr_db $model_sndr]
    return [dict merge $params $figures]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set result [runner::run $::env(SIGNOFF_DIR)]
    } message]} {
        puts stderr "run_model.tcl: $message"
        exit 1
    }
    set channel [open [file join $::env(SIGNOFF_DIR) figures.txt] w]
    dict for {name value} $result {
        puts [format "%s = %.6g" $name $value]
        puts $channel [format "%s %.9g" $name $value]
    }
    close $channel
}

source [file join [file dirname [info script]] cases support.tcl]

set pi [expr {acos(-1.0)}]
set w [expr {2.0 * $pi * 187.5e3}]

proc line {points time} {
    set previous {}
    foreach point $points {
        lassign $point t v
        if {$time <= $t} {
            if {$previous eq ""} {
                return $v
            }
            lassign $previous t0 v0
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous $point
    }
    return [lindex $points end 1]
}

# a row each period from 41.05 ns; with the release at 11 us the record is
# rows 240 to 367, from 15.04105 us
proc table {name args} {
    global w
    set options [dict merge {
        rows 368 gain 0.5 before -1.3 outcm -0.005 step 0.0 header {time vin vout outcm vbp vbpc vbnc vbn}
        vbp {{0 1.8} {7e-6 1.0}} vbpc {{0 1.8} {3e-6 1.2}} vbnc {{0 0.0} {4e-6 1.0}} vbn {{0 0.0} {5e-6 0.6}}
    } $args]
    set rows {}
    for {set k 0} {$k < [dict get $options rows]} {incr k} {
        set time [expr {41.05e-9 + $k * 62.5e-9}]
        set vin [expr {0.2 * cos($w * $time + 0.3) + 0.001}]
        if {$k < 240} {
            set vout [dict get $options before]
            set outcm -0.7
        } else {
            set vout [expr {[dict get $options gain] * 0.2 * cos($w * $time - 0.5) + 0.002}]
            set outcm [dict get $options outcm]
        }
        if {$k == 300} {
            set vout [expr {$vout + [dict get $options step]}]
        }
        set row [list $time $vin $vout $outcm]
        foreach name {vbp vbpc vbnc vbn} {
            lappend row [line [dict get $options $name] $time]
        }
        lappend rows [lrange $row 0 [expr {[llength [dict get $options header]] - 1}]]
    }
    support::write_table $name [dict get $options header] $rows
}

proc figures {path {ramp_end 1e-6} {release 11e-6}} {
    set result [meas::powerup [meas::read_table $path] $ramp_end $release]
    dict map {name value} $result {format %.4f $value}
}

test powerup-1.1 {sine fit over one and a half cycles: amplitude, offset, no residual} -body {
    set times {}
    set values {}
    for {set k 0} {$k < 128} {incr k} {
        set time [expr {$k / 16e6}]
        lappend times $time
        lappend values [expr {0.4 * sin($w * $time + 1.1) - 0.3}]
    }
    set fit [meas::sine_fit $times $values 187.5e3]
    list [format %.6f [dict get $fit amplitude]] [format %.6f [dict get $fit offset]] \
         [expr {[dict get $fit residual] < 1e-9}]
} -result {0.400000 -0.300000 1}

test powerup-1.2 {half the input's amplitude reads -6.02 dB, twice reads +6.02 dB} -body {
    list [dict get [figures [table half.txt]] gain_187k_db] \
         [dict get [figures [table double.txt gain 2.0]] gain_187k_db]
} -result {-6.0206 6.0206}

test powerup-1.3 {rows before the record do not count, output common mode in mV} -body {
    set a [figures [table before_low.txt before -1.3]]
    set b [figures [table before_high.txt before 1.3]]
    list [dict get $a gain_187k_db] [dict get $b gain_187k_db] [dict get $a outcm_mv]
} -result {-6.0206 -6.0206 -5.0000}

test powerup-1.4 {a latched output reads its small gain and its common mode} -body {
    set result [figures [table latched.txt gain 1e-4 outcm -0.68]]
    list [dict get $result gain_187k_db] [dict get $result outcm_mv]
} -result {-80.0000 -680.0000}

test powerup-1.5 {one sample 32 mV off the tone shows in the residual} -body {
    set clean [dict get [figures [table clean.txt]] fit_res_mv]
    set off [dict get [figures [table off.txt step 0.032]] fit_res_mv]
    list $clean [expr {$off > 30.0 && $off < 32.0}]
} -result {0.0000 1}

test powerup-1.6 {the last bias line to settle counts, from the end of the ramp} -body {
    # vbp enters 1.0 +/- 10 mV at 6.9125 us, vbn 0.6 +/- 6 mV at 4.95 us
    set first [figures [table vbp_late.txt]]
    set last [figures [table vbn_late.txt vbp {{0 1.8} {2e-6 1.0}} vbn {{0 0.0} {8e-6 0.6}}]]
    list [dict get $first t_bias_us] [dict get $last t_bias_us]
} -result {5.9125 6.9200}

test powerup-1.7 {a line that leaves its band after settling counts again} -body {
    set result [figures [table kick.txt vbnc {{0 0.0} {4e-6 1.0} {9e-6 1.0} {9.5e-6 1.1} {10e-6 1.0}}]]
    dict get $result t_bias_us
} -result 8.9500

test powerup-1.8 {lines settled before the ramp ends read zero} -body {
    set result [figures [table early.txt vbp {{0 1.0}} vbpc {{0 1.2}} vbnc {{0 1.0}} vbn {{0 0.6}}]]
    dict get $result t_bias_us
} -result 0.0000

test powerup-1.9 {a kick after the release is left out} -body {
    set result [figures [table after.txt vbnc {{0 0.0} {4e-6 1.0} {12e-6 1.0} {12.5e-6 1.1} {13e-6 1.0}}]]
    list [dict get $result t_bias_us] [dict get $result bias_dev_pct]
} -result {5.9125 0.0000}

test powerup-1.10 {a line still moving at the release reads the whole hold and its deviation} -body {
    # the last row before the release is at 10.97855 us, where vbp is 1.3609 V against 1.0 V
    set result [figures [table moving.txt vbp {{0 1.8} {20e-6 1.0}}]]
    list [dict get $result t_bias_us] [dict get $result bias_dev_pct]
} -result {10.0000 36.0858}

test powerup-2.1 {too few rows after the release fails} -body {
    support::failure {figures [table short.txt rows 367]}
} -match glob -result {*127 rows from 4 us after the release, 128 needed}

test powerup-2.2 {a missing bias line fails} -body {
    support::failure {figures [table missing.txt header {time vin vout outcm vbp vbpc vbnc}]}
} -match glob -result {*has no column vbn*}

test powerup-2.3 {rows that are not a clock period apart fail} -body {
    set path [table gap.txt]
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    support::write_file gap.txt "[join [lreplace $lines 100 100] \n]\n"
    support::failure {figures [support::path gap.txt]}
} -match glob -result {sample interval*}

test powerup-2.4 {a release before the end of the ramp fails} -body {
    support::failure {figures [table order.txt] 11e-6 1e-6}
} -match glob -result {release at*before the ramp ends*}

test powerup-2.5 {a bias line that ends at zero fails} -body {
    support::failure {figures [table dead.txt vbn {{0 0.0}}]}
} -result {vbn ends at 0 V}

test powerup-2.6 {no input tone fails} -body {
    set path [table noinput.txt]
    set table [meas::read_table $path]
    set index [lsearch [dict get $table names] vin]
    dict set table rows [lmap row [dict get $table rows] {lreplace $row $index $index 0.0}]
    support::failure {meas::powerup $table 1e-6 11e-6}
} -match glob -result {no 187.5 kHz input tone*}

test powerup-3.1 {the script prints the five figures} -body {
    lassign [support::run_script powerup.tcl [table script.txt] 1e-06 1.1E-05] code output
    list $code [dict keys [support::figures $output]] \
         [dict get [support::figures $output] gain_187k_db]
} -result {0 {gain_187k_db outcm_mv fit_res_mv t_bias_us bias_dev_pct} -6.0206}

test powerup-3.2 {a wrong argument count and a garbled time fail} -body {
    set path [table script.txt]
    lassign [support::run_script powerup.tcl $path 1e-6] code1
    lassign [support::run_script powerup.tcl $path 1e-6 11us] code2 output2 message2
    list $code1 $code2 $output2 $message2
} -result {2 1 {} {powerup.tcl: RELEASE is not a number: '11us'}}

test powerup-3.3 {a missing file fails} -body {
    lassign [support::run_script powerup.tcl [support::path none.txt] 1e-6 11e-6] code output message
    list $code $output [string match "*cannot read*" $message]
} -result {1 {} 1}

cleanupTests

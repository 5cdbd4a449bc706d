source [file join [file dirname [info script]] cases support.tcl]

# input 0.4 V at bin 3 and 0.2 V at bin 16; output half of it at bin 3 and
# 3 dB lower again at bin 16, all with their own phases
set half [expr {pow(10, -6.0 / 20)}]
set vin [support::tones 256 0.0 {0.4 3 0.3  0.2 16 1.1}]
set vout [support::tones 256 0.002 [list 0.2 3 -0.7  [expr {0.1 * pow(10, -3.0 / 20)}] 16 2.5]]
set tones_file [support::write_table tones.txt {time vin vout} [support::sample_rows $vin $vout]]

test dft-1.1 {amplitude of a known tone, phase and DC ignored} -body {
    format %.9f [meas::amplitude [support::tones 256 0.3 {0.4 3 1.234  0.01 5 0.2}] 3]
} -result 0.400000000

test dft-1.2 {half amplitude at bin 3 is -6.02 dB, bin 16 relative to bin 3 is -3 dB} -body {
    set result [meas::dft_tones [meas::read_table $tones_file]]
    list [format %.4f [dict get $result gain_187k_db]] [format %.4f [dict get $result gain_1m_db]]
} -result {-6.0206 -3.0000}

test dft-1.3 {input and output data swapped shows as gain} -body {
    set path [support::write_table swapped.txt {time vin vout} [support::sample_rows $vout $vin]]
    set result [meas::dft_tones [meas::read_table $path]]
    list [format %.4f [dict get $result gain_187k_db]] [format %.4f [dict get $result gain_1m_db]]
} -result {6.0206 3.0000}

test dft-1.4 {columns are found by name, not by position} -body {
    set rows [lmap row [support::sample_rows $vin $vout] {
        lassign $row time a b
        list $time $b $a
    }]
    set path [support::write_table reordered.txt {time vout vin} $rows]
    format %.4f [dict get [meas::dft_tones [meas::read_table $path]] gain_187k_db]
} -result -6.0206

test dft-1.5 {a missing input tone fails} -body {
    set flat [support::tones 256 0.0 {0.4 3 0.0}]
    set path [support::write_table flat.txt {time vin vout} [support::sample_rows $flat $flat]]
    support::failure {meas::dft_tones [meas::read_table $path]}
} -match glob -result {no bin 16 input tone*}

test dft-2.1 {bin 9 at 0.4 mV under bin 3 at 0.4 V is -60 dBc and 0.8 Vppd} -body {
    set out [support::tones 256 -0.01 {0.4 3 0.5  0.0004 9 -2.0  0.001 6 0.0}]
    set path [support::write_table hd3.txt {time vin vout} [support::sample_rows $out $out]]
    set result [meas::dft_hd3 [meas::read_table $path]]
    list [format %.4f [dict get $result hd3_dbc]] [format %.6f [dict get $result out_vppd]]
} -result {-60.0000 0.800000}

test dft-2.2 {twice the third harmonic is 6 dB higher} -body {
    set out [support::tones 256 0.0 {0.4 3 0.5  0.0008 9 1.0}]
    set path [support::write_table hd3.txt {time vin vout} [support::sample_rows $out $out]]
    format %.4f [dict get [meas::dft_hd3 [meas::read_table $path]] hd3_dbc]
} -result -53.9794

test dft-2.3 {only the first 256 rows count} -body {
    set out [concat [support::tones 256 0.0 {0.4 3 0.5  0.0004 9 1.0}] \
                    [support::tones 44 0.0 {0.4 9 0.0}]]
    set path [support::write_table hd3.txt {time vin vout} [support::sample_rows $out $out]]
    format %.4f [dict get [meas::dft_hd3 [meas::read_table $path]] hd3_dbc]
} -result -60.0000

test dft-3.1 {offset is the mean of the first 16 rows in mV} -body {
    set out [concat [support::tones 16 -0.0025 {0.3 16 0.4}] [support::tones 20 1.0 {}]]
    set path [support::write_table offset.txt {time vin vout} [support::sample_rows $out $out]]
    format %.6f [dict get [meas::dft_offset [meas::read_table $path]] vos_mv]
} -result -2.500000

test dft-3.2 {offset fails on 15 rows} -body {
    set out [support::tones 15 0.003 {}]
    set path [support::write_table offset.txt {time vin vout} [support::sample_rows $out $out]]
    support::failure {meas::dft_offset [meas::read_table $path]}
} -match glob -result {*has 15 rows, 16 needed}

test dft-5.1 {a tone 60 dB over in-band distortion and 60 dB over out-of-band spurs reads 60 dB} -body {
    set out [support::tones 4096 0.01 {0.4 47 0.2  0.0004 141 1.0  0.4 300 0.0  0.4 2 0.3} 4096]
    set path [support::write_table sndr.txt {time vin vout} [support::sample_rows $out $out]]
    set result [meas::dft_sndr [meas::read_table $path]]
    list [format %.4f [dict get $result sndr_db]] [format %.4f [dict get $result sndr_out_vppd]]
} -result {60.0000 0.8000}

test dft-5.2 {two in-band spurs add as power} -body {
    set out [support::tones 4096 0.0 {0.4 47 0.2  0.0004 141 1.0  0.0004 235 2.0} 4096]
    set path [support::write_table sndr.txt {time vin vout} [support::sample_rows $out $out]]
    format %.4f [dict get [meas::dft_sndr [meas::read_table $path]] sndr_db]
} -result 56.9897

test dft-5.3 {a record short of 4096 samples fails} -body {
    set out [support::tones 4095 0.0 {0.4 47 0.2  0.0004 141 1.0} 4096]
    set path [support::write_table sndr.txt {time vin vout} [support::sample_rows $out $out]]
    support::failure {meas::dft_sndr [meas::read_table $path]}
} -match glob -result {*has 4095 rows, 4096 needed}

test dft-5.4 {a record with nothing in band but the tone fails} -body {
    set out [support::tones 4096 0.0 {0.4 47 0.2} 4096]
    set path [support::write_table sndr.txt {time vin vout} [support::sample_rows $out $out]]
    support::failure {meas::dft_sndr [meas::read_table $path]}
} -match glob -result {no noise or distortion*}

test dft-4.1 {255 rows fail} -body {
    set path [support::write_table short.txt {time vin vout} \
                  [lrange [support::sample_rows $vin $vout] 0 254]]
    list [support::failure {meas::dft_tones [meas::read_table $path]}] \
         [support::failure {meas::dft_hd3 [meas::read_table $path]}]
} -match glob -result {{*has 255 rows, 256 needed} {*has 255 rows, 256 needed}}

test dft-4.2 {missing vout column fails} -body {
    set rows [lmap row [support::sample_rows $vin $vout] {lrange $row 0 1}]
    set path [support::write_table novout.txt {time vin} $rows]
    support::failure {meas::dft_tones [meas::read_table $path]}
} -match glob -result {*has no column vout*}

test dft-4.3 {samples not at 1/fs fail} -body {
    set rows [lmap row [support::sample_rows $vin $vout] {
        lset row 0 [expr {[lindex $row 0] * 1.02}]
    }]
    set path [support::write_table slow.txt {time vin vout} $rows]
    support::failure {meas::dft_tones [meas::read_table $path]}
} -match glob -result {sample interval *}

test dft-5.1 {command prints both gains and nothing else} -body {
    lassign [support::run_script dft.tcl tones $tones_file] code output message
    list $code [lmap {name value} [support::figures $output] {set name}] \
         [llength [split $output \n]] $message
} -result {0 {gain_187k_db gain_1m_db} 2 {}}

test dft-5.2 {command hd3 and offset print their figures} -body {
    lassign [support::run_script dft.tcl hd3 $tones_file] code1 output1
    lassign [support::run_script dft.tcl offset $tones_file] code2 output2
    list $code1 [dict keys [support::figures $output1]] \
         $code2 [dict keys [support::figures $output2]]
} -result {0 {hd3_dbc out_vppd} 0 vos_mv}

test dft-5.3 {garbled files fail with a message and no figure} -body {
    set rows [support::sample_rows $vin $vout]
    set files [list \
        [support::write_file empty.txt ""] \
        [support::write_table short.txt {time vin vout} [lrange $rows 0 254]] \
        [support::write_table nan.txt {time vin vout} [lreplace $rows 100 100 {6.25e-6 nan 0.1}]] \
        [support::write_table text.txt {time vin vout} [lreplace $rows 100 100 {6.25e-6 0.1 Error}]] \
        [support::write_table novin.txt {time vout} [lmap row $rows {lreplace $row 1 1}]] \
        [support::path no_such_file.txt]]
    lmap path $files {
        lassign [support::run_script dft.tcl tones $path] code output message
        expr {$code != 0 && $output eq "" && [string match "dft.tcl: *" $message]}
    }
} -result {1 1 1 1 1 1}

test dft-5.4 {unknown mode and wrong argument count fail} -body {
    lassign [support::run_script dft.tcl thd $tones_file] code1 output1 message1
    lassign [support::run_script dft.tcl $tones_file] code2 output2 message2
    list $code1 $output1 $message1 [expr {$code2 != 0}] $output2 [string match usage:* $message2]
} -result {1 {} {dft.tcl: unknown mode 'thd' (tones, hd3, offset or sndr)} 1 {} 1}

cleanupTests

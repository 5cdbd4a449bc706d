package require Tcl 8.6
package require math::linearalgebra

namespace eval meas {
    variable fs 16e6
    variable boltzmann 1.380649e-23
    variable output {}
}

# errors and output

proc meas::fail {message} {
    return -code error -errorcode {MEAS FAIL} $message
}

proc meas::figure {name value} {
    variable output
    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite]
            || !$finite} {
        fail "$name is not a finite number ($value)"
    }
    lappend output [format "%s = %.6g" $name $value]
}

proc meas::note {text} {
    variable output
    lappend output "note: $text"
}

# figures are held back until the body has run, so a failure part way
# through prints none of them
proc meas::run {usage count body} {
    variable output
    set output {}
    set script [file tail $::argv0]
    # COUNT is the number of arguments, or a list of the numbers allowed
    if {[llength $::argv] ni $count} {
        puts stderr "usage: tclsh meas/$script $usage"
        exit 2
    }
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "$script: $message"
        exit 1
    }
    foreach line $output {
        puts $line
    }
    exit 0
}

# numbers and tables

proc meas::number {text {what "value"}} {
    if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]} {
        fail "$what is not a number: '$text'"
    }
    scan $text %g value
    if {abs($value) > 1e300} {
        fail "$what is out of range: '$text'"
    }
    return $value
}

# wrdata table with a header line
proc meas::read_table {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields]} {
            lappend lines $number $fields
        }
    }
    if {![llength $lines]} {
        fail "$path is empty"
    }

    set header [string tolower [lindex $lines 1]]
    foreach name $header {
        if {[regexp {^[-+.0-9]} $name]} {
            fail "$path has no header line (first line '[lindex $lines 1]')"
        }
    }

    set width [llength $header]
    set rows {}
    foreach {number fields} [lrange $lines 2 end] {
        if {[llength $fields] != $width} {
            fail "$path line $number has [llength $fields] fields, the header has $width"
        }
        set row {}
        foreach field $fields {
            lappend row [number $field "$path line $number"]
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        fail "$path has no data rows"
    }
    return [dict create path $path names $header rows $rows]
}

proc meas::row_count {table} {
    return [llength [dict get $table rows]]
}

proc meas::first_rows {table count} {
    set have [row_count $table]
    if {$have < $count} {
        fail "[dict get $table path] has $have rows, $count needed"
    }
    dict set table rows [lrange [dict get $table rows] 0 [expr {$count - 1}]]
    return $table
}

# ngspice heads a node voltage v(name), so either form is accepted
proc meas::column {table name} {
    set names [dict get $table names]
    set name [string tolower $name]
    set found [concat [lsearch -all -exact $names $name] \
                      [lsearch -all -exact $names "v($name)"]]
    if {[llength $found] == 0} {
        fail "[dict get $table path] has no column $name (columns: $names)"
    }
    if {[llength $found] > 1} {
        fail "[dict get $table path] has column $name more than once"
    }
    set index [lindex $found 0]
    return [lmap row [dict get $table rows] {lindex $row $index}]
}

proc meas::column_at {table index} {
    return [lmap row [dict get $table rows] {lindex $row $index}]
}

proc meas::check_increasing {values what {strict 1}} {
    set previous {}
    foreach value $values {
        if {$previous ne "" && ($value < $previous || ($strict && $value == $previous))} {
            fail "$what does not increase ($previous then $value)"
        }
        set previous $value
    }
}

# samples must sit one clock period apart, or the bins are not the tones
proc meas::check_sampling {times} {
    variable fs
    set period [expr {1.0 / $fs}]
    set previous {}
    foreach time $times {
        if {$previous ne ""} {
            set step [expr {$time - $previous}]
            if {abs($step - $period) > 0.01 * $period} {
                fail "sample interval [format %.4g $step] s at [format %.6g $time] s, not 1/fs = [format %.4g $period] s"
            }
        }
        set previous $time
    }
}

proc meas::db {ratio} {
    if {$ratio <= 0} {
        fail "cannot take dB of $ratio"
    }
    return [expr {20.0 * log10($ratio)}]
}

# coherent DFT

# X_k = sum x_n exp(-j 2 pi k n / N), with k n reduced mod N to keep the
# angles small
proc meas::dft_bin {values k} {
    set count [llength $values]
    set step [expr {2.0 * acos(-1.0) / $count}]
    set real 0.0
    set imaginary 0.0
    set n 0
    foreach x $values {
        set angle [expr {$step * (($k * $n) % $count)}]
        set real [expr {$real + $x * cos($angle)}]
        set imaginary [expr {$imaginary - $x * sin($angle)}]
        incr n
    }
    return [list $real $imaginary]
}

proc meas::amplitude {values k} {
    lassign [dft_bin $values $k] real imaginary
    return [expr {2.0 * hypot($real, $imaginary) / [llength $values]}]
}

# an input tone under 1 uV is taken as missing
proc meas::gain_db {input output what} {
    if {$input < 1e-6} {
        fail "no $what input tone (amplitude [format %.3g $input] V)"
    }
    if {$output <= 0} {
        fail "no $what output tone"
    }
    return [db [expr {$output / $input}]]
}

proc meas::dft_tones {table} {
    set table [first_rows $table 256]
    check_sampling [column $table time]
    set vin [column $table vin]
    set vout [column $table vout]
    set gain_low [gain_db [amplitude $vin 3] [amplitude $vout 3] "bin 3"]
    set gain_high [gain_db [amplitude $vin 16] [amplitude $vout 16] "bin 16"]
    return [dict create gain_187k_db $gain_low \
                        gain_1m_db [expr {$gain_high - $gain_low}]]
}

proc meas::dft_hd3 {table} {
    set table [first_rows $table 256]
    check_sampling [column $table time]
    set vout [column $table vout]
    set fundamental [amplitude $vout 3]
    set third [amplitude $vout 9]
    if {$fundamental < 1e-6} {
        fail "no output tone at bin 3 (amplitude [format %.3g $fundamental] V)"
    }
    return [dict create hd3_dbc [db [expr {$third / $fundamental}]] \
                        out_vppd [expr {2.0 * $fundamental}]]
}

# in-band SNDR over a 4096-sample record: the tone at bin 47 against every
# other bin from 10 kHz (bin 3) to 1 MHz (bin 256)
proc meas::dft_sndr {table} {
    set table [first_rows $table 4096]
    check_sampling [column $table time]
    set vout [column $table vout]
    set signal 0.0
    set rest 0.0
    for {set k 3} {$k <= 256} {incr k} {
        lassign [dft_bin $vout $k] real imaginary
        set power [expr {$real * $real + $imaginary * $imaginary}]
        if {$k == 47} {
            set signal $power
        } else {
            set rest [expr {$rest + $power}]
        }
    }
    set amplitude [expr {2.0 * sqrt($signal) / 4096}]
    if {$amplitude < 1e-6} {
        fail "no output tone at bin 47 (amplitude [format %.3g $amplitude] V)"
    }
    # a record cleaner than 150 dB holds only rounding, so it cannot have come from a run
    if {$rest <= 1e-15 * $signal} {
        fail "no noise or distortion in band above rounding, the record cannot be a run"
    }
    return [dict create sndr_db [expr {10.0 * log10($signal / $rest)}] \
        sndr_out_vppd [expr {2.0 * $amplitude}]]
}

proc meas::dft_offset {table} {
    set table [first_rows $table 16]
    check_sampling [column $table time]
    set vout [column $table vout]
    set sum 0.0
    foreach value $vout {
        set sum [expr {$sum + $value}]
    }
    return [dict create vos_mv [expr {1e3 * $sum / [llength $vout]}]]
}

# settling

# TABLE has a row for each integrator in EXPECTED, and no other
proc meas::settling {table {expected {1 2}}} {
    set names [column $table name]
    set ends [column $table v_end]
    set references [column $table v_ref]
    set starts [column $table v_start]
    set result {}
    foreach name $names v_end $ends v_ref $references v_start $starts {
        set name [format %g $name]
        if {$name ni $expected} {
            fail "integrator name $name, expected [join $expected { or }]"
        }
        set key err[expr {int($name)}]_pct
        if {[dict exists $result $key]} {
            fail "integrator $name appears twice"
        }
        set step [expr {abs($v_ref - $v_start)}]
        if {$step < 1e-3} {
            fail "integrator $name steps only [format %.3g [expr {1e3 * $step}]] mV, under 1 mV"
        }
        dict set result $key [expr {100.0 * abs($v_end - $v_ref) / $step}]
    }
    set figures {}
    foreach name $expected {
        if {![dict exists $result err${name}_pct]} {
            fail "no row for integrator $name"
        }
        dict set figures err${name}_pct [dict get $result err${name}_pct]
    }
    return $figures
}

# bias start-up

proc meas::crossing_time {times values i level} {
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    if {$v1 == $v0} {
        return $t1
    }
    return [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
}

proc meas::startup {table reference {name ibias} {label "bias current"}} {
    set path [dict get $table path]
    set times [column $table time]
    set supply [column $table vdda]
    set current [lmap value [column $table $name] {expr {abs($value)}}]
    if {[llength $times] < 2} {
        fail "$path has a single row"
    }
    # ngspice can repeat a time point at a breakpoint
    check_increasing $times "time in $path" 0
    set reference [expr {abs($reference)}]
    if {$reference <= 0} {
        fail "reference current is zero"
    }

    # end of ramp
    set last_supply [lindex $supply end]
    if {$last_supply <= 0} {
        fail "vdda in $path ends at $last_supply V"
    }
    set level [expr {0.999 * $last_supply}]
    set index 0
    foreach value $supply {
        if {$value >= $level} {
            break
        }
        incr index
    }
    if {$index == 0} {
        set ramp_end [lindex $times 0]
    } else {
        set ramp_end [crossing_time $times $supply [expr {$index - 1}] $level]
    }

    # final current
    set low [expr {0.95 * $reference}]
    set high [expr {1.05 * $reference}]
    set final [lindex $current end]
    if {$final < $low || $final > $high} {
        fail [format "%s at the end of %s is %.4g uA, not within 5%% of %.4g uA" \
                  $label $path [expr {1e6 * $final}] [expr {1e6 * $reference}]]
    }

    # last exit from the band
    set outside -1
    set i 0
    foreach time $times value $current {
        if {$time >= $ramp_end && ($value < $low || $value > $high)} {
            set outside $i
        }
        incr i
    }
    if {$outside < 0} {
        set start 0.0
    } else {
        set edge [expr {[lindex $current $outside] < $low ? $low : $high}]
        set start [expr {[crossing_time $times $current $outside $edge] - $ramp_end}]
    }
    return [dict create t_start_us [expr {1e6 * $start}] i_final_ua [expr {1e6 * $final}]]
}

# phase margin

# where |T| falls through 1 more than once, the lowest margin is kept
proc meas::phase_margin {table} {
    set path [dict get $table path]
    if {[llength [dict get $table names]] != 3} {
        fail "$path needs 3 columns (frequency, re, im), has [llength [dict get $table names]]"
    }
    set frequencies [column_at $table 0]
    set reals [column_at $table 1]
    set imaginaries [column_at $table 2]
    if {[llength $frequencies] < 2} {
        fail "$path has a single row"
    }
    if {[lindex $frequencies 0] <= 0} {
        fail "frequency in $path starts at [lindex $frequencies 0] Hz"
    }
    check_increasing $frequencies "frequency in $path"

    set magnitudes {}
    set phases {}
    set degrees [expr {180.0 / acos(-1.0)}]
    foreach real $reals imaginary $imaginaries {
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0} {
            fail "loop gain in $path is zero"
        }
        lappend magnitudes $magnitude
        set angle [expr {$degrees * atan2($imaginary, $real)}]
        if {[llength $phases]} {
            set change [expr {$angle - $previous}]
            set change [expr {$change - 360.0 * round($change / 360.0)}]
            lappend phases [expr {[lindex $phases end] + $change}]
        } else {
            lappend phases $angle
        }
        set previous $angle
    }

    if {[lindex $reals 0] <= 0} {
        fail [format "loop gain at %.4g Hz has phase %.1f deg, not positive (wrong sign or sweep starts too high)" \
                  [lindex $frequencies 0] [lindex $phases 0]]
    }
    if {[lindex $magnitudes 0] <= 1} {
        fail "loop gain starts below 1 ([format %.3g [lindex $magnitudes 0]])"
    }
    if {[lindex $magnitudes end] >= 1} {
        fail "loop gain does not fall below 1 by [format %.4g [lindex $frequencies end]] Hz"
    }

    set margin {}
    for {set i 0} {$i < [llength $magnitudes] - 1} {incr i} {
        set m0 [lindex $magnitudes $i]
        set m1 [lindex $magnitudes $i+1]
        if {!($m0 >= 1 && $m1 < 1)} {
            continue
        }
        set fraction [expr {log($m0) / (log($m0) - log($m1))}]
        set f0 [lindex $frequencies $i]
        set f1 [lindex $frequencies $i+1]
        set frequency [expr {exp(log($f0) + $fraction * (log($f1) - log($f0)))}]
        set p0 [lindex $phases $i]
        set p1 [lindex $phases $i+1]
        set phase [expr {$p0 + $fraction * ($p1 - $p0)}]
        set candidate [expr {180.0 + $phase}]
        if {$margin eq "" || $candidate < $margin} {
            set margin $candidate
            set crossing $frequency
        }
    }
    return [dict create pm $margin ugf_mhz [expr {$crossing / 1e6}] \
                        dc_db [db [lindex $magnitudes 0]]]
}

# noise estimate

# 'key value' or 'key = value' lines, each key once
proc meas::read_values {path keys} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s*(?:=\s*|\s+)(\S+)$} $line -> key value]} {
            fail "$path line $number is not 'key value': '$line'"
        }
        set key [string tolower $key]
        if {$key ni $keys} {
            fail "$path line $number has unknown key $key"
        }
        if {[dict exists $values $key]} {
            fail "$path gives $key twice"
        }
        dict set values $key [number $value "$key in $path"]
    }
    if {![dict size $values]} {
        fail "$path is empty"
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            fail "$path has no $key"
        }
    }
    return $values
}

# Band integrals of the filter's gains from a white sample entering int1 (H1 = c3r/D, in units of
# int1's output), int2 (H2 = (z - 1)/D) or the output (1), and the cross terms that correlated
# samples need. gv1 and gv2 weight by 1/f the gains from a slow input-referred source of ota1
# (c3r (z - 1 + k1 + k4)/D) and ota2 ((z - 1)(z - 1 + c3r + c6r)/D). Simpson's rule.
proc meas::noise_gains {ratios low high {intervals 4000}} {
    variable fs
    dict with ratios {}
    set a [expr {-(2.0 - $c6r)}]
    set b [expr {1.0 - $c6r + $k4 * $c3r}]
    set step [expr {($high - $low) / $intervals}]
    set names {g1 g2 gy g12 g1y g2y gv1 gv2}
    set sums [lrepeat [llength $names] 0.0]
    for {set i 0} {$i <= $intervals} {incr i} {
        set weight [expr {$i == 0 || $i == $intervals ? 1 : ($i % 2 ? 4 : 2)}]
        set frequency [expr {$low + $i * $step}]
        set theta [expr {2.0 * acos(-1.0) * $frequency / $fs}]
        set c [expr {cos($theta)}]
        set s [expr {sin($theta)}]

        # D(z) = z^2 + a z + b, and z - 1
        set d_real [expr {cos(2.0 * $theta) + $a * $c + $b}]
        set d_imaginary [expr {sin(2.0 * $theta) + $a * $s}]
        set d_squared [expr {$d_real * $d_real + $d_imaginary * $d_imaginary}]
        set u_real [expr {$c - 1.0}]
        set u_squared [expr {$u_real * $u_real + $s * $s}]

        set terms [list \
            [expr {$c3r * $c3r / $d_squared}] \
            [expr {$u_squared / $d_squared}] \
            1.0 \
            [expr {$c3r * $u_real / $d_squared}] \
            [expr {$c3r * $d_real / $d_squared}] \
            [expr {($u_real * $d_real + $s * $d_imaginary) / $d_squared}] \
            [expr {$c3r * $c3r * (pow($u_real + $k1 + $k4, 2) + $s * $s) / $d_squared / $frequency}] \
            [expr {$u_squared * (pow($u_real + $c3r + $c6r, 2) + $s * $s) / $d_squared / $frequency}]]
        set k 0
        foreach term $terms {
            lset sums $k [expr {[lindex $sums $k] + $weight * $term}]
            incr k
        }
    }
    set gains {}
    foreach name $names sum $sums {
        dict set gains $name [expr {$step / 3.0 * $sum}]
    }
    return $gains
}

# Each held-phase .noise variance (V2, differential) is one white sample a clock period, entering
# where its charge enters: nc1 through C1 into int1, nc3 through C3 into int2, nc4, nc6 and ny
# from int2's output into int1, int2 and the output sampler (correlated, so the pair sums nc46,
# nc4y and nc6y give their covariances), and q1, q2 the charge left on each integrator's
# switched capacitors at the end of phase 2, already over its integrating capacitor. f1 and f2
# are each ota's input-referred 1/f density times frequency (V2).
proc meas::noise_estimate {values} {
    variable fs
    variable boltzmann
    dict with values {}
    foreach key {ca c1 c4 cb c3 c6} {
        if {[set $key] <= 0} {
            fail "capacitor $key is [set $key] F"
        }
    }
    foreach key {nc1 nc3 nc4 nc6 ny nc46 nc4y nc6y q1 q2 f1 f2} {
        if {[set $key] < 0} {
            fail "noise variance $key is negative ([set $key] V2)"
        }
    }
    set kelvin [expr {$temp_c + 273.15}]
    if {$kelvin <= 0} {
        fail "temperature $temp_c C"
    }
    set kt [expr {$boltzmann * $kelvin}]
    set ratios [dict create k1 [expr {$c1 / $ca}] k4 [expr {$c4 / $ca}] \
                            c3r [expr {$c3 / $cb}] c6r [expr {$c6 / $cb}]]
    dict with ratios {}

    # D(z) = z^2 + a z + b is stable when |b| < 1 and |a| < 1 + b
    set a [expr {-(2.0 - $c6r)}]
    set b [expr {1.0 - $c6r + $k4 * $c3r}]
    if {!(abs($b) < 1.0 && abs($a) < 1.0 + $b)} {
        fail "capacitor ratios give an unstable loop (c3/cb $c3r, c6/cb $c6r, c4/ca $k4)"
    }

    # covariances from the pair sums, each within the bound its two variances allow
    foreach {pair x y} {46 nc4 nc6 4y nc4 ny 6y nc6 ny} {
        set covariance [expr {([set nc$pair] - [set $x] - [set $y]) / 2.0}]
        set bound [expr {sqrt([set $x] * [set $y])}]
        if {abs($covariance) > 1.001 * $bound + 1e-30} {
            fail "pair sum nc$pair ([set nc$pair] V2) is not possible with $x and $y"
        }
        set cov$pair $covariance
    }

    set gains [noise_gains $ratios 10e3 1e6]
    dict with gains {}
    set scale [expr {2.0 / $fs}]
    set parts [dict create \
        c1 [expr {$scale * $k1 * $k1 * $nc1 * $g1}] \
        c3 [expr {$scale * $c3r * $c3r * $nc3 * $g2}] \
        out [expr {$scale * ($k4 * $k4 * $nc4 * $g1 + $c6r * $c6r * $nc6 * $g2 + $ny * $gy
                             - 2.0 * $k4 * $c6r * $cov46 * $g12 + 2.0 * $k4 * $cov4y * $g1y
                             - 2.0 * $c6r * $cov6y * $g2y)}] \
        transfer1 [expr {$scale * $q1 * $g1}] \
        transfer2 [expr {$scale * $q2 * $g2}] \
        flicker [expr {$f1 * $gv1 + $f2 * $gv2}]]
    set total 0.0
    dict for {name variance} $parts {
        if {$variance < 0} {
            fail "noise part $name is negative ($variance V2)"
        }
        set total [expr {$total + $variance}]
    }
    if {$total <= 0} {
        fail "noise estimate is zero"
    }
    set ktc [expr {$scale * 4.0 * $kt * (($c1 + $c4) / ($ca * $ca) * $g1 + ($c3 + $c6) / ($cb * $cb) * $g2)}]
    set vn [expr {sqrt($total)}]
    set result [dict create vn_uv [expr {1e6 * $vn}] \
                            dr_db [db [expr {0.4 / sqrt(2.0) / $vn}]] \
                            vn_ktc_uv [expr {1e6 * sqrt($ktc)}]]
    dict for {name variance} $parts {
        dict set result vn_${name}_uv [expr {1e6 * sqrt($variance)}]
    }
    return $result
}

# power-up

# least-squares a cos(wt) + b sin(wt) + c at a known frequency; returns the
# amplitude, the offset and the largest residual
proc meas::sine_fit {times values frequency} {
    if {[llength $times] < 3 || [llength $times] != [llength $values]} {
        fail "a sine fit needs 3 or more samples, has [llength $times]"
    }
    set w [expr {2.0 * acos(-1.0) * $frequency}]
    set t0 [lindex $times 0]
    set basis [lmap time $times {
        set angle [expr {$w * ($time - $t0)}]
        list [expr {cos($angle)}] [expr {sin($angle)}] 1.0
    }]
    if {[catch {math::linearalgebra::leastSquaresSVD $basis $values} solution]} {
        fail "the samples do not determine a sine at [format %g $frequency] Hz: $solution"
    }
    lassign $solution a b c
    foreach value $solution {
        if {[catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            fail "the samples do not determine a sine at [format %g $frequency] Hz"
        }
    }

    set worst 0.0
    foreach x $basis y $values {
        lassign $x cosine sine
        set worst [expr {max($worst, abs($y - $a * $cosine - $b * $sine - $c))}]
    }
    return [dict create amplitude [expr {hypot($a, $b)}] offset $c residual $worst]
}

# TABLE has a row a clock period with time, vin, vout, outcm and the bias
# lines. The record is the 128 rows from 4 us after RELEASE (s). Each bias
# line is held to its value in the last row: t_bias_us is the time from
# RAMP_END (s) until every line stays within 1% of it, read up to the
# release, and bias_dev_pct the largest deviation at the release. The release
# itself kicks the lines, so rows after it are left out of both.
proc meas::powerup {table ramp_end release {frequency 187.5e3}} {
    set path [dict get $table path]
    set times [column $table time]
    check_increasing $times "time in $path"
    check_sampling $times
    if {$release < $ramp_end} {
        fail "release at [format %g $release] s comes before the ramp ends at [format %g $ramp_end] s"
    }
    if {$release < [lindex $times 0]} {
        fail "release at [format %g $release] s comes before the first row of $path"
    }

    # record
    set first [expr {$release + 4e-6 - 1e-9}]
    set index 0
    foreach time $times {
        if {$time >= $first} {
            break
        }
        incr index
    }
    set last [expr {$index + 127}]
    if {$last >= [llength $times]} {
        fail "$path has [expr {[llength $times] - $index}] rows from 4 us after the release, 128 needed"
    }
    set record_times [lrange $times $index $last]
    set input [sine_fit $record_times [lrange [column $table vin] $index $last] $frequency]
    set output [sine_fit $record_times [lrange [column $table vout] $index $last] $frequency]
    set gain [gain_db [dict get $input amplitude] [dict get $output amplitude] "187.5 kHz"]
    set sum 0.0
    foreach value [lrange [column $table outcm] $index $last] {
        set sum [expr {$sum + $value}]
    }

    # bias lines up to the release
    set held -1
    foreach time $times {
        if {$time > $release} {
            break
        }
        incr held
    }
    set settled 0.0
    set deviation 0.0
    foreach name {vbp vbpc vbnc vbn} {
        set values [column $table $name]
        set final [lindex $values end]
        if {abs($final) < 1e-3} {
            fail "$name ends at [format %.3g $final] V"
        }
        set band [expr {0.01 * abs($final)}]
        set deviation [expr {max($deviation, abs([lindex $values $held] - $final) / abs($final))}]
        set outside -1
        for {set i 0} {$i <= $held} {incr i} {
            if {abs([lindex $values $i] - $final) > $band} {
                set outside $i
            }
        }
        if {$outside < 0} {
            continue
        }
        if {$outside == $held} {
            set time $release
        } else {
            set edge [expr {[lindex $values $outside] > $final ? $final + $band : $final - $band}]
            set time [crossing_time $times $values $outside $edge]
        }
        set settled [expr {max($settled, $time - $ramp_end)}]
    }

    return [dict create gain_187k_db $gain \
                        outcm_mv [expr {1e3 * $sum / 128}] \
                        fit_res_mv [expr {1e3 * [dict get $output residual]}] \
                        t_bias_us [expr {1e6 * $settled}] \
                        bias_dev_pct [expr {100.0 * $deviation}]]
}

source [file join [file dirname [info script]] cases support.tcl]

proc settle_file {rows} {
    support::write_table settle.txt {name v_end v_ref v_start} $rows
}

proc errors {rows} {
    set result [meas::settling [meas::read_table [settle_file $rows]]]
    lmap key {err1_pct err2_pct} {format %.6f [dict get $result $key]}
}

test settle-1.1 {falling short and overshooting by 0.5% both give 0.5} -body {
    errors {{1 0.199 0.2 0.0} {2 0.201 0.2 0.0}}
} -result {0.500000 0.500000}

test settle-1.2 {negative steps} -body {
    errors {{1 -0.0995 -0.1 0.1} {2 -0.4010 -0.4 -0.2}}
} -result {0.250000 0.500000}

test settle-1.3 {exact settling gives 0} -body {
    errors {{1 0.3 0.3 -0.1} {2 -0.25 -0.25 0.05}}
} -result {0.000000 0.000000}

test settle-1.4 {the step is v_ref - v_start, not v_end - v_start or the final value} -body {
    errors {{1 0.3004 0.3 0.1} {2 0.1002 0.1 0.3}}
} -result {0.200000 0.100000}

test settle-1.5 {rows in either order} -body {
    list [errors {{1 0.201 0.2 0.0} {2 0.1 0.1 0.2}}] \
         [errors {{2 0.1 0.1 0.2} {1 0.201 0.2 0.0}}] \
         [errors {{2 0.201 0.2 0.0} {1 0.1 0.1 0.2}}]
} -result {{0.500000 0.000000} {0.500000 0.000000} {0.000000 0.500000}}

test settle-2.1 {a step under 1 mV is undecided} -body {
    support::failure {errors {{1 0.2 0.2 0.0} {2 0.1005 0.1009 0.1}}}
} -match glob -result {integrator 2 steps only 0.9 mV, under 1 mV}

test settle-2.2 {a missing row fails} -body {
    support::failure {errors {{2 0.2 0.2 0.0}}}
} -result {no row for integrator 1}

test settle-2.3 {a repeated row fails} -body {
    support::failure {errors {{1 0.2 0.2 0.0} {1 0.2 0.2 0.0} {2 0.2 0.2 0.0}}}
} -result {integrator 1 appears twice}

test settle-2.4 {an unknown integrator fails} -body {
    support::failure {errors {{1 0.2 0.2 0.0} {3 0.2 0.2 0.0}}}
} -result {integrator name 3, expected 1 or 2}

test settle-2.5 {a missing column fails} -body {
    set path [support::write_table settle.txt {name v_end v_start} {{1 0.2 0.0} {2 0.2 0.0}}]
    support::failure {meas::settling [meas::read_table $path]}
} -match glob -result {*has no column v_ref*}

test settle-3.1 {command on the example case} -body {
    lassign [support::run_script settle.tcl [support::case settle.txt]] code output message
    list $code $output $message
} -result [list 0 "err1_pct = 0.05\nerr2_pct = 0.501667" {}]

test settle-3.2 {command fails on garbled input with no figure} -body {
    set files [list \
        [support::write_file empty.txt ""] \
        [support::write_file nan.txt "name v_end v_ref v_start\n1 0.2 0.2 0\n2 nan 0.2 0\n"] \
        [support::write_file short.txt "name v_end v_ref v_start\n1 0.2 0.2 0\n2 0.2 0.2\n"] \
        [support::write_file one.txt "name v_end v_ref v_start\n1 0.2 0.2 0\n"]]
    lmap path $files {
        lassign [support::run_script settle.tcl $path] code output message
        expr {$code != 0 && $output eq "" && [string match "settle.tcl: *" $message]}
    }
} -result {1 1 1 1}

test settle-4.1 {the first integrator's block testbench: one row, one figure} -body {
    set result [meas::settling [meas::read_table [settle_file {{1 0.201 0.2 0.0}}]] 1]
    dict map {key value} $result {format %.6f $value}
} -result {err1_pct 0.500000}

test settle-4.2 {a row outside the integrators asked for fails} -body {
    support::failure {meas::settling [meas::read_table \
        [settle_file {{1 0.2 0.2 0.0} {2 0.2 0.2 0.0}}]] 1}
} -result {integrator name 2, expected 1}

test settle-4.3 {an integrator asked for and missing fails} -body {
    support::failure {meas::settling [meas::read_table [settle_file {{1 0.2 0.2 0.0}}]] {1 2}}
} -result {no row for integrator 2}

test settle-4.4 {command with the integrators named} -body {
    set one [support::write_file one.txt "name v_end v_ref v_start\n1 0.201 0.2 0\n"]
    lassign [support::run_script settle.tcl $one 1] code output message
    list $code $output $message
} -result [list 0 "err1_pct = 0.5" {}]

test settle-4.5 {command fails on an unknown integrator list or too many arguments} -body {
    set one [support::write_file one.txt "name v_end v_ref v_start\n1 0.201 0.2 0\n"]
    set codes {}
    foreach args [list [list $one 3] [list $one {2 1 2}] [list $one 1 2]] {
        lassign [support::run_script settle.tcl {*}$args] code output message
        lappend codes $code [expr {$output eq ""}]
    }
    set codes
} -result {1 1 1 1 2 1}

cleanupTests

source [file join [file dirname [info script]] cases support.tcl]

set reference 10e-6

proc pwl {points time} {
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

# vdda rises linearly to 1.8 V over the ramp and ibias follows the
# breakpoints, count + 1 samples up to stop
proc record {name ramp stop current {count 2000} {header {time vdda ibias}}} {
    set rows {}
    for {set i 0} {$i <= $count} {incr i} {
        set time [expr {$stop * $i / double($count)}]
        set supply [expr {1.8 * min($time / $ramp, 1.0)}]
        lappend rows [list $time $supply [pwl $current $time]]
    }
    support::write_table $name $header $rows
}

proc fast {name current} {
    record $name 1e-6 20e-6 $current
}

proc slow {name current} {
    record $name 100e-6 200e-6 $current
}

proc start_us {path {reference 10e-6}} {
    set result [meas::startup [meas::read_table $path] $reference]
    format %.6f [dict get $result t_start_us]
}

test startup-1.1 {current in band before the end of the ramp gives 0} -body {
    start_us [fast before.txt {{0 0} {0.5e-6 10e-6}}]
} -result 0.000000

test startup-1.2 {current entering the band at the end of the ramp gives 0} -body {
    start_us [fast at.txt [list {0 0} [list [expr {0.999e-6 / 0.95}] 10e-6]]]
} -result 0.000000

test startup-1.3 {current entering the band after the ramp} -body {
    start_us [fast after.txt {{0 0} {2e-6 0} {6e-6 10e-6}}]
} -result 4.801000

test startup-1.4 {same on the slow ramp} -body {
    start_us [slow after.txt {{0 0} {110e-6 0} {150e-6 10e-6}}]
} -result 48.100000

test startup-1.5 {the last exit from the band counts} -body {
    start_us [fast dip.txt {{0 0} {0.5e-6 10e-6} {8e-6 10e-6} {9e-6 8e-6} {10e-6 10e-6}}]
} -result 8.751000

test startup-1.6 {overshoot above the band counts} -body {
    start_us [fast overshoot.txt {{0 0} {1e-6 15e-6} {3e-6 10e-6}}]
} -result 1.801000

test startup-1.7 {a negative current and a negative REF give the same} -body {
    list [start_us [fast negative.txt {{0 0} {2e-6 0} {6e-6 -10e-6}}]] \
         [start_us [fast after.txt {{0 0} {2e-6 0} {6e-6 10e-6}}] -10e-6]
} -result {4.801000 4.801000}

test startup-1.8 {final current in microamperes} -body {
    set result [meas::startup [meas::read_table [fast final.txt {{0 0} {1e-6 -10.2e-6}}]] 10e-6]
    format %.4f [dict get $result i_final_ua]
} -result 10.2000

test startup-2.1 {a bias stuck at leakage fails} -body {
    support::failure {start_us [fast leakage.txt {{0 1e-9}}]}
} -match glob -result {bias current at the end of * is 0.001 uA, not within 5% of 10 uA}

test startup-2.2 {a bias that starts after the record ends fails} -body {
    support::failure {start_us [fast late.txt {{0 0} {19.99e-6 0} {25e-6 10e-6}}]}
} -match glob -result {bias current at the end of *}

test startup-2.3 {a bias just outside the band at the end fails} -body {
    support::failure {start_us [fast low.txt {{0 0} {1e-6 9.49e-6}}]}
} -match glob -result {bias current at the end of * is 9.49 uA*}

test startup-2.4 {a wrong reference fails} -body {
    support::failure {start_us [fast before.txt {{0 0} {0.5e-6 10e-6}}] 20e-6}
} -match glob -result {bias current at the end of *}

test startup-2.5 {a missing ibias column fails} -body {
    set path [record noibias.txt 1e-6 20e-6 {{0 0}} 100 {time vdda i(vbias)}]
    support::failure {start_us $path}
} -match glob -result {*has no column ibias*}

test startup-2.6 {a supply that never rises fails} -body {
    set path [support::write_file nosupply.txt "time vdda ibias\n0 0 1e-5\n1e-6 0 1e-5\n"]
    support::failure {start_us $path}
} -match glob -result {vdda in * ends at 0.0 V}

test startup-2.7 {time running backwards fails, a repeated time point does not} -body {
    set back [support::write_file back.txt "time vdda ibias\n0 0 0\n2e-6 1.8 1e-5\n1e-6 1.8 1e-5\n"]
    set repeated [support::write_file repeated.txt "time vdda ibias\n0 0 0\n1e-6 1.8 0\n1e-6 1.8 1e-5\n2e-6 1.8 1e-5\n"]
    list [support::failure {start_us $back}] [start_us $repeated]
} -match glob -result {{time in * does not increase (2e-6 then 1e-6)} 0.001000}

test startup-3.1 {command prints both files in the order given} -body {
    set early [fast early.txt {{0 0} {0.5e-6 10e-6}}]
    set late [slow late.txt {{0 0} {110e-6 0} {150e-6 10.1e-6}}]
    lassign [support::run_script startup.tcl $early $late 10e-6] code1 output1
    lassign [support::run_script startup.tcl $late $early 10e-6] code2 output2
    list $code1 [support::figures $output1] $code2 [support::figures $output2]
} -result {0 {t_start_us 0 t_start_us 47.7238 i_final_ua 10 i_final_ua 10.1} 0 {t_start_us 47.7238 t_start_us 0 i_final_ua 10.1 i_final_ua 10}}

test startup-3.2 {command fails with no figure when either file fails} -body {
    set good [fast before.txt {{0 0} {0.5e-6 10e-6}}]
    set stuck [slow leakage.txt {{0 1e-9}}]
    set results {}
    foreach arguments [list [list $good $stuck 10e-6] [list $stuck $good 10e-6] \
                            [list $good $good ten] [list $good [support::path none.txt] 10e-6] \
                            [list $good [support::write_file empty.txt ""] 10e-6] [list $good $good]] {
        lassign [support::run_script startup.tcl {*}$arguments] code output message
        lappend results [expr {$code != 0 && $output eq "" && $message ne ""}]
    }
    set results
} -result {1 1 1 1 1 1}

test startup-4.1 {with the clock reference given, a clock current stuck high fails} -body {
    set rows "time vdda ibias iclk\n0 0 0 0\n1e-6 1.8 10e-6 80e-6\n2e-6 1.8 10e-6 78e-6\n"
    set stuck [support::write_file stuck_clock.txt $rows]
    lassign [support::run_script startup.tcl $stuck $stuck 10e-6 9.6e-6] code output message
    list $code $output [string match "*clock reference current at the end of * is 78 uA, not within 5% of 9.6 uA*" $message]
} -result {1 {} 1}

# the ramp ends at 0.999 us (99.9% of vdda), the clock current reaches 95% at 2.9 us
test startup-4.2 {with the clock reference given, the later of the two start-ups is printed} -body {
    set rows "time vdda ibias iclk\n0 0 0 0\n1e-6 1.8 10e-6 0\n3e-6 1.8 10e-6 9.6e-6\n4e-6 1.8 10e-6 9.6e-6\n"
    set late [support::write_file late_clock.txt $rows]
    lassign [support::run_script startup.tcl $late $late 10e-6 9.6e-6] code output
    list $code [support::figures $output]
} -result {0 {t_start_us 1.901 t_start_us 1.901 i_final_ua 10 i_final_ua 10 iclk_final_ua 9.6 iclk_final_ua 9.6}}

# the startup testbench reads the bias currents through copies of RB and RV, since the drawn
# bias's devices are renumbered; each copy must be the schematic's resistor unit for unit

proc lines_of {relative} {
    set channel [open [file join $support::root $relative]]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# width and length of each unit of the resistor NAME in xschem/gen/bq_bias.txt
proc bias_units {name} {
    set units {}
    foreach line [lines_of xschem/gen/bq_bias.txt] {
        if {[regexp "^res ${name}(_\\d+)? \\S+ \\S+ \\S+ (\\S+) (\\S+) " $line -> - w l]} {
            lappend units [list $w $l]
        }
    }
    return $units
}

# the same for its copy, the instances xNAME... in benches/startup.sp
proc meter_units {name} {
    set units {}
    foreach line [lines_of benches/startup.sp] {
        if {[regexp "^x${name}\\d* .* sky130_fd_pr__res_high_po_(\\d+)p(\\d+) l=(\\S+)\$" $line \
                -> whole fraction l]} {
            lappend units [list $whole.$fraction $l]
        }
    }
    return $units
}

test startup-5.1 {the startup testbench's meters copy RB and RV unit for unit} -body {
    list [meter_units rb] [meter_units rv]
} -result [list [bias_units RB] [bias_units RV]]

test startup-5.2 {RB and RV are found in the bias's device list} -body {
    list [llength [bias_units RB]] [llength [bias_units RV]]
} -result {1 5}

cleanupTests

source [file join [file dirname [info script]] measlib.tcl]

# each file is a wrdata table with columns time (s), vdda (V), ibias (A, either
# sign) and, with REF_CLK given, iclk (A, the clock delay reference). REF and
# REF_CLK are those currents at the conducting operating point of the same
# corner (A). Figures come out for the fast ramp, then the slow one; t_start_us
# is the later of the two currents' start-up times.
set count [expr {[llength $argv] == 4 ? 4 : 3}]
meas::run "FILE_FAST FILE_SLOW REF \[REF_CLK\]" $count {
    lassign $argv fast slow reference clock_reference
    set reference [meas::number $reference "REF"]
    if {$clock_reference ne ""} {
        set clock_reference [meas::number $clock_reference "REF_CLK"]
    }
    set results [lmap path [list $fast $slow] {
        set table [meas::read_table $path]
        set result [meas::startup $table $reference]
        if {$clock_reference ne ""} {
            set clock [meas::startup $table $clock_reference iclk "clock reference current"]
            dict set result t_start_us [expr {max([dict get $result t_start_us], \
                [dict get $clock t_start_us])}]
            dict set result iclk_final_ua [dict get $clock i_final_ua]
        }
        set result
    }]
    set names {t_start_us i_final_ua}
    if {$clock_reference ne ""} {
        lappend names iclk_final_ua
    }
    foreach name $names {
        foreach result $results {
            meas::figure $name [dict get $result $name]
        }
    }
}

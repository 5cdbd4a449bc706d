source [file join [file dirname [info script]] measlib.tcl]

# each file is a wrdata table with columns time (s), vdda (V) and ibias (A,
# either sign). REF is the bias current of the conducting operating point at
# the same corner (A). Figures come out for the fast ramp, then the slow one.
meas::run "FILE_FAST FILE_SLOW REF" 3 {
    lassign $argv fast slow reference
    set reference [meas::number $reference "REF"]
    set results [lmap path [list $fast $slow] {
        meas::startup [meas::read_table $path] $reference
    }]
    foreach name {t_start_us i_final_ua} {
        foreach result $results {
            meas::figure $name [dict get $result $name]
        }
    }
}

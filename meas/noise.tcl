source [file join [file dirname [info script]] measlib.tcl]

# FILE holds 'key value' lines: temp_c (C), ca c1 c4 cb c3 c6 (F, per side), the held-phase
# variances nc1 nc3 nc4 nc6 ny nc46 nc4y nc6y q1 q2 (V2, differential) and the otas' 1/f
# coefficients f1 f2 (V2), as meas::noise_estimate reads them.
meas::run "FILE" 1 {
    set keys {temp_c ca c1 c4 cb c3 c6 nc1 nc3 nc4 nc6 ny nc46 nc4y nc6y q1 q2 f1 f2}
    set result [meas::noise_estimate [meas::read_values [lindex $argv 0] $keys]]
    meas::note "noise figures are estimates from .noise in each held phase, sampled once a period"
    foreach name {vn_uv dr_db vn_ktc_uv vn_c1_uv vn_c3_uv vn_out_uv vn_transfer1_uv
                  vn_transfer2_uv vn_flicker_uv} {
        meas::figure $name [dict get $result $name]
    }
}

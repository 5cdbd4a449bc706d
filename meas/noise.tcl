source [file join [file dirname [info script]] measlib.tcl]

# FILE holds 'key value' lines: temp_c (C), ca c1 c4 cb c3 c6 (F, per side)
# and n1p1 n1p2 n2p1 n2p2, the integrated .noise output variance (V2,
# differential) of integrator 1 or 2 in phase 1 or 2.
meas::run "FILE" 1 {
    set keys {temp_c ca c1 c4 cb c3 c6 n1p1 n1p2 n2p1 n2p2}
    set result [meas::noise_estimate [meas::read_values [lindex $argv 0] $keys]]
    meas::note "noise figures are estimates from .noise and sampled kT/C"
    foreach name {vn_uv dr_db vn_ktc_uv} {
        meas::figure $name [dict get $result $name]
    }
}

source [file join [file dirname [info script]] measlib.tcl]

# FILE is a wrdata table of the broken loop gain T over an AC sweep with
# three columns: frequency (Hz), real part, imaginary part. T must be
# positive at the first frequency.
meas::run "NAME FILE" 2 {
    lassign $argv name path
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        meas::fail "figure name '$name' is not an identifier"
    }
    set result [meas::phase_margin [meas::read_table $path]]
    meas::figure $name [dict get $result pm]
    meas::figure ${name}_ugf_mhz [dict get $result ugf_mhz]
    meas::figure ${name}_dc_db [dict get $result dc_db]
}

source [file join [file dirname [info script]] measlib.tcl]

# FILE holds a header line and one row for each integrator:
#   name  v_end  v_ref  v_start
#   1     ...
#   2     ...
# v_end is the output at the end of phase 2 with the normal clock, v_ref the
# same instant with that phase stretched tenfold, and v_start the output at
# the start of that phase 2 (all differential, volts). Rows may come in
# either order. INTEGRATORS, 1 2 by default, lists the rows that FILE must
# hold: the first integrator's block testbench writes only its own.
meas::run "FILE ?INTEGRATORS?" {1 2} {
    set expected {1 2}
    if {[llength $argv] == 2} {
        set expected [lindex $argv 1]
        if {$expected ni {1 2 {1 2}}} {
            meas::fail "integrators '$expected', expected 1, 2 or '1 2'"
        }
    }
    set figures [meas::settling [meas::read_table [lindex $argv 0]] $expected]
    dict for {name value} $figures {
        meas::figure $name $value
    }
}

source [file join [file dirname [info script]] measlib.tcl]

# FILE is a wrdata table with a row each clock period: time, vin, vout
# (differential input and output), outcm (output common mode minus vcm) and
# the bias lines vbp, vbpc, vbnc and vbn. RAMP_END is when the supplies reach
# their final value and RELEASE when rst_n rises (s).
meas::run "FILE RAMP_END RELEASE" 3 {
    lassign $argv path ramp_end release
    set figures [meas::powerup [meas::read_table $path] \
        [meas::number $ramp_end "RAMP_END"] [meas::number $release "RELEASE"]]
    dict for {name value} $figures {
        meas::figure $name $value
    }
}

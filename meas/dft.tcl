source [file join [file dirname [info script]] measlib.tcl]

# FILE is a wrdata table with columns time, vin and vout (differential
# input and output), one row per sample at fs = 16 MHz.
meas::run "tones|hd3|offset|sndr FILE" 2 {
    lassign $argv mode path
    switch -- $mode {
        tones  { set figures [meas::dft_tones [meas::read_table $path]] }
        hd3    { set figures [meas::dft_hd3 [meas::read_table $path]] }
        offset { set figures [meas::dft_offset [meas::read_table $path]] }
        sndr   { set figures [meas::dft_sndr [meas::read_table $path]] }
        default { meas::fail "unknown mode '$mode' (tones, hd3, offset or sndr)" }
    }
    dict for {name value} $figures {
        meas::figure $name $value
    }
}

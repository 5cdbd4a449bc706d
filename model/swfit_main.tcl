set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]
source [file join $here polyfit.tcl]
source [file join $here fit_switch.tcl]

set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/swfit"}]
if {[catch {swfit::fit $dir} parameters]} {
    puts stderr "swfit: $parameters"
    exit 1
}
dict for {name value} $parameters {
    puts "$name = $value"
}

# the cubic term of C1's differential charge error, q(u) - q(-u) = 2 b3 u^3 + ..., at code 11
puts "c1_cubic_fcv3 = [expr {abs(2 * [dict get $parameters inj_c1_g11_b3])}]"

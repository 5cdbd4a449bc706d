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

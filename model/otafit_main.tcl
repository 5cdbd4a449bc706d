source [file join [file dirname [info script]] fit_ota.tcl]

if {[catch {otafit::fit [file join $env(SIGNOFF_DIR) ota]} parameters]} {
    puts stderr "ota fit: $parameters"
    exit 1
}
dict for {name value} $parameters {
    puts "$name = $value"
}
dict for {name value} $otafit::checks {
    puts "$name = $value"
}

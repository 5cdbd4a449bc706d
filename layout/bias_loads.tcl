# tclsh layout/bias_loads.tcl OUT EXTRACTED1 EXTRACTED2
# Sums the extracted capacitance on each bias line of both integrators into one capacitor a line to
# ground, for the startup testbench.

lassign $argv target first second
set nets {vbp vbpc vbnc vbn vcm vcmi}

proc line_loads {path} {
    global nets
    if {![file isfile $path]} {
        error "no extraction $path"
    }
    foreach net $nets {dict set loads $net 0.0}
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $fields 0]]} continue
        lassign $fields name a b value
        if {[llength $fields] != 4 || ![string is double -strict $value]} {
            error "$path: unread capacitor line '$line'"
        }
        foreach net $nets {
            if {$a eq $net || $b eq $net} {dict set loads $net [expr {[dict get $loads $net] + $value}]}
        }
    }
    close $channel
    return $loads
}

if {[catch {
    set loads [line_loads $first]
    set others [line_loads $second]
} message]} {
    puts stderr "bias_loads: $message"
    exit 1
}

set out [open $target w]
puts $out "* extracted wiring of both integrators on the bias lines, from $first and $second"
foreach net $nets {
    set sum [expr {[dict get $loads $net] + [dict get $others $net]}]
    puts $out [format "cwire_%s %s 0 %.1ff" $net $net [expr {$sum * 1e15}]]
}
close $out
puts "wrote $target"

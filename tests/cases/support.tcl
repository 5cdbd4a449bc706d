package require tcltest 2.5
namespace import ::tcltest::*

namespace eval support {
    variable tests [file normalize [file join [file dirname [info script]] ..]]
    variable root [file dirname $tests]
    variable scratch [file join $root build run meas tests [file rootname [file tail $::argv0]]]
    file mkdir $scratch
}

source [file join $support::root meas measlib.tcl]

proc support::path {name} {
    variable scratch
    return [file join $scratch $name]
}

proc support::case {name} {
    variable tests
    return [file join $tests cases $name]
}

proc support::write_file {name text} {
    set path [path $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# wrdata layout: header, then rows with the fields right aligned
proc support::write_table {name header rows} {
    set text " [join [lmap field $header {format %-15s $field}] { }]\n"
    foreach row $rows {
        append text " [join [lmap field $row {
            if {[regexp {^[-+]?[0-9.]+(e[-+]?[0-9]+)?$} $field]} {
                format %15.8e $field
            } else {
                format %15s $field
            }
        }] { }]\n"
    }
    return [write_file $name $text]
}

# sum of {amplitude bin phase} tones plus a DC level, count samples of a record of length
proc support::tones {count dc components {length 256}} {
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set value $dc
        foreach {amplitude bin phase} $components {
            set value [expr {$value + $amplitude * cos(2.0 * $pi * $bin * $n / $length + $phase)}]
        }
        lappend values $value
    }
    return $values
}

proc support::sample_rows {vin vout} {
    set rows {}
    set n 0
    foreach a $vin b $vout {
        lappend rows [list [expr {4e-6 + $n / 16e6}] $a $b]
        incr n
    }
    return $rows
}

# {exit_code stdout stderr} of a command script run from the project root
proc support::run_script {script args} {
    variable root
    set output [path stdout.txt]
    set errors [path stderr.txt]
    set code 0
    set saved [pwd]
    cd $root
    try {
        exec [info nameofexecutable] [file join meas $script] {*}$args > $output 2> $errors
    } trap CHILDSTATUS {message options} {
        set code [lindex [dict get $options -errorcode] 2]
    } finally {
        cd $saved
    }
    set result [list $code]
    foreach file [list $output $errors] {
        set channel [open $file r]
        lappend result [string trim [read $channel]]
        close $channel
    }
    return $result
}

# name = value lines as a flat list of name value pairs, in order
proc support::figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            lappend result $name $value
        }
    }
    return $result
}

proc support::close_to {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# error message of a failing command, or "no error"
proc support::failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] ne {MEAS FAIL}} {
            return "unexpected error: $message"
        }
        return $message
    }
    return "no error"
}

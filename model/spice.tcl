package require Tcl 8.6

namespace eval spice {}

# a deck in DIR: the corner's header, the cells, then BODY; ngspice runs there with the
# settings that signoff gives its own runs, one thread
proc spice::run {dir name body} {
    return [finish [start $dir $name $body]]
}

# the same run started in the background; finish waits for it and stop ends it
proc spice::start {dir name body} {
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    file mkdir $dir
    set root [pwd]

    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    puts $channel "set ngbehavior=hsa\nsetcs sourcepath = ( \$sourcepath '$root' )"
    close $channel

    set deck [file join $dir $name.sp]
    set channel [open $deck w]
    puts $channel "bluquad model fit: $name"
    puts $channel ".include $header\n.include $netlist"
    puts $channel $body
    puts $channel ".end"
    close $channel

    # ngspice reads .spiceinit from the folder that it starts in; the shell execs it with its
    # output in the log, so the pipe's process is ngspice itself and stays empty
    set log [file join $dir $name.log]
    set pipe [open |[list sh -c "cd [list $dir] && exec ngspice -b $name.sp >$name.log 2>&1"] r]
    return [dict create pipe $pipe deck $deck log $log]
}

proc spice::finish {job} {
    set deck [dict get $job deck]
    set log [dict get $job log]
    set status [catch {close [dict get $job pipe]} message]
    set text [read_file $log]
    if {$status} {
        error "ngspice failed on $deck (see $log): [lindex [split $message \n] 0]"
    }
    foreach pattern {{^Error} {error:} {[Ff]atal} {[Tt]imestep too small} {no such vector}} {
        foreach line [split $text \n] {
            if {[regexp -- $pattern $line]} {
                error "ngspice reported '[string trim $line]' in $log"
            }
        }
    }
    return $text
}

proc spice::stop {job} {
    set pipe [dict get $job pipe]
    foreach id [pid $pipe] {
        catch {exec kill $id}
    }
    catch {close $pipe}
}

proc spice::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# every "name = number" that the deck printed, as a dict; a name asked for and missing is an error
proc spice::figures {text names} {
    set result {}
    foreach {line name value} [regexp -all -inline -line \
            {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $text] {
        dict set result $name $value
    }
    foreach name $names {
        if {![dict exists $result $name] || ![string is double -strict [dict get $result $name]]} {
            error "the deck printed no number for $name"
        }
    }
    return $result
}

# columns of a wrdata table with a header line, as a dict of lists
proc spice::table {path} {
    set lines [split [string trim [read_file $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns {}
    foreach name $names {
        dict set columns $name {}
    }
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path: a row has [llength $fields] fields, the header [llength $names]"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "$path: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# one column of such a table
proc spice::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name"
    }
    return [dict get $table $name]
}

# subcircuits that the cells netlist defines
proc spice::defined {path} {
    set names {}
    foreach {line name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} [read_file $path]] {
        lappend names [string tolower $name]
    }
    return $names
}

# a project deck as a body for spice::run: its title line dropped, its .include lines replaced
# by the files' text, and every subcircuit that the netlist already defines left out, as
# signoff does with a deck of its own
proc spice::body {path {drop {}}} {
    if {![llength $drop]} {
        set drop [defined $::env(SIGNOFF_NETLIST)]
    }
    set lines [lrange [split [read_file $path] \n] 1 end]
    return [join [expand $lines $drop] \n]
}

proc spice::expand {lines drop} {
    set result {}
    set skipping 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> file]} {
            set text [read_file $file]
            set inner [split $text \n]
            if {[regexp -nocase {^\s*\.end\s*$} [lindex $inner end-1]]} {
                set inner [lrange $inner 0 end-2]
            }
            lappend result {*}[expand $inner $drop]
            continue
        }
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]
                && [string tolower $name] in $drop} {
            set skipping 1
        }
        if {!$skipping && ![regexp -nocase {^\s*\.end\s*$} $line]} {
            lappend result $line
        }
        if {$skipping && [regexp -nocase {^\s*\.ends} $line]} {
            set skipping 0
        }
    }
    return $result
}

# tclsh layout/merge_fingers.tcl EXTRACTED MERGED
# Magic extracts every finger as its own transistor, which makes the extracted integrator about
# four times slower to simulate than its schematic. Parallel fingers of one size (same gate, body,
# source/drain pair, model, w and l) become one transistor with nf fingers and summed junctions.
# Capacitors and every other line pass unchanged.

lassign $argv source target
set in [open $source]
set lines [split [read $in] \n]
close $in

set order {}
set out {}
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 12 || ![string match -nocase x* [lindex $fields 0]]
        || ![string match *fet* [lindex $fields 5]]} {
        lappend out $line
        continue
    }
    lassign $fields name drain gate src body model
    set param [dict create]
    foreach pair [lrange $fields 6 end] {
        lassign [split $pair =] key value
        dict set param [string tolower $key] $value
    }
    foreach key {ad pd as ps w l} {
        if {![dict exists $param $key]} {error "$source: $name has no $key"}
    }
    set ends [lsort [list $drain $src]]
    set key [list {*}$ends $gate $body $model [dict get $param w] [dict get $param l]]
    if {![info exists group($key)]} {
        lappend order $key
        lappend out "@$key"
        set group($key) [dict create name $name nf 0 ad 0 pd 0 as 0 ps 0]
    }
    dict incr group($key) nf
    foreach junction {ad pd as ps} {
        dict set group($key) $junction [expr {[dict get $group($key) $junction] + [dict get $param $junction]}]
    }
}

set merged {}
foreach line $out {
    if {[string index $line 0] ne "@"} {
        lappend merged $line
        continue
    }
    set key [string range $line 1 end]
    lassign $key first second gate body model w l
    set g $group($key)
    set nf [dict get $g nf]
    lappend merged [format "%s %s %s %s %s %s w=%s l=%s nf=%d ad=%.6g pd=%.6g as=%.6g ps=%.6g" \
        [dict get $g name] $first $gate $second $body $model [expr {$w * $nf}] $l $nf \
        [dict get $g ad] [dict get $g pd] [dict get $g as] [dict get $g ps]]
}

set file [open $target w]
puts -nonewline $file [join $merged \n]
close $file
puts "[llength $order] transistors from [expr {[llength [lsearch -all $lines {X*}]]}] instance lines"

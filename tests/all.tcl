set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]

# known misses, a line each: file, test and the reason in quotes
set known_misses {
}
if {[llength $known_misses] % 3} {
    puts stderr "known_misses must hold file, test and reason for each miss"
    exit 1
}

set passed 0
set failed 0
set skipped 0
set unlisted {}
set listed {}
set broken {}

cd $root
foreach file [lsort [glob -nocomplain -directory $tests *.test]] {
    set name [file tail $file]
    set channel [open |[list [info nameofexecutable] $file 2>@1] r]
    set output [read $channel]
    set clean [expr {![catch {close $channel}]}]
    puts -nonewline $output

    # a file that stops before cleanupTests has no totals line, and counts
    # as one more failure
    set totals [regexp -all -inline -line \
        {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)$} $output]
    if {!$clean || ![llength $totals]} {
        lappend broken $name
        incr failed
    }
    if {![llength $totals]} {
        continue
    }
    lassign [lrange $totals end-4 end] line total file_passed file_skipped file_failed
    incr passed $file_passed
    incr skipped $file_skipped
    incr failed $file_failed

    set names [lsort -unique [lmap {line test} \
        [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {set test}]]
    foreach test $names {
        set reason ""
        foreach {miss_file miss_test miss_reason} $known_misses {
            if {$miss_file eq $name && $miss_test eq $test} {
                set reason $miss_reason
            }
        }
        if {$reason eq ""} {
            lappend unlisted "$name $test"
        } else {
            lappend listed "$name $test ($reason)"
        }
    }
    # failures that could not be named count as unlisted
    for {set i [llength $names]} {$i < $file_failed} {incr i} {
        lappend unlisted "$name (unnamed failure)"
    }
}

puts ""
foreach entry $listed {
    puts "known miss: $entry"
}
foreach entry $unlisted {
    puts "failed: $entry"
}
foreach entry $broken {
    puts "did not finish: $entry"
}
set summary "$passed passed, $failed failed"
if {$skipped} {
    append summary ", $skipped skipped"
}
puts $summary
exit [expr {[llength $unlisted] || [llength $broken] ? 1 : 0}]

source [file join [file dirname [info script]] cases support.tcl]

# a copy of all.tcl runs on a scratch tree of small test files
set tree [support::path runner]

proc make_tree {files {misses ""}} {
    file delete -force $::tree
    file mkdir [file join $::tree tests]
    set channel [open [file join $support::tests all.tcl] r]
    set runner [read $channel]
    close $channel
    set runner [string map [list "set known_misses \{\n\}" "set known_misses \{\n$misses\n\}"] $runner]
    set channel [open [file join $::tree tests all.tcl] w]
    puts -nonewline $channel $runner
    close $channel
    foreach {name body} $files {
        set channel [open [file join $::tree tests $name] w]
        puts $channel "package require tcltest\nnamespace import ::tcltest::*\n$body\ncleanupTests"
        close $channel
    }
}

proc run_tree {} {
    set code 0
    try {
        set output [exec [info nameofexecutable] [file join $::tree tests all.tcl] 2>@1]
    } trap CHILDSTATUS {output options} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $code [lindex [split $output \n] end]
}

set passing {a.test {test a-1 {} -body {expr 1} -result 1
test a-2 {} -body {expr 2} -result 2}}
set failing {b.test {test b-1 {one that fails} -body {expr 1} -result 2
test b-2 {} -constraints knownBug -body {expr 1} -result 1}}

test runner-1.1 {totals over every file} -body {
    make_tree $passing
    run_tree
} -result {0 {2 passed, 0 failed}}

test runner-1.2 {a failure is counted and fails the run, a skip is shown} -body {
    make_tree [concat $passing $failing]
    run_tree
} -result {1 {2 passed, 1 failed, 1 skipped}}

test runner-1.3 {a listed miss still counts but passes the run} -body {
    make_tree [concat $passing $failing] {b.test b-1 "the reason"}
    run_tree
} -result {0 {2 passed, 1 failed, 1 skipped}}

test runner-1.4 {a miss listed for another file does not cover it} -body {
    make_tree [concat $passing $failing] {a.test b-1 "the reason"}
    run_tree
} -result {1 {2 passed, 1 failed, 1 skipped}}

test runner-1.5 {a file that fails to load fails the run} -body {
    make_tree [concat $passing {c.test {error "cannot load"}}]
    run_tree
} -result {1 {2 passed, 1 failed}}

test runner-1.6 {a file that exits early fails the run} -body {
    make_tree [concat $passing {c.test {test c-1 {} -body {expr 1} -result 1
exit 0}}]
    run_tree
} -result {1 {2 passed, 1 failed}}

test runner-1.8 {a file that fails after its totals counts them and fails the run} -body {
    make_tree [concat $passing {c.test {test c-1 {} -body {expr 1} -result 1
cleanupTests
exit 3}}]
    run_tree
} -result {1 {3 passed, 1 failed}}

test runner-1.7 {a garbled miss list fails the run} -body {
    make_tree $passing {a.test a-1}
    lindex [run_tree] 0
} -result 1

cleanupTests

# minutes each testbench run took, from its run folder's file times: from the deck written by
# signoff to the last file that the run or its measurement wrote
# usage: tclsh doc/gen/bench_times.tcl BUILD_SIGNOFF_DIR CONFIG...

lassign $argv root
set configs [lrange $argv 1 end]
if {![llength $configs]} {
    puts stderr "usage: tclsh doc/gen/bench_times.tcl BUILD_SIGNOFF_DIR CONFIG..."
    exit 1
}

set total 0.0
puts "| configuration | testbench | runs | minutes |"
puts "|---|---|---|---|"
foreach config $configs {
    set spec [file join $root $config spec]
    if {![file isdirectory $spec]} {
        puts stderr "no run folder $spec"
        exit 1
    }
    foreach bench [lsort [glob -nocomplain -type d -directory $spec *]] {
        set minutes 0.0
        set runs 0
        foreach run [glob -nocomplain -type d -directory $bench *] {
            set deck [file join $run run.sp]
            if {![file exists $deck]} {
                continue
            }
            set start [file mtime $deck]
            set end $start
            foreach file [glob -nocomplain -type f -directory $run *] {
                set end [expr {max($end, [file mtime $file])}]
            }
            set minutes [expr {$minutes + ($end - $start) / 60.0}]
            incr runs
        }
        if {$runs} {
            puts [format "| %s | %s | %d | %.1f |" $config [file tail $bench] $runs $minutes]
            set total [expr {$total + $minutes}]
        }
    }
}
puts [format "| all | | | %.1f |" $total]

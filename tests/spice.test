source [file join [file dirname [info script]] cases support.tcl]
source [file join $support::root model spice.tcl]

# a stand-in for ngspice on PATH: SCRIPT is its shell body, run in the deck's folder
set bin [support::path bin]
file mkdir $bin
proc fake_ngspice {script} {
    set path [file join $::bin ngspice]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$script"
    close $channel
    file attributes $path -permissions 0755
}
set saved_path $::env(PATH)
set ::env(PATH) "$bin:$saved_path"
set ::env(SIGNOFF_HEADER) [support::path header.spice]
set ::env(SIGNOFF_NETLIST) [support::path cells.spice]

test spice-1.1 {a run writes the deck and .spiceinit in its folder and returns the log} -body {
    fake_ngspice {echo "ran $2 in $(basename "$PWD")"; test -f .spiceinit && echo init}
    set text [spice::run [support::path one] deck {* body}]
    set deck [spice::read_file [support::path one/deck.sp]]
    list [string trim $text] [regexp -line {^\.include .*header\.spice$} $deck] \
        [regexp -line {^\* body$} $deck]
} -result [list "ran deck.sp in one\ninit" 1 1]

test spice-1.2 {a non-zero exit fails} -body {
    fake_ngspice {echo half; exit 1}
    spice::run [support::path two] deck {}
} -returnCodes error -match glob -result {ngspice failed on *deck.sp*}

test spice-1.3 {an error line in the log fails even with a zero exit} -body {
    fake_ngspice {echo "Error: unknown subckt"}
    spice::run [support::path three] deck {}
} -returnCodes error -result "ngspice reported 'Error: unknown subckt' in [support::path three/deck.log]"

test spice-2.1 {a started run goes on while the caller works, and finish waits for it} -body {
    fake_ngspice {while [ ! -f go ]; do sleep 0.05; done; echo done}
    set job [spice::start [support::path four] deck {}]
    # the run cannot end before the caller writes go
    close [open [support::path four/go] w]
    string trim [spice::finish $job]
} -result done

test spice-2.2 {stop ends a started run} -body {
    fake_ngspice {while true; do sleep 0.05; done}
    set job [spice::start [support::path five] deck {}]
    set id [pid [dict get $job pipe]]
    spice::stop $job
    catch {exec kill -0 $id}
} -result 1

set ::env(PATH) $saved_path
cleanupTests

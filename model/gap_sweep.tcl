set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here spice.tcl]
source [file join $here polyfit.tcl]
source [file join $here fit_switch.tcl]

# wide and narrow widths at the drawn sum of 2.75 um, the drawn pair first; 0.42 um is the
# narrowest device that can be drawn, and the kit has no nfet_01v8 model under 0.36 um
set ratios {2.0 0.75 1.375 1.375 2.25 0.5 2.33 0.42}
set codes {00 0 0 01 0 1 10 1 0 11 1 1}

set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/gap_sweep"}]
set csv [expr {[llength $argv] ? [lindex $argv 0] : [file join $root doc runs gap_sweep.csv]}]
file mkdir $dir [file dirname $csv]

# a copy of the switch at other widths, under its own name so it sits beside the cell
proc switch_copy {dir wide narrow} {
    set text [spice::read_file [file join $::root build xschem bq_swsplit.spice]]
    set name [string map {. p} "bq_swsplit_w${wide}_n$narrow"]
    set count 0
    incr count [regsub {\.subckt bq_swsplit } $text ".subckt $name " text]
    incr count [regsub {(XMwide [^\n]* W=)2 nf=2} $text "\\1$wide nf=2" text]
    incr count [regsub {(XMnarrow [^\n]* W=)0\.75 nf=1} $text "\\1$narrow nf=1" text]
    if {$count != 3} {
        error "bq_swsplit.spice does not read as the drawn 2/0.75 um pair"
    }
    set path [file normalize [file join $dir $name.spice]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return [list $name $path]
}

proc run_one {dir name variant cell gap1 gap0 include} {
    set one [list $variant $cell $gap1 $gap0]
    set body [swfit::body $one [list $cell $cell]]
    if {$include ne ""} {
        set body ".include $include\n$body"
    }
    set text [spice::run $dir $name $body]
    return [spice::figures $text [swfit::names $one]]
}

proc rows {label wide narrow code figures variant} {
    lassign [swfit::charges $figures $variant c1 5] us qs
    set xs {}
    set ys {}
    foreach {x y} [swfit::differential $us $qs] {
        lappend xs $x
        lappend ys $y
    }
    lassign [polyfit::fit $xs $ys 3] d0 d1 d2 d3
    set gap [dict get $figures gap_${variant}_ns]
    set result {}
    foreach u $us q $qs {
        lappend result [format "%s,%s,%s,%s,%.4f,%.5f,%.5f,%.5f,%.5f" \
            $label $wide $narrow $code $gap $u $q $d1 $d3]
    }
    return $result
}

set lines {}
if {[catch {
    foreach {wide narrow} $ratios {
        set label "$wide/$narrow"
        if {$wide == 2.0 && $narrow == 0.75} {
            set cell bq_swsplit
            set include ""
        } else {
            lassign [switch_copy $dir $wide $narrow] cell include
        }
        foreach {code gap1 gap0} $codes {
            set tag [string map {. p / _} "r${label}_g$code"]
            set figures [run_one $dir $tag g$code $cell $gap1 $gap0 $include]
            lappend lines {*}[rows $label $wide $narrow $code $figures g$code]
            puts "done $label code $code"
        }
    }
    set figures [run_one $dir single single bq_swsingle 1 1 ""]
    lappend lines {*}[rows single 0 2.75 11 $figures single]
} message]} {
    puts stderr "gap_sweep: $message"
    exit 1
}

set commit [string trim [exec git -C $root rev-parse --short HEAD]]
set channel [open $csv w]
puts $channel "# made by make sweep (model/gap_sweep.tcl) on commit $commit, corner $env(SIGNOFF_CORNER), schematic switches"
puts $channel "# q_fc: C1 side's bottom-node charge error at u_v; dq_b1, dq_b3: linear and cubic terms of qp(u) - qn(-u)"
puts $channel "ratio,wide_um,narrow_um,code,gap_ns,u_v,q_fc,dq_b1_fc_per_v,dq_b3_fc_per_v3"
puts $channel [join $lines \n]
close $channel
puts "rows = [llength $lines]"

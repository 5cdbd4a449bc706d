source [file join [file dirname [info script]] cases support.tcl]
source [file join $support::root doc gen compare.tcl]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc integrator {block count} {
    set text ".subckt $block vss vcmi p1w p1n\n"
    for {set i 0} {$i < $count} {incr i} {
        append text "X1$i vcmi p1w b$i vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58\n"
        append text "X2$i vcmi p1n b$i vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175\n"
    }
    append text "Cw1 b0 p1w 7.7e-16\nX9 vgp p2e b0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1\n.ends $block\n"
}

set config {include = "signoff/bluquad.limits.toml"

# drawn
[[cell]]
name = "bq_clkgen"
schematic = "build/xschem/bq_clkgen.spice"
extracted = "build/extracted/bq_clkgen_merged.spice"

[[cell]]
name = "bq_int1"
schematic = ["spice/bq_int1.spice", "spice/bq_sc1.spice", "build/xschem/bq_ota.spice", "build/xschem/bq_cmfb.spice", "build/xschem/bq_swsplit.spice"]
extracted = "build/extracted/bq_int1_merged.spice"

# drawn too
[[cell]]
name = "bq_int2"
schematic = ["spice/bq_int2.spice", "spice/bq_sc2.spice", "build/xschem/bq_ota.spice", "build/xschem/bq_cmfb.spice", "build/xschem/bq_swsplit.spice"]
extracted = "build/extracted/bq_int2_merged.spice"

[[bench]]
name = "hd3"
deck = "benches/hd3.sp"
}

proc run_folder {name text} {
    set run [support::path $name]
    file mkdir [file join $run spec]
    set channel [open [file join $run spec values.csv] w]
    puts -nonewline $channel $text
    close $channel
    return $run
}

set header "row,where,value,unit,netlist\n"

test compare-1.1 {the four wide devices move to p1n, wiring and other gates stay} -body {
    set text [compare::single_int [integrator bq_int2 4] bq_int2]
    list [regexp -all -line {vcmi p1n b\d vss sky130_fd_pr__nfet_01v8 w=(2|0\.75) } $text] \
        [regexp -all {p1w} $text] [regexp -all -line {^X9 vgp p2e} $text]
} -result {8 2 1}

test compare-1.2 {a netlist with three wide devices fails} -body {
    failure {compare::single_int [integrator bq_int1 3] bq_int1}
} -match glob -result {extracted bq_int1: expected 4 matches of *, found 3}

test compare-1.6 {wide devices of another width fail} -body {
    failure {compare::single_int [string map {w=2 w=4} [integrator bq_int1 4]] bq_int1}
} -match glob -result {extracted bq_int1: expected 4 matches of *, found 0}

test compare-1.7 {both integrators point at their copies, other cells stay, benches go} -body {
    set text [compare::cells $config {bq_int1 {extracted run/bq_int1_merged.spice sc run/bq_sc1.spice}
        bq_int2 {extracted run/bq_int2_merged.spice sc run/bq_sc2.spice}}]
    list [regexp -all -line {^extracted = "run/(bq_int\d)_merged\.spice"$} $text] \
        [regexp -all {"run/bq_sc\d\.spice"} $text] [regexp -all {bq_swsingle} $text] \
        [regexp -all {bq_swsplit} $text] [regexp -all {bq_clkgen_merged} $text] \
        [regexp -all {\[\[bench\]\]|# drawn} $text]
} -result {2 2 2 0 1 0}

test compare-1.8 {the split variant keeps the schematics} -body {
    set text [compare::cells $config {bq_int1 {extracted a.spice} bq_int2 {extracted b.spice}}]
    list [regexp -all -line {^extracted = "(a|b)\.spice"$} $text] [regexp -all {bq_swsplit} $text]
} -result {2 2}

test compare-1.9 {an integrator missing from the configuration fails} -body {
    failure {compare::cells $config {bq_int3 {extracted c.spice}}}
} -result {no [[cell]] named bq_int3 in the sign-off configuration}

test compare-1.3 {every bq_swsplit instance of a network becomes bq_swsingle} -body {
    set text "Xb3p b3p vcmi p1w p1n vss bq_swsplit\nXb3n b3n vcmi p1w p1n vss bq_swsplit\n"
    append text "Xb6p b6p vcmi p1w p1n vss bq_swsplit\nXb6n b6n vcmi p1w p1n vss bq_swsplit\n"
    regexp -all {bq_swsingle} [compare::single_sc $text bq_sc2]
} -result 4

test compare-1.4 {the deck's own reltol is replaced, or one is added before .tran} -body {
    set own [compare::tolerance "vmark mark 0 1\n.option reltol=1e-4\n.tran 62.5n 21u\n" hd3]
    set none [compare::tolerance "vmark mark 0 1\n.tran 62.5n 21u\n" hd3]
    list $own $none
} -result [list "vmark mark 0 1\n.options reltol=1e-5\n.tran 62.5n 21u\n" \
                "vmark mark 0 1\n.options reltol=1e-5\n.tran 62.5n 21u\n"]

test compare-1.5 {a deck without a transient fails} -body {
    failure {compare::tolerance "vmark mark 0 1\n" hd3}
} -match glob -result {hd3: expected 1 matches of *, found 0}

test compare-2.1 {a row of the record takes the tt figures in column order} -body {
    set run [run_folder split [string cat $header \
        "hd3,tt,-90.7,dBc,schematic\nsettle_int2,tt,0.002,%,schematic\n" \
        "settle_int1,tt,0.001,%,schematic\nhd3_level,tt,0.8196,V,schematic\nhd3,ss_cold,-63,dBc,schematic\n"]]
    compare::row split $run
} -result {split,0.001,0.002,-90.7,0.8196}

test compare-2.2 {a missing figure fails} -body {
    set run [run_folder single [string cat $header "hd3,tt,-90.4,dBc,schematic\n"]]
    failure {compare::row single $run}
} -match glob -result {*values.csv: no settle_int1 at tt}

test compare-2.3 {a run with no values.csv fails} -body {
    failure {compare::row single [support::path none]}
} -match glob -result {missing input: */none/spec/values.csv}

test compare-2.4 {a figure that is not a number fails} -body {
    set run [run_folder garbled [string cat $header "settle_int1,tt,,%,schematic\n"]]
    failure {compare::row single $run}
} -match glob -result {*values.csv: row settle_int1 has no number ('')}

cleanupTests

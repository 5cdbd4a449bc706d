source [file join [file dirname [info script]] cases support.tcl]
source [file join $support::root layout wiring.tcl]

# figures of the budget rows by quantity
proc rows {path} {
    set result {}
    foreach row [wiring::budgets [wiring::capacitances $path]] {
        lassign $row quantity value limit
        dict set result $quantity [list [format %.2f $value] $limit]
    }
    return $result
}

proc row {path quantity} {
    set all [rows $path]
    if {![dict exists $all $quantity]} {return "no row $quantity"}
    return [dict get $all $quantity]
}

# the example case with some capacitor lines replaced
proc edited {name changes} {
    set channel [open [support::case wiring.spice]]
    set text [read $channel]
    close $channel
    foreach {from to} $changes {
        if {[string first $from $text] < 0} {error "no line $from in the case"}
    }
    return [support::write_file $name [string map $changes $text]]
}

proc run_wiring {args} {
    set output [support::path stdout.txt]
    set errors [support::path stderr.txt]
    set code 0
    try {
        exec [info nameofexecutable] [file join $support::root layout wiring.tcl] {*}$args > $output 2> $errors
    } trap CHILDSTATUS {message options} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    set result [list $code]
    foreach file [list $output $errors] {
        set channel [open $file]
        lappend result [string trim [read $channel]]
        close $channel
    }
    return $result
}

set case [support::case wiring.spice]

test wiring-1.1 {a summing node's wiring outside CA leaves out the plate across CA, with either unit} -body {
    list [row $case "vgp outside CA"] [row $case "vgn outside CA"] [row $case "vgp across CA"]
} -result {{50.30 100} {50.30 100} {240.00 {}}}

test wiring-1.2 {an output counts everything, across CA included} -body {
    list [row $case "outp total"] [row $case "outp outside CA"]
} -result {{360.00 300} {120.00 {}}}

test wiring-1.2b {an output's wires leave out the array's bottom plates and the devices' own share} -body {
    row $case "outp wires outside the array and devices"
} -result {-131.48 100}

test wiring-1.3 {a clock line's wiring sums every capacitor on it} -body {
    list [row $case "p1 wiring"] [row $case "p2 wiring"] [row $case "p2e wiring"]
} -result {{42.60 65} {63.00 60} {10.60 {}}}

test wiring-1.4 {clock coupling: a net's sum over the clock lines, and the total over every net but a supply} -body {
    list [row $case "clocks to a1p"] [row $case "clocks to vcm"] [row $case "clocks to every net but a supply"]
} -result {{2.50 3} {2.40 3} {11.90 30}}

test wiring-2.1 {p against n is p minus n, its limit 2% of the smaller or 2 fF} -body {
    list [row $case "xota_fn 160.0 against xota_fp 150.0"] [row $case "xota_pn 400.0 against xota_pp 400.0"]
} -result {{10.00 3.00} {0.00 8.00}}

test wiring-2.2 {a swapped pair turns the difference round} -body {
    set path [edited swapped.spice {{xota_fn vss 160f} {xota_fn vss 150f} {xota_fp vss 150f} {xota_fp vss 160f}}]
    row $path "xota_fn 150.0 against xota_fp 160.0"
} -result {-10.00 3.00}

test wiring-2.3 {the worst p1/p1b and p2/p2b imbalance is picked by size, whatever the order of the lines} -body {
    set first [list [lindex [row $case "p1 against p1b, worst net a1p"] 0] \
        [lindex [row $case "p2 against p2b, worst net vcmi"] 0]]
    # vcm's p1 coupling now outweighs a1p's imbalance, and vcmi's p2b line comes first
    set path [edited reordered.spice {{Cw29 vcm p1 1.2f} {Cw29 vcm p1 2.2f}
        {Cw25 a1p p1 0.5f} {Cw32 vcmi p2b 3.5f} {Cw32 vcmi p2b 3.5f} {Cw25 a1p p1 0.5f}}]
    list $first [lindex [row $path "p1 against p1b, worst net vcm"] 0] \
        [lindex [row $path "p2 against p2b, worst net vcmi"] 0]
} -result {{-1.50 -3.50} 2.20 -3.50}

test wiring-3.1 {a missing netlist fails} -body {
    support::failure {wiring::capacitances [support::path none.spice]}
} -match glob -result {cannot read *none.spice}

test wiring-3.2 {a garbled value fails} -body {
    set path [edited garbled.spice {{Cw8 outp outn 20f} {Cw8 outp outn 2x0f}}]
    support::failure {wiring::capacitances $path}
} -result {line 13: capacitance is not a number: '2x0'}

test wiring-3.3 {a capacitor without a value fails} -body {
    set path [edited short.spice {{Cw8 outp outn 20f} {Cw8 outp outn}}]
    support::failure {wiring::capacitances $path}
} -result {line 13: capacitor without a value: Cw8 outp outn}

test wiring-3.4 {a netlist without capacitors fails} -body {
    set path [support::write_file empty.spice "* nothing\n.subckt bq_int1 a b\n.ends\n"]
    support::failure {wiring::capacitances $path}
} -match glob -result {no capacitors in *}

test wiring-3.5 {a net that the budgets need and the netlist lacks fails} -body {
    set path [edited missing.spice {{Cw24 xcmfb_sq vss 11f} {}}]
    support::failure {wiring::budgets [wiring::capacitances $path]}
} -result {no net xcmfb_sq in the extraction}

test wiring-4.1 {command on the example case prints every row} -body {
    lassign [run_wiring $case] code output message
    list $code [llength [split $output \n]] [lindex [split $output \n] 1] $message
} -result [list 0 55 "vgp outside CA                                           50.30 fF  100    met" {}]

test wiring-4.2 {command fails on a garbled netlist and prints no row} -body {
    lassign [run_wiring [edited garbled.spice {{Cw8 outp outn 20f} {Cw8 outp outn 2x0f}}]] code output message
    list $code $output $message
} -result {1 {} {wiring.tcl: line 13: capacitance is not a number: '2x0'}}

test wiring-4.3 {the second integrator's nets are asked for by name, and an unknown block fails} -body {
    lassign [run_wiring $case bq_int2] code output message
    lassign [run_wiring $case bq_int3] code3 output3 message3
    list $code $message $code3 $message3
} -result {1 {wiring.tcl: no net xsc_b3p in the extraction} 1 {wiring.tcl: no nets known for bq_int3}}

cleanupTests

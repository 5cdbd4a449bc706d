source [file join [file dirname [info script]] .. meas measlib.tcl]

# net names of bq_int1 in Magic's flat extraction, and the plan's wiring budgets (fF)
namespace eval wiring {
    variable clocks {p1 p1b p1w p1n p2 p2b p2e rst rstb}
    variable supplies {vdda vss}
    variable integrating CA
    # each summing node or output, and the plate across the integrating capacitor from it
    variable summing {vgp outn vgn outp}
    variable outputs {outp vgn outn vgp}
    variable pairs {
        vgp vgn  outp outn  xsc_b1p xsc_b1n  a1p xsc_a1n  xsc_b4p xsc_b4n  a4p xsc_a4n
        xota_fn xota_fp  xota_pn xota_pp  xcmfb_sn xcmfb_sp  xcmfb_sm xcmfb_sq
    }
    # capacitor plates, bias and reference nets
    variable guarded {
        vgp vgn outp outn a1p xsc_a1n xsc_b1p xsc_b1n a4p xsc_a4n xsc_b4p xsc_b4n
        xcmfb_sp xcmfb_sn xcmfb_sq xcmfb_sm cmc vbp vbpc vbnc vbn vcm vcmi
    }
    # what each output carries inside its devices and the array, from Magic's extraction of each
    # part drawn alone: 3.77 fF from every integrating unit's bottom plate to the substrate, 161 fF
    # in the output cascodes MPCP and MCP, and in bq_int2 16.6 fF in C6's top-plate gates
    variable output_devices [expr {24 * 3.77 + 161}]
    variable clock_wiring {p2 60 p1 65 p1b 65}
    variable summing_limit 100
    variable output_limit 300
    variable output_wire_limit 100
    variable guarded_limit 3
    variable clock_total_limit 30
    variable balance_limit 1
}

# the second integrator's nets in place of the first's
proc wiring::second {} {
    variable integrating CB
    variable pairs {
        vgp vgn  outp outn  xsc_b3p xsc_b3n  a3p xsc_a3n  xsc_b6p xsc_b6n  a6p xsc_a6n
        xota_fn xota_fp  xota_pn xota_pp  xcmfb_sn xcmfb_sp  xcmfb_sm xcmfb_sq
    }
    variable guarded {
        vgp vgn outp outn a3p xsc_a3n xsc_b3p xsc_b3n a6p xsc_a6n xsc_b6p xsc_b6n
        xcmfb_sp xcmfb_sn xcmfb_sq xcmfb_sm cmc vbp vbpc vbnc vbn vcm vcmi
    }
    variable output_devices [expr {18 * 3.77 + 161 + 16.6}]
}

# capacitance in fF between each two nets, keyed by the sorted pair
proc wiring::capacitances {path} {
    if {![file isfile $path] || ![file readable $path]} {
        meas::fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set scale {f 1e-15 p 1e-12 n 1e-9 a 1e-18 u 1e-6}
    set caps [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^c} [lindex $fields 0]] || [string match *=* $line]} continue
        if {[llength $fields] < 4} {meas::fail "line $number: capacitor without a value: $line"}
        lassign $fields name a b value
        set unit 1.0
        if {[regexp -nocase {^(.*[0-9.])([fpnau])$} $value -> value suffix]} {
            set unit [dict get $scale [string tolower $suffix]]
        }
        set farad [expr {[meas::number $value "line $number: capacitance"] * $unit}]
        if {$farad < 0 || $farad > 1e-9} {meas::fail "line $number: capacitance $farad F is out of range"}
        if {$a eq $b} continue
        set key [lsort [list $a $b]]
        dict set caps $key [expr {([dict exists $caps $key] ? [dict get $caps $key] : 0.0) + $farad * 1e15}]
    }
    if {![dict size $caps]} {meas::fail "no capacitors in $path"}
    return $caps
}

proc wiring::nets {caps} {
    return [lsort -unique [concat {*}[dict keys $caps]]]
}

proc wiring::between {caps a b} {
    set key [lsort [list $a $b]]
    return [expr {[dict exists $caps $key] ? [dict get $caps $key] : 0.0}]
}

proc wiring::total {caps net} {
    set sum 0.0
    dict for {key value} $caps {
        if {$net in $key} {set sum [expr {$sum + $value}]}
    }
    return $sum
}

# wiring between a net and every clock line
proc wiring::to_clocks {caps net {only {}}} {
    variable clocks
    set sum 0.0
    foreach clock [expr {[llength $only] ? $only : $clocks}] {
        set sum [expr {$sum + [between $caps $net $clock]}]
    }
    return $sum
}

# rows {quantity value limit} of every budget; a limit of "" is a figure without one
proc wiring::budgets {caps} {
    variable clocks
    variable supplies
    variable summing
    variable outputs
    variable pairs
    variable guarded
    variable clock_wiring
    variable summing_limit
    variable output_limit
    variable output_wire_limit
    variable output_devices
    variable integrating
    variable guarded_limit
    variable clock_total_limit
    variable balance_limit

    set present [nets $caps]
    foreach net [concat $clocks $supplies $summing $pairs $guarded] {
        if {$net ni $present} {meas::fail "no net $net in the extraction"}
    }
    set rows {}

    foreach {net across} $summing {
        set ca [between $caps $net $across]
        lappend rows [list "$net across $integrating" $ca ""]
        lappend rows [list "$net outside $integrating" [expr {[total $caps $net] - $ca}] $summing_limit]
    }
    foreach {net across} $outputs {
        set all [total $caps $net]
        set outside [expr {$all - [between $caps $net $across]}]
        lappend rows [list "$net total" $all $output_limit]
        lappend rows [list "$net outside $integrating" $outside ""]
        lappend rows [list "$net wires outside the array and devices" [expr {$outside - $output_devices}] \
            $output_wire_limit]
    }

    # p against n: 2% of the smaller, or 2 fF where that is larger
    foreach {p n} $pairs {
        set cp [total $caps $p]
        set cn [total $caps $n]
        lappend rows [list [format "%s %.1f against %s %.1f" $p $cp $n $cn] [expr {$cp - $cn}] \
            [format %.2f [expr {max(0.02 * min($cp, $cn), 2.0)}]]]
    }

    # clock lines against every other net but a supply
    set all 0.0
    foreach net $present {
        if {$net in $clocks || $net in $supplies} continue
        set coupled [to_clocks $caps $net]
        set all [expr {$all + $coupled}]
        if {$net in $guarded} {lappend rows [list "clocks to $net" $coupled $guarded_limit]}
    }
    lappend rows [list "clocks to every net but a supply" $all $clock_total_limit]
    foreach {a b} {p1 p1b p2 p2b} {
        set worst {}
        foreach net $present {
            if {$net in $clocks || $net in $supplies} continue
            set imbalance [expr {[between $caps $net $a] - [between $caps $net $b]}]
            if {![llength $worst] || abs($imbalance) > abs([lindex $worst 1])} {
                set worst [list $net $imbalance]
            }
        }
        lappend rows [list "$a against $b, worst net [lindex $worst 0]" [lindex $worst 1] $balance_limit]
    }
    foreach clock $clocks {
        set limit [expr {[dict exists $clock_wiring $clock] ? [dict get $clock_wiring $clock] : ""}]
        lappend rows [list "$clock wiring" [total $caps $clock] $limit]
    }
    return $rows
}

proc wiring::status {value limit} {
    if {$limit eq ""} {return ""}
    return [expr {abs($value) <= $limit ? "met" : "missed"}]
}

# the tests source this file for its procedures alone
if {[file normalize [info script]] ne [file normalize $::argv0]} return

meas::run "EXTRACTED_NETLIST \[bq_int1|bq_int2\]" {1 2} {
    switch -- [lindex $argv 1] {
        "" - bq_int1 {}
        bq_int2 {wiring::second}
        default {meas::fail "no nets known for [lindex $argv 1]"}
    }
    foreach row [wiring::budgets [wiring::capacitances [lindex $argv 0]]] {
        lassign $row quantity value limit
        lappend meas::output [format "%-52s %9.2f fF  %-6s %s" $quantity $value \
            [expr {$limit eq "" ? "" : "$limit"}] [wiring::status $value $limit]]
    }
}

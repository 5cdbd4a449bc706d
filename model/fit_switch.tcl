package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] hold.tcl]

namespace eval swfit {
    variable period 62.5e-9
    variable ramp 1e-6
    variable start 1.105e-6
    variable warmup 3
    variable step_at 47e-9

    # capacitor, units, top-plate nmos and pmos, shorting nmos and pmos, vcm nmos and pmos
    variable branches {
        c1 5 12 72 8 16 0 0
        c4 5 6 36 8 16 4 8
        c3 10 12 72 16 32 8 16
        c6 10 12 72 16 32 8 16
    }

    # variant, switch cell, gap1, gap0
    variable variants {
        g00 bq_swsplit 0 0
        g01 bq_swsplit 0 1
        g10 bq_swsplit 1 0
        g11 bq_swsplit 1 1
        single bq_swsingle 1 1
    }

    # the gap code that every filter testbench runs, whose C1 error goes to the model as a table
    variable model_variant g11

    # sky130 nfet_01v8 near 27 C for the hand estimate of a switch's charge: oxide capacitance
    # (4.15 nm) and a threshold with the body at vss and the source at vcmi
    variable cox_ff_um2 8.3
    variable vt 0.45

    # clock wiring: the clocks bench's loads less the gates of these eight branches, which the
    # deck holds itself (p1w 39, p1n 15, p1 77, p1b 463, p2 88, p2b 140, p2e 39 fF at tt)
    variable clock_loads {
        p1 0.157p p1b 0.183p p1w 0.114p p1n 0.101p p2 0.151p p2b 0.419p p2e 0.070p
        rst 0.111p rstb 0.098p
    }
}

# side deviations u in V, in the order they are applied; steps of 7 over 17 levels
# make neighbours far apart, so a memory of the last level shows up as misfit
proc swfit::levels {} {
    set count 17
    set result {}
    for {set j 0} {$j < $count} {incr j} {
        set index [expr {(7 * $j) % $count}]
        lappend result [expr {-0.25 + 0.5 * $index / ($count - 1)}]
    }
    return $result
}

proc swfit::fet {name d g s b model w l} {
    set ad [format %.6g [expr {$w * 0.29}]]
    set pd [format %.6g [expr {2 * ($w + 0.29)}]]
    return "X$name $d $g $s $b sky130_fd_pr__$model L=$l W=$w ad=$ad as=$ad pd=$pd ps=$pd"
}

# piecewise-linear level of one side: 0 through the warm-up, then each level from the
# middle of the phase 2 before its sample
proc swfit::pwl {sign} {
    variable period
    variable start
    variable warmup
    variable step_at
    set points {0 0}
    set last 0.0
    set j 0
    foreach u [levels] {
        set t [expr {$start + ($warmup + $j - 1) * $period + $step_at}]
        set value [expr {$sign * $u}]
        lappend points [format %.5g $t] $last [format %.5g [expr {$t + 200e-12}]] $value
        set last $value
        incr j
    }
    return "pwl([join $points])"
}

# one deck body with a clock generator, bias and the eight branches for each variant;
# switch maps a switch cell name to the subcircuit that stands in for it
proc swfit::body {variants {switch {}} {tmax 0.1e-9}} {
    variable branches
    variable clock_loads
    variable period
    variable start
    variable warmup
    variable ramp
    set lines {}
    set saves {}
    set stop [expr {$start + ($warmup + [llength [levels]]) * $period - 25e-9}]

    lappend lines "vdd vdd 0 {vdd}" "vclk clksrc 0 pulse(0 {vdd} [format %g $start] 0.2n 0.2n 31.05n 62.5n)"
    set release [format %.5g [expr {$start + 15e-9}]]
    lappend lines "vrst rstsrc 0 pwl(0 0 $release 0 [format %.5g [expr {$release + 0.2e-9}]] {vdd})"
    lappend lines "vup up 0 [pwl 1]" "vun un 0 [pwl -1]"
    lappend lines "* unit capacitance from a 1 V/us ramp"
    lappend lines "vramp ramp 0 pwl(0 0 2u 2)" "XCunit ramp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10"
    lappend saves vdd i(vramp)

    foreach {v cell gap1 gap0} $variants {
        if {[dict exists $switch $cell]} {
            set cell [dict get $switch $cell]
        }
        lappend lines "" "* variant $v"
        # the supplies rise from zero in 1 us, as in the startup testbench, because the bias's
        # Vgs/R loop also holds still with vbclk near 1.16 V, where an operating point at full
        # supply can land and the gaps collapse
        set supply "pwl(0 0 [format %g $ramp] {vdd})"
        lappend lines "vsa_$v sa_$v 0 $supply" "rsa_$v sa_$v vdda_$v 1"
        lappend lines "vsd_$v sd_$v 0 $supply" "rsd_$v sd_$v vddd_$v 1"
        lappend lines "xbias_$v vdda_$v 0 vbp_$v vbpc_$v vbnc_$v vbn_$v vbclk_$v vcm_$v vcmi_$v bq_bias"
        lappend lines "cwvcm_$v vcm_$v 0 30f" "cwvcmi_$v vcmi_$v 0 30f"
        lappend lines "rclk_$v clksrc clk_$v 100" "rrst_$v rstsrc rstn_$v 100"
        lappend lines "vgap1_$v gap1s_$v 0 [expr {$gap1 ? "{vdd}" : 0}]" "rgap1_$v gap1s_$v gap1_$v 1k"
        lappend lines "vgap0_$v gap0s_$v 0 [expr {$gap0 ? "{vdd}" : 0}]" "rgap0_$v gap0s_$v gap0_$v 1k"
        set phases {p1 p1b p1w p1n p2 p2b p2e rst rstb}
        lappend lines "xclk_$v vddd_$v 0 clk_$v rstn_$v gap1_$v gap0_$v vbclk_$v [join [lmap p $phases {set p ${p}_$v}]] bq_clkgen"
        foreach {line load} $clock_loads {
            lappend lines "cl${line}_$v ${line}_$v 0 $load"
        }
        lappend saves p1_$v p1b_$v p1w_$v p1n_$v p2e_$v vcm_$v vcmi_$v

        # ideal virtual grounds at vcmi
        lappend lines "evgp_$v vgp_$v 0 vcmi_$v 0 1" "evgn_$v vgn_$v 0 vcmi_$v 0 1"

        foreach {c units wt wtb ws wsb wq wqb} $branches {
            # drives: the input through 250 ohm with 2 pF, an OTA output as 100 ohm with 1 pF
            foreach s {p n} {
                set a a${c}${s}_$v
                set b b${c}${s}_$v
                set in in${c}${s}_$v
                if {$c eq "c1"} {
                    lappend lines "vo${c}${s}_$v y${c}${s}_$v u$s 0.9"
                    lappend lines "r${c}${s}_$v y${c}${s}_$v $in 250" "c${c}${s}_$v $in 0 2p"
                } else {
                    lappend lines "e${c}${s}_$v x${c}${s}_$v 0 vcm_$v 0 1"
                    lappend lines "e${c}${s}u_$v y${c}${s}_$v x${c}${s}_$v u$s 0 1"
                    lappend lines "r${c}${s}_$v y${c}${s}_$v $in 100" "c${c}${s}_$v $in 0 1p"
                }
                lappend lines [fet t${c}${s}_$v $in p1_$v $a 0 nfet_01v8_lvt $wt 0.15]
                lappend lines [fet t${c}${s}b_$v $in p1b_$v $a vdda_$v pfet_01v8_lvt $wtb 0.35]
                for {set k 1} {$k <= $units} {incr k} {
                    lappend lines "XC${c}${s}_${k}_$v $b $a sky130_fd_pr__cap_mim_m3_1 W=10 L=10"
                }
                lappend lines "Xb${c}${s}_$v $b vcmi_$v p1w_$v p1n_$v 0 $cell"
                if {$wq > 0} {
                    lappend lines [fet q${c}${s}_$v $a p2_$v vcm_$v 0 nfet_01v8_lvt $wq 0.15]
                    lappend lines [fet q${c}${s}b_$v $a p2b_$v vcm_$v vdda_$v pfet_01v8_lvt $wqb 0.35]
                }
                lappend lines [fet g${c}${s}_$v $b p2e_$v vg${s}_$v 0 nfet_01v8 4 0.15]
                lappend lines "cwa${c}${s}_$v $a 0 60f" "cwb${c}${s}_$v $b 0 10f"
                lappend saves $a $b
            }
            lappend lines [fet s${c}_$v a${c}p_$v p2_$v a${c}n_$v 0 nfet_01v8_lvt $ws 0.15]
            lappend lines [fet s${c}b_$v a${c}p_$v p2b_$v a${c}n_$v vdda_$v pfet_01v8_lvt $wsb 0.35]
        }
    }

    lappend lines "" ".control" "set num_threads=1" "save [join $saves]" "option method=gear"
    lappend lines "tran 20p [format %.5g $stop] 0 [format %g $tmax]"
    lappend lines "let vh = v(vdd)\[0\] / 2" "let bad = 0"
    lappend lines "let cu = 0" "meas tran cu avg i(vramp) from=200n to=1000n"
    lappend lines "let cunit = -cu * 1e6" "echo \"cunit_pf = \$&cunit\""

    set count [llength [levels]]
    foreach {v cell gap1 gap0} $variants {
        # gap and phase-2 length in the last period
        set td [format %.5g [expr {$start + ($warmup + $count - 2) * $period}]]
        foreach {name node edge} {tw p1w fall tn p1n fall tr p2e rise} {
            lappend lines "let $name = 0" "meas tran $name when v(${node}_$v)=\$&vh $edge=1 td=$td"
        }
        lappend lines "let tf = 0" "meas tran tf when v(p2e_$v)=\$&vh fall=1 td=\$&tr"
        lappend lines "if tw = 0 or tn = 0 or tr = 0 or tf = 0" "let bad = bad + 1" "end"
        lappend lines "let x = (tn - tw) * 1e9" "echo \"gap_${v}_ns = \$&x\""
        lappend lines "let x = (tf - tr) * 1e9" "echo \"t2_${v}_ns = \$&x\""

        # each level read twice: as p1n reaches 5% of vdd, when the narrow switch is off and the
        # top-plate gate still holds the plate, and halfway between the last top-plate gate
        # opening and p2e rising. The bottom node's charge is locked from the first reading on;
        # the second adds the top plate's jump through the bottom node's parasitic capacitance.
        # The single switch's heavier p1n lets p1b reach 20% of vdd first at ff_hot, so the gate
        # counts as holding while p1b is under a quarter of vdd and p1 above three quarters.
        lappend lines "let vl = v(vdd)\[0\] * 0.05" "let vg = v(vdd)\[0\] * 0.25" \
            "let vt = v(vdd)\[0\] * 0.95" "let vb = v(vdd)\[0\] * 0.15"
        for {set j 0} {$j < $count} {incr j} {
            set td [format %.5g [expr {$start + ($warmup + $j) * $period}]]
            lappend lines "let tq = 0" "meas tran tq when v(p1n_$v)=\$&vl fall=1 td=$td"
            lappend lines "let x = 1e3" "meas tran x find v(p1b_$v) at=\$&tq"
            lappend lines "let y = -1e3" "meas tran y find v(p1_$v) at=\$&tq"
            lappend lines "if tq = 0 or x > vg or y < v(vdd)\[0\] - vg" "let bad = bad + 1" \
                "echo \"error: the top-plate gate of $v turns off before p1n in period $j\"" "end"
            foreach {c units wt wtb ws wsb wq wqb} $branches {
                foreach s {p n} {
                    lappend lines "let x = 1e3" "let y = -1e3" \
                        "meas tran x find v(a${c}${s}_$v) at=\$&tq" \
                        "meas tran y find v(b${c}${s}_$v) at=\$&tq" \
                        "let x = x - y" "echo \"vq_${v}_${c}${s}_$j = \$&x\""
                }
            }

            # C1's bottom plates as p1n starts to fall and once it is off, for the charge that
            # the switch leaves on them. The second reading is at 15% of vdd, below vcmi plus a
            # threshold at every corner, because at ff_hot the top-plate gates already start to
            # open as p1n reaches 5% and the plate has begun its jump.
            lappend lines "let tp = 0" "meas tran tp when v(p1n_$v)=\$&vt fall=1 td=$td" \
                "let tb = 0" "meas tran tb when v(p1n_$v)=\$&vb fall=1 td=$td" \
                "if tp = 0 or tb = 0" "let bad = bad + 1" "end"
            foreach s {p n} {
                foreach {name moment} {vbs tp vbe tb} {
                    lappend lines "let y = -1e3" "meas tran y find v(bc1${s}_$v) at=\$&$moment" \
                        "echo \"${name}_${v}_c1${s}_$j = \$&y\""
                }
            }
            lappend lines "let t1 = 0" "meas tran t1 when v(p1_$v)=\$&vh fall=1 td=$td"
            lappend lines "let t2 = 0" "meas tran t2 when v(p1b_$v)=\$&vh rise=1 td=$td"
            lappend lines "let t3 = 0" "meas tran t3 when v(p2e_$v)=\$&vh rise=1 td=$td"
            lappend lines "let t0 = 0" "meas tran t0 when v(p1w_$v)=\$&vh fall=1 td=$td"
            lappend lines "if t0 = 0 or t1 = 0 or t2 = 0 or t3 = 0" "let bad = bad + 1" "end"

            # references just before the wide switch opens, because vcmi carries the kickback
            lappend lines "let t0 = t0 - 0.5e-9"
            foreach node {vcm vcmi} {
                lappend lines "meas tran x find v(${node}_$v) at=\$&t0" "echo \"${node}_${v}_$j = \$&x\""
            }
            lappend lines "let tm = ((t1 + t2 + abs(t1 - t2)) / 2 + t3) / 2"
            foreach {c units wt wtb ws wsb wq wqb} $branches {
                foreach s {p n} {
                    lappend lines "let x = 1e3" "let y = -1e3" \
                        "meas tran x find v(a${c}${s}_$v) at=\$&tm" \
                        "meas tran y find v(b${c}${s}_$v) at=\$&tm" \
                        "let x = x - y" "echo \"vc_${v}_${c}${s}_$j = \$&x\""
                }
            }
        }
    }
    lappend lines "if bad > 0" "echo \"error: \$&bad edge groups not found\"" "end" ".endc"
    return [join $lines \n]
}

# pooled points of one capacitor: the p side at u, the n side at -u; q in fC
proc swfit::charges {figures variant cap units {reading vq}} {
    set cunit [dict get $figures cunit_pf]
    set us {}
    set qs {}
    set j 0
    foreach u [levels] {
        set vcmi [dict get $figures vcmi_${variant}_$j]
        set center [expr {$cap eq "c1" ? 0.9 : [dict get $figures vcm_${variant}_$j]}]
        foreach s {p n} sign {1 -1} {
            set vc [dict get $figures ${reading}_${variant}_${cap}${s}_$j]
            set side [expr {$sign * $u}]
            lappend us $side
            lappend qs [expr {1e3 * $units * $cunit * ($vc - ($center + $side - $vcmi))}]
        }
        incr j
    }
    return [list $us $qs]
}

# differential error charge qp(u) - qn(-u) at each level
proc swfit::differential {us qs} {
    set result {}
    foreach {up un} $us {qp qn} $qs {
        lappend result $up [expr {$qp - $qn}]
    }
    return $result
}

# quartic of q in u and its largest misfit. A misfit above bound fC is an error. At ss_cold the
# top-plate gates' dead zone puts a dip of up to 0.7 fC near u = 0 into q, which a quartic
# follows only to 0.13 fC at code 00; 0.25 fC is 0.06% of C1's full-scale charge.
proc swfit::polynomial {us qs {bound 0.25}} {
    set coefficients [polyfit::fit $us $qs 4]
    set misfit [polyfit::residual $coefficients $us $qs]
    if {$misfit > $bound} {
        error "injection fit misses a point by [format %.4f $misfit] fC, more than $bound fC"
    }
    return [list $coefficients $misfit]
}

# the differential error of the pair against the differential signal 2u, rising, as
# {signal charge} points for the model to interpolate
proc swfit::table {us qs} {
    set points {}
    foreach {u q} [differential $us $qs] {
        lappend points [list [expr {2.0 * $u}] $q]
    }
    set points [lsort -real -index 0 $points]
    set previous ""
    foreach point $points {
        if {$previous ne "" && [lindex $point 0] <= $previous} {
            error "two levels sample the same signal, [lindex $point 0] V"
        }
        set previous [lindex $point 0]
    }
    return $points
}

# mean charge (fC) that C1's bottom-plate switch leaves on its plates as p1n falls: each plate
# from where p1n starts to fall to where it is off. vcmi moves with the plate until the switch
# is off, so this holds some of the kick that every switch gives vcmi as well.
proc swfit::local_charge {figures variant units} {
    set cunit [dict get $figures cunit_pf]
    set sum 0.0
    set count 0
    for {set j 0} {$j < [llength [levels]]} {incr j} {
        foreach s {p n} {
            set sum [expr {$sum + 1e3 * $units * $cunit * ([dict get $figures vbs_${variant}_c1${s}_$j]
                - [dict get $figures vbe_${variant}_c1${s}_$j])}]
            incr count
        }
    }
    return [expr {$sum / $count}]
}

# W L Cox (Vgs - Vt) / 2 of the devices that CELL gates from its port gn, the last to open,
# with the gate at vdd and the source at vcmi
proc swfit::switch_estimate {netlist cell vdd vcmi} {
    variable cox_ff_um2
    variable vt
    set inside 0
    set area 0.0
    foreach line [split $netlist \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            break
        }
        if {$inside && [regexp -nocase {^\s*x\S*\s+\S+\s+gn\s} $line]} {
            if {![regexp -nocase {\sw=([0-9.eE+-]+)} $line -> width]
                    || ![regexp -nocase {\sl=([0-9.eE+-]+)} $line -> length]} {
                error "$cell: no W and L on '[string trim $line]'"
            }
            set area [expr {$area + $width * $length}]
        }
    }
    if {$area == 0} {
        error "the netlist has no device of $cell on gn"
    }
    return [expr {$area * $cox_ff_um2 * ($vdd - $vcmi - $vt) / 2}]
}

proc swfit::names {variants} {
    variable branches
    set names cunit_pf
    foreach {v cell gap1 gap0} $variants {
        lappend names gap_${v}_ns t2_${v}_ns
        for {set j 0} {$j < [llength [levels]]} {incr j} {
            lappend names vcm_${v}_$j vcmi_${v}_$j
            foreach {c units wt wtb ws wsb wq wqb} $branches {
                lappend names vq_${v}_${c}p_$j vq_${v}_${c}n_$j vc_${v}_${c}p_$j vc_${v}_${c}n_$j
            }
            foreach s {p n} {
                lappend names vbs_${v}_c1${s}_$j vbe_${v}_c1${s}_$j
            }
        }
    }
    return $names
}

# one run of variants; the figures that the deck printed
proc swfit::simulate {dir name variants {switch {}} {tmax 0.1e-9}} {
    set text [spice::run $dir $name [body $variants $switch $tmax]]
    return [spice::figures $text [names $variants]]
}

proc swfit::parameters {figures variants} {
    variable branches
    variable model_variant
    set result {}
    foreach {v cell gap1 gap0} $variants {
        foreach {c units wt wtb ws wsb wq wqb} $branches {
            lassign [charges $figures $v $c $units] us qs
            lassign [polynomial $us $qs] coefficients misfit
            set k 0
            foreach b $coefficients {
                dict set result inj_${c}_${v}_b$k $b
                incr k
            }
            dict set result inj_${c}_${v}_fit_fc $misfit
            if {$v eq $model_variant && $c eq "c1"} {
                set points [table $us $qs]
                dict set result inj_c1_${v}_n [llength $points]
                set j 0
                foreach point $points {
                    dict set result inj_c1_${v}_v$j [lindex $point 0]
                    dict set result inj_c1_${v}_q$j [lindex $point 1]
                    incr j
                }
            }
        }
        dict set result clk_${v}_gap_ns [dict get $figures gap_${v}_ns]
        dict set result clk_${v}_t2_ns [dict get $figures t2_${v}_ns]
    }
    return $result
}

# the gap must follow the code, or the clock generator is not in its working state
proc swfit::check_gaps {result} {
    set previous 0
    foreach v {g00 g01 g10 g11} {
        set gap [dict get $result clk_${v}_gap_ns]
        if {$gap < $previous + 0.1} {
            error "the gap at $v is $gap ns, not 0.1 ns over the code below it"
        }
        set previous $gap
    }
}

# the charge that C1's switch leaves on its plate against W L Cox (Vgs - Vt) / 2 of the device
# that opens last; vcmi is the mean over the levels
proc swfit::switch_charge {figures variant cell netlist vdd} {
    set vcmi 0.0
    set count [llength [levels]]
    for {set j 0} {$j < $count} {incr j} {
        set vcmi [expr {$vcmi + [dict get $figures vcmi_${variant}_$j] / $count}]
    }
    set local [local_charge $figures $variant 5]
    set estimate [switch_estimate $netlist $cell $vdd $vcmi]
    hold::ratio "C1's switch charge at $variant (fC)" $local $estimate 0.25 2
    return [dict create c1_switch_fc $local c1_switch_estimate_fc $estimate]
}

# one deck per variant, because five in one deck run twice as long as five alone
proc swfit::fit {dir} {
    variable variants
    variable model_variant
    set netlist [spice::read_file $::env(SIGNOFF_NETLIST)]
    set result {}
    foreach {v cell gap1 gap0} $variants {
        set one [list $v $cell $gap1 $gap0]
        set figures [simulate $dir swfit_$v $one]
        set result [dict merge $result [parameters $figures $one]]
        if {$v eq $model_variant} {
            set result [dict merge $result \
                [switch_charge $figures $v $cell $netlist $::env(SIGNOFF_VDD)]]
        }
    }
    check_gaps $result
    return $result
}

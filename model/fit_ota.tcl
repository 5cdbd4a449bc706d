package require Tcl 8.6

namespace eval otafit {
    variable here [file dirname [file normalize [info script]]]

    # 0.2 pF units of the integrating and of the sampling capacitors (C1 + C4, C3 + C6)
    variable units {1 {24 10} 2 {18 20}}

    # input, int1 target and int2 target (differential V) before each phase 2; int1 then
    # steps by about -k1 vin + k4 vo2 and int2 by -c3 vo1 - c6 vo2. The first run steps
    # neither and is taken from the others, which leaves what the clock edges and the
    # extracted asymmetry do on their own.
    variable runs {
        {0 0 0}
        {0.024 0.009 0}
        {0.1 0.036 0}
        {0.4 0.15 0}
        {-0.4 -0.1 0.4}
        {-0.4 -0.4 -0.3}
        {-0.4 -0.4 0}
    }
    # runs whose steps are small enough to settle linearly, each integrator's largest, and
    # the runs each integrator is judged on. int1 steps only 20 mV from -0.4 V in run 5,
    # where the clock edges' own pedestal differs from the zero run's.
    variable small {1 2}
    variable large {1 4 2 5}
    variable used {1 {1 2 3 4 6} 2 {1 2 3 4 5 6}}

    # error band over which the settling time constant is read, as fractions of the step
    variable band {0.3 0.003}

    # figures that hold the parameters against hand estimates, filled by fit
    variable checks {}
}

source [file join $otafit::here spice.tcl]
source [file join $otafit::here polyfit.tcl]

# first time VALUES crosses LEVEL after START, interpolated
proc otafit::crossing {times values level {start -1e300}} {
    set previous_time ""
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        if {$previous_time ne "" && ($previous_value - $level) * ($value - $level) <= 0
                && $previous_value != $value} {
            return [expr {$previous_time + ($level - $previous_value) / ($value - $previous_value)
                * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    error "no crossing of $level"
}

# fits the error e(t) = (final - v)/step from START on, within BAND (upper lower), to
# e0 exp(-(t - START)/tau); the step runs from the first sample to the last
proc otafit::settling {times values start band} {
    if {[llength $times] != [llength $values] || [llength $times] < 10} {
        error "settling: [llength $times] times and [llength $values] values"
    }
    lassign $band upper lower
    set initial [lindex $values 0]
    set final [lindex $values end]
    set step [expr {$final - $initial}]
    if {$step == 0} {
        error "settling: the output does not step"
    }

    # the band begins after the last sample outside it, which skips the kick
    set begin -1
    set index 0
    foreach time $times value $values {
        if {$time >= $start && abs(($final - $value) / $step) >= $upper} {
            set begin $index
        }
        incr index
    }
    if {$begin < 0} {
        error "settling: the error never reaches [expr {100.0 * $upper}]% of the step"
    }

    # an underdamped loop's error falls steeply into its zero crossing, which a single
    # exponential would read as a fast pole, so the band stops at five times the overshoot
    set overshoot 0.0
    foreach value [lrange $values $begin+1 end] {
        set overshoot [expr {max($overshoot, -($final - $value) / $step)}]
    }
    set lower [expr {max($lower, 5.0 * $overshoot)}]

    set xs {}
    set ys {}
    foreach time [lrange $times $begin+1 end] value [lrange $values $begin+1 end] {
        set error [expr {($final - $value) / $step}]
        if {$error < $lower} {
            break
        }
        lappend xs [expr {$time - $start}]
        lappend ys [expr {log($error)}]
    }
    if {[llength $xs] < 5} {
        error "settling: only [llength $xs] samples between [expr {100.0 * $upper}]% and\
            [expr {100.0 * $lower}]% of the step"
    }
    lassign [polyfit::fit $xs $ys 1] intercept slope
    if {$slope >= 0} {
        error "settling: the error does not decay"
    }
    return [dict create tau [expr {-1.0 / $slope}] e0 [expr {exp($intercept)}] step $step \
        overshoot $overshoot misfit [polyfit::residual [list $intercept $slope] $xs $ys]]
}

# x >= 1 with exp(x - 1)/x = RATIO: a step of x times SR tau slews until its error is
# SR tau and then settles as a linear step RATIO times larger would
proc otafit::slew_depth {ratio} {
    if {$ratio <= 1} {
        return 1.0
    }
    set low 1.0
    set high 2.0
    while {exp($high - 1) / $high < $ratio} {
        set high [expr {2 * $high}]
    }
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {exp($middle - 1) / $middle < $ratio} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# how much larger than a linear step's the remaining error of the slewing model is
proc otafit::slew_ratio {step rate tau} {
    set depth [expr {abs($step) / ($rate * $tau)}]
    if {$depth <= 1} {
        return 1.0
    }
    return [expr {exp($depth - 1) / $depth}]
}

# steepest slope in the direction of the step, over +/- HALF samples
proc otafit::steepest {times values half} {
    set step [expr {[lindex $values end] - [lindex $values 0]}]
    set sign [expr {$step < 0 ? -1 : 1}]
    set best -1e300
    for {set i $half} {$i < [llength $times] - $half} {incr i} {
        set rise [expr {[lindex $values $i+$half] - [lindex $values $i-$half]}]
        set run [expr {[lindex $times $i+$half] - [lindex $times $i-$half]}]
        set best [expr {max($best, $sign * $rise / double($run))}]
    }
    return $best
}

# largest relative distance of VALUES from their mean
proc otafit::spread {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value / $mean - 1))}]
    }
    return $worst
}

# tau and e0 from the SMALL steps' fits, the slew rate from the LARGE one's extra delay, and
# the largest time by which the slewing model, delayed by tau ln e0, misses a step
proc otafit::step_model {fits small large} {
    set taus [lmap index $small {dict get $fits $index tau}]
    set e0s [lmap index $small {dict get $fits $index e0}]
    if {[spread $taus] > 0.05 || [spread $e0s] > 0.1} {
        error "the small steps settle differently (tau $taus s, e0 $e0s)"
    }
    set tau [expr {[tcl::mathop::+ {*}$taus] / [llength $taus]}]
    set e0 [expr {[tcl::mathop::+ {*}$e0s] / [llength $e0s]}]

    set step [dict get $fits $large step]
    set depth [slew_depth [expr {[dict get $fits $large e0] / $e0}]]
    set rate [expr {abs($step) / ($depth * $tau)}]

    set misfit 0.0
    dict for {index fit} $fits {
        set ratio [slew_ratio [dict get $fit step] $rate $tau]
        set misfit [expr {max($misfit, abs($tau * log([dict get $fit e0] / ($e0 * $ratio))))}]
    }
    if {$misfit > $tau} {
        error "the slewing model misses a step by [expr {1e9 * $misfit}] ns"
    }
    return [dict create tau $tau e0 $e0 rate $rate depth $depth delay [expr {$tau * log($e0)}] \
        misfit $misfit]
}

proc otafit::deck {} {
    variable runs
    set body {
.include model/ota_held.sp
.option reltol=1e-4
.save v(mid_p) v(mid_n) v(outp) v(outn) v(og1p) v(og1n) v(og2p) v(og2n) i(vunit)
.save v(p1) v(p1b) v(p1w) v(p1n) v(p2) v(p2b) v(p2e) v(rst) v(rstb)
.control
set wr_singlescale
set wr_vecnames
define larger(x, y) (x + y + abs(x - y))/2
define smaller(x, y) (x + y - abs(x - y))/2

* held phase 2 at zero output: phases, saturation, small-signal figures
op
let phase_err_v = 0
foreach node p1 p1w p1n p2b rst
  let phase_err_v = larger(phase_err_v, v({$node}))
end
foreach node p1b p2 p2e rstb
  let phase_err_v = larger(phase_err_v, vsupply - v({$node}))
end
echo "phase_err_v = $&phase_err_v"
let sat_margin_mv = 1000
foreach ota xota1 xota2
  foreach device xmsp xmspc xmsn xmsnc xmcp xmcn
    let margin = 1000*(@m.{$ota}.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.{$ota}.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
    let sat_margin_mv = smaller(sat_margin_mv, margin)
  end
  foreach device xmt xminp xminn xmpsp xmpsn
    let margin = 1000*(abs(@m.{$ota}.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$ota}.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
    let sat_margin_mv = smaller(sat_margin_mv, margin)
  end
  foreach device xmpcp xmpcn
    let margin = 1000*(abs(@m.{$ota}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.{$ota}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    let sat_margin_mv = smaller(sat_margin_mv, margin)
  end
end
echo "sat_margin_mv = $&sat_margin_mv"
foreach k 1 2
  let value = @m.xota{$k}.xminn.msky130_fd_pr__pfet_01v8[gm]
  echo "gm_in{$k} = $&value"
  let value = @m.xota{$k}.xminn.msky130_fd_pr__pfet_01v8[gds] + @m.xota{$k}.xmsp.msky130_fd_pr__nfet_01v8[gds] + @m.xota{$k}.xmspc.msky130_fd_pr__nfet_01v8[gds]
  echo "gds_fold{$k} = $&value"
  let value = @m.xota{$k}.xmcp.msky130_fd_pr__nfet_01v8[gm] + @m.xota{$k}.xmcp.msky130_fd_pr__nfet_01v8[gmbs]
  echo "gm_ncas{$k} = $&value"
  let value = @m.xota{$k}.xmcp.msky130_fd_pr__nfet_01v8[gds]
  echo "gds_ncas{$k} = $&value"
  let value = @m.xota{$k}.xmpcp.msky130_fd_pr__pfet_01v8_lvt[gm]
  echo "gm_pcas{$k} = $&value"
  let value = @m.xota{$k}.xmpcp.msky130_fd_pr__pfet_01v8_lvt[gds]
  echo "gds_pcas{$k} = $&value"
  let value = @m.xota{$k}.xmpsp.msky130_fd_pr__pfet_01v8[gds]
  echo "gds_psrc{$k} = $&value"
  let value = abs(@m.xota{$k}.xmt.msky130_fd_pr__pfet_01v8[id])
  echo "i_tail{$k} = $&value"
end
let value = (@cxcap[capacitance] + @cxcan[capacitance])/2
echo "c_across1 = $&value"
let value = (@cxcbp[capacitance] + @cxcbn[capacitance])/2
echo "c_across2 = $&value"

* each sampling branch's switch resistance in phase 2, one side of the differential: the
* virtual-ground switch, then half the plate short, in parallel with the tie to vcm where
* there is one
let r_g = 1/@m.xsc1.xmg1p.msky130_fd_pr__nfet_01v8[gds]
let r_s = 0.5/(@m.xsc1.xms1.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xsc1.xms1b.msky130_fd_pr__pfet_01v8_lvt[gds])
let value = r_g + r_s
echo "r_c1 = $&value"
let r_s = 0.5/(@m.xsc1.xms4.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xsc1.xms4b.msky130_fd_pr__pfet_01v8_lvt[gds])
let r_q = 1/(@m.xsc1.xmq4p.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xsc1.xmq4pb.msky130_fd_pr__pfet_01v8_lvt[gds])
let value = r_g + r_s*r_q/(r_s + r_q)
echo "r_c4 = $&value"
let r_g = 1/@m.xsc2.xmg3p.msky130_fd_pr__nfet_01v8[gds]
foreach cap 3 6
  let r_s = 0.5/(@m.xsc2.xms{$cap}.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xsc2.xms{$cap}b.msky130_fd_pr__pfet_01v8_lvt[gds])
  let r_q = 1/(@m.xsc2.xmq{$cap}p.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xsc2.xmq{$cap}pb.msky130_fd_pr__pfet_01v8_lvt[gds])
  let value = r_g + r_s*r_q/(r_s + r_q)
  echo "r_c{$cap} = $&value"
end

* capacitance at 1 MHz: into the summing nodes with the outputs grounded, then into the
* outputs with the summing nodes grounded
alter vunit acmag = 1
foreach node mid_p mid_n outp outn
  alter @r.xg{$node}.rground[resistance] = 1e-3
end
alter idp1 acmag = 0.5
alter idn1 acmag = -0.5
alter idp2 acmag = 0.5
alter idn2 acmag = -0.5
ac lin 1 1meg 1meg
let omega = 2*pi*real(frequency)
let value = imag(1/(v(og1p) - v(og1n)))/omega
echo "c_sum1 = $&value"
let value = imag(1/(v(og2p) - v(og2n)))/omega
echo "c_sum2 = $&value"
let value = abs(imag(i(vunit)))/omega
echo "c_unit = $&value"
destroy all
foreach node mid_p mid_n outp outn
  alter @r.xg{$node}.rground[resistance] = 1e15
end
foreach node vgp1 vgn1 vgp2 vgn2
  alter @r.xg{$node}.rground[resistance] = 1e-3
end
foreach source idp1 idn1 idp2 idn2 vunit
  alter {$source} acmag = 0
end
alter imp1 acmag = 0.5
alter imn1 acmag = -0.5
alter imp2 acmag = 0.5
alter imn2 acmag = -0.5
ac lin 1 1meg 1meg
let omega = 2*pi*real(frequency)
let value = imag(1/(v(mid_p) - v(mid_n)))/omega
echo "c_out1 = $&value"
let value = imag(1/(v(outp) - v(outn)))/omega
echo "c_out2 = $&value"
destroy all
foreach node vgp1 vgn1 vgp2 vgn2
  alter @r.xg{$node}.rground[resistance] = 1e15
end

* steps: held in phase 1 with the run's levels, then clk falls and phase 2 lasts
option reltol=1e-4 vntol=1e-6
alter vmode dc = 1
}
    set index 0
    foreach run $runs {
        lassign $run input target1 target2
        append body [format {
alter vsigp dc = %.6f
alter vsign dc = %.6f
alter vt1 dc = %.6f
alter vt2 dc = %.6f
tran 0.02n 60n 0 0.05n
linearize v(mid_p) v(mid_n) v(outp) v(outn) v(p2e) v(rst)
let vo1 = v(mid_p) - v(mid_n)
let vo2 = v(outp) - v(outn)
wrdata step%d.txt vo1 vo2 v(p2e) v(rst)
destroy all
} [expr {0.9 + $input / 2}] [expr {0.9 - $input / 2}] $target1 $target2 $index]
        incr index
    }
    append body ".endc\n"
    return $body
}

proc otafit::fit {dir} {
    variable units
    variable runs
    variable small
    variable large
    variable used
    variable band
    variable checks
    set checks {}

    set log [spice::run $dir ota_fit [deck]]
    set names {phase_err_v sat_margin_mv c_across1 c_across2 c_sum1 c_sum2 c_out1 c_out2 c_unit
        r_c1 r_c4 r_c3 r_c6}
    foreach k {1 2} {
        foreach name {gm_in gds_fold gm_ncas gds_ncas gm_pcas gds_pcas gds_psrc i_tail} {
            lappend names $name$k
        }
    }
    set figures [spice::figures $log $names]
    dict with figures {}
    set vdd $::env(SIGNOFF_VDD)

    if {$phase_err_v > 0.1 * $vdd} {
        error "the held bq_clkgen is not in phase 2 or is in reset ($phase_err_v V off)"
    }
    if {$sat_margin_mv < 0} {
        error "an ota device is out of saturation at the held operating point ($sat_margin_mv mV)"
    }
    dict set checks sat_margin_mv $sat_margin_mv

    # steps on one time axis; each less the run that steps nothing
    set tables {}
    for {set index 0} {$index < [llength $runs]} {incr index} {
        lappend tables [spice::table [file join $dir step$index.txt]]
    }
    set base [lindex $tables 0]
    set times [spice::column $base time]
    foreach table $tables {
        if {[spice::column $table time] ne $times} {
            error "the step runs do not share one time axis"
        }
        if {[tcl::mathfunc::max {*}[spice::column $table v(rst)]] > 0.1 * $vdd} {
            error "reset rose during a step run"
        }
    }
    foreach table $tables run $runs {
        foreach k {1 2} target [lrange $run 1 2] {
            set level [lindex [spice::column $table vo$k] 0]
            if {abs($level - $target) > 0.005} {
                error "int$k starts a step run at $level V instead of $target V"
            }
        }
    }
    set start [crossing $times [spice::column $base v(p2e)] [expr {$vdd / 2}]]
    dict set checks p2e_rise_ns [expr {1e9 * $start}]
    dict set checks c_unit_pf [expr {1e12 * $c_unit}]
    set parameters [dict create mim_unit_pf [expr {1e12 * $c_unit}]]

    # the slower sampling branch of each integrator, C1 and C4 are 5 units, C3 and C6 10
    set switch_rc1 [expr {5 * $c_unit * max($r_c1, $r_c4)}]
    set switch_rc2 [expr {10 * $c_unit * max($r_c3, $r_c6)}]

    foreach k {1 2} {
        lassign [dict get $units $k] integrating sampling

        # gm ro: the cascoded sink and the cascoded source in parallel
        set down_ohm [expr {[set gm_ncas$k] / [set gds_ncas$k] / [set gds_fold$k]}]
        set up_ohm [expr {[set gm_pcas$k] / [set gds_pcas$k] / [set gds_psrc$k]}]
        set rout [expr {$down_ohm * $up_ohm / ($down_ohm + $up_ohm)}]
        dict set checks int${k}_gmro_db [expr {20 * log10([set gm_in$k] * $rout)}]

        # summing node, feedback factor and the load the ota drives in phase 2
        set feedback [expr {$integrating * $c_unit + [set c_across$k]}]
        set total [set c_sum$k]
        set parasitic [expr {$total - $feedback - $sampling * $c_unit}]
        if {$parasitic < 0} {
            error "int$k: the summing node holds less than its capacitors"
        }
        dict set parameters int${k}_cp_pf [expr {1e12 * $parasitic}]
        dict set parameters int${k}_cx_pf [expr {1e12 * [set c_across$k]}]
        set beta [expr {$feedback / $total}]
        set load [expr {[set c_out$k] - $feedback + $feedback * ($total - $feedback) / $total}]
        dict set checks int${k}_beta $beta
        dict set checks int${k}_c_across_pf [expr {1e12 * [set c_across$k]}]
        dict set checks int${k}_load_pf [expr {1e12 * $load}]
        dict set checks int${k}_tau_gm_ns [expr {1e9 * $load / ($beta * [set gm_in$k])}]
        dict set checks int${k}_sr_tail_vpns [expr {1e-9 * [set i_tail$k] / $load}]
        dict set checks int${k}_switch_rc_ns [expr {1e9 * [set switch_rc$k]}]

        # settling, each run less the one that does not step
        set fits {}
        foreach index [dict get $used $k] {
            set values [lmap value [spice::column [lindex $tables $index] vo$k] zero [spice::column $base vo$k] {
                expr {$value - $zero}
            }]
            if {[catch {settling $times $values $start $band} fit]} {
                error "int$k, run $index: $fit"
            }
            dict set fit slope [expr {1e-9 * [steepest $times $values 5]}]
            dict set fits $index $fit
        }
        if {[catch {step_model $fits $small [dict get $large $k]} model]} {
            error "int$k: $model"
        }
        dict set parameters int${k}_tau_ns [expr {1e9 * [dict get $model tau]}]
        dict set parameters int${k}_sr_vpns [expr {1e-9 * [dict get $model rate]}]
        dict set checks int${k}_slew_depth [dict get $model depth]
        dict set parameters int${k}_delay_ns [expr {1e9 * [dict get $model delay]}]
        dict set checks int${k}_step_misfit_ns [expr {1e9 * [dict get $model misfit]}]
        dict set checks int${k}_slope_vpns [dict get $fits [dict get $large $k] slope]
        dict for {index fit} $fits {
            dict set checks int${k}_step${index}_mv [expr {1e3 * [dict get $fit step]}]
            dict set checks int${k}_step${index}_tau_ns [expr {1e9 * [dict get $fit tau]}]
            dict set checks int${k}_step${index}_e0 [dict get $fit e0]
            dict set checks int${k}_step${index}_log_misfit [dict get $fit misfit]
            dict set checks int${k}_step${index}_overshoot [dict get $fit overshoot]
        }
    }
    return $parameters
}

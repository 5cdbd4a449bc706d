source [file join [file dirname [info script]] cases support.tcl]
source [file join $support::root doc gen datasheet.tcl]

# a project root under the scratch folder, laid out as the generator reads it
proc case_root {} {
    set root [support::path root]
    file delete -force $root
    file mkdir $root/signoff $root/build/signoff/case/spec $root/doc/runs $root/benches
    set cases [support::case datasheet]
    foreach file {case.limits.toml case.toml pending} {
        file copy [file join $cases $file] $root/signoff/$file
    }
    foreach file {table.md values.csv} {
        file copy [file join $cases $file] $root/build/signoff/case/spec/$file
    }
    write $root/benches/tones.sp "bench\n"
    set hash [::sha2::sha256 -hex -filename $root/benches/tones.sp]
    write $root/build/signoff/case/report.json \
        "{\"verdict\": \"OPEN\", \"inputs\": {\"benches/tones.sp\": \"$hash\", \"build/x.gds\": \"00\"}}"
    set datasheet::root $root
    return $root
}

proc write {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

proc record {name text} {
    write [file join $datasheet::root $name] $text
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] ni {{DATASHEET FAIL} {MEAS FAIL}}} {
            return "unexpected error: $message"
        }
        return $message
    }
    return "no error"
}

# recorded runs

test datasheet-1.1 {a record keeps its comment lines and rows by column} -setup case_root -body {
    record doc/runs/compare.csv "# made by make compare\n# tt\nvariant,err1_pct\nsplit,0.001\nsingle,0.004\n"
    set result [datasheet::read_record doc/runs/compare.csv {variant err1_pct} {err1_pct}]
    list [dict get $result comments] [lmap row [dict get $result rows] {dict get $row err1_pct}]
} -result {{{made by make compare} tt} {0.001 0.004}}

test datasheet-1.2 {a missing record fails with its name} -setup case_root -body {
    failure {datasheet::read_record doc/runs/gap_sweep.csv {ratio code u_v q_fc}}
} -result {missing input: doc/runs/gap_sweep.csv}

test datasheet-1.3 {a missing column fails} -setup case_root -body {
    record doc/runs/gap_sweep.csv "# sweep\nratio,code,q_fc\n2.67,11,0.5\n"
    failure {datasheet::read_record doc/runs/gap_sweep.csv {ratio code u_v q_fc}}
} -result {doc/runs/gap_sweep.csv has no column u_v (columns: ratio, code, q_fc)}

test datasheet-1.4 {a garbled number fails} -setup case_root -body {
    record doc/runs/gap_sweep.csv "# sweep\nratio,code,u_v,q_fc\n2.67,11,0.1,0.5fC\n"
    failure {datasheet::read_record doc/runs/gap_sweep.csv {ratio code u_v q_fc} {ratio u_v q_fc}}
} -result {doc/runs/gap_sweep.csv line 3, q_fc is not a number: '0.5fC'}

test datasheet-1.5 {a short row fails} -setup case_root -body {
    record doc/runs/gap_sweep.csv "# sweep\nratio,code,u_v,q_fc\n2.67,11,0.1\n"
    failure {datasheet::read_record doc/runs/gap_sweep.csv {ratio code u_v q_fc}}
} -result {doc/runs/gap_sweep.csv line 3 has 3 fields, 4 expected}

test datasheet-1.6 {a record that does not say which run made it fails} -setup case_root -body {
    record doc/runs/compare.csv "variant,err1_pct\nsplit,0.001\n"
    failure {datasheet::read_record doc/runs/compare.csv {variant err1_pct}}
} -result {doc/runs/compare.csv does not say which run made it ('#' lines)}

test datasheet-1.7 {a record with a header and no rows fails} -setup case_root -body {
    record doc/runs/compare.csv "# run\nvariant,err1_pct\n"
    failure {datasheet::read_record doc/runs/compare.csv {variant err1_pct}}
} -result {doc/runs/compare.csv has no rows}

# sign-off tables

test datasheet-2.1 {values.csv keeps a quoted where field whole} -setup case_root -body {
    set values [datasheet::read_values build/signoff/case/spec/values.csv]
    set row [lindex $values 3]
    list [llength $values] [dict get $row row] [dict get $row where] [dict get $row value]
} -result {9 offset {tt, sigma of 30 samples} 1.9548237941512319}

test datasheet-2.2 {values.csv with another header fails} -setup case_root -body {
    record build/signoff/case/spec/values.csv "name,value\ngain_1m,-3.2\n"
    failure {datasheet::read_values build/signoff/case/spec/values.csv}
} -result {build/signoff/case/spec/values.csv: unexpected header 'name,value'}

test datasheet-2.3 {table.md rows by column, empty cells kept} -setup case_root -body {
    set rows [datasheet::read_table build/signoff/case/spec/table.md]
    list [llength $rows] [dict get [lindex $rows 0] Limit] [dict get [lindex $rows 3] Worst] \
        [dict get [lindex $rows 3] Status]
} -result {5 {at least -3.8, at most -2.4} {} {not measured}}

test datasheet-2.4 {a table.md row with a cell too few fails} -setup case_root -body {
    record build/signoff/case/spec/table.md \
        "| Row | Limit | Status |\n|---|---|---|\n| Gain at 1 MHz | at most 3 |\n"
    failure {datasheet::read_table build/signoff/case/spec/table.md}
} -result {build/signoff/case/spec/table.md: row 'Gain at 1 MHz' has 2 cells, 3 expected}

test datasheet-2.5 {specs of a TOML file, stretch marked, other tables skipped} -setup case_root -body {
    lmap spec [datasheet::read_specs signoff/case.toml] {
        list [dict get $spec name] [dict get $spec figure] [dict get $spec stretch]
    }
} -result {{dynamic_range noise.dr_db 1}}

test datasheet-2.6 {the run joins table.md, the specs and the values} -setup case_root -body {
    set run [datasheet::load_run case]
    list [dict get $run verdict] [lmap row [dict get $run rows] {dict get $row name}] \
        [datasheet::value $run pmcm_int1 tt] [datasheet::value $run offset tt] \
        [datasheet::value $run gain_1m ss_cold]
} -result {OPEN {gain_1m offset pmcm_int1 model_hd3 dynamic_range} {95.49 / 98.58} 1.955 -3.246}

test datasheet-2.7 {a table.md row that no spec describes fails} -setup case_root -body {
    set file build/signoff/case/spec/table.md
    set text [string map {"| Dynamic range |" "| Dynamic range, renamed |"} \
        [datasheet::read_file $file]]
    record $file $text
    failure {datasheet::load_run case}
} -result {build/signoff/case/spec/table.md: row 'Dynamic range, renamed' is in neither signoff/case.limits.toml nor signoff/case.toml}

test datasheet-2.8 {a run of files that have changed since fails as stale} -setup case_root -body {
    record benches/tones.sp "bench, edited\n"
    failure {datasheet::load_run case}
} -result {build/signoff/case/report.json: benches/tones.sp has changed since that run, so its figures are stale}

test datasheet-2.9 {a missing report fails with its name} -setup case_root -body {
    file delete [file join $datasheet::root build/signoff/case/report.json]
    failure {datasheet::load_run case}
} -result {missing input: build/signoff/case/report.json}

test datasheet-2.10 {a figure missing at a corner fails} -setup case_root -body {
    failure {datasheet::value [datasheet::load_run case] dynamic_range tt}
} -result {row dynamic_range has no figure at tt in the case run}

set held "schematic, both integrators' extracted loads, bq_bias and bq_clkgen extracted"

test datasheet-2.11 {the rows table: every corner, view, stretch and pending reason} -setup case_root -body {
    set table [datasheet::rows_table [datasheet::load_run case] \
        [datasheet::read_pending signoff/pending]]
    lrange [split $table \n] 2 end
} -result [list \
    "| Gain at 1 MHz | at least -3.8, at most -2.4 | -3.238 | -3.246 | -3.24 | dB | transistors, four blocks extracted | met |" \
    "| Output offset sigma | at most 4 | 1.955 |  |  | mV | transistors, four blocks extracted | met |" \
    "| Common-mode margin, each phase | at least 45 | 95.49 / 98.58 |  | 96.69 | deg | $held | met |" \
    "| Model HD3 against transistors | at most 3 |  |  |  | dB | model | not measured, pending: the model is not built yet |" \
    "| Dynamic range | at least 66 |  | 71.06 | 67.54 | dB | estimate, $held | met, stretch |"]

test datasheet-2.12 {a bench with no known view fails} -body {
    failure {datasheet::view {name odd figure odd.x_db}}
} -result {no view is known for bench odd (row odd)}

# the five runs

# one configuration's run, a row each: name, figure, about, unit, then corner and value pairs
proc block_run {config rows} {
    set specs ""
    set table "| Row | Limit | Unit | Status |\n|---|---|---|---|\n"
    set values "row,where,value,unit,netlist\n"
    foreach row $rows {
        lassign $row name figure about unit figures
        append specs "\n\[\[spec\]\]\nname = \"$name\"\nfigure = \"$figure\"\nmin = 0\nabout = \"$about\"\n"
        append table "| $about | at least 0 | $unit | met |\n"
        foreach {where value} $figures {
            append values "$name,\"$where\",$value,$unit,extracted\n"
        }
    }
    record signoff/$config.limits.toml "kind = \"analog\"\n$specs"
    record signoff/$config.toml "include = \"signoff/$config.limits.toml\"\n"
    record build/signoff/$config/spec/table.md $table
    record build/signoff/$config/spec/values.csv $values
    record build/signoff/$config/report.json "{\"verdict\": \"PASS\", \"inputs\": {}}"
}

# the filter's run and the four blocks', laid out as the product runs them now: the clock rows in
# bq_clkgen, the bias's start-up in bq_bias beside the filter's own, and settle_int1 in both the
# filter's run and bq_int1's
proc five_runs {} {
    case_root
    block_run bluquad {
        {gain_1m tones.gain_1m_db "Gain at 1 MHz" dB {tt -3.238 ss_cold -3.246 ff_hot -3.24}}
        {settle_int1 settle.err1_pct "First integrator settling" % {tt 0.0006 ss_cold 0 ff_hot 0.0007}}
        {startup startup.t_start_us "Start-up" us {"tt temp=-40" 0 "tt temp=85" 0}}
    }
    block_run bq_int1 {
        {settle_int1 settle.err1_pct "First integrator, extracted" % {tt 0.0005 ss_cold 0 ff_hot 0.0006}}
        {area_int1 bq_int1.area_um2 "Area of the first integrator" um2 {tt 71003}}
    }
    block_run bq_int2 {
        {settle_int2 settle.err2_pct "Second integrator, extracted" % {tt 0 ss_cold 0.0032 ff_hot 0.0021}}
        {area_int2 bq_int2.area_um2 "Area of the second integrator" um2 {tt 68400}}
    }
    block_run bq_bias {
        {startup_bias startup.t_start_us "Bias start-up" us {"tt temp=-40" 0.2 "tt temp=85" 0.1}}
        {area_bias bq_bias.area_um2 "Area of the bias" um2 {tt 21000}}
    }
    block_run bq_clkgen {
        {clk_nonoverlap clocks.nonoverlap_ns "Non-overlap" ns {tt 0.61 ss_cold 0.83 ff_hot 0.526}}
        {clk_phase2 clocks.ph2_ns "Phase 2" ns {tt 27.3 ss_cold 26.54 ff_hot 27.8}}
        {clk_phase2_cold clocks.ph2_11_ns "Phase 2 at ss_cold, code 11" ns {ss_cold 26.54}}
        {area_clkgen bq_clkgen.area_um2 "Area of the clock generator" um2 {tt 9800}}
    }
}

proc expand {text} {
    rename datasheet::commit datasheet::git_commit
    proc datasheet::commit {} {return 1234567}
    try {
        return [datasheet::expand $text]
    } finally {
        rename datasheet::commit {}
        rename datasheet::git_commit datasheet::commit
    }
}

test datasheet-5.1 {a figure comes from whichever run holds its row} -setup five_runs -body {
    expand "{{value clk_phase2 ss_cold}} {{value clk_nonoverlap ff_hot}} {{value gain_1m tt}}\
        {{value startup_bias tt}} {{value settle_int2 ss_cold}}"
} -result {26.54 0.526 -3.238 0.2 / 0.1 0.0032}

test datasheet-5.2 {a run is named by its configuration or by a row that it holds} -setup five_runs -body {
    lmap name {bq_int2 clk_phase2_cold startup_bias gain_1m} {
        regexp -inline {signoff/\S+\.toml} [expand "{{run $name}}"]
    }
} -result {signoff/bq_int2.toml signoff/bq_clkgen.toml signoff/bq_bias.toml signoff/bluquad.toml}

test datasheet-5.3 {a row that two runs hold must name its run} -setup five_runs -body {
    list [failure {expand "{{value settle_int1 tt}}"}] [expand "{{value bq_int1:settle_int1 tt}}"] \
        [expand "{{value bluquad:settle_int1 tt}}"]
} -result {{row settle_int1 is in the runs of bluquad and bq_int1, so it must be given as bluquad:settle_int1 or bq_int1:settle_int1} 0.0005 0.0006}

test datasheet-5.4 {a row that no run holds fails} -setup five_runs -body {
    list [failure {expand "{{value clk_phase3 tt}}"}] [failure {expand "{{value bq_bias:clk_phase2 tt}}"}]
} -result {{no row clk_phase3 in the runs of bluquad, bq_int1, bq_int2, bq_bias, bq_clkgen} {no row clk_phase2 in the bq_bias run}}

test datasheet-5.5 {a missing block run fails, whichever block it is} -setup five_runs -body {
    lmap config {bq_int1 bq_int2 bq_bias bq_clkgen} {
        five_runs
        file delete [file join $datasheet::root build/signoff/$config/report.json]
        failure {expand "{{value gain_1m tt}}"}
    }
} -result {{missing input: build/signoff/bq_int1/report.json} {missing input: build/signoff/bq_int2/report.json} {missing input: build/signoff/bq_bias/report.json} {missing input: build/signoff/bq_clkgen/report.json}}

test datasheet-5.6 {a run whose table lacks one of its configuration's rows fails} -setup five_runs -body {
    set file build/signoff/bq_clkgen/spec/table.md
    record $file [string map {"| Phase 2 at ss_cold, code 11 | at least 0 | ns | met |\n" ""} \
        [datasheet::read_file $file]]
    failure {expand "{{value gain_1m tt}}"}
} -result {build/signoff/bq_clkgen/spec/table.md has no row clk_phase2_cold of signoff/bq_clkgen.toml}

test datasheet-5.7 {a rows table for each block configuration, and none for an unknown one} -setup five_runs -body {
    set table [expand "{{block_rows bq_clkgen}}"]
    list [lrange [split $table \n] 2 end] [failure {expand "{{block_rows bq_filter}}"}]
} -result [list [list \
    "| Non-overlap | at least 0 | 0.61 | 0.83 | 0.526 | ns | bq_clkgen and bq_bias extracted, both integrators' gates and extracted clock wiring | met |" \
    "| Phase 2 | at least 0 | 27.3 | 26.54 | 27.8 | ns | bq_clkgen and bq_bias extracted, both integrators' gates and extracted clock wiring | met |" \
    "| Phase 2 at ss_cold, code 11 | at least 0 |  | 26.54 |  | ns | bq_clkgen and bq_bias extracted, both integrators' gates and extracted clock wiring | met |" \
    "| Area of the clock generator | at least 0 | 9800 |  |  | um2 | layout | met |"] \
    {no run of signoff/bq_filter.toml (runs: bluquad, bq_int1, bq_int2, bq_bias, bq_clkgen)}]

test datasheet-5.8 {each block's area from its own run} -setup five_runs -body {
    list [lmap block {bq_int1 bq_int2 bq_bias bq_clkgen} {expand "{{area $block}}"}] \
        [failure {expand "{{area bq_filter}}"}]
} -result {{71003 68400 21000 9800} {0 rows report bq_filter.area_um2, 1 expected}}

test datasheet-5.9 {the crossings table takes each row's limit from the run that holds it, the filter's where both do} -setup five_runs -body {
    record doc/runs/crossings.csv "# crossings\nrow,where,value,unit,netlist\nclk_phase2,ss_cold_rc_low,26.6,ns,x\nstartup,ss_cold_hv,0,us,x\nsettle_int1,ss_cold_hv,0.0006,%,x\n"
    lrange [split [expand "{{crossings}}"] \n] 2 4
} -result {{| clk_phase2 | at least 0 | ns | 26.6 |  |} {| startup | at least 0 | us |  | 0 |} {| settle_int1 | at least 0 | % |  | 0.0006 |}}

test datasheet-5.11 {the power-up table keeps the record's cases in order and every figure} -setup five_runs -body {
    record doc/runs/powerup.csv "# make powerup\nwhere,figure,value\nss_cold_hv,gain_187k_db,-0.0408\nss_cold_hv,outcm_mv,-4.67\nss_cold_hv,fit_res_mv,0.0093\nss_cold_hv,t_bias_us,5.85\nss_cold_hv,bias_dev_pct,0.052\nss_cold_thold_1u,gain_187k_db,-59.66\nss_cold_thold_1u,outcm_mv,-684.2\nss_cold_thold_1u,fit_res_mv,0.07\nss_cold_thold_1u,t_bias_us,1\nss_cold_thold_1u,bias_dev_pct,272.4\n"
    lrange [split [expand "{{powerup_table}}"] \n] 2 end
} -result {{| ss_cold_hv | -0.0408 | -4.67 | 0.0093 | 5.85 | 0.052 |} {| ss_cold_thold_1u | -59.66 | -684.2 | 0.07 | 1 | 272.4 |}}

test datasheet-5.12 {a power-up case that lacks a figure fails} -setup five_runs -body {
    record doc/runs/powerup.csv "# make powerup\nwhere,figure,value\nss_cold_hv,gain_187k_db,-0.0408\nss_cold_hv,outcm_mv,-4.67\n"
    failure {expand "{{powerup_table}}"}
} -result {doc/runs/powerup.csv has no fit_res_mv for ss_cold_hv}

test datasheet-5.10 {the generated line names all five runs and their verdicts} -setup five_runs -body {
    regexp -all -inline {signoff/\S+\.toml \(verdict \S+\)} [expand "{{generated}}"]
} -result {{signoff/bluquad.toml (verdict PASS)} {signoff/bq_int1.toml (verdict PASS)} {signoff/bq_int2.toml (verdict PASS)} {signoff/bq_bias.toml (verdict PASS)} {signoff/bq_clkgen.toml (verdict PASS)}}

# figures

test datasheet-3.1 {the corner of a where field} -body {
    lmap where {tt "ss_cold temp=-40" "tt, sigma of 30 samples" ff_hot_lv} {
        datasheet::corner_of $where
    }
} -result {tt ss_cold tt ff_hot_lv}

test datasheet-3.2 {figures to four digits, no exponent, large ones whole} -body {
    lmap value {0.0 -0.0465433 0.0054069 162553.924 -63.2918 0.000012 1.0} {
        datasheet::format_value $value
    }
} -result {0 -0.04654 0.005407 162554 -63.29 0.000012 1}

test datasheet-3.3 {gap summary: charge nearest u = 0 and its spread, points in either order} -body {
    set points {{-0.2 0.9} {0.05 0.52} {0.2 0.4} {-0.1 0.6}}
    set forward [datasheet::gap_summary $points]
    set backward [datasheet::gap_summary [lreverse $points]]
    list [dict get $forward q0] [format %.3f [dict get $forward spread]] \
        [dict get $forward u_low] [dict get $forward u_high] \
        [expr {$forward eq $backward}]
} -result {0.52 0.500 -0.2 0.2 1}

proc sweep {rows} {
    record doc/runs/gap_sweep.csv [join [concat {"# sweep"} \
        ratio,wide_um,narrow_um,code,gap_ns,u_v,q_fc,dq_b1_fc_per_v,dq_b3_fc_per_v3 $rows] \n]\n
}

test datasheet-3.4 {the gap with the smallest cubic term in magnitude wins, not the first, the last or the most negative} -setup case_root -body {
    sweep {4.0/1.5,4,1.5,00,0.6,-0.2,4.1,-0.2,4.7 4.0/1.5,4,1.5,00,0.6,0.2,4.2,-0.2,4.7
           4.0/1.5,4,1.5,11,1.7,-0.2,4.1,-0.1,-1.9 4.0/1.5,4,1.5,11,1.7,0.2,4.1,-0.1,-1.9
           5.0/0.5,5,0.5,00,0.6,0.2,4.3,0.3,-10
           single,0,5.5,11,1.8,-0.2,4.3,0.1,8.2 single,0,5.5,11,1.8,0.2,4.5,0.1,8.2}
    list [datasheet::gap_best] [datasheet::gap_cubic single 11]
} -result {{4.0/1.5 at code 11 (-1.9 fC/V3)} 8.2}

test datasheet-3.5 {the sweep table keeps every point of a group and the record's order} -setup case_root -body {
    sweep {single,0,5.5,11,1.8,-0.25,4.36,0.1,8.2 single,0,5.5,11,1.8,0.25,4.51,0.1,8.2
           single,0,5.5,11,1.8,0.03,4.44,0.1,8.2
           4.0/1.5,4,1.5,11,1.7,-0.25,4.12,-0.1,1.9 4.0/1.5,4,1.5,11,1.7,0.25,4.13,-0.1,1.9}
    lrange [split [datasheet::gap_table] \n] 2 end
} -result {{| single | 0, 5.5 | 11 | 1.8 | 4.44 | 0.15 | 8.2 |} {| 4.0/1.5 | 4, 1.5 | 11 | 1.7 | 4.12 | 0.01 | 1.9 |}}

test datasheet-3.6 {a sweep without the cubic term fails} -setup case_root -body {
    record doc/runs/gap_sweep.csv "# sweep\nratio,wide_um,narrow_um,code,gap_ns,u_v,q_fc\nsingle,0,5.5,11,1.8,0.1,4.4\n"
    failure {datasheet::gap_table}
} -result {doc/runs/gap_sweep.csv has no column dq_b3_fc_per_v3 (columns: ratio, wide_um, narrow_um, code, gap_ns, u_v, q_fc)}

test datasheet-3.7 {a ratio that the sweep lacks fails} -setup case_root -body {
    sweep {single,0,5.5,11,1.8,-0.25,4.36,0.1,8.2}
    failure {datasheet::gap_cubic 4.0/1.5 11}
} -result {doc/runs/gap_sweep.csv has no ratio 4.0/1.5 at code 11}

test datasheet-3.8 {the spectrum puts a -60 dBc third harmonic at bin 9} -body {
    set vout [support::tones 256 0.0 {0.4 3 0.3 0.0004 9 1.1 0.00004 15 0.2}]
    set vin [support::tones 256 0.0 {0.4 3 0.0}]
    set file [support::write_table hd3.txt {time vin vout} [support::sample_rows $vin $vout]]
    set points [datasheet::spectrum $file]
    lmap k {3 9 15} {
        lassign [lindex $points [expr {$k - 1}]] frequency level
        list [format %.0f $frequency] [format %.1f $level]
    }
} -result {{187500 0.0} {562500 -60.0} {937500 -80.0}}

test datasheet-3.9 {the worst HD3 corner is the highest figure, in either order} -body {
    set run {name r rows {{name hd3 values {
        {row hd3 where tt value -90.7} {row hd3 where ss_cold value -63.3} {row hd3 where ff_hot value -83.1}}}}}
    set reversed {name r rows {{name hd3 values {
        {row hd3 where ff_hot value -63.3} {row hd3 where ss_cold value -83.1} {row hd3 where tt value -90.7}}}}}
    list [datasheet::worst_hd3 $run] [datasheet::worst_hd3 $reversed]
} -result {ss_cold ff_hot}

test datasheet-3.10 {compare: single minus split, not split minus single} -setup case_root -body {
    record doc/runs/compare.csv \
        "# run\nvariant,err1_pct,err2_pct,hd3_dbc,out_vppd\nsingle,0.003,0.004,-85.2,0.819\nsplit,0.001,0.002,-90.7,0.8196\n"
    list [datasheet::compare_delta hd3_dbc] [lindex [split [datasheet::compare_table] \n] 2]
} -result {5.5 {| split, 2 um on p1w and 0.75 um on p1n | 0.001 | 0.002 | -90.7 | 0.8196 |}}

test datasheet-3.11 {compare without a single row fails} -setup case_root -body {
    record doc/runs/compare.csv "# run\nvariant,err1_pct,err2_pct,hd3_dbc,out_vppd\nsplit,0.001,0.002,-90.7,0.8196\n"
    failure {datasheet::compare_table}
} -result {doc/runs/compare.csv has no single row}

test datasheet-3.12 {the model table keeps model and transistor figures, empty cells too} -setup case_root -body {
    record doc/runs/model.csv "# run\nname,tt,ss_cold,ff_hot\nint1_cp_pf,0.3,0.3,0.3\nmodel_hd3_dbc,-90.1,-64.02,-85\ntransistor_hd3_dbc,-90.7,,-83.1\n"
    lrange [split [datasheet::model_table] \n] 2 end
} -result {{| model_hd3_dbc | -90.1 | -64.02 | -85 |} {| transistor_hd3_dbc | -90.7 |  | -83.1 |}}

test datasheet-3.13 {a garbled model figure fails} -setup case_root -body {
    record doc/runs/model.csv "# run\nname,tt,ss_cold,ff_hot\nmodel_hd3_dbc,-90.1,nan?,-85\n"
    failure {datasheet::model_table}
} -result {doc/runs/model.csv, model_hd3_dbc at ss_cold is not a number: 'nan?'}

test datasheet-3.14 {one figure of the model record, and a missing one fails} -setup case_root -body {
    record doc/runs/model.csv "# run\nname,tt,ss_cold,ff_hot\nclk_g11_gap_ns,1.734,2.652,1.271\n"
    list [datasheet::model_value clk_g11_gap_ns ss_cold] [failure {datasheet::model_value clk_g10_gap_ns tt}]
} -result {2.652 {doc/runs/model.csv has no figure clk_g10_gap_ns}}

# the generator as a command

proc generate {text} {
    set root [support::path root]
    set source [support::path text.md]
    write $source $text
    set code 0
    try {
        set message [exec [info nameofexecutable] [file join $support::root doc gen datasheet.tcl] \
            $source [support::path out.md] $root 2>@1]
    } trap CHILDSTATUS {message options} {
        set code [lindex [dict get $options -errorcode] 2]
    } on error {message} {
        set code 1
    }
    list $code [lindex [split [string trim $message] \n] 0]
}

test datasheet-4.1 {the command fails naming a missing input} -setup {
    case_root
    file delete -force [file join [support::path root] signoff pending]
} -body {
    generate "# x\n\n{{generated}}\n"
} -result {1 {datasheet.tcl: missing input: signoff/pending}}

test datasheet-4.2 {the command fails on a missing sign-off run} -setup {
    file delete -force [support::path root]
    file mkdir [file join [support::path root] signoff]
    write [file join [support::path root] signoff pending] ""
} -body {
    generate "# x\n"
} -result {1 {datasheet.tcl: missing input: build/signoff/bluquad/report.json}}

test datasheet-4.3 {a missing text fails} -body {
    set code 0
    try {
        exec [info nameofexecutable] [file join $support::root doc gen datasheet.tcl] \
            [support::path none.md] [support::path out.md] 2>@1
    } trap CHILDSTATUS {message options} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code [lindex [split $message \n] 0]
} -match glob -result {1 {datasheet.tcl: missing input: */none.md}}

test datasheet-4.5 {the command writes the text with figures from the block runs} -setup five_runs -body {
    set result [generate "Phase 2: {{value clk_phase2 ss_cold}} ns.\n\n{{block_rows bq_bias}}\n"]
    set channel [open [support::path out.md]]
    set text [read $channel]
    close $channel
    list $result [lindex [split $text \n] 0] [llength [regexp -all -inline -line {^\| } $text]]
} -result {{0 {}} {Phase 2: 26.54 ns.} 3}

test datasheet-4.4 {an image that is not there fails} -body {
    set datasheet::root [support::path root]
    failure {datasheet::image doc/gap_sweep.png "gap sweep"}
} -result {missing input: doc/gap_sweep.png}

cleanupTests

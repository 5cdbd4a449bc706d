package require Tcl 8.6
package require csv
package require json
package require sha256

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas measlib.tcl]

namespace eval datasheet {
    variable corners {tt ss_cold ff_hot}

    # the sign-off configurations, the filter's first
    variable configs {bluquad bq_int1 bq_int2 bq_bias bq_clkgen}

    # what each bench simulates
    variable views {
        tones      "transistors, four blocks extracted"
        hd3        "transistors, four blocks extracted"
        settle     "transistors, four blocks extracted"
        offset     "transistors, four blocks extracted"
        power      "transistors, four blocks extracted"
        powerup    "transistors, four blocks extracted"
        loop       "schematic, both integrators' extracted loads, bq_bias and bq_clkgen extracted"
        noise      "estimate, schematic, both integrators' extracted loads, bq_bias and bq_clkgen extracted"
        clocks     "bq_clkgen and bq_bias extracted, both integrators' gates and extracted clock wiring"
        startup    "bq_bias extracted, both integrators' gates and extracted wiring"
        ota_window "schematic OTA, bq_bias extracted"
        swfit      "schematic switches, bq_bias and bq_clkgen extracted"
        model      "model"
        bq_int1    "layout"
        bq_int2    "layout"
        bq_bias    "layout"
        bq_clkgen  "layout"
    }

    # inputs, relative to the project root
    variable root .
    variable runs build/signoff
    variable plots doc
    variable work build/datasheet
}

proc datasheet::fail {message} {
    return -code error -errorcode {DATASHEET FAIL} $message
}

proc datasheet::path {name} {
    variable root
    return [file join $root $name]
}

proc datasheet::read_file {name} {
    set file [path $name]
    if {![file isfile $file]} {
        fail "missing input: $name"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc datasheet::write_file {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

proc datasheet::number {text what} {
    if {![string is double -strict $text]} {
        fail "$what is not a number: '$text'"
    }
    return $text
}

# reading

# a recorded run: '#' lines, a header row, then rows; every column in NUMERIC
# must hold a number
proc datasheet::read_record {name columns {numeric {}}} {
    set comments {}
    set header {}
    set rows {}
    set number 0
    foreach line [split [read_file $name] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "#" && ![llength $header]} {
            lappend comments [string trim [string range $line 1 end]]
            continue
        }
        set fields [lmap field [::csv::split $line] {string trim $field}]
        if {![llength $header]} {
            set header $fields
            foreach column $columns {
                if {$column ni $header} {
                    fail "$name has no column $column (columns: [join $header {, }])"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            fail "$name line $number has [llength $fields] fields, [llength $header] expected"
        }
        set row {}
        foreach column $header field $fields {
            if {$column in $numeric} {
                number $field "$name line $number, $column"
            }
            dict set row $column $field
        }
        lappend rows $row
    }
    if {![llength $header]} {
        fail "$name has no header row"
    }
    if {![llength $rows]} {
        fail "$name has no rows"
    }
    if {![llength $comments]} {
        fail "$name does not say which run made it ('#' lines)"
    }
    return [dict create comments $comments rows $rows]
}

# values.csv of a signoff run
proc datasheet::read_values {name} {
    set lines [split [string trim [read_file $name]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$name: unexpected header '[lindex $lines 0]'"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [::csv::split $line]
        if {[llength $fields] != 5} {
            fail "$name line $number has [llength $fields] fields, 5 expected"
        }
        lassign $fields row where value unit netlist
        number $value "$name line $number, $row"
        lappend values [dict create row $row where $where value $value unit $unit]
    }
    if {![llength $values]} {
        fail "$name has no values"
    }
    return $values
}

# table.md of a signoff run, one dict a row under the header's names
proc datasheet::read_table {name} {
    set header {}
    set rows {}
    foreach line [split [read_file $name] \n] {
        set line [string trim $line]
        if {![string match "|*|" $line]} {
            continue
        }
        set cells [lmap cell [split [string range $line 1 end-1] |] {string trim $cell}]
        if {![llength $header]} {
            set header $cells
            continue
        }
        if {[regexp {^[-|: ]+$} $line]} {
            continue
        }
        if {[llength $cells] != [llength $header]} {
            fail "$name: row '[lindex $cells 0]' has [llength $cells] cells, [llength $header] expected"
        }
        set row {}
        foreach column $header cell $cells {
            dict set row $column $cell
        }
        lappend rows $row
    }
    foreach column {Row Limit Status} {
        if {$column ni $header} {
            fail "$name has no column $column"
        }
    }
    if {![llength $rows]} {
        fail "$name has no rows"
    }
    return $rows
}

# the [[spec]] tables of a TOML file: name, figure, about and stretch
proc datasheet::read_specs {name} {
    set specs {}
    set current {}
    foreach line [split [read_file $name] \n] {
        if {[regexp {^\s*\[} $line]} {
            if {[dict size $current]} {
                lappend specs $current
            }
            set current {}
            if {[regexp {^\s*\[\[spec\]\]\s*$} $line]} {
                set current [dict create stretch 0]
            }
            continue
        }
        if {![dict size $current]} {
            continue
        }
        if {[regexp {^\s*(name|figure|about)\s*=\s*"(.*)"\s*$} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^\s*stretch\s*=\s*true\s*$} $line]} {
            dict set current stretch 1
        }
    }
    if {[dict size $current]} {
        lappend specs $current
    }
    foreach spec $specs {
        foreach key {name figure about} {
            if {![dict exists $spec $key]} {
                fail "$name: a \[\[spec\]\] has no $key"
            }
        }
    }
    return $specs
}

# signoff/pending: key to reason
proc datasheet::read_pending {name} {
    set pending {}
    foreach line [split [read_file $name] \n] {
        if {[regexp {^(\S+)\s+(.*)$} $line -> key reason]} {
            dict set pending $key $reason
        }
    }
    return $pending
}

# report.json of a signoff run; the run must have seen the committed files as
# they are now, or its figures describe another design
proc datasheet::read_report {name} {
    set report [::json::json2dict [read_file $name]]
    foreach key {verdict inputs} {
        if {![dict exists $report $key]} {
            fail "$name has no $key"
        }
    }
    dict for {input hash} [dict get $report inputs] {
        if {[string match build/* $input]} {
            continue
        }
        set file [path $input]
        if {![file isfile $file] || [::sha2::sha256 -hex -filename $file] ne $hash} {
            fail "$name: $input has changed since that run, so its figures are stale"
        }
    }
    return $report
}

# one configuration's run: its rows in the order of table.md, each with its
# values by corner
proc datasheet::load_run {config} {
    variable runs
    set run [file join $runs $config]
    set report [read_report [file join $run report.json]]
    set table [read_table [file join $run spec table.md]]
    set values [read_values [file join $run spec values.csv]]

    set specs [concat [read_specs signoff/$config.limits.toml] [read_specs signoff/$config.toml]]
    set byabout {}
    foreach spec $specs {
        dict set byabout [dict get $spec about] $spec
    }

    set rows {}
    foreach line $table {
        set about [dict get $line Row]
        if {![dict exists $byabout $about]} {
            fail "[file join $run spec table.md]: row '$about' is in neither signoff/$config.limits.toml nor signoff/$config.toml"
        }
        set row [dict get $byabout $about]
        dict set row limit [dict get $line Limit]
        dict set row status [dict get $line Status]
        dict set row unit [expr {[dict exists $line Unit] ? [dict get $line Unit] : ""}]
        set found {}
        foreach value $values {
            if {[dict get $value row] eq [dict get $row name]} {
                lappend found $value
            }
        }
        dict set row values $found
        lappend rows $row
    }
    foreach spec $specs {
        if {[dict get $spec name] ni [lmap row $rows {dict get $row name}]} {
            fail "[file join $run spec table.md] has no row [dict get $spec name] of signoff/$config.toml"
        }
    }
    return [dict create name $config verdict [dict get $report verdict] rows $rows]
}

# figures

proc datasheet::format_value {value} {
    if {$value == 0} {
        return 0
    }
    if {abs($value) >= 1000} {
        return [format %.0f $value]
    }
    set text [format %.4g $value]
    if {[string match *e* $text]} {
        set text [format %.6f $value]
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

# the corner a values.csv entry belongs to ("tt", "tt temp=-40", "tt, sigma of 30 samples")
proc datasheet::corner_of {where} {
    regexp {^([A-Za-z0-9_]+)} $where -> corner
    return $corner
}

proc datasheet::row_values {row corner} {
    set found {}
    foreach value [dict get $row values] {
        if {[corner_of [dict get $value where]] eq $corner} {
            lappend found [dict get $value value]
        }
    }
    return $found
}

proc datasheet::view {row} {
    variable views
    set bench [lindex [split [dict get $row figure] .] 0]
    if {![dict exists $views $bench]} {
        fail "no view is known for bench $bench (row [dict get $row name])"
    }
    return [dict get $views $bench]
}

proc datasheet::status {row} {
    set status [dict get $row status]
    foreach {pattern text} {"met*" met "missed*" missed "not measured*" "not measured"
            "measured*" reported} {
        if {[string match $pattern $status]} {
            return $text
        }
    }
    fail "row [dict get $row name] has an unknown status '$status'"
}

proc datasheet::lookup {run name} {
    foreach row [dict get $run rows] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    fail "no row $name in the [dict get $run name] run"
}

proc datasheet::value {run name corner} {
    set found [row_values [lookup $run $name] $corner]
    if {![llength $found]} {
        fail "row $name has no figure at $corner in the [dict get $run name] run"
    }
    return [join [lmap value $found {format_value $value}] " / "]
}

# every configuration's run; a missing one fails
proc datasheet::load_runs {} {
    variable configs
    set runs {}
    foreach config $configs {
        dict set runs $config [load_run $config]
    }
    return $runs
}

proc datasheet::run_named {runs name} {
    if {![dict exists $runs $name]} {
        fail "no run of signoff/$name.toml (runs: [join [dict keys $runs] {, }])"
    }
    return [dict get $runs $name]
}

# the run that holds a row, and the row's name; a row that several runs hold
# (settle_int1 is the filter's and bq_int1's) must be given as RUN:ROW
proc datasheet::holder {runs name} {
    if {[regexp {^([^:]+):(.+)$} $name -> config row]} {
        set run [run_named $runs $config]
        lookup $run $row
        return [list $run $row]
    }
    set found {}
    dict for {config run} $runs {
        foreach row [dict get $run rows] {
            if {[dict get $row name] eq $name} {
                lappend found $config
            }
        }
    }
    if {![llength $found]} {
        fail "no row $name in the runs of [join [dict keys $runs] {, }]"
    }
    if {[llength $found] > 1} {
        fail "row $name is in the runs of [join $found { and }], so it must be given as\
            [lindex $found 0]:$name or [lindex $found 1]:$name"
    }
    return [list [dict get $runs [lindex $found 0]] $name]
}

proc datasheet::held_value {runs name corner} {
    lassign [holder $runs $name] run row
    return [value $run $row $corner]
}

# a configuration by its name, or the run that holds a row
proc datasheet::run_of {runs name} {
    if {[dict exists $runs $name]} {
        return [dict get $runs $name]
    }
    return [lindex [holder $runs $name] 0]
}

# the drawn block's area, from whichever run reports BLOCK.area_um2
proc datasheet::area {runs block} {
    set found {}
    dict for {config run} $runs {
        foreach row [dict get $run rows] {
            if {[dict get $row figure] eq "$block.area_um2"} {
                lappend found $row
            }
        }
    }
    if {[llength $found] != 1} {
        fail "[llength $found] rows report $block.area_um2, 1 expected"
    }
    set values [dict get [lindex $found 0] values]
    if {![llength $values]} {
        fail "row [dict get [lindex $found 0] name] has no figure"
    }
    return [format_value [dict get [lindex $values 0] value]]
}

# the sign-off table, one line a row, its figures at every corner
proc datasheet::rows_table {run pending} {
    variable corners
    set name [dict get $run name]
    set lines [list "| row | limit | [join $corners { | }] | unit | view | status |" \
                    "|---|---|[string repeat ---| [llength $corners]]---|---|---|"]
    foreach row [dict get $run rows] {
        set cells [list [dict get $row about] [dict get $row limit]]
        set measured 0
        foreach corner $corners {
            set found [row_values $row $corner]
            incr measured [llength $found]
            lappend cells [join [lmap value $found {format_value $value}] " / "]
        }
        if {!$measured && [llength [dict get $row values]]} {
            set cells [lreplace $cells 2 2 [join [lmap value [dict get $row values] {
                format_value [dict get $value value]}] " / "]]
        }
        set status [status $row]
        if {[dict get $row stretch]} {
            append status ", stretch"
        }
        set key $name:spec:[dict get $row name]
        if {$status ne "met" && [dict exists $pending $key]} {
            append status ", pending: [dict get $pending $key]"
        }
        lappend cells [dict get $row unit] [view $row] $status
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

# recorded runs

proc datasheet::comments {record} {
    return [join [lmap line [dict get $record comments] {string cat "    " $line}] \n]
}

proc datasheet::compare_table {} {
    set record [read_record doc/runs/compare.csv {variant err1_pct err2_pct hd3_dbc out_vppd} \
        {err1_pct err2_pct hd3_dbc out_vppd}]
    set variants {}
    foreach row [dict get $record rows] {
        dict set variants [dict get $row variant] $row
    }
    foreach variant {split single} {
        if {![dict exists $variants $variant]} {
            fail "doc/runs/compare.csv has no $variant row"
        }
    }
    set lines [list "| bottom-plate switch | settling error, int1 (%) | settling error, int2 (%) | HD3 (dBc) | output (Vppd) |" \
                    "|---|---|---|---|---|"]
    foreach {variant label} {split "split, 2 um on p1w and 0.75 um on p1n" single "single, 2.75 um on p1n"} {
        set row [dict get $variants $variant]
        set cells [list $label]
        foreach column {err1_pct err2_pct hd3_dbc out_vppd} {
            lappend cells [format_value [dict get $row $column]]
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

proc datasheet::compare_delta {column} {
    set record [read_record doc/runs/compare.csv [list variant $column] [list $column]]
    foreach row [dict get $record rows] {
        set values([dict get $row variant]) [dict get $row $column]
    }
    if {![info exists values(split)] || ![info exists values(single)]} {
        fail "doc/runs/compare.csv needs a split and a single row"
    }
    return [format_value [expr {$values(single) - $values(split)}]]
}

# injected charge over the input deviation, for each split ratio and gap code, in
# the order of the record
proc datasheet::gap_groups {} {
    set record [read_record doc/runs/gap_sweep.csv \
        {ratio wide_um narrow_um code gap_ns u_v q_fc dq_b3_fc_per_v3} \
        {wide_um narrow_um gap_ns u_v q_fc dq_b3_fc_per_v3}]
    set groups {}
    foreach row [dict get $record rows] {
        set key [list [dict get $row ratio] [dict get $row code]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create row $row points {}]
        }
        set points [dict get $groups $key points]
        lappend points [list [dict get $row u_v] [dict get $row q_fc]]
        dict set groups $key points $points
    }
    return [dict create record $record groups $groups]
}

# the charge at the point nearest u = 0 and its spread over u, which is the part
# that depends on the signal
proc datasheet::gap_summary {points} {
    set nearest {}
    set low {}
    set high {}
    foreach point $points {
        lassign $point u q
        if {$nearest eq "" || abs($u) < abs([lindex $nearest 0])} {
            set nearest $point
        }
        if {$low eq "" || $q < $low} {
            set low $q
        }
        if {$high eq "" || $q > $high} {
            set high $q
        }
    }
    set us [lsort -real [lmap point $points {lindex $point 0}]]
    return [dict create q0 [lindex $nearest 1] spread [expr {$high - $low}] \
        u_low [lindex $us 0] u_high [lindex $us end] count [llength $points]]
}

proc datasheet::gap_table {} {
    set data [gap_groups]
    set lines [list "| split ratio | wide, narrow (um) | gap code | gap (ns) | q near u = 0 (fC) | q spread over u (fC) | cubic term (fC/V3) |" \
                    "|---|---|---|---|---|---|---|"]
    dict for {key group} [dict get $data groups] {
        set row [dict get $group row]
        set summary [gap_summary [dict get $group points]]
        lappend lines "| [join [list [dict get $row ratio] \
            "[format_value [dict get $row wide_um]], [format_value [dict get $row narrow_um]]" \
            [dict get $row code] [format_value [dict get $row gap_ns]] \
            [format_value [dict get $summary q0]] [format_value [dict get $summary spread]] \
            [format_value [dict get $row dq_b3_fc_per_v3]]] { | }] |"
    }
    return [join $lines \n]
}

# the entry whose cubic term is smallest in magnitude, the one that sets HD3
proc datasheet::gap_best {} {
    set best {}
    dict for {key group} [dict get [gap_groups] groups] {
        set cubic [dict get $group row dq_b3_fc_per_v3]
        if {$best eq "" || abs($cubic) < abs([lindex $best 1])} {
            set best [list $key $cubic]
        }
    }
    lassign $best key cubic
    lassign $key ratio code
    return "$ratio at code $code ([format_value $cubic] fC/V3)"
}

proc datasheet::gap_cubic {ratio code} {
    set groups [dict get [gap_groups] groups]
    if {![dict exists $groups [list $ratio $code]]} {
        fail "doc/runs/gap_sweep.csv has no ratio $ratio at code $code"
    }
    return [format_value [dict get $groups [list $ratio $code] row dq_b3_fc_per_v3]]
}

# plots

proc datasheet::gnuplot {script} {
    variable work
    file mkdir [path $work]
    set file [path [file join $work plot.gp]]
    write_file $file $script
    if {[catch {exec gnuplot $file 2>@1} message]} {
        fail "gnuplot failed on $file: $message"
    }
}

proc datasheet::image {name caption} {
    if {![file isfile [path $name]]} {
        fail "missing input: $name"
    }
    return "!\[$caption\]([file tail $name])"
}

# output spectrum of the worst corner's hd3 record, in dB relative to the fundamental
proc datasheet::spectrum {file} {
    set table [meas::first_rows [meas::read_table $file] 256]
    meas::check_sampling [meas::column $table time]
    set vout [meas::column $table vout]
    set fundamental [meas::amplitude $vout 3]
    if {$fundamental < 1e-6} {
        fail "$file has no output tone at bin 3"
    }
    set points {}
    for {set k 1} {$k <= 128} {incr k} {
        set amplitude [expr {max([meas::amplitude $vout $k], 1e-12)}]
        lappend points [list [expr {$k * 16e6 / 256}] [expr {20.0 * log10($amplitude / $fundamental)}]]
    }
    return $points
}

proc datasheet::worst_hd3 {run} {
    set worst {}
    foreach value [dict get [lookup $run hd3] values] {
        if {$worst eq "" || [dict get $value value] > [dict get $worst value]} {
            set worst $value
        }
    }
    return [corner_of [dict get $worst where]]
}

proc datasheet::spectrum_plot {run} {
    variable runs
    variable plots
    variable work
    set corner [worst_hd3 $run]
    set view [view [lookup $run hd3]]
    set record [file join $runs [dict get $run name] spec hd3 $corner hd3.txt]
    if {![file isfile [path $record]]} {
        fail "missing input: $record"
    }
    set data [file join $work spectrum.dat]
    write_file [path $data] [join [lmap point [spectrum [path $record]] {join $point " "}] \n]\n
    set output [file join $plots hd3_spectrum.png]
    gnuplot [string map [list @data@ [path $data] @output@ [path $output] @corner@ $corner @view@ $view] {
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output "@output@"
set title "output spectrum at @corner@, 256 samples, @view@"
set xlabel "frequency (MHz)"
set ylabel "dB relative to the fundamental"
set grid
set key off
set xrange [0:8]
set yrange [-140:10]
plot "@data@" using ($1/1e6):(-140):(0):($2+140) with vectors nohead linewidth 2 linecolor rgb "#3b6ea5"
}]
    return [list $corner [image $output "HD3 spectrum at $corner"]]
}

proc datasheet::response_plot {} {
    variable plots
    variable work
    set record [read_record doc/runs/model_response.csv {freq_hz gain_db} {freq_hz gain_db}]
    set data [file join $work response.dat]
    write_file [path $data] [join [lmap row [dict get $record rows] {
        string cat [dict get $row freq_hz] " " [dict get $row gain_db]}] \n]\n
    set output [file join $plots model_response.png]
    gnuplot [string map [list @data@ [path $data] @output@ [path $output]] {
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output "@output@"
set title "frequency response of the behavioural model"
set format x "%.0s%c"
set xlabel "frequency (Hz)"
set ylabel "gain (dB)"
set logscale x
set grid
set key off
plot "@data@" using 1:2 with lines linewidth 2 linecolor rgb "#3b6ea5"
}]
    return [image $output "frequency response from the model"]
}

# the model's own figures and the transistor figure it is held to, by corner
proc datasheet::model_table {} {
    variable corners
    set record [read_record doc/runs/model.csv [concat name $corners]]
    set lines [list "| figure | [join $corners { | }] |" "|---|[string repeat ---| [llength $corners]]"]
    foreach row [dict get $record rows] {
        set name [dict get $row name]
        if {![string match model_* $name] && ![string match transistor_* $name]} {
            continue
        }
        set cells [list $name]
        foreach corner $corners {
            set field [dict get $row $corner]
            if {$field ne ""} {
                set field [format_value [number $field "doc/runs/model.csv, $name at $corner"]]
            }
            lappend cells $field
        }
        lappend lines "| [join $cells { | }] |"
    }
    if {[llength $lines] == 2} {
        fail "doc/runs/model.csv has no model_ or transistor_ figures"
    }
    return [join $lines \n]
}

# one figure of the model record, such as a clock gap that the model run read
proc datasheet::model_value {name corner} {
    variable corners
    set record [read_record doc/runs/model.csv [concat name $corners]]
    if {$corner ni $corners} {
        fail "doc/runs/model.csv has no corner $corner"
    }
    foreach row [dict get $record rows] {
        if {[dict get $row name] eq $name} {
            return [format_value [number [dict get $row $corner] "doc/runs/model.csv, $name at $corner"]]
        }
    }
    fail "doc/runs/model.csv has no figure $name"
}

# the recorded signoff values of an outside-CI run (make mc, make crossings)
proc datasheet::record_values {name} {
    set record [read_record $name {row where value unit} {value}]
    return $record
}

proc datasheet::mismatch {} {
    set record [record_values doc/runs/mc.csv]
    set lines {}
    foreach row [dict get $record rows] {
        if {[dict get $row row] eq "offset"} {
            lappend lines "[format_value [dict get $row value]] [dict get $row unit] ([dict get $row where])"
        }
    }
    if {![llength $lines]} {
        fail "doc/runs/mc.csv has no offset row"
    }
    return [join $lines {, }]
}

# benches/crossings.toml runs the filter's configuration, so a row that the filter's run shares
# with a block's is the filter's
proc datasheet::crossing_row {runs name} {
    set filter [run_named $runs bluquad]
    if {$name in [lmap row [dict get $filter rows] {dict get $row name}]} {
        return bluquad:$name
    }
    return $name
}

proc datasheet::crossings_table {runs pending} {
    set record [record_values doc/runs/crossings.csv]
    set wheres {}
    set names {}
    foreach row [dict get $record rows] {
        set where [corner_of [dict get $row where]]
        if {$where ni $wheres} {
            lappend wheres $where
        }
        set name [dict get $row row]
        if {$name ni $names} {
            lappend names $name
        }
        dict lappend cell($name) $where [format_value [dict get $row value]]
        set unit($name) [dict get $row unit]
    }
    set lines [list "| row | limit | unit | [join $wheres { | }] |" \
                    "|---|---|---|[string repeat ---| [llength $wheres]]"]
    foreach name $names {
        lassign [holder $runs [crossing_row $runs $name]] run row
        set cells [list $name [dict get [lookup $run $row] limit] $unit($name)]
        foreach where $wheres {
            lappend cells [expr {[dict exists $cell($name) $where] ? [join [dict get $cell($name) $where] " / "] : ""}]
        }
        lappend lines "| [join $cells { | }] |"
    }
    set open {}
    dict for {key reason} $pending {
        if {[string match crossing_* $key]} {
            lappend open "- $key: $reason"
        }
    }
    if {[llength $open]} {
        lappend lines "" "Listed in signoff/pending:" "" {*}$open
    }
    return [join $lines \n]
}

# make powerup: one line a case, its figures in a fixed order
proc datasheet::powerup_table {} {
    set names {gain_187k_db outcm_mv fit_res_mv t_bias_us bias_dev_pct}
    set record [read_record doc/runs/powerup.csv {where figure value} {value}]
    set wheres {}
    foreach row [dict get $record rows] {
        set where [dict get $row where]
        if {$where ni $wheres} {
            lappend wheres $where
        }
        set figure [dict get $row figure]
        if {$figure in $names} {
            set cell($where,$figure) [format_value [dict get $row value]]
        }
    }
    set lines [list "| case | gain at 187.5 kHz (dB) | output common mode minus vcm (mV) |\
        largest sample off the fitted tone (mV) | bias lines within 1% after the ramp (us) |\
        bias lines' largest deviation at the release (%) |" "|---|---|---|---|---|---|"]
    foreach where $wheres {
        set cells [list $where]
        foreach name $names {
            if {![info exists cell($where,$name)]} {
                fail "doc/runs/powerup.csv has no $name for $where"
            }
            lappend cells $cell($where,$name)
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

# the text

proc datasheet::commit {} {
    variable root
    if {[catch {exec git -C $root describe --always --dirty} commit]} {
        fail "cannot read the commit: $commit"
    }
    return $commit
}

proc datasheet::expand {text} {
    set pending [read_pending signoff/pending]
    set runs [load_runs]
    set out {}
    set position 0
    foreach {range name} [regexp -all -inline -indices {\{\{([^{}]+)\}\}} $text] {
        lassign $range start end
        append out [string range $text $position [expr {$start - 1}]]
        set position [expr {$end + 1}]
        set field [string range $text {*}$name]
        set arguments [lassign $field command]
        switch -- $command {
            generated {
                set verdicts [lmap {config run} $runs {
                    string cat "signoff/$config.toml (verdict [dict get $run verdict])"}]
                set value "This datasheet is generated by `make datasheet` (doc/gen/datasheet.tcl from\
                    doc/gen/datasheet_text.md) at commit [commit], from the last `signoff run` of\
                    [join [lrange $verdicts 0 end-1] {, }] and [lindex $verdicts end], and the\
                    recorded runs in doc/runs. Edit those sources, not this file."
            }
            run {
                set run [run_of $runs [lindex $arguments 0]]
                set value "`signoff run signoff/[dict get $run name].toml` in\
                    build/signoff/[dict get $run name] (verdict [dict get $run verdict]), whose\
                    committed inputs match commit [commit]"
            }
            value {
                lassign $arguments name corner
                set value [held_value $runs $name $corner]
            }
            area { set value [area $runs [lindex $arguments 0]] }
            rows { set value [rows_table [run_named $runs bluquad] $pending] }
            block_rows { set value [rows_table [run_named $runs [lindex $arguments 0]] $pending] }
            compare_table { set value [compare_table] }
            compare_delta { set value [compare_delta [lindex $arguments 0]] }
            gap_table { set value [gap_table] }
            gap_best { set value [gap_best] }
            gap_cubic { set value [gap_cubic {*}$arguments] }
            spectrum {
                lassign [spectrum_plot [lindex [holder $runs hd3] 0]] corner value
            }
            response { set value [response_plot] }
            model_table { set value [model_table] }
            model_value { set value [model_value {*}$arguments] }
            mismatch { set value [mismatch] }
            crossings { set value [crossings_table $runs $pending] }
            powerup_table { set value [powerup_table] }
            notes {
                set record [read_record [lindex $arguments 0] {}]
                set value "[lindex $arguments 0] says:\n\n[comments $record]"
            }
            image {
                set value [image [lindex $arguments 0] [lrange $arguments 1 end]]
            }
            default { fail "unknown field {{$field}} in the text" }
        }
        append out $value
    }
    append out [string range $text $position end]
    return $out
}

proc datasheet::main {arguments} {
    variable root
    if {[llength $arguments] < 2 || [llength $arguments] > 3} {
        fail "usage: tclsh doc/gen/datasheet.tcl TEXT OUTPUT ?ROOT?"
    }
    lassign $arguments text output given
    if {$given ne ""} {
        set root $given
    }
    if {![file isfile $text]} {
        fail "missing input: $text"
    }
    set channel [open $text r]
    set source [read $channel]
    close $channel
    write_file $output [expand $source]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {datasheet::main $::argv} message]} {
        puts stderr "datasheet.tcl: $message"
        exit 1
    }
}

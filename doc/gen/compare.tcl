package require Tcl 8.6

namespace eval compare {
    variable columns {err1_pct settle_int1 err2_pct settle_int2 hd3_dbc hd3 out_vppd hd3_level}
    variable benches {settle benches/settle.sp hd3 benches/hd3.sp}
}

proc compare::read_file {path} {
    if {![file isfile $path]} {
        error "missing input: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc compare::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# replace FROM by TO in TEXT, and fail unless it occurs exactly COUNT times
proc compare::swap {text from to count what} {
    set found [regsub -all -line -- $from $text $to text]
    if {$found != $count} {
        error "$what: expected $count matches of '$from', found $found"
    }
    return $text
}

# the 2 um device of every split switch moves from p1w to p1n beside the 0.75 um one, which
# leaves the summed 2.75 um on p1n and the drawn diffusion and wiring unchanged
proc compare::single_int {text block} {
    return [swap $text {^(X\S+ vcmi) p1w (\S+ vss sky130_fd_pr__nfet_01v8 w=2 )} {\1 p1n \2} 4 \
        "extracted $block"]
}

proc compare::single_sc {text what} {
    return [swap $text { bq_swsplit$} { bq_swsingle} 4 $what]
}

# a looser tolerance leaves a numerical floor under the tt figure, so the deck's
# own reltol is replaced, or one is added before the transient
proc compare::tolerance {text what} {
    if {[regexp -line {^\.options? reltol=} $text]} {
        return [swap $text {^\.options? reltol=\S+$} ".options reltol=1e-5" 1 $what]
    }
    return [swap $text {^(\.tran .*)$} ".options reltol=1e-5\n\\1" 1 $what]
}

# the [[cell]] tables of the sign-off configuration, with each integrator pointed at its
# extraction and, for the single switch, at its own schematic, since signoff compares the two
# before it simulates
proc compare::cells {text integrators} {
    set blocks {}
    set current {}
    foreach line [split $text \n] {
        if {[regexp {^\[\[(\w+)\]\]} $line -> kind] || [regexp {^\[(\w+)\]} $line -> kind]} {
            lappend blocks $current
            set current [list $kind]
        }
        if {[llength $current]} {
            lappend current $line
        }
    }
    lappend blocks $current

    set out {}
    set found {}
    foreach block $blocks {
        if {[lindex $block 0] ne "cell"} {
            continue
        }
        set lines [lrange $block 1 end]
        while {[llength $lines] && ([string trim [lindex $lines end]] eq ""
                || [string match "#*" [lindex $lines end]])} {
            set lines [lrange $lines 0 end-1]
        }
        set cell [join $lines \n]
        if {[regexp -line {^name = "(\w+)"$} $cell -> name] && [dict exists $integrators $name]} {
            set paths [dict get $integrators $name]
            set sc [regsub {^bq_int} $name bq_sc]
            if {[dict exists $paths sc]} {
                set cell [swap $cell "^(schematic = \\\[\"spice/$name\\.spice\", )\"spice/$sc\\.spice\"" \
                    "\\1\"[dict get $paths sc]\"" 1 "$name cell"]
                set cell [swap $cell {("build/xschem/bq_cmfb.spice", )"build/xschem/bq_swsplit.spice"\]$} \
                    {\1"build/xschem/bq_swsingle.spice"]} 1 "$name cell"]
            }
            set cell [swap $cell {^extracted = .*$} "extracted = \"[dict get $paths extracted]\"" 1 \
                "$name cell"]
            lappend found $name
        }
        lappend out $cell
    }
    if {![llength $out]} {
        error "no \[\[cell\]\] in the sign-off configuration"
    }
    foreach name [dict keys $integrators] {
        if {$name ni $found} {
            error "no \[\[cell\]\] named $name in the sign-off configuration"
        }
    }
    return [join $out \n\n]
}

proc compare::prepare {dir} {
    variable benches
    set config [read_file signoff/bluquad.toml]
    set levels [read_file benches/filter_levels.spice]

    foreach variant {split single} {
        set here [file join $dir $variant]
        file mkdir $here

        set integrators {}
        set levels_here $levels
        foreach block {bq_int1 bq_int2} {
            set extracted build/extracted/${block}_merged.spice
            if {$variant eq "single"} {
                set sc [regsub {^bq_int} $block bq_sc]
                write_file $here/${block}_merged.spice [single_int [read_file $extracted] $block]
                write_file $here/$sc.spice [single_sc [read_file spice/$sc.spice] $sc]
                dict set integrators $block [dict create extracted $here/${block}_merged.spice \
                    sc $here/$sc.spice]
                set levels_here [swap $levels_here "^\\.include spice/$sc\\.spice\$" \
                    ".include $here/$sc.spice" 1 filter_levels]
            } else {
                dict set integrators $block [dict create extracted $extracted]
            }
        }
        write_file $here/filter_levels.spice $levels_here

        set toml "include = \"signoff/bluquad.limits.toml\"\n\n[cells $config $integrators]\n"
        foreach {bench deck} $benches {
            # the settle testbench reads the filter through its shared fixture
            set text [read_file $deck]
            set fixture {^\.include benches/settle_fixture\.spice$}
            if {[regexp -line -- $fixture $text]} {
                write_file $here/settle_fixture.spice [swap [read_file benches/settle_fixture.spice] \
                    {^\.include benches/filter_levels\.spice$} \
                    ".include $here/filter_levels.spice" 1 benches/settle_fixture.spice]
                set text [swap $text $fixture ".include $here/settle_fixture.spice" 1 $deck]
            } else {
                set text [swap $text {^\.include benches/filter_levels\.spice$} \
                    ".include $here/filter_levels.spice" 1 $deck]
            }
            if {$bench eq "hd3"} {
                set text [tolerance $text $deck]
            }
            write_file $here/$bench.sp $text
            append toml "\n\[\[bench\]\]\nname = \"$bench\"\ndeck = \"$here/$bench.sp\"\n"
            if {$bench eq "hd3"} {
                # at the tighter tolerance the run did not end in signoff's 30 minutes beside
                # other runs, so it may take 60, as the hd3 testbench may in bluquad.toml
                append toml "post = \"tclsh meas/dft.tcl hd3 \$SIGNOFF_DIR/hd3.txt\"\nminutes = 60\n"
            } else {
                append toml "post = \"tclsh meas/settle.tcl \$SIGNOFF_DIR/settle.txt\"\n"
            }
        }
        write_file $dir/$variant.toml $toml
    }
}

# values.csv of a signoff run: row name to value at tt
proc compare::values {run} {
    set path [file join $run spec values.csv]
    set lines [split [string trim [read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        lassign $fields row where value
        if {$where ne "tt"} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$path: row $row has no number ('$value')"
        }
        dict set values $row $value
    }
    return $values
}

proc compare::row {variant run} {
    variable columns
    set values [values $run]
    set fields [list $variant]
    foreach {column row} $columns {
        if {![dict exists $values $row]} {
            error "[file join $run spec values.csv]: no $row at tt"
        }
        lappend fields [dict get $values $row]
    }
    return [join $fields ,]
}

proc compare::record {split single csv commit} {
    variable columns
    set lines [list \
        "# made by make compare (doc/gen/compare.tcl) at commit $commit" \
        "# transistors at tt with all four blocks extracted, gap code 11" \
        "# split is the drawn 2 um on p1w and 0.75 um on p1n, single moves the 2 um gate to p1n (2.75 um on p1n) in both integrators" \
        "# settle runs as in signoff, hd3 with .options reltol=1e-5 at tmax=0.5n" \
        "# on the circuit of commit 8c5357f, hd3 at tmax=0.25n moved by 0.01 dB for either switch (runs outside this target)" \
        "# run folders $split and $single"]
    set header variant
    foreach {column row} $columns {
        append header ,$column
    }
    lappend lines $header [row split $split] [row single $single]
    write_file $csv [join $lines \n]\n
}

if {[info script] eq $::argv0} {
    set command [lindex $::argv 0]
    if {[catch {
        switch -- $command {
            prepare {
                if {[llength $::argv] != 2} {error "usage: compare.tcl prepare DIR"}
                compare::prepare [lindex $::argv 1]
            }
            record {
                if {[llength $::argv] != 5} {error "usage: compare.tcl record SPLIT SINGLE CSV COMMIT"}
                compare::record {*}[lrange $::argv 1 end]
            }
            default {
                error "usage: compare.tcl prepare DIR | record SPLIT SINGLE CSV COMMIT"
            }
        }
    } message]} {
        puts stderr "compare.tcl: $message"
        exit 1
    }
}

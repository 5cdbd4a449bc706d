# bq_clkgen in Magic: four rows of gates in signal order, reset at the top, then the clock input
# with the non-overlap pair and phase 1's early path, phase 1's late path, phase 2 at the bottom.
# Each row is an NMOS strip and a PMOS strip facing each other across a channel of metal4 tracks,
# one track a net, and neighbouring rows share their supply rail. Inputs enter on the left edge,
# where the nets between rows also change rows; the outputs leave on the right edge.
# run from build/layout: magic -dnull -noconsole -rcfile sky130A.magicrc ../../layout/bq_clkgen.tcl

source [file join [file dirname [info script]] draw.tcl]

set model(n) sky130_fd_pr__nfet_01v8
set model(p) sky130_fd_pr__pfet_01v8
set ports {vddd vss clk rst_n gap1 gap0 vbclk p1 p1b p1w p1n p2 p2b p2e rst rstb}

# between neighbouring guard rings, room for a source strap and a drain riser
set ring_gap 1.15
set track_pitch 0.8
set left_edge -9.0
set unit_w 2
set unit_l 2

load bq_clkgen

# a transistor cell from the kit's generator: guard ring with its metal1 on the rail side and the
# gate contact on the channel side; returns its ring, contact span, columns and gate contact
proc transistor_cell {kind w l rail_side} {
    global model cells
    set cell [string map {. p} bq_clkgen_${kind}_${w}_${l}_$rail_side]
    if {[info exists cells($cell)]} {return $cells($cell)}
    load $cell
    box values 0 0 0 0
    set gate_top [expr {$rail_side eq "bottom"}]
    set vias [expr {$rail_side eq "top" ? {viagb 0 viagt 100} : {viagb 100 viagt 0}}]
    sky130::$model($kind)_draw [dict merge [sky130::$model($kind)_defaults] \
        [list w $w l $l nf 1 guard 1 topc $gate_top botc [expr {!$gate_top}] full_metal 1] $vias]
    set ring [lmap v [property FIXED_BBOX] {expr {$v / 200.0}}]
    save $cell
    set columns {}
    foreach layer {ndiffc pdiffc} {
        foreach r [shapes $cell $layer] {
            lassign $r x1 y1 x2 y2
            lappend columns [expr {($x1 + $x2) / 2.0}]
            set span [list $y1 $y2]
        }
    }
    lassign [lindex [shapes $cell polycont] 0] x1 y1 x2 y2
    set gate [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    load bq_clkgen
    set cells($cell) [dict create cell $cell ring $ring span $span \
        columns [lsort -real $columns] gate $gate rail_side $rail_side]
    return $cells($cell)
}

# a row: the rail heights and sides of its two strips, and its track heights, lowest first
proc row {n_rail n_side p_rail p_side channel nets} {
    global strip level track_pitch previous_drain
    set strip(n) [list $n_rail $n_side]
    set strip(p) [list $p_rail $p_side]
    set level [dict create vss $n_rail vddd $p_rail]
    set y $channel
    foreach net $nets {
        dict set level $net $y
        set y [expr {$y + $track_pitch}]
    }
    array unset previous_drain
}

# one transistor centred at x in its strip. A supply source is strapped to the rail left of the
# ring; a source with no track in the row joins the drain of the device before it; a drain with no
# track waits for the device after it; every other net rises to its track
proc transistor {kind x w l source drain gate} {
    global strip level previous_drain
    lassign $strip($kind) rail side
    set geometry [transistor_cell $kind $w $l $side]
    lassign [dict get $geometry ring] rx1 ry1 rx2 ry2
    # the two rows on one rail keep their guard rings apart
    set ring_y [expr {$side eq "bottom" ? $rail + 0.6 : $rail - 0.6}]
    set y [expr {$ring_y - ($side eq "bottom" ? $ry1 : $ry2)}]
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    getcell [dict get $geometry cell] child 0 0

    # source and drain bars at the end of the contacts away from the gate
    lassign [dict get $geometry span] cy1 cy2
    set ybar [expr {$side eq "bottom" ? $y + $cy1 + 0.12 : $y + $cy2 - 0.12}]
    lassign [dict get $geometry columns] cs cd
    set xs [expr {$x + $cs}]
    set xd [expr {$x + $cd}]
    set x_source [expr {$x + $rx1 - 0.35}]
    set x_drain [expr {$x + $rx2 + 0.35}]
    via1 $xs $ybar v
    via1 $xd $ybar v

    if {$source in {vss vddd}} {
        wire m2 $xs $ybar $x_source $ybar 0.36
        wire m2 $x_source $ybar $x_source $ring_y 0.28
        via1 $x_source $ring_y h
    } elseif {[dict exists $level $source]} {
        wire m2 $xs $ybar $x_source $ybar 0.36
        connect $source $x_source $ybar [dict get $level $source]
    } else {
        wire m2 $previous_drain($kind) $ybar $xs $ybar 0.36
    }
    if {[dict exists $level $drain]} {
        wire m2 $xd $ybar $x_drain $ybar 0.36
        connect $drain $x_drain $ybar [dict get $level $drain]
    } else {
        set previous_drain($kind) $xd
    }

    lassign [dict get $geometry gate] gx gy
    via1 [expr {$x + $gx}] [expr {$y + $gy}] h
    connect $gate [expr {$x + $gx}] [expr {$y + $gy}] [dict get $level $gate]
    return [expr {$rx2 - $rx1}]
}

# a slot of one NMOS above or below one PMOS, each given as {w l source drain gate} or empty,
# starting at the row's x
proc slot {n p {extra 0}} {
    global x ring_gap
    set width 0
    foreach kind {n p} spec [list $n $p] {
        if {$spec eq ""} continue
        lassign $spec w l
        set geometry [transistor_cell $kind $w $l [lindex $::strip($kind) 1]]
        lassign [dict get $geometry ring] rx1 ry1 rx2 ry2
        set width [expr {max($width, $rx2 - $rx1)}]
    }
    set x [expr {$x + $extra}]
    set centre [expr {$x + $width / 2.0}]
    foreach kind {n p} spec [list $n $p] {
        if {$spec ne ""} {transistor $kind $centre {*}$spec}
    }
    set x [expr {$x + $width + $ring_gap}]
}

# gates: widths are nmos then pmos
proc inv {in out wn wp {l 0.15}} {
    slot [list $wn $l vss $out $in] [list $wp $l vddd $out $in]
}

proc driver {in out wn wp nf} {
    for {set i 0} {$i < $nf} {incr i} {
        slot [list [expr {$wn / double($nf)}] 0.15 vss $out $in] [list [expr {$wp / double($nf)}] 0.15 vddd $out $in]
    }
}

proc nand2 {name a b out wn wp} {
    slot [list $wn 0.15 vss ${name}_x $b] [list $wp 0.15 vddd $out $b]
    slot [list $wn 0.15 ${name}_x $out $a] [list $wp 0.15 vddd $out $a]
}

proc nand3 {name a b c out wn wp} {
    slot [list $wn 0.15 vss ${name}_y $c] [list $wp 0.15 vddd $out $c]
    slot [list $wn 0.15 ${name}_y ${name}_x $b] [list $wp 0.15 vddd $out $b]
    slot [list $wn 0.15 ${name}_x $out $a] [list $wp 0.15 vddd $out $a]
}

proc nor2 {name a b out wn wp} {
    slot [list $wn 0.15 vss $out $a] [list $wp 0.15 vddd ${name}_x $a]
    slot [list $wn 0.15 vss $out $b] [list $wp 0.15 ${name}_x $out $b]
}

# a gap capacitor unit in the NMOS strip: its top plate straight up in metal4 to the lowest track,
# its bottom plate up in metal3 to its track, or down to the rail
proc unit {top bottom} {
    global x level unit_l strip bus_points
    lassign $strip(n) rail
    # the generator's origin lies 0.73 um right of the capacitor's centre and 1.67 um left of the
    # bottom plate's via3 column; the capacitor keeps 1.34 um from the unrelated metal3 on its left
    set xc [expr {$x + 2.6}]
    set yc [expr {$rail + $unit_l / 2.0 + 0.9}]
    box values [g $xc]um [g $yc]um [g $xc]um [g $yc]um
    getcell bq_clkgen_unit child 0 0
    set xt [expr {$xc - 0.73}]
    wire m4 $xt $yc $xt [dict get $level $top] 0.6
    lappend bus_points($top,[dict get $level $top]) $xt
    set xb [expr {$xc + 1.67}]
    if {$bottom eq "vss"} {
        wire m3 $xb $yc $xb $rail 0.38
        via2 $xb $rail
        via1 $xb $rail h
    } else {
        set yb [dict get $level $bottom]
        wire m3 $xb $yc $xb $yb 0.38
        via3 $xb $yb
        lappend bus_points($bottom,$yb) $xb
    }
    set x [expr {$xc + 2.93}]
}

load bq_clkgen_unit
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $unit_w l $unit_l]]
save bq_clkgen_unit
load bq_clkgen

# rails, from the bottom: vss, vddd, vss, vddd, vss
set rail_y {0.0 19.0 41.0 63.0 84.0}
lassign $rail_y vss0 vdd1 vss2 vdd3 vss4

# phase 2
row $vss0 bottom $vdd1 top 5.0 {n2 n2b w1 w2 u2 v4 fb2 p2e p2b p2}
set x 0.0
inv n2 n2b 4 4
inv n2b w1 0.42 0.84 0.3
inv w1 w2 0.42 0.84
nand2 u2 n2b w2 u2 3 8
nor2 v4 n2 w1 v4 2 4
inv p2b fb2 0.42 0.84 0.2
driver n2b p2e 2 8 2
driver u2 p2b 24 24 8
driver v4 p2 4 16 4
set row_end(4) $x
set tracks(4) $level

# phase 1, late path
row $vss2 top $vdd1 bottom 25.0 {p1nd z1 z u1 v2 f1 fb1 p1b p1}
set x 0.0
inv p1nd z1 0.42 0.84 0.3
inv z1 z 0.42 0.84 0.5
nand2 u1 p1nd z u1 1.5 2
inv u1 v2 1.5 3
inv p1 f1 0.42 0.84 0.2
inv f1 fb1 0.42 0.84 0.2
driver u1 p1b 12 24 8
driver v2 p1 4 8 4
set row_end(3) $x
set tracks(3) $level

# clock input, non-overlap pair and phase 1's early path; y lowest, under the units' top plates
row $vss2 bottom $vdd3 top 46.5 {y g0s g1s ys clk ckb ck fb2 fb1 n1 n2 n1b yw vbclk gap0 gap1 p1wd p1nd p1w p1n}
set x 0.0
inv clk ckb 1 4
inv ckb ck 1 2
nor2 nor1 ckb fb2 n1 2 2
nor2 nor2 ck fb1 n2 1 4
inv n1 n1b 1.5 6
inv n1b yw 2 4
slot {2 1 vss ys vbclk} {}
slot {2 1 vss ys vbclk} {}
slot {2 1 vss ys vbclk} {}
slot {2 1 vss ys vbclk} {}
slot {1 0.15 ys y n1b} {2 0.15 vddd y n1b} 0.8
slot {1 0.15 vss g0s gap0} {}
slot {2 0.15 vss g1s gap1} {}
unit y vss
unit y g0s
unit y g1s
unit y g1s
inv y p1nd 0.42 1.5
inv yw p1wd 1 2
driver p1wd p1w 2 4 2
driver p1nd p1n 1 2 1
set row_end(2) $x
set tracks(2) $level

# reset retiming
row $vss4 top $vdd3 bottom 66.5 {rst_n rnb rn ckb ck ma mb mc m sa sb sc q qb qq rstb rst}
set x 0.0
inv rst_n rnb 0.5 1
inv rnb rn 0.5 1
nand2 ma rn ckb ma 1 1
nand3 mb m ck rn mb 1.5 1
nand2 mc rn m mc 1 1
nand3 mm ma mb mc m 1.5 1
nand2 sa m ck sa 1 1
nand3 sb q ckb rn sb 1.5 1
nand2 sc m q sc 1 1
nand3 sq sa sb sc q 1.5 1
inv q qb 0.5 1
inv qb qq 0.5 1
driver qb rstb 2 4 2
driver qq rst 2 4 2
set row_end(1) $x
set tracks(1) $level

set right_edge [expr {max($row_end(1), $row_end(2), $row_end(3), $row_end(4)) + 1.0}]

# nets between rows, each on its own metal3 link left of the gates
foreach {net from to spine} {
    n2 2 4 -1.0  fb2 4 2 -2.0  fb1 3 2 -3.0  p1nd 2 3 -4.0  ckb 2 1 -5.0  ck 2 1 -6.0
} {
    set y1 [dict get $tracks($from) $net]
    set y2 [dict get $tracks($to) $net]
    link $spine $y1 $net $y2 $net
}

# inputs from the left edge, outputs to the right edge
foreach {net row} {clk 2 vbclk 2 gap0 2 gap1 2 rst_n 1} {
    lappend bus_points($net,[dict get $tracks($row) $net]) [expr {$left_edge + 0.5}]
}
foreach {net row} {p1w 2 p1n 2 p1b 3 p1 3 p2e 4 p2b 4 p2 4 rstb 1 rst 1} {
    lappend bus_points($net,[dict get $tracks($row) $net]) [expr {$right_edge - 0.5}]
}
foreach key [array names bus_points] {
    lassign [split $key ,] net y
    bus $y $bus_points($key) 0.4
}

# nwell over both pmos strips of each vddd rail, rails, and the supplies joined on the left
foreach {bottom top} {8.0 25.5 53.5 67.5} {
    rect nwell [expr {$left_edge + 2.0}] $bottom $right_edge $top
}
foreach rail $rail_y {wire m1 [expr {$left_edge + 1.0}] $rail $right_edge $rail 1.6}
foreach net {vss vddd} x_rail [list [expr {$left_edge + 1.2}] [expr {$left_edge + 1.8}]] {
    set rails [expr {$net eq "vss" ? [list $vss0 $vss2 $vss4] : [list $vdd1 $vdd3]}]
    wire m2 $x_rail [lindex $rails 0] $x_rail [lindex $rails end] 0.4
    foreach rail $rails {via1 $x_rail $rail h}
}

# ports, in port order
set label_at [dict create vss [list [expr {$left_edge + 1.2}] $vss2 m2] \
    vddd [list [expr {$left_edge + 1.8}] $vdd3 m2]]
foreach {net row} {clk 2 vbclk 2 gap0 2 gap1 2 rst_n 1} {
    dict set label_at $net [list [expr {$left_edge + 0.5}] [dict get $tracks($row) $net] m4]
}
foreach {net row} {p1w 2 p1n 2 p1b 3 p1 3 p2e 4 p2b 4 p2 4 rstb 1 rst 1} {
    dict set label_at $net [list [expr {$right_edge - 0.5}] [dict get $tracks($row) $net] m4]
}
set index 1
foreach net $ports {
    lassign [dict get $label_at $net] xl yl layer
    box values [g [expr {$xl - 0.1}]]um [g [expr {$yl - 0.1}]]um [g [expr {$xl + 0.1}]]um [g [expr {$yl + 0.1}]]um
    label $net c $layer
    port make $index
    incr index
}

save bq_clkgen
gds write bq_clkgen.gds
puts "bq_clkgen drawn"
quit -noprompt

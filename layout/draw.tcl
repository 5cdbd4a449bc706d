# drawing procedures of the block scripts, lengths in um on the 5 nm grid

proc g {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# a straight wire between two points on one axis
proc wire {layer x1 y1 x2 y2 width} {
    set h [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] $y2
    } elseif {$y1 == $y2} {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y1 + $h}]
    } else {
        error "wire $layer from ($x1, $y1) to ($x2, $y2) is not straight"
    }
}

# via1 with the extra metal1 enclosure along x (h) or y (v)
proc via1 {x y {dir h}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$dir eq "h"} {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    }
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# metal2 to metal4 at one point, the metal3 between them large enough for its minimum area
proc via23 {x y} {
    via2 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via3 $x $y
}

# a metal3 riser from metal2 at (x, y1) to a metal4 bus at (x, y2)
proc drop {x y1 y2} {
    via2 $x $y1
    wire m3 $x $y1 $x $y2 0.38
    via3 $x $y2
}

# a metal4 bus joining the given x positions at height y
proc bus {y xs {width 0.6}} {
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    wire m4 $x1 $y $x2 $y $width
}

proc port_label {net x y index} {
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $net c m4
    port make $index
}

# a device cell from the kit's generator, drawn once, gate contacts below the channel and the guard
# ring's metal1 on the given side; returns the centres of its source/drain contact columns, the top
# of those contacts, its gate contacts and its guard ring, read back from the cell as drawn
proc device {cell model w l nf {ring_side bottom}} {
    global device_geometry
    if {[info exists device_geometry($cell)]} {return $device_geometry($cell)}
    set parent [cellname list self]
    load $cell
    box values 0 0 0 0
    set vias [expr {$ring_side eq "top" ? {viagb 0 viagt 100} : {viagb 100 viagt 0}}]
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] \
        [list w $w l $l nf $nf guard 1 topc 0 botc 1 full_metal 1] $vias]
    set ring [lmap v [property FIXED_BBOX] {expr {$v / 200.0}}]
    save $cell
    set columns {}
    set gates {}
    foreach layer {ndiffc pdiffc} {
        foreach r [shapes $cell $layer] {
            lassign $r x1 y1 x2 y2
            lappend columns [expr {($x1 + $x2) / 2.0}]
            set top $y2
        }
    }
    foreach r [shapes $cell polycont] {
        lassign $r x1 y1 x2 y2
        lappend gates [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    load $parent
    set device_geometry($cell) [dict create columns [lsort -real $columns] top $top \
        gates [lsort -real -index 0 $gates] ring $ring side $ring_side]
}

# rectangles of one layer in a saved cell, in um
proc shapes {cell layer} {
    set channel [open $cell.mag]
    set current ""
    set found {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {$current eq $layer && [lindex $line 0] eq "rect"} {
            lappend found [lmap v [lrange $line 1 4] {expr {$v / 200.0}}]
        }
    }
    close $channel
    return $found
}

# a transistor, or a group sharing one diffusion, centred at (x, y). columns is the net of each
# source/drain column from left to right, gates the net of each finger (or one net for all).
# Options:
#   exits       net x ...: each source/drain net gets a metal2 bar across its columns, out to x
#   rows        net n ...: the bar's row, counted down from the top of the contacts (default: the
#               order of exits, one row for a single finger's two nets)
#   gate_exits  net {x ...} ...: each gate net's fingers are joined in metal1 on the contact row
#               and brought out in metal2 to every x
#   body_exits  {x ...}: the guard ring's metal1 side, brought out in metal2 from body_via
#   body_via    x of the via on the guard ring, from the centre
# Returns the points where each net can leave: sd.NET {x y}, gate.NET {{x ...} y}, body {{x ...} y}.
proc fet {cell x y columns gates args} {
    global device_geometry
    set options [dict merge {rows {} body_exits {} body_via 0} $args]
    set geometry $device_geometry($cell)
    set xc [dict get $geometry columns]
    set contacts [dict get $geometry gates]
    lassign [dict get $geometry ring] rx1 ry1 rx2 ry2
    if {[llength $columns] != [llength $xc]} {
        error "$cell has [llength $xc] columns, $columns given"
    }
    if {[llength $gates] == 1} {set gates [lrepeat [llength $contacts] $gates]}
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $cell child 0 0

    # source and drain bars
    set result [dict create]
    set i 0
    dict for {net xe} [dict get $options exits] {
        set row [expr {[llength $columns] == 2 ? 0 : $i}]
        if {[dict exists $options rows $net]} {set row [dict get $options rows $net]}
        set ybar [expr {$y + [dict get $geometry top] - 0.18 - 0.8 * $row}]
        set xs {}
        foreach c $columns xcol $xc {
            if {$c eq $net} {
                via1 [expr {$x + $xcol}] $ybar v
                lappend xs [expr {$x + $xcol}]
            }
        }
        set x1 [tcl::mathfunc::min {*}$xs $xe]
        set x2 [tcl::mathfunc::max {*}$xs $xe]
        rect m2 [expr {$x1 - 0.13}] [expr {$ybar - 0.18}] [expr {$x2 + 0.13}] [expr {$ybar + 0.18}]
        dict set result sd $net [list $xe $ybar]
        incr i
    }

    # gates: each net's contacts joined in metal1, a via1 at the middle of the strap and metal2
    # out to its exits
    # The generator alternates the contacts of short multi-finger gates below and above the channel,
    # so the row above gets a strap and exits of its own (gate_top).
    set y_first [lindex $contacts 0 1]
    foreach yc [lsort -real -unique [lmap contact $contacts {lindex $contact 1}]] {
        set key [expr {$yc == $y_first ? "gate" : "gate_top"}]
        set yg [expr {$y + $yc}]
        dict for {net xs} [dict get $options gate_exits] {
            set xf {}
            foreach contact $contacts gate $gates {
                if {$gate eq $net && [lindex $contact 1] == $yc} {lappend xf [expr {$x + [lindex $contact 0]}]}
            }
            if {![llength $xf]} continue
            set xg1 [tcl::mathfunc::min {*}$xf]
            set xg2 [tcl::mathfunc::max {*}$xf]
            rect m1 [expr {$xg1 - 0.145}] [expr {$yg - 0.115}] [expr {$xg2 + 0.145}] [expr {$yg + 0.115}]
            set xv [expr {($xg1 + $xg2) / 2.0}]
            via1 $xv $yg h
            set x1 [tcl::mathfunc::min $xv {*}$xs]
            set x2 [tcl::mathfunc::max $xv {*}$xs]
            rect m2 [expr {$x1 - 0.14}] [expr {$yg - 0.18}] [expr {$x2 + 0.14}] [expr {$yg + 0.18}]
            dict set result $key $net [list $xs $yg]
        }
    }

    # body from the guard ring
    set yb [expr {$y + ([dict get $geometry side] eq "top" ? $ry2 : $ry1)}]
    set xb [expr {$x + [dict get $options body_via]}]
    via1 $xb $yb h
    set xs [dict get $options body_exits]
    set x1 [tcl::mathfunc::min $xb {*}$xs]
    set x2 [tcl::mathfunc::max $xb {*}$xs]
    rect m2 [expr {$x1 - 0.14}] [expr {$yb - 0.18}] [expr {$x2 + 0.14}] [expr {$yb + 0.18}]
    dict set result body [list $xs $yb]
    return $result
}

# the n half's name of a p half net, from the block's mirror_net table; shared nets keep theirs
proc other {net} {
    global mirror_net
    if {[info exists mirror_net($net)]} {return $mirror_net($net)}
    return $net
}

proc other_side {s net} {
    if {$s < 0} {return $net}
    return [other $net]
}

# a riser from metal2 at (x, y) to the metal4 bus of a net at height to, kept for the bus
proc connect {net x y to} {
    global bus_points
    drop $x $y $to
    lappend bus_points($net,$to) $x
}

# every bus as long as its risers need; widths by net, 0.6 otherwise
proc draw_buses {{widths {}}} {
    global bus_points
    foreach key [array names bus_points] {
        lassign [split $key ,] net y
        set width 0.6
        if {[dict exists $widths $net]} {set width [dict get $widths $net]}
        bus $y $bus_points($key) $width
    }
}

# a device placed by fet, every net risen or dropped to its bus: to gives the bus height of each
# source/drain, gate and body net; exits, gate_exits, body_exits and body_via are offsets from x
proc place {cell x y columns gates body to exits gate_exits body_exits {rows {}} {body_via 0}} {
    set shifted {}
    dict for {net offset} $exits {dict set shifted $net [expr {$x + $offset}]}
    set gate_shifted {}
    dict for {net offsets} $gate_exits {
        dict set gate_shifted $net [lmap offset $offsets {expr {$x + $offset}}]
    }
    set points [fet $cell $x $y $columns $gates exits $shifted rows $rows gate_exits $gate_shifted \
        body_exits [lmap offset $body_exits {expr {$x + $offset}}] body_via $body_via]
    dict for {net point} [dict get $points sd] {
        lassign $point xe ye
        connect $net $xe $ye [dict get $to $net]
    }
    foreach key {gate gate_top} {
        if {![dict exists $points $key]} continue
        dict for {net point} [dict get $points $key] {
            lassign $point xs yg
            foreach xe $xs {connect $net $xe $yg [dict get $to $net]}
        }
    }
    lassign [dict get $points body] xs yb
    foreach xe $xs {connect $body $xe $yb [dict get $to $body]}
}

# a device on the p half centred d left of the axis and its mirror image d right of it, in the p
# half's nets and offsets: columns and gates from left to right, exits and gate exits as offsets
# from the centre. A mirrored net goes to its own bus where to names one, else to the same height.
proc twin {cell d y columns gates body to exits gate_exits body_exits {rows {}} {body_via 0} {axis 0}} {
    place $cell [expr {$axis - $d}] $y $columns $gates $body $to $exits $gate_exits $body_exits $rows $body_via
    set to_n {}
    dict for {net level} $to {
        if {![dict exists $to_n [other $net]]} {
            dict set to_n [other $net] [expr {[dict exists $to [other $net]] ? [dict get $to [other $net]] : $level}]
        }
    }
    set exits_n {}
    dict for {net offset} $exits {dict set exits_n [other $net] [expr {-$offset}]}
    set gates_n {}
    dict for {net offsets} $gate_exits {dict set gates_n [other $net] [lmap o $offsets {expr {-$o}}]}
    set rows_n {}
    dict for {net row} $rows {dict set rows_n [other $net] $row}
    place $cell [expr {$axis + $d}] $y [lreverse [lmap net $columns {other $net}]] \
        [lreverse [lmap net $gates {other $net}]] [other $body] $to_n $exits_n $gates_n \
        [lmap o $body_exits {expr {-$o}}] $rows_n [expr {-$body_via}]
}

# a metal3 link at x between metal4 at two heights, each of them on a net's bus when the net is
# given there
proc link {x y1 net1 y2 net2} {
    global bus_points
    via3 $x $y1
    wire m3 $x $y1 $x $y2 0.38
    via3 $x $y2
    if {$net1 ne ""} {lappend bus_points($net1,$y1) $x}
    if {$net2 ne ""} {lappend bus_points($net2,$y2) $x}
}

# a MIM capacitor from the kit's generator with its capacitor centred at (x, y), the bottom plate's
# contact on side s (1 right, -1 left)
proc mim {cell w l x y s} {
    if {[lsearch [cellname list allcells] $cell] < 0} {
        set parent [cellname list self]
        load $cell
        box values 0 0 0 0
        sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
            [list w $w l $l]]
        save $cell
        load $parent
    }
    box values [g [expr {$x + $s * 0.73}]]um [g $y]um [g [expr {$x + $s * 0.73}]]um [g $y]um
    getcell $cell [expr {$s < 0 ? "h" : "0"}] child 0 0
    return [list [expr {$x + $s * ($w / 2.0 + 1.4)}] [expr {$y + $l / 2.0 + 0.2}]]
}

# the integrators' capacitor array: column_caps from the axis outwards, each column one capacitor,
# rows units a column in a ring of dummy units; the block script sets the sizes and plates
proc column_x {s j} {
    global axis_gap cap_w pitch_x
    return [expr {$s * ($axis_gap / 2.0 + $cap_w / 2.0 - 0.195 + $j * $pitch_x)}]
}

proc row_y {r} {
    global cap_l pitch_y ring_gap rows
    return [expr {$cap_l / 2.0 + 0.2 + $r * $pitch_y + ($r > 0 ? $ring_gap : 0) + ($r > $rows ? $ring_gap : 0)}]
}

proc array_geometry {} {
    global column_caps rows units per_column ncol top_row contact cap_w y_pad_south y_pad_north
    set ncol [expr {[llength $column_caps] + 1}]
    set top_row [expr {$rows + 1}]
    foreach c [lsort [array names units]] {
        set n [llength [lsearch -all $column_caps $c]]
        set per_column($c) [expr {$units($c) / $n}]
        if {$units($c) % $n || $per_column($c) > $rows} {
            error "$c: $units($c) units do not fill $n columns of $rows rows"
        }
    }
    set contact [expr {$cap_w / 2.0 + 1.4}]
    set y_pad_south [expr {([row_y 0] + [row_y 1]) / 2.0}]
    set y_pad_north [expr {([row_y $rows] + [row_y $top_row]) / 2.0}]
}

# units, dummy ring and each column's plates joined in metal4, top plates over the units and bottom
# plates along their contacts; a column leaves in metal2 under the dummy row, south for the sampling
# capacitors and the integrating columns listed in south, north for every integrating column
proc capacitor_array {block integrating south} {
    global cap_w cap_l column_caps rows ncol top_row per_column contact axis_gap plates
    global y_pad_south y_pad_north array_south array_north
    load ${block}_mim
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $cap_w l $cap_l]]
    save ${block}_mim
    load $block

    # units, the left half mirrored so that every bottom-plate contact faces outwards
    foreach s {-1 1} {
        for {set j 0} {$j < $ncol} {incr j} {
            set x [column_x $s $j]
            for {set r 0} {$r <= $top_row} {incr r} {
                set y [row_y $r]
                box values [g [expr {$x + $s * 0.73}]]um [g $y]um [g [expr {$x + $s * 0.73}]]um [g $y]um
                getcell ${block}_mim [expr {$s < 0 ? "h" : "0"}] child 0 0
                set cap [lindex $column_caps $j]
                if {$cap eq "" || $r == 0 || $r > $per_column($cap)} {
                    # dummy: top plate strapped to its bottom-plate contact
                    rect m4 [expr {$x + $s * ($cap_w / 2.0 - 0.6)}] [expr {$y - 0.5}] \
                        [expr {$x + $s * ($contact + 0.2)}] [expr {$y + 0.5}]
                    set dummy($s,$j,$r) 1
                }
            }
        }
    }

    # dummies joined into one ring
    foreach s {-1 1} {
        for {set j 0} {$j < $ncol} {incr j} {
            set x [column_x $s $j]
            foreach r [list 0 $top_row] {
                set y [row_y $r]
                if {$j < $ncol - 1} {
                    rect m4 [expr {$x + $s * $contact}] [expr {$y - 0.3}] \
                        [expr {[column_x $s [expr {$j + 1}]] - $s * ($cap_w / 2.0 - 0.6)}] [expr {$y + 0.3}]
                }
            }
            for {set r 0} {$r < $top_row} {incr r} {
                if {[info exists dummy($s,$j,$r)] && [info exists dummy($s,$j,[expr {$r + 1}])]} {
                    wire m4 $x [row_y $r] $x [row_y [expr {$r + 1}]] 0.52
                }
            }
        }
    }
    foreach r [list 0 $top_row] {
        rect m4 [expr {-$axis_gap / 2.0 - 0.6}] [expr {[row_y $r] - 0.3}] [expr {$axis_gap / 2.0 + 0.6}] [expr {[row_y $r] + 0.3}]
    }

    # column straps
    foreach s {-1 1} {
        for {set j 0} {$j < $ncol - 1} {incr j} {
            set cap [lindex $column_caps $j]
            lassign $plates($s,$cap) top bottom
            set x [column_x $s $j]
            set xs [list $x [expr {$x + $s * $contact}]]
            set y1 [row_y 1]
            set y2 [row_y $per_column($cap)]
            set go_south [expr {$cap ne $integrating || $j in $south}]
            set go_north [expr {$cap eq $integrating}]
            if {$go_south} {set y1 $y_pad_south}
            if {$go_north} {set y2 $y_pad_north}
            wire m4 [lindex $xs 0] $y1 [lindex $xs 0] $y2 0.52
            wire m4 [lindex $xs 1] $y1 [lindex $xs 1] $y2 0.48
            foreach xe $xs net [list $top $bottom] {
                if {$go_south} {
                    via23 $xe $y_pad_south
                    lappend array_south($net) $xe
                }
                if {$go_north} {
                    via23 $xe $y_pad_north
                    lappend array_north($net) $xe
                }
            }
        }
    }
}

# the array's south plates down in metal2 to their buses in the south channel
proc south_drops {} {
    global array_south level y_pad_south bus_points
    foreach net [array names array_south] {
        foreach x $array_south($net) {
            wire m2 $x $y_pad_south $x $level($net) 0.28
            via23 $x $level($net)
            lappend bus_points($net,$level($net)) $x
        }
    }
}

# clock lines from y down: the lines that continue up to the OTA cell first, at long_pitch
proc clock_lines {y long_pitch} {
    global clocks level
    foreach net $clocks {
        set level($net) $y
        set y [expr {$y - ($net in {p2b p2 p1b p1 rst} ? $long_pitch : 1.5)}]
    }
}

proc switch_cell {key kind} {
    global size model block
    lassign $size($key) w l nf
    set cell ${block}_$key
    return [list $cell [device $cell $model($kind) [expr {$w / double($nf)}] $l $nf]]
}

# a device on the p half, its centre d from the axis, and its mirror image, both resting on the
# switch row; columns are the p half's from left to right, its source/drain nets rise spread either
# side of the centre
proc mirrored {key kind d columns gate body {spread 0.6}} {
    global row_bottom level
    lassign [switch_cell $key $kind] cell geometry
    set y [expr {$row_bottom - [lindex [dict get $geometry ring] 1]}]
    set order {}
    foreach net $columns {if {[lsearch $order $net] < 0} {lappend order $net}}
    set exits {}
    set i 0
    foreach net $order {
        dict set exits $net [expr {(2.0 * $i / ([llength $order] - 1) - 1) * $spread}]
        incr i
    }
    set to [dict create $gate $level($gate) $body $level($body)]
    foreach net $order {
        dict set to $net $level($net)
        if {[info exists level([other $net])]} {dict set to [other $net] $level([other $net])}
    }
    set body_x [expr {$kind eq "pl" ? -1.0 : -0.7}]
    twin $cell $d $y $columns $gate $body $to $exits [list $gate 0] $body_x {} $body_x
}

# shorting switches stacked on the axis above the switch row, each its own mirror image; each entry
# gives its source/drain, guard-ring and gate exits a side, listed from the top level down
proc axis_stack {stack} {
    global row_bottom level
    set level_top $row_bottom
    set previous ""
    for {set i [expr {[llength $stack] - 8}]} {$i >= 0} {incr i -8} {
        lassign [lrange $stack $i [expr {$i + 7}]] key kind columns gate body sd bx gx
        lassign [switch_cell $key $kind] cell geometry
        lassign [dict get $geometry ring] rx1 ry1 rx2 ry2
        # two PMOS levels stand apart by the well spacing
        set gap [expr {$level_top == $row_bottom ? 0 : ($kind eq "pl" && $previous eq "pl" ? 2.8 : 1.5)}]
        set y [expr {$level_top + $gap - $ry1}]
        set previous $kind
        lassign $columns left right
        set to [dict create $left $level($left) $right $level($right) $gate $level($gate) $body $level($body)]
        place $cell 0 $y $columns $gate $body $to [list $left -$sd $right $sd] \
            [list $gate [expr {$gx == 0 ? 0 : [list -$gx $gx]}]] [list -$bx $bx]
        set level_top [expr {$y + $ry2}]
    }
    return $level_top
}

# a metal3 riser at x from y down to the vss line
proc vss_riser {x y} {
    global level bus_points
    wire m3 $x $y $x $level(vss) 0.38
    via3 $x $level(vss)
    lappend bus_points(vss,$level(vss)) $x
}

# the OTA cell above the array, its input channel over the top dummy row, the array's north plates
# up to its channel and vcm up the axis in metal3; returns the cell's origin height
proc place_ota {} {
    global cap_l top_row array_north y_pad_north bus_points level ota_level ota_points
    set oy [expr {[row_y $top_row] + $cap_l / 2.0 + 1.0}]
    box values 0um [g $oy]um 0um [g $oy]um
    getcell bq_ota child 0 0
    foreach net [array names array_north] {
        set y [expr {$oy + $ota_level([string map {outn out outp out} $net])}]
        foreach x $array_north($net) {
            wire m2 $x $y_pad_north $x $y 0.28
            via23 $x $y
            lappend bus_points($net,$y) $x
        }
        lappend bus_points($net,$y) {*}$ota_points($net)
    }

    set y [expr {$oy + $ota_level(vcm)}]
    link 0 $level(vcm) vcm $y vcm
    lappend bus_points(vcm,$y) {*}$ota_points(vcm)
    return $oy
}

# the OTA cell's clock lines from the clock lines below, up the left edge from x outwards, nested;
# then vss and vdda up the left edge outside them, crossing under them in metal3, to the cell's lines
# above the clock lines' ends
proc ota_clock_spurs {oy x pitch} {
    global level ota_level ota_edge bus_points
    foreach net {p2b p2 p1b p1 rst} {
        set y [expr {$oy + $ota_level($net)}]
        wire m4 $x $level($net) $x [expr {$y + 0.2}] 0.4
        wire m4 $x $y -$ota_edge $y 0.4
        lappend bus_points($net,$level($net)) $x
        set x [expr {$x - $pitch}]
    }
    foreach net {vss vdda} rail {2.5 4.0} y_ota [list $ota_level(cm_vss) $ota_level(cm_vdda)] {
        set x_rail [expr {$x + $pitch - $rail}]
        set x_in [expr {1.0 - $ota_edge}]
        lappend bus_points($net,$level($net)) $x_in
        via3 $x_in $level($net)
        wire m3 $x_in $level($net) $x_rail $level($net) 0.4
        via3 $x_rail $level($net)
        set y_top [expr {$oy + $y_ota}]
        wire m4 $x_rail [expr {$level($net) - 0.5}] $x_rail [expr {$y_top + 0.5}] 1.0
        wire m4 $x_rail $y_top [expr {1.5 - $ota_edge}] $y_top 0.6
    }
}

# every bus drawn, the ports labelled in port order at the given points, the cell written
proc finish_block {block ports label_at} {
    global clocks
    draw_buses [concat {*}[lmap net $clocks {list $net 0.4}]]
    set index 1
    foreach net $ports {
        lassign [dict get $label_at $net] x y
        port_label $net $x $y $index
        incr index
    }
    save $block
    gds write $block.gds
    puts "$block drawn"
}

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
    set yc [expr {$y + [lindex $contacts 0 1]}]
    set yg $yc
    dict for {net xs} [dict get $options gate_exits] {
        set xf {}
        foreach contact $contacts gate $gates {
            if {$gate eq $net} {lappend xf [expr {$x + [lindex $contact 0]}]}
        }
        set xg1 [tcl::mathfunc::min {*}$xf]
        set xg2 [tcl::mathfunc::max {*}$xf]
        rect m1 [expr {$xg1 - 0.145}] [expr {$yc - 0.115}] [expr {$xg2 + 0.145}] [expr {$yc + 0.115}]
        set xv [expr {($xg1 + $xg2) / 2.0}]
        via1 $xv $yg h
        set x1 [tcl::mathfunc::min $xv {*}$xs]
        set x2 [tcl::mathfunc::max $xv {*}$xs]
        rect m2 [expr {$x1 - 0.14}] [expr {$yg - 0.18}] [expr {$x2 + 0.14}] [expr {$yg + 0.18}]
        dict set result gate $net [list $xs $yg]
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
    dict for {net point} [dict get $points gate] {
        lassign $point xs yg
        foreach xe $xs {connect $net $xe $yg [dict get $to $net]}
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

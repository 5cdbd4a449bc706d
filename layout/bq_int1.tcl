# bq_int1 in Magic: the capacitor array in the middle, the OTA cell of layout/bq_ota.tcl above it,
# the switches below it and the clock lines below them. The p half lies left of x = 0, the n half
# is its mirror image.
# run from build/layout after bq_ota.tcl: magic -dnull -noconsole -rcfile sky130A.magicrc ../../layout/bq_int1.tcl

source [file join [file dirname [info script]] draw.tcl]

# capacitor unit (W, L in um) and units a side, as in spice/bq_sc1.spice
set cap_w 10
set cap_l 10
set units(CA) 24
set units(C1) 5
set units(C4) 5

# switch sizes as in spice/bq_sc1.spice and xschem/bq_swsplit.sch: W, L and fingers as drawn
set size(Mt1)   {12 0.15 1}
set size(Mt1b)  {72 0.35 6}
set size(Ms)    {8 0.15 1}
set size(Msb)   {16 0.35 5}     ;# an odd number of fingers keeps it symmetric about the axis
set size(Mg)    {4 0.15 1}
set size(Mt4)   {6 0.15 1}
set size(Mt4b)  {36 0.35 3}
set size(Mq4)   {4 0.15 1}
set size(Mq4b)  {8 0.35 1}
set size(Mr1)   {1 0.15 1}
set size(Mr2)   {1 0.15 1}
set size(Mr2b)  {2 0.35 1}
set size(Mwide)   {2 0.15 1}    ;# W=4 nf=2 in the schematic, drawn as two devices so each keeps its gate contact
set size(Mnarrow) {1.5 0.15 1}

set model(n)  sky130_fd_pr__nfet_01v8
set model(nl) sky130_fd_pr__nfet_01v8_lvt
set model(pl) sky130_fd_pr__pfet_01v8_lvt

set ports {vdda vss inp inn fbp fbn outp outn vbp vbpc vbnc vbn vcm vcmi p1 p1b p1w p1n p2 p2b p2e rst rstb}

# the n half's name of each p half net; the rest are shared
array set mirror_net {vgp vgn outn outp b1p b1n a1p a1n b4p b4n a4p a4n inp inn fbp fbn}

# capacitor array: columns counted from the axis outwards, the same on both halves, each column
# one capacitor, so CA's, C1's and C4's centroids lie on the axis; C1 and C4 sit in the middle of
# each half with CA on both sides, their spare unit a dummy at the top
set column_caps {CA CA C1 C4 CA CA}
set rows 6
set pitch_x 13.06
set pitch_y 11.6
# room for the via stacks between the dummy rows and the active rows
set ring_gap 2.0
# between the halves' top plates, where vcm crosses the array in metal3
set axis_gap 6.0
set plates(-1,CA) {vgp outn}
set plates(-1,C1) {b1p a1p}
set plates(-1,C4) {b4p a4p}
foreach c {CA C1 C4} {set plates(1,$c) [lmap net $plates(-1,$c) {other $net}]}

set ncol [expr {[llength $column_caps] + 1}]
set top_row [expr {$rows + 1}]
foreach c {CA C1 C4} {
    set n [llength [lsearch -all $column_caps $c]]
    set per_column($c) [expr {$units($c) / $n}]
    if {$units($c) % $n || $per_column($c) > $rows} {
        error "$c: $units($c) units do not fill $n columns of $rows rows"
    }
}

# x of a column's top plate centre on side s (-1 left, 1 right), y of a row's centre
proc column_x {s j} {
    global axis_gap cap_w pitch_x
    return [expr {$s * ($axis_gap / 2.0 + $cap_w / 2.0 - 0.195 + $j * $pitch_x)}]
}
proc row_y {r} {
    global cap_l pitch_y ring_gap rows
    return [expr {$cap_l / 2.0 + 0.2 + $r * $pitch_y + ($r > 0 ? $ring_gap : 0) + ($r > $rows ? $ring_gap : 0)}]
}
set contact [expr {$cap_w / 2.0 + 1.4}]
set y_pad_south [expr {([row_y 0] + [row_y 1]) / 2.0}]
set y_pad_north [expr {([row_y $rows] + [row_y $top_row]) / 2.0}]

load bq_int1_mim
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $cap_w l $cap_l]]
save bq_int1_mim
load bq_int1

# units, the left half mirrored so that every bottom-plate contact faces outwards
foreach s {-1 1} {
    for {set j 0} {$j < $ncol} {incr j} {
        set x [column_x $s $j]
        for {set r 0} {$r <= $top_row} {incr r} {
            set y [row_y $r]
            box values [g [expr {$x + $s * 0.73}]]um [g $y]um [g [expr {$x + $s * 0.73}]]um [g $y]um
            getcell bq_int1_mim [expr {$s < 0 ? "h" : "0"}] child 0 0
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

# dummies joined into one ring and tied to vss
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

# each column's plates joined in metal4, top plates over the units and bottom plates along their
# contacts; a column leaves in metal2 under the dummy row, south for C1 and C4 and for the CA
# column next to C1, north for every CA column
foreach s {-1 1} {
    for {set j 0} {$j < $ncol - 1} {incr j} {
        set cap [lindex $column_caps $j]
        lassign $plates($s,$cap) top bottom
        set x [column_x $s $j]
        set xs [list $x [expr {$x + $s * $contact}]]
        set y1 [row_y 1]
        set y2 [row_y $per_column($cap)]
        set south [expr {$cap ne "CA" || $j == 1}]
        set north [expr {$cap eq "CA"}]
        if {$south} {set y1 $y_pad_south}
        if {$north} {set y2 $y_pad_north}
        wire m4 [lindex $xs 0] $y1 [lindex $xs 0] $y2 0.52
        wire m4 [lindex $xs 1] $y1 [lindex $xs 1] $y2 0.48
        foreach xe $xs net [list $top $bottom] {
            if {$south} {
                via23 $xe $y_pad_south
                lappend array_south($net) $xe
            }
            if {$north} {
                via23 $xe $y_pad_north
                lappend array_north($net) $xe
            }
        }
    }
}

# south channel: one metal4 bus a net, the plates of one capacitor never side by side
array set level {vcm -1.5 vcmi -3.0 vgp -4.5 outn -6.0 b1p -7.5 b4p -9.0 a4p -10.5 a1p -12.0
    inp -13.5 fbp -15.0}
foreach net {vgp outn b1p b4p a4p a1p inp fbp} {set level([other $net]) $level($net)}

foreach net [array names array_south] {
    foreach x $array_south($net) {
        wire m2 $x $y_pad_south $x $level($net) 0.28
        via23 $x $level($net)
        lappend bus_points($net,$level($net)) $x
    }
}

# switch row: every device's gate leaves downwards to the clock lines, its source and drain upwards
# to the buses, its guard ring downwards to the supply lines
set row_bottom -49.0
array set level {vss -50.5 vdda -52.0}
# the lines that continue up to the OTA cell come first, nested with their spurs on the sides and
# spaced for less capacitance on the long lines
set clock_pitch 3.5
set clocks {p2b p2 p1b p1 rst p2e p1w p1n rstb}
set y -54.0
foreach net $clocks {
    set level($net) $y
    set y [expr {$y - ($net in {p2b p2 p1b p1 rst} ? $clock_pitch : 1.5)}]
}

proc switch_cell {key kind} {
    global size model
    lassign $size($key) w l nf
    set cell bq_int1_$key
    return [list $cell [device $cell $model($kind) [expr {$w / double($nf)}] $l $nf]]
}

# a device on the p half, its centre d from the axis, and its mirror image, both resting on the
# row; columns are the p half's from left to right, its source/drain nets rise spread either side
# of the centre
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
    foreach net $order {dict set to $net $level($net)}
    set body_x [expr {$kind eq "pl" ? -1.0 : -0.7}]
    twin $cell $d $y $columns $gate $body $to $exits [list $gate 0] $body_x {} $body_x
}

# p half, from the axis outwards, each riser clear of the array's metal2 drops
mirrored Mr1     n  10.9 {vgp vcmi}  rst  vss
mirrored Mr2     nl 13.6 {vcm outn}  rst  vss
mirrored Mr2b    pl 16.8 {vcm outn}  rstb vdda
mirrored Mg      n  19.8 {b1p vgp}   p2e  vss
mirrored Mg      n  22.6 {b4p vgp}   p2e  vss
mirrored Mt1     nl 25.6 {a1p inp}   p1   vss
mirrored Mt1b    pl 30.5 {inp a1p inp a1p inp a1p inp} p1b vdda 0.5
mirrored Mwide   n  35.5 {vcmi b1p}  p1w  vss
mirrored Mwide   n  38.3 {vcmi b1p}  p1w  vss
mirrored Mnarrow n  42.2 {vcmi b1p}  p1n  vss
mirrored Mt4     nl 45.4 {a4p fbp}   p1   vss
mirrored Mt4b    pl 49.8 {fbp a4p fbp a4p} p1b vdda 0.5
mirrored Mq4     nl 54.8 {vcm a4p}   p2   vss
mirrored Mq4b    pl 58.2 {vcm a4p}   p2b  vdda
mirrored Mwide   n  61.6 {vcmi b4p}  p1w  vss
mirrored Mwide   n  64.4 {vcmi b4p}  p1w  vss
mirrored Mnarrow n  67.2 {vcmi b4p}  p1n  vss

# shorting switches of C1's and C4's input plates, stacked on the axis so that each is its own
# mirror image: source/drain exits, guard-ring exits and gate exits a side, from the top level
# down. Each level's risers pass outside the levels they cross, the supplies between the plates'
# risers and the clocks', and the p2 devices at the bottom, where their gate lines are shortest.
set stack {
    Msb pl {a1p a1n a1p a1n a1p a1n} p2b vdda 0.6 3.8 7.8
    Msb pl {a4p a4n a4p a4n a4p a4n} p2b vdda 1.4 4.6 7.0
    Ms  nl {a1p a1n}                 p2  vss  2.2 5.4 6.2
    Ms  nl {a4p a4n}                 p2  vss  3.0 0.9 0
}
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

# vss shields between the stack's clock risers and the reset switches' risers beside them
foreach s {-1 1} {
    set x [expr {$s * 9.05}]
    wire m3 $x [expr {$level_top - 2.0}] $x $level(vss) 0.38
    via3 $x $level(vss)
    lappend bus_points(vss,$level(vss)) $x
}

# the OTA cell above the array, its input channel over the top dummy row
source bq_ota_pins.tcl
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

# vcm up the axis in metal3
set y [expr {$oy + $ota_level(vcm)}]
link 0 $level(vcm) vcm $y vcm
lappend bus_points(vcm,$y) {*}$ota_points(vcm)

# the OTA cell's clock lines from the clock lines below, up the left edge, nested
set spur_x [expr {-$ota_edge - 1.5}]
foreach net {p2b p2 p1b p1 rst} {
    set y [expr {$oy + $ota_level($net)}]
    wire m4 $spur_x $level($net) $spur_x [expr {$y + 0.2}] 0.4
    wire m4 $spur_x $y -$ota_edge $y 0.4
    lappend bus_points($net,$level($net)) $spur_x
    set spur_x [expr {$spur_x - $clock_pitch}]
}

# supplies: the dummy ring to the vss line below; vss and vdda up the left edge outside the clock
# lines, crossing under them in metal3, to the OTA cell's lines above the clock lines' ends
foreach s {-1 1} {
    set x [expr {[column_x $s [expr {$ncol - 1}]] + $s * $contact}]
    wire m3 $x [row_y 0] $x $level(vss) 0.38
    via3 $x $level(vss)
    lappend bus_points(vss,$level(vss)) $x
}
foreach net {vss vdda} rail {2.5 4.0} y_ota [list $ota_level(cm_vss) $ota_level(cm_vdda)] {
    set x_rail [expr {$spur_x + $clock_pitch - $rail}]
    set x_in [expr {1.0 - $ota_edge}]
    lappend bus_points($net,$level($net)) $x_in
    via3 $x_in $level($net)
    wire m3 $x_in $level($net) $x_rail $level($net) 0.4
    via3 $x_rail $level($net)
    set y_top [expr {$oy + $y_ota}]
    wire m4 $x_rail [expr {$level($net) - 0.5}] $x_rail [expr {$y_top + 0.5}] 1.0
    wire m4 $x_rail $y_top [expr {1.5 - $ota_edge}] $y_top 0.6
}

draw_buses [concat {*}[lmap net $clocks {list $net 0.4}]]

# ports, in port order
set label_at [dict create vdda [list 0 [expr {$oy + $ota_level(vdda)}]] vss [list 0 $level(vss)] \
    inp [list -30.0 $level(inp)] inn [list 30.0 $level(inn)] fbp [list -49.8 $level(fbp)] \
    fbn [list 49.8 $level(fbn)] outp [list 27.3 [expr {$oy + $ota_level(out)}]] \
    outn [list -27.3 [expr {$oy + $ota_level(out)}]] vcm [list 0 $level(vcm)] vcmi [list 0 $level(vcmi)]]
foreach net {vbp vbpc vbnc vbn} {dict set label_at $net [list -20.0 [expr {$oy + $ota_level($net)}]]}
foreach net $clocks {
    set xs $bus_points($net,$level($net))
    dict set label_at $net [list [tcl::mathfunc::min {*}$xs] $level($net)]
}
set index 1
foreach net $ports {
    lassign [dict get $label_at $net] x y
    port_label $net $x $y $index
    incr index
}

save bq_int1
gds write bq_int1.gds
puts "bq_int1 drawn"
quit -noprompt

# bq_int1 in Magic, from the kit's device generators
# run from build/layout: magic -dnull -noconsole -rcfile sky130A.magicrc ../../layout/bq_int1.tcl

# capacitor unit (W, L in um) and units a side, as in spice/bq_sc1.spice
set cap_w 10
set cap_l 10
set units_ca 24
set units_c1 5
set units_c4 5

# device sizes as in the schematics: total W, L, and fingers as drawn. A device that the schematic
# gives as one finger may be drawn as several, which LVS merges back into one.
# bq_ota
set size(MT)      {720 2 72}    ;# tail
set size(MIN)     {300 0.35 30} ;# MINP, MINN
set size(MS)      {252 2 18}    ;# MSP, MSN on vbn
set size(MSC)     {126 2 9}     ;# MSPC, MSNC on cmc
set size(MC)      {180 1.5 18}  ;# MCP, MCN
set size(MPC)     {480 1.5 48}  ;# MPCP, MPCN
set size(MPS)     {300 2 30}    ;# MPSP, MPSN
set size(CL)      {11 11}       ;# CLP, CLN across the outputs
# bq_cmfb
set size(CC)      {8.7 8.7}     ;# CCP, CCN
set size(CS)      {5 5}         ;# CSP, CSN
set size(MR)      {1 0.15 1}
set size(MCMN)    {0.5 0.15 1}  ;# M1N to M8N
set size(MCMP)    {1 0.35 1}    ;# M1P to M8P
# bq_sc1
set size(Mt1)     {12 0.15 1}
set size(Mt1b)    {72 0.35 6}   ;# one finger in the schematic, six keep the row low
set size(Ms)      {8 0.15 1}    ;# Ms1, Ms4
set size(Msb)     {16 0.35 2}   ;# Ms1b, Ms4b, one finger in the schematic
set size(Mg)      {4 0.15 1}    ;# Mg1p, Mg1n, Mg4p, Mg4n
set size(Mt4)     {6 0.15 1}
set size(Mt4b)    {36 0.35 3}   ;# one finger in the schematic
set size(Mq4)     {4 0.15 1}
set size(Mq4b)    {8 0.35 1}
set size(Mr1)     {1 0.15 1}
set size(Mr2)     {1 0.15 1}
set size(Mr2b)    {2 0.35 1}
# bq_swsplit
set size(Mwide)   {4 0.15 2}
set size(Mnarrow) {1.5 0.15 1}

set ports {vdda vss inp inn fbp fbn outp outn vbp vbpc vbnc vbn vcm vcmi p1 p1b p1w p1n p2 p2b p2e rst rstb}

set model(n)  sky130_fd_pr__nfet_01v8
set model(nl) sky130_fd_pr__nfet_01v8_lvt
set model(p)  sky130_fd_pr__pfet_01v8
set model(pl) sky130_fd_pr__pfet_01v8_lvt

# geometry helpers, in um on the 5 nm grid
proc g {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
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

# metal3 landing between via2 and via3, large enough for the minimum area
proc landing {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# a riser is a metal3 (or metal2 from the array) drop from (x, y) to its net's track in the
# channel under its row
set risers {}
proc riser {net x y {layer m3}} {
    global risers row_cell
    lappend risers [list $net $x $y $layer $row_cell]
}

# each row is a cell of its own, drawn from x = 0 with its channel below y = 0
proc begin_row {cell} {
    global row_cell cursor row_top
    set row_cell $cell
    load $cell
    set cursor 0.0
    set row_top 0.0
}

proc device_cell {cell kind wf l nf} {
    global model row_cell
    load $cell
    box values 0 0 0 0
    set params [dict merge [sky130::$model($kind)_defaults] \
        [list w $wf l $l nf $nf guard 1 topc 1 botc 1 viagb 100 full_metal 1]]
    sky130::$model($kind)_draw $params
    set ring [property FIXED_BBOX]
    save $cell
    load $row_cell
    return [list [expr {[lindex $ring 2] / 200.0}] [expr {[lindex $ring 3] / 200.0}]]
}

# one transistor, or an interdigitated group sharing one diffusion:
# columns holds the net of every source/drain column, gates the net of every finger
set row_base 2.0
set device_count 0

proc place_fet {name kind wf l columns gates body} {
    global cursor row_base row_top device_count
    set nf [llength $gates]
    lassign [device_cell bq_int1_$name $kind $wf $l $nf] hw hh
    # finger pitch, gate contact row and guard ring edge as the generator draws them
    set pitch [expr {$l + 0.29}]
    set gate_row [expr {$wf / 2.0 + ([string index $kind 0] eq "p" ? 0.32 : 0.275)}]
    set edge [expr {$hw + 0.085 + ([string index $kind 0] eq "p" ? 0.18 : 0.0)}]

    # column nets, in order, and which side each leaves by
    set nets {}
    foreach net $columns {if {[lsearch $nets $net] < 0} {lappend nets $net}}
    set left {}
    set right {}
    if {$nf == 1} {
        set left [lindex $columns 0]
        set right [lindex $columns 1]
    } else {
        set i 0
        foreach net $nets {
            if {$i % 2 == 0} {lappend left $net} else {lappend right $net}
            incr i
        }
    }
    set xo [expr {$cursor + $edge + 0.8 + 1.0 * ([llength $left] - 1) + 0.4}]
    set yo [expr {$row_base + $hh + 0.1}]
    set row_top [expr {max($row_top, $yo + $edge - $hw + $hh)}]
    box values [g $xo]um [g $yo]um [g $xo]um [g $yo]um
    getcell bq_int1_$name child 0 0

    # source and drain bars in metal2, leaving sideways to their risers
    set i 0
    foreach net $nets {
        set ybar [expr {$nf == 1 ? $yo : $yo + $wf / 2.0 - 0.6 - 0.8 * $i}]
        set xs {}
        set j 0
        foreach c $columns {
            if {$c eq $net} {
                set xc [expr {$xo + ($j - $nf / 2.0) * $pitch}]
                lappend xs $xc
                via1 $xc $ybar v
            }
            incr j
        }
        set k [lsearch $left $net]
        if {$k >= 0} {
            set xr [expr {$xo - $edge - 0.8 - 1.0 * $k}]
        } else {
            set k [lsearch $right $net]
            set xr [expr {$xo + $edge + 0.8 + 1.0 * $k}]
        }
        set xmin [tcl::mathfunc::min {*}$xs $xr]
        set xmax [tcl::mathfunc::max {*}$xs $xr]
        rect m2 [expr {$xmin - 0.13}] [expr {$ybar - 0.18}] [expr {$xmax + 0.13}] [expr {$ybar + 0.18}]
        via2 $xr $ybar
        riser $net $xr $ybar
        incr i
    }

    # gates: one net joins its top contacts in metal1, two nets take a metal2 bar each
    set gnets {}
    foreach net $gates {if {[lsearch $gnets $net] < 0} {lappend gnets $net}}
    set xf {}
    for {set k 0} {$k < $nf} {incr k} {lappend xf [expr {$xo + ($k - ($nf - 1) / 2.0) * $pitch}]}
    set pad [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
    set spare [expr {max($pad, 0.19)}]
    if {[llength $gnets] == 1} {
        set xg [expr {$nf == 1 ? $xo - 0.35 : $xo - 1.0}]
        set yg [expr {$yo + $gate_row}]
        set xmin [tcl::mathfunc::min {*}$xf]
        set xmax [tcl::mathfunc::max {*}$xf]
        rect m1 [expr {min($xmin - $pad, $xg - 0.18)}] [expr {$yg - 0.115}] \
            [expr {max($xmax + $pad, $xg + 0.18)}] [expr {$yg + 0.115}]
        via1 $xg $yg h
        via2 $xg $yg
        riser [lindex $gnets 0] $xg $yg
        foreach x $xf {
            rect m1 [expr {$x - $spare}] [expr {$yo - $gate_row - 0.115}] [expr {$x + $spare}] [expr {$yo - $gate_row + 0.115}]
        }
        set xb [expr {$nf == 1 ? $xo + 0.45 : $xo + 1.0}]
    } else {
        foreach net $gnets side {1 -1} xg [list [expr {$xo - 1.0}] [expr {$xo + 0.2}]] {
            set yg [expr {$yo + $side * $gate_row}]
            set xs {}
            foreach x $xf gn $gates {
                if {$gn eq $net} {
                    via1 $x $yg h
                    lappend xs $x
                } else {
                    rect m1 [expr {$x - $spare}] [expr {$yg - 0.115}] [expr {$x + $spare}] [expr {$yg + 0.115}]
                }
            }
            rect m2 [expr {[tcl::mathfunc::min {*}$xs $xg] - 0.13}] [expr {$yg - 0.18}] \
                [expr {[tcl::mathfunc::max {*}$xs $xg] + 0.13}] [expr {$yg + 0.18}]
            via2 $xg $yg
            riser $net $xg $yg
        }
        set xb [expr {$xo + 1.4}]
    }

    # body from the bottom of the guard ring
    via1 $xb [expr {$yo - $hh}] h
    via2 $xb [expr {$yo - $hh}]
    riser $body $xb [expr {$yo - $hh}]

    set cursor [expr {$xo + $edge + 0.8 + 1.0 * ([llength $right] - 1) + 0.4 + 1.6}]
    incr device_count
}

proc simple {d s nf} {
    set columns {}
    for {set j 0} {$j <= $nf} {incr j} {lappend columns [expr {$j % 2 ? $s : $d}]}
    return $columns
}

proc repeat {net n} {return [lrepeat $n $net]}

proc fet {name kind sizekey d g s b} {
    global size
    lassign $size($sizekey) w l nf
    place_fet $name $kind [expr {$w / double($nf)}] $l [simple $d $s $nf] [repeat $g $nf] $b
}

# a MIM capacitor in the device row, both plates brought down in metal4 then metal3
proc place_cap {name w l top bottom} {
    global cursor row_base row_top row_cell
    load bq_int1_$name
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $w l $l]]
    save bq_int1_$name
    load $row_cell
    set xo [expr {$cursor + $w / 2.0 + 0.2 + 0.73 + 0.5}]
    set yo [expr {$row_base + $l / 2.0 + 2.2}]
    set row_top [expr {max($row_top, $yo + $l / 2.0 + 0.2)}]
    box values [g $xo]um [g $yo]um [g $xo]um [g $yo]um
    getcell bq_int1_$name child 0 0
    set xm [expr {$xo - 0.73}]
    set yv [expr {$yo - $l / 2.0 - 1.8}]
    rect m4 [expr {$xm - 0.25}] $yv [expr {$xm + 0.25}] $yo
    via3 $xm $yv
    riser $top $xm $yv
    set xb [expr {$xm + $w / 2.0 + 1.4}]
    rect m4 [expr {$xb - 0.24}] $yv [expr {$xb + 0.24}] $yo
    via3 $xb $yv
    riser $bottom $xb $yv
    set cursor [expr {$xm + $w / 2.0 + 1.66 + 1.6}]
}

begin_row bq_int1_ota

# OTA: tail, interdigitated loads, cascodes and sinks, and the common-centroid input pair next to the
# switched-capacitor network
fet MT p MT tail vbp vdda vdda

# loads: drains alternate pp pn by column
lassign $size(MPS) w l nf
set columns {}
for {set j 0} {$j <= 2 * $nf} {incr j} {
    if {$j % 2} {lappend columns vdda} else {lappend columns [expr {($j / 2) % 2 ? "pn" : "pp"}]}
}
place_fet MPS p [expr {$w / double($nf)}] $l $columns [repeat vbp [expr {2 * $nf}]] vdda

fet MPCP pl MPC outp vbpc pp pp
fet MPCN pl MPC outn vbpc pn pn
fet MCP n MC outp vbnc fp vss
fet MCN n MC outn vbnc fn vss

# sinks: drains alternate fp fn by column, and two fingers in every six sit on cmc
lassign $size(MS) w l nf
lassign $size(MSC) wc lc nfc
set total [expr {2 * ($nf + $nfc)}]
set columns {}
set gates {}
for {set j 0} {$j <= $total} {incr j} {
    if {$j % 2} {lappend columns vss} else {lappend columns [expr {($j / 2) % 2 ? "fn" : "fp"}]}
}
for {set k 0} {$k < $total} {incr k} {
    lappend gates [expr {$k % 6 == 2 || $k % 6 == 3 ? "cmc" : "vbn"}]
}
place_fet MS n [expr {$w / double($nf)}] $l $columns $gates vss

# the pair alternates by drain column, so the fingers run A BB AA .. BB A about the centre
lassign $size(MIN) w l nf
set columns {}
set gates {}
for {set j 0} {$j <= 2 * $nf} {incr j} {
    if {$j % 2} {lappend columns tail} else {lappend columns [expr {($j / 2) % 2 ? "fp" : "fn"}]}
}
for {set k 0} {$k < 2 * $nf} {incr k} {
    set drain [lindex $columns [expr {$k % 2 ? $k + 1 : $k}]]
    lappend gates [expr {$drain eq "fn" ? "vgp" : "vgn"}]
}
place_fet MIN p [expr {$w / double($nf)}] $l $columns $gates tail

# output load, each output on one top plate and one bottom plate
lassign $size(CL) w l
place_cap CLP $w $l outp outn
place_cap CLN $w $l outn outp

set ota_width $cursor

# second row: common-mode loop and switched-capacitor network, the array right of both rows
begin_row bq_int1_sc
# common-mode loop
fet MR nl MR cmc rst vbn vss
foreach {i top other} {1 sp vcm 2 sq vbn 3 sn vcm 4 sm vbn} {
    fet M${i}N nl MCMN $top p2 $other vss
    fet M${i}P pl MCMP $top p2b $other vdda
}
foreach {i top other} {5 sp outp 6 sq cmc 7 sn outn 8 sm cmc} {
    fet M${i}N nl MCMN $top p1 $other vss
    fet M${i}P pl MCMP $top p1b $other vdda
}
lassign $size(CC) w l
place_cap CCP $w $l outp cmc
place_cap CCN $w $l outn cmc
lassign $size(CS) w l
place_cap CSP $w $l sp sq
place_cap CSN $w $l sn sm

# switched-capacitor network: reset, top-plate gates, then the split switches beside the array
fet Mr1p n Mr1 vgp rst vcmi vss
fet Mr1n n Mr1 vgn rst vcmi vss
fet Mr2p nl Mr2 outp rst vcm vss
fet Mr2pb pl Mr2b outp rstb vcm vdda
fet Mr2n nl Mr2 outn rst vcm vss
fet Mr2nb pl Mr2b outn rstb vcm vdda
fet Mt1p nl Mt1 inp p1 a1p vss
fet Mt1pb pl Mt1b inp p1b a1p vdda
fet Mt1n nl Mt1 inn p1 a1n vss
fet Mt1nb pl Mt1b inn p1b a1n vdda
fet Ms1 nl Ms a1p p2 a1n vss
fet Ms1b pl Msb a1p p2b a1n vdda
fet Mt4p nl Mt4 fbp p1 a4p vss
fet Mt4pb pl Mt4b fbp p1b a4p vdda
fet Mt4n nl Mt4 fbn p1 a4n vss
fet Mt4nb pl Mt4b fbn p1b a4n vdda
fet Ms4 nl Ms a4p p2 a4n vss
fet Ms4b pl Msb a4p p2b a4n vdda
fet Mq4p nl Mq4 a4p p2 vcm vss
fet Mq4pb pl Mq4b a4p p2b vcm vdda
fet Mq4n nl Mq4 a4n p2 vcm vss
fet Mq4nb pl Mq4b a4n p2b vcm vdda
fet Mg1p n Mg b1p p2e vgp vss
fet Mg1n n Mg b1n p2e vgn vss
fet Mg4p n Mg b4p p2e vgp vss
fet Mg4n n Mg b4n p2e vgn vss

# the wide switch is drawn as single fingers, so every gate keeps its contacts on both sides
lassign $size(Mwide) w l nf
foreach plate {b1p b1n b4p b4n} {
    for {set k 0} {$k < $nf} {incr k} {
        place_fet Mw${plate}_$k n [expr {$w / double($nf)}] $l [list $plate vcmi] {p1w} vss
    }
    lassign $size(Mnarrow) wn ln nfn
    place_fet Mn$plate n $wn $ln [list $plate vcmi] {p1n} vss
}

# capacitor array: interleaved columns, mirror-symmetric, in a ring of dummies
load bq_int1_mim
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $cap_w l $cap_l]]
save bq_int1_mim
load $row_cell

set cap(CAp) {vgp outn}
set cap(CAn) {vgn outp}
set cap(C1p) {b1p a1p}
set cap(C1n) {b1n a1n}
set cap(C4p) {b4p a4p}
set cap(C4n) {b4n a4n}
set column_caps {CAp CAn C1p C4n CAp CAn CAn CAp C4p C1n CAn CAp}
set rows [expr {$units_ca / 4}]
if {$units_ca % 4 || $units_c1 > $rows || $units_c4 > $rows} {
    error "CA must be four full columns and C1, C4 one column each: $units_ca $units_c1 $units_c4"
}
set dx [expr {$cap_w + 3.06}]
set dy [expr {$cap_l + 1.6}]
set gap 2.0
set ncol [expr {[llength $column_caps] + 2}]
set nrow [expr {$rows + 2}]
set sc_top $row_top

# nets in both rows are joined between the rows' ends and the array, so the summing nodes stay short
set join_x [expr {max($cursor, $ota_width) + 1.0}]
foreach item $risers {
    lassign $item net x y layer cell
    lappend rows_of($net) $cell
}
foreach net [lsort [array names rows_of]] {
    if {[llength [lsort -unique $rows_of($net)]] > 1} {
        set join($net) $join_x
        set join_x [expr {$join_x + 1.0}]
    }
}
set xa [expr {$join_x + 3.0 + $cap_w / 2.0 + 0.2}]
set ya [expr {$row_base + 2.0 + $cap_l / 2.0 + 0.2 + 2.0}]
proc ux {c} {global xa dx; return [expr {$xa + $c * $dx}]}
proc uy {r} {global ya dy gap; return [expr {$ya + $r * $dy + ($r > 0 ? $gap : 0)}]}
set contact [expr {$cap_w / 2.0 + 1.4}]
set used [dict create C1p 0 C1n 0 C4p 0 C4n 0 CAp 0 CAn 0]

for {set c 0} {$c < $ncol} {incr c} {
    for {set r 0} {$r < $nrow} {incr r} {
        set x [ux $c]
        set y [uy $r]
        box values [g [expr {$x + 0.73}]]um [g $y]um [g [expr {$x + 0.73}]]um [g $y]um
        getcell bq_int1_mim child 0 0
        set name ""
        if {$c > 0 && $c < $ncol - 1 && $r > 0 && $r < $nrow - 1} {
            set name [lindex $column_caps [expr {$c - 1}]]
            set want [expr {[string match CA* $name] ? $units_ca : ([string match C1* $name] ? $units_c1 : $units_c4)}]
            if {[dict get $used $name] >= $want} {set name ""} else {dict incr used $name}
        }
        if {$name eq ""} {
            # dummy: top plate strapped to the bottom plate contact
            rect m4 [expr {$x + $cap_w / 2.0 - 0.6}] [expr {$y - 0.5}] [expr {$x + $contact + 0.2}] [expr {$y + 0.5}]
            lappend dummies [list $c $r]
        } else {
            lappend active($c) $r
        }
    }
}

# dummies joined into one ring, tied to vss
foreach cr $dummies {
    lassign $cr c r
    set x [ux $c]
    set y [uy $r]
    if {($r == 0 || $r == $nrow - 1) && $c < $ncol - 1} {
        rect m4 [expr {$x + $contact}] [expr {$y - 0.3}] [expr {[ux [expr {$c + 1}]] - $cap_w / 2.0 + 0.6}] [expr {$y + 0.3}]
    }
    if {$r < $nrow - 1 && [lsearch $dummies [list $c [expr {$r + 1}]]] >= 0} {
        rect m4 [expr {$x - 0.26}] $y [expr {$x + 0.26}] [uy [expr {$r + 1}]]
    }
}
set ypad [expr {[uy 1] - $cap_l / 2.0 - ($dy + $gap - $cap_l) / 2.0}]
set yv [expr {[uy 0] - $cap_l / 2.0 - 1.8}]
set x [expr {[ux 0] - 1.5}]
rect m4 [expr {$x - 0.25}] $yv [expr {$x + 0.25}] [uy 0]
via3 $x $yv
riser vss $x $yv

# each column's plates leave below the active rows and drop in metal2 under the dummy row
for {set c 1} {$c < $ncol - 1} {incr c} {
    lassign $cap([lindex $column_caps [expr {$c - 1}]]) top bottom
    set x [ux $c]
    set ytop [uy [tcl::mathfunc::max {*}$active($c)]]
    rect m4 [expr {$x - 0.26}] $ypad [expr {$x + 0.26}] $ytop
    rect m4 [expr {$x + $contact - 0.24}] $ypad [expr {$x + $contact + 0.24}] $ytop
    foreach xd [list $x [expr {$x + $contact}]] net [list $top $bottom] {
        via3 $xd $ypad
        via2 $xd $ypad
        landing $xd $ypad
        riser $net $xd $ypad m2
    }
}


# channels: one metal4 track a net, as long as its risers reach; the summing nodes lie between
# supply tracks
set order {vgp vss vgn vdda outp vcm outn vcmi}
foreach item $risers {
    lassign $item net x y layer cell
    if {[lsearch $order $net] < 0} {lappend order $net}
    if {![info exists in($net)] || [lsearch $in($net) $cell] < 0} {lappend in($net) $cell}
}
set track_pitch 1.5
set clocks {p1 p1b p1w p1n p2 p2b p2e rst rstb}

proc draw_channel {cell} {
    global risers order in join track span track_pitch clocks
    load $cell
    set rows_used {}
    set floor 0
    set nets {}
    foreach net $order {if {[lsearch $clocks $net] < 0} {lappend nets $net}}
    foreach net $order {if {[lsearch $clocks $net] >= 0} {lappend nets $net}}
    foreach net $nets {
        if {[lsearch $in($net) $cell] < 0} continue
        set xs {}
        foreach item $risers {
            if {[lindex $item 0] eq $net && [lindex $item 4] eq $cell} {lappend xs [lindex $item 1]}
        }
        if {[info exists join($net)]} {lappend xs $join($net)}
        if {$net eq "vss"} {lappend xs -2.0}
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
        set span($cell,$net) [list $left $right]

        # the clocks take rows of their own below the signals, because a clock edge coupled into
        # a floating switched-capacitor node pumps charge every cycle
        if {[lsearch $clocks $net] >= 0 && $floor == 0} {set floor [llength $rows_used]}

        # nets whose spans do not overlap share a track row, the first one with room
        set row $floor
        foreach taken [lrange $rows_used $floor end] {
            set free 1
            foreach other $taken {
                lassign $span($cell,$other) l2 r2
                if {$left < $r2 + 1.5 && $l2 < $right + 1.5} {set free 0; break}
            }
            if {$free} break
            incr row
        }
        if {$row == [llength $rows_used]} {lappend rows_used {}}
        lset rows_used $row [concat [lindex $rows_used $row] $net]
        set track($cell,$net) [expr {-1.0 - 2 * $track_pitch * $row}]
        rect m4 $left [expr {$track($cell,$net) - 0.3}] $right [expr {$track($cell,$net) + 0.3}]
    }

    # a vss shield between every two track rows, joined to the vss track at the left end, since
    # coupling between neighbouring tracks moved the passband gain by 0.1 dB
    set right_end [tcl::mathfunc::max {*}[lmap key [array names span $cell,*] {lindex $span($key) 1}]]
    set ys [list $track($cell,vss)]
    for {set row 0} {$row < [llength $rows_used] - 1} {incr row} {
        set y [expr {-1.0 - $track_pitch * (2 * $row + 1)}]
        rect m4 -2.5 [expr {$y - 0.3}] $right_end [expr {$y + 0.3}]
        lappend ys $y
    }
    rect m3 -2.19 [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] -1.81 [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
    foreach y $ys {via3 -2.0 $y}
    foreach item $risers {
        lassign $item net x y layer owner
        if {$owner ne $cell} continue
        set yt $track($cell,$net)
        if {$layer eq "m3"} {
            rect m3 [expr {$x - 0.19}] [expr {$yt - 0.16}] [expr {$x + 0.19}] $y
            via3 $x $yt
        } else {
            rect m2 [expr {$x - 0.14}] [expr {$yt - 0.19}] [expr {$x + 0.14}] $y
            via2 $x $yt
            via3 $x $yt
            landing $x $yt
        }
    }
    save $cell
    return [expr {2 * [llength $rows_used] - 1}]
}
set rows_sc [draw_channel bq_int1_sc]
set rows_ota [draw_channel bq_int1_ota]

# top cell: the switched-capacitor row at the origin, the OTA row above it over its own channel
load bq_int1
box values 0um 0um 0um 0um
getcell bq_int1_sc child 0 0
set offset(bq_int1_sc) 0.0
set offset(bq_int1_ota) [expr {$sc_top + 2.0 + 1.3 + $track_pitch * ($rows_ota - 1)}]
box values 0um [g $offset(bq_int1_ota)]um 0um [g $offset(bq_int1_ota)]um
getcell bq_int1_ota child 0 0

foreach net [array names join] {
    set x $join($net)
    set y1 $track(bq_int1_sc,$net)
    set y2 [expr {$track(bq_int1_ota,$net) + $offset(bq_int1_ota)}]
    rect m3 [expr {$x - 0.19}] [expr {$y1 - 0.16}] [expr {$x + 0.19}] [expr {$y2 + 0.16}]
    via3 $x $y1
    via3 $x $y2
}

# ports, labelled at the left end of their tracks, in port order
set index 1
foreach net $ports {
    set cell [lindex $in($net) 0]
    set x [lindex $span($cell,$net) 0]
    set y [expr {$track($cell,$net) + $offset($cell)}]
    rect m4 $x [expr {$y - 0.3}] [expr {$x + 0.4}] [expr {$y + 0.3}]
    label $net c m4
    port make $index
    incr index
}

save bq_int1
gds write bq_int1.gds
puts "bq_int1: $device_count transistors, [llength $order] nets, $rows_ota and $rows_sc track and shield rows"
quit -noprompt

# bq_ota and bq_cmfb as one Magic cell, bq_ota, for the integrators' scripts to place: the
# folded-cascode OTA mirror-symmetric about x = 0 with its input pair at the bottom, and the
# common-mode loop's halves at the bottom corners. Besides bq_ota.mag it writes bq_ota_pins.tcl,
# the heights and ends of the wires that an integrator joins.
# run from build/layout: magic -dnull -noconsole -rcfile sky130A.magicrc ../../layout/bq_ota.tcl

source [file join [file dirname [info script]] draw.tcl]

# device sizes as in xschem/gen/bq_ota.txt and xschem/gen/bq_cmfb.txt: total W, L and the finger
# width drawn
set size(MT)   {720 2 24}       ;# fingers under 29 um keep every diffusion within 15 um of a tap
set size(MIN)  {300 0.35 7.5}   ;# each device in two quadrants of a cross-coupled quad
set size(MS)   {252 2 21}
set size(MSC)  {126 2 21}
set size(MC)   {180 1.5 20}
set size(MPC)  {480 1.5 20}
set size(MPS)  {300 2 25}
set size(CL)   {11 11}
set size(CC)   {8.7 8.7}
set size(CS)   {5 5}
set size(MR)   {1 0.15 1}
set size(MCMN) {0.5 0.15 0.5}
set size(MCMP) {1 0.35 1}

set model(MT)   sky130_fd_pr__pfet_01v8
set model(MIN)  sky130_fd_pr__pfet_01v8
set model(MS)   sky130_fd_pr__nfet_01v8
set model(MSC)  sky130_fd_pr__nfet_01v8
set model(MC)   sky130_fd_pr__nfet_01v8
set model(MPC)  sky130_fd_pr__pfet_01v8_lvt
set model(MPS)  sky130_fd_pr__pfet_01v8
set model(MR)   sky130_fd_pr__nfet_01v8_lvt
set model(MCMN) sky130_fd_pr__nfet_01v8_lvt
set model(MCMP) sky130_fd_pr__pfet_01v8_lvt

# the n half's name of each p half net (the p half lies left, on the side of vgp)
array set mirror_net {vgp vgn fn fp pn pp outn outp sn sp sm sq}

# a device cell from its size; its guard ring's metal on the side of the body's bus
proc ota_cell {key {ring_side top}} {
    global size model
    lassign $size($key) w l wf
    set nf [expr {round($w / $wf)}]
    if {abs($nf * $wf - $w) > 1e-6} {error "$key: $w um is no whole number of $wf um fingers"}
    set cell bq_ota_$key
    device $cell $model($key) $wf $l $nf $ring_side
    return $cell
}

# source/drain columns of a device whose drain columns are both ends
proc alternate {drain source nf} {
    set columns {}
    for {set j 0} {$j <= $nf} {incr j} {lappend columns [expr {$j % 2 ? $source : $drain}]}
    return $columns
}

proc fingers {cell} {
    global device_geometry
    return [expr {[llength [dict get $device_geometry($cell) columns]] - 1}]
}

# y of a device's centre so that its guard ring's bottom lies at y
proc resting {cell y} {
    global device_geometry
    return [expr {$y - [lindex [dict get $device_geometry($cell) ring] 1]}]
}

load bq_ota

# bus heights, bottom up: the input channel that the array's plates reach, the pair, channel AB,
# the sinks, cascodes and output load, channel BC, the PMOS cascodes, channel CD, the PMOS sources
# and the tail, vdda on top. A pair of nets that must cross each other lies between vss shields.
array set level {
    out 1.0  vcm 2.5  in_vss1 4.0  vgp 5.5  vgn 7.0  in_vss2 8.5
    ab_vss1 30.5  fn 32.0  fp 33.5  ab_vss2 35.0  vbnc 36.5  vbn 38.0  cmc 39.5
    bc_vss 64.5  outn 66.0  outp 67.5  bc_vss2 69.0  vbpc 70.5
    pn 94.5  vbp 96.0  tail 97.5  vdda 131.5
}
set level(pp) $level(pn)
set pair_bottom 10.0
set row_b 41.0
set row_c 72.0
set row_d 99.0
set edge 93.0

# input pair: two rows, each holding one quadrant of both devices, crossed so that MINP (vgp, fn)
# lies lower left and upper right; its sources and the wells go to the tail line on the axis
set cell [ota_cell MIN]
set nf [fingers $cell]
set half [expr {$nf / 2}]
set ring [dict get $device_geometry($cell) ring]
set y_lower [resting $cell $pair_bottom]
set y_upper [expr {$y_lower + [lindex $ring 3] - [lindex $ring 1] + 1.6}]
foreach y [list $y_lower $y_upper] nets {{vgp fn vgn fp} {vgn fp vgp fn}} gate_x {2.0 7.0} drain_x {4.0 9.0} {
    lassign $nets gate_l drain_l gate_r drain_r
    set columns {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend columns [expr {$j % 2 == 0 ? "tail" : ($j < $half ? $drain_l : $drain_r)}]
    }
    set gates [concat [lrepeat $half $gate_l] [lrepeat $half $gate_r]]
    set points [fet $cell 0 $y $columns $gates \
        exits [list tail 0 $drain_l -$drain_x $drain_r $drain_x] rows [list tail 0 $drain_l 1 $drain_r 1] \
        gate_exits [list $gate_l -$gate_x $gate_r $gate_x] body_exits 0]
    foreach net [list $drain_l $drain_r] {
        lassign [dict get $points sd $net] x yb
        connect $net $x $yb $level($net)
    }
    foreach net [list $gate_l $gate_r] {
        lassign [dict get $points gate $net] xs yg
        foreach x $xs {connect $net $x $yg $level($net)}
    }
    lassign [dict get $points sd tail] x yb
    connect tail $x $yb $level(tail)
    lassign [dict get $points body] xs yb
    connect tail $xs $yb $level(tail)
}
# one well for both rows, which would otherwise stand closer than the well spacing
set well [lindex [shapes $cell nwell] 0]
foreach r [shapes $cell nwell] {
    set well [list [expr {min([lindex $well 0], [lindex $r 0])}] [expr {min([lindex $well 1], [lindex $r 1])}] \
        [expr {max([lindex $well 2], [lindex $r 2])}] [expr {max([lindex $well 3], [lindex $r 3])}]]
}
rect nwell [lindex $well 0] [expr {$y_lower + [lindex $well 3] - 0.5}] [lindex $well 2] [expr {$y_upper + [lindex $well 1] + 0.5}]

# sinks and NMOS cascodes, the output load across the outputs on the axis
set to [dict create fn $level(fn) fp $level(fp) vss $level(bc_vss) cmc $level(cmc) vbn $level(vbn) \
    vbnc $level(vbnc) outn $level(outn) outp $level(outp)]
set cell [ota_cell MSC]
twin $cell 72.45 [resting $cell $row_b] [alternate fn vss [fingers $cell]] cmc vss $to \
    {fn -1.0 vss 1.0} {cmc 0} 2.0 {} 2.0
set cell [ota_cell MS]
twin $cell 49.2 [resting $cell $row_b] [alternate fn vss [fingers $cell]] vbn vss $to \
    {fn -1.0 vss 1.0} {vbn 0} 2.0 {} 2.0
set cell [ota_cell MC]
twin $cell 24.8 [resting $cell $row_b] [alternate outn fn [fingers $cell]] vbnc vss $to \
    {fn -1.0 outn 1.0} {vbnc 0} 2.0 {} 2.0
lassign $size(CL) w l
foreach s {-1 1} top {outn outp} bottom {outp outn} {
    set x [expr {$s * ($w / 2.0 + 1.7)}]
    lassign [mim bq_ota_CL $w $l $x [expr {$row_b + 20.0 - $l / 2.0 - 0.2}] $s] contact y_top
    # top plate up past the bottom plate, clear of it by the MIM spacing, then both plates in
    # metal3 to their buses
    wire m4 $x [expr {$y_top - 1.0}] $x [expr {$y_top + 1.5}] 0.6
    via3 $x [expr {$y_top + 1.5}]
    wire m3 $x [expr {$y_top + 1.5}] $x $level($top) 0.38
    via3 $x $level($top)
    lappend bus_points($top,$level($top)) $x
    wire m3 $contact [expr {$y_top - 0.3}] $contact $level($bottom) 0.38
    via3 $contact $level($bottom)
    lappend bus_points($bottom,$level($bottom)) $contact
}

# PMOS cascodes, each in its own well on its source
set cell [ota_cell MPC]
set to [dict create outn $level(outn) outp $level(outp) pn $level(pn) vbpc $level(vbpc)]
twin $cell 23.6 [resting $cell $row_c] [alternate outn pn [fingers $cell]] vbpc pn $to \
    {outn -1.0 pn 1.0} {vbpc 0} 2.0 {} 2.0

# PMOS sources beside the tail, which straddles the axis
set to [dict create pn $level(pn) vdda $level(vdda) vbp $level(vbp) tail $level(tail)]
set cell [ota_cell MPS]
twin $cell 51.8 [resting $cell $row_d] [alternate pn vdda [fingers $cell]] vbp vdda $to \
    {pn -1.0 vdda 1.0} {vbp 0} 2.0 {} 2.0
set cell [ota_cell MT]
place $cell 0 [resting $cell $row_d] [alternate tail vdda [fingers $cell]] vbp vdda $to \
    {tail 0 vdda 1.0} {vbp {-2.0 2.0}} -1.0 {} -1.0

# common-mode loop: switches over their own clock lines at the outer ends, their capacitors
# towards the axis
array set level {
    p2b 11.0  p2 12.5  p1b 14.0  p1 15.5  rst 17.0  cm_vss 18.5  cm_vdda 20.0
    sn 24.5  sm 26.0  cm_vbn 27.5  cm_vcm 27.5  cm_cmc 29.0  cm_outn 29.0
}
set cm_bottom 21.0
set cmfb {
    MCMN 86 {sm vbn}  p2  M4
    MCMP 83 {sm vbn}  p2b M4
    MCMN 80 {sm cmc}  p1  M8
    MCMP 77 {sm cmc}  p1b M8
    MCMN 74 {vcm sn}  p2  M3
    MCMP 71 {vcm sn}  p2b M3
    MCMN 68 {sn outn} p1  M7
    MCMP 65 {sn outn} p1b M7
}
foreach {key d columns gate name} $cmfb {
    set cell [ota_cell $key bottom]
    set body [expr {$key eq "MCMN" ? "vss" : "vdda"}]
    set to [dict create $gate $level($gate) $body $level(cm_$body) sn $level(sn) sm $level(sm) \
        vbn $level(cm_vbn) vcm $level(cm_vcm) cmc $level(cm_cmc) outn $level(cm_outn)]
    lassign $columns left right
    twin $cell $d [resting $cell $cm_bottom] $columns $gate $body $to \
        [list $left -0.7 $right 0.7] [list $gate 0] -0.8 {} -0.8
}
set cell [ota_cell MR bottom]
set to [dict create rst $level(rst) vss $level(cm_vss) vbn $level(cm_vbn) cmc $level(cm_cmc)]
place $cell -89 [resting $cell $cm_bottom] {vbn cmc} rst vss $to {vbn -0.7 cmc 0.7} {rst 0} -0.8 {} -0.8
set split_levels {11.0 12.5 14.0 15.5 17.0 18.5 20.0 24.5 26.0 27.5 29.0}

# the loop's capacitors, their top plates on a bus and their bottom plates reached in metal3; the
# contacts face the axis
foreach s {-1 1} {
    lassign $size(CS) w l
    set x [expr {$s * 58.0}]
    mim bq_ota_CS $w $l $x 24.0 [expr {-$s}]
    lappend bus_points([other_side $s sn],$level(sn)) [expr {$x + $s * ($w / 2.0 - 0.5)}]
    set xv [expr {$s * 61.3}]
    lappend bus_points([other_side $s sm],$level(sm)) $xv
    via3 $xv $level(sm)
    wire m3 $xv $level(sm) [expr {$x + $s * ($w / 2.0 + 0.2)}] $level(sm) 0.4

    lassign $size(CC) w l
    set x [expr {$s * 46.0}]
    set y [expr {$level(cm_outn) - $l / 2.0 + 0.2}]
    mim bq_ota_CC $w $l $x $y [expr {-$s}]
    lappend bus_points([other_side $s outn],$level(cm_outn)) [expr {$x + $s * ($w / 2.0 - 0.5)}]
    # cmc in metal3 straight onto the bottom plate's edge beside its contacts
    set xv [expr {$x - $s * ($w / 2.0 + 1.61)}]
    wire m3 $xv $y $xv $level(cmc) 0.38
    via3 $xv $level(cmc)
    lappend bus_points(cmc,$level(cmc)) $xv

    # the loop's own lines from the channels around it
    link [expr {$s * 89.7}] $level(cm_vbn) vbn $level(vbn) vbn
    link [expr {$s * 88.3}] $level(cm_cmc) cmc $level(cmc) cmc
    link [expr {$s * 62.5}] $level(cm_vcm) vcm $level(vcm) vcm
    set out [other_side $s outn]
    link [expr {$s * 52.2}] $level($out) $out $level(cm_outn) $out
    link [expr {$s * 52.2}] $level(cm_outn) "" $level(out) $out

    # supplies down the outer edges, and the input channel's shields
    link [expr {$s * 91.5}] $level(bc_vss2) vss $level(cm_vss) vss
    foreach y [list $level(bc_vss) $level(ab_vss2) $level(ab_vss1)] {
        via3 [expr {$s * 91.5}] $y
        lappend bus_points(vss,$y) [expr {$s * 91.5}]
    }
    link [expr {$s * 57.0}] $level(cm_vss) vss $level(in_vss1) vss
    via3 [expr {$s * 57.0}] $level(in_vss2)
    lappend bus_points(vss,$level(in_vss2)) [expr {$s * 57.0}]
    link [expr {$s * 92.5}] $level(vdda) vdda $level(cm_vdda) vdda
}

# the loop's clock lines run out to the cell's edges, where the integrator's clock lines join them
foreach net {p2b p2 p1b p1 rst} {
    lappend bus_points($net,$level($net)) [expr {-$edge + 0.3}]
    if {$net ne "rst"} {lappend bus_points($net,$level($net)) [expr {$edge - 0.3}]}
}
draw_buses {p1 0.4 p1b 0.4 p2 0.4 p2b 0.4 rst 0.4}

save bq_ota

# heights and ends for the integrator
set pins [open bq_ota_pins.tcl w]
foreach name {out vcm in_vss1 vgp vgn in_vss2 p2b p2 p1b p1 rst vdda vbp vbpc vbnc vbn} {
    puts $pins "set ota_level($name) $level($name)"
}
puts $pins "set ota_edge $edge"
foreach net {vgp vgn outn outp vcm} name {vgp vgn out out vcm} {
    puts $pins "set ota_points($net) {$bus_points($net,$level($name))}"
}
close $pins
puts "bq_ota drawn"
quit -noprompt

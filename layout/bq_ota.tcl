# bq_ota and bq_cmfb as one Magic cell, bq_ota, for the integrators' scripts to place: the
# folded-cascode OTA mirror-symmetric about x = 0 with its input pair at the bottom, and the
# common-mode loop at the bottom left. Besides bq_ota.mag it writes bq_ota_pins.tcl, the heights
# and ends of the wires that an integrator joins.
# run from build/layout: magic -dnull -noconsole -rcfile sky130A.magicrc ../../layout/bq_ota.tcl

source [file join [file dirname [info script]] draw.tcl]

# device sizes as in xschem/gen/bq_ota.txt and xschem/gen/bq_cmfb.txt: total W, L and the finger
# width drawn
set size(MT)   {1440 2 24}      ;# two halves; fingers under 29 um keep all diffusion within 15 um of a tap
set size(MIN)  {300 0.35 7.5}   ;# each device in two quadrants of a cross-coupled quad
set size(MS)   {252 2 21}
set size(MSC)  {126 2 21}
set size(MC)   {180 1.5 20}
set size(MPC)  {960 1.5 20}
set size(MPS)  {600 2 24}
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
array set mirror_net {vgp vgn fn fp pn pp outn outp}

# a device cell from its size, drawn in parts equal devices; its guard ring's metal on the side of
# the body's bus
proc ota_cell {key {ring_side top} {parts 1}} {
    global size model
    lassign $size($key) w l wf
    set nf [expr {round($w / $wf / $parts)}]
    if {abs($nf * $wf * $parts - $w) > 1e-6} {error "$key: $w um is no whole number of $wf um fingers"}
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
    ab_vss1 47.5  fn 49.0  fp 50.5  ab_vss2 52.0  vbnc 53.5  vbn 55.0  cmc 56.5
    bc_vss 81.5  outn 83.0  outp 84.5  bc_vss2 86.0  vbpc 87.5
    pn 111.5  vbp 113.0  vdda_d 141.0  tail 142.5  vbp_e 144.0  vdda 172.0
}
set level(pp) $level(pn)
set pair_bottom 10.0
set row_b 58.0
set row_c 89.0
set row_d 114.5
set row_e 145.5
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
set wells [shapes $cell nwell]
set x1 [tcl::mathfunc::min {*}[lmap r $wells {lindex $r 0}]]
set x2 [tcl::mathfunc::max {*}[lmap r $wells {lindex $r 2}]]
set y1 [tcl::mathfunc::min {*}[lmap r $wells {lindex $r 1}]]
set y2 [tcl::mathfunc::max {*}[lmap r $wells {lindex $r 3}]]
rect nwell $x1 [expr {$y_lower + $y2 - 0.5}] $x2 [expr {$y_upper + $y1 + 0.5}]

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
twin $cell 45.1 [resting $cell $row_c] [alternate outn pn [fingers $cell]] vbpc pn $to \
    {outn -1.0 pn 1.0} {vbpc 0} 2.0 {} 2.0

# PMOS sources either side of the tail line, the tail device above them in two halves
set to [dict create pn $level(pn) vdda $level(vdda_d) vbp $level(vbp)]
set cell [ota_cell MPS]
twin $cell 30.7 [resting $cell $row_d] [alternate pn vdda [fingers $cell]] vbp vdda $to \
    {pn -1.0 vdda 1.0} {vbp 0} 2.0 {} 2.0
set to [dict create tail $level(tail) vdda $level(vdda) vbp $level(vbp_e)]
set cell [ota_cell MT top 2]
twin $cell 36.4 [resting $cell $row_e] [alternate tail vdda [fingers $cell]] vbp vdda $to \
    {tail -1.0 vdda 1.0} {vbp 0} 2.0 {} 2.0
foreach s {-1 1} {
    link [expr {$s * 63.0}] $level(vbp) vbp $level(vbp_e) vbp
    link [expr {$s * 75.0}] $level(vdda_d) vdda $level(vdda) vdda
}

# common-mode loop: one block at the left end of the pair's row, its two halves mirror images about
# x = loop_axis, so that only the left edge brings clock lines up; its switches over those clock
# lines, the capacitors above the switches' buses
set loop_axis -58.0
array set level {
    p2b 11.0  p2 13.5  p1b 16.0  p1 18.5  rst 21.0  cm_vss 22.5  cm_vdda 24.0
    sn 28.3  sm 29.5  cm_vcm 30.7  cm_outn 31.9  cm_vbn 33.1  cm_cmc 34.3
}
array set mirror_net {sn sp sm sq}
set cm_bottom 25.0
set cap_bottom 37.2
# each switch of the sn and sm half: its distance from loop_axis, its nets from the axis outwards,
# its clock and its schematic name (the P device is the transmission gate's other half)
set cmfb {
    MCMN 1.5  {vcm sn}  p2  M3
    MCMP 4.5  {vcm sn}  p2b M3
    MCMN 7.5  {sn outn} p1  M7
    MCMP 10.5 {sn outn} p1b M7
    MCMN 13.5 {vbn sm}  p2  M4
    MCMP 16.5 {vbn sm}  p2b M4
    MCMN 19.5 {sm cmc}  p1  M8
    MCMP 22.5 {sm cmc}  p1b M8
}
set to_loop [dict create sn $level(sn) sm $level(sm) sp $level(sn) sq $level(sm) vcm $level(cm_vcm) \
    outn $level(cm_outn) outp $level(cm_outn) vbn $level(cm_vbn) cmc $level(cm_cmc) p1 $level(p1) \
    p1b $level(p1b) p2 $level(p2) p2b $level(p2b) rst $level(rst) vss $level(cm_vss) \
    vdda $level(cm_vdda)]
foreach {key d columns gate name} $cmfb {
    set cell [ota_cell $key bottom]
    set body [expr {$key eq "MCMN" ? "vss" : "vdda"}]
    lassign $columns left right
    twin $cell $d [resting $cell $cm_bottom] [lreverse $columns] $gate $body $to_loop \
        [list $right -0.7 $left 0.7] [list $gate 0] -0.8 {} -0.8 $loop_axis
}
set cell [ota_cell MR bottom]
set x_mr [expr {$loop_axis - 25.5}]
place $cell $x_mr [resting $cell $cm_bottom] {vbn cmc} rst vss $to_loop {vbn -0.7 cmc 0.7} {rst 0} -0.8 {} -0.8

# the loop's capacitors above, top plates reached from below in metal4 past the bottom plates,
# bottom plates in metal3 onto their edges, contacts facing outwards
foreach s {-1 1} {
    foreach key {CS CC} offset {7.0 21.0} top {sn outn} bottom {sm cmc} {
        lassign $size($key) w l
        set top [other_side $s $top]
        set bottom [other_side $s $bottom]
        set x [expr {$loop_axis + $s * $offset}]
        mim bq_ota_$key $w $l $x [expr {$cap_bottom + $l / 2.0 + 0.2}] $s
        set y_via [expr {$cap_bottom - 1.7}]
        link $x [dict get $to_loop $top] $top $y_via ""
        wire m4 $x $y_via $x [expr {$cap_bottom + 1.0}] 0.6
        set xb [expr {$x - $s * ($w / 2.0 - 0.5)}]
        wire m3 $xb [dict get $to_loop $bottom] $xb [expr {$cap_bottom + 0.3}] 0.38
        via3 $xb [dict get $to_loop $bottom]
        lappend bus_points($bottom,[dict get $to_loop $bottom]) $xb
    }
}

# the loop's lines from the channels around it: bias and cmc from channel AB between its
# capacitors, vcm from the input channel right of its clock lines, its outputs from channel BC
# outside its capacitors
link [expr {$loop_axis - 13.7}] $level(cm_vbn) vbn $level(vbn) vbn
link [expr {$loop_axis - 13.0}] $level(cm_cmc) cmc $level(cmc) cmc
link [expr {$loop_axis + 24.5}] $level(cm_vcm) vcm $level(vcm) vcm
link [expr {$loop_axis - 28.5}] $level(cm_outn) outn $level(outn) outn
link [expr {$loop_axis + 29.5}] $level(cm_outn) outp $level(outp) outp

foreach s {-1 1} {
    # the outputs down to the input channel, the shields up to channel AB
    set out [other_side $s outn]
    link [expr {$s * 18.0}] $level($out) $out $level(out) $out
    link [expr {$s * 24.0}] $level(ab_vss1) vss $level(in_vss1) vss
    via3 [expr {$s * 24.0}] $level(in_vss2)
    lappend bus_points(vss,$level(in_vss2)) [expr {$s * 24.0}] [expr {$s * ($edge - 1.0)}]
    lappend bus_points(vss,$level(in_vss1)) [expr {$s * ($edge - 1.0)}]

    # vss and vdda along the edges
    link [expr {$s * 91.5}] $level(bc_vss2) vss $level(ab_vss1) vss
    foreach y [list $level(bc_vss) $level(ab_vss2)] {
        via3 [expr {$s * 91.5}] $y
        lappend bus_points(vss,$y) [expr {$s * 91.5}]
    }
    link [expr {$s * 92.5}] $level(vdda) vdda $level(vdda_d) vdda
}
link -91.5 $level(ab_vss1) "" $level(cm_vss) vss
link -92.5 $level(vdda_d) "" $level(cm_vdda) vdda

# the loop's clock lines run out to the cell's left edge, where the integrator's clock lines join them
foreach net {p2b p2 p1b p1 rst} {
    lappend bus_points($net,$level($net)) [expr {-$edge + 0.3}]
}
draw_buses {p1 0.4 p1b 0.4 p2 0.4 p2b 0.4 rst 0.4}

save bq_ota

# heights and ends for the integrator
set pins [open bq_ota_pins.tcl w]
foreach name {out vcm in_vss1 vgp vgn in_vss2 p2b p2 p1b p1 rst cm_vss cm_vdda vdda vbp vbpc vbnc vbn} {
    puts $pins "set ota_level($name) $level($name)"
}
puts $pins "set ota_edge $edge"
foreach net {vgp vgn outn outp vcm} name {vgp vgn out out vcm} {
    puts $pins "set ota_points($net) {$bus_points($net,$level($name))}"
}
close $pins
puts "bq_ota drawn"
quit -noprompt

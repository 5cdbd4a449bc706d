# bq_bias in Magic: the decoupling capacitors at the bottom, then the NMOS row beside the divider
# bank, one channel of metal4 buses, and the PMOS row beside vcm's divider at the top. Every port
# leaves on the left edge.
# run from build/layout: magic -dnull -noconsole -rcfile sky130A.magicrc ../../layout/bq_bias.tcl

source [file join [file dirname [info script]] draw.tcl]

set ports {vdda vss vbp vbpc vbnc vbn vbclk vcm vcmi}

# bus heights, bottom up
set nets {vss nb rb sv su pb vbn vbnc vnr vbp vbpc vd vg vq vbclk vcm vcmi vpr vdda vss_top}
set channel_bottom 120.0
set bus_pitch 1.2
foreach net $nets {
    set level($net) [expr {$channel_bottom + [lsearch $nets $net] * $bus_pitch}]
}
# the rows above the channel take vss from a second line on top
set to_below [array get level]
set to_above [dict replace $to_below vss $level(vss_top)]
set nmos_top [expr {$channel_bottom - 1.5}]
set pmos_bottom [expr {$level(vdda) + 1.5}]

# risers of the capacitors' nets, left of everything else
set x_vss 1.0
set x_vcm 2.0
set x_vcmi 3.0

load bq_bias

# transistors: cell, model, finger W, L, fingers. Devices of one size share a cell: MB11 is drawn
# as MB1, MV2 as MV1, MV6 as MS2, MV4 and MV5 as MV3, MS4 as MS1, and MB3 holds MB4 and MB5.
set size(MB1)  {nfet_01v8 4 2 1}
set size(MB2)  {nfet_01v8 4 2 2}
set size(MB3)  {pfet_01v8 10 1 6}
set size(MS1)  {pfet_01v8 0.42 20 1}
set size(MS2)  {nfet_01v8 2 1 1}
set size(MS3)  {nfet_01v8 1 1 1}
set size(MB6)  {nfet_01v8 5.76 2 1}
set size(MB7)  {pfet_01v8 5 1 1}
set size(MB8)  {nfet_01v8 1.44 1.5 1}
set size(MB9)  {nfet_01v8 4.8 2 1}
set size(MB10) {pfet_01v8 24 2 1}
set size(MB12) {pfet_01v8_lvt 10 1.5 3}
set size(MV1)  {nfet_01v8_lvt 4 1 1}
set size(MV3)  {pfet_01v8_lvt 8 1 1}
set size(MS5)  {nfet_01v8_lvt 2 1 1}
set size(MS6)  {nfet_01v8 0.42 8 1}
foreach key [array names size] {
    lassign $size($key) model w l nf
    device bq_bias_$key sky130_fd_pr__$model $w $l $nf top
}

# riser spans for the overlap check at the end
set risers {}
proc riser {net x y} {
    global risers to
    lappend risers [list $net $x $y [dict get $to $net]]
}

# a row of devices from x, each {cell columns gates body exits gate_exits body_via}, exits as offsets;
# NMOS rows hang below y, PMOS rows stand on it; returns the x after the row
proc row {x y side devices {gap 1.2}} {
    global device_geometry to
    foreach device $devices {
        lassign $device key columns gates body exits gate_exits body_via
        set cell bq_bias_$key
        lassign [dict get $device_geometry($cell) ring] rx1 ry1 rx2 ry2
        set reach $rx2
        foreach offset [concat [dict values $exits] {*}[dict values $gate_exits] $body_via] {
            set reach [expr {max($reach, abs($offset) + 0.5)}]
        }
        set xc [expr {$x + $reach}]
        set yc [expr {$side eq "n" ? $y - $ry2 : $y - $ry1}]
        place $cell $xc $yc $columns $gates $body $to $exits $gate_exits [list $body_via] {} $body_via
        dict for {net offset} $exits {riser $net [expr {$xc + $offset}] $yc}
        dict for {net offsets} $gate_exits {foreach o $offsets {riser $net [expr {$xc + $o}] $yc}}
        riser $body [expr {$xc + $body_via}] $yc
        set x [expr {$xc + $reach + $gap}]
    }
    return $x
}

# NMOS row: the beta multiplier's pair as MB2 MB1 MB2 (four units about one), then the replicas
# beside the devices they copy
set to $to_below
set x_end [row 5.0 $nmos_top n {
    {MB2 {rb pb rb} nb vss {rb -2.29 pb 0} {nb 1.15} 2.29}
    {MB1 {nb vss} nb vss {nb -1.145 vss 1.145} {nb 0} 1.145}
    {MB2 {rb pb rb} nb vss {rb 2.29 pb 0} {nb -1.15} -2.29}
    {MS2 {su vss} nb vss {su -0.645 vss 0.645} {nb 1.9} 0.645}
    {MS3 {pb vss} su vss {pb -0.645 vss 0.645} {su 1.9} 0.645}
    {MB9 {vbp vss} nb vss {vbp -1.145 vss 1.145} {nb 0} 1.145}
    {MB1 {vbpc vss} nb vss {vbpc -1.145 vss 1.145} {nb 0} 1.145}
    {MB6 {vbn vss} vbn vss {vbn -1.145 vss 1.145} {vbn 0} 1.145}
    {MB8 {vbnc vnr} vbnc vss {vbnc -0.895 vnr 0.895} {vbnc 0} 1.9}
    {MV1 {vd vss} vg vss {vd -0.645 vss 0.645} {vg 1.9} 0.645}
    {MV1 {vq vg} vd vss {vq -0.645 vg 0.645} {vd -1.9} 1.9}
    {MS5 {sv vss} vg vss {sv -0.645 vss 0.645} {vg 1.9} 0.645}
    {MS2 {vbclk vss} vbclk vss {vbclk -0.645 vss 0.645} {vbclk -0.645} 0.645}
    {MS6 {vq vss} sv vss {vq -4.145 vss 4.145} {sv 0} 4.145}
}]

# PMOS row: MB4, MB3 and MB5 in one diffusion, two fingers each about its own drain column (with
# two fingers a device there is nothing to interdigitate), MB7 beside them
set to $to_above
set x_pmos_end [row 5.0 $pmos_bottom p {
    {MB3 {vdda nb vdda pb vdda vbn vdda} pb vdda {vdda -3.87 nb -2.58 pb 0 vbn 2.58} {pb 0} -3.87}
    {MB7 {vdda vbnc} pb vdda {vdda -0.645 vbnc 0.645} {pb 1.9} -0.645}
    {MB10 {vdda vbp} vbp vdda {vdda -1.145 vbp 1.145} {vbp 0} -1.145}
    {MB12 {vbpc vpr vbpc vpr} vbpc vpr {vbpc -2.685 vpr 2.685} {vbpc 0} 2.685}
    {MV3 {vdda vq} vq vdda {vdda -0.645 vq 0.645} {vq 0.645} -0.645}
    {MV3 {vdda vd} vq vdda {vdda -0.645 vd 0.645} {vq 1.9} -0.645}
    {MV3 {vdda vbclk} vq vdda {vdda -0.645 vbclk 0.645} {vq 1.9} -0.645}
    {MS1 {vdda su} vss vdda {vdda -10.145 su 10.145} {vss 0} -10.145}
    {MS1 {vdda sv} vss vdda {vdda -10.145 sv 10.145} {vss 0} -10.145}
} 2.0]

# resistor units: a bank of equal units with a dummy at each end. Each arm is a list of
# positions (1 to count, left to right) and its two end nets, joined in position order by metal2
# straps at alternate ends; the two arms of a divider strap on their own metal2 rows, so that they
# can be interleaved.
proc bank {key model w l count x y side arms} {
    set cell bq_bias_$key
    load $cell
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] \
        [list w $w l $l nx [expr {$count + 2}] guard 0]]
    save $cell
    set xs {}
    foreach r [shapes $cell xpolycontact] {
        lassign $r x1 y1 x2 y2
        lappend xs [expr {($x1 + $x2) / 2.0}]
        if {$y1 > 0} {set high [expr {($y1 + $y2) / 2.0}]} else {set low [expr {($y1 + $y2) / 2.0}]}
        set half [expr {($x2 - $x1) / 2.0}]
        set reach [expr {max(abs($y1), abs($y2))}]
    }
    load bq_bias
    set xs [lsort -real -unique $xs]
    set x0 [expr {$x - [lindex $xs 0] + $half}]
    set y0 [expr {$side eq "n" ? $y - $reach : $y + $reach}]
    box values [g $x0]um [g $y0]um [g $x0]um [g $y0]um
    getcell $cell child 0 0
    set ux [lmap v $xs {expr {$x0 + $v}}]
    set ends [list [expr {$y0 + $low}] [expr {$y0 + $high}]]
    set m [expr {$half - 0.005}]

    set index 0
    foreach arm $arms {
        lassign $arm positions first last
        set shift [expr {$index ? -0.4 : 0.4}]
        set n [llength $positions]
        for {set k 1} {$k < $n} {incr k} {
            set ys [expr {[lindex $ends [expr {$k % 2}]] + $shift}]
            set xa [lindex $ux [lindex $positions [expr {$k - 1}]]]
            set xb [lindex $ux [lindex $positions $k]]
            via1 $xa $ys v
            via1 $xb $ys v
            rect m2 [expr {$xa - 0.13}] [expr {$ys - 0.18}] [expr {$xb + 0.13}] [expr {$ys + 0.18}]
        }
        foreach position [list [lindex $positions 0] [lindex $positions end]] end [list 0 [expr {$n % 2}]] net [list $first $last] {
            set xt [lindex $ux $position]
            set yt [expr {[lindex $ends $end] + $shift}]
            set free($position) $yt
            via1 $xt $yt v
            if {$n == 1 && $net eq $first} {
                # one unit: its first end leaves over the dummy, clear of the riser from its other end
                set xt [lindex $ux [expr {$position - 1}]]
                rect m2 [expr {$xt - 0.13}] [expr {$yt - 0.18}] [lindex $ux $position] [expr {$yt + 0.18}]
            }
            connect $net $xt $yt [dict get $::to $net]
            riser $net $xt $yt
        }
        incr index
    }

    # dummies, each shorted and strapped to the free end of the unit beside it
    foreach i [list 0 [expr {$count + 1}]] j [list 1 $count] {
        set xd [lindex $ux $i]
        set xu [lindex $ux $j]
        set ye $free($j)
        rect m1 [expr {$xd - $m}] [lindex $ends 0] [expr {$xd + $m}] [lindex $ends 1]
        rect m1 [expr {min($xd - $m, $xu - 0.13)}] [expr {$ye - 0.18}] \
            [expr {max($xd + $m, $xu + 0.13)}] [expr {$ye + 0.18}]
    }
    return [expr {[lindex $ux end] + $half}]
}

proc positions {from to {skip {}}} {
    set list {}
    for {set i $from} {$i <= $to} {incr i} {
        if {$i ni $skip} {lappend list $i}
    }
    return $list
}

# divider bank beside the NMOS row, vcm's divider beside the PMOS row; the short arm of each
# divider sits about the bank's centre, vcm's arms alternate
set to $to_below
set x [expr {$x_end + 1.5}]
set x [bank RI sky130_fd_pr__res_high_po_0p35 0.35 4.22 37 $x $nmos_top n \
    [list [list [positions 1 37 {18 20}] vdda vcmi] {{18 20} vcmi vss}]]
set x [bank RN sky130_fd_pr__res_high_po_0p35 0.35 2.32 22 [expr {$x + 1.0}] $nmos_top n \
    [list [list [positions 1 22 {10 12 14}] vdda vnr] {{10 12 14} vnr vss}]]
set x [bank RV sky130_fd_pr__res_high_po_0p35 0.35 11.43 5 [expr {$x + 1.0}] $nmos_top n \
    [list [list [positions 1 5] vg vss]]]
set x [bank RP sky130_fd_pr__res_high_po_0p35 0.35 11.33 2 [expr {$x + 1.0}] $nmos_top n \
    [list [list [positions 1 2] vdda vpr]]]
set x [bank RB sky130_fd_pr__res_high_po_0p35 0.35 7.59 1 [expr {$x + 1.0}] $nmos_top n {{1 rb vss}}]
set x_bank_end $x
set to $to_above
set odd {}
set even {}
for {set i 1} {$i <= 21} {incr i} {lappend [expr {$i % 2 ? "odd" : "even"}] $i}
set x_rc_end [bank RC sky130_fd_pr__res_high_po_1p41 1.41 0.84 21 [expr {$x_pmos_end + 0.5}] $pmos_bottom p \
    [list [list $odd vdda vcm] [list $even vcm vss]]]

# decoupling: three rows of four 30 by 30 um units, vcm on the left two columns and vcmi on the
# right two, each column's top plates strapped in metal4 and the bottom plates' contacts to vss
set cap_pitch_x 33.5
set cap_pitch_y 32.5
set cap_x0 24.0
set cap_y0 17.0
set y_vss_bar [expr {$cap_y0 - 16.06}]
set y_top_bar(vcm) [expr {$cap_y0 + 2 * $cap_pitch_y + 16.5}]
set y_top_bar(vcmi) [expr {$y_top_bar(vcm) + 1.5}]
for {set j 0} {$j < 4} {incr j} {
    set xc [expr {$cap_x0 + $j * $cap_pitch_x}]
    set net [expr {$j < 2 ? "vcm" : "vcmi"}]
    for {set r 0} {$r < 3} {incr r} {
        set yc [expr {$cap_y0 + $r * $cap_pitch_y}]
        lassign [mim bq_bias_mim 30 30 $xc $yc 1] contact
        if {$r < 2} {wire m4 $xc [expr {$yc + 14.0}] $xc [expr {$yc + $cap_pitch_y - 14.0}] 2.0}
    }
    wire m4 $contact $y_vss_bar $contact [expr {$cap_y0 + 2 * $cap_pitch_y + 15.06}] 0.48
    wire m4 $xc [expr {$yc + 14.0}] $xc [expr {$y_top_bar($net) + 0.3}] 2.0
    set last_contact $contact
}
wire m4 [expr {$x_vss - 0.3}] $y_vss_bar [expr {$last_contact + 0.24}] $y_vss_bar 0.6
wire m4 [expr {$x_vcm - 0.3}] $y_top_bar(vcm) [expr {$cap_x0 + $cap_pitch_x + 1.0}] $y_top_bar(vcm) 0.6
wire m4 [expr {$x_vcmi - 0.3}] $y_top_bar(vcmi) [expr {$cap_x0 + 3 * $cap_pitch_x + 1.0}] $y_top_bar(vcmi) 0.6
link $x_vss $y_vss_bar "" $level(vss) vss
link $x_vcm $y_top_bar(vcm) "" $level(vcm) vcm
link $x_vcmi $y_top_bar(vcmi) "" $level(vcmi) vcmi
link 4.0 $level(vss) vss $level(vss_top) vss
foreach net {vss vcm vcmi} x [list $x_vss $x_vcm $x_vcmi] y [list $y_vss_bar $y_top_bar(vcm) $y_top_bar(vcmi)] {
    lappend risers [list $net $x $y $level($net)]
}

# risers of different nets must not meet
foreach a $risers {
    foreach b $risers {
        lassign $a net1 x1 ya1 yb1
        lassign $b net2 x2 ya2 yb2
        if {$net1 eq $net2 || abs($x1 - $x2) >= 0.7} continue
        if {max(min($ya1, $yb1), min($ya2, $yb2)) < min(max($ya1, $yb1), max($ya2, $yb2))} {
            puts "risers of $net1 and $net2 meet at x = $x1, $x2"
        }
    }
}

# ports on the left edge
foreach net $ports {lappend bus_points($net,$level($net)) 0.5}
draw_buses
set index 1
foreach net $ports {
    port_label $net 0.5 $level($net) $index
    incr index
}

save bq_bias
gds write bq_bias.gds
puts "bq_bias drawn, [g [expr {max($x_bank_end, $x_rc_end, $last_contact)}]] um wide"
quit -noprompt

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
set size(Mwide)   {1 0.15 1}    ;# W=2 nf=2 in the schematic, drawn as two devices so each keeps its gate contact
set size(Mnarrow) {0.75 0.15 1}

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

set block bq_int1
array_geometry
capacitor_array $block CA {1}

# south channel: one metal4 bus a net, the plates of one capacitor never side by side
array set level {vcm -1.5 vcmi -3.0 vgp -4.5 outn -6.0 b1p -7.5 b4p -9.0 a4p -10.5 a1p -12.0
    inp -13.5 fbp -15.0}
foreach net {vgp outn b1p b4p a4p a1p inp fbp} {set level([other $net]) $level($net)}

south_drops

# switch row: every device's gate leaves downwards to the clock lines, its source and drain upwards
# to the buses, its guard ring downwards to the supply lines
set row_bottom -49.0
array set level {vss -50.5 vdda -52.0}
# the lines that continue up to the OTA cell come first, nested with their spurs on the sides and
# spaced for less capacitance on the long lines
set clock_pitch 3.5
set clocks {p2b p2 p1b p1 rst p2e p1w p1n rstb}
clock_lines -54.0 $clock_pitch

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
set level_top [axis_stack $stack]

# vss shields between the stack's clock risers and the reset switches' risers beside them
foreach s {-1 1} {
    set x [expr {$s * 9.05}]
    vss_riser $x [expr {$level_top - 2.0}]
}

source bq_ota_pins.tcl
set oy [place_ota]
ota_clock_spurs $oy [expr {-$ota_edge - 1.5}] $clock_pitch

# the dummy ring to the vss line below
foreach s {-1 1} {
    set x [expr {[column_x $s [expr {$ncol - 1}]] + $s * $contact}]
    vss_riser $x [row_y 0]
}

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
finish_block $block $ports $label_at
quit -noprompt

# bq_int2 in Magic: the capacitor array in the middle, the OTA cell of layout/bq_ota.tcl above it,
# the switches below it and the clock lines below them. The p half lies left of x = 0, the n half
# is its mirror image. The outputs leave at the east end of the south channel, towards the ADC.
# run from build/layout after bq_ota.tcl: magic -dnull -noconsole -rcfile sky130A.magicrc ../../layout/bq_int2.tcl

source [file join [file dirname [info script]] draw.tcl]

# capacitor unit (W, L in um) and units a side, as in spice/bq_sc2.spice
set cap_w 10
set cap_l 10
set units(CB) 18
set units(C3) 10
set units(C6) 10

# switch sizes as in spice/bq_sc2.spice and xschem/bq_swsplit.sch: W, L and fingers as drawn
set size(Mt)      {12 0.15 1}
set size(Mtb)     {72 0.35 6}
set size(Ms)      {16 0.15 5}   ;# five fingers keep the stack low and the device its own mirror image
set size(Msb)     {32 0.35 5}
set size(Mq)      {8 0.15 1}
set size(Mqb)     {16 0.35 2}
set size(Mg)      {4 0.15 1}
set size(Mr1)     {1 0.15 1}
set size(Mr2)     {1 0.15 1}
set size(Mr2b)    {2 0.35 1}
set size(Mwide)   {1 0.15 1}    ;# W=2 nf=2 in the schematic, drawn as two devices so each keeps its gate contact
set size(Mnarrow) {0.75 0.15 1}

set model(n)  sky130_fd_pr__nfet_01v8
set model(nl) sky130_fd_pr__nfet_01v8_lvt
set model(pl) sky130_fd_pr__pfet_01v8_lvt

set ports {vdda vss inp inn outp outn vbp vbpc vbnc vbn vcm vcmi p1 p1b p1w p1n p2 p2b p2e rst rstb}

# the n half's name of each p half net; C6p samples outp, so the outputs map both ways
array set mirror_net {vgp vgn outn outp outp outn b3p b3n a3p a3n b6p b6n a6p a6n inp inn}

# capacitor array: columns counted from the axis outwards, the same on both halves, each column
# one capacitor; CB's, C3's and C6's columns each average to the middle column, so all three share
# one centroid in each half and on the axis. C3 and C6 spare their sixth unit as a dummy at the top.
set column_caps {CB C3 C6 CB C6 C3 CB}
set rows 6
set pitch_x 13.06
set pitch_y 11.6
set ring_gap 2.0
set axis_gap 6.0
set plates(-1,CB) {vgp outn}
set plates(-1,C3) {b3p a3p}
set plates(-1,C6) {b6p a6p}
foreach c {CB C3 C6} {set plates(1,$c) [lmap net $plates(-1,$c) {other $net}]}

# the middle CB column also leaves south, with the summing node and output for the switches
set block bq_int2
array_geometry
capacitor_array $block CB {3}

# south channel: one metal4 bus a net; the outputs cross the axis to C6's gates on their own two
# buses between vss shields
array set level {vcm -1.5 vcmi -3.0 vgp -4.5 outn -7.5 outp -9.0 b3p -12.0 b6p -13.5 a6p -15.0
    a3p -16.5 inp -18.0}
foreach net {vgp b3p b6p a6p a3p inp} {set level([other $net]) $level($net)}
set shields {-6.0 -10.5}
south_drops

# switch row and clock lines, lower than bq_int1's for the longer south channel
set row_bottom -50.0
array set level {vss -51.5 vdda -53.0}
set clock_pitch 3.5
set clocks {p2b p2 p1b p1 rst p2e p1w p1n rstb}
clock_lines -55.0 $clock_pitch

# p half, from the axis outwards: reset, the summing-node gates, C3's input gates and bottom-plate
# switch under its inner column, C6's input gates beside the output column, the plates' vcm
# switches, C6's bottom-plate switch; every riser clear of the array's metal2 drops
mirrored Mr1     n  10.9 {vgp vcmi}  rst  vss
mirrored Mr2     nl 13.6 {vcm outn}  rst  vss
mirrored Mr2b    pl 16.8 {vcm outn}  rstb vdda
mirrored Mg      n  19.5 {b3p vgp}   p2e  vss
mirrored Mg      n  22.4 {b6p vgp}   p2e  vss
mirrored Mt      nl 25.2 {a3p inp}   p1   vss
mirrored Mtb     pl 30.3 {inp a3p inp a3p inp a3p inp} p1b vdda 0.5
mirrored Mwide   n  35.3 {vcmi b3p}  p1w  vss
mirrored Mwide   n  38.1 {vcmi b3p}  p1w  vss
mirrored Mnarrow n  42.0 {vcmi b3p}  p1n  vss
mirrored Mt      nl 45.2 {a6p outp}  p1   vss
mirrored Mtb     pl 50.2 {outp a6p outp a6p outp a6p outp} p1b vdda 0.5
mirrored Mq      nl 55.2 {vcm a3p}   p2   vss
mirrored Mqb     pl 58.6 {vcm a3p vcm} p2b vdda
mirrored Mq      nl 62.6 {vcm a6p}   p2   vss
mirrored Mqb     pl 67.0 {vcm a6p vcm} p2b vdda
mirrored Mwide   n  70.6 {vcmi b6p}  p1w  vss
mirrored Mwide   n  73.4 {vcmi b6p}  p1w  vss
mirrored Mnarrow n  76.2 {vcmi b6p}  p1n  vss

# shorting switches of C3's and C6's input plates, stacked on the axis as in bq_int1
set stack {
    Msb pl {a3p a3n a3p a3n a3p a3n} p2b vdda 0.6 3.8 7.8
    Msb pl {a6p a6n a6p a6n a6p a6n} p2b vdda 1.4 4.6 7.0
    Ms  nl {a3p a3n a3p a3n a3p a3n} p2  vss  2.2 5.4 6.2
    Ms  nl {a6p a6n a6p a6n a6p a6n} p2  vss  3.0 0.9 0
}
set level_top [axis_stack $stack]

foreach s {-1 1} {
    vss_riser [expr {$s * 9.05}] [expr {$level_top - 2.0}]
}

source bq_ota_pins.tcl
set oy [place_ota]
set ring_x [expr {[column_x 1 [expr {$ncol - 1}]] + $contact}]
# the OTA's clock lines pass the wider array outside its ring, at the widest pitch that keeps the
# block under 80,000 um2; at 2.0 um they put about 4 fF more on each of p1b and p2
ota_clock_spurs $oy [expr {-$ring_x - 1.5}] 3.4

# the dummy ring and the output shields to the vss line below
foreach s {-1 1} {
    set x [expr {$s * $ring_x}]
    vss_riser $x [row_y 0]
    foreach y $shields {
        via3 $x $y
        lappend bus_points(vss,$y) $x
    }
}

# both outputs out to the east edge from the same west end
set x_out [column_x 1 [expr {$ncol - 1}]]
foreach net {outp outn} {
    lappend bus_points($net,$level($net)) $x_out -[column_x 1 3]
}

# ports, in port order
set label_at [dict create vdda [list 0 [expr {$oy + $ota_level(vdda)}]] vss [list 0 $level(vss)] \
    inp [list -30.8 $level(inp)] inn [list 30.8 $level(inn)] outp [list $x_out $level(outp)] \
    outn [list $x_out $level(outn)] vcm [list 0 $level(vcm)] vcmi [list 0 $level(vcmi)]]
foreach net {vbp vbpc vbnc vbn} {dict set label_at $net [list -20.0 [expr {$oy + $ota_level($net)}]]}
foreach net $clocks {
    set xs $bus_points($net,$level($net))
    dict set label_at $net [list [tcl::mathfunc::min {*}$xs] $level($net)]
}
finish_block $block $ports $label_at
quit -noprompt

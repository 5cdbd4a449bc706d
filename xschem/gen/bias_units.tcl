# tclsh xschem/gen/bias_units.tcl
# prints the res_high_po units and MIM units of bq_bias, one device a line, for xschem/gen/bq_bias.txt

# arm, from, to, units, width, length, reason
set arms {
    RC1 vdda vcm  11 1.41 0.84  {11 of 21 equal units, vcm at 10/21 vdda, 1.41 um wide so that 21 short units make 9.9 kohm}
    RC2 vcm  vss  10 1.41 0.84  {about 180 ua at tt through the 21 units, so the plates that vcm refreshes move it little}
    RI1 vdda vcmi 35 0.35 4.22  {35 of 37 equal units, vcmi at 2/37 vdda}
    RI2 vcmi vss  2  0.35 4.22  {37 units in all keep about 196 kohm}
    RN1 vnr  vss  3  0.35 2.32  {3 of 22 equal units, vnr at 0.136 vdda}
    RN2 vdda vnr  19 0.35 2.32  {22 units in all keep about 71 kohm}
    RP  vdda vpr  2  0.35 11.33 {24 kohm, the pmos sources' vdsat at 10 ua}
    RV  vg   vss  5  0.35 11.43 {60 kohm, 10 ua in the clock reference}
}

foreach {arm from to count w l reason} $arms {
    for {set i 1} {$i <= $count} {incr i} {
        set a [expr {$i == 1 ? $from : "[string tolower $arm]_[expr {$i - 1}]"}]
        set b [expr {$i == $count ? $to : "[string tolower $arm]_$i"}]
        puts "res ${arm}_$i $a $b vss $w $l {$reason}"
    }
}

# decoupling: six 30 x 30 um units on each of vcm and vcmi, the generator's largest, 10.8 pF a net
foreach {name net} {CC vcm CI vcmi} {
    for {set i 1} {$i <= 6} {incr i} {
        puts "cap ${name}_$i $net vss 30 30 {10.8 pf in six units of the largest the generator draws}"
    }
}

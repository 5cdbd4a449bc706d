set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output ARG2
set datafile separator ","
set datafile commentschars "#"

set grid ytics
set key autotitle columnhead
set key off
set xtics ("split" 0, "single" 1)
set xrange [-0.5:1.5]
set style line 1 pointtype 7 pointsize 1.5 linecolor rgb "#3b6ea5"

set multiplot layout 2,2 title "split and single bottom-plate switch, tt, all four blocks extracted"

# the settle figures resolve about 0.001% of the step
set title "first integrator settling error (%)"
set yrange [0:0.002]
set arrow 1 from -0.5,0.001 to 1.5,0.001 nohead dashtype 2
plot ARG1 using 0:2 with points linestyle 1, \
     "" using 0:2:(sprintf("%.4f", $2)) with labels offset 0,1

set title "second integrator settling error (%)"
plot ARG1 using 0:3 with points linestyle 1, \
     "" using 0:3:(sprintf("%.4f", $3)) with labels offset 0,1
unset arrow 1

set title "HD3 at full scale (dBc)"
set yrange [*:*]
set offsets 0, 0, 1, 1
plot ARG1 using 0:4 with points linestyle 1, \
     "" using 0:4:(sprintf("%.2f", $4)) with labels offset 0,1

set title "output fundamental (Vppd)"
set offsets 0, 0, 0.002, 0.002
plot ARG1 using 0:5 with points linestyle 1, \
     "" using 0:5:(sprintf("%.4f", $5)) with labels offset 0,1

unset multiplot

set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output ARG2
set datafile separator ","
set datafile commentschars "#"

set style data histograms
set style histogram clustered gap 1
set style fill solid 0.8 border -1
set boxwidth 0.8
set grid ytics
set key off
set xtics ("split" 0, "single" 1)
set xrange [-0.7:1.7]

set multiplot layout 2,2 title "split and single bottom-plate switch, tt, first integrator extracted"

# the header row is skipped
set title "first integrator settling error (%)"
set yrange [0:*]
plot ARG1 every ::1 using 2 linecolor rgb "#3b6ea5"

set title "second integrator settling error (%)"
plot ARG1 every ::1 using 3 linecolor rgb "#3b6ea5"

set title "HD3 at full scale (dBc)"
set yrange [*:0]
set ytics 20
plot ARG1 every ::1 using 4 linecolor rgb "#a53b3b"

set title "output fundamental (Vppd)"
set yrange [0.8:0.83]
set ytics autofreq
plot ARG1 every ::1 using 5 linecolor rgb "#3b8a4a"

unset multiplot

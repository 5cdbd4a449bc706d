set terminal pngcairo size 640,400 font ",9"
set output "doc/gap_sweep.png"
set datafile separator ","
set datafile commentschars "#"
set key top left box opaque font ",8"
set grid
set multiplot layout 1,2

set title "C1 side at code 11"
set xlabel "u (V)"
set ylabel "bottom-node charge error (fC)"
plot for [r in "2.0/0.75 1.375/1.375 2.25/0.5 2.33/0.42 single"] \
    "doc/runs/gap_sweep.csv" using (strcol(1) eq r && strcol(4) eq "11" ? $6 : NaN):7 \
    with points pt 7 ps 0.5 title r

set title "C1 differential cubic term"
set xlabel "gap (ns)"
set ylabel "dq b3 (fC/V^3)"
plot for [r in "2.0/0.75 1.375/1.375 2.25/0.5 2.33/0.42 single"] \
    "doc/runs/gap_sweep.csv" using (strcol(1) eq r && $6 == 0.25 ? $5 : NaN):9 \
    with points pt 7 ps 0.7 title r

unset multiplot

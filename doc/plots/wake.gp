inputs = ""
do for [corner in corners] {
    inputs = inputs . sprintf(" %s/wake_%s.txt", data, corner)
}
load "doc/plots/style.gp"
set terminal pngcairo size 640,560 font "sans,9" noenhanced
set output output

set multiplot layout 2,1 title "Wake from power-down, pd falling at 0"
set xrange [-1:62]
set xtics 5
set key top right

# OTA common mode, CMFB phases and all
set ylabel "OTA a output CM - vcm (mV)"
set yrange [-60:60]
set bmargin 1.5
plot for [corner in corners] sprintf("%s/wake_%s.txt", data, corner) using 1:2 \
    with lines linewidth 1.0 linecolor rgb colour(corner) title corner

# the first pulses and the power-down at the end
set ylabel "outp - outn (V)"
set xlabel "time from pd falling (us)"
set yrange [-1.75:1.75]
set bmargin 4.5
plot for [corner in corners] sprintf("%s/wake_%s.txt", data, corner) using 1:4 \
    with lines linewidth 1.2 linecolor rgb colour(corner) title corner
unset multiplot

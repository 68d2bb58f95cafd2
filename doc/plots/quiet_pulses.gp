inputs = ""
do for [corner in corners] {
    inputs = inputs . sprintf(" %s/quiet_%s.txt", data, corner)
}
load "doc/plots/style.gp"

set title "Isolated pulses between quiet slots"
set xlabel "time from the first slot (us)"
set ylabel "outp - outn (V)"
set xrange [0:118.75]
set yrange [-1.75:1.75]
set xtics 12.5
set key bottom left
plot for [corner in corners] sprintf("%s/quiet_%s.txt", data, corner) using 1:2 \
    with lines linewidth 1.2 linecolor rgb colour(corner) title corner

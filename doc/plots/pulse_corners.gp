inputs = ""
do for [corner in corners] {
    inputs = inputs . sprintf(" %s/pulse_%s.txt", data, corner)
}
load "doc/plots/style.gp"

set title "Path output over its first six symbols"
set xlabel "time from the first symbol (us)"
set ylabel "outp - outn (V)"
set xrange [0:75]
set yrange [-1.75:1.75]
set xtics 12.5
set key bottom right
plot for [corner in corners] sprintf("%s/pulse_%s.txt", data, corner) using 1:2 \
    with lines linewidth 1.2 linecolor rgb colour(corner) title corner

inputs = ""
do for [bench in "ota_loop opamp_loop"] {
    do for [corner in corners] {
        inputs = inputs . sprintf(" %s/%s_%s.txt", data, bench, corner)
    }
}
load "doc/plots/style.gp"

file(bench, corner) = sprintf("%s/%s_%s.txt", data, bench, corner)
set logscale x
set format x "%.0s%c"
set xrange [100:1e9]
set multiplot layout 2, 2 title "Differential loop gain" margins 0.09, 0.98, 0.14, 0.88 spacing 0.07, 0.06

# GAIN
set ylabel "gain (dB)"
set yrange [-60:80]
set ytics 20
set title "summing OTA, holding +3, phase 1" font "sans,8"
unset key
plot for [corner in corners] file("ota_loop", corner) using 1:2 with lines linecolor rgb colour(corner) notitle
set title "filter op-amp, output at zero" font "sans,8"
unset ylabel
plot for [corner in corners] file("opamp_loop", corner) using 1:2 with lines linecolor rgb colour(corner) notitle

# PHASE
set title ""
set ylabel "phase (deg)"
set xlabel "frequency (Hz)"
set yrange [*:*]
set ytics autofreq
set key bottom left font "sans,8"
plot for [corner in corners] file("ota_loop", corner) using 1:3 with lines linecolor rgb colour(corner) title corner
unset ylabel
unset key
plot for [corner in corners] file("opamp_loop", corner) using 1:3 with lines linecolor rgb colour(corner) notitle
unset multiplot

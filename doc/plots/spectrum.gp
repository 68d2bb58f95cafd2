inputs = sprintf("%s/spectrum.txt", data)
load "doc/plots/style.gp"

set title "Output spectrum of the real-number model, against the +-3 plateau"
set xlabel "frequency (kHz)"
set ylabel "level (dB)"
unset key
plot inputs using ($1 / 1e3):2 with lines linewidth 1 linecolor rgb "#000000" notitle

inputs = sprintf("%s/model_agreement.txt", data)
load "doc/plots/style.gp"

set title "Real-number model against the transistors, path pattern at tt"
set xlabel "step"
set ylabel "outp - outn (V)"
set y2label "model less transistors (mV)"
set ytics nomirror
set y2tics
set xrange [0:280]
set yrange [-2.4:2.4]
set key top center horizontal maxrows 1
plot inputs using 1:4 axes x1y2 with linespoints pointtype 7 pointsize 0.3 linewidth 0.8 \
        linecolor rgb "#e08070" title "difference (right axis)", \
    inputs using 1:2 with lines linewidth 1.5 linecolor rgb "#000000" title "transistors", \
    inputs using 1:3 with points pointtype 6 pointsize 0.5 linecolor rgb "#1f5fbf" title "model"

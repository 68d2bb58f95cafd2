# INPUTS
# gnuplot only warns about a missing or empty data file and draws the rest, so every input is
# counted first and a short one stops the plot.
do for [input in inputs] {
    undefine STATS_records
    stats input using 1 nooutput
    if (!exists("STATS_records") || STATS_records < 2) {
        exit error sprintf("%s holds no data to draw", input)
    }
}

# PAGE
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output output
set grid linecolor rgb "#d8d8d8"
set key box opaque
set bmargin 4.5
set label 100 run_label at screen 0.99, screen 0.02 right font "sans,7" textcolor rgb "#707070"
colour(corner) = corner eq "tt" ? "#000000" : corner eq "ss_cold" ? "#1f5fbf" : \
    corner eq "ss_hot" ? "#c03020" : corner eq "ff_cold" ? "#2a9a3a" : "#a0a0a0"

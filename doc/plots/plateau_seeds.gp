inputs = sprintf("%s/plateau_seeds.txt", data)
load sprintf("%s/plateau_seeds.gp", data)
load "doc/plots/style.gp"

set title "Worst plateau error of each mismatch seed, levels bench at tt"
set xlabel "seed"
set ylabel "plateau error (%)"
set xrange [0.5:seeds + 0.5]
set xtics 1
set yrange [0:limit * 1.4]
set key top center horizontal

# A seed with no figure gets a mark in the plot's frame, never a point, so it cannot read as zero.
do for [seed in missing] {
    set arrow from first seed + 0, graph 0 to first seed + 0, graph 1 nohead dashtype 3 linewidth 1.5 linecolor rgb "#c03020"
}
missing_title = words(missing) == 1 ? "no figure: seed " : "no figure: seeds "
do for [index = 1:words(missing)] {
    missing_title = missing_title . (index > 1 ? ", " : "") . word(missing, index)
}
if (words(missing) == 0) {
    missing_title = "every seed has a figure"
}
plot sprintf("%s/plateau_seeds.txt", data) using 1:2 with points pointtype 7 pointsize 1 linecolor rgb "#000000" \
        title "plateau error", \
    limit with lines dashtype 2 linewidth 1.5 linecolor rgb "#c03020" title sprintf("limit %g%%", limit), \
    keyentry with lines dashtype 3 linewidth 1.5 linecolor rgb "#c03020" title missing_title

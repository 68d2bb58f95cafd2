load array
units microns

# HELPERS
proc um {value} {return [format %.3fum $value]}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc mark {layer x y text} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
}

# one cut of Via1 to Via4, 0.2 um square
proc cut {type x y} {rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}

# square pads and cuts from metal lower up to metal upper, centred on x y
proc stack {x y lower upper} {
    set pads {1 0.2 2 0.2 3 0.2 4 0.2 5 0.31 6 0.95 7 1.0}
    set cuts {1 via1 2 via2 3 via3 4 via4 5 via5 6 via6}
    set half {1 0.1 2 0.1 3 0.1 4 0.1 5 0.31 6 0.95}
    for {set level $lower} {$level <= $upper} {incr level} {
        set h [dict get $pads $level]
        if {$level > 1} {rect m$level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]}
        if {$level < $upper} {
            set h [dict get $half $level]
            rect [dict get $cuts $level] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        }
    }
}

# a kit device with its box centred on x y, turned clockwise by turn degrees
proc device {type name x y turn args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    if {$turn != 0} {rotate $turn}
    lassign [box values] x0 y0 x1 y1
    move to [um [expr {$x - ($x1 - $x0) / 2.0}]] [um [expr {$y - ($y1 - $y0) / 2.0}]]
    select clear
}

# M1 pad and stack on the gate contact at the outer end of a device turned by 90 or 270
proc gate_end {x y w side upper} {
    set inner [expr {$x + $side * ($w / 2.0 + 0.14)}]
    set outer [expr {$x + $side * ($w / 2.0 + 0.8)}]
    rect m1 [expr {min($inner, $outer)}] [expr {$y - 0.205}] [expr {max($inner, $outer)}] [expr {$y + 0.205}]
    set centre [expr {($inner + $outer) / 2.0}]
    if {$upper > 1} {stack $centre $y 1 $upper}
    return $centre
}

# the same end without a stack, widened to the minimum area of Metal1
proc gate_pad {x y w side} {gate_end $x $y $w $side 1}

# FLOOR PLAN
# Switch rows from the bottom edge up, then the channel, then the capacitor array.
set row_c 3.0
set row_b 7.4
set row_a 11.6
set slice_top 13.2
set slice_x0 17.85
set slice_pitch 4.5
set channel_y0 14.6
set channel_pitch 0.8
set array_y 56.6
set rail_left -13.0
set rail_right 160.35
set edge_left -31.0
set edge_right 190.0

# Columns of one side that stand side by side are 22 um apart, beyond the 8 um halo of Magic's
# fringe model, and every other pair is 16 um apart, so each column has exactly one close neighbour
# column of the other side and none of its own.
set cell_x {0 16 32 54 70 92 108 130 146 162}
set array_right 175.2
set ring_right [expr {$array_right + 2.8}]

proc column_x {i} {expr {[lindex $::cell_x $i] + 6.6}}
proc row_y {j} {expr {$::array_y + 14.0 * $j + 6.6}}
proc slice_x {m} {expr {$::slice_x0 + $::slice_pitch * $m}}
proc track_y {t} {expr {$::channel_y0 + $::channel_pitch * $t}}

# UNIT MAP
# Rows from the top (r = 10) down, logical columns 0 to 7. F is a Cf unit, a0 to b7 the bottom-plate
# nodes. Every set is symmetric about the centre, each b node's two units are, and each n unit sits
# next to its p unit in the same row. The end rows hold only Cf units, because a unit there lacks
# the fringe to a summing-node plate above or below it (0.03% of a unit), which Cf takes as gain.
set sides {p n n p p n n p}
set map {
    {F  F  F  F  F  F  F  F}
    {b7 b7 b2 b2 b0 b0 b3 b3}
    {F  F  b1 b1 F  F  F  F}
    {b6 b6 F  F  a7 a7 b4 b4}
    {F  F  a4 a4 a3 a3 F  F}
    {b5 b5 a0 a0 a1 a1 b5 b5}
    {F  F  a2 a2 a5 a5 F  F}
    {b4 b4 a6 a6 F  F  b6 b6}
    {F  F  F  F  b1 b1 F  F}
    {b3 b3 b0 b0 b2 b2 b7 b7}
    {F  F  F  F  F  F  F  F}
}

proc token {c r} {lindex $::map [expr {10 - $r}] $c}

# node index 0 to 15 of a token, as the switches number them
proc node {token} {
    scan $token {%1s%d} group k
    expr {$group eq "a" ? $k : 8 + $k}
}

# CAPACITOR UNITS
# A ring of dummies surrounds the 8 x 11 units. Both plates of a dummy are tied to vss, the
# substrate's net, so a dummy carries no charge and loads neither a reference nor vcm.
for {set i 0} {$i < 10} {incr i} {
    for {set j 0} {$j < 13} {incr j} {
        set x [lindex $cell_x $i]
        box values [um $x] [um [expr {$array_y + 14.0 * $j}]] [um $x] [um [expr {$array_y + 14.0 * $j}]]
        magic::gencell sg13g2::cap_cmim unit_${i}_$j w 12 l 12
    }
}

# TOP PLATES ON THE SUMMING NODES
# TopMetal2 strips over the columns, joined by a bar over the vss ring, at the top for sump and at
# the bottom for sumn. A strip runs on over the whole dummy row, so the end units see what the others
# see, and the ring shields the tracks below the bars.
set ring_bottom [expr {$array_y - 5.8}]
set ring_top [expr {$array_y + 187.0}]
set sum_p_x -26.0
set sum_n_x [expr {$array_right + 8.8}]
set out_p_x -19.0
set out_n_x [expr {$array_right + 1.8}]
set bar_p [expr {$ring_top - 1.5}]
set bar_n [expr {$ring_bottom + 1.5}]
for {set c 0} {$c < 8} {incr c} {
    set x [column_x [expr {$c + 1}]]
    if {[lindex $sides $c] eq "p"} {
        rect m7 [expr {$x - 2.0}] [expr {$bar_n + 3.5}] [expr {$x + 2.0}] $bar_p
    } else {
        rect m7 [expr {$x - 2.0}] $bar_n [expr {$x + 2.0}] [expr {$bar_p - 3.5}]
    }
    for {set r 0} {$r < 11} {incr r} {
        set y [row_y [expr {$r + 1}]]
        rect via6 [expr {$x - 1.93}] [expr {$y - 1.93}] [expr {$x + 1.93}] [expr {$y + 1.93}]
    }
}
rect m7 [expr {$sum_p_x - 2.0}] [expr {$bar_p - 1.0}] [expr {[column_x 8] + 2.0}] [expr {$bar_p + 1.0}]
rect m7 [expr {[column_x 2] - 2.0}] [expr {$bar_n - 1.0}] [expr {$sum_n_x + 2.0}] [expr {$bar_n + 1.0}]
rect m7 [expr {$sum_p_x - 2.0}] 15.0 [expr {$sum_p_x + 2.0}] [expr {$bar_p + 1.0}]
rect m7 [expr {$sum_n_x - 2.0}] 15.0 [expr {$sum_n_x + 2.0}] [expr {$bar_n + 1.0}]
mark m7 [column_x 4] $bar_p sump
mark m7 [column_x 3] $bar_n sumn

# BOTTOM-PLATE TRACKS
# Metal3 tracks under each column carry every bottom plate down to the channel. Metal4 strips under
# every gap between rows, tied to vss, keep them from the summing-node strips above the gaps, and
# Metal4 covers them from the bottom dummy row to the ring.
set slots {-3.5 -2.5 -1.5 -0.5 0.5 1.5 2.5 3.5}
set drops {}
for {set c 0} {$c < 8} {incr c} {
    set i [expr {$c + 1}]
    set x [column_x $i]
    set side [lindex $sides $c]
    set slot 0
    set cf_top -1
    for {set r 0} {$r < 11} {incr r} {
        if {[token $c $r] eq "F"} {set cf_top $r}
    }
    if {$cf_top >= 0} {
        set track [expr {$x + [lindex $slots 0]}]
        rect m3 [expr {$track - 0.2}] [expr {[track_y [expr {$side eq "p" ? 34 : 33}]] - 0.2}] [expr {$track + 0.2}] [expr {[row_y [expr {$cf_top + 1}]] + 0.5}]
        lappend drops [expr {$side eq "p" ? 34 : 33}] $track
        incr slot
    }
    for {set r 0} {$r < 11} {incr r} {
        set y [row_y [expr {$r + 1}]]
        set name [token $c $r]
        if {$name eq "F"} {
            set track [expr {$x + [lindex $slots 0]}]
        } else {
            set track [expr {$x + [lindex $slots $slot]}]
            incr slot
            set m [expr {2 * [node $name] + ($side eq "n")}]
            rect m3 [expr {$track - 0.2}] [expr {[track_y $m] - 0.2}] [expr {$track + 0.2}] [expr {$y + 0.5}]
            lappend drops $m $track
        }
        rect via4 [expr {$track - 0.1}] [expr {$y - 0.305}] [expr {$track + 0.1}] [expr {$y + 0.305}]
        rect m4 [expr {$track - 0.2}] [expr {$y - 0.4}] [expr {$track + 0.2}] [expr {$y + 0.4}]
        rect via3 [expr {$track - 0.1}] [expr {$y - 0.305}] [expr {$track + 0.1}] [expr {$y + 0.305}]
    }
}
for {set j 1} {$j < 13} {incr j} {
    set y [expr {$array_y + 14.0 * $j - 0.4}]
    rect m4 -5.8 [expr {$y - 1.0}] $ring_right [expr {$y + 1.0}]
}
rect m4 -5.8 $ring_bottom $ring_right [expr {$array_y + 0.6}]
rect m4 -5.8 [expr {$array_y + 180.6}] $ring_right $ring_top

# VSS RING AND DUMMY TIES
set ring_outer [expr {$ring_right + 3.0}]
foreach layer {m5 m6} {
    rect $layer -5.8 $ring_bottom -2.8 $ring_top
    rect $layer $ring_right $ring_bottom $ring_outer $ring_top
    rect $layer -5.8 $ring_bottom $ring_outer [expr {$ring_bottom + 3.0}]
    rect $layer -5.8 [expr {$ring_top - 3.0}] $ring_outer $ring_top
}
rect m4 -5.8 $ring_bottom -2.8 $ring_top
rect m4 $ring_right $ring_bottom $ring_outer $ring_top
set vss_right [expr {$ring_right + 1.5}]
foreach {type half} {via4 0.1 via5 0.31} {
    foreach x [list -4.3 $vss_right] {
        rect $type [expr {$x - $half}] [expr {$ring_bottom + 1.0}] [expr {$x + $half}] [expr {$ring_top - 1.0}]
    }
}
for {set i 0} {$i < 10} {incr i} {
    for {set j 0} {$j < 13} {incr j} {
        if {$i > 0 && $i < 9 && $j > 0 && $j < 12} continue
        set x [column_x $i]
        set y [row_y $j]
        if {$j == 0} {
            rect m5 [expr {$x - 1.0}] [expr {$ring_bottom + 1.0}] [expr {$x + 1.0}] [expr {$y - 6.5}]
            rect m6 [expr {$x - 1.0}] [expr {$ring_bottom + 1.0}] [expr {$x + 1.0}] [expr {$y - 5.7}]
        } elseif {$j == 12} {
            rect m5 [expr {$x - 1.0}] [expr {$y + 6.5}] [expr {$x + 1.0}] [expr {$ring_top - 1.0}]
            rect m6 [expr {$x - 1.0}] [expr {$y + 5.7}] [expr {$x + 1.0}] [expr {$ring_top - 1.0}]
        } elseif {$i == 0} {
            rect m5 -4.8 [expr {$y - 1.0}] [expr {$x - 6.5}] [expr {$y + 1.0}]
            rect m6 -4.8 [expr {$y - 1.0}] [expr {$x - 5.7}] [expr {$y + 1.0}]
        } else {
            rect m5 [expr {$x + 6.5}] [expr {$y - 1.0}] [expr {$ring_right + 1.0}] [expr {$y + 1.0}]
            rect m6 [expr {$x + 5.7}] [expr {$y - 1.0}] [expr {$ring_right + 1.0}] [expr {$y + 1.0}]
        }
    }
}

# SWITCH SLICES
# Slice m is node m / 2 of side p (m even) or n (m odd), so both sides of a node share their gate lines.
for {set m 0} {$m < 32} {incr m} {
    set x [slice_x $m]
    device sg13_hv_nmos vcm_switch_$m $x $row_a 0 w 1 l 0.45 nf 1 viagate 0
    device sg13_hv_nmos bus_switch_n_$m $x $row_b 0 w 1 l 0.45 nf 1 viagate 0
    device sg13_hv_pmos bus_switch_p_$m $x $row_c 0 w 1 l 0.4 nf 1 viagate 0
    foreach y [list $row_a $row_b $row_c] {
        rect m1 [expr {$x - 0.205}] [expr {$y - 0.9}] [expr {$x + 0.205}] [expr {$y - 0.62}]
    }

    # node, up to its channel track
    rect m2 [expr {$x - 0.515}] [expr {$row_c - 0.365}] [expr {$x - 0.29}] $slice_top
    rect m1 [expr {$x - 0.55}] [expr {$slice_top - 0.3}] [expr {$x - 0.25}] [expr {[track_y $m] + 0.25}]
    cut via1 [expr {$x - 0.4}] [expr {$slice_top - 0.15}]
    cut via1 [expr {$x - 0.4}] [track_y $m]
    lappend reach($m) [expr {$x - 0.4}]

    # sources to vcm and to the side's bus
    rect m2 [expr {$x + 0.265}] [expr {$row_a - 1.7}] [expr {$x + 0.565}] [expr {$row_a - 0.3}]
    cut via2 [expr {$x + 0.415}] [expr {$row_a - 1.4}]
    rect m2 [expr {$x + 0.265}] [expr {$row_c + 0.2}] [expr {$x + 0.565}] [expr {$row_b - 0.3}]
    cut via2 [expr {$x + 0.415}] [expr {$row_b - ($m % 2 ? 2.4 : 1.4)}]
}

# gate lines of each node, down to the bottom edge
for {set k 0} {$k < 16} {incr k} {
    set xp [slice_x [expr {2 * $k}]]
    set xn [slice_x [expr {2 * $k + 1}]]
    foreach y [list $row_a $row_b $row_c] offset {-1.0 0.0 1.0} port [list con$k bon$k bonb$k] {
        rect m1 [expr {$xp - 0.2}] [expr {$y + 0.615}] [expr {$xn + 0.2}] [expr {$y + 0.825}]
        set x [expr {$xp + 2.25 + $offset}]
        stack $x [expr {$y + 0.72}] 1 4
        rect m4 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] [expr {$y + 0.72}]
        mark m4 $x 0.2 $port
    }
}

# CHANNEL
# One Metal2 track for each node (track m for slice m), a free track, then outn and outp.
foreach {t x} $drops {
    cut via2 $x [track_y $t]
    lappend reach($t) $x
}
lappend reach(34) $out_p_x
lappend reach(33) $out_n_x
foreach t [array names reach] {
    set xs [lsort -real $reach($t)]
    rect m2 [expr {[lindex $xs 0] - 0.3}] [expr {[track_y $t] - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {[track_y $t] + 0.2}]
}
mark m2 [expr {$out_p_x + 1.0}] [track_y 34] outp
mark m2 [expr {$out_n_x - 1.0}] [track_y 33] outn

# RAILS, TAPS AND WELL
rect m3 $rail_left [expr {$row_a - 1.7}] $rail_right [expr {$row_a - 1.1}]
rect m3 $rail_left [expr {$row_b - 1.7}] $rail_right [expr {$row_b - 1.1}]
rect m3 $rail_left [expr {$row_b - 2.7}] $rail_right [expr {$row_b - 2.1}]
mark m3 [expr {$rail_left + 0.5}] [expr {$row_a - 1.4}] vcm
box values [um $edge_left] [um [expr {$row_a - 2.75}]] [um $edge_right] [um [expr {$row_a - 2.45}]]
sg13g2::hvsubconn_draw
mark m1 [expr {$edge_left + 1.0}] [expr {$row_a - 2.6}] vss
rect nwell [expr {$edge_left - 0.8}] [expr {$row_c - 2.4}] [expr {$edge_right + 0.8}] [expr {$row_c + 1.6}]
box values [um $edge_left] [um [expr {$row_c - 1.65}]] [um $edge_right] [um [expr {$row_c - 1.35}]]
paint hvnsc
box grow c 0.07um
paint hvnsd
box grow e 0.05um
box grow w 0.05um
paint m1
mark m1 [expr {$edge_left + 1.0}] [expr {$row_c - 1.5}] vdd

# vss ring down to the substrate tie
foreach x [list -4.3 $vss_right] {
    rect m4 [expr {$x - 0.2}] [expr {$row_a - 2.6}] [expr {$x + 0.2}] [expr {$ring_bottom + 1.0}]
    stack $x [expr {$row_a - 2.6}] 1 4
}

# BUS SELECTS
# Turned a quarter so that their widths lie along the rows and each drain faces its bus rail.
device sg13_hv_nmos bus_select_p_n 0.5 $row_b 270 w 4 l 0.45 nf 1 viagate 0
device sg13_hv_nmos bus_select_n_n -7.5 $row_b 270 w 4 l 0.45 nf 1 viagate 0
device sg13_hv_pmos bus_select_p_p 0.5 $row_c 90 w 8 l 0.4 nf 1 viagate 0
device sg13_hv_pmos bus_select_n_p -11.5 $row_c 90 w 8 l 0.4 nf 1 viagate 0

# drains to busp and busn
rect m2 0.3 [expr {$row_c + 0.29}] 0.7 [expr {$row_b - 0.315}]
cut via2 0.5 [expr {$row_b - 1.4}]
rect m2 -8.7 [expr {$row_c + 0.29}] -8.3 [expr {$row_b - 0.315}]
cut via2 -8.5 [expr {$row_b - 2.4}]

# sources to refn and refp
foreach x {0.5 -7.5} {
    rect m2 [expr {$x - 0.2}] [expr {$row_b + 0.315}] [expr {$x + 0.2}] [expr {$row_b + 1.1}]
    cut via2 $x [expr {$row_b + 0.9}]
}
rect m3 -7.7 [expr {$row_b + 0.7}] 0.7 [expr {$row_b + 1.1}]
mark m3 -3.5 [expr {$row_b + 0.9}] refn
rect m2 -11.5 [expr {$row_c - 0.49}] 0.5 [expr {$row_c - 0.29}]
mark m2 -5.5 [expr {$row_c - 0.39}] refp

# gates to sgn and sgnb
set gate_p_n [gate_end 0.5 $row_b 4 1 4]
set gate_p_p [gate_end 0.5 $row_c 8 1 4]
set gate_n_n [gate_end -7.5 $row_b 4 -1 4]
set gate_n_p [gate_end -11.5 $row_c 8 -1 4]
gate_pad 0.5 $row_b 4 -1
gate_pad 0.5 $row_c 8 -1
gate_pad -7.5 $row_b 4 1
gate_pad -11.5 $row_c 8 1
foreach {a b port} [list $gate_p_n $gate_p_p sgn $gate_n_n $gate_n_p sgnb] {
    rect m4 [expr {$a - 0.2}] -0.6 [expr {$a + 0.2}] $row_b
    rect m4 [expr {$b - 0.2}] -0.6 [expr {$b + 0.2}] $row_c
    rect m4 [expr {min($a, $b) - 0.2}] -0.6 [expr {max($a, $b) + 0.2}] -0.2
    mark m4 [expr {($a + $b) / 2.0}] -0.4 $port
}

# RESET SWITCHES
# One transmission gate across each Cf, drains on out and sources on sum. The PMOS sits 1.5 um
# inward so that the two gate lines leave their outer ends on separate columns.
set gate_lines {}
foreach {side x out_x sum_x outer} [list p -25.0 $out_p_x $sum_p_x -1 n [expr {$array_right + 7.8}] $out_n_x $sum_n_x 1] {
    set x_p [expr {$x - $outer * 1.5}]
    device sg13_hv_nmos reset_${side}_n $x $row_a 90 w 6 l 0.45 nf 1 viagate 0
    device sg13_hv_pmos reset_${side}_p $x_p $row_c 90 w 6 l 0.4 nf 1 viagate 0
    set rst_x [gate_end $x $row_a 6 $outer 4]
    set rstb_x [gate_end $x_p $row_c 6 $outer 4]
    gate_pad $x $row_a 6 [expr {-$outer}]
    gate_pad $x_p $row_c 6 [expr {-$outer}]
    rect m4 [expr {$rst_x - 0.2}] -1.0 [expr {$rst_x + 0.2}] $row_a
    rect m4 [expr {$rstb_x - 0.2}] -2.6 [expr {$rstb_x + 0.2}] $row_c
    stack $rst_x -0.6 4 5
    stack $rstb_x -2.2 4 5
    lappend gate_lines $rst_x

    # out, from its channel track down to both drains
    set inner [expr {$x - $outer * 2.5}]
    set t [expr {$side eq "p" ? 34 : 33}]
    rect m3 [expr {$out_x - 0.2}] [expr {$row_c + 0.2}] [expr {$out_x + 0.2}] [expr {[track_y $t] + 0.2}]
    cut via2 $out_x [track_y $t]
    foreach y [list [expr {$row_a + 0.415}] [expr {$row_c + 0.39}]] {
        rect m3 [expr {min($out_x, $inner) - 0.2}] [expr {$y - 0.2}] [expr {max($out_x, $inner) + 0.2}] [expr {$y + 0.2}]
        cut via2 $inner $y
    }

    # sum, from its TopMetal2 descent down to both sources
    stack $sum_x 16.0 4 7
    rect m4 [expr {$sum_x - 0.2}] [expr {$row_c - 0.6}] [expr {$sum_x + 0.2}] 16.0
    stack $sum_x [expr {$row_a - 0.415}] 2 4
    stack $sum_x [expr {$row_c - 0.39}] 2 4
}
lassign $gate_lines left right
rect m5 [expr {$left - 0.4}] -0.8 [expr {$right + 0.4}] -0.4
rect m5 [expr {$left - 0.4}] -2.4 [expr {$right + 0.4}] -2.0
mark m5 70.0 -0.6 rst
mark m5 70.0 -2.2 rstb

gds write array
quit -noprompt

package provide ashfir::table 1.0

namespace eval table {
    variable period 781.25e-9           ;# step clock, 1280 kHz
    variable steps_per_symbol 16
    variable edge_delay 2e-9            ;# selects move this long after a rising clk edge
    variable edge_time 2e-9
    variable sample_lead 20e-9          ;# samples sit this long before the next rising edge
    variable idle_steps 8
    variable sign_step 25               ;# sign changes inside reset, steps 24 to 30

    variable patterns [dict create \
        path   {+3 -3 +3 -1 -1 +1 -3 +1 +3 +3 -1 -3 +1 -1 -3 +1} \
        levels {+3 +3 +3 -3 -3 -3 +1 +1 +1 -1 -1 -1} \
        settling {+3 -3} \
        quiet  {0 +3 0 -1 0 0 +1 0 -3} \
        wake   {+3 -3 +3} \
        powerup {+3 -3 +3}]
}

proc table::pattern {name} {
    variable patterns
    if {![dict exists $patterns $name]} {
        error "no symbol pattern named '$name' (known: [join [dict keys $patterns] {, }])"
    }
    return [dict get $patterns $name]
}

proc table::check_symbols {symbols} {
    if {[llength $symbols] == 0} {
        error "the symbol list is empty"
    }
    set checked {}
    foreach symbol $symbols {
        if {![string is integer -strict $symbol] || [expr {abs($symbol)}] ni {0 1 3}} {
            error "symbol '$symbol' is not a 2B1Q level: use -3, -1, +1 or +3, or 0 for no symbol"
        }
        lappend checked [expr {int($symbol)}]
    }
    return $checked
}

# Number of a time on the clk grid, in whole steps; an edge off the grid is refused.
proc table::grid_steps {seconds what} {
    variable period
    set steps [expr {$seconds / $period}]
    set whole [expr {round($steps)}]
    if {abs($steps - $whole) > 1e-6} {
        error "$what at [format %.6g [expr {$seconds * 1e9}]] ns is off the clk grid: it must be a whole multiple of [expr {$period * 1e9}] ns"
    }
    return $whole
}

# Steps from the first pattern step to the end of the last symbol's fall.
proc table::pattern_steps {symbols} {
    variable steps_per_symbol
    return [expr {$steps_per_symbol * [llength $symbols] + 8}]
}

# Ideal staircase s[n] in symbol units, one value per pattern step, taken at the step's end.
# A 0 is no symbol and adds nothing.
proc table::staircase {symbols} {
    variable steps_per_symbol
    set symbols [check_symbols $symbols]
    set total [pattern_steps $symbols]
    set stair [lrepeat $total 0.0]
    foreach symbol $symbols index [Indices $symbols] {
        set start [expr {$steps_per_symbol * $index}]
        for {set local 0} {$local < 24 && $start + $local < $total} {incr local} {
            if {$local < 8} {
                set share [expr {($local + 1) / 8.0}]
            } elseif {$local < 16} {
                set share 1.0
            } else {
                set share [expr {(23 - $local) / 8.0}]
            }
            set step [expr {$start + $local}]
            lset stair $step [expr {[lindex $stair $step] + $share * $symbol}]
        }
    }
    return $stair
}

proc table::Indices {list} {
    set indices {}
    for {set index 0} {$index < [llength $list]} {incr index} {
        lappend indices $index
    }
    return $indices
}

# Plateaus: the last four hold steps of each symbol whose input was already flat,
# that is whose previous symbol had the same level, a 0 excepted. Returns dicts of symbol,
# level, bank and first step (pattern steps).
proc table::plateaus {symbols} {
    variable steps_per_symbol
    set symbols [check_symbols $symbols]
    set found {}
    for {set index 1} {$index < [llength $symbols]} {incr index} {
        set level [lindex $symbols $index]
        if {$level != 0 && $level == [lindex $symbols [expr {$index - 1}]]} {
            lappend found [dict create symbol $index level $level bank [expr {$index % 2 ? "b" : "a"}] \
                first [expr {$steps_per_symbol * $index + 12}] count 4]
        }
    }
    return $found
}

# Select table: one row a step from the start of the run, idle steps first.
# Each row is a dict with sel_a (16 bits as an integer), sign_a, rst_a, and the same for b.
# A slot whose symbol is 0 leaves its bank in reset with every select low and its sign unchanged.
proc table::build {symbols {idle ""}} {
    variable steps_per_symbol
    variable idle_steps
    variable sign_step
    if {$idle eq ""} {
        set idle $idle_steps
    }
    if {![string is integer -strict $idle] || $idle < 8} {
        error "idle must be a whole number of steps, at least 8 (got '$idle')"
    }
    set symbols [check_symbols $symbols]
    set total [expr {$idle + [pattern_steps $symbols] + 1}]

    set rows {}
    for {set step 0} {$step < $total} {incr step} {
        lappend rows [dict create sel_a 0 sign_a 1 rst_a 1 sel_b 0 sign_b 1 rst_b 1]
    }

    foreach bank {a b} first {0 1} {
        set mine {}
        for {set index $first} {$index < [llength $symbols]} {incr index 2} {
            if {[lindex $symbols $index] != 0} {
                lappend mine $index
            }
        }

        # Each sign, the first included, is set at step 25 of the bank's previous cycle, as the
        # sequencer sets it. Before the first symbol's sign the bank shows the reset value, 1.
        foreach index $mine {
            set sign [expr {[lindex $symbols $index] > 0}]
            for {set step [expr {$idle + $steps_per_symbol * ($index - 2) + $sign_step}]} {$step < $total} {incr step} {
                lset rows $step [dict replace [lindex $rows $step] sign_$bank $sign]
            }
        }

        foreach index $mine {
            set symbol [lindex $symbols $index]
            set start [expr {$idle + $steps_per_symbol * $index}]
            set groups [expr {abs($symbol) == 3 ? 0xFFFF : 0x00FF}]

            # reset opens one whole step before the first group moves
            for {set step [expr {$start - 1}]} {$step < $start + 24} {incr step} {
                lset rows $step [dict replace [lindex $rows $step] rst_$bank 0]
            }
            for {set local 0} {$local < 24} {incr local} {
                if {$local < 8} {
                    set moved [expr {((1 << ($local + 1)) - 1) * 0x0101}]
                } elseif {$local < 16} {
                    set moved 0xFFFF
                } else {
                    set back [expr {$local - 16 + 1}]
                    set moved [expr {(0xFF & ~((1 << $back) - 1)) * 0x0101}]
                }
                set step [expr {$start + $local}]
                lset rows $step [dict replace [lindex $rows $step] sel_$bank [expr {$moved & $groups}]]
            }

        }
    }
    return $rows
}

proc table::format_rows {symbols idle rows} {
    set lines [list "# symbols [join $symbols { }]" "# idle $idle" "# step sel_a sign_a rst_a sel_b sign_b rst_b"]
    set step 0
    foreach row $rows {
        lappend lines [format "%d %04X %d %d %04X %d %d" $step [dict get $row sel_a] [dict get $row sign_a] \
            [dict get $row rst_a] [dict get $row sel_b] [dict get $row sign_b] [dict get $row rst_b]]
        incr step
    }
    return [join $lines \n]\n
}

# PWL sources for clk and every select, sign and reset, each through 1 kohm, at {vddd}.
# reset_delay moves only the reset edges later, for the reset race run.
proc table::stimulus {rows args} {
    variable period
    variable edge_delay
    variable edge_time
    set options [dict merge {-reset_delay 0 -start 0} $args]
    set reset_delay [dict get $options -reset_delay]
    set start [grid_steps [dict get $options -start] "the first clk edge"]
    if {$reset_delay < 0 || $reset_delay > $period / 2} {
        error "reset delay must lie between 0 and half a step"
    }
    set t0 [expr {$start * $period}]

    set signals {}
    foreach bank {a b} {
        for {set bit 0} {$bit < 16} {incr bit} {
            lappend signals [list sel_${bank}$bit sel_$bank $bit 0]
        }
        lappend signals [list sign_$bank sign_$bank -1 0] [list rst_$bank rst_$bank -1 $reset_delay]
    }

    set lines {}
    foreach signal $signals {
        lassign $signal node field bit delay
        set points {}
        set last ""
        set step 0
        foreach row $rows {
            set value [dict get $row $field]
            if {$bit >= 0} {
                set value [expr {($value >> $bit) & 1}]
            }
            if {$last eq ""} {
                lappend points 0 [Level $value]
            } elseif {$value != $last} {
                set edge [expr {$t0 + $step * $period + $edge_delay + $delay}]
                lappend points [Seconds $edge] [Level $last] [Seconds [expr {$edge + $edge_time}]] [Level $value]
            }
            set last $value
            incr step
        }
        lappend lines "v$node ${node}_source 0 pwl([join $points { }])" "r$node ${node}_source $node 1k"
    }

    # clk as a PWL with every edge at its own time: a pulse source's edges, worked out from
    # its period, stopped whole-path runs with "timestep too small" at quiet rising edges
    set half [expr {$period / 2}]
    set points [expr {$t0 > 0 ? [list 0 0] : {}}]
    for {set step 0} {$step < [llength $rows]} {incr step} {
        set rise [expr {$t0 + $step * $period}]
        set fall [expr {$rise + $half}]
        lappend points [Seconds $rise] 0 [Seconds [expr {$rise + $edge_time}]] "{vddd}" \
            [Seconds $fall] "{vddd}" [Seconds [expr {$fall + $edge_time}]] 0
    }
    lappend lines "vclk clk_source 0 pwl([join $points { }])" "rclk clk_source clk 1k"
    return [join $lines \n]\n
}

# Starting guesses for the operating point: every unit driver, level shifter and the
# clock generator in the state of the first row, the OTA outputs at vcm. Without them
# the operating point of the whole circuit can fail, because every level shifter latches.
# Both clock phases are held high while the operating point is solved, so each OTA's
# CMFB capacitors and its cmfb node start at their settled charge, and are released at
# the first time point.
proc table::nodesets {rows} {
    set first [lindex $rows 0]
    set lines {}
    foreach bank {a b} {
        set prefix xdut.xbank_$bank
        set selects [dict get $first sel_$bank]
        for {set bit 0} {$bit < 16} {incr bit} {
            set on [expr {($selects >> $bit) & 1}]
            lappend lines [Nodeset $prefix.xdrive$bit.inb [expr {!$on}] vddd] \
                [Nodeset $prefix.bon$bit $on] [Nodeset $prefix.bonb$bit [expr {!$on}]] \
                [Nodeset $prefix.con$bit [expr {!$on}]]
        }
        set sign [dict get $first sign_$bank]
        set reset [dict get $first rst_$bank]
        lappend lines [Nodeset $prefix.sgn $sign] [Nodeset $prefix.sgnb [expr {!$sign}]] \
            [Nodeset $prefix.reset $reset] [Nodeset $prefix.reset_b [expr {!$reset}]] \
            ".nodeset v($prefix.sump)=1.65" ".nodeset v($prefix.sumn)=1.65"
    }
    foreach node {oa_p oa_n ob_p ob_n} {
        lappend lines ".nodeset v(xdut.$node)=1.65"
    }

    # clk is low at the operating point and rises at the first time point, so phase 1 comes on first
    lappend lines [Nodeset xdut.xclock.clkb 1 vddd] [Nodeset xdut.xclock.ck 0] [Nodeset xdut.xclock.ckb 1] \
        [Nodeset xdut.xclock.d1 1] [Nodeset xdut.xclock.d2 1]
    lappend lines ".ic v(xdut.p1)={vdd} v(xdut.p2)={vdd} v(xdut.p1b)=0 v(xdut.p2b)=0"
    return [join $lines \n]\n
}

proc table::Nodeset {node high {supply vdd}} {
    return ".nodeset v($node)=[expr {$high ? "{$supply}" : 0}]"
}

proc table::Level {bit} {
    return [expr {$bit ? "{vddd}" : "0"}]
}

proc table::Seconds {value} {
    return [format %.10gn [expr {$value * 1e9}]]
}

# Stimulus and table files for a pattern. -idle sets the idle steps before the first symbol,
# -nodesets no leaves out the starting guesses (the wake run starts from a real off state),
# -halt STEP holds both banks in reset with every select low from that step on, as the
# sequencer does while pd is high, and -reset_delay goes on to the stimulus.
proc table::generate {name stimulus_path table_path args} {
    variable idle_steps
    if {[llength $args] % 2} {
        error "options come in pairs: [join $args { }]"
    }
    set options [dict create -idle $idle_steps -nodesets yes -halt none -reset_delay 0]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown option '$key' (known: [join [dict keys $options] {, }])"
        }
        dict set options $key $value
    }
    set idle [dict get $options -idle]
    set with_nodesets [dict get $options -nodesets]
    if {![string is boolean -strict $with_nodesets]} {
        error "-nodesets takes yes or no (got '$with_nodesets')"
    }

    set symbols [pattern $name]
    set rows [build $symbols $idle]
    set halt [dict get $options -halt]
    if {$halt ne "none"} {
        if {![string is integer -strict $halt] || $halt < 1 || $halt >= [llength $rows]} {
            error "-halt must be a step from 1 to [expr {[llength $rows] - 1}] (got '$halt')"
        }
        for {set step $halt} {$step < [llength $rows]} {incr step} {
            lset rows $step [dict replace [lindex $rows $step] sel_a 0 rst_a 1 sel_b 0 rst_b 1]
        }
    }
    set text "* $name pattern: [join $symbols { }]; generated by tcl/table.tcl, do not edit\n"
    append text [stimulus $rows -reset_delay [dict get $options -reset_delay]]
    if {$with_nodesets} {
        append text [nodesets $rows]
    }
    set channel [open $stimulus_path w]
    puts -nonewline $channel $text
    close $channel
    set channel [open $table_path w]
    puts -nonewline $channel [format_rows $symbols $idle $rows]
    close $channel
}

# BANK GROUP WALK

# Bank a alone: reset for the idle steps, one step with reset open and no group, then one more
# group a step from group 0 to group 15, held for one step. Bank b stays in reset.
proc table::group_walk {{idle ""}} {
    variable idle_steps
    if {$idle eq ""} {
        set idle $idle_steps
    }
    set rows [lrepeat $idle [dict create sel_a 0 sign_a 1 rst_a 1 sel_b 0 sign_b 1 rst_b 1]]
    lappend rows [dict create sel_a 0 sign_a 1 rst_a 0 sel_b 0 sign_b 1 rst_b 1]
    for {set group 0} {$group < 16} {incr group} {
        lappend rows [dict create sel_a [expr {(1 << ($group + 1)) - 1}] sign_a 1 rst_a 0 sel_b 0 sign_b 1 rst_b 1]
    }
    lappend rows [lindex $rows end]
    return $rows
}

# Stimulus and table files of the group walk, with starting guesses for bank a alone.
proc table::generate_groups {stimulus_path table_path} {
    variable idle_steps
    set rows [group_walk]
    set nodesets [lsearch -all -inline -not -regexp [split [nodesets $rows] \n] {xbank_b|xdut\.ob_}]
    set text "* bank a group walk; generated by tcl/table.tcl, do not edit\n"
    append text [stimulus $rows] [join $nodesets \n]\n
    set channel [open $stimulus_path w]
    puts -nonewline $channel $text
    close $channel
    set channel [open $table_path w]
    puts -nonewline $channel [format_rows {} $idle_steps $rows]
    close $channel
}

# Command line: tclsh table.tcl PATTERN STIMULUS.sp TABLE.txt ?-reset_delay S? ?-idle STEPS? ?-nodesets yes|no? ?-halt STEP?, or groups STIMULUS.sp TABLE.txt
if {[info exists ::argv0] && [file tail $::argv0] eq "table.tcl"} {
    if {[llength $::argv] < 3} {
        puts stderr "usage: tclsh table.tcl PATTERN STIMULUS.sp TABLE.txt ?-reset_delay SECONDS? ?-idle STEPS? ?-nodesets yes|no? ?-halt STEP?, or groups STIMULUS.sp TABLE.txt"
        exit 2
    }
    set command [expr {[lindex $::argv 0] eq "groups" ? "generate_groups" : "generate"}]
    set arguments [expr {$command eq "generate" ? $::argv : [lrange $::argv 1 end]}]
    if {[catch {table::$command {*}$arguments} message]} {
        puts stderr "table.tcl: $message"
        exit 1
    }
}

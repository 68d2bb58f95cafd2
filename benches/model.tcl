package provide ashfir::model 1.0

source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl logic.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable levels {ashfir.sp bank.sp filter.sp}
    variable vcm 1.65

    # Bank a's moves: each segment is a count of steps, sel_a, sign_a and rst_a. A select of
    # rise or fall is the path's staircase, one group a step. Bank b is left out. Reset opens
    # one step before a move, and the sign turns inside reset.
    variable bank_segments {
        {8 0x0000 1 1} {1 0x0000 1 0} {8 rise 1 0} {3 0xFFFF 1 0} {8 fall 1 0} {3 0x0000 1 0}
        {4 0x00FF 1 0} {4 0x0000 1 0} {2 0x0000 1 1} {2 0x0000 0 1} {1 0x0000 0 0} {4 0xFFFF 0 0}
        {4 0x0000 0 0} {4 0x00FF 0 0} {4 0x0000 0 0} {2 0x0000 0 1}
    }
    variable settle_span 700e-9         ;# from a select edge, for the settling fit
    variable fit_limit 5e6              ;# Hz, top of the filter fit
    variable model_names {unit_gain square cube offset_reset offset_hold delay tau gain f0 q pole
        offset_filter vcm step wake_us}
}

# FILES

proc model::read_text {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc model::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: the bench runs under signoff, which sets it"
    }
    return $::env($name)
}

# DECKS

# Title, corner header, the cells of this run and the project's own levels.
proc model::deck_head {title} {
    variable root
    variable levels
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    foreach path [list $header $netlist] {
        if {![file exists $path]} {
            error "$path is missing"
        }
    }
    set lines [list $title ".include $header" ".include $netlist"]
    foreach level $levels {
        set path [file join $root spice $level]
        if {![file exists $path]} {
            error "$path is missing"
        }
        lappend lines ".include $path"
    }
    return [join $lines \n]\n
}

# The parts of a project deck: its circuit after the includes, less the .param line that the
# corner header replaces, its control block and its tran line.
proc model::deck_parts {path} {
    set body {}
    set control {}
    set tran ""
    set inside 0
    set started 0
    foreach line [lrange [split [read_text $path] \n] 1 end] {
        set word [string tolower [lindex [regexp -inline {^\S*} $line] 0]]
        if {$word eq ".control"} {
            set inside 1
        }
        if {$inside} {
            lappend control $line
            if {$word eq "tran"} {
                set tran [string trim $line]
            }
            if {$word eq ".endc"} {
                set inside 0
            }
            continue
        }
        if {$word in {.param .include .end}} {
            set started 1
            continue
        }
        if {$started} {
            lappend body $line
        }
    }
    if {![llength $body] || ![llength $control]} {
        error "$path has no circuit or no control block"
    }
    return [dict create body [join $body \n]\n control [join $control \n]\n tran $tran]
}

# The path bench's own circuit and run length, saving only outp and outn.
proc model::path_deck {directory symbols} {
    variable root
    set rows [table::build $symbols]
    write_text [file join $directory path_stimulus.sp] \
        [table::stimulus $rows][table::nodesets $rows]
    set parts [deck_parts [file join $root benches path.sp]]
    if {[dict get $parts tran] eq ""} {
        error "benches/path.sp has no tran line"
    }
    # the run ends with the rows, as the path bench's own run does
    set stop [format %.10gu [expr {[llength $rows] * $table::period * 1e6}]]
    if {![regsub {^(\s*tran\s+\S+\s+)\S+} [dict get $parts tran] "\\1$stop" tran]} {
        error "benches/path.sp: unparsed tran line '[dict get $parts tran]'"
    }
    set deck [deck_head "Ashfir whole path against the real-number model, outp and outn"]
    append deck ".include path_stimulus.sp\n" [dict get $parts body]
    append deck [join [list .control "set num_threads=1" "save v(outp) v(outn)" $tran \
        "let out = v(outp) - v(outn)" "write path.raw out" "rusage time traniter tranpoints" \
        .endc .end] \n]\n
    write_text [file join $directory path.sp] $deck
    return $rows
}

# Selects of a segment, one a step.
proc model::segment_selects {segment} {
    lassign $segment count select
    if {$select in {rise fall}} {
        if {$count != 8} {
            error "a $select segment takes 8 steps, not $count"
        }
        set selects {}
        for {set local 0} {$local < 8} {incr local} {
            set groups [expr {(1 << ($local + 1)) - 1}]
            if {$select eq "fall"} {
                set groups [expr {0xFF & ~$groups}]
            }
            lappend selects [expr {$groups * 0x0101}]
        }
        return $selects
    }
    return [lrepeat $count [expr {$select}]]
}

proc model::bank_rows {} {
    variable bank_segments
    set rows {}
    foreach segment $bank_segments {
        lassign $segment count select sign reset
        foreach value [segment_selects $segment] {
            lappend rows [dict create sel_a $value sign_a $sign rst_a $reset sel_b 0 sign_b 1 rst_b 1]
        }
    }
    return $rows
}

# A block deck of the project with the corner header in place of its .param and includes.
proc model::block_deck {directory name title {stimulus ""}} {
    variable root
    set parts [deck_parts [file join $root benches $name.sp]]
    set deck [deck_head $title]
    if {$stimulus ne ""} {
        write_text [file join $directory ${name}_stimulus.sp] $stimulus
        append deck ".include ${name}_stimulus.sp\n"
    }
    append deck [dict get $parts body] [dict get $parts control] .end\n
    write_text [file join $directory $name.sp] $deck
}

proc model::bank_deck {directory} {
    set rows [bank_rows]
    set nodesets [lsearch -all -inline -not -regexp [split [table::nodesets $rows] \n] {xbank_b|xdut\.ob_}]
    block_deck $directory model_bank "Ashfir bank a stepping into the filter, for the model" \
        [table::stimulus $rows][join $nodesets \n]\n
    return $rows
}

proc model::filter_deck {directory} {
    block_deck $directory model_filter "Ashfir smoothing filter with its op-amp, for the model"
}

proc model::wake_deck {directory} {
    block_deck $directory model_wake "Ashfir wake from power-down with the clock running, for the model"
}

# RUNS

# One ngspice run in directory, with the kit's .spiceinit beside the deck. Returns the
# CPU time of ngspice and the children it started, in seconds, from the shell's times.
proc model::ngspice {directory deck} {
    return [finish [ngspice_start $directory $deck]]
}

proc model::ngspice_start {directory deck} {
    set pdk_root [environment PDK_ROOT]
    set init [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit]
    # The path may be starting beside this run, so an existing copy is left alone.
    if {![file exists [file join $directory .spiceinit]]} {
        file copy [read_path $init] [file join $directory .spiceinit]
    }
    set log [file rootname $deck].log
    return [start $directory $log [list env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $deck] \
        {^(Error|ERROR)|[Tt]imestep too small|simulation\(s\) aborted|[Ee]rror on line}]
}

proc model::read_path {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    return $path
}

# Runs a command in directory with its output in log; a non-zero exit or a log line that
# matches failure is an error. Returns the command's CPU time in seconds.
proc model::timed {directory log command failure} {
    return [finish [start $directory $log $command $failure]]
}

# A run started in the background, so that the path can share the wall time of the block runs.
proc model::start {directory log command failure} {
    set script "cd [Quote $directory] && [join [lmap word $command {Quote $word}] { }] >[Quote $log] 2>&1; status=\$?; times; exit \$status"
    set channel [open |[list sh -c $script] r]
    return [dict create channel $channel directory $directory log $log command $command failure $failure]
}

proc model::finish {run} {
    dict with run {}
    set output [read $channel]
    set failed [catch {close $channel} message options]
    set text [read_text [file join $directory $log]]
    if {$failed} {
        set code [lindex [dict get $options -errorcode] end]
        error "[lindex $command end] in $directory exited with $code, see [file join $directory $log]"
    }
    if {$failure ne "" && [regexp -line $failure $text match]} {
        error "[lindex $command end] in $directory: '$match', see [file join $directory $log]"
    }
    return [Children $output]
}

proc model::Quote {word} {
    return '[string map {' '\\''} $word]'
}

# The second line of the shell's times holds the children's user and system time.
proc model::Children {output} {
    set lines [split [string trim $output] \n]
    if {[llength $lines] < 2} {
        error "the shell printed no times"
    }
    set total 0.0
    foreach field [regexp -all -inline {\S+} [lindex $lines end]] {
        if {![regexp {^(\d+)m([0-9.]+)s$} $field -> minutes seconds]} {
            error "garbled times line '[lindex $lines end]'"
        }
        set total [expr {$total + 60 * $minutes + $seconds}]
    }
    return $total
}

# BANK PARAMETERS

# Signed units that a row moves: bits 0 to 7 are one unit each, bits 8 to 15 two.
proc model::units {select sign} {
    set count 0
    for {set bit 0} {$bit < 16} {incr bit} {
        if {($select >> $bit) & 1} {
            incr count [expr {$bit < 8 ? 1 : 2}]
        }
    }
    return [expr {$sign ? $count : -$count}]
}

# Least squares of ys on the columns of rows (each row a list of regressors), by the
# normal equations with partial pivoting.
proc model::least_squares {rows ys} {
    set size [llength [lindex $rows 0]]
    if {[llength $rows] < $size} {
        error "a fit of $size terms needs at least $size points"
    }
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set j 0} {$j <= $size} {incr j} {
            set sum 0.0
            foreach row $rows y $ys {
                set other [expr {$j == $size ? $y : [lindex $row $j]}]
                set sum [expr {$sum + [lindex $row $i] * $other}]
            }
            lappend line $sum
        }
        lappend matrix $line
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "the fit is singular"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $i $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j <= $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $column $j]}]
            }
        }
    }
    set solution {}
    for {set i 0} {$i < $size} {incr i} {
        lappend solution [expr {[lindex $matrix $i $size] / [lindex $matrix $i $i]}]
    }
    return $solution
}

# Held levels at the end of every segment of three steps or more, and every move with
# its select edge. Returns a dict: offset_reset, levels (moved units and volts) and moves
# (edge time, end of its step, units before and after).
proc model::bank_points {plot} {
    variable bank_segments
    set period $table::period
    set step 0
    set released ""
    set levels {}
    set moves {}
    set previous 0
    set offset_reset ""
    foreach segment $bank_segments {
        lassign $segment count select sign reset
        foreach value [segment_selects $segment] {
            if {$reset} {
                set released ""
                set previous 0
            } else {
                set moved [units $value $sign]
                if {$released eq ""} {
                    set released $moved
                }
                set moved [expr {$moved - $released}]
                if {$moved != $previous} {
                    lappend moves [list [expr {$step * $period + $table::edge_delay + $table::edge_time / 2}] \
                        [expr {($step + 1) * $period - $table::sample_lead}] $previous $moved]
                }
                set previous $moved
            }
            incr step
        }
        set sample [expr {$step * $period - $table::sample_lead}]
        if {$reset && $offset_reset eq ""} {
            set offset_reset [lindex [measure::at $plot bank_a [list $sample]] 0]
        } elseif {!$reset && $count >= 3} {
            lappend levels [list $previous [lindex [measure::at $plot bank_a [list $sample]] 0]]
        }
    }
    if {$offset_reset eq ""} {
        error "the bank rows hold no reset"
    }
    return [dict create offset_reset $offset_reset levels $levels moves $moves]
}

# Held level against moved units: offset, gain, square and cube terms.
proc model::level_fit {levels} {
    set rows {}
    set ys {}
    foreach pair $levels {
        lassign $pair moved value
        lappend rows [list 1.0 $moved [expr {$moved ** 2}] [expr {$moved ** 3}]]
        lappend ys $value
    }
    lassign [least_squares $rows $ys] offset gain square cube
    set worst 0.0
    foreach pair $levels {
        lassign $pair moved value
        set error [expr {abs($value - ($offset + $gain * $moved + $square * $moved ** 2 + $cube * $moved ** 3))}]
        set worst [expr {max($worst, $error)}]
    }
    return [dict create offset_hold $offset unit_gain $gain square $square cube $cube worst_residual $worst]
}

# Delay and time constant of one move, from its normalised step response s(t) after the
# select edge: the area over it is delay + tau, and it crosses one half at delay + tau ln 2.
proc model::move_timing {plot edge from_value to_value} {
    variable settle_span
    set times [raw::vector $plot time]
    set values [raw::vector $plot bank_a]
    set swing [expr {$to_value - $from_value}]
    if {abs($swing) < 1e-3} {
        error [format "a move at %.4g us swings only %.3g V" [expr {$edge * 1e6}] $swing]
    }
    set stop [expr {$edge + $settle_span}]
    set grid {}
    for {set time $edge} {$time <= $stop} {set time [expr {$time + 0.25e-9}]} {
        lappend grid $time
    }
    set area 0.0
    set half ""
    set last_time ""
    foreach time $grid value [measure::at $plot bank_a $grid] {
        set normal [expr {($value - $from_value) / $swing}]
        if {$last_time ne ""} {
            set area [expr {$area + (1.0 - 0.5 * ($normal + $last_normal)) * ($time - $last_time)}]
            if {$half eq "" && $normal >= 0.5} {
                set half [expr {$last_time - $edge + ($time - $last_time) * (0.5 - $last_normal) / ($normal - $last_normal)}]
            }
        }
        set last_time $time
        set last_normal $normal
    }
    if {$half eq ""} {
        error [format "the move at %.4g us never reaches half its swing" [expr {$edge * 1e6}]]
    }
    set tau [expr {($area - $half) / (1.0 - log(2.0))}]
    set delay [expr {$area - $tau}]
    if {$delay < 0 || $tau <= 0} {
        set delay [expr {max(0.0, $delay)}]
        set tau [expr {max($area - $delay, 1e-12)}]
    }
    return [list $delay $tau]
}

# Bank parameters from the block run. Levels come from the holds; delay and settling from
# the moves of one group (3 units), as in the path, because a whole-bank move settles slower.
proc model::bank_parameters {path} {
    set plot [measure::transient [raw::read $path]]
    measure::require_time $plot [expr {[llength [bank_rows]] * $table::period - $table::sample_lead}] \
        "the last bank sample"
    set points [bank_points $plot]
    set fit [level_fit [dict get $points levels]]
    set delays {}
    set taus {}
    set whole {}
    foreach move [dict get $points moves] {
        lassign $move edge end from to
        lassign [measure::at $plot bank_a [list $edge $end]] from_value to_value
        lassign [move_timing $plot $edge $from_value $to_value] delay tau
        if {abs($to - $from) <= 4} {
            lappend delays $delay
            lappend taus $tau
        } else {
            lappend whole [expr {$delay + $tau}]
        }
    }
    if {![llength $delays] || ![llength $whole]} {
        error "the bank rows need moves of one group and of the whole bank"
    }
    set mean [list apply {{values} {expr {[tcl::mathop::+ {*}$values] / [llength $values]}}}]
    dict set fit delay [expr {[{*}$mean $delays] * 1e9}]
    dict set fit tau [expr {[{*}$mean $taus] * 1e9}]
    dict set fit whole_bank_lag [expr {[{*}$mean $whole] * 1e9}]
    dict set fit offset_reset [dict get $points offset_reset]
    return $fit
}

# FILTER PARAMETERS

# Reads wrdata columns frequency, real and imaginary part; the header line is skipped.
proc model::read_response {path} {
    set points {}
    foreach line [split [read_text $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || ![string is double -strict [lindex $fields 0]]} {
            continue
        }
        if {[llength $fields] != 3} {
            error "$path: garbled line '$line'"
        }
        lappend points $fields
    }
    if {[llength $points] < 20} {
        error "$path holds [llength $points] frequency points"
    }
    return $points
}

# Squared error of f0, Q and the excess pole against the measured response, over the gain
# at the first point. An absolute error weighs each frequency by what it passes to the
# output, where a relative one would chase the phase of the resistor chains far out of band.
proc model::response_cost {points gain parameters} {
    set reference [expr {[lindex $points 0 1] ** 2 + [lindex $points 0 2] ** 2}]
    lassign [lmap value $parameters {expr {exp($value)}}] f0 q pole
    set cost 0.0
    foreach point $points {
        lassign $point frequency real imaginary
        set x [expr {$frequency / $f0}]
        # gain / ((1 - x^2 + j x/q) (1 + j f/pole))
        set a [expr {1.0 - $x * $x}]
        set b [expr {$x / $q}]
        set c [expr {$frequency / $pole}]
        set denominator_re [expr {$a - $b * $c}]
        set denominator_im [expr {$b + $a * $c}]
        set magnitude [expr {$denominator_re ** 2 + $denominator_im ** 2}]
        set model_re [expr {$gain * $denominator_re / $magnitude}]
        set model_im [expr {-$gain * $denominator_im / $magnitude}]
        set cost [expr {$cost + (($model_re - $real) ** 2 + ($model_im - $imaginary) ** 2) / $reference}]
    }
    return [expr {$cost / [llength $points]}]
}

# Nelder-Mead over the logarithms of the parameters, from start, for a fixed count of
# evaluations.
proc model::minimise {command start {evaluations 3000}} {
    set size [llength $start]
    set simplex [list $start]
    for {set i 0} {$i < $size} {incr i} {
        set vertex $start
        lset vertex $i [expr {[lindex $vertex $i] + 0.1}]
        lappend simplex $vertex
    }
    set costs [lmap vertex $simplex {{*}$command $vertex}]
    set count [llength $costs]
    while {$count < $evaluations} {
        set order [lsort -real -indices $costs]
        set simplex [lmap index $order {lindex $simplex $index}]
        set costs [lmap index $order {lindex $costs $index}]
        set centroid [lrepeat $size 0.0]
        foreach vertex [lrange $simplex 0 end-1] {
            for {set i 0} {$i < $size} {incr i} {
                lset centroid $i [expr {[lindex $centroid $i] + [lindex $vertex $i] / $size}]
            }
        }
        set worst [lindex $simplex end]
        set reflected [Towards $centroid $worst -1.0]
        set reflected_cost [{*}$command $reflected]
        incr count
        if {$reflected_cost < [lindex $costs 0]} {
            set expanded [Towards $centroid $worst -2.0]
            set expanded_cost [{*}$command $expanded]
            incr count
            if {$expanded_cost < $reflected_cost} {
                lset simplex end $expanded
                lset costs end $expanded_cost
            } else {
                lset simplex end $reflected
                lset costs end $reflected_cost
            }
        } elseif {$reflected_cost < [lindex $costs end-1]} {
            lset simplex end $reflected
            lset costs end $reflected_cost
        } else {
            set contracted [Towards $centroid $worst 0.5]
            set contracted_cost [{*}$command $contracted]
            incr count
            if {$contracted_cost < [lindex $costs end]} {
                lset simplex end $contracted
                lset costs end $contracted_cost
            } else {
                set best [lindex $simplex 0]
                for {set k 1} {$k <= $size} {incr k} {
                    lset simplex $k [Towards $best [lindex $simplex $k] 0.5]
                    lset costs $k [{*}$command [lindex $simplex $k]]
                    incr count
                }
            }
        }
    }
    set best [lindex [lsort -real -indices $costs] 0]
    return [list [lindex $simplex $best] [lindex $costs $best]]
}

# centroid + factor * (vertex - centroid)
proc model::Towards {centroid vertex factor} {
    return [lmap c $centroid v $vertex {expr {$c + $factor * ($v - $c)}}]
}

# Gain, f0, Q and excess pole from the AC response, with the offset and common mode of
# the operating point from the log. The gain is the response at the lowest frequency, so
# that held levels come out exactly; the fit then shapes the band.
proc model::filter_parameters {response_path log_path} {
    variable fit_limit
    set points {}
    foreach point [read_response $response_path] {
        if {[lindex $point 0] <= $fit_limit} {
            lappend points $point
        }
    }
    set dc [lindex $points 0]
    set gain [expr {hypot([lindex $dc 1], [lindex $dc 2])}]
    set start [list [expr {log(290e3)}] [expr {log(0.6)}] [expr {log(2e6)}]]
    lassign [minimise [list model::response_cost $points $gain] $start] best cost
    lassign [lmap value $best {expr {exp($value)}}] f0 q pole
    set log [read_text $log_path]
    foreach name {offset_v common_v} {
        if {![regexp -line "^$name = (\\S+)" $log -> $name] || ![string is double -strict [set $name]]} {
            error "$log_path has no $name"
        }
    }
    if {[lindex $dc 1] < 0} {
        error "the filter inverts: its response at [lindex $dc 0] Hz is [lindex $dc 1]"
    }
    return [dict create gain $gain f0 $f0 q $q pole $pole fit_rms_pct [expr {100 * sqrt($cost)}] \
        offset_filter $offset_v vcm $common_v]
}

# WAKE TIME

# The one wake_us line of the wake deck's log, in microseconds.
proc model::wake_figure {text} {
    set found [regexp -all -inline -line {^wake_us\s*=\s*(\S+)\s*$} $text]
    if {[llength $found] != 2} {
        error "the wake deck printed [expr {[llength $found] / 2}] wake_us lines, not one"
    }
    set value [lindex $found 1]
    if {![regexp {^\+?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
        error "garbled wake_us '$value'"
    }
    return $value
}

# Wake time from the wake deck, and the CPU time of its run. run is the command that
# simulates a deck in a directory, ngspice unless a test gives a stand-in.
proc model::wake_time {directory {run model::ngspice}} {
    wake_deck $directory
    set cpu [{*}$run $directory model_wake.sp]
    return [list [wake_figure [read_text [file join $directory model_wake.log]]] $cpu]
}

# MODEL RUN

proc model::plusargs {parameters} {
    variable model_names
    set arguments {}
    foreach name $model_names {
        lappend arguments +ashfir_$name=[format %.9g [dict get $parameters $name]]
    }
    return $arguments
}

# Compiles and runs the model on the path's rows; returns the sampled outp - outn and
# the simulation's CPU time.
proc model::run_model {directory symbols rows first samples parameters} {
    variable root
    set sources [list [file join $root model ashfir.sv] [file join $root benches model_tb.sv]]
    foreach source $sources {
        read_path $source
    }
    write_text [file join $directory path_table.txt] [table::format_rows $symbols $first $rows]
    timed $directory iverilog.log [list iverilog -g2012 -I [file join $root benches] -o model_tb.vvp \
        {*}$sources] {}
    set cpu [timed $directory model_tb.log [list vvp -n model_tb.vvp +table=path_table.txt \
        +output=model_samples.txt +first_sample=$first +samples=$samples \
        {*}[plusargs $parameters]] {(?i)error|fatal}]
    set values {}
    set expected $first
    foreach line [split [string trim [read_text [file join $directory model_samples.txt]]] \n] {
        if {![regexp {^(\d+) (\S+)$} $line -> step value] || ![string is double -strict $value]} {
            error "garbled model sample '$line'"
        }
        if {$step != $expected} {
            error "model sample for step $step where $expected was due"
        }
        lappend values $value
        incr expected
    }
    if {[llength $values] != $samples} {
        error "the model wrote [llength $values] samples of $samples"
    }
    return [list $values $cpu]
}

# Worst difference over the transistors' peak, in percent.
proc model::error_pct {model transistor} {
    set worst 0.0
    set peak 0.0
    foreach m $model t $transistor {
        set worst [expr {max($worst, abs($m - $t))}]
        set peak [expr {max($peak, abs($t))}]
    }
    if {$peak <= 0} {
        error "the transistor output never leaves zero"
    }
    return [expr {100.0 * $worst / $peak}]
}

# The analysis lines of an ngspice log: CPU time, Newton iterations and time points.
proc model::cost {log} {
    set text [read_text $log]
    set found {}
    foreach {name pattern} {cpu_s {Total analysis time \(seconds\) = (\S+)} iterations {Transient iterations = (\S+)}
        points {Transient timepoints = (\S+)}} {
        if {[regexp $pattern $text -> value]} {
            dict set found $name $value
        }
    }
    return $found
}

# Count of parameters whose committed line differs from the one these parameters give, so that
# the committed file stays the one this circuit makes.
proc model::arguments_differ {path parameters} {
    set committed [logic::model_arguments $path]
    set fresh [plusargs $parameters]
    set count 0
    foreach line $fresh {
        if {$line ni $committed} {
            incr count
        }
    }
    foreach line $committed {
        if {$line ni $fresh} {
            incr count
        }
    }
    return $count
}

# The committed parameter file of a corner: typical.args at tt, CORNER.args elsewhere.
proc model::committed_arguments {corner} {
    variable root
    set name [expr {$corner eq "tt" ? "typical" : $corner}]
    return [file join $root model $name.args]
}

proc model::write_arguments {path parameters} {
    write_text $path "# generated by benches/model.tcl from the block simulations at the corner of its run\n[join [plusargs $parameters] \n]\n"
}

# Parameters from the bank, filter and wake runs, with the CPU time of the runs.
proc model::Blocks {directory} {
    bank_deck $directory
    filter_deck $directory
    set bank_cpu [ngspice $directory model_bank.sp]
    set filter_cpu [ngspice $directory model_filter.sp]
    set parameters [dict merge [bank_parameters [file join $directory model_bank.raw]] \
        [filter_parameters [file join $directory model_filter.txt] [file join $directory model_filter.log]]]
    dict set parameters step 1.0

    lassign [wake_time $directory] wake wake_cpu
    dict set parameters wake_us $wake
    write_arguments [file join $directory model.args] $parameters
    return [list $parameters [expr {$bank_cpu + $filter_cpu + $wake_cpu}]]
}

# The path pattern as runs that share the wall time, each of four symbols and the first of the
# next, so that each starts on bank a as in the whole pattern. A part's selects are the whole
# pattern's until the rise of the symbol after its last. The next part lacks only the fall of the
# symbol before its first, which ends 8 steps before its first sample. Each part gives the samples
# from the rise of its second symbol (the first part from its start) to the rise of the symbol
# after its last. Returns {name symbols first_sample last_sample} for each part, samples counted
# in the part.
proc model::parts {symbols {size 4}} {
    set count [llength $symbols]
    if {$size < 2 || $size % 2} {
        error "a part takes an even count of symbols, not $size"
    }
    if {$count < 2 * $size} {
        error "a pattern of $count symbols is too short to run in parts of $size"
    }
    set steps $table::steps_per_symbol
    set parts {}
    for {set first 0} {$first < $count - 1} {incr first $size} {
        set last [expr {min($first + $size, $count - 1)}]
        set part [lrange $symbols $first $last]
        set from [expr {$first == 0 ? 0 : $steps}]
        if {$last == $count - 1} {
            set to [expr {[table::pattern_steps $part] - 1}]
        } else {
            set to [expr {$steps * ($last - $first + 1) - 1}]
        }
        lappend parts [list part[expr {$first / $size + 1}] $part $from $to]
    }
    return $parts
}

# Ends the background path runs of a dict {name {run RUN ...}} that are still going, with their
# ngspice children. A run that has finished, or was never started, is passed over.
proc model::stop_runs {runs} {
    dict for {name part} $runs {
        if {![dict exists $part run]} {
            continue
        }
        set channel [dict get $part run channel]
        if {[catch {pid $channel} shells]} {
            continue
        }
        foreach shell $shells {
            catch {exec pkill -TERM -P $shell}
            catch {exec kill $shell}
        }
        catch {close $channel}
    }
}

proc model::main {arguments} {
    variable model_names
    if {[llength $arguments]} {
        error "usage: tclsh benches/model.tcl (under signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST)"
    }
    set directory [file normalize [environment SIGNOFF_DIR]]
    file mkdir $directory

    # TRANSISTOR PATH IN PARTS, IN THE BACKGROUND
    set symbols [table::pattern path]
    set idle $table::idle_steps
    set parts [parts $symbols]
    set runs {}
    if {[catch {
        foreach part_run $parts {
            lassign $part_run name part
            file mkdir [file join $directory $name]
            dict set runs $name rows [path_deck [file join $directory $name] $part]
            dict set runs $name run [ngspice_start [file join $directory $name] path.sp]
        }

        # BLOCK SIMULATIONS AND THE MODEL
        lassign [Blocks $directory] parameters block_cpu
        set model_cpu 0.0
        foreach part_run $parts {
            lassign $part_run name part
            lassign [run_model [file join $directory $name] $part [dict get $runs $name rows] $idle \
                [table::pattern_steps $part] $parameters] values cpu
            dict set runs $name model $values
            set model_cpu [expr {$model_cpu + $cpu}]
        }
    } message options]} {
        stop_runs $runs
        return -options $options $message
    }

    # MODEL AGAINST THE TRANSISTORS ON THE PATH PATTERN
    set path_cpu 0.0
    set path_cost {}
    set model {}
    set transistor {}
    foreach part_run $parts {
        lassign $part_run name part from to
        if {[catch {finish [dict get $runs $name run]} cpu options]} {
            stop_runs $runs
            return -options $options $cpu
        }
        set path_cpu [expr {$path_cpu + $cpu}]
        set plot [measure::transient [raw::read [file join $directory $name path.raw]]]
        set times [measure::sample_times $idle [table::pattern_steps $part]]
        measure::require_time $plot [lindex $times end] "the last sample of $name"
        set values [measure::at $plot out $times]
        lappend model {*}[lrange [dict get $runs $name model] $from $to]
        lappend transistor {*}[lrange $values $from $to]
        dict for {key value} [cost [file join $directory $name path.log]] {
            if {![dict exists $path_cost $key]} {
                dict set path_cost $key 0
            }
            dict set path_cost $key [expr {[dict get $path_cost $key] + $value}]
        }
    }
    if {[llength $model] != [table::pattern_steps $symbols]} {
        error "the parts give [llength $model] samples of [table::pattern_steps $symbols]"
    }
    set lines {}
    foreach step [table::Indices $model] m $model t $transistor {
        lappend lines [format "%d %.6e %.6e" [expr {$idle + $step}] $t $m]
    }
    write_text [file join $directory model_against_path.txt] "# step transistors model, volts\n[join $lines \n]\n"

    # FIGURES
    puts "error_pct = [format %.4f [error_pct $model $transistor]]"
    puts "model_cpu_s = [format %.3f $model_cpu]"
    puts "path_cpu_s = [format %.1f $path_cpu]"
    puts "speedup = [format %.0f [expr {$path_cpu / max($model_cpu, 1e-3)}]]"
    puts "block_cpu_s = [format %.1f $block_cpu]"
    foreach {name scale unit} {unit_gain 1e3 mv offset_hold 1e3 mv offset_reset 1e3 mv square 1e6 uv cube 1e6 uv
        delay 1 ns tau 1 ns whole_bank_lag 1 ns gain 1 "" f0 1e-3 khz q 1 "" pole 1e-6 mhz offset_filter 1e3 mv
        fit_rms_pct 1 "" wake_us 1 ""} {
        set label [expr {$unit eq "" ? $name : "${name}_$unit"}]
        puts "$label = [format %.6g [expr {[dict get $parameters $name] * $scale}]]"
    }
    # At tt the committed file must exist; a corner's own file is first made by make model-corners.
    set corner [environment SIGNOFF_CORNER]
    set committed [committed_arguments $corner]
    if {$corner eq "tt" || [file exists $committed]} {
        puts "args_differ = [arguments_differ $committed $parameters]"
    }
    if {[dict size $path_cost]} {
        puts "path_points = [dict get $path_cost points]"
        puts "path_iterations = [dict get $path_cost iterations]"
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq "model.tcl"} {
    if {[catch {model::main $::argv} message]} {
        puts stderr "model.tcl: $message"
        exit 1
    }
}

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches model.tcl]

# CASE BUILDERS

# A transient plot of bank_a: a first-order move of swing volts after delay and tau.
proc first_order_plot {edge delay tau swing} {
    set times {}
    set values {}
    for {set time 0.0} {$time <= 2e-6} {set time [expr {$time + 0.5e-9}]} {
        lappend times $time
        set late [expr {$time - $edge - $delay}]
        lappend values [expr {$late <= 0 ? 0.0 : $swing * (1.0 - exp(-$late / $tau))}]
    }
    return [dict create name "Transient Analysis" points [llength $times] names {time bank_a} \
        data [dict create time $times bank_a $values]]
}

# wrdata lines of a known response: gain, f0, q and pole.
proc response_file {path gain f0 q pole} {
    set lines [list " frequency response_re response_im"]
    for {set decade 3.0} {$decade <= 7.0} {set decade [expr {$decade + 0.05}]} {
        set frequency [expr {10 ** $decade}]
        set x [expr {$frequency / $f0}]
        set a [expr {1.0 - $x * $x}]
        set b [expr {$x / $q}]
        set c [expr {$frequency / $pole}]
        set re [expr {$a - $b * $c}]
        set im [expr {$b + $a * $c}]
        set magnitude [expr {$re ** 2 + $im ** 2}]
        lappend lines [format " %.9e %.9e %.9e" $frequency [expr {$gain * $re / $magnitude}] \
            [expr {-$gain * $im / $magnitude}]]
    }
    makeFile [join $lines \n] $path
}

# UNITS AND LEVELS

test model-units {a-units count one, b-units two, the sign turns the count} -body {
    list [model::units 0xFFFF 1] [model::units 0x00FF 0] [model::units 0x0101 1] [model::units 0 0]
} -result {24 -8 3 0}

test model-least-squares {a cubic is recovered exactly} -body {
    set rows {}
    set ys {}
    foreach x {-24 -8 0 8 24 0} {
        lappend rows [list 1.0 $x [expr {$x ** 2}] [expr {$x ** 3}]]
        lappend ys [expr {0.002 + 0.05 * $x + 1e-6 * $x ** 2 - 3e-7 * $x ** 3}]
    }
    lmap value [model::least_squares $rows $ys] {format %.6g $value}
} -result {0.002 0.05 1e-06 -3e-07}

test model-least-squares-short {a fit with fewer points than terms fails} -body {
    model::least_squares {{1 2 3}} {1}
} -returnCodes error -result {a fit of 3 terms needs at least 3 points}

test model-level-fit {held levels give the bank's gain and offset} -body {
    set levels {}
    foreach moved {24 0 8 0 -24 0 -8 0} {
        lappend levels [list $moved [expr {-1e-4 + 0.0497 * $moved}]]
    }
    set fit [model::level_fit $levels]
    list [format %.5f [dict get $fit unit_gain]] [format %.2e [dict get $fit offset_hold]]
} -result {0.04970 -1.00e-04}

# SETTLING

test model-move-timing {delay and tau of a delayed first-order move} -body {
    set plot [first_order_plot 100e-9 6e-9 15e-9 0.4]
    lassign [model::move_timing $plot 100e-9 0.0 0.4] delay tau
    list [format %.1f [expr {$delay * 1e9}]] [format %.1f [expr {$tau * 1e9}]]
} -result {6.0 15.0}

test model-move-timing-flat {a move that does not move fails} -body {
    model::move_timing [first_order_plot 100e-9 6e-9 15e-9 0.4] 100e-9 0.2 0.2
} -returnCodes error -result {a move at 0.1 us swings only 0 V}

# FILTER

test model-filter-fit {the fit recovers a known second-order section and pole} -body {
    set path [response_file model_response.txt 1.25 290e3 0.57 1.5e6]
    set points [model::read_response $path]
    set start [list [expr {log(250e3)}] [expr {log(0.7)}] [expr {log(2e6)}]]
    lassign [model::minimise [list model::response_cost $points 1.25] $start 4000] best cost
    lmap value $best {format %.3g [expr {exp($value)}]}
} -result {2.9e+05 0.57 1.5e+06}

test model-response-garbled {a response line with a missing column fails} -body {
    model::read_response [makeFile "frequency response_re response_im\n1e3 1.25\n" model_garbled.txt]
} -returnCodes error -match glob -result {*garbled line '1e3 1.25'}

# MODEL RUN

test model-error-pct {worst difference over the transistors' peak} -body {
    format %.3f [model::error_pct {0.0 1.003 -1.5} {0.0 1.0 -1.5}]
} -result 0.200

test model-parts {the path pattern runs as parts that start on bank a and give every sample once, in order} -body {
    set symbols [table::pattern path]
    set sizes {}
    set starts {}
    set ranges {}
    set first_symbol 0
    foreach part_run [model::parts $symbols] {
        lassign $part_run name part from to
        lappend sizes [llength $part]
        lappend starts [expr {[lrange $symbols $first_symbol [expr {$first_symbol + [llength $part] - 1}]] eq $part}]
        set offset [expr {$first_symbol * $table::steps_per_symbol}]
        lappend ranges [expr {$offset + $from}] [expr {$offset + $to}]
        incr first_symbol [expr {[llength $part] - 1}]
    }
    list $sizes $starts $ranges
} -result {{5 5 5 4} {1 1 1 1} {0 79 80 143 144 207 208 263}}

test model-parts-odd {a part of an odd count of symbols would start on bank b, so it is refused} -body {
    model::parts [table::pattern path] 3
} -returnCodes error -result {a part takes an even count of symbols, not 3}

test model-parts-short {a pattern too short to split is refused} -body {
    model::parts {+3 -3 +1 -1 +3 -3}
} -returnCodes error -result {a pattern of 6 symbols is too short to run in parts of 4}

test model-path-deck-stop {a half's run ends with its rows} -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) [makeFile "* header" model_half_header.sp]
    set ::env(SIGNOFF_NETLIST) [makeFile "* netlist" model_half_netlist.sp]
    set directory [makeDirectory model_half]
} -body {
    set rows [model::path_deck $directory {+3 -3 +1 -1 +3 -3 +1 -1 +3}]
    set text [model::read_text [file join $directory path.sp]]
    list [llength $rows] [regexp -line {^tran 2n (\S+) 0 20n$} $text -> stop] $stop
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
    array set ::env $saved
    removeDirectory model_half
} -result {161 1 125.78125u}

test model-no-environment {outside signoff the bench refuses to run} -setup {
    set saved [array get ::env SIGNOFF_HEADER]
    unset -nocomplain ::env(SIGNOFF_HEADER)
} -body {
    model::environment SIGNOFF_HEADER
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_HEADER is not set: the bench runs under signoff, which sets it}

test model-plusargs {every parameter goes to the model by name} -body {
    set parameters {}
    foreach name $model::model_names {
        dict set parameters $name 1.5
    }
    lrange [model::plusargs $parameters] 0 1
} -result {+ashfir_unit_gain=1.5 +ashfir_square=1.5}

# COMMITTED PARAMETERS

proc committed_case {name text} {
    return [makeFile $text $name.args [temporaryDirectory]]
}

proc all_parameters {value} {
    set parameters {}
    foreach name $model::model_names {
        dict set parameters $name $value
    }
    return $parameters
}

test model-args-same {a committed file of the same parameters, with its header, differs in nothing} -body {
    set parameters [all_parameters 1.5]
    model::write_arguments [file join [temporaryDirectory] same.args] $parameters
    model::arguments_differ [file join [temporaryDirectory] same.args] $parameters
} -cleanup {
    file delete [file join [temporaryDirectory] same.args]
} -result 0

test model-args-changed {a changed value counts twice and a missing line once} -body {
    set lines [model::plusargs [all_parameters 1.5]]
    lset lines 0 +ashfir_unit_gain=1.6
    set path [committed_case changed "# header\n[join [lrange $lines 0 end-1] \n]\n"]
    model::arguments_differ $path [all_parameters 1.5]
} -result 3

test model-args-missing {a missing committed file fails} -body {
    model::arguments_differ [file join [temporaryDirectory] none.args] [all_parameters 1.5]
} -returnCodes error -match glob -result {*none.args is missing}

test model-args-corner-file {tt reads typical.args, another corner its own file} -body {
    list [file tail [model::committed_arguments tt]] [file tail [model::committed_arguments ss_hot]]
} -result {typical.args ss_hot.args}

# WAKE TIME

# Stand-in for ngspice: writes the log that a wake run would leave and returns a CPU time.
proc wake_run {text directory deck} {
    model::write_text [file join $directory [file rootname $deck].log] $text
    return 2.5
}

# Corner header and netlist as signoff gives them, in a folder of their own.
proc with_signoff_files {directory body} {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) [makeFile "* corner header" header.sp $directory]
    set ::env(SIGNOFF_NETLIST) [makeFile "* cells" netlist.sp $directory]
    try {
        uplevel 1 $body
    } finally {
        unset -nocomplain ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
        array set ::env $saved
    }
}

test model-wake-plusarg {the wake time goes to the model with the other parameters} -body {
    set parameters {}
    foreach name $model::model_names {
        dict set parameters $name 1.5
    }
    dict set parameters wake_us 6.25
    lindex [model::plusargs $parameters] end
} -result {+ashfir_wake_us=6.25}

test model-wake-figure {the wake deck's one wake_us line is read} -body {
    model::wake_figure "Transient timepoints = 3082\nwake_us = 4.250000e+00\n"
} -result 4.250000e+00

test model-wake-no-figure {a wake run that prints no wake_us fails} -body {
    model::wake_figure "no settling: a sample after 24 steps is still off its settled value\n"
} -returnCodes error -result {the wake deck printed 0 wake_us lines, not one}

test model-wake-garbled {a wake_us that is no positive number fails} -body {
    model::wake_figure "wake_us = nan\n"
} -returnCodes error -result {garbled wake_us 'nan'}

test model-wake-stub {the wake deck is written and its figure read} -body {
    set directory [makeDirectory wake_stub]
    with_signoff_files $directory {
        set wake [model::wake_time $directory [list wake_run "wake_us = 3.5e+00\n"]]
    }
    set deck [model::read_text [file join $directory model_wake.sp]]
    list $wake [regexp -line {^\.include .*header\.sp$} $deck] [regexp -line {^xbias } $deck] \
        [regexp {\.\./spice} $deck] [regexp -line {^\s*print wake_us$} $deck]
} -result {{3.5e+00 2.5} 1 1 0 1}

test model-stop-runs {stop_runs ends a running part and passes over a closed one and one never started} -body {
    set running [open "|sh -c {sleep 30; echo late}" r]
    set closed [open "|true" r]
    close $closed
    set shell [pid $running]
    model::stop_runs [dict create part1 [dict create rows {} run [dict create channel $running]] \
        part2 [dict create rows {} run [dict create channel $closed]] part3 [dict create rows {}]]
    after 200
    list [catch {exec kill -0 $shell}] [expr {$running in [chan names]}]
} -result {1 0}

cleanupTests

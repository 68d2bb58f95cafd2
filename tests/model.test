package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl model.tcl]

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

cleanupTests

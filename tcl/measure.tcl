package provide ashfir::measure 1.0

source [file join [file dirname [info script]] raw.tcl]
source [file join [file dirname [info script]] table.tcl]

namespace eval measure {
    variable boltzmann 1.380649e-23
    variable filter_gain 1.25
    variable plateau_3 1.5              ;# ideal +-3 plateau at outp - outn, volts
    variable bank_plateau_3 1.2         ;# the same at one bank's output
    variable bias_current 10e-6         ;# bias design output, with the start-up row's 40% spread
    variable bias_spread 0.4
}

# TRANSIENT HELPERS

proc measure::transient {plots} {
    foreach plot $plots {
        if {[string match -nocase *transient* [dict get $plot name]]} {
            if {[dict get $plot points] < 2} {
                error "the transient plot holds [dict get $plot points] points"
            }
            return $plot
        }
    }
    error "the raw file holds no transient plot"
}

proc measure::require_time {plot seconds what} {
    set times [raw::vector $plot time]
    set last [lindex $times end]
    if {$last < $seconds * (1 - 1e-9)} {
        error [format "the run stops at %.4g us, before %s at %.4g us" [expr {$last * 1e6}] $what [expr {$seconds * 1e6}]]
    }
}

# Values of a vector at sorted times, linearly interpolated.
proc measure::at {plot name wanted} {
    set times [raw::vector $plot time]
    set values [raw::vector $plot $name]
    set count [llength $times]
    set found {}
    set index 0
    foreach time $wanted {
        if {$time < [lindex $times 0] || $time > [lindex $times end]} {
            error [format "no data for %s at %.6g us" $name [expr {$time * 1e6}]]
        }
        while {$index < $count - 2 && [lindex $times [expr {$index + 1}]] < $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        if {$t1 == $t0} {
            lappend found $v1
        } else {
            lappend found [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $found
}

# Time average of a vector over [start, stop], trapezoidal.
proc measure::mean {plot name start stop} {
    if {$stop <= $start} {
        error "empty averaging window"
    }
    set times [raw::vector $plot time]
    set values [raw::vector $plot $name]
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error [format "no data for %s over %.6g to %.6g us" $name [expr {$start * 1e6}] [expr {$stop * 1e6}]]
    }
    lassign [at $plot $name [list $start $stop]] first last
    set area 0.0
    set previous_time $start
    set previous_value $first
    foreach time $times value $values {
        if {$time <= $start} {
            continue
        }
        if {$time >= $stop} {
            break
        }
        set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set area [expr {$area + 0.5 * ($last + $previous_value) * ($stop - $previous_time)}]
    return [expr {$area / ($stop - $start)}]
}

# Least-squares y = gain * x + offset.
proc measure::fit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "a line fit needs two or more pairs"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set det [expr {$count * $sxx - $sx * $sx}]
    if {$det == 0} {
        error "a line fit needs two different x values"
    }
    set gain [expr {($count * $sxy - $sx * $sy) / $det}]
    set offset [expr {($sy - $gain * $sx) / $count}]
    return [list $gain $offset]
}

proc measure::step_time {step} {
    return [expr {$step * $table::period}]
}

proc measure::sample_times {idle steps} {
    set times {}
    for {set step 0} {$step < $steps} {incr step} {
        lappend times [expr {($idle + $step + 1) * $table::period - $table::sample_lead}]
    }
    return $times
}

# PATH

# Shape error of the summed bank outputs against the ideal staircase, gain and offset fitted.
proc measure::shape_error {plot symbols idle} {
    set stair [table::staircase $symbols]
    set steps [llength $stair]
    set times [sample_times $idle $steps]
    require_time $plot [lindex $times end] "the last of $steps samples"

    set sum {}
    foreach a [at $plot bank_a $times] b [at $plot bank_b $times] {
        lappend sum [expr {$a + $b}]
    }
    lassign [fit $stair $sum] gain offset
    if {$gain <= 0} {
        error [format "the fitted bank gain is %.4g V: the output has the wrong sign" $gain]
    }
    set square 0.0
    foreach s $stair v $sum {
        set square [expr {$square + ($v - $gain * $s - $offset) ** 2}]
    }
    set residual [expr {sqrt($square / $steps)}]
    return [dict create shape_error_db [expr {20 * log10($residual / (sqrt(5) * $gain))}] \
        bank_gain_v $gain bank_offset_mv [expr {$offset * 1e3}] samples $steps sums $sum]
}

proc measure::power {plot symbols idle} {
    set steps [table::pattern_steps $symbols]
    set start [step_time $idle]
    set stop [step_time [expr {$idle + $steps}]]
    require_time $plot $stop "the end of the pattern"
    return [expr {[mean $plot power $start $stop] * 1e3}]
}

# Largest line from 1200 to 1360 kHz at the smoothed output, against the +-3 plateau (3 G).
proc measure::clock_image {plot symbols idle gain} {
    variable filter_gain
    set steps [table::pattern_steps $symbols]
    set start [step_time $idle]
    set span [expr {$steps * $table::period}]
    require_time $plot [expr {$start + $span}] "the end of the pattern"

    set per_step 32
    set count [expr {$steps * $per_step}]
    set times {}
    for {set index 0} {$index < $count} {incr index} {
        lappend times [expr {$start + $index * $span / $count}]
    }
    set values [at $plot out $times]
    set pi [expr {acos(-1)}]
    set weights {}
    set total 0.0
    set mean 0.0
    foreach value $values {
        set mean [expr {$mean + $value / $count}]
    }
    for {set index 0} {$index < $count} {incr index} {
        set weight [expr {0.5 - 0.5 * cos(2 * $pi * $index / $count)}]
        lappend weights $weight
        set total [expr {$total + $weight}]
    }

    set worst 0.0
    set first [expr {int(ceil(1200e3 * $span))}]
    set last [expr {int(floor(1360e3 * $span))}]
    for {set bin $first} {$bin <= $last} {incr bin} {
        set re 0.0
        set im 0.0
        set omega [expr {2 * $pi * $bin / $count}]
        set index 0
        foreach value $values weight $weights {
            set phase [expr {$omega * $index}]
            set re [expr {$re + $weight * ($value - $mean) * cos($phase)}]
            set im [expr {$im - $weight * ($value - $mean) * sin($phase)}]
            incr index
        }
        set amplitude [expr {2 * hypot($re, $im) / $total}]
        if {$amplitude > $worst} {
            set worst $amplitude
        }
    }
    set plateau [expr {3 * $filter_gain * $gain}]
    if {$worst <= 0} {
        error "the output spectrum is empty from 1200 to 1360 kHz"
    }
    return [expr {20 * log10($worst / $plateau)}]
}

# QUIET LINE AND SINGLE PULSES

# Quiet windows in pattern steps: the steps of each 0 slot over which the ideal staircase
# stays at zero, that is the whole slot, or its second half after a pulse's fall.
proc measure::quiet_windows {symbols} {
    set symbols [table::check_symbols $symbols]
    set stair [table::staircase $symbols]
    set windows {}
    for {set index 0} {$index < [llength $symbols]} {incr index} {
        if {[lindex $symbols $index] != 0} {
            continue
        }
        set first ""
        set count 0
        for {set step [expr {$table::steps_per_symbol * $index}]} {$step < $table::steps_per_symbol * ($index + 1)} {incr step} {
            set before [expr {$step > 0 ? [lindex $stair [expr {$step - 1}]] : 0.0}]
            if {$before == 0 && [lindex $stair $step] == 0} {
                if {$first eq ""} {
                    set first $step
                }
                incr count
            }
        }
        if {$count > 0} {
            lappend windows [dict create slot $index first $first count $count]
        }
    }
    return $windows
}

# Shape error of the isolated pulses and the mean of the bank sum in every quiet window,
# both against one gain and offset fitted over the whole pattern.
proc measure::quiet {plot symbols idle} {
    set windows [quiet_windows $symbols]
    if {[llength $windows] == 0} {
        error "the symbol list holds no quiet slot"
    }
    set shape [shape_error $plot $symbols $idle]
    set gain [dict get $shape bank_gain_v]
    set offset [expr {[dict get $shape bank_offset_mv] / 1e3}]

    # residual over the pulse steps alone, against the same reference
    set square 0.0
    set count 0
    foreach s [table::staircase $symbols] v [dict get $shape sums] {
        if {$s != 0} {
            set square [expr {$square + ($v - $gain * $s - $offset) ** 2}]
            incr count
        }
    }
    set pulse_steps [expr {20 * log10(sqrt($square / $count) / (sqrt(5) * $gain))}]

    set plateau [expr {3 * $gain}]
    set offsets {}
    foreach window $windows {
        set start [step_time [expr {$idle + [dict get $window first]}]]
        set stop [step_time [expr {$idle + [dict get $window first] + [dict get $window count]}]]
        set sum [expr {[mean $plot bank_a $start $stop] + [mean $plot bank_b $start $stop]}]
        lappend offsets [expr {($sum - $offset) / $plateau * 100}]
    }
    set worst 0.0
    foreach value $offsets {
        set worst [expr {max($worst, abs($value))}]
    }
    return [dict create pulse_error_db [dict get $shape shape_error_db] quiet_offset_pct $worst \
        pulse_steps_error_db $pulse_steps bank_gain_v $gain bank_offset_mv [dict get $shape bank_offset_mv] \
        quiet_windows [llength $windows] quiet_offsets $offsets]
}

# LEVELS

# Plateaus at the smoothed output, fitted P = G L + O; worst error of G L, and G against 0.5 V.
proc measure::levels {plot symbols idle} {
    set found [table::plateaus $symbols]
    set wanted {}
    foreach bank {a b} {
        foreach level {-3 -1 1 3} {
            lappend wanted $bank$level
        }
    }
    set have {}
    foreach plateau $found {
        lappend have [dict get $plateau bank][dict get $plateau level]
    }
    foreach key $wanted {
        if {$key ni $have} {
            error "the symbol list puts no plateau of level [string range $key 1 end] on bank [string index $key 0]"
        }
    }
    set last [lindex $found end]
    require_time $plot [step_time [expr {$idle + [dict get $last first] + 4}]] "the end of the last of [llength $found] plateaus"

    set levels {}
    set means {}
    foreach plateau $found {
        set start [step_time [expr {$idle + [dict get $plateau first]}]]
        set stop [step_time [expr {$idle + [dict get $plateau first] + [dict get $plateau count]}]]
        lappend levels [dict get $plateau level]
        lappend means [mean $plot out $start $stop]
    }
    lassign [fit $levels $means] gain offset
    if {$gain <= 0} {
        error [format "the fitted plateau gain is %.4g V: the output has the wrong sign" $gain]
    }
    set worst 0.0
    set errors {}
    foreach level $levels value $means {
        set error [expr {abs($value - $gain * $level - $offset) / abs($gain * $level) * 100}]
        lappend errors $error
        if {$error > $worst} {
            set worst $error
        }
    }
    return [dict create plateau_error_pct $worst gain_error_pct [expr {abs($gain / 0.5 - 1) * 100}] \
        plateau_gain_v $gain plateau_offset_mv [expr {$offset * 1e3}] plateau_errors $errors plateau_count [llength $found]]
}

# Each bank's own differential offset, in reset (steps 26 to 30 of its reset) and in hold (fitted).
proc measure::bank_offsets {plot symbols idle} {
    set symbols [table::check_symbols $symbols]
    set result [dict create]
    foreach bank {a b} first {0 1} {
        set resets {}
        set levels {}
        set holds {}
        for {set index $first} {$index < [llength $symbols]} {incr index 2} {
            set start [expr {$idle + $table::steps_per_symbol * $index}]
            lappend resets [mean $plot bank_$bank [step_time [expr {$start - 6}]] [step_time [expr {$start - 1}]]]
            lappend levels [lindex $symbols $index]
            lappend holds [mean $plot bank_$bank [step_time [expr {$start + 12}]] [step_time [expr {$start + 16}]]]
        }
        set reset 0.0
        foreach value $resets {
            set reset [expr {$reset + $value / [llength $resets]}]
        }
        if {[llength [lsort -unique $levels]] > 1} {
            lassign [fit $levels $holds] gain hold
        } else {
            set hold nan
        }
        dict set result offset_reset_${bank}_mv [expr {$reset * 1e3}]
        dict set result offset_hold_${bank}_mv [expr {$hold * 1e3}]
    }
    return $result
}

# Held level of the first symbol against the next symbol of the same level on the same bank,
# in mV at the bank output; a first symbol that starts from an unsettled CMFB shows here.
proc measure::first_hold {plot symbols idle} {
    set symbols [table::check_symbols $symbols]
    set step $table::steps_per_symbol
    set level [lindex $symbols 0]
    for {set index 2} {$index < [llength $symbols]} {incr index 2} {
        if {[lindex $symbols $index] == $level} {
            break
        }
    }
    if {$index >= [llength $symbols]} {
        error "the symbol list repeats the first symbol's level nowhere else on bank a"
    }
    set holds {}
    foreach symbol [list 0 $index] {
        set start [expr {$idle + $step * $symbol}]
        require_time $plot [step_time [expr {$start + 16}]] "the hold of symbol $symbol"
        lappend holds [mean $plot bank_a [step_time [expr {$start + 12}]] [step_time [expr {$start + 16}]]]
    }
    return [expr {([lindex $holds 0] - [lindex $holds 1]) * 1e3}]
}

# SETTLING

# One bank's own staircase in symbol units: bank a takes the even symbols, bank b the odd ones.
proc measure::bank_staircase {symbols bank} {
    set symbols [table::check_symbols $symbols]
    set total [table::pattern_steps $symbols]
    set stair [lrepeat $total 0.0]
    set first [expr {$bank eq "b" ? 1 : 0}]
    for {set index $first} {$index < [llength $symbols]} {incr index 2} {
        set step [expr {$table::steps_per_symbol * $index}]
        foreach share [table::staircase [list [lindex $symbols $index]]] {
            if {$step >= $total} {
                break
            }
            lset stair $step [expr {[lindex $stair $step] + $share}]
            incr step
        }
    }
    return $stair
}

# Worst residual of each bank at its samples, gain and offset fitted, on the steps where
# its own staircase moves and on those where it holds, in uV.
proc measure::step_residuals {plot symbols idle} {
    set steps [table::pattern_steps $symbols]
    set times [sample_times $idle $steps]
    require_time $plot [lindex $times end] "the last of $steps samples"

    set result [dict create]
    foreach bank {a b} {
        set stair [bank_staircase $symbols $bank]
        if {[llength [lsort -unique -real $stair]] < 2} {
            error "the symbol list gives bank $bank no symbol"
        }
        set values [at $plot bank_$bank $times]
        lassign [fit $stair $values] gain offset
        if {$gain <= 0} {
            error [format "the fitted gain of bank %s is %.4g V: the output has the wrong sign" $bank $gain]
        }
        set moving 0.0
        set holding 0.0
        set previous 0.0
        foreach s $stair v $values {
            set residual [expr {abs($v - $gain * $s - $offset)}]
            if {$s != $previous} {
                set moving [expr {max($moving, $residual)}]
            } else {
                set holding [expr {max($holding, $residual)}]
            }
            set previous $s
        }
        dict set result moving_${bank}_uv [expr {$moving * 1e6}]
        dict set result hold_${bank}_uv [expr {$holding * 1e6}]
        dict set result gain_${bank}_v $gain
    }
    return $result
}

# STARTUP

# True when value lies further from design than the tolerance, a fraction of design.
proc measure::off_design {value design tolerance} {
    return [expr {abs($value - $design) > $tolerance * abs($design)}]
}

# Time after the ramp until every output stays within 1% of its final value. An output that
# ends off its design value by more than the tolerance has not started in the run, so the
# whole span after the ramp is its figure, a bound below the true start-up time.
proc measure::settle {plot names ramp_end design tolerance} {
    set times [raw::vector $plot time]
    require_time $plot [expr {$ramp_end + 10e-6}] "10 us after the ramp"
    set worst 0.0
    foreach name $names {
        set values [raw::vector $plot $name]
        set final [lindex $values end]
        if {[off_design $final $design $tolerance]} {
            set worst [expr {max($worst, ([lindex $times end] - $ramp_end) * 1e6)}]
            continue
        }
        # the first point from which the output stays inside the band
        set inside [lindex $times 0]
        set outside 0
        foreach time $times value $values {
            if {abs($value - $final) > 0.01 * abs($final)} {
                set outside 1
            } elseif {$outside} {
                set inside $time
                set outside 0
            }
        }
        set settle [expr {max(0.0, $inside - $ramp_end) * 1e6}]
        if {$settle > $worst} {
            set worst $settle
        }
    }
    return $worst
}

# WAKE

# A vector by its own name, or as ngspice writes a current or voltage vector, i(name) or v(name).
proc measure::vector_name {plot name} {
    set names [dict get $plot names]
    foreach candidate [list $name i($name) v($name)] {
        if {$candidate in $names} {
            return $candidate
        }
    }
    error "the raw file holds no vector $name"
}

# Times at which a vector crosses its level, rising or falling, linearly interpolated.
proc measure::crossings {plot name level direction} {
    set times [raw::vector $plot time]
    set values [raw::vector $plot [vector_name $plot $name]]
    set found {}
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne ""} {
            set rising [expr {$previous_value < $level && $value >= $level}]
            set falling [expr {$previous_value > $level && $value <= $level}]
            if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
                lappend found [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# pd's first fall and the next rise, at half its starting level. The run must start in power-down.
proc measure::pd_edges {plot} {
    set start [lindex [raw::vector $plot [vector_name $plot pd]] 0]
    if {$start <= 0} {
        error "pd starts at [format %.4g $start] V: the run does not start in power-down"
    }
    set falls [crossings $plot pd [expr {$start / 2}] fall]
    if {[llength $falls] == 0} {
        error "pd never falls"
    }
    set wake [lindex $falls 0]
    set rises [crossings $plot pd [expr {$start / 2}] rise]
    set off ""
    foreach rise $rises {
        if {$rise > $wake} {
            set off $rise
            break
        }
    }
    return [list $wake $off]
}

# Supply current averaged over [start, stop], every source counted by its size, uA.
proc measure::off_current {plot start stop sources prefix} {
    if {$start < [lindex [raw::vector $plot time] 0]} {
        error [format "no power-down window from %.4g us" [expr {$start * 1e6}]]
    }
    set result [dict create]
    set total 0.0
    foreach source $sources {
        set current [mean $plot [vector_name $plot $source] $start $stop]
        dict set result ${prefix}_${source}_ua [expr {$current * 1e6}]
        set total [expr {$total + abs($current)}]
    }
    dict set result ${prefix}_ua [expr {$total * 1e6}]
    return $result
}

# Sample times over steps 26 to 30 of a bank's reset after its first symbol: the state of the
# idle steps, in normal operation after the wake.
proc measure::reset_samples {symbols idle bank} {
    set symbols [table::check_symbols $symbols]
    for {set index [expr {$bank eq "b" ? 1 : 0}]} {$index < [llength $symbols]} {incr index 2} {
        if {[lindex $symbols $index] != 0} {
            set start [expr {$idle + $table::steps_per_symbol * $index}]
            set samples {}
            for {set step [expr {$start + 26}]} {$step <= $start + 30} {incr step} {
                lappend samples [expr {[step_time [expr {$step + 1}]] - $table::sample_lead}]
            }
            return $samples
        }
    }
    error "the symbol list gives bank $bank no symbol"
}

proc measure::sample_mean {plot name times} {
    set sum 0.0
    foreach value [at $plot [vector_name $plot $name] $times] {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $times]}]
}

# Levels in normal operation: each OTA's output common mode and bias current in its own bank's
# reset after the first symbol, the op-amp's over both banks' resets.
proc measure::normal_levels {plot symbols idle} {
    set bank_a [reset_samples $symbols $idle a]
    set bank_b [reset_samples $symbols $idle b]
    require_time $plot [lindex [lsort -real [concat $bank_a $bank_b]] end] "the resets after the first symbols"
    return [dict create \
        ib_ota_a [sample_mean $plot ib_ota_a $bank_a] ib_ota_b [sample_mean $plot ib_ota_b $bank_b] \
        ib_opamp [sample_mean $plot ib_opamp [concat $bank_a $bank_b]] \
        cm_ota_a [sample_mean $plot cm_ota_a $bank_a] cm_ota_b [sample_mean $plot cm_ota_b $bank_b] \
        cm_opamp [sample_mean $plot cm_opamp [concat $bank_a $bank_b]]]
}

# Time from start until each bias current stays within 1% and each output common mode within
# 1 mV of its level in normal operation, up to the last idle sample before the first reset
# opens. Currents are read at every time point, common modes at the step samples, because the
# CMFB phases step them every half step. A signal still outside its band at the last idle
# sample reads as the whole span from start to that sample.
proc measure::wake_time {plot start idle references currents modes} {
    set final_time [expr {[step_time [expr {$idle - 1}]] - $table::sample_lead}]
    if {$start >= $final_time} {
        error [format "the wake starts at %.4g us, after the last idle sample at %.4g us" [expr {$start * 1e6}] [expr {$final_time * 1e6}]]
    }
    require_time $plot $final_time "the last idle sample"
    set span [expr {($final_time - $start) * 1e6}]
    set result [dict create wake_span_us $span]
    set worst 0.0

    set times [raw::vector $plot time]
    foreach name $currents {
        set values [raw::vector $plot [vector_name $plot $name]]
        set reference [dict get $references $name]
        set inside $start
        foreach time $times value $values {
            if {$time <= $start} {
                continue
            }
            if {$time > $final_time} {
                break
            }
            if {abs($value - $reference) > 0.01 * abs($reference)} {
                set inside $time
            }
        }
        set last [lindex [at $plot [vector_name $plot $name] [list $final_time]] 0]
        if {abs($last - $reference) > 0.01 * abs($reference)} {
            set settle $span
        } else {
            set settle [expr {($inside - $start) * 1e6}]
        }
        dict set result wake_${name}_us $settle
        set worst [expr {max($worst, $settle)}]
    }

    set samples {}
    for {set step 0} {[step_time [expr {$step + 1}]] - $table::sample_lead <= $final_time + 1e-12} {incr step} {
        set time [expr {[step_time [expr {$step + 1}]] - $table::sample_lead}]
        if {$time > $start} {
            lappend samples $time
        }
    }
    foreach name $modes {
        set values [at $plot [vector_name $plot $name] $samples]
        set reference [dict get $references $name]
        set outside -1
        foreach value $values index [table::Indices $values] {
            if {abs($value - $reference) > 1e-3} {
                set outside $index
            }
        }
        # the band is entered at the sample after the last one outside it
        if {$outside == [llength $samples] - 1} {
            set settle $span
        } elseif {$outside < 0} {
            set settle 0.0
        } else {
            set settle [expr {([lindex $samples [expr {$outside + 1}]] - $start) * 1e6}]
        }
        dict set result wake_${name}_us $settle
        dict set result normal_${name}_mv [expr {$reference * 1e3}]
        dict set result idle_${name}_mv [expr {[lindex $values end] * 1e3}]
        set worst [expr {max($worst, $settle)}]
    }
    dict set result wake_us $worst
    return $result
}

# Time from the clamp's release to the first reset opening, us; negative when the clamp still
# holds as the reset opens. The clamp is released below half its highest level before that.
proc measure::clamp_lead {plot idle} {
    set reset_open [expr {[step_time [expr {$idle - 1}]] + $table::edge_delay}]
    require_time $plot $reset_open "the first reset opening"
    set name [vector_name $plot clamp]
    set times [raw::vector $plot time]
    set values [raw::vector $plot $name]
    set high 0.0
    foreach time $times value $values {
        if {$time > $reset_open} {
            break
        }
        set high [expr {max($high, $value)}]
    }
    if {$high <= 0} {
        error "the clamp never rises before the first reset opens"
    }
    set level [expr {$high / 2}]
    set falls [crossings $plot clamp $level fall]
    set at_open [lindex [at $plot $name [list $reset_open]] 0]
    if {$at_open < $level} {
        set release ""
        foreach time $falls {
            if {$time <= $reset_open} {
                set release $time
            }
        }
        if {$release eq ""} {
            set release [lindex $times 0]
        }
    } else {
        set release [lindex $times end]
        foreach time $falls {
            if {$time > $reset_open} {
                set release $time
                break
            }
        }
    }
    return [expr {($reset_open - $release) * 1e6}]
}

# Largest differential output after pd rises against the interrupted pulse's own peak,
# which is the largest output of the symbol's sign from that symbol's start to pd rising.
# The pulse is the last symbol started before pd rises, if its 24 steps are not over.
# Outputs that do not end within 1 mV of vcm give no figure.
proc measure::pd_glitch {plot symbols idle off} {
    set symbols [table::check_symbols $symbols]
    set elapsed [expr {$off / $table::period - $idle}]
    set index [expr {min(int(floor($elapsed / $table::steps_per_symbol)), [llength $symbols] - 1)}]
    if {$elapsed < 0 || $elapsed >= $table::steps_per_symbol * $index + 24} {
        error [format "pd rises at %.4g us, in no symbol of the pattern" [expr {$off * 1e6}]]
    }
    set sign [expr {[lindex $symbols $index] > 0 ? 1 : -1}]
    set start [step_time [expr {$idle + $table::steps_per_symbol * $index}]]
    set times [raw::vector $plot time]
    set values [raw::vector $plot [vector_name $plot out]]
    set stop [lindex $times end]
    if {$stop < $off + 2e-6} {
        error [format "the run stops at %.4g us, less than 2 us after pd rises" [expr {$stop * 1e6}]]
    }
    set peak 0.0
    set after 0.0
    foreach time $times value $values {
        if {$time >= $start && $time <= $off} {
            set peak [expr {max($peak, $sign * $value)}]
        } elseif {$time > $off} {
            set after [expr {max($after, abs($value))}]
        }
    }
    if {$peak <= 0} {
        error "symbol $index never leaves vcm with its own sign before pd rises"
    }
    set tail [expr {$stop - 0.5e-6}]
    set end_diff [mean $plot [vector_name $plot out] $tail $stop]
    set end_mode [mean $plot [vector_name $plot cm_opamp] $tail $stop]
    if {abs($end_diff) > 1e-3 || abs($end_mode) > 1e-3} {
        error [format "after power-down the outputs end %.4g mV apart and %.4g mV from vcm" \
            [expr {$end_diff * 1e3}] [expr {$end_mode * 1e3}]]
    }
    return [dict create glitch_ratio [expr {$after / $peak}] pulse_peak_v [expr {$sign * $peak}] \
        end_diff_mv [expr {$end_diff * 1e3}] end_cm_mv [expr {$end_mode * 1e3}]]
}

# First symbol's held level on bank a against the next symbol of the same level there, % of it.
proc measure::first_symbol {plot symbols idle} {
    set symbols [table::check_symbols $symbols]
    set step $table::steps_per_symbol
    set change [first_hold $plot $symbols $idle]
    for {set index 2} {[lindex $symbols $index] != [lindex $symbols 0]} {incr index 2} {}
    set start [expr {$idle + $step * $index}]
    set later [mean $plot bank_a [step_time [expr {$start + 12}]] [step_time [expr {$start + 16}]]]
    if {$later == 0} {
        error "bank a holds nothing in symbol $index"
    }
    return [expr {abs($change * 1e-3 / $later) * 100}]
}

# First symbol's held level on bank a against its ideal plateau, % of the ideal.
proc measure::first_level {plot symbols idle} {
    variable bank_plateau_3
    set symbols [table::check_symbols $symbols]
    set level [lindex $symbols 0]
    if {$level == 0} {
        error "the first slot holds no symbol"
    }
    require_time $plot [step_time [expr {$idle + 16}]] "the hold of symbol 0"
    set held [mean $plot bank_a [step_time [expr {$idle + 12}]] [step_time [expr {$idle + 16}]]]
    set ideal [expr {$level / 3.0 * $bank_plateau_3}]
    return [expr {abs($held - $ideal) / abs($ideal) * 100}]
}

# Figures of a wake that starts at start: from pd falling, or from the end of a supply ramp.
# A bias that never comes up leaves every signal steady, so its settling would read as a short
# wake. If a bias output is off its design value in normal operation, the IP has not woken:
# the span from start to the first reset opening is printed as the wake time, a bound below
# the true one, and nothing that needs the wake is measured.
proc measure::wake_figures {plot symbols idle start} {
    variable bias_current
    variable bias_spread
    set references [normal_levels $plot $symbols $idle]
    foreach name {ib_ota_a ib_ota_b ib_opamp} {
        set value [dict get $references $name]
        if {[off_design $value $bias_current $bias_spread]} {
            set reset_open [expr {[step_time [expr {$idle - 1}]] + $table::edge_delay}]
            return [dict create wake_us [expr {($reset_open - $start) * 1e6}] bias_off_ua [expr {$value * 1e6}]]
        }
    }
    set figures [wake_time $plot $start $idle $references {ib_ota_a ib_ota_b ib_opamp} {cm_ota_a cm_ota_b cm_opamp}]
    dict set figures first_symbol_pct [first_symbol $plot $symbols $idle]
    dict set figures first_level_pct [first_level $plot $symbols $idle]
    dict set figures first_hold_change_mv [first_hold $plot $symbols $idle]
    dict set figures clamp_lead_us [clamp_lead $plot $idle]
    return $figures
}

# Power-down current after the operating point (the last 1 us before pd falls) and after pd
# rises from operation (the run's last 1 us, at least 3 us after pd rises); the larger counts.
proc measure::wake {plot symbols idle} {
    lassign [pd_edges $plot] wake off
    if {$off eq ""} {
        error "pd never rises again after the wake"
    }
    set stop [lindex [raw::vector $plot time] end]
    if {$stop < $off + 3e-6} {
        error [format "the run stops %.4g us after pd rises, before 3 us of power-down" [expr {($stop - $off) * 1e6}]]
    }
    set sources {i_vdd i_vddd i_refp i_refn i_vcm}
    set figures [off_current $plot [expr {$wake - 1e-6}] $wake $sources off_start]
    set figures [dict merge $figures [off_current $plot [expr {$stop - 1e-6}] $stop $sources off_entry]]
    dict set figures off_current_ua [expr {max([dict get $figures off_start_ua], [dict get $figures off_entry_ua])}]

    set figures [dict merge $figures [wake_figures $plot $symbols $idle $wake]]
    if {[dict exists $figures first_symbol_pct]} {
        set figures [dict merge $figures [pd_glitch $plot $symbols $idle $off]]
    }
    dict set figures wake_at_us [expr {$wake * 1e6}]
    dict set figures pd_at_us [expr {$off * 1e6}]
    return $figures
}

# BANK GROUP WALK

# Step of each group at bank a against the mean unit step, in percent, from the group walk of
# table::group_walk. Groups 0 to 7 move one unit and groups 8 to 15 two.
proc measure::group_steps {plot idle} {
    set times [sample_times $idle 17]
    require_time $plot [lindex $times end] "the sample of group 15"
    set held [at $plot bank_a $times]
    set unit [expr {([lindex $held end] - [lindex $held 0]) / 24.0}]
    if {$unit <= 0} {
        error [format "the bank moves %.4g mV over the walk: it must rise" [expr {24 * $unit * 1e3}]]
    }
    set worst 0.0
    set worst_group ""
    for {set group 0} {$group < 16} {incr group} {
        set weight [expr {$group < 8 ? 1 : 2}]
        set step [expr {([lindex $held [expr {$group + 1}]] - [lindex $held $group]) / $weight}]
        set error [expr {100.0 * abs($step / $unit - 1.0)}]
        if {$worst_group eq "" || $error > $worst} {
            set worst $error
            set worst_group $group
        }
    }
    return [dict create group_step_error_pct $worst worst_group $worst_group unit_step_mv [expr {$unit * 1e3}]]
}

# NOISE

# Output-referred kT/C of both banks and both sides, at the smoothed output, volts squared.
# A unit's bottom plate adds kT Cu for every move; a hold of a +-3 symbol holds 24 of them.
# Each reset release freezes kT (Cf + 24 Cu + Cp) until the next reset.
proc measure::ktc_variance {cu cf cp temp {with_reset 1}} {
    variable boltzmann
    variable filter_gain
    set kt [expr {$boltzmann * ($temp + 273.15)}]
    set charge [expr {24 * $cu}]
    if {$with_reset} {
        set charge [expr {$charge + $cf + 24 * $cu + $cp}]
    }
    return [expr {$filter_gain ** 2 * 2 * 2 * $kt * $charge / ($cf ** 2)}]
}

proc measure::snr {output_noise cu cf cp temp} {
    variable plateau_3
    foreach {name value} [list output_noise $output_noise cu $cu cf $cf cp $cp] {
        if {![string is double -strict $value] || $value < 0 || $value != $value} {
            error "snr needs a real, non-negative $name (got '$value')"
        }
    }
    if {$cf <= 0} {
        error "snr needs a positive feedback capacitance"
    }
    set signal [expr {sqrt(5) / 3 * $plateau_3}]
    set ktc [ktc_variance $cu $cf $cp $temp]
    set total [expr {$output_noise ** 2 + $ktc}]
    return [dict create snr_db [expr {20 * log10($signal / sqrt($total))}] \
        ktc_uv [expr {sqrt($ktc) * 1e6}] \
        ktc_no_reset_uv [expr {sqrt([ktc_variance $cu $cf $cp $temp 0]) * 1e6}] \
        onoise_uv [expr {$output_noise * 1e6}]]
}

# SUPPLY ORDER

# Time over the whole run during which a vector is above its level, crossings linearly interpolated.
proc measure::time_above {plot name level} {
    set times [raw::vector $plot time]
    set values [raw::vector $plot [vector_name $plot $name]]
    set total 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $previous_time} {
            set high_before [expr {$previous_value > $level}]
            set high_now [expr {$value > $level}]
            if {$high_before && $high_now} {
                set total [expr {$total + $time - $previous_time}]
            } elseif {$high_before || $high_now} {
                set crossing [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
                set total [expr {$total + ($high_now ? $time - $crossing : $crossing - $previous_time)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $total
}

# Switch overlap over the whole run (overlap_gate is the worst unit's gate drive beyond vcm),
# the supply current over the last 1 us before vddd starts to rise, and the level of vddd at which
# vddd_off falls through half its peak. vddd must stay at 0 for 2 us after vdd is within 1% of
# its final value, and end the run settled for 0.5 us.
proc measure::supply_order {plot sources} {
    set times [raw::vector $plot time]
    set supply [raw::vector $plot [vector_name $plot supply]]
    set logic [raw::vector $plot [vector_name $plot logic]]
    set supply_final [lindex $supply end]
    set logic_final [lindex $logic end]
    if {$supply_final < 1.0 || $logic_final < 0.5} {
        error [format "the run ends with vdd at %.4g V and vddd at %.4g V: a supply never came up" $supply_final $logic_final]
    }
    set arrival ""
    foreach time $times value $logic {
        if {$value > 0.01} {
            set arrival $time
            break
        }
    }
    set settled ""
    foreach time $times value $supply {
        if {abs($value - $supply_final) > 0.01 * $supply_final} {
            set settled ""
        } elseif {$settled eq ""} {
            set settled $time
        }
    }
    if {$settled eq "" || $arrival eq "" || $arrival < $settled + 2e-6} {
        error "vddd does not stay absent for 2 us after vdd has settled"
    }
    set end_time [lindex $times end]
    foreach time $times value $logic {
        if {$time >= $end_time - 0.5e-6 && abs($value - $logic_final) > 0.01 * $logic_final} {
            error [format "vddd is still moving %.3g us before the run ends at %.4g us" [expr {($end_time - $time) * 1e6}] [expr {$end_time * 1e6}]]
        }
    }
    set held [raw::vector $plot [vector_name $plot vddd_off]]
    set releases [crossings $plot vddd_off [expr {[tcl::mathfunc::max {*}$held] / 2}] fall]
    if {[llength $releases] == 0 || [lindex $releases end] < $arrival} {
        error "vddd_off does not fall once vddd arrives"
    }
    set release [lindex $releases end]
    set start [expr {$arrival - 1e-6}]
    set gate [raw::vector $plot [vector_name $plot overlap_gate]]
    set peak [tcl::mathfunc::max {*}$gate]
    set result [dict create overlap_ns [expr {[time_above $plot overlap_gate 0.0] * 1e9}] overlap_peak_v $peak \
        release_vddd_v [lindex [at $plot [vector_name $plot logic] [list $release]] 0]]
    set absent [off_current $plot $start $arrival $sources absent]
    dict set result current_ua [dict get $absent absent_ua]
    return [dict merge $result $absent]
}

# COMMAND LINE

# A SPICE number such as 1u or 2.5meg, in plain units.
proc measure::spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} $text -> mantissa scale]} {
        error "'$text' is not a number"
    }
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set factor [expr {$scale eq "" ? 1.0 : [dict get $scales [string tolower $scale]]}]
    return [expr {$mantissa * $factor}]
}

proc measure::print {figures} {
    dict for {name value} $figures {
        if {[llength $value] == 1 && [string is double -strict $value]} {
            puts [format "%s = %.6g" $name $value]
        }
    }
}

proc measure::main {arguments} {
    lassign $arguments bench path
    if {$bench in {path levels quiet}} {
        set plot [transient [raw::read $path]]
        set symbols [table::pattern $bench]
        set idle $table::idle_steps
    }
    switch -- $bench {
        path {
            set options [dict merge [list -idle $idle] [lrange $arguments 2 end]]
            if {[llength [lrange $arguments 2 end]] % 2 || [dict keys $options] ne {-idle}
                || ![string is integer -strict [dict get $options -idle]]} {
                error "usage: measure.tcl path RAWFILE ?-idle STEPS?"
            }
            set idle [dict get $options -idle]
            set shape [shape_error $plot $symbols $idle]
            set figures [dict create shape_error_db [dict get $shape shape_error_db] \
                bank_gain_v [dict get $shape bank_gain_v] bank_offset_mv [dict get $shape bank_offset_mv]]
            dict set figures power_mw [power $plot $symbols $idle]
            dict set figures clock_image_db [clock_image $plot $symbols $idle [dict get $shape bank_gain_v]]
            dict set figures first_hold_change_mv [first_hold $plot $symbols $idle]
            print $figures
        }
        quiet {
            set result [quiet $plot $symbols $idle]
            dict set result power_mw [power $plot $symbols $idle]
            print $result
            puts "quiet slot offsets, %: [join [lmap value [dict get $result quiet_offsets] {format %+.5f $value}] { }]"
        }
        levels {
            set result [levels $plot $symbols $idle]
            print $result
            puts "plateau errors, %: [join [lmap value [dict get $result plateau_errors] {format %.4f $value}] { }]"
            print [bank_offsets $plot $symbols $idle]
        }
        startup {
            lassign $arguments - path ramp_end design tolerance
            set options [dict merge {-after 0} [lrange $arguments 5 end]]
            if {[llength [lrange $arguments 5 end]] % 2 || [dict keys $options] ne {-after}} {
                error "usage: measure.tcl startup RAWFILE RAMP_END DESIGN TOLERANCE ?-after SECONDS?"
            }
            set ramp_end [expr {[spice_number $ramp_end] + [spice_number [dict get $options -after]]}]
            set plot [transient [raw::read $path]]
            set names [lrange [dict get $plot names] 1 end]
            print [dict create settle_us [settle $plot $names $ramp_end $design $tolerance]]
        }
        settle {
            set plot [transient [raw::read $path]]
            set symbols [table::pattern settling]
            set idle $table::idle_steps
            set figures [step_residuals $plot $symbols $idle]
            dict set figures shape_error_db [dict get [shape_error $plot $symbols $idle] shape_error_db]
            print $figures
        }
        wake {
            set options [dict merge [list -idle $table::idle_steps] [lrange $arguments 2 end]]
            if {[llength [lrange $arguments 2 end]] % 2 || [dict keys $options] ne {-idle}
                || ![string is integer -strict [dict get $options -idle]]} {
                error "usage: measure.tcl wake RAWFILE ?-idle STEPS?"
            }
            set plot [transient [raw::read $path]]
            print [wake $plot [table::pattern wake] [dict get $options -idle]]
        }
        powerup {
            set options [dict create {*}[lrange $arguments 2 end]]
            if {[llength [lrange $arguments 2 end]] != 4 || [lsort [dict keys $options]] ne {-idle -start}
                || ![string is integer -strict [dict get $options -idle]]} {
                error "usage: measure.tcl powerup RAWFILE -idle STEPS -start SECONDS"
            }
            set plot [transient [raw::read $path]]
            set start [spice_number [dict get $options -start]]
            set figures [wake_figures $plot [table::pattern powerup] [dict get $options -idle] $start]
            dict set figures ramp_end_us [expr {$start * 1e6}]
            print $figures
        }
        supply_order {
            if {[llength $arguments] != 2} {
                error "usage: measure.tcl supply_order RAWFILE"
            }
            set plot [transient [raw::read $path]]
            print [supply_order $plot {i_vdd i_refp i_refn i_vcm}]
        }
        groups {
            print [group_steps [transient [raw::read $path]] $table::idle_steps]
        }
        noise {
            lassign $arguments - path
            set plot [lindex [raw::read $path] end]
            set values {}
            foreach name {onoise_total cu cf cp temp_c} {
                lappend values [lindex [raw::vector $plot $name] 0]
            }
            print [snr {*}$values]
        }
        default {
            error "usage: measure.tcl path|levels|quiet|settle|noise|supply_order|groups RAWFILE, wake RAWFILE ?-idle STEPS?, powerup RAWFILE -idle STEPS -start SECONDS, or startup RAWFILE RAMP_END DESIGN TOLERANCE ?-after SECONDS?"
        }
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq "measure.tcl"} {
    if {[catch {measure::main $::argv} message]} {
        puts stderr "measure.tcl: $message"
        exit 1
    }
}

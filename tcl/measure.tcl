package provide ashfir::measure 1.0

source [file join [file dirname [info script]] raw.tcl]
source [file join [file dirname [info script]] table.tcl]

namespace eval measure {
    variable boltzmann 1.380649e-23
    variable filter_gain 1.25
    variable plateau_3 1.5              ;# ideal +-3 plateau at outp - outn, volts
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
        bank_gain_v $gain bank_offset_mv [expr {$offset * 1e3}] samples $steps]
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

# Time after the ramp until every output stays within 1% of its final value.
# An output whose final value is off its design value by more than the tolerance fails.
proc measure::settle {plot names ramp_end design tolerance} {
    set times [raw::vector $plot time]
    require_time $plot [expr {$ramp_end + 10e-6}] "10 us after the ramp"
    set worst 0.0
    foreach name $names {
        set values [raw::vector $plot $name]
        set final [lindex $values end]
        if {abs($final - $design) > $tolerance * abs($design)} {
            error [format "bias output %s ends at %.4g, not within %.0f%% of its design value %.4g" \
                $name $final [expr {$tolerance * 100}] $design]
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
    if {$bench in {path levels}} {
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
        levels {
            set result [levels $plot $symbols $idle]
            print $result
            puts "plateau errors, %: [join [lmap value [dict get $result plateau_errors] {format %.4f $value}] { }]"
            print [bank_offsets $plot $symbols $idle]
        }
        startup {
            lassign $arguments - path ramp_end design tolerance
            set ramp_end [spice_number $ramp_end]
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
            error "usage: measure.tcl path|levels|settle|noise RAWFILE, or startup RAWFILE RAMP_END DESIGN TOLERANCE"
        }
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq "measure.tcl"} {
    if {[catch {measure::main $::argv} message]} {
        puts stderr "measure.tcl: $message"
        exit 1
    }
}

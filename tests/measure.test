package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]
source [file join $here cases rawfile.tcl]

set scratch [makeDirectory measure_cases]
set period $table::period
set idle $table::idle_steps

# CASE BUILDERS

# Per-step values over the whole run: idle steps at 0, then the pattern, then one spare step.
proc run_steps {pattern_values idle} {
    return [concat [lrepeat $idle 0.0] $pattern_values [list [lindex $pattern_values end]]]
}

# The path pattern's staircase with an error orthogonal to it and to a constant.
proc orthogonal_error {stair size} {
    set alternating {}
    set index 0
    foreach s $stair {
        lappend alternating [expr {$index % 2 ? -1.0 : 1.0}]
        incr index
    }
    set mean [expr {[tcl::mathop::+ {*}$alternating] / [llength $alternating]}]
    set along 0.0
    set norm 0.0
    foreach c $alternating s $stair {
        set along [expr {$along + ($c - $mean) * $s}]
        set norm [expr {$norm + $s * $s}]
    }
    set error {}
    foreach c $alternating s $stair {
        lappend error [expr {$size * ($c - $mean - $along / $norm * $s)}]
    }
    return $error
}

proc rms {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

proc path_case {name gain offset error {shift 0}} {
    global scratch period idle
    set stair [table::staircase [table::pattern path]]
    set sum {}
    foreach s $stair e $error {
        lappend sum [expr {$gain * $s + $offset + $e}]
    }
    set values [run_steps $sum $idle]
    if {$shift} {
        set values [concat [list 0.0] [lrange $values 0 end-1]]
    }
    lassign [rawfile::steps $values $period] times levels
    set halves [lmap value $levels {expr {$value / 2}}]
    set power [lmap value $levels {expr {4.0e-3}}]
    set out [lmap value $levels {expr {1.25 * $value}}]
    set path [file join $scratch $name.raw]
    rawfile::write $path "Transient Analysis" {time bank_a bank_b out power} [list $times $halves $halves $out $power]
    return $path
}

# Plateau means at the smoothed output for the levels pattern, with per-symbol extra error.
proc levels_case {name gain offset extra {stop_steps ""}} {
    global scratch period idle
    set symbols [table::pattern levels]
    set steps [table::pattern_steps $symbols]
    set out [lrepeat $steps 0.0]
    set index 0
    foreach symbol $symbols {
        set value [expr {$gain * $symbol + $offset + [expr {[dict exists $extra $index] ? [dict get $extra $index] : 0.0}]}]
        for {set local 0} {$local < 16} {incr local} {
            lset out [expr {16 * $index + $local}] $value
        }
        incr index
    }
    set values [run_steps $out $idle]
    if {$stop_steps ne ""} {
        set values [lrange $values 0 [expr {$stop_steps - 1}]]
    }
    lassign [rawfile::steps $values $period] times levels
    set path [file join $scratch $name.raw]
    rawfile::write $path "Transient Analysis" {time out bank_a bank_b} [list $times $levels $levels $levels]
    return $path
}

proc figure {path bench} {
    set plot [measure::transient [raw::read $path]]
    set symbols [table::pattern $bench]
    if {$bench eq "path"} {
        return [measure::shape_error $plot $symbols $::idle]
    }
    return [measure::levels $plot $symbols $::idle]
}

# SHAPE ERROR

test shape-known-trapezoid {a known residual gives its own shape error} -body {
    set stair [table::staircase [table::pattern path]]
    set error [orthogonal_error $stair 0.4e-3]
    set expected [expr {20 * log10([rms $error] / (sqrt(5) * 0.4))}]
    set result [figure [path_case known 0.4 0.003 $error] path]
    list [expr {abs([dict get $result shape_error_db] - $expected) < 0.01}] \
        [format %.4f [dict get $result bank_gain_v]] [format %.3f [dict get $result bank_offset_mv]] \
        [dict get $result samples]
} -result {1 0.4000 3.000 264}

test shape-gain-doubled {twice the gain with the same residual reads 6 dB better} -body {
    set stair [table::staircase [table::pattern path]]
    set error [orthogonal_error $stair 0.4e-3]
    set single [dict get [figure [path_case single 0.4 0 $error] path] shape_error_db]
    set double [dict get [figure [path_case double 0.8 0 $error] path] shape_error_db]
    format %.2f [expr {$single - $double}]
} -result 6.02

test shape-swapped-sign {a bank sum of the wrong sign fails with no figure} -body {
    set stair [table::staircase [table::pattern path]]
    figure [path_case swapped -0.4 0 [lrepeat [llength $stair] 0.0]] path
} -returnCodes error -match glob -result {*wrong sign*}

test shape-swapped-edge {a staircase one step late reads far worse than -60 dB} -body {
    set stair [table::staircase [table::pattern path]]
    set result [figure [path_case late 0.4 0 [lrepeat [llength $stair] 0.0] 1] path]
    expr {[dict get $result shape_error_db] > -20}
} -result 1

test shape-truncated {a run that stops before the last sample fails} -body {
    global scratch period idle
    set stair [table::staircase [table::pattern path]]
    set values [lrange [run_steps $stair $idle] 0 200]
    lassign [rawfile::steps $values $period] times levels
    set path [file join $scratch truncated.raw]
    rawfile::write $path "Transient Analysis" {time bank_a bank_b out power} [list $times $levels $levels $levels $levels]
    figure $path path
} -returnCodes error -match glob -result {the run stops at *before the last of 264 samples*}

test shape-missing-file {a missing raw file fails} -body {
    figure [file join $scratch nothing.raw] path
} -returnCodes error -match glob -result {*missing*}

test shape-garbled-file {a garbled raw file fails} -body {
    figure [file join $::here cases garbled_header.txt] path
} -returnCodes error -match glob -result {raw file *garbled*}

test shape-cut-data {a raw file whose data is cut short fails} -body {
    set source [path_case whole 0.4 0 [lrepeat 264 0.0]]
    set channel [open $source rb]
    set bytes [read $channel]
    close $channel
    set path [file join $scratch cut.raw]
    set channel [open $path wb]
    puts -nonewline $channel [string range $bytes 0 end-1000]
    close $channel
    figure $path path
} -returnCodes error -match glob -result {*cut short*}

test power-mean {power is the pattern's mean, in mW} -body {
    set path [path_case power 0.4 0 [lrepeat 264 0.0]]
    set plot [measure::transient [raw::read $path]]
    format %.4f [measure::power $plot [table::pattern path] $idle]
} -result 4.0000

# FIRST HOLD

# Path symbols 0 and 2 are both +3 on bank a; bank_a is half the bank sum.
proc hold_error {symbol value} {
    set error [lrepeat 264 0.0]
    for {set step [expr {16 * $symbol + 12}]} {$step < 16 * $symbol + 16} {incr step} {
        lset error $step $value
    }
    return $error
}

test first-hold-known {a first hold 2 mV high in the sum reads 1 mV at bank a} -body {
    set plot [measure::transient [raw::read [path_case first_high 0.4 0 [hold_error 0 2e-3]]]]
    expr {abs([measure::first_hold $plot [table::pattern path] $idle] - 1.0) < 0.002}
} -result 1

test first-hold-sign {a later hold 2 mV high reads -1 mV} -body {
    set plot [measure::transient [raw::read [path_case later_high 0.4 0 [hold_error 2 2e-3]]]]
    expr {abs([measure::first_hold $plot [table::pattern path] $idle] + 1.0) < 0.002}
} -result 1

test first-hold-no-repeat {a symbol list that never repeats the first level on bank a fails} -body {
    set plot [measure::transient [raw::read [path_case no_repeat 0.4 0 [lrepeat 264 0.0]]]]
    measure::first_hold $plot {+3 -3 -1 +1} $idle
} -returnCodes error -match glob -result {*nowhere else on bank a*}

# PLATEAUS

# Levels pattern plateaus: symbols 1 (+3, b), 2 (+3, a), 4 (-3, a), 5 (-3, b),
# 7 (+1, b), 8 (+1, a), 10 (-1, a), 11 (-1, b). Opposite errors on a pair of
# equal levels stay out of the fit, so each error is known exactly.
test plateau-ideal {ideal plateaus give no error and the gain error of 0.5 V} -body {
    set result [figure [levels_case ideal 0.505 0.01 {}] levels]
    list [format %.6f [dict get $result plateau_error_pct]] [format %.4f [dict get $result gain_error_pct]] \
        [dict get $result plateau_count]
} -result {0.000000 1.0000 8}

test plateau-worst-large-first {the larger error on +-3, the smaller on +-1} -body {
    set result [figure [levels_case first 0.5 0 {1 3e-3 2 -3e-3 7 0.5e-3 8 -0.5e-3}] levels]
    format %.4f [dict get $result plateau_error_pct]
} -result 0.2000

test plateau-worst-large-last {the smaller error on +-3, the larger on +-1} -body {
    set result [figure [levels_case last 0.5 0 {1 0.75e-3 2 -0.75e-3 7 1.5e-3 8 -1.5e-3}] levels]
    format %.4f [dict get $result plateau_error_pct]
} -result 0.3000

test plateau-swapped-sign {an output of the wrong sign fails with no figure} -body {
    figure [levels_case swapped -0.5 0 {}] levels
} -returnCodes error -match glob -result {*wrong sign*}

test plateau-truncated {a run aborted before the last plateau fails} -body {
    figure [levels_case short 0.5 0 {} [expr {$idle + 150}]] levels
} -returnCodes error -match glob -result {the run stops at *before the end of the last of 8 plateaus*}

test plateau-missing-file {a missing raw file fails} -body {
    figure [file join $scratch absent.raw] levels
} -returnCodes error -match glob -result {*missing*}

test plateau-too-few-levels {a symbol list without every level on both banks fails} -body {
    set plot [measure::transient [raw::read [levels_case few 0.5 0 {}]]]
    measure::levels $plot {+3 +3 +3 -3 -3 -3} $idle
} -returnCodes error -match glob -result {*no plateau of level -1*}

test bank-offsets {each bank's offset in reset and in hold} -body {
    global scratch period idle
    set symbols [table::pattern levels]
    set steps [expr {$idle + [table::pattern_steps $symbols] + 1}]
    set bank_a [lrepeat $steps 0.002]
    set bank_b [lrepeat $steps -0.001]
    set index 0
    foreach symbol $symbols {
        set bank [expr {$index % 2 ? "bank_b" : "bank_a"}]
        set base [expr {$index % 2 ? -0.001 : 0.002}]
        for {set local 0} {$local < 24} {incr local} {
            lset $bank [expr {$idle + 16 * $index + $local}] [expr {$base + 0.4 * $symbol + 0.0005}]
        }
        incr index
    }
    lassign [rawfile::steps $bank_a $period 0.002] times a
    lassign [rawfile::steps $bank_b $period -0.001] - b
    set path [file join $scratch offsets.raw]
    rawfile::write $path "Transient Analysis" {time bank_a bank_b} [list $times $a $b]
    set plot [measure::transient [raw::read $path]]
    lmap {name value} [measure::bank_offsets $plot $symbols $idle] {format %.3f $value}
} -result {2.000 2.500 -1.000 -0.500}

# SETTLING

# Bank outputs for the settling pattern (+3 on bank a, -3 on bank b), with errors per pattern step.
# A second difference (+x, -2x, +x) on three steps of one ramp or one hold stays out of both fits.
proc settle_case {name gain_a gain_b errors_a errors_b} {
    global scratch period idle
    set symbols [table::pattern settling]
    set columns {}
    foreach bank {a b} gain [list $gain_a $gain_b] errors [list $errors_a $errors_b] {
        set values {}
        set step 0
        foreach s [measure::bank_staircase $symbols $bank] {
            set error [expr {[dict exists $errors $step] ? [dict get $errors $step] : 0.0}]
            lappend values [expr {$gain * $s + 0.001 + $error}]
            incr step
        }
        lassign [rawfile::steps [run_steps $values $idle] $period] times levels
        lappend columns $levels
    }
    set path [file join $scratch $name.raw]
    rawfile::write $path "Transient Analysis" {time bank_a bank_b} [list $times {*}$columns]
    return $path
}

proc bend {first size} {
    return [list $first $size [expr {$first + 1}] [expr {-2 * $size}] [expr {$first + 2}] $size]
}

proc settle_figures {path} {
    set plot [measure::transient [raw::read $path]]
    set result [measure::step_residuals $plot [table::pattern settling] $::idle]
    dict set result shape_error_db [dict get [measure::shape_error $plot [table::pattern settling] $::idle] shape_error_db]
    return $result
}

test settle-known {known residuals on a falling ramp and in hold} -body {
    set errors_a [dict merge [bend 17 100e-6] [bend 9 20e-6]]
    set result [settle_figures [settle_case known 0.4 0.4 $errors_a [bend 33 50e-6]]]
    set square [expr {6 * (100e-6 ** 2 + 20e-6 ** 2 + 50e-6 ** 2)}]
    set expected [expr {20 * log10(sqrt($square / 40) / (sqrt(5) * 0.4))}]
    list {*}[lmap key {moving_a_uv hold_a_uv moving_b_uv hold_b_uv gain_a_v gain_b_v} {
        format %.2f [dict get $result $key]
    }] [expr {abs([dict get $result shape_error_db] - $expected) < 0.01}]
} -result {200.00 40.00 100.00 0.00 0.40 0.40 1}

test settle-doubled {twice the residual reads twice as large} -body {
    set single [settle_figures [settle_case single 0.4 0.4 [bend 2 100e-6] {}]]
    set double [settle_figures [settle_case double 0.4 0.4 [bend 2 200e-6] {}]]
    format %.3f [expr {[dict get $double moving_a_uv] / [dict get $single moving_a_uv]}]
} -result 2.000

test settle-swapped-sign {a bank output of the wrong sign fails with no figure} -body {
    settle_figures [settle_case swapped 0.4 -0.4 {} {}]
} -returnCodes error -match glob -result {*gain of bank b*wrong sign*}

test settle-truncated {a run that stops before the last sample fails} -body {
    global scratch period idle
    set values [lrange [run_steps [lrepeat 40 0.1] $idle] 0 30]
    lassign [rawfile::steps $values $period] times levels
    set path [file join $scratch settle_short.raw]
    rawfile::write $path "Transient Analysis" {time bank_a bank_b} [list $times $levels $levels]
    settle_figures $path
} -returnCodes error -match glob -result {the run stops at *before the last of 40 samples*}

test settle-missing-file {a missing raw file fails} -body {
    settle_figures [file join $scratch no_settling.raw]
} -returnCodes error -match glob -result {*missing*}

test settle-garbled-file {a garbled raw file fails} -body {
    settle_figures [file join $::here cases garbled_header.txt]
} -returnCodes error -match glob -result {raw file *garbled*}

# START-UP

proc startup_case {name settle_a settle_b final_a final_b} {
    global scratch
    set times {}
    set a {}
    set b {}
    for {set index 0} {$index <= 400} {incr index} {
        set time [expr {$index * 0.1e-6}]
        lappend times $time
        lappend a [expr {$time < 1e-6 + $settle_a ? 0.0 : $final_a}]
        lappend b [expr {$time < 1e-6 + $settle_b ? 0.0 : $final_b}]
    }
    set path [file join $scratch $name.raw]
    rawfile::write $path "Transient Analysis" {time ib_a ib_b} [list $times $a $b]
    return [measure::transient [raw::read $path]]
}

test settle-worst-first {the slower output first} -body {
    format %.2f [measure::settle [startup_case first 5e-6 2e-6 10e-6 10e-6] {ib_a ib_b} 1e-6 10e-6 0.3]
} -result 5.00

test settle-worst-last {the slower output last} -body {
    format %.2f [measure::settle [startup_case last 2e-6 6e-6 10e-6 10e-6] {ib_a ib_b} 1e-6 10e-6 0.3]
} -result 6.00

test settle-dead-bias {a bias that never starts reads the whole run after the ramp} -body {
    format %.2f [measure::settle [startup_case dead 0 0 1e-12 1e-12] {ib_a ib_b} 1e-6 10e-6 0.3]
} -result 39.00

test settle-one-output-off {one output that ends 40% off its design value reads the whole run} -body {
    format %.2f [measure::settle [startup_case off 2e-6 3e-6 10e-6 14e-6] {ib_a ib_b} 1e-6 10e-6 0.3]
} -result 39.00

# SUPPLY ORDER

# vdd ramps from 0.1 to 1.1 us and vddd from 4 to 5 us on a 10 ns grid, and the worst unit's
# gate drive peaks 0.1 V past its on level at 2.05 us, above 0 for 100 ns. vddd_off follows
# vdd and falls in the 10 ns before 4.5 us, passing half at 4.495 us with vddd at 0.594 V.
# A change with an empty body leaves its vector out.
proc supply_case {name {changes {}} {stop 7e-6}} {
    global scratch
    set vectors [dict create \
        supply {t {expr {3.3 * max(0.0, min(1.0, ($t - 0.1e-6) / 1e-6))}}} \
        logic {t {expr {1.2 * max(0.0, min(1.0, ($t - 4e-6) / 1e-6))}}} \
        overlap_gate {t {expr {max(-0.5, 0.1 - 2e6 * abs($t - 2.05e-6))}}} \
        vddd_off {t {expr {min(1.0, max(0.0, ($t - 0.1e-6) / 1e-6)) * ($t < 4.5e-6 ? 3.3 : 0.0)}}} \
        i_vdd {t {expr {$t < 4.5e-6 ? 0.3e-6 : 1e-3}}} \
        i_refp {t {expr 0.05e-6}} \
        i_refn {t {expr 0.0}} \
        i_vcm {t {expr -0.2e-6}}]
    dict for {vector body} $changes {
        if {$body eq ""} {
            dict unset vectors $vector
        } else {
            dict set vectors $vector [list t $body]
        }
    }
    set times {}
    for {set point 0} {$point * 10e-9 <= $stop + 1e-12} {incr point} {
        lappend times [expr {$point * 10e-9}]
    }
    set names [list time]
    set columns [list $times]
    dict for {vector lambda} $vectors {
        lappend names $vector
        lappend columns [lmap time $times {apply $lambda $time}]
    }
    set path [file join $scratch $name.raw]
    rawfile::write $path "Transient Analysis" $names $columns
    return $path
}

proc supply_figures {path} {
    return [measure::supply_order [measure::transient [raw::read $path]] {i_vdd i_refp i_refn i_vcm}]
}

test supply-known {a 100 ns overlap and the current before vddd, every source by its size} -body {
    set result [supply_figures [supply_case known]]
    list [format %.3f [dict get $result overlap_ns]] [format %.3f [dict get $result overlap_peak_v]] \
        [format %.3f [dict get $result current_ua]] [format %.3f [dict get $result absent_i_vcm_ua]] \
        [format %.3f [dict get $result release_vddd_v]]
} -result {100.000 0.100 0.550 -0.200 0.594}

test supply-never-released {vddd_off that stays high after vddd arrives fails} -body {
    supply_figures [supply_case stuck {vddd_off {expr {3.3 * min(1.0, max(0.0, ($t - 0.1e-6) / 1e-6))}}}]
} -returnCodes error -result {vddd_off does not fall once vddd arrives}

test supply-no-overlap {a gate drive that stays below its on level reads 0} -body {
    dict get [supply_figures [supply_case clean {overlap_gate {expr -0.5}}]] overlap_ns
} -result 0.0

test supply-early-vddd {vddd rising 1 us after vdd has settled fails} -body {
    supply_figures [supply_case early {logic {expr {1.2 * max(0.0, min(1.0, ($t - 2.1e-6) / 1e-6))}}}]
} -returnCodes error -result {vddd does not stay absent for 2 us after vdd has settled}

test supply-truncated {a run that stops while vddd ramps fails} -body {
    supply_figures [supply_case short {} 4.7e-6]
} -returnCodes error -match glob -result {vddd is still moving *before the run ends at 4.7 us}

test supply-missing-vector {a raw file without the overlap vector fails} -body {
    supply_figures [supply_case missing {overlap_gate {}}]
} -returnCodes error -result {the raw file holds no vector overlap_gate}

test supply-garbled-file {a garbled raw file fails} -body {
    supply_figures [file join $::here cases garbled_header.txt]
} -returnCodes error -match glob -result {raw file *garbled*}

# NOISE

# WAKE

# A wake run on a 50 ns grid with points 1 ns either side of each pd edge: pd falls at 2 us
# and rises 0.25 step into step 17 of the last symbol, and the run ends tail later. The
# clamp opens at 3 us. Each entry of changes replaces a vector by an expression in t.
proc wake_case {name {changes {}} {tail 4e-6}} {
    global scratch period
    set idle 20
    set wake 2e-6
    set off [expr {($idle + 32 + 17.25) * $period}]
    set stop [expr {$off + $tail}]
    set hold0 [expr {($idle + 12) * $period}]
    set hold2 [expr {($idle + 44) * $period}]
    set vectors [dict create \
        pd [list t [list expr {max(0.0, min(1.2, 0.6 - 0.6 * ($t - $wake) / 1e-9)) + max(0.0, min(1.2, 0.6 + 0.6 * ($t - $off) / 1e-9))}]] \
        bank_a [list t [list expr {$t >= $hold0 - $period && $t < $hold0 + 5 * $period || $t >= $hold2 - $period && $t < $hold2 + 5 * $period ? 1.2 : 0.0}]] \
        bank_b {t {expr 0.0}} \
        out [list t [list expr {$t >= $off - 8 * $period && $t <= $off ? 1.5 : ($t > $off ? 1.5 * exp(-($t - $off) / 60e-9) : 0.0)}]] \
        cm_ota_a [list t [list expr {$t < 5e-6 ? 0.030 : 0.020}]] \
        cm_ota_b [list t [list expr {$t < 4e-6 ? 0.030 : 0.020}]] \
        cm_opamp {t {expr 0.0}} \
        clamp [list t [list expr {$t < $wake || $t > $off ? 3.3 : ($t < 3e-6 ? 3.3 : 0.0)}]] \
        i_vdd [list t [list expr {$t <= $wake ? 0.3e-6 : ($t > $off ? 0.2e-6 : 1e-3)}]] \
        i_vddd {t {expr 0.1e-6}} \
        i_refp {t {expr 0.0}} \
        i_refn {t {expr 0.0}} \
        i_vcm {t {expr -0.2e-6}} \
        ib_ota_a [list t [list expr {$t <= 2.51e-6 ? 0.0 : 10e-6}]] \
        ib_ota_b [list t [list expr {$t <= 2.51e-6 ? 0.0 : 10e-6}]] \
        ib_opamp [list t [list expr {$t <= 2.51e-6 ? 0.0 : 10e-6}]]]
    foreach {vector body} $changes {
        dict set vectors $vector [list t $body]
    }
    set times {}
    for {set point 0} {$point * 50e-9 <= $stop + 1e-12} {incr point} {
        lappend times [expr {$point * 50e-9}]
    }
    lappend times [expr {$wake - 1e-9}] [expr {$wake + 1e-9}] [expr {$off - 1e-9}] [expr {$off + 1e-9}] $stop
    set times [lsort -real -unique $times]
    set names [list time]
    set columns [list $times]
    dict for {vector lambda} $vectors {
        lappend names $vector
        set lambda [list [lindex $lambda 0] [string map [list {$wake} $wake {$off} $off {$hold0} $hold0 {$hold2} $hold2 {$period} $period] [lindex $lambda 1]]]
        lappend columns [lmap time $times {apply $lambda $time}]
    }
    set path [file join $scratch $name.raw]
    rawfile::write $path "Transient Analysis" $names $columns
    return [measure::transient [raw::read $path]]
}

proc wake_figures {plot} {
    return [measure::wake $plot [table::pattern wake] 20]
}

test wake-off-current {the off current adds every source by its size, and the larger window counts} -body {
    set result [wake_figures [wake_case off]]
    list [format %.3f [dict get $result off_start_ua]] [format %.3f [dict get $result off_entry_ua]] \
        [format %.3f [dict get $result off_current_ua]] [format %.3f [dict get $result off_start_i_vcm_ua]]
} -result {0.600 0.500 0.600 -0.200}

test wake-off-current-entry {a current left on after pd rises from operation sets the figure} -body {
    set result [wake_figures [wake_case entry {i_vdd {expr {$t <= $wake ? 0.3e-6 : ($t > $off ? 2e-6 : 1e-3)}}}]]
    format %.3f [dict get $result off_current_ua]
} -result 2.300

test wake-time-slowest {the wake time is the slowest signal, common modes read at the step samples} -body {
    # cm_ota_a first reads 20 mV at the sample of step 6, 5.44875 us
    set result [wake_figures [wake_case slowest]]
    list [format %.5f [dict get $result wake_us]] [format %.2f [dict get $result wake_ib_ota_a_us]] \
        [format %.1f [dict get $result normal_cm_ota_a_mv]]
} -result {3.44875 0.50 20.0}

test wake-time-beyond-limit {a common mode that settles 11 us after pd falls reads as such} -body {
    # the sample of step 17, 13.26 us, is the first at 20 mV
    set result [wake_figures [wake_case late_mode {cm_ota_b {expr {$t < 13e-6 ? 0.030 : 0.020}}}]]
    format %.5f [dict get $result wake_us]
} -result 11.26125

test wake-pinned-mode {a common mode held at vcm through the idle steps, off its level in operation, reads the whole span} -body {
    set result [wake_figures [wake_case pinned {cm_ota_a {expr {$t < 15e-6 ? 0.0 : 0.020}}}]]
    list [format %.5f [dict get $result wake_us]] [format %.5f [dict get $result wake_span_us]]
} -result {12.82375 12.82375}

test wake-bias-late {a bias output that reaches its level late sets the wake time} -body {
    set result [wake_figures [wake_case bias_late {ib_opamp {expr {$t <= 9.01e-6 ? 9.8e-6 : 10e-6}}}]]
    format %.2f [dict get $result wake_us]
} -result 7.00

test wake-dead-bias {a bias that never wakes, though its leakage is steady, reads to the first reset as its wake} -body {
    set result [wake_figures [wake_case dead {ib_ota_b {expr 4e-12}}]]
    # pd falls at 2 us and the first reset opens at 14.84575 us
    list [format %.5f [dict get $result wake_us]] [format %.1e [dict get $result bias_off_ua]] \
        [dict exists $result first_symbol_pct] [dict exists $result off_current_ua]
} -result {12.84575 4.0e-06 0 1}

test wake-bias-off-at-first-symbol {a bias that is off at the first symbol but up later reads the whole span} -body {
    set result [wake_figures [wake_case dead_early {ib_ota_b {expr {$t < 15e-6 ? 4e-12 : 10e-6}}}]]
    format %.5f [dict get $result wake_us]
} -result 12.82375

test wake-clamp-lead {the clamp opening at 3 us leads the first reset by about 11.85 us} -body {
    # the step is drawn between the points at 2.95 and 3.00 us, so the crossing reads 2.975 us
    format %.5f [dict get [wake_figures [wake_case lead]] clamp_lead_us]
} -result 11.87075

test wake-clamp-stuck {a clamp that never opens reads negative} -body {
    set result [wake_figures [wake_case stuck_clamp {clamp {expr 3.3}}]]
    expr {[dict get $result clamp_lead_us] < 0}
} -result 1

test wake-clamp-late {a clamp that opens 1 us after the first reset reads -1 us} -body {
    set body {expr {$t < 15.84575e-6 || $t > $off ? 3.3 : 0.0}}
    format %.1f [dict get [wake_figures [wake_case late_clamp [list clamp $body]]] clamp_lead_us]
} -result -1.0

test wake-first-symbol {a first hold 60 uV high reads 0.005%} -body {
    set body {expr {$t >= $hold0 - $period && $t < $hold0 + 5 * $period ? 1.20006 : ($t >= $hold2 - $period && $t < $hold2 + 5 * $period ? 1.2 : 0.0)}}
    format %.4f [dict get [wake_figures [wake_case first_high [list bank_a $body]]] first_symbol_pct]
} -result 0.0050

test wake-first-level {symbols attenuated alike read well against each other and far from their plateau} -body {
    set body {expr {$t >= $hold0 - $period && $t < $hold0 + 5 * $period || $t >= $hold2 - $period && $t < $hold2 + 5 * $period ? 0.416 : 0.0}}
    set result [wake_figures [wake_case attenuated [list bank_a $body]]]
    list [format %.4f [dict get $result first_symbol_pct]] [format %.2f [dict get $result first_level_pct]]
} -result {0.0000 65.33}

test wake-first-level-sign {a first symbol of the wrong sign reads 200%} -body {
    set body {expr {$t >= $hold0 - $period && $t < $hold0 + 5 * $period ? -1.2 : ($t >= $hold2 - $period && $t < $hold2 + 5 * $period ? 1.2 : 0.0)}}
    format %.1f [dict get [wake_figures [wake_case wrong_sign [list bank_a $body]]] first_level_pct]
} -result 200.0

test wake-glitch-none {a plain decay after power-down reads below 1} -body {
    expr {[dict get [wake_figures [wake_case decay]] glitch_ratio] < 1}
} -result 1

test wake-glitch-large {an output that swings past the pulse after power-down reads above 1} -body {
    set body {expr {$t >= $off - 8 * $period && $t <= $off ? 1.5 : ($t > $off ? -1.8 * exp(-($t - $off) / 150e-9) : 0.0)}}
    format %.2f [dict get [wake_figures [wake_case swing [list out $body]]] glitch_ratio]
} -result 1.19

test wake-end-off-vcm {outputs that do not return to vcm give no figure} -body {
    wake_figures [wake_case stuck {cm_opamp {expr {$t > 55e-6 ? 5e-3 : 0.0}}}]
} -returnCodes error -match glob -result {*5 mV from vcm}

test wake-short-after-pd {a run that ends less than 3 us after pd rises fails} -body {
    wake_figures [wake_case short {} 2.5e-6]
} -returnCodes error -match glob -result {the run stops * after pd rises, before 3 us of power-down}

test wake-pd-after-pattern {pd rising after the last pulse has ended gives no figure} -body {
    set plot [wake_case late]
    measure::pd_glitch $plot [table::pattern wake] 20 [expr {(20 + 32 + 24.5) * $period}]
} -returnCodes error -match glob -result {pd rises at * in no symbol of the pattern}

test wake-not-in-power-down {a run that does not start in power-down fails} -body {
    wake_figures [wake_case awake {pd {expr 0.0}}]
} -returnCodes error -match glob -result {*does not start in power-down}

test wake-no-second-power-down {a run in which pd never rises again fails} -body {
    wake_figures [wake_case no_off {pd {expr {max(0.0, min(1.2, 0.6 - 0.6 * ($t - $wake) / 1e-9))}}}]
} -returnCodes error -result {pd never rises again after the wake}

test powerup-from-ramp-end {the power-up wake counts from the end of the ramp} -body {
    set plot [wake_case ramp]
    set result [measure::wake_figures $plot [table::pattern powerup] 20 1e-6]
    list [format %.5f [dict get $result wake_us]] [format %.5f [dict get $result clamp_lead_us]]
} -result {4.44875 11.87075}

test powerup-usage {the power-up mode needs its idle steps and its start} -body {
    measure::main [list powerup [file join $scratch ramp.raw] -idle 20]
} -returnCodes error -match glob -result {usage: measure.tcl powerup*}

test wake-current-names {ngspice's i() names are found} -body {
    global scratch
    set path [file join $scratch names.raw]
    rawfile::write $path "Transient Analysis" {time i(ib_ota_a) v(pd)} {{0 1e-6} {1 2} {3 4}}
    set plot [measure::transient [raw::read $path]]
    list [measure::vector_name $plot ib_ota_a] [measure::vector_name $plot pd]
} -result {i(ib_ota_a) v(pd)}

test startup-after-release {-after moves the start of the count to the release} -body {
    startup_case release 5e-6 2e-6 10e-6 10e-6
    measure::main [list startup [file join $scratch release.raw] 1u 10e-6 0.3 -after 2u]
} -output "settle_us = 3\n"

test startup-after-garbled {an unknown startup option fails} -body {
    startup_case garbled_option 5e-6 2e-6 10e-6 10e-6
    measure::main [list startup [file join $scratch garbled_option.raw] 1u 10e-6 0.3 -later 2u]
} -returnCodes error -match glob -result {usage: measure.tcl startup*}

test snr-known-capacitors {kT/C and .noise add up as planned} -body {
    # kT at 27 C is 4.14402e-21 J; 24 moves plus a reset release hold 14.988 pF;
    # 1.25^2 * 4 * 4.14402e-21 * 14.988e-12 / (4.32e-12)^2 = 2.0801e-8 V2
    set result [measure::snr 100e-6 216e-15 4.32e-12 0.3e-12 27]
    list [format %.1f [dict get $result ktc_uv]] [format %.2f [dict get $result snr_db]] \
        [format %.1f [dict get $result ktc_no_reset_uv]]
} -result {144.2 76.08 84.8}

test snr-garbled-noise {a noise figure that is not a number fails} -body {
    measure::snr nan 216e-15 4.32e-12 0.3e-12 27
} -returnCodes error -match glob -result {*output_noise*}

test spice-number {ramp times come as SPICE numbers} -body {
    lmap text {1u 1m 2.5meg 10 3e-6 1MS} {format %.6g [measure::spice_number $text]}
} -result {1e-06 0.001 2.5e+06 10 3e-06 0.001}

test spice-number-garbled {a word that is no number fails} -body {
    measure::spice_number ramp
} -returnCodes error -result {'ramp' is not a number}

# QUIET LINE AND SINGLE PULSES

# Bank sum of the quiet pattern, gain and offset applied, with an error per pattern step;
# each bank carries half of it.
proc quiet_case {name gain offset error {stop_steps ""}} {
    global scratch period idle
    set sum {}
    foreach s [table::staircase [table::pattern quiet]] e $error {
        lappend sum [expr {$gain * $s + $offset + $e}]
    }
    set values [run_steps $sum $idle]
    if {$stop_steps ne ""} {
        set values [lrange $values 0 [expr {$stop_steps - 1}]]
    }
    lassign [rawfile::steps $values $period] times levels
    set halves [lmap value $levels {expr {$value / 2}}]
    set power [lmap value $levels {expr {2.5e-3}}]
    set path [file join $scratch $name.raw]
    rawfile::write $path "Transient Analysis" {time bank_a bank_b out power} [list $times $halves $halves $halves $power]
    return $path
}

proc quiet_figures {path} {
    return [measure::quiet [measure::transient [raw::read $path]] [table::pattern quiet] $::idle]
}

# Opposite shifts on the window of slot 2 (8 steps) and the whole of slot 5 (16 steps) stay
# out of the fit, so each window reads its own shift.
proc quiet_shift {shift} {
    set error [lrepeat 152 0.0]
    for {set step 40} {$step < 48} {incr step} {
        lset error $step [expr {-2 * $shift}]
    }
    for {set step 80} {$step < 96} {incr step} {
        lset error $step $shift
    }
    return $error
}

test quiet-windows {quiet windows: whole slots after a 0, second halves after a pulse} -body {
    lmap window [measure::quiet_windows [table::pattern quiet]] {
        format %d:%d+%d [dict get $window slot] [dict get $window first] [dict get $window count]
    }
} -result {0:0+16 2:40+8 4:72+8 5:80+16 7:120+8}

test quiet-known-pulse-error {a known residual gives its own pulse error, gain and offset} -body {
    set stair [table::staircase [table::pattern quiet]]
    set error [orthogonal_error $stair 0.2e-3]
    set expected [expr {20 * log10([rms $error] / (sqrt(5) * 0.4))}]
    set result [quiet_figures [quiet_case pulses 0.4 0.002 $error]]
    list [expr {abs([dict get $result pulse_error_db] - $expected) < 0.01}] \
        [format %.4f [dict get $result bank_gain_v]] [format %.3f [dict get $result bank_offset_mv]] \
        [dict get $result quiet_windows]
} -result {1 0.4000 2.000 5}

test quiet-known-offset {a shift in one quiet window reads against the +-3 plateau} -body {
    set result [quiet_figures [quiet_case shifted 0.4 0.002 [quiet_shift 60e-6]]]
    set expected [expr {2 * 60e-6 / 1.2 * 100}]
    list [expr {abs([dict get $result quiet_offset_pct] - $expected) < 1e-3 * $expected}] \
        [lmap value [dict get $result quiet_offsets] {expr {round($value * 1e4)}}]
} -result {1 {0 -100 0 50 0}}

test quiet-offset-scales {twice the shift reads twice as large} -body {
    set single [dict get [quiet_figures [quiet_case single 0.4 0 [quiet_shift 30e-6]]] quiet_offset_pct]
    set double [dict get [quiet_figures [quiet_case double 0.4 0 [quiet_shift 60e-6]]] quiet_offset_pct]
    format %.3f [expr {$double / $single}]
} -result 2.000

test quiet-late-pulses {pulses one step late read far worse than -60 dB} -body {
    set error [lrepeat 152 0.0]
    set stair [table::staircase [table::pattern quiet]]
    for {set step 1} {$step < 152} {incr step} {
        lset error $step [expr {0.4 * ([lindex $stair [expr {$step - 1}]] - [lindex $stair $step])}]
    }
    expr {[dict get [quiet_figures [quiet_case late 0.4 0 $error]] pulse_error_db] > -30}
} -result 1

test quiet-swapped-sign {pulses of the wrong sign fail with no figure} -body {
    quiet_figures [quiet_case swapped -0.4 0 [quiet_shift 60e-6]]
} -returnCodes error -match glob -result {*wrong sign*}

test quiet-truncated {a run that stops before the last sample fails} -body {
    quiet_figures [quiet_case short 0.4 0 [quiet_shift 60e-6] [expr {$idle + 100}]]
} -returnCodes error -match glob -result {the run stops at *before the last of 152 samples*}

test quiet-missing-file {a missing raw file fails} -body {
    quiet_figures [file join $scratch no_quiet.raw]
} -returnCodes error -match glob -result {*missing*}

test quiet-garbled-file {a garbled raw file fails} -body {
    quiet_figures [file join $::here cases garbled_header.txt]
} -returnCodes error -match glob -result {raw file *garbled*}

test quiet-no-quiet-slot {a symbol list without a 0 slot fails} -body {
    set plot [measure::transient [raw::read [quiet_case plain 0.4 0 [quiet_shift 60e-6]]]]
    measure::quiet $plot {+3 -1 +1 -3} $idle
} -returnCodes error -result {the symbol list holds no quiet slot}

test quiet-zero-only {a symbol list of 0 slots alone fails with no figure} -body {
    set plot [measure::transient [raw::read [quiet_case empty 0.4 0 [quiet_shift 60e-6]]]]
    measure::quiet $plot {0 0 0} $idle
} -returnCodes error -match glob -result {a line fit needs two different x values}

test quiet-command-line {the quiet mode prints both figures} -body {
    set path [quiet_case command 0.4 0.002 [quiet_shift 60e-6]]
    exec [info nameofexecutable] [file join $::here .. tcl measure.tcl] quiet $path
} -match regexp -result {pulse_error_db = -[0-9.]+\nquiet_offset_pct = 0\.0(099[0-9]*|1)\n.*power_mw = 2\.5\n}

# BANK GROUP WALK

# Bank a held at 0 through reset and the open step, then one step a group, each group moving
# its weight in units of 50 mV times its own factor, and one hold step.
proc groups_case {name factors {groups 16}} {
    global scratch period idle
    set level 0.0
    set values [lrepeat [expr {$idle + 1}] 0.0]
    for {set group 0} {$group < $groups} {incr group} {
        set weight [expr {$group < 8 ? 1 : 2}]
        set level [expr {$level + 50e-3 * $weight * [lindex $factors $group]}]
        lappend values $level
    }
    lappend values $level
    lassign [rawfile::steps $values $period] times levels
    set path [file join $scratch $name.raw]
    rawfile::write $path "Transient Analysis" {time bank_a} [list $times $levels]
    return $path
}

proc groups_figures {path} {
    return [measure::group_steps [measure::transient [raw::read $path]] $::idle]
}

test groups-known {a group 1% large against 15 true ones reads its own error} -body {
    set factors [lrepeat 16 1.0]
    lset factors 11 1.01
    set result [groups_figures [groups_case known $factors]]
    list [format %.4f [dict get $result group_step_error_pct]] [dict get $result worst_group] \
        [format %.4f [dict get $result unit_step_mv]]
} -result {0.9159 11 50.0417}

test groups-neighbour {a unit that moves with the group before reads about 100%} -body {
    set factors [lrepeat 16 1.0]
    lset factors 4 2.0
    lset factors 5 0.0
    set result [groups_figures [groups_case neighbour $factors]]
    list [format %.1f [dict get $result group_step_error_pct]] [dict get $result worst_group]
} -result {100.0 4}

test groups-doubled-weight {upper groups read as one unit each fail the row's 5%} -body {
    set factors [concat [lrepeat 8 1.0] [lrepeat 8 0.5]]
    expr {[dict get [groups_figures [groups_case weight $factors]] group_step_error_pct] > 5}
} -result 1

test groups-swapped-sign {a walk that falls fails with no figure} -body {
    groups_figures [groups_case falling [lrepeat 16 -1.0]]
} -returnCodes error -match glob -result {*it must rise}

test groups-truncated {a run that stops before group 15 fails} -body {
    groups_figures [groups_case short [lrepeat 16 1.0] 12]
} -returnCodes error -match glob -result {the run stops at *before the sample of group 15*}

test groups-missing-file {a missing raw file fails} -body {
    exec [info nameofexecutable] [file join $::here .. tcl measure.tcl] groups [file join $scratch nothing.raw]
} -returnCodes error -match glob -result {*missing*}

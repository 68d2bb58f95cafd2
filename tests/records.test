package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches records.tcl]

proc close_to {value wanted tolerance} {
    return [expr {abs($value - $wanted) <= $tolerance}]
}

# Direct DFT, for checking the FFT.
proc slow_dft {values} {
    set count [llength $values]
    set pi [expr {acos(-1)}]
    set result {}
    for {set bin 0} {$bin < $count} {incr bin} {
        set re 0.0
        set im 0.0
        set index 0
        foreach value $values {
            set re [expr {$re + $value * cos(2 * $pi * $bin * $index / $count)}]
            set im [expr {$im - $value * sin(2 * $pi * $bin * $index / $count)}]
            incr index
        }
        lappend result $re $im
    }
    return $result
}

proc sine {count bin amplitude phase} {
    set pi [expr {acos(-1)}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$amplitude * cos(2 * $pi * $bin * $index / $count + $phase)}]
    }
    return $values
}

# FFT AND SPECTRUM

test records-fft-sine {a cosine on bin 5 of 64 gives A N / 2 at the phase, and nothing off bins 5 and 59} -body {
    lassign [records::fft [sine 64 5 0.7 0.3] [lrepeat 64 0.0]] real imaginary
    set stray 0.0
    for {set bin 0} {$bin < 64} {incr bin} {
        if {$bin ni {5 59}} {
            set stray [expr {max($stray, hypot([lindex $real $bin], [lindex $imaginary $bin]))}]
        }
    }
    list [close_to [lindex $real 5] [expr {22.4 * cos(0.3)}] 1e-9] \
        [close_to [lindex $imaginary 5] [expr {22.4 * sin(0.3)}] 1e-9] [expr {$stray < 1e-9}]
} -result {1 1 1}

test records-fft-dft {the FFT of 16 uneven values matches the direct DFT} -body {
    set values {0.3 -1.2 2.5 0.0 0.7 -0.4 1.1 3.0 -2.2 0.9 0.05 -0.6 1.4 -1.7 0.8 0.25}
    lassign [records::fft $values [lrepeat 16 0.0]] real imaginary
    set worst 0.0
    foreach {re im} [slow_dft $values] fast_re $real fast_im $imaginary {
        set worst [expr {max($worst, abs($re - $fast_re), abs($im - $fast_im))}]
    }
    expr {$worst < 1e-12}
} -result 1

test records-fft-count {an FFT of a count that is no power of two fails} -body {
    records::fft [lrepeat 48 0.0] [lrepeat 48 0.0]
} -returnCodes error -result {an FFT needs a power-of-two count of two or more points (got 48)}

test records-spectrum-line {a windowed sine on a whole bin reads its amplitude as a line and A^2 / 2 as power} -body {
    lassign [records::spectrum [sine 256 12 0.25 1.0]] amplitudes powers
    set total [tcl::mathop::+ {*}$powers]
    list [llength $amplitudes] [close_to [lindex $amplitudes 12] 0.25 1e-12] \
        [close_to $total [expr {0.25 ** 2 / 2}] 1e-12]
} -result {129 1 1}

test records-largest {the largest line in a band and its bin} -body {
    records::largest {0 1 5 2 9 3 4} 100.0 150 450
} -result {9 4}

test records-largest-outside {a band past the last bin fails} -body {
    records::largest {0 1 5 2} 100.0 500 700
} -returnCodes error -result {the spectrum holds no bin from 500 to 700 Hz}

# SYMBOLS

test records-xorshift {xorshift32 from 1 gives its published first values} -body {
    set state 1
    set values {}
    foreach count {1 2 3} {
        set state [records::xorshift $state]
        lappend values $state
    }
    set values
} -result {270369 67634689 2647435461}

test records-seed-fixed {a seed fixes the sequence, and another seed changes it} -body {
    set first [records::symbols 2048 1]
    list [expr {$first eq [records::symbols 2048 1]}] [expr {$first eq [records::symbols 2048 2]}] \
        [lrange $first 0 7] [lsort -unique -integer $first]
} -result {1 0 {-3 -3 1 -3 1 -3 -3 -3} {-3 -1 1 3}}

test records-seed-zero {seed 0 would hold xorshift at 0 and is refused} -body {
    records::symbols 16 0
} -returnCodes error -result {the seed must be a whole number from 1 to 2^32 - 1 (got '0')}

# LINEARITY

test records-plateaus {a plateau's held level is the mean of its four samples} -body {
    set symbols {+3 +3 -1}
    set samples {}
    for {set row 0} {$row < 100} {incr row} {
        lappend samples [expr {double($row)}]
    }
    records::plateau_levels $samples $symbols 8
} -result {3 37.5}

# Equal levels with a square term c (L^2 - 5), which stays out of the fit: the RMS error is 4 c.
test records-linearity {gain, offset, worst error and nonlinearity of a known square term} -body {
    set levels {}
    set means {}
    foreach level {-3 -1 1 3 -3 -1 1 3} {
        lappend levels $level
        lappend means [expr {0.5 * $level + 1e-3 + 1e-4 * ($level * $level - 5)}]
    }
    set result [records::linearity $levels $means]
    list [format %.6f [dict get $result gain_v]] [format %.4f [dict get $result offset_mv]] \
        [format %.5f [dict get $result plateau_error_pct]] [format %.3f [dict get $result level_nonlinearity_db]] \
        [format %.3f [expr {-20 * log10(4e-4 / (sqrt(5) * 0.5))}]]
} -result {0.500000 1.0000 0.02667 68.928 68.928}

test records-linearity-levels {plateaus that miss a level fail} -body {
    records::linearity {3 3 1 -1} {1.5 1.5 0.5 -0.5}
} -returnCodes error -result {the plateaus hold 3 of the four levels}

# BUDGET

test records-power-sum {noise at 70 dB and nonlinearity at 67 dB sum to the 65.2 dB line} -body {
    format %.2f [records::power_sum {70 67}]
} -result 65.24

test records-power-sum-garbled {a figure that is no number fails} -body {
    records::power_sum {70 missing}
} -returnCodes error -result {'missing' is no figure in dB}

test records-budget {each figure is judged against its own line} -body {
    set budget [records::budget 76.10 64.0]
    list [dict get $budget noise_verdict] [dict get $budget level_nonlinearity_verdict] \
        [format %.2f [dict get $budget total_db]] [dict get $budget total_verdict] [dict get $budget total_line]
} -result {met missed 63.74 missed {at least 65.2 dB}}

# PARAMETER FILE

test records-model-names {the model's parameter names are read from its argument calls} -body {
    set names [records::model_names [file join $here .. model ashfir.sv]]
    list [llength $names] [expr {"unit_gain" in $names}] [expr {"square" in $names}] [expr {"wake_us" in $names}]
} -result {15 1 1 1}

test records-args {comments and blank lines are skipped} -body {
    set path [makeFile "# made for a test\n\n+ashfir_unit_gain=0.04971\n  +ashfir_square=1e-6\n" records_good.args]
    records::parameters $path {unit_gain square cube}
} -result {+ashfir_unit_gain=0.04971 +ashfir_square=1e-6}

test records-args-missing {a missing parameter file fails} -body {
    records::parameters [file join [temporaryDirectory] records_none.args] {unit_gain}
} -returnCodes error -match glob -result {the parameter file */records_none.args is missing}

# Record runs write to a scratch directory, so that the tests never delete a real record.
set record_directory $records::directory

test records-args-missing-main {a record run with a missing parameter file fails before any run} -setup {
    set records::directory [makeDirectory records_out]
} -body {
    records::main [list linearity -args [file join [temporaryDirectory] records_none.args]]
} -cleanup {
    set records::directory $record_directory
} -returnCodes error -match glob -result {the parameter file */records_none.args is missing}

test records-args-none {a record run without a parameter file fails} -setup {
    set records::directory [makeDirectory records_out]
} -body {
    records::main {linearity -args {}}
} -cleanup {
    set records::directory $record_directory
} -returnCodes error -result {no parameter file is given}

test records-args-garbled {a line that is no +ashfir_NAME=NUMBER fails} -body {
    set path [makeFile "+ashfir_unit_gain=0.05\n+ashfir_square = 1e-6\n" records_garbled.args]
    records::parameters $path {unit_gain square}
} -returnCodes error -match glob -result {*line 2: '+ashfir_square = 1e-6' is not +ashfir_NAME=NUMBER}

test records-args-unknown {a name that the model does not take fails} -body {
    set path [makeFile "+ashfir_nokit=1\n" records_unknown.args]
    records::parameters $path {unit_gain square}
} -returnCodes error -match glob -result {*line 1: the model takes no parameter named nokit}

test records-args-twice {a name given twice fails} -body {
    set path [makeFile "+ashfir_square=1e-6\n+ashfir_square=2e-6\n" records_twice.args]
    records::parameters $path {square}
} -returnCodes error -match glob -result {*line 2: square is given twice}

test records-args-hex {a value that Icarus would not read as a real number fails} -body {
    set path [makeFile "+ashfir_square=0x10\n" records_hex.args]
    records::parameters $path {square}
} -returnCodes error -match glob -result {*line 1: '+ashfir_square=0x10' is not +ashfir_NAME=NUMBER}

# SAMPLE FILES

test records-samples-gap {a sample file that skips a step fails} -body {
    set path [makeFile "0 1.0\n2 1.0\n" records_gap.txt]
    records::read_samples $path 2
} -returnCodes error -match glob -result {*garbled sample line '2 1.0'}

test records-samples-short {a sample file cut short fails} -body {
    set path [makeFile "0 1.0\n1 1.0\n" records_short.txt]
    records::read_samples $path 3
} -returnCodes error -match glob -result {*holds 2 samples of 3}

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches cosim.tcl]

proc high_steps {values} {
    set steps {}
    set step 0
    foreach value $values {
        if {$value} {
            lappend steps $step
        }
        incr step
    }
    return $steps
}

test cosim-strobe-steps {code k is strobed at step idle - 16 + 16 k, once a symbol} -body {
    high_steps [dict get [cosim::inputs {+3 -3 +1} 17 60] strobe]
} -result {1 17 33}

test cosim-codes {the code bits of each strobe are the symbol's 2B1Q code} -body {
    set bits [cosim::inputs {+3 +1 -1 -3} 17 70]
    lmap step {1 17 33 49} {
        string cat [lindex [dict get $bits code1] $step] [lindex [dict get $bits code0] $step]
    }
} -result {10 11 01 00}

test cosim-code-held {a code stays until the next strobe, and 00 goes before the first} -body {
    set bits [cosim::inputs {+1 -1} 17 40]
    list [lrange [dict get $bits code0] 0 2] [lrange [dict get $bits code1] 16 18]
} -result {{0 1 1} {1 0 0}}

test cosim-later-frame {one whole frame more idle moves every strobe by 32 steps} -body {
    high_steps [dict get [cosim::inputs {+3 -3} 49 80] strobe]
} -result {33 49}

test cosim-short-idle {an idle that leaves no edge for the reset is refused} -body {
    cosim::inputs {+3 -3} 16 60
} -returnCodes error -match glob -result {idle must be 17 steps*}

test cosim-wrong-bank {an idle that hands code 0 to bank b is refused} -body {
    cosim::inputs {+3 -3} 33 80
} -returnCodes error -match glob -result {idle must be 17 steps*}

test cosim-short-run {a run that ends before the last strobe is refused} -body {
    cosim::inputs {+3 -3 +1} 17 33
} -returnCodes error -result {a run of 33 steps ends before the last code is strobed}

test cosim-points {each change sits on the falling clk edge before its step, 2 ns long} -body {
    join [cosim::points {0 1 1 0}]
} -result {0 0 390.625n 0 392.625n {vddd} 1953.125n {vddd} 1955.125n 0}

test cosim-reset {rst_n is high at the operating point and rises again at the first falling clk edge} -body {
    join [cosim::reset_points]
} -result {0 {vddd} 0.4n 0 390.625n 0 392.625n {vddd}}

test cosim-stimulus-clk {the clk source is the stored table's, edge for edge} -body {
    set symbols [table::pattern path]
    set table [table::stimulus [table::build $symbols $cosim::idle]]
    set mine [cosim::stimulus $symbols]
    expr {[regexp -line {^vclk .*$} $table clk] && [string first $clk\n $mine] >= 0}
} -result 1

test cosim-stimulus-start {the starting guesses are those of a first row in reset} -body {
    set text [cosim::stimulus {+3 -3}]
    list [regexp -line {^\.nodeset v\(xdut\.xbank_a\.reset\)=\{vdd\}$} $text] \
        [regexp -line {^\.nodeset v\(xdut\.xbank_b\.sgn\)=\{vdd\}$} $text] \
        [regexp -line {^\.nodeset v\(xdut\.xbank_a\.bon0\)=0$} $text]
} -result {1 1 1}

test cosim-wrapper-ports {no wrapper port is wider than the shim's 32 bits} -body {
    set widths {}
    foreach {- msb lsb} [regexp -all -inline {(?:input|output)\s+logic\s+\[(\d+):(\d+)\]} [cosim::wrapper]] {
        lappend widths [expr {$msb - $lsb + 1}]
    }
    list $widths [expr {[tcl::mathfunc::max {*}$widths] <= 32}]
} -result {{6 18 18} 1}

# A run of the given rows with every pin moving on its own table step, 2 to 4 ns after the
# clk edge; late names a pin whose first edge comes one step late.
proc pin_plot {rows {late ""}} {
    set period $table::period
    set times {}
    for {set step 0} {$step < [llength $rows]} {incr step} {
        foreach offset {0 2e-9 4e-9} {
            lappend times [expr {$step * $period + $offset}]
        }
    }
    set data [dict create time $times]
    foreach bank {a b} {
        set signals [list [list sign_$bank sign_$bank -1] [list rst_$bank rst_$bank -1]]
        for {set bit 0} {$bit < 16} {incr bit} {
            lappend signals [list sel_$bank$bit sel_$bank $bit]
        }
        foreach signal $signals {
            lassign $signal name field bit
            set levels {}
            foreach row $rows {
                set value [dict get $row $field]
                lappend levels [expr {$bit >= 0 ? ($value >> $bit) & 1 : $value}]
            }
            if {$name eq $late} {
                set first [lsearch -exact [lrange $levels 1 end] [expr {![lindex $levels 0]}]]
                lset levels [expr {$first + 1}] [lindex $levels 0]
            }
            set values {}
            set last [lindex $levels 0]
            foreach level $levels {
                lappend values [expr {1.2 * $last}] [expr {1.2 * $last}] [expr {1.2 * $level}]
                set last $level
            }
            dict set data $name $values
        }
    }
    return [dict create name transient data $data]
}

test cosim-crossings {crossings are interpolated between points, both ways} -body {
    cosim::crossings {0 1 2 3} {0 1.2 1.2 0} 0.6
} -result {0.5 2.5}

test cosim-edges-match {a run that moves every pin on its table step passes, 3 ns late} -body {
    set rows [table::build {+3 -3 +1} 17]
    set result [cosim::edges [pin_plot $rows] $rows 0.6]
    list [dict get $result pins] [expr {[dict get $result edges] > 40}] \
        [format %.2f [dict get $result lag_min_ns]] [format %.2f [dict get $result lag_max_ns]]
} -result {36 1 3.00 3.00}

test cosim-edges-late {a pin that moves one step late fails} -body {
    set rows [table::build {+3 -3 +1} 17]
    cosim::edges [pin_plot $rows rst_b] $rows 0.6
} -returnCodes error -match glob -result {rst_b crosses 784.25 ns after the clk edge at *}

test cosim-edges-idle {a run checked against a table of another idle fails} -body {
    set rows [table::build {+3 -3 +1} 17]
    cosim::edges [pin_plot $rows] [table::build {+3 -3 +1} 16] 0.6
} -returnCodes error -match glob -result {* crosses * ns after the clk edge at *}

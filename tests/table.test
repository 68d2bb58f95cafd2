package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. tcl table.tcl]

proc bank_field {rows bank field} {
    lmap row $rows {dict get $row ${field}_$bank}
}

proc ones {value} {
    set count 0
    while {$value} {
        incr count [expr {$value & 1}]
        set value [expr {$value >> 1}]
    }
    return $count
}

test table-refuses-level {a symbol that is no 2B1Q level is refused} -body {
    table::build {+3 -1 2 +1}
} -returnCodes error -result {symbol '2' is not a 2B1Q level: use -3, -1, +1 or +3, or 0 for no symbol}

test table-refuses-word {a symbol that is no number is refused} -body {
    table::build {+3 x}
} -returnCodes error -match glob -result {symbol 'x' is not a 2B1Q level*}

test table-refuses-off-grid {a first clk edge off the grid is refused} -body {
    table::stimulus [table::build {+3 -3}] -start 20e-6
} -returnCodes error -match glob -result {the first clk edge at 20000 ns is off the clk grid*}

test table-grid-edge-accepted {a first clk edge on the grid is taken} -body {
    string length [table::stimulus [table::build {+3 -3}] -start [expr {26 * $table::period}]] 
} -match regexp -result {^[0-9]+$}

test table-length {idle steps, 16 a symbol, the last fall and one spare step} -body {
    llength [table::build [table::pattern path]]
} -result [expr {$table::idle_steps + 16 * 16 + 8 + 1}]

test table-select-counts {a +-3 symbol moves three units a group, +-1 one} -body {
    set rows [table::build {+3 -1}]
    set a [bank_field $rows a sel]
    set b [bank_field $rows b sel]
    list [ones [lindex $a [expr {$table::idle_steps + 7}]]] [ones [lindex $b [expr {$table::idle_steps + 16 + 7}]]] \
        [format %04X [lindex $a $table::idle_steps]] [format %04X [lindex $b [expr {$table::idle_steps + 16}]]]
} -result {16 8 0101 0001}

test table-first-in-first-out {the fall returns group 0 first} -body {
    set rows [table::build {+1 +1}]
    format %04X [lindex [bank_field $rows a sel] [expr {$table::idle_steps + 16}]]
} -result 00FE

test table-reset-steps {reset in steps 24 to 30 of a bank's cycle and open in step 31} -body {
    set rows [table::build {+3 -3 +1 -1}]
    set reset [bank_field $rows a rst]
    set start $table::idle_steps
    list [lrange $reset [expr {$start - 2}] [expr {$start}]] \
        [lrange $reset [expr {$start + 23}] [expr {$start + 31}]] [lindex $reset [expr {$start + 32}]]
} -result {{1 0 0} {0 1 1 1 1 1 1 1 0} 0}

test table-reset-covers-idle-selects {no select is high while its bank is in reset} -body {
    set rows [table::build [table::pattern path]]
    set bad 0
    foreach row $rows {
        foreach bank {a b} {
            if {[dict get $row rst_$bank] && [dict get $row sel_$bank]} {
                incr bad
            }
        }
    }
    set bad
} -result 0

test table-sign-inside-reset {each sign edge falls in reset with every select low} -body {
    set rows [table::build [table::pattern path]]
    set edges {}
    foreach bank {a b} {
        set previous ""
        set step 0
        foreach row $rows {
            set sign [dict get $row sign_$bank]
            if {$previous ne "" && $sign != $previous} {
                lappend edges [list $bank $step [dict get $row rst_$bank] [dict get $row sel_$bank]]
            }
            set previous $sign
            incr step
        }
    }
    set wrong [lsearch -all -inline -not -regexp $edges {^[ab] [0-9]+ 1 0$}]
    list [llength $edges] $wrong
} -result {9 {}}

test table-first-sign-step {each bank's first sign is set at step 25 of the cycle before its symbol} -body {
    set rows [table::build {-1 -3 +1} 16]
    set steps {}
    foreach bank {a b} {
        set step 0
        foreach row $rows {
            if {[dict get $row sign_$bank] == 0} {
                lappend steps $step
                break
            }
            incr step
        }
    }
    set steps
} -result {9 25}

test table-sign-follows-symbol {the sign during a symbol is the symbol's} -body {
    set symbols [table::pattern path]
    set rows [table::build $symbols]
    set wrong 0
    set index 0
    foreach symbol $symbols {
        set bank [expr {$index % 2 ? "b" : "a"}]
        set row [lindex $rows [expr {$table::idle_steps + 16 * $index + 8}]]
        if {[dict get $row sign_$bank] != ($symbol > 0)} {
            incr wrong
        }
        incr index
    }
    set wrong
} -result 0

test table-stimulus-edges {select edges start 2 ns after the rising clk edge} -body {
    set text [table::stimulus [table::build {+1 +1}]]
    regexp {vsel_a0 sel_a0_source 0 pwl\(0 0 ([0-9.]+)n 0 ([0-9.]+)n \{vddd\}} $text -> start end
    list $start $end [expr {[regexp {rsel_a0 sel_a0_source sel_a0 1k} $text]}]
} -result {6252 6254 1}

test table-reset-delay {the reset race run moves only the reset edges} -body {
    set text [table::stimulus [table::build {+1 +1}] -reset_delay 50e-9]
    regexp {vrst_a rst_a_source 0 pwl\(0 \{vddd\} ([0-9.]+)n} $text -> reset
    regexp {vsel_a0 sel_a0_source 0 pwl\(0 0 ([0-9.]+)n} $text -> select
    list $reset $select
} -result {5520.75 6252}

test staircase-sum {overlapping trapezoids sum, and a flat input stays flat} -body {
    set stair [table::staircase {+3 +3 -1}]
    list [lrange $stair 6 8] [lrange $stair 16 23] [lindex $stair 32] [llength $stair]
} -result {{2.625 3.0 3.0} {3.0 3.0 3.0 3.0 3.0 3.0 3.0 3.0} 2.5 56}

test plateaus-levels-pattern {eight plateaus, every level on both banks} -body {
    lmap plateau [table::plateaus [table::pattern levels]] {
        format %s%+d [dict get $plateau bank] [dict get $plateau level]
    }
} -result {b+3 a+3 a-3 b-3 b+1 a+1 a-1 b-1}

test table-nodesets-first-row {operating-point guesses follow the first row} -body {
    set text [table::nodesets [table::build [table::pattern path]]]
    list [regexp {\.nodeset v\(xdut\.xbank_a\.bon0\)=0\n} $text] \
        [regexp {\.nodeset v\(xdut\.xbank_a\.con0\)=\{vdd\}\n} $text] \
        [regexp {\.nodeset v\(xdut\.xbank_a\.sgn\)=\{vdd\}\n} $text] \
        [regexp {\.nodeset v\(xdut\.xbank_b\.sgn\)=\{vdd\}\n} $text] \
        [regexp {\.nodeset v\(xdut\.xbank_a\.reset\)=\{vdd\}\n} $text] \
        [regexp {\.nodeset v\(xdut\.xbank_a\.xdrive0\.inb\)=\{vddd\}\n} $text] \
        [regexp {\.nodeset v\(xdut\.xclock\.ck\)=0\n} $text]
} -result {1 1 1 1 1 1 1}

test table-phases-held-in-operating-point {both CMFB phases are held high while the operating point is solved} -body {
    set text [table::nodesets [table::build [table::pattern levels]]]
    regexp {\.ic v\(xdut\.p1\)=\{vdd\} v\(xdut\.p2\)=\{vdd\} v\(xdut\.p1b\)=0 v\(xdut\.p2b\)=0\n} $text
} -result 1

test table-clock-edges {clk rises at every step and falls half a step later, each edge 2 ns} -body {
    set rows [table::build {+1 +1}]
    set text [table::stimulus $rows]
    regexp {vclk clk_source 0 pwl\(([^)]*)\)} $text -> points
    set last [expr {([llength $rows] - 1) * 781.25}]
    list [string match "0n 0 2n {vddd} 390.625n {vddd} 392.625n 0 781.25n 0 783.25n {vddd} *" $points] \
        [string match "* [format %.10gn [expr {$last + 390.625}]] {vddd} [format %.10gn [expr {$last + 392.625}]] 0" $points] \
        [expr {[llength [regexp -all -inline {\{vddd\}} $points]] == 2 * [llength $rows]}]
} -result {1 1 1}

# NO SYMBOL

test table-zero-accepted {0 is taken as no symbol} -body {
    table::check_symbols {0 +3 -0 -1}
} -result {0 3 0 -1}

test table-zero-slot-in-reset {a 0 slot keeps its bank in reset with every select low} -body {
    set rows [table::build {+3 0 -1 0 0 +1}]
    set start $table::idle_steps
    set b_reset [lrange [bank_field $rows b rst] [expr {$start + 15}] [expr {$start + 16 + 23}]]
    set b_select [lrange [bank_field $rows b sel] [expr {$start + 16}] [expr {$start + 16 + 23}]]
    set a_reset [lrange [bank_field $rows a rst] [expr {$start + 2 * 16 + 24}] [expr {$start + 5 * 16 + 23}]]
    set a_select [lrange [bank_field $rows a sel] [expr {$start + 2 * 16 + 24}] [expr {$start + 5 * 16 + 23}]]
    list [lsort -unique $b_reset] [lsort -unique $b_select] [lsort -unique $a_reset] [lsort -unique $a_select] \
        [lindex [bank_field $rows b rst] [expr {$start + 5 * 16 - 1}]]
} -result {1 0 1 0 0}

test table-zero-keeps-sign {a 0 slot leaves its bank's sign where it was} -body {
    set rows [table::build {-3 0 0 0 +1 0}]
    set edges {}
    foreach bank {a b} {
        set previous ""
        set step 0
        foreach row $rows {
            set sign [dict get $row sign_$bank]
            if {$previous ne "" && $sign != $previous} {
                lappend edges $bank$step
            }
            set previous $sign
            incr step
        }
    }
    set edges
} -result [list a[expr {$table::idle_steps - 7}] a[expr {$table::idle_steps + 2 * 16 + 25}]]

test table-zero-reset-covers-selects {no select is high while its bank is in reset, with 0 slots} -body {
    set rows [table::build [table::pattern quiet]]
    set bad 0
    foreach row $rows {
        foreach bank {a b} {
            if {[dict get $row rst_$bank] && [dict get $row sel_$bank]} {
                incr bad
            }
        }
    }
    set bad
} -result 0

test staircase-zero {a 0 adds nothing to the staircase} -body {
    set stair [table::staircase {0 +1 0}]
    list [lsort -unique [lrange $stair 0 15]] [lrange $stair 16 17] [lindex $stair 38] [lsort -unique [lrange $stair 39 end]]
} -result {0.0 {0.125 0.25} 0.125 0.0}

test plateaus-zero {two 0 slots in a row make no plateau} -body {
    lmap plateau [table::plateaus {0 0 +3 +3 0 0}] {
        format %s%+d [dict get $plateau bank] [dict get $plateau level]
    }
} -result {b+3}

test pattern-quiet {the quiet pattern holds every level once, each pulse isolated, and a whole quiet slot} -body {
    set symbols [table::pattern quiet]
    set overlaps 0
    set whole 0
    for {set index 1} {$index < [llength $symbols]} {incr index} {
        set this [lindex $symbols $index]
        set previous [lindex $symbols [expr {$index - 1}]]
        if {$this != 0 && $previous != 0} {
            incr overlaps
        }
        if {$this == 0 && $previous == 0} {
            incr whole
        }
    }
    list [lsort -integer [lmap symbol [lsearch -all -inline -not $symbols 0] {expr {int($symbol)}}]] [lindex $symbols 0] $overlaps [expr {$whole > 0}]
} -result {{-3 -1 1 3} 0 0 1}

# COMMAND LINE

set scratch [makeDirectory table_cases]

test table-generate-defaults {the generated files keep 8 idle steps and the starting guesses} -body {
    table::generate path [file join $scratch path.sp] [file join $scratch path.txt]
    set channel [open [file join $scratch path.sp]]
    set stimulus [read $channel]
    close $channel
    set channel [open [file join $scratch path.txt]]
    set rows [read $channel]
    close $channel
    list [regexp {\.nodeset } $stimulus] [regexp {\n# idle 8\n} $rows] \
        [string equal $stimulus "* path pattern: [join [table::pattern path] { }]; generated by tcl/table.tcl, do not edit\n[table::stimulus [table::build [table::pattern path]]][table::nodesets [table::build [table::pattern path]]]"]
} -result {1 1 1}

test table-generate-wake {the wake stimulus takes its idle steps and leaves out every preset} -body {
    table::generate wake [file join $scratch wake.sp] [file join $scratch wake.txt] -idle 20 -nodesets no
    set channel [open [file join $scratch wake.sp]]
    set stimulus [read $channel]
    close $channel
    set channel [open [file join $scratch wake.txt]]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    list [regexp {\.nodeset|\.ic } $stimulus] [lindex $rows 1] [llength $rows] \
        [regexp {vrst_a rst_a_source 0 pwl\(0 \{vddd\} 14845.75n \{vddd\} 14847.75n 0 } $stimulus]
} -result [list 0 {# idle 20} [expr {3 + 20 + 16 * 3 + 8 + 1}] 1]

test table-generate-unknown-option {an unknown option is refused} -body {
    table::generate wake [file join $scratch bad.sp] [file join $scratch bad.txt] -idel 16
} -returnCodes error -match glob -result {unknown option '-idel'*}

test table-generate-garbled-nodesets {-nodesets takes yes or no only} -body {
    table::generate wake [file join $scratch bad.sp] [file join $scratch bad.txt] -nodesets maybe
} -returnCodes error -result {-nodesets takes yes or no (got 'maybe')}

test table-generate-short-idle {fewer than 8 idle steps are refused} -body {
    table::generate wake [file join $scratch bad.sp] [file join $scratch bad.txt] -idle 4
} -returnCodes error -match glob -result {idle must be a whole number of steps, at least 8*}


test table-generate-halt {-halt holds both banks in reset with every select low from its step on} -body {
    table::generate wake [file join $scratch halt.sp] [file join $scratch halt.txt] -idle 20 -nodesets no -halt 70
    set channel [open [file join $scratch halt.txt]]
    set rows [lrange [split [string trim [read $channel]] \n] 3 end]
    close $channel
    list [lindex $rows 69] [lindex $rows 70] [lindex $rows end]
} -result {{69 FCFC 1 0 0000 0 1} {70 0000 1 1 0000 0 1} {76 0000 1 1 0000 0 1}}

test table-generate-garbled-halt {-halt outside the table is refused} -body {
    table::generate wake [file join $scratch bad.sp] [file join $scratch bad.txt] -halt 500
} -returnCodes error -match glob -result {-halt must be a step from 1 to *}

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches logic.tcl]

test logic-known-count {a bench's counts are read, and steps are checked off} -body {
    logic::counts "step 12: sel_a is 00FF, table 01FF\nsteps = 281\nfailures = 3\n" failures 281
} -result {failures 3}

test logic-missing-count {a bench that prints no count fails} -body {
    logic::counts "steps = 281\n" failures 281
} -returnCodes error -result {the bench printed no count named failures}

test logic-garbled-count {a count that is no whole number fails} -body {
    logic::counts "steps = 281\nfailures = 1e3\n" failures 281
} -returnCodes error -result {garbled count: 'failures = 1e3'}

test logic-garbled-name {a count printed in another form fails} -body {
    logic::counts "steps = 281\nunknowns: 0\n" unknowns 281
} -returnCodes error -result {garbled count: 'unknowns: 0'}

test logic-twice {a count printed twice fails} -body {
    logic::counts "steps = 281\nfailures = 0\nfailures = 0\n" failures 281
} -returnCodes error -result {failures is printed twice}

test logic-short-run {a bench that stops before the end of the table fails} -body {
    logic::counts "steps = 120\nfailures = 0\n" failures 281
} -returnCodes error -result {the bench checked 120 steps of 281}

test logic-failed-run {a command that exits non-zero is an error} -body {
    logic::run [makeFile {} logic_false.log] false
} -returnCodes error -match glob -result {false exited with 1, see *}

test logic-codes {2B1Q codes, one a line} -body {
    logic::codes {+3 +1 -1 -3}
} -result "10\n11\n01\n00\n"

test logic-table-idle {code 0 is strobed at step 0, so symbol 0 starts at step 16} -setup {
    set directory [makeDirectory logic_tables]
} -body {
    set counts [logic::write_tables $directory]
    set channel [open [file join $directory path_table.txt]]
    set lines [split [read $channel] \n]
    close $channel
    list [dict get $counts path] [lindex $lines 1] [lindex $lines 3+15] [lindex $lines 3+16] [lindex $lines 3+25]
} -result {281 {# idle 16} {15 0000 1 0 0000 1 1} {16 0101 1 0 0000 1 1} {25 FFFF 1 0 0000 0 1}}

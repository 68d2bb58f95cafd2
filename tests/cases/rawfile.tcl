namespace eval rawfile {}

proc rawfile::write {path plotname names columns} {
    set count [llength $names]
    set points [llength [lindex $columns 0]]
    set lines [list "Title: test case" "Date: none" "Plotname: $plotname" "Flags: real" \
        "No. Variables: $count" "No. Points: $points" "Variables:"]
    set index 0
    foreach name $names {
        lappend lines "\t$index\t$name\t[expr {$index == 0 ? "time" : "voltage"}]"
        incr index
    }
    lappend lines "Binary:"
    set values {}
    for {set point 0} {$point < $points} {incr point} {
        foreach column $columns {
            lappend values [lindex $column $point]
        }
    }
    set channel [open $path wb]
    puts -nonewline $channel [encoding convertto ascii [join $lines \n]\n]
    puts -nonewline $channel [binary format q* $values]
    close $channel
}

# A step waveform: each value holds for one clk step, with a 4 ns edge at the step's start.
proc rawfile::steps {values period {first 0.0}} {
    set times {}
    set levels {}
    set previous $first
    set step 0
    foreach value $values {
        lappend times [expr {$step * $period}] [expr {$step * $period + 4e-9}]
        lappend levels $previous $value
        set previous $value
        incr step
    }
    lappend times [expr {$step * $period}]
    lappend levels $previous
    return [list $times $levels]
}

package provide ashfir::raw 1.0

namespace eval raw {
    namespace export read vector
}

# Reads an ngspice raw file, binary or ASCII, with one or more plots.
# Returns a list of plots, each a dict: name, flags, names, points, data
# (a dict from vector name to its list of values; complex vectors give
# their magnitude).
proc raw::read {path} {
    if {![file exists $path]} {
        error "raw file $path is missing"
    }
    set channel [open $path rb]
    set bytes [::read $channel]
    close $channel
    if {[string length $bytes] == 0} {
        error "raw file $path is empty"
    }

    set plots {}
    set offset 0
    while {$offset < [string length $bytes]} {
        lassign [ReadPlot $path $bytes $offset] plot offset
        lappend plots $plot
        # ngspice may end a file with stray blank lines
        while {$offset < [string length $bytes] && [string index $bytes $offset] in {"\n" "\r" " "}} {
            incr offset
        }
    }
    if {[llength $plots] == 0} {
        error "raw file $path holds no plot"
    }
    return $plots
}

proc raw::ReadPlot {path bytes offset} {
    set header [dict create]
    set names {}
    set mode ""
    while {1} {
        set end [string first "\n" $bytes $offset]
        if {$end < 0} {
            error "raw file $path: header ends before its data"
        }
        set line [string trimright [string range $bytes $offset [expr {$end - 1}]] "\r"]
        set offset [expr {$end + 1}]
        if {$line eq "Binary:" || $line eq "Values:"} {
            set mode [string trimright $line :]
            break
        }
        if {[regexp {^\t} $line] || [regexp {^\s+\d+\s+\S+\s+\S+} $line]} {
            if {![dict exists $header variables]} {
                error "raw file $path: a variable line comes before 'Variables:'"
            }
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] < 3 || ![string is integer -strict [lindex $words 0]]} {
                error "raw file $path: garbled variable line '$line'"
            }
            lappend names [string tolower [lindex $words 1]]
            continue
        }
        if {![regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            error "raw file $path: garbled header line '$line'"
        }
        dict set header [string tolower [string map {" " "" "." ""} $key]] $value
    }

    foreach key {plotname flags novariables nopoints} {
        if {![dict exists $header $key]} {
            error "raw file $path: header lacks '$key'"
        }
    }
    set count [dict get $header novariables]
    set points [dict get $header nopoints]
    if {![string is integer -strict $count] || ![string is integer -strict $points] || $count < 1 || $points < 0} {
        error "raw file $path: garbled variable or point count"
    }
    if {[llength $names] != $count} {
        error "raw file $path: header names [llength $names] variables, expects $count"
    }
    set complex [expr {[string match *complex* [dict get $header flags]]}]
    set width [expr {$complex ? 2 : 1}]

    set columns [lrepeat $count {}]
    if {$mode eq "Binary"} {
        set size [expr {8 * $width * $count * $points}]
        if {$offset + $size > [string length $bytes]} {
            error "raw file $path: data is cut short ([expr {[string length $bytes] - $offset}] of $size bytes)"
        }
        binary scan $bytes @${offset}q[expr {$width * $count * $points}] values
        set offset [expr {$offset + $size}]
        set index 0
        for {set point 0} {$point < $points} {incr point} {
            for {set column 0} {$column < $count} {incr column} {
                if {$complex} {
                    set re [lindex $values $index]
                    set im [lindex $values [expr {$index + 1}]]
                    lset columns $column end+1 [expr {hypot($re, $im)}]
                } else {
                    lset columns $column end+1 [lindex $values $index]
                }
                incr index $width
            }
        }
    } else {
        for {set point 0} {$point < $points} {incr point} {
            for {set column 0} {$column < $count} {incr column} {
                set end [string first "\n" $bytes $offset]
                if {$end < 0} {
                    error "raw file $path: data is cut short at point $point"
                }
                set line [string trim [string range $bytes $offset [expr {$end - 1}]]]
                set offset [expr {$end + 1}]
                if {$line eq "" && $column == 0} {
                    incr column -1
                    continue
                }
                set words [regexp -all -inline {[^\s,]+} $line]
                if {$column == 0} {
                    if {[llength $words] < 2 || [lindex $words 0] != $point} {
                        error "raw file $path: garbled data line '$line'"
                    }
                    set words [lrange $words 1 end]
                }
                if {[llength $words] != $width || ![string is double -strict [lindex $words 0]]} {
                    error "raw file $path: garbled data line '$line'"
                }
                if {$complex} {
                    lset columns $column end+1 [expr {hypot([lindex $words 0], [lindex $words 1])}]
                } else {
                    lset columns $column end+1 [lindex $words 0]
                }
            }
        }
    }

    set data [dict create]
    foreach name $names column $columns {
        foreach value $column {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "raw file $path: vector $name holds '$value'"
            }
        }
        dict set data $name $column
    }
    set plot [dict create name [dict get $header plotname] flags [dict get $header flags] \
        names $names points $points data $data]
    return [list $plot $offset]
}

# One vector of a plot, by name (case does not matter).
proc raw::vector {plot name} {
    set key [string tolower $name]
    # ngspice writes a derived vector of a non-transient plot as v(name)
    if {![dict exists $plot data $key] && [dict exists $plot data v($key)]} {
        set key v($key)
    }
    if {![dict exists $plot data $key]} {
        error "plot '[dict get $plot name]' has no vector $name (it has [join [dict get $plot names] {, }])"
    }
    return [dict get $plot data $key]
}

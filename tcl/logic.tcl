package provide ashfir::logic 1.0

source [file join [file dirname [info script]] table.tcl]

# What the benches that run Icarus share: the 2B1Q codes, file writing, the model's
# parameter files and commands run with a time limit. benches/logic.tcl is the logic bench.
namespace eval logic {
    variable time_limit 300             ;# seconds for one compile or one run
    variable codes [dict create 3 10 1 11 -1 01 -3 00]
}

# Two-bit 2B1Q codes of a symbol list, one a line.
proc logic::codes {symbols} {
    variable codes
    set lines {}
    foreach symbol [table::check_symbols $symbols] {
        lappend lines [dict get $codes $symbol]
    }
    return [join $lines \n]\n
}

proc logic::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The model's parameters from a file of +ashfir_NAME=VALUE lines, with # starting a comment.
proc logic::model_arguments {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set arguments {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^\+ashfir_[a-z_0-9]+=\S+$} $line]} {
            error "$path: '$line' is not +ashfir_NAME=VALUE"
        }
        lappend arguments $line
    }
    if {[llength $arguments] == 0} {
        error "$path sets no parameter"
    }
    return $arguments
}

# Runs a command with a time limit; a non-zero exit or a time-out is an error. The output,
# stderr included, goes to the log file and is returned.
proc logic::run {log args} {
    variable time_limit
    set status [catch {exec timeout $time_limit {*}$args 2>@1} output options]
    write $log $output\n
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set exit [lindex [dict get $options -errorcode] 2]
            set reason [expr {$exit == 124 ? "timed out after $time_limit s" : "exited with $exit"}]
        } else {
            set reason [dict get $options -errorinfo]
        }
        error "[file tail [lindex $args 0]] $reason, see $log"
    }
    return $output
}

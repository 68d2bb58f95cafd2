package provide ashfir::cosim 1.0

source [file join [file dirname [info script]] .. tcl table.tcl]
source [file join [file dirname [info script]] .. tcl logic.tcl]
source [file join [file dirname [info script]] .. tcl raw.tcl]

namespace eval cosim {
    variable idle 17                    ;# code 0 is strobed at the second rising clk edge
    variable frame 32                   ;# steps from one bank a slot to the next
    variable threshold 0.6              ;# pin crossing level, vddd/2 of the deck
}

# Wrapper for d_cosim. The shim passes at most 32 bits a port and hangs at the first change
# of a wider one, so the 36 outputs leave in two ports, which it joins into one output
# vector in declaration order, most significant bit first. Signs and resets leave inverted
# and the deck inverts them back, because every d_cosim output reads 0 at the operating
# point and these four must start at 1.
proc cosim::wrapper {} {
    return [string trimleft {
`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [5:0]  inputs,         // clk, rst_n, pd, strobe, code[1:0]
    output logic [17:0] bank_a,         // sel_a, ~sign_a, ~rst_a
    output logic [17:0] bank_b          // sel_b, ~sign_b, ~rst_b
);

    logic [15:0] sel_a, sel_b;
    logic        sign_a, rst_a, sign_b, rst_b;

    assign bank_a = {sel_a, ~sign_a, ~rst_a};
    assign bank_b = {sel_b, ~sign_b, ~rst_b};

    sequencer core (
        .clk    (inputs[5]),
        .rst_n  (inputs[4]),
        .pd     (inputs[3]),
        .strobe (inputs[2]),
        .code   (inputs[1:0]),
        .sel_a  (sel_a),
        .sign_a (sign_a),
        .rst_a  (rst_a),
        .sel_b  (sel_b),
        .sign_b (sign_b),
        .rst_b  (rst_b)
    );

endmodule
}]
}

# Strobe and code bits for each step of a run of the given length, as three lists of 0 and 1.
# The value of a step is the one that its rising clk edge samples.
proc cosim::inputs {symbols idle steps} {
    variable frame
    if {![string is integer -strict $idle] || $idle < 17 || ($idle - 17) % $frame} {
        error "idle must be 17 steps, or 17 and whole frames of $frame, so that bank a takes code 0 (got '$idle')"
    }
    set codes [split [string trim [logic::codes $symbols]] \n]
    set first [expr {$idle - 16}]
    if {$first + 16 * ([llength $codes] - 1) >= $steps} {
        error "a run of $steps steps ends before the last code is strobed"
    }

    set strobe {}
    set high {}
    set low {}
    set code 00
    for {set step 0} {$step < $steps} {incr step} {
        set index [expr {($step - $first) / 16}]
        if {$step >= $first && ($step - $first) % 16 == 0 && $index < [llength $codes]} {
            lappend strobe 1
            set code [lindex $codes $index]
        } else {
            lappend strobe 0
        }
        lappend high [string index $code 0]
        lappend low [string index $code 1]
    }
    return [dict create strobe $strobe code1 $high code0 $low]
}

# PWL points for one bit a step. Each change is placed at the falling clk edge before its
# step, where the clk source already has breakpoints.
proc cosim::points {values} {
    set period $table::period
    set edge $table::edge_time
    set points [list 0 [table::Level [lindex $values 0]]]
    for {set step 1} {$step < [llength $values]} {incr step} {
        set last [lindex $values [expr {$step - 1}]]
        set value [lindex $values $step]
        if {$value != $last} {
            set fall [expr {($step - 0.5) * $period}]
            lappend points [table::Seconds $fall] [table::Level $last] \
                [table::Seconds [expr {$fall + $edge}]] [table::Level $value]
        }
    }
    return $points
}

# rst_n is high at the operating point, falls at once and rises with the first falling clk
# edge. The shim sets every input to 0 before the Verilog processes wait on it and passes
# only later changes, so a reset held low from the operating point never fires. Edge 0
# falls inside the reset, so code 0 is strobed at edge 1.
proc cosim::reset_points {} {
    set fall [expr {$table::period / 2}]
    return [list 0 "{vddd}" 0.4n 0 [table::Seconds $fall] 0 \
        [table::Seconds [expr {$fall + $table::edge_time}]] "{vddd}"]
}

# Sources for the sequencer's inputs, the clk exactly as in the stored table's stimulus, and
# the table's starting guesses. The logic inputs drive only bridges, so they have no resistor.
proc cosim::stimulus {symbols {idle ""}} {
    if {$idle eq ""} {
        set idle $cosim::idle
    }
    set rows [table::build $symbols $idle]
    set bits [inputs $symbols $idle [llength $rows]]

    set lines {}
    foreach name {strobe code1 code0} {
        lappend lines "v$name $name 0 pwl([join [points [dict get $bits $name]] { }])"
    }
    lappend lines "vrst_n rst_n 0 pwl([join [reset_points] { }])"
    foreach line [split [table::stimulus $rows] \n] {
        if {[string match "vclk *" $line] || [string match "rclk *" $line]} {
            lappend lines $line
        }
    }
    return [join $lines \n]\n[table::nodesets $rows]
}

# EDGE CHECK

# Times at which a waveform crosses a level, linearly interpolated.
proc cosim::crossings {times values level} {
    set found {}
    set last_time [lindex $times 0]
    set last [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {($last - $level) * ($value - $level) < 0} {
            lappend found [expr {$last_time + ($level - $last) / ($value - $last) * ($time - $last_time)}]
        }
        set last_time $time
        set last $value
    }
    return $found
}

# Compares every select, sign and reset pin of a run with the stored table of the same idle.
# Each table change must appear once, after its rising clk edge, and nothing else may move.
# Returns the pins checked, the edges found and the earliest and latest lag after the clk edge.
proc cosim::edges {plot rows level} {
    set times [raw::vector $plot time]
    set end [lindex $times end]
    set count 0
    set lags {}
    set pins 0
    foreach bank {a b} {
        set signals [list [list sign_$bank sign_$bank -1] [list rst_$bank rst_$bank -1]]
        for {set bit 0} {$bit < 16} {incr bit} {
            lappend signals [list sel_$bank$bit sel_$bank $bit]
        }
        foreach signal $signals {
            lassign $signal name field bit
            set wanted {}
            set last ""
            set step 0
            foreach row $rows {
                set value [dict get $row $field]
                if {$bit >= 0} {
                    set value [expr {($value >> $bit) & 1}]
                }
                set edge [expr {$step * $table::period}]
                if {$last ne "" && $value != $last && $edge + $table::edge_delay + $table::edge_time <= $end} {
                    lappend wanted $edge
                }
                set last $value
                incr step
            }
            set seen [crossings $times [raw::vector $plot $name] $level]
            if {[llength $seen] != [llength $wanted]} {
                error "$name crosses [llength $seen] times, the table moves it [llength $wanted] times"
            }
            foreach time $seen edge $wanted {
                set lag [expr {$time - $edge}]
                if {$lag < 0 || $lag > $table::period / 2} {
                    error [format "%s crosses %.2f ns after the clk edge at %.4f us" $name [expr {$lag * 1e9}] [expr {$edge * 1e6}]]
                }
                lappend lags $lag
            }
            incr count [llength $seen]
            incr pins
        }
    }
    if {$count == 0} {
        error "no pin moves in the run"
    }
    set lags [lsort -real $lags]
    return [dict create pins $pins edges $count lag_min_ns [expr {[lindex $lags 0] * 1e9}] \
        lag_max_ns [expr {[lindex $lags end] * 1e9}]]
}

# Command lines: tclsh cosim.tcl PATTERN STIMULUS.sp SIMULATION.vvp
#                tclsh cosim.tcl edges PATTERN RAWFILE (a short run that saves every pin)
if {[info exists ::argv0] && [file tail $::argv0] eq "cosim.tcl"} {
    if {[lindex $::argv 0] eq "edges" && [llength $::argv] == 3} {
        if {[catch {
            lassign $::argv - name path
            set plot [lindex [raw::read $path] 0]
            set rows [table::build [table::pattern $name] $cosim::idle]
            dict for {key value} [cosim::edges $plot $rows $cosim::threshold] {
                puts "$key = [format %.4g $value]"
            }
        } message]} {
            puts stderr "cosim.tcl: $message"
            exit 1
        }
        exit 0
    }
    if {[llength $::argv] != 3} {
        puts stderr "usage: tclsh cosim.tcl PATTERN STIMULUS.sp SIMULATION.vvp, or tclsh cosim.tcl edges PATTERN RAWFILE"
        exit 2
    }
    lassign $::argv name stimulus_path simulation
    if {[catch {
        set symbols [table::pattern $name]
        set header "* $name pattern for the sequencer in d_cosim: [join $symbols { }]; generated by benches/cosim.tcl, do not edit\n"
        set source [file rootname $simulation].sv
        logic::write $source [cosim::wrapper]
        logic::run [file rootname $simulation].log iverilog -g2012 -o $simulation $source \
            [file join [file dirname [info script]] .. rtl sequencer.sv]
        logic::write $stimulus_path $header[cosim::stimulus $symbols]
    } message]} {
        puts stderr "cosim.tcl: $message"
        exit 1
    }
}

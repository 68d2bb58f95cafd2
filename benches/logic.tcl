package provide ashfir::logic_bench 1.0

source [file join [file dirname [info script]] .. tcl logic.tcl]

# The logic bench: the sequencer against the stored tables and the model, in Icarus.
namespace eval logic {
    variable idle 16                    ;# code 0 is strobed at the first rising edge after reset
    variable patterns {path levels}
    variable pd_at 68                   ;# in the fall of symbol 2, with symbol 3 rising
    variable pd_hold 24                 ;# steps of power-down, strobes arriving at random
}

# Writes each pattern's table and codes; returns each pattern's row count.
proc logic::write_tables {directory} {
    variable idle
    variable patterns
    set counts {}
    foreach name $patterns {
        set symbols [table::pattern $name]
        set rows [table::build $symbols $idle]
        write [file join $directory ${name}_table.txt] [table::format_rows $symbols $idle $rows]
        write [file join $directory ${name}_codes.txt] [codes $symbols]
        dict set counts $name [llength $rows]
    }
    return $counts
}

# Reads the counts that a bench prints as "name = N". Every name must be printed exactly
# once as a whole number, and steps must equal the rows that the bench had to check.
proc logic::counts {output names steps} {
    set found {}
    foreach line [split $output \n] {
        set line [string trim $line]
        foreach name [list steps {*}$names] {
            if {![regexp "^$name\\M" $line]} {
                continue
            }
            if {![regexp "^$name = (\[0-9\]+)\$" $line -> value]} {
                error "garbled count: '$line'"
            }
            if {[dict exists $found $name]} {
                error "$name is printed twice"
            }
            dict set found $name [scan $value %d]
        }
    }
    foreach name [list steps {*}$names] {
        if {![dict exists $found $name]} {
            error "the bench printed no count named $name"
        }
    }
    if {[dict get $found steps] != $steps} {
        error "the bench checked [dict get $found steps] steps of $steps"
    }
    return [dict remove $found steps]
}

# Rows that sequencer_tb checks: the table from a reset release, the table up to pd_at
# and the power-down, then the table from the release of pd.
proc logic::bench_steps {rows} {
    variable pd_at
    variable pd_hold
    if {$pd_at >= $rows} {
        error "pd_at ($pd_at) lies beyond the $rows rows of the table"
    }
    return [expr {2 * $rows + $pd_at + $pd_hold}]
}

proc logic::main {arguments} {
    variable patterns
    variable pd_at
    variable pd_hold
    if {[llength $arguments] > 0} {
        error "usage: tclsh benches/logic.tcl"
    }
    set model model/ashfir.sv
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set directory $::env(SIGNOFF_DIR)
    } else {
        set directory build/logic
    }
    file mkdir $directory
    set parameters [model_arguments model/typical.args]
    foreach source [list rtl/sequencer.sv $model benches/sequencer_tb.sv benches/sequencer_reset_tb.sv] {
        if {![file exists $source]} {
            error "$source is missing"
        }
    }
    set steps [write_tables $directory]

    # COMPILE
    set bench [file join $directory sequencer_tb.vvp]
    set reset_bench [file join $directory sequencer_reset_tb.vvp]
    run [file join $directory compile.log] iverilog -g2012 -I benches -o $bench rtl/sequencer.sv $model benches/sequencer_tb.sv
    run [file join $directory compile_reset.log] iverilog -g2012 -o $reset_bench rtl/sequencer.sv benches/sequencer_reset_tb.sv

    # SELF-CHECKING BENCH
    set failures 0
    foreach name $patterns {
        set output [run [file join $directory sequencer_tb_$name.log] vvp -n $bench \
            +table=[file join $directory ${name}_table.txt] +codes=[file join $directory ${name}_codes.txt] \
            +pd_at=$pd_at +pd_hold=$pd_hold {*}$parameters]
        if {[catch {counts $output failures [bench_steps [dict get $steps $name]]} found]} {
            error "sequencer_tb on $name: $found"
        }
        incr failures [dict get $found failures]
    }

    # RESET BENCH
    # once with pd low at the release, once with pd high for pd_hold steps after it
    set unknowns 0
    foreach held [list 0 $pd_hold] {
        set output [run [file join $directory sequencer_reset_tb_pd$held.log] vvp -n $reset_bench \
            +codes=[file join $directory path_codes.txt] +steps=[dict get $steps path] +pd_steps=$held]
        if {[catch {counts $output unknowns [expr {[dict get $steps path] + $held}]} found]} {
            error "sequencer_reset_tb with pd_steps $held: $found"
        }
        incr unknowns [dict get $found unknowns]
    }

    puts "failures = $failures"
    puts "unknowns = $unknowns"
}

if {[info exists ::argv0] && [file tail $::argv0] eq "logic.tcl"} {
    if {[catch {logic::main $::argv} message]} {
        puts stderr "logic.tcl: $message"
        exit 1
    }
}

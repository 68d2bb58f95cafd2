set corner $::env(TIMING_CORNER)
set output $::env(TIMING_OUTPUT)

# DESIGN
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_DATABASE)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
set period [get_property [get_clocks clk] period]

# PARASITICS
# The platform has one nominal rule set, so the slow corner takes R and C 11% above it and the fast
# corner 11% below, about the spread that sign-off gives this kit's RC corners.
set scale [dict get {slow 1.11 fast 0.89} $corner]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $output/$corner.spef
read_spef $output/$corner.spef

# ANNOTATION CHECK
# The tree builder's dummy loads drive no pin, so their nets have no wire and no parasitics.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set listing 0
set bare {}
foreach line [split $annotation \n] {
    if {[regexp {^Found ([0-9]+) (partially )?unannotated drivers} $line -> count partial]} {
        if {$partial ne "" && $count > 0} {
            error "$count partially annotated drivers at the $corner corner"
        }
        set listing [expr {$partial eq ""}]
    } elseif {$listing && [string trim $line] ne ""} {
        set name [string trim $line]
        set driver [get_pins -quiet $name]
        if {$driver ne ""} {
            set net [$driver net]
        } else {
            set net [get_nets [get_full_name [get_ports $name]]]
        }
        if {$net eq "NULL"} continue
        set loads [concat [get_pins -quiet -of_objects $net -filter "direction == input"] \
            [get_ports -quiet -of_objects $net -filter "direction == output"]]
        if {[llength $loads] > 0} { lappend bare $name }
    }
}
if {[llength $bare] > 0} {
    error "drivers without parasitics at the $corner corner: $bare"
}

# CONSTRAINT CHECK
with_output_to_variable problems { check_setup -verbose }
if {[string trim $problems] ne ""} {
    error "check_setup at the $corner corner:\n$problems"
}

# REPORTS
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 4 > $output/$corner.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 4 >> $output/$corner.rpt
# Report the check types before counting, because sta::max_fanout_violation_count crashes
# when no fanout check has run yet.
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $output/$corner.rpt

# FIGURES
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach slack [list $setup $hold] {
    if {![string is double -strict $slack] || abs($slack) >= $period} {
        error "no constrained path at the $corner corner (worst slack $slack)"
    }
}
set file [open $output/$corner.txt w]
puts $file [format "setup_slack_ns %.4f" $setup]
puts $file [format "hold_slack_ns %.4f" $hold]
puts $file "slew_violations [sta::max_slew_violation_count]"
puts $file "capacitance_violations [sta::max_capacitance_violation_count]"
puts $file "fanout_violations [sta::max_fanout_violation_count]"
close $file

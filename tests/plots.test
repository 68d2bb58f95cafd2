package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. doc plots data.tcl]
source [file join $here cases rawfile.tcl]

set plots_scratch [makeDirectory plots_cases]

# CASE BUILDERS

proc plots_file {name text} {
    set path [file join $::plots_scratch $name]
    plots::write_text $path $text
    return $path
}

proc plots_lines {path} {
    set lines {}
    foreach line [split [string trim [plots::read_text $path]] \n] {
        if {[string index $line 0] ne "#"} {
            lappend lines $line
        }
    }
    return $lines
}

# A path raw file whose out is the step number, over the idle steps and steps more.
proc plots_path_raw {name steps} {
    set values {}
    for {set step 1} {$step <= $table::idle_steps + $steps} {incr step} {
        lappend values [expr {double($step)}]
    }
    lassign [rawfile::steps $values $table::period] times levels
    set zeros [lrepeat [llength $times] 0.0]
    set path [file join $::plots_scratch $name.raw]
    rawfile::write $path "Transient Analysis" {time bank_a bank_b out power} [list $times $zeros $zeros $levels $zeros]
    return $path
}

# A run folder with a values.csv and, for each seed, what its sample folder holds.
proc plots_run {name values samples} {
    set run [file join $::plots_scratch $name]
    file delete -force $run
    plots::write_text [file join $run spec values.csv] $values
    dict for {seed files} $samples {
        dict for {file text} $files {
            plots::write_text [file join $run spec levels tt_sample_$seed $file] $text
        }
    }
    return $run
}

proc plots_limits {samples} {
    plots_file limits_$samples.toml [join [list {kind = "models"} {} {[[corner]]} {name = "tt"} {} {[[spec]]} \
        {name = "plateau"} {figure = "levels.plateau_error_pct"} {max = 0.2} {} {[[spec]]} \
        {name = "plateau_mismatch"} {figure = "levels.plateau_error_pct"} {max = 0.15} {unit = "%"} \
        "samples = $samples"] \n]\n
}

set plots_header row,where,value,unit,netlist

# PULSE

test plots-pulse-window {the first six symbols, time from the first symbol in us} -body {
    set text [file join $plots_scratch pulse.txt]
    set count [plots::pulse [plots_path_raw whole 120] $text]
    set lines [plots_lines $text]
    list [expr {$count == [llength $lines]}] [lindex $lines 0] [lindex $lines end] \
        [format %.4f [lindex [lindex $lines 1] 0]]
} -result {1 {0.000000 8.000000e+00} {75.000000 1.040000e+02} 0.0040}

test plots-pulse-short-run {a run that stops inside the sixth symbol fails} -body {
    plots::pulse [plots_path_raw short 90] [file join $plots_scratch short.txt]
} -returnCodes error -match glob -result {the run stops at *before the end of symbol 6*}

test plots-pulse-missing {a missing raw file fails} -body {
    plots::pulse [file join $plots_scratch nothing.raw] [file join $plots_scratch nothing.txt]
} -returnCodes error -match glob -result {*missing*}

# ISOLATED PULSES AND WAKE

test plots-quiet-window {the quiet pattern from its first slot, time in us} -body {
    set text [file join $plots_scratch quiet.txt]
    plots::quiet [plots_path_raw quiet 160] $text
    set lines [plots_lines $text]
    list [lindex $lines 0] [lindex $lines end]
} -result {{0.000000 8.000000e+00} {118.750000 1.600000e+02}}

test plots-quiet-short-run {a run that stops inside the quiet pattern fails} -body {
    plots::quiet [plots_path_raw quiet_short 100] [file join $plots_scratch quiet_short.txt]
} -returnCodes error -match glob -result {the run stops at *before the end of the quiet pattern*}

# pd high for 2 us, then low; the common modes in volts, out a ramp
proc plots_wake_raw {name {falls 1}} {
    set times {}
    set pd {}
    set cm {}
    set out {}
    for {set index 0} {$index <= 100} {incr index} {
        set time [expr {$index * 0.1e-6}]
        lappend times $time
        lappend pd [expr {$falls && $time > 2.05e-6 ? 0.0 : 1.2}]
        lappend cm 0.002
        lappend out [expr {$index * 0.01}]
    }
    set path [file join $::plots_scratch $name.raw]
    rawfile::write $path "Transient Analysis" {time pd cm_ota_a cm_opamp out} [list $times $pd $cm $cm $out]
    return $path
}

test plots-wake-window {time from pd falling, common modes in mV} -body {
    set text [file join $plots_scratch wake.txt]
    plots::wake [plots_wake_raw wake] $text
    set lines [plots_lines $text]
    list [lindex $lines 0] [lindex $lines end]
} -result {{-0.950000 2.00000 2.00000 1.100000e-01} {7.950000 2.00000 2.00000 1.000000e+00}}

test plots-wake-no-release {a run in which pd never falls fails} -body {
    plots::wake [plots_wake_raw wake_held 0] [file join $plots_scratch wake_held.txt]
} -returnCodes error -match glob -result {*pd never falls}

# LOOP GAIN

test plots-loop-wrdata {a wrdata file of gain and phase gives three columns} -body {
    set source [plots_file loop.txt " 1.0e+02  4.95e+01  1.0e+02 -3.3e+00\n 1.0e+03  4.90e+01  1.0e+03 -1.0e+01\n"]
    set text [file join $plots_scratch loop_out.txt]
    list [plots::loop $source $text] [plots_lines $text]
} -result {2 {{1.000000e+02 49.500000 -3.300000} {1.000000e+03 49.000000 -10.000000}}}

test plots-loop-frequencies {gain and phase on different frequencies fail} -body {
    plots::loop [plots_file loop_apart.txt "1e2 49.5 2e2 -3.3\n1e3 49 1e3 -10\n"] [file join $plots_scratch out.txt]
} -returnCodes error -match glob -result {*sit on different frequencies (1e2, 2e2)}

test plots-loop-garbled {a line of two columns fails} -body {
    plots::loop [plots_file loop_cut.txt "1e2 49.5 1e2 -3.3\n1e3 49\n"] [file join $plots_scratch out.txt]
} -returnCodes error -match glob -result {*line 2: unparsed line '1e3 49'}

test plots-loop-nan {a value that is no number fails} -body {
    plots::loop [plots_file loop_nan.txt "1e2 nan 1e2 -3.3\n1e3 49 1e3 -10\n"] [file join $plots_scratch out.txt]
} -returnCodes error -match glob -result {*'nan' is not a number}

test plots-loop-order {frequencies that do not rise fail} -body {
    plots::loop [plots_file loop_order.txt "1e3 49.5 1e3 -3.3\n1e2 49 1e2 -10\n"] [file join $plots_scratch out.txt]
} -returnCodes error -match glob -result {*the first column must rise}

# MISMATCH SEEDS

test plots-spec-row {the project's limits give the mismatch row's figure, limit and count} -body {
    set row [plots::spec_row [file join $here .. signoff ashfir.limits.toml] plateau_mismatch]
    list [dict get $row figure] [dict get $row max] [dict get $row samples]
} -result {levels.plateau_error_pct 0.15 20}

test plots-spec-row-absent {a row that the limits do not hold fails} -body {
    plots::spec_row [plots_limits 4] plateau_sigma
} -returnCodes error -match glob -result {*has no row plateau_sigma}

test plots-values-header {a values.csv with another header fails} -body {
    plots::values [plots_file values_header.csv "row,where,value\nplateau,tt,0.1\n"]
} -returnCodes error -match glob -result {*header reads 'row,where,value'*}

test plots-values-garbled {a values.csv line of four fields fails} -body {
    plots::values [plots_file values_short.csv "$plots_header\nplateau,tt,0.1,%\n"]
} -returnCodes error -match glob -result {*unparsed line 'plateau,tt,0.1,%'}

test plots-seeds-values {every seed from values.csv} -body {
    set rows {}
    foreach seed {1 2 3 4} value {0.011 0.052 0.023 0.034} {
        lappend rows "plateau_mismatch,tt sample $seed,$value,%,schematic"
    }
    set run [plots_run all_values "$plots_header\nplateau,tt,0.0026,%,schematic\n[join $rows \n]\n" {}]
    set text [file join $plots_scratch seeds_all.txt]
    set settings [file join $plots_scratch seeds_all.gp]
    list [plots::seeds $run [plots_limits 4] plateau_mismatch $text $settings] [plots_lines $text] \
        [plots_lines $settings]
} -result {{} {{1 0.011} {2 0.052} {3 0.023} {4 0.034}} {{limit = 0.15} {seeds = 4} {missing = ""}}}

# With one sample failed, values.csv holds none of the row's samples, as signoff sim leaves it.
test plots-seeds-stopped {a seed that stopped is missing and named, never zero} -body {
    set run [plots_run stopped "$plots_header\nplateau,tt,0.0026,%,schematic\n" {
        1 {post.log "plateau_error_pct = 0.0097\ngain_error_pct = 0.45\n"}
        2 {post.log "plateau_error_pct = 0.0565\n"}
        3 {run.log "doAnalyses: TRAN:  Timestep too small; time = 0.000151172\n" post.log "measure.tcl: the run stops at 151.2 us\n"}
        4 {post.log "plateau_error_pct = 0.021\n"}
    }]
    set text [file join $plots_scratch seeds_stopped.txt]
    set settings [file join $plots_scratch seeds_stopped.gp]
    list [plots::seeds $run [plots_limits 4] plateau_mismatch $text $settings] [plots_lines $text] \
        [lindex [plots_lines $settings] end]
} -result {3 {{1 0.0097} {2 0.0565} {4 0.021}} {missing = "3"}}

test plots-seeds-no-folder {a seed with no sample folder is missing} -body {
    set run [plots_run no_folder "$plots_header\n" {1 {post.log "plateau_error_pct = 0.01\n"}}]
    plots::seeds $run [plots_limits 3] plateau_mismatch [file join $plots_scratch nf.txt] [file join $plots_scratch nf.gp]
} -result {2 3}

test plots-seeds-stop-in-log {a figure after an ngspice stop does not count} -body {
    set run [plots_run stop_in_log "$plots_header\n" {
        1 {post.log "plateau_error_pct = 0.01\n"}
        2 {run.log "Error: simulation(s) aborted\n" post.log "plateau_error_pct = 0.02\n"}
    }]
    dict get [plots::seed_figures $run plateau_mismatch levels.plateau_error_pct 2] 2
} -result {}

test plots-seeds-disagree {values.csv and a post log that disagree fail} -body {
    set run [plots_run disagree "$plots_header\nplateau_mismatch,tt sample 1,0.011,%,schematic\n" {
        1 {post.log "plateau_error_pct = 0.012\n"}
    }]
    plots::seed_figures $run plateau_mismatch levels.plateau_error_pct 1
} -returnCodes error -match glob -result {seed 1: values.csv reads 0.011, *0.012}

test plots-seeds-outside {a row at a place that is no sample fails} -body {
    set run [plots_run outside "$plots_header\nplateau_mismatch,ss_cold,0.011,%,schematic\n" {}]
    plots::seed_figures $run plateau_mismatch levels.plateau_error_pct 2
} -returnCodes error -match glob -result {*'ss_cold' is none of tt samples 1 to 2}

test plots-seeds-twice {a post log that prints the figure twice fails} -body {
    set run [plots_run twice "$plots_header\n" {1 {post.log "plateau_error_pct = 0.01\nplateau_error_pct = 0.02\n"}}]
    plots::seed_figures $run plateau_mismatch levels.plateau_error_pct 1
} -returnCodes error -match glob -result {*prints plateau_error_pct 2 times}

test plots-seeds-none {no seed with a figure fails, so no empty plot is drawn} -body {
    set run [plots_run none "$plots_header\nplateau,tt,0.0026,%,schematic\n" {1 {post.log "measure.tcl: stopped\n"}}]
    plots::seeds $run [plots_limits 2] plateau_mismatch [file join $plots_scratch none.txt] [file join $plots_scratch none.gp]
} -returnCodes error -match glob -result {no seed of row plateau_mismatch has a figure*}

test plots-seeds-no-values {a run without values.csv fails} -body {
    plots::seed_figures [file join $plots_scratch no_run] plateau_mismatch levels.plateau_error_pct 2
} -returnCodes error -match glob -result {*values.csv is missing}

# MODEL AGAINST TRANSISTORS

proc plots_model_file {name count {skip ""}} {
    set lines {"# step transistors model, volts"}
    for {set index 0} {$index < $count} {incr index} {
        set step [expr {$table::idle_steps + $index}]
        if {$step eq $skip} {
            incr step
        }
        lappend lines [format "%d %.6e %.6e" $step [expr {0.01 * $index}] [expr {0.01 * $index + 0.002}]]
    }
    return [plots_file $name [join $lines \n]\n]
}

test plots-model-samples {264 samples with the difference in mV} -body {
    set text [file join $plots_scratch model.txt]
    set count [plots::model [plots_model_file model_in.txt 264] $text]
    set lines [plots_lines $text]
    list $count [lindex $lines 0] [lindex $lines end]
} -result {264 {8 0.000000e+00 2.000000e-03 2.000000} {271 2.630000e+00 2.632000e+00 2.000000}}

test plots-model-short {a file short of one sample fails} -body {
    plots::model [plots_model_file model_short.txt 263] [file join $plots_scratch out.txt]
} -returnCodes error -match glob -result {*holds 263 samples, expects 264}

test plots-model-gap {a skipped step fails} -body {
    plots::model [plots_model_file model_gap.txt 264 20] [file join $plots_scratch out.txt]
} -returnCodes error -match glob -result {*step 21 where 20 was due}

# SPECTRUM

test plots-spectrum {two columns from zero up} -body {
    set source [plots_file spectrum_in.txt "# generated by make spectrum\n0 -12.5\n1000 -20.25\n2000 -80\n"]
    set text [file join $plots_scratch spectrum.txt]
    list [plots::spectrum $source $text] [plots_lines $text]
} -result {3 {{0.000000e+00 -12.5000} {1.000000e+03 -20.2500} {2.000000e+03 -80.0000}}}

test plots-spectrum-missing {a missing record fails} -body {
    plots::spectrum [file join $plots_scratch records spectrum.txt] [file join $plots_scratch out.txt]
} -returnCodes error -match glob -result {*spectrum.txt is missing}

test plots-spectrum-garbled {a line of three columns fails} -body {
    plots::spectrum [plots_file spectrum_wide.txt "0 -12.5\n1000 -20 3\n"] [file join $plots_scratch out.txt]
} -returnCodes error -match glob -result {*line 2: unparsed line '1000 -20 3'}

# LABEL AND COMMAND LINE

test plots-label-run {a run folder is named with the time of its values.csv} -body {
    set run [plots_run labelled "$plots_header\n" {}]
    file mtime [file join $run spec values.csv] [clock scan "2026-12-22 05:40" -format "%Y-%m-%d %H:%M"]
    plots::label $run 70b0fa4
} -result {run of commit 70b0fa4, 2026-12-22 05:40}

test plots-label-record {a record file is named by its own name, without its folder} -body {
    set record [plots_file spectrum_record.txt "0 -12.5\n"]
    file mtime $record [clock scan "2026-12-22 06:10" -format "%Y-%m-%d %H:%M"]
    plots::label $record "70b0fa4 with uncommitted changes"
} -result {spectrum_record.txt of commit 70b0fa4 with uncommitted changes, 2026-12-22 06:10}

test plots-label-no-commit {a label without a commit fails} -body {
    set run [plots_run unlabelled "$plots_header\n" {}]
    plots::label $run ""
} -returnCodes error -match glob -result {'' is not a commit*}

test plots-label-no-run {a folder without values.csv fails} -body {
    file mkdir [file join $plots_scratch empty_run]
    plots::label [file join $plots_scratch empty_run] 70b0fa4
} -returnCodes error -match glob -result {*values.csv is missing}

test plots-usage {a wrong argument count fails with the usage} -body {
    plots::main {pulse only_one}
} -returnCodes error -match glob -result {usage: data.tcl *}

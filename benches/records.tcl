package provide ashfir::records 1.0

source [file join [file dirname [info script]] .. tcl logic.tcl]
source [file join [file dirname [info script]] .. tcl measure.tcl]

namespace eval records {
    variable model model/ashfir.sv
    variable bench benches/model_records_tb.sv
    variable directory build/records
    variable time_limit 1800            ;# seconds for one compile or one model run
    variable seed 1
    variable linearity_symbols 2048
    variable spectrum_symbols 1024      ;# 16 steps of 16 points a symbol, 2^18 points in all
    variable per_step 16
    variable path_per_step 32           ;# as measure::clock_image resamples the path bench
    variable band 80e3                  ;# in-band edge, as the noise bench integrates
    variable image_band {1200e3 1360e3}

    # BUDGET LINES, DB BELOW THE RMS SIGNAL
    variable budget_lines [dict create noise 70.0 level_nonlinearity 67.0 total 65.2]
    # dB against the +-3 plateau, for a line read as the path bench reads it; the random run's
    # largest 78 Hz bin is a piece of a band, so it gets no line
    variable clock_image_line -55.0
}

# SYMBOLS

# xorshift32 (13, 17, 5), so the sequence does not depend on the Tcl version's rand().
proc records::xorshift {state} {
    set state [expr {($state ^ ($state << 13)) & 0xFFFFFFFF}]
    set state [expr {$state ^ ($state >> 17)}]
    return [expr {($state ^ ($state << 5)) & 0xFFFFFFFF}]
}

proc records::symbols {count seed} {
    if {![string is integer -strict $count] || $count < 2} {
        error "the symbol count must be a whole number of at least 2 (got '$count')"
    }
    if {![string is wideinteger -strict $seed] || $seed <= 0 || $seed > 0xFFFFFFFF} {
        error "the seed must be a whole number from 1 to 2^32 - 1 (got '$seed')"
    }
    set state $seed
    set symbols {}
    for {set index 0} {$index < $count} {incr index} {
        set state [xorshift $state]
        lappend symbols [lindex {-3 -1 1 3} [expr {$state >> 30}]]
    }
    return $symbols
}

# FILES

proc records::read_text {path what} {
    if {![file exists $path]} {
        error "$what $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# PARAMETER FILE

# Names the model takes as +ashfir_NAME=VALUE, read from its argument calls.
proc records::model_names {path} {
    set text [read_text $path "the model"]
    set names {}
    foreach {- name} [regexp -all -inline {argument\("([a-z_0-9]+)"} $text] {
        lappend names $name
    }
    if {[llength $names] == 0} {
        error "$path takes no +ashfir_ argument"
    }
    return $names
}

# Plusargs of a parameter file, one +ashfir_NAME=VALUE a line, with # starting a comment.
proc records::parameters {path names} {
    if {$path eq ""} {
        error "no parameter file is given"
    }
    set text [read_text $path "the parameter file"]
    set plusargs {}
    set seen {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^\+ashfir_([a-z_0-9]+)=([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)$} $line -> name value]} {
            error "$path line $number: '$line' is not +ashfir_NAME=NUMBER"
        }
        if {$name ni $names} {
            error "$path line $number: the model takes no parameter named $name"
        }
        if {$name in $seen} {
            error "$path line $number: $name is given twice"
        }
        lappend seen $name
        lappend plusargs $line
    }
    if {[llength $plusargs] == 0} {
        error "the parameter file $path sets no parameter"
    }
    return $plusargs
}

# MODEL RUNS

# Each record compiles its own image, so that records run side by side with make -j.
proc records::compile {name} {
    variable model
    variable bench
    variable directory
    variable time_limit
    foreach source [list $model $bench] {
        if {![file exists $source]} {
            error "$source is missing"
        }
    }
    file mkdir $directory
    set image [file join $directory $name.vvp]
    set logic::time_limit $time_limit
    logic::run [file join $directory compile_$name.log] iverilog -g2012 -I [file dirname $bench] -o $image $model $bench
    return $image
}

# Runs the model over a symbol list and returns the value at every row's sample time. With
# per_step above 0 it also returns per_step uniform values a step, counted from time 0.
proc records::simulate {image name symbols plusargs {per_step 0}} {
    variable directory
    variable time_limit
    set rows [table::build $symbols]
    set table [file join $directory ${name}_table.txt]
    logic::write $table [table::format_rows $symbols $table::idle_steps $rows]
    set samples [file join $directory ${name}_samples.txt]
    set uniform [file join $directory ${name}_uniform.txt]
    file delete $samples $uniform

    set arguments [list +table=$table +samples=$samples]
    if {$per_step > 0} {
        lappend arguments +uniform=$uniform +per_step=$per_step
    }
    set logic::time_limit $time_limit
    set output [logic::run [file join $directory $name.log] vvp -n $image {*}$arguments {*}$plusargs]
    set count [llength $rows]
    if {![regexp -line {^rows = ([0-9]+)$} $output -> printed] || $printed != $count} {
        error "the $name run did not finish its $count rows, see [file join $directory $name.log]"
    }

    set result [dict create samples [read_samples $samples $count]]
    if {$per_step > 0} {
        dict set result uniform [read_values $uniform [expr {$count * $per_step}]]
    }
    return $result
}

proc records::read_samples {path count} {
    set lines [split [string trimright [read_text $path "the sample file"] \n] \n]
    if {[llength $lines] != $count} {
        error "$path holds [llength $lines] samples of $count"
    }
    set values {}
    set expected 0
    foreach line $lines {
        if {[scan $line "%d %s" step value] != 2 || $step != $expected
            || ![string is double -strict $value] || $value != $value} {
            error "$path: garbled sample line '$line'"
        }
        lappend values $value
        incr expected
    }
    return $values
}

proc records::read_values {path count} {
    set values [split [string trimright [read_text $path "the sample file"] \n] \n]
    if {[llength $values] != $count} {
        error "$path holds [llength $values] values of $count"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "$path: garbled value '$value'"
        }
    }
    return $values
}

# LINEARITY

# The held level of every plateau is the mean of its four samples.
proc records::plateau_levels {samples symbols idle} {
    set levels {}
    set means {}
    foreach plateau [table::plateaus $symbols] {
        set first [expr {$idle + [dict get $plateau first]}]
        set last [expr {$first + [dict get $plateau count] - 1}]
        if {$last >= [llength $samples]} {
            error "plateau of symbol [dict get $plateau symbol] lies past the last sample"
        }
        set sum 0.0
        foreach value [lrange $samples $first $last] {
            set sum [expr {$sum + $value}]
        }
        lappend levels [dict get $plateau level]
        lappend means [expr {$sum / [dict get $plateau count]}]
    }
    return [list $levels $means]
}

# Fits P = G L + O over every plateau. The worst error is in percent of 3 G, and the
# nonlinearity is the RMS error in dB below the RMS signal, sqrt(5) G.
proc records::linearity {levels means} {
    if {[llength [lsort -unique -integer $levels]] < 4} {
        error "the plateaus hold [llength [lsort -unique -integer $levels]] of the four levels"
    }
    lassign [measure::fit $levels $means] gain offset
    if {$gain <= 0} {
        error [format "the fitted plateau gain is %.4g V: the output has the wrong sign" $gain]
    }
    set worst 0.0
    set square 0.0
    foreach level $levels value $means {
        set error [expr {$value - $gain * $level - $offset}]
        set worst [expr {max($worst, abs($error))}]
        set square [expr {$square + $error * $error}]
    }
    set rms [expr {sqrt($square / [llength $levels])}]
    if {$rms == 0} {
        error "the plateaus lie exactly on a line, so the nonlinearity has no figure in dB"
    }
    return [dict create gain_v $gain offset_mv [expr {$offset * 1e3}] plateaus [llength $levels] \
        plateau_error_pct [expr {$worst / (3 * $gain) * 100}] \
        level_nonlinearity_db [expr {-20 * log10($rms / (sqrt(5) * $gain))}]]
}

# SPECTRUM

# Radix-2 FFT in place on two lists. It returns the real and the imaginary parts.
proc records::fft {real imaginary} {
    set count [llength $real]
    if {$count < 2 || ($count & ($count - 1)) != 0 || [llength $imaginary] != $count} {
        error "an FFT needs a power-of-two count of two or more points (got $count)"
    }

    # bit-reversed order
    set j 0
    for {set i 0} {$i < $count - 1} {incr i} {
        if {$i < $j} {
            set swap [lindex $real $i]
            lset real $i [lindex $real $j]
            lset real $j $swap
            set swap [lindex $imaginary $i]
            lset imaginary $i [lindex $imaginary $j]
            lset imaginary $j $swap
        }
        set bit [expr {$count >> 1}]
        while {$bit <= $j} {
            incr j -$bit
            set bit [expr {$bit >> 1}]
        }
        incr j $bit
    }

    # butterflies
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $count} {incr size $size} {
        set half [expr {$size / 2}]
        for {set m 0} {$m < $half} {incr m} {
            set wr [expr {cos(-2 * $pi * $m / $size)}]
            set wi [expr {sin(-2 * $pi * $m / $size)}]
            for {set i $m} {$i < $count} {incr i $size} {
                set k [expr {$i + $half}]
                set xr [lindex $real $k]
                set xi [lindex $imaginary $k]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $real $i]
                set ui [lindex $imaginary $i]
                lset real $k [expr {$ur - $tr}]
                lset imaginary $k [expr {$ui - $ti}]
                lset real $i [expr {$ur + $tr}]
                lset imaginary $i [expr {$ui + $ti}]
            }
        }
    }
    return [list $real $imaginary]
}

# One-sided spectrum of a Hann-windowed record, mean removed. Returns the line amplitude of
# every bin from 0 to half the rate (2 |X| / sum of weights, as measure::clock_image reads
# a line) and the power of every bin (2 |X|^2 / (N sum of squared weights)).
proc records::spectrum {values} {
    set count [llength $values]
    set pi [expr {acos(-1)}]
    set mean 0.0
    foreach value $values {
        set mean [expr {$mean + $value}]
    }
    set mean [expr {$mean / $count}]
    set real {}
    set total 0.0
    set squares 0.0
    set index 0
    foreach value $values {
        set weight [expr {0.5 - 0.5 * cos(2 * $pi * $index / $count)}]
        lappend real [expr {$weight * ($value - $mean)}]
        set total [expr {$total + $weight}]
        set squares [expr {$squares + $weight * $weight}]
        incr index
    }
    lassign [fft $real [lrepeat $count 0.0]] real imaginary

    set amplitudes {}
    set powers {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set magnitude [expr {hypot([lindex $real $bin], [lindex $imaginary $bin])}]
        set side [expr {$bin == 0 || $bin == $count / 2 ? 1 : 2}]
        lappend amplitudes [expr {$side * $magnitude / $total}]
        lappend powers [expr {$side * $magnitude * $magnitude / ($count * $squares)}]
    }
    return [list $amplitudes $powers]
}

# Amplitude and bin of the largest line between two frequencies.
proc records::largest {amplitudes bin_hz low high} {
    set first [expr {int(ceil($low / $bin_hz))}]
    set last [expr {int(floor($high / $bin_hz))}]
    if {$first > $last || $last >= [llength $amplitudes]} {
        error "the spectrum holds no bin from $low to $high Hz"
    }
    set worst 0.0
    set where $first
    for {set bin $first} {$bin <= $last} {incr bin} {
        if {[lindex $amplitudes $bin] > $worst} {
            set worst [lindex $amplitudes $bin]
            set where $bin
        }
    }
    if {$worst <= 0} {
        error "the spectrum is empty from $low to $high Hz"
    }
    return [list $worst $where]
}

# BUDGET

# Figures in dB below the RMS signal, summed as powers.
proc records::power_sum {figures} {
    set sum 0.0
    foreach figure $figures {
        if {![string is double -strict $figure] || $figure != $figure} {
            error "'$figure' is no figure in dB"
        }
        set sum [expr {$sum + 10 ** (-$figure / 10.0)}]
    }
    return [expr {-10 * log10($sum)}]
}

proc records::verdict {value line sense} {
    if {$sense eq "at_least"} {
        return [expr {$value >= $line ? "met" : "missed"}]
    }
    return [expr {$value <= $line ? "met" : "missed"}]
}

proc records::budget {noise_db nonlinearity_db} {
    variable budget_lines
    set total [power_sum [list $noise_db $nonlinearity_db]]
    set figures [dict create]
    foreach name {noise level_nonlinearity total} value [list $noise_db $nonlinearity_db $total] {
        set line [dict get $budget_lines $name]
        dict set figures ${name}_db $value
        dict set figures ${name}_line "at least $line dB"
        dict set figures ${name}_verdict [verdict $value $line at_least]
    }
    return $figures
}

# Name = value lines of a record written earlier.
proc records::read_record {path} {
    set figures [dict create]
    foreach line [split [string trimright [read_text $path "the record"] \n] \n] {
        if {![regexp {^([a-z_0-9]+) = (.*)$} $line -> name value]} {
            error "$path: garbled line '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# RECORDS

proc records::write_record {name figures} {
    variable directory
    file mkdir $directory
    set lines {}
    dict for {key value} $figures {
        if {[string is double -strict $value] && ![string is wideinteger -strict $value]} {
            set value [format %.6g $value]
        }
        lappend lines "$key = $value"
    }
    logic::write [file join $directory $name.txt] [join $lines \n]\n
    puts [join $lines \n]
}

proc records::header {name path plusargs} {
    variable model
    return [dict create record $name source "real-number model $model, not the transistor circuit" \
        parameters $path plusargs [join $plusargs { }]]
}

proc records::run_linearity {path plusargs} {
    variable seed
    variable linearity_symbols
    variable budget_lines
    set symbols [symbols $linearity_symbols $seed]
    set image [compile linearity]
    set run [simulate $image linearity $symbols $plusargs]
    lassign [plateau_levels [dict get $run samples] $symbols $table::idle_steps] levels means
    set result [linearity $levels $means]

    set line [dict get $budget_lines level_nonlinearity]
    set figures [header linearity $path $plusargs]
    dict set figures symbols $linearity_symbols
    dict set figures seed $seed
    set figures [dict merge $figures $result]
    dict set figures level_nonlinearity_line "at least $line dB"
    dict set figures level_nonlinearity_verdict [verdict [dict get $result level_nonlinearity_db] $line at_least]
    write_record linearity $figures
}

proc records::run_spectrum {path plusargs} {
    variable seed
    variable spectrum_symbols
    variable per_step
    variable path_per_step
    variable band
    variable image_band
    variable clock_image_line
    variable directory
    set idle $table::idle_steps
    set symbols [symbols $spectrum_symbols $seed]
    set count [expr {$spectrum_symbols * $table::steps_per_symbol * $per_step}]
    if {($count & ($count - 1)) != 0} {
        error "$spectrum_symbols symbols give $count points, not a power of two"
    }
    set image [compile spectrum]
    set run [simulate $image spectrum $symbols $plusargs $per_step]

    # +-3 plateau from the run's own plateaus
    lassign [plateau_levels [dict get $run samples] $symbols $idle] levels means
    set gain [dict get [linearity $levels $means] gain_v]
    set plateau [expr {3 * $gain}]

    set first [expr {$idle * $per_step}]
    set values [lrange [dict get $run uniform] $first [expr {$first + $count - 1}]]
    lassign [spectrum $values] amplitudes powers
    set rate [expr {$per_step / $table::period}]
    set bin_hz [expr {$rate / $count}]
    lassign [largest $amplitudes $bin_hz {*}$image_band] worst where

    set inband 0.0
    set total 0.0
    set bin 0
    foreach power $powers {
        if {$bin * $bin_hz <= $band} {
            set inband [expr {$inband + $power}]
        }
        set total [expr {$total + $power}]
        incr bin
    }

    set lines [list "# generated by benches/records.tcl from the real-number model" "# frequency_hz line_db (against the +-3 plateau)"]
    set bin 0
    foreach amplitude $amplitudes {
        set level [expr {$amplitude > 0 ? 20 * log10($amplitude / $plateau) : -400.0}]
        lappend lines [format "%.3f %.3f" [expr {$bin * $bin_hz}] $level]
        incr bin
    }
    set data [file join $directory spectrum_data.txt]
    logic::write $data [join $lines \n]\n

    # The path pattern read by measure::clock_image itself, at the path bench's resolution.
    set pattern [table::pattern path]
    set path_run [simulate $image spectrum_path $pattern $plusargs $path_per_step]
    lassign [plateau_levels [dict get $path_run samples] $pattern $idle] levels means
    lassign [measure::fit $levels $means] path_gain
    set times {}
    set step_time [expr {$table::period / $path_per_step}]
    for {set index 0} {$index < [llength [dict get $path_run uniform]]} {incr index} {
        lappend times [expr {$index * $step_time}]
    }
    set plot [dict create name "transient analysis" names {time out} points [llength $times] \
        data [dict create time $times out [dict get $path_run uniform]]]
    set path_image [measure::clock_image $plot $pattern $idle [expr {$path_gain / $measure::filter_gain}]]

    set image_db [expr {20 * log10($worst / $plateau)}]
    set figures [header spectrum $path $plusargs]
    dict set figures symbols $spectrum_symbols
    dict set figures seed $seed
    dict set figures points $count
    dict set figures rate_khz [expr {$rate / 1e3}]
    dict set figures bin_hz $bin_hz
    dict set figures window hann
    dict set figures gain_v $gain
    dict set figures clock_image_db $image_db
    dict set figures clock_image_khz [expr {$where * $bin_hz / 1e3}]
    dict set figures clock_image_path_db $path_image
    dict set figures clock_image_path_line "at most $clock_image_line dB"
    dict set figures clock_image_path_verdict [verdict $path_image $clock_image_line at_most]
    dict set figures inband_rms_v [expr {sqrt($inband)}]
    dict set figures inband_share_pct [expr {$inband / $total * 100}]
    dict set figures spectrum_file $data
    write_record spectrum $figures
}

# The model's figure comes from the linearity record, which must have been made from the
# same parameters.
proc records::run_budget {path plusargs noise_db} {
    variable directory
    if {![string is double -strict $noise_db] || $noise_db != $noise_db || $noise_db <= 0} {
        error "the noise figure must be a positive number of dB (got '$noise_db')"
    }
    set source [file join $directory linearity.txt]
    set linearity [read_record $source]
    foreach key {plusargs level_nonlinearity_db} {
        if {![dict exists $linearity $key]} {
            error "$source has no $key"
        }
    }
    if {[dict get $linearity plusargs] ne [join $plusargs { }]} {
        error "$source was made from other parameters than $path: run make linearity"
    }
    set budget [budget $noise_db [dict get $linearity level_nonlinearity_db]]

    set figures [dict create record budget \
        noise_source "transistor estimate from the noise bench at tt (.noise plus kT/C), not the model" \
        noise_db [dict get $budget noise_db] noise_line [dict get $budget noise_line] \
        noise_verdict [dict get $budget noise_verdict] \
        level_nonlinearity_source "real-number model, from $source" parameters $path \
        plusargs [join $plusargs { }]]
    foreach name {level_nonlinearity total} {
        foreach suffix {db line verdict} {
            dict set figures ${name}_$suffix [dict get $budget ${name}_$suffix]
        }
    }
    write_record budget $figures
}

proc records::main {arguments} {
    variable model
    variable directory
    set usage "usage: tclsh benches/records.tcl linearity|spectrum|budget -args FILE ?-noise_db DB?"
    set record [lindex $arguments 0]
    set options [lrange $arguments 1 end]
    if {$record ni {linearity spectrum budget} || [llength $options] % 2} {
        error $usage
    }
    set options [dict merge {-args "" -noise_db ""} $options]
    if {[llength [dict keys $options]] != 2} {
        error $usage
    }

    # A run that fails leaves no record behind.
    file delete [file join $directory $record.txt]
    if {$record eq "spectrum"} {
        file delete [file join $directory spectrum_data.txt]
    }

    set path [dict get $options -args]
    set plusargs [parameters $path [model_names $model]]
    switch -- $record {
        linearity {
            run_linearity $path $plusargs
        }
        spectrum {
            run_spectrum $path $plusargs
        }
        budget {
            run_budget $path $plusargs [dict get $options -noise_db]
        }
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq "records.tcl"} {
    if {[catch {records::main $::argv} message]} {
        puts stderr "records.tcl: $message"
        exit 1
    }
}

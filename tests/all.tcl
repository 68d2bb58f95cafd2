package require tcltest

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -tmpdir [file join [pwd] build tests] -verbose {body error}
file mkdir [file join [pwd] build tests]

# A failing test named in misses.txt is a listed miss and does not fail the run.
set misses {}
if {[file exists [file join $here misses.txt]]} {
    set channel [open [file join $here misses.txt]]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend misses [lindex $line 0]
        }
    }
    close $channel
}

# Each file's cleanupTests resets tcltest's counts, so the counts are kept here.
set failed_names {}
set passed 0
proc tcltest::ReportFailure {name} {}
rename tcltest::test tcltest::PlainTest
proc tcltest::test {name args} {
    set before_failed $::tcltest::numTests(Failed)
    set before_passed $::tcltest::numTests(Passed)
    uplevel 1 [list tcltest::PlainTest $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before_failed} {
        lappend ::failed_names $name
    }
    if {$::tcltest::numTests(Passed) > $before_passed} {
        incr ::passed
    }
}

foreach file [lsort [glob -directory $here *.test]] {
    uplevel #0 [list source $file]
}

set failed [llength $failed_names]
set unlisted {}
foreach name $failed_names {
    if {$name in $misses} {
        puts "listed miss: $name"
    } else {
        lappend unlisted $name
    }
}
foreach name $misses {
    if {$name ni $failed_names} {
        puts "misses.txt lists $name, which did not fail: take it off the list"
        lappend unlisted $name
    }
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] > 0}]

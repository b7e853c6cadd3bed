# Runs every tests/*.test file in one interpreter. A failure of a test named
# in tests/misses is printed as a listed miss and does not fail the suite.
package require tcltest 2.5
set here [file dirname [file normalize [info script]]]
set top [file dirname $here]
set auto_path [linsert $auto_path 0 [file join $top lib]]
package require hakdropsizer

set ::env(HAKDROPSIZER_RUNS) [file join $top build test-runs]
file mkdir $::env(HAKDROPSIZER_RUNS)
tcltest::configure -testdir $here -verbose {error}

# record the name of each failing test
set failed {}
rename ::tcltest::test ::tcltest::PlainTest
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::PlainTest $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed $name
    }
}

# The test files set global variables of their own, so the suite's own
# bookkeeping stays in a namespace
source [file join $here helpers.tcl]
namespace eval ::suite {
    variable reference {}
    variable started 0
}
if {[file readable [file join $top build reference_cpu_s]]} {
    set channel [open [file join $top build reference_cpu_s]]
    set ::suite::reference [string trim [read $channel]]
    close $channel
}

set ::suite::files [expr {[llength $argv] ? $argv : [lsort [glob -directory $here *.test]]}]
foreach ::suite::file $::suite::files {
    puts "== [file tail $::suite::file]"
    set ::suite::started [::testing::cpu_seconds]
    source $::suite::file
    set ::suite::spent [expr {[::testing::cpu_seconds] - $::suite::started}]
    if {[string is double -strict $::suite::reference] && $::suite::reference > 0} {
        puts [format "cost of %s: %.1f s of CPU, %.1f reference runs" [file tail $::suite::file] $::suite::spent \
            [expr {$::suite::spent / $::suite::reference}]]
    } else {
        puts [format "cost of %s: %.1f s of CPU (no reference run in build/reference_cpu_s)" [file tail $::suite::file] $::suite::spent]
    }
}

set listed {}
set channel [open [file join $here misses]]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*([^#\s]\S*)\s+(.*)$} $line -> name reason]} {
        dict set listed $name $reason
    }
}
close $channel

set unlisted [lmap name $failed {expr {[dict exists $listed $name] ? [continue] : $name}}]
foreach name $failed {
    if {[dict exists $listed $name]} {
        puts "listed miss: $name ([dict get $listed $name])"
    }
}
dict for {name reason} $listed {
    if {$name ni $failed} {
        puts "listed miss that now passes, to be taken off tests/misses: $name"
    }
}
foreach name $unlisted {
    puts "FAILED: $name"
}
set passed $::tcltest::numTests(Passed)
set skipped $::tcltest::numTests(Skipped)
tcltest::cleanupTests
puts "[llength [lmap name $failed {expr {$name in $unlisted ? [continue] : $name}}]] listed misses, $skipped skipped"
puts "$passed passed, [llength $unlisted] failed"
exit [expr {[llength $unlisted] > 0 || $passed == 0}]

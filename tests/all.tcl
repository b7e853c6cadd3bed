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

# CPU seconds of this process and of its waited-for children so far
set ticks [exec getconf CLK_TCK]
proc cpu_seconds {} {
    set channel [open /proc/self/stat]
    set fields [split [string trim [lindex [split [read $channel] )] end]]]
    close $channel
    expr {([lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]) / double($::ticks)}
}
set reference {}
set path [file join $top build reference_cpu_s]
if {[file readable $path]} {
    set channel [open $path]
    set reference [string trim [read $channel]]
    close $channel
}

set only [expr {[llength $argv] ? $argv : [lsort [glob -directory $here *.test]]}]
foreach file $only {
    puts "== [file tail $file]"
    set before [cpu_seconds]
    source $file
    set spent [expr {[cpu_seconds] - $before}]
    if {[string is double -strict $reference] && $reference > 0} {
        puts [format "cost of %s: %.1f s of CPU, %.1f reference runs" [file tail $file] $spent [expr {$spent / $reference}]]
    } else {
        puts [format "cost of %s: %.1f s of CPU (no reference run in build/reference_cpu_s)" [file tail $file] $spent]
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

# Runs every tests/*.test file (or the files given), each in a tclsh of its
# own with a run folder of its own under build/test-runs, as many side by
# side as nproc counts (HAKDROPSIZER_TEST_JOBS gives another number), the
# files known to take longest first. Each file's output is printed whole
# when it ends. A failure of a test named in tests/misses is printed as a
# listed miss and does not fail the suite; a file that ends without its
# counts fails it.
#   tclsh tests/all.tcl [FILE.test ...]
#   tclsh tests/all.tcl --one FILE.test     one file, in this process
package require tcltest 2.5
set here [file dirname [file normalize [info script]]]
set top [file dirname $here]
set auto_path [linsert $auto_path 0 [file join $top lib]]

namespace eval ::suite {
    variable reference {}
    # the files that took longest in the CI run of 7594e1d (CPU seconds:
    # noise 401, register_timing 171, regulation 53, modelcheck 43,
    # offset 16, matching 8), started first in this order
    variable longest {noise.test register_timing.test regulation.test modelcheck.test offset.test matching.test}
}

proc ::suite::reference_run {top} {
    set path [file join $top build reference_cpu_s]
    if {![file readable $path]} {
        return {}
    }
    set channel [open $path]
    set value [string trim [read $channel]]
    close $channel
    return $value
}

# One file in this process: its output, its CPU time, then a line of
# counts and a line for each failed test, which the parent reads
proc ::suite::one {top here file} {
    package require hakdropsizer
    set ::env(HAKDROPSIZER_RUNS) [file join $top build test-runs [file rootname [file tail $file]]]
    file mkdir $::env(HAKDROPSIZER_RUNS)
    tcltest::configure -testdir $here -verbose {error}
    set ::suite::failed {}
    rename ::tcltest::test ::tcltest::PlainTest
    proc ::tcltest::test {name args} {
        set before $::tcltest::numTests(Failed)
        uplevel 1 [list ::tcltest::PlainTest $name {*}$args]
        if {$::tcltest::numTests(Failed) > $before} {
            lappend ::suite::failed $name
        }
    }
    # the test files set global variables of their own
    source [file join $here helpers.tcl]
    puts "== [file tail $file]"
    set started [::testing::cpu_seconds]
    uplevel #0 [list source $file]
    set spent [expr {[::testing::cpu_seconds] - $started}]
    set reference [reference_run $top]
    if {[string is double -strict $reference] && $reference > 0} {
        puts [format "cost of %s: %.1f s of CPU, %.1f reference runs" [file tail $file] $spent [expr {$spent / $reference}]]
    } else {
        puts [format "cost of %s: %.1f s of CPU (no reference run in build/reference_cpu_s)" [file tail $file] $spent]
    }
    set passed $::tcltest::numTests(Passed)
    set skipped $::tcltest::numTests(Skipped)
    set failed [llength $::suite::failed]
    tcltest::cleanupTests
    foreach name $::suite::failed {
        puts "suite: failed $name"
    }
    puts "suite: counts $passed $skipped $failed"
}

# The files in the order they start: the longest first, then the rest by name
proc ::suite::order {files} {
    variable longest
    set first {}
    foreach name $longest {
        foreach file $files {
            if {[file tail $file] eq $name} {
                lappend first $file
            }
        }
    }
    concat $first [lmap file [lsort $files] {expr {$file in $first ? [continue] : $file}}]
}

# The counts and failed tests of a file's output: a dict of passed, skipped
# and failed (names), or an error where the counts are missing or garbled
proc ::suite::parse {file output} {
    set names {}
    set counts {}
    foreach line [split $output \n] {
        if {[regexp {^suite: failed (\S+)$} $line -> name]} {
            lappend names $name
        } elseif {[string match "suite: counts*" $line]} {
            if {![regexp {^suite: counts (\d+) (\d+) (\d+)$} $line -> passed skipped failed]} {
                error "[file tail $file] printed garbled counts: $line"
            }
            set counts [list $passed $skipped $failed]
        }
    }
    if {$counts eq ""} {
        error "[file tail $file] ended without its counts"
    }
    lassign $counts passed skipped failed
    if {$failed != [llength $names]} {
        error "[file tail $file] counted $failed failures but named [llength $names]"
    }
    dict create passed $passed skipped $skipped failed $names
}

proc ::suite::jobs {} {
    if {[info exists ::env(HAKDROPSIZER_TEST_JOBS)]} {
        set count $::env(HAKDROPSIZER_TEST_JOBS)
        if {![string is integer -strict $count] || $count < 1} {
            error "HAKDROPSIZER_TEST_JOBS is '$count', not a number of files to run at once"
        }
        return $count
    }
    set count [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
    expr {[string is integer -strict $count] && $count > 0 ? $count : 1}
}

proc ::suite::start {script file} {
    variable running
    variable outputs
    set channel [open |[list [info nameofexecutable] $script --one $file 2>@1] r]
    fconfigure $channel -blocking 0
    dict set running $channel $file
    dict set outputs $file {}
    fileevent $channel readable [list ::suite::collect $channel]
}

proc ::suite::collect {channel} {
    variable running
    variable outputs
    variable statuses
    variable queue
    variable script
    set file [dict get $running $channel]
    dict append outputs $file [::read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    dict set statuses $file $status
    dict unset running $channel
    puts -nonewline [dict get $outputs $file]
    flush stdout
    if {[llength $queue]} {
        set queue [lassign $queue next]
        start $script $next
    }
    if {![dict size $running]} {
        set ::suite::done 1
    }
}

if {[lindex $argv 0] eq "--one"} {
    ::suite::one $top $here [file normalize [lindex $argv 1]]
    exit 0
}

set ::suite::files [::suite::order [expr {[llength $argv] ? [lmap file $argv {file normalize $file}] : [glob -directory $here *.test]}]]
set ::suite::script [file normalize [info script]]
set ::suite::running {}
set ::suite::outputs {}
set ::suite::statuses {}
set ::suite::queue $::suite::files
set ::suite::width [::suite::jobs]
set ::suite::started [clock milliseconds]
puts "running [llength $::suite::files] test files, up to $::suite::width side by side"
while {[llength $::suite::queue] && [dict size $::suite::running] < $::suite::width} {
    set ::suite::queue [lassign $::suite::queue ::suite::next]
    ::suite::start $::suite::script $::suite::next
}
vwait ::suite::done

set failed {}
set passed 0
set skipped 0
set broken {}
foreach file $::suite::files {
    if {[catch {::suite::parse $file [dict get $::suite::outputs $file]} counts]} {
        lappend broken $counts
        continue
    }
    if {[dict get $::suite::statuses $file] != 0} {
        lappend broken "[file tail $file] ended with status [dict get $::suite::statuses $file]"
    }
    incr passed [dict get $counts passed]
    incr skipped [dict get $counts skipped]
    lappend failed {*}[dict get $counts failed]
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
# a listed test passes only where the whole suite ran
dict for {name reason} $listed {
    if {![llength $argv] && $name ni $failed} {
        puts "listed miss that now passes, to be taken off tests/misses: $name"
    }
}
foreach name $unlisted {
    puts "FAILED: $name"
}
foreach problem $broken {
    puts "FAILED: $problem"
}
puts [format "test files: %.0f s of wall time, up to %d side by side" \
    [expr {([clock milliseconds] - $::suite::started) / 1000.0}] $::suite::width]
puts "[expr {[llength $failed] - [llength $unlisted]}] listed misses, $skipped skipped"
puts "$passed passed, [expr {[llength $unlisted] + [llength $broken]}] failed"
exit [expr {[llength $unlisted] > 0 || [llength $broken] > 0 || $passed == 0}]

# The cost accounting: the reference run, the CPU time of a run and of a
# part of make test, each against this process's own count of its children
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set cost [file join $::testing::root tests cost]
set folder [::testing::scratch cost]

# A command of about a second of CPU
set busy [list tclsh << "set s 0; for {set i 0} {\$i < 3000000} {incr i} {incr s \$i}"]

test cost-reference "the reference run repeats its offset, and its CPU time agrees with this process's count within 20%" -body {
    set before [::testing::cpu_seconds]
    set outcome [::hakdropsizer::benches::reference]
    set counted [expr {[::testing::cpu_seconds] - $before}]
    puts [format "reference run: %.2f s by the shell's times, %.2f s by /proc/self/stat" [dict get $outcome cpu_s] $counted]
    list [format %.4f [dict get $outcome offset_mv]] [expr {abs([dict get $outcome cpu_s] - $counted) <= 0.2 * $counted + 0.05}]
} -result {-1.5898 1}

test cost-run-missing "a run that left no CPU time fails" -body {
    set run [::testing::scratch cost-missing]
    ::testing::message {::hakdropsizer::ngspice::cpu $run}
} -match glob -result "ngspice run */cost-missing left no CPU time"

test cost-run-garbled "a run whose CPU time can't be read fails" -body {
    set run [::testing::scratch cost-garbled]
    ::testing::write [file join $run cpu.txt] "0m0.000000s 0m0.000000s\n0m5.8s\n"
    ::testing::message {::hakdropsizer::ngspice::cpu $run}
} -match glob -result "ngspice run */cost-garbled left a CPU time that can't be read"

test cost-run-minutes "minutes and system time count: 1m2.5s of user and 0m0.5s of system time are 63 s" -body {
    set run [::testing::scratch cost-minutes]
    ::testing::write [file join $run cpu.txt] "0m0.000000s 0m0.000000s\n1m2.500000s 0m0.500000s\n"
    ::hakdropsizer::ngspice::cpu $run
} -result 63.0

test cost-part "a part's CPU time agrees with this process's count within 20%, and the total adds the parts" -body {
    set ::env(HAKDROPSIZER_COSTS) [file join $folder costs]
    exec $cost --start
    set before [::testing::cpu_seconds]
    set first [exec $cost first {*}$busy]
    set second [exec $cost second {*}$busy]
    set counted [expr {[::testing::cpu_seconds] - $before}]
    set total [exec $cost --total]
    unset ::env(HAKDROPSIZER_COSTS)
    regexp {cost of first: ([\d.]+) s of CPU} $first -> one
    regexp {cost of second: ([\d.]+) s of CPU} $second -> two
    regexp {cost of make test: ([\d.]+) s of CPU} $total -> sum
    puts [format "two parts: %.1f and %.1f s by tests/cost, %.2f s by /proc/self/stat" $one $two $counted]
    list [expr {abs($one + $two - $counted) <= 0.2 * $counted + 0.2}] [expr {abs($sum - $one - $two) < 0.11}]
} -result {1 1}

test cost-part-status "a part that fails keeps its exit status, and its cost is still counted" -body {
    set ::env(HAKDROPSIZER_COSTS) [file join $folder costs-failed]
    exec $cost --start
    set status [catch {exec $cost failing sh -c "exit 3"} message options]
    unset ::env(HAKDROPSIZER_COSTS)
    set channel [open [file join $folder costs-failed]]
    set recorded [string trim [read $channel]]
    close $channel
    list $status [lindex [dict get $options -errorcode] end] $recorded
} -result {1 3 {failing 0.0 0.0}}

test cost-total-empty "a total with no part recorded fails" -body {
    set ::env(HAKDROPSIZER_COSTS) [file join $folder none]
    set status [catch {exec $cost --total} message]
    unset ::env(HAKDROPSIZER_COSTS)
    list $status $message
} -match glob -result {1 {no costs were recorded in */none}}

test cost-total-no-start "a total whose start was not noted fails" -body {
    set ::env(HAKDROPSIZER_COSTS) [file join $folder no-start]
    file delete [file join $folder no-start.start]
    ::testing::write [file join $folder no-start] "tests 1.0 2.0\n"
    set status [catch {exec $cost --total} message]
    unset ::env(HAKDROPSIZER_COSTS)
    list $status $message
} -match glob -result {1 {the start of make test was not noted in */no-start.start (tests/cost --start)}}

test cost-total-garbled "a total over a garbled line of costs fails" -body {
    set ::env(HAKDROPSIZER_COSTS) [file join $folder garbled]
    exec $cost --start
    ::testing::write [file join $folder garbled] "tests 1.0 2.0\nsignoff 1.0\n"
    set status [catch {exec $cost --total} message]
    unset ::env(HAKDROPSIZER_COSTS)
    list $status $message
} -match glob -result {1 {a line of */garbled is garbled}}

# Two parts of about a second of CPU each, side by side: each counts its own
# CPU, their walls overlap, and the share of the whole is the CPU over the
# wall time and the cores
test cost-side-by-side "two parts side by side: each its own CPU, and the whole's share against a hand figure" -body {
    set ::env(HAKDROPSIZER_COSTS) [file join $folder side]
    exec $cost --start
    set first [open |[list $cost first {*}$busy] r]
    set second [open |[list $cost second {*}$busy] r]
    set outputs [list [read $first] [read $second]]
    close $first
    close $second
    set total [exec $cost --total]
    unset ::env(HAKDROPSIZER_COSTS)
    set cores [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
    regexp {cost of first: ([\d.]+) s of CPU, .*, ([\d.]+) s of wall time} [lindex $outputs 0] -> cpu1 wall1
    regexp {cost of second: ([\d.]+) s of CPU, .*, ([\d.]+) s of wall time} [lindex $outputs 1] -> cpu2 wall2
    regexp {cost of make test: ([\d.]+) s of CPU, .*, ([\d.]+) s of wall time, (\d+)% of (\d+) cores} $total -> sum wall share count
    set hand [expr {100.0 * $sum / ($wall * $cores)}]
    puts [format "side by side: %.1f and %.1f s of CPU in %.1f and %.1f s; whole %.1f s of CPU in %.1f s, %d%% of %d cores (hand %.1f%%)" \
        $cpu1 $cpu2 $wall1 $wall2 $sum $wall $share $count $hand]
    list [expr {$cpu1 > 0.3 && $cpu2 > 0.3}] [expr {abs($sum - $cpu1 - $cpu2) < 0.11}] [expr {$count == $cores}] \
        [expr {abs($share - $hand) <= 1.0}] [expr {$wall < $wall1 + $wall2 || $cores == 1}]
} -result {1 1 1 1 1}

# Shared by the test files
namespace eval ::testing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable ticks [exec getconf CLK_TCK]
}

# CPU seconds of this process and of its waited-for children so far
proc ::testing::cpu_seconds {} {
    variable ticks
    set channel [open /proc/self/stat]
    set fields [split [string trim [lindex [split [read $channel] )] end]]]
    close $channel
    expr {([lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]) / double($ticks)}
}

# The error message of a script, or "no error"
proc ::testing::message {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc ::testing::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc ::testing::scratch {name} {
    set folder [file join $::env(HAKDROPSIZER_RUNS) $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Relative difference of a and b
proc ::testing::off {a b} {
    expr {abs($a - $b) / abs($b)}
}

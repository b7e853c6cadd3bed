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

# A script run with the pool starting each distinct job once: jobs of the
# same deck, figures and options take the outcome of the first of them.
# This holds only for decks that give the same figures at every start (a
# fixed seed, trrandom and no trnoise), and the later jobs leave no folder.
proc ::testing::once_per_deck {script} {
    rename ::hakdropsizer::ngspice::pool ::hakdropsizer::ngspice::pool_of_every_job
    proc ::hakdropsizer::ngspice::pool {jobs} {
        set distinct {}
        set places {}
        foreach job $jobs {
            set key [lrange $job 1 end]
            if {![dict exists $places $key]} {
                dict set places $key [llength $distinct]
                lappend distinct $job
            }
        }
        set outcomes [pool_of_every_job $distinct]
        lmap job $jobs {lindex $outcomes [dict get $places [lrange $job 1 end]]}
    }
    try {
        uplevel 1 $script
    } finally {
        rename ::hakdropsizer::ngspice::pool {}
        rename ::hakdropsizer::ngspice::pool_of_every_job ::hakdropsizer::ngspice::pool
    }
}

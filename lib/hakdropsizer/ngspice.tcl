# ngspice in batch: one folder, one thread and a fixed seed per run, a pool
# as wide as the machine, and results read only from 'name = value' lines.
namespace eval ::hakdropsizer::ngspice {
    variable running 0
    variable finished {}
    variable output
    # Start-up lines of every run. ng_nomodcheck skips BSIM4's parameter
    # check, which saves minutes a start of a whole-block deck; the model
    # check runs without it.
    variable init {{set num_threads=1} {set ng_nomodcheck} {set norefvalue} {set numdgt=10} {set ngbehavior=hsa}}
    # Lines of a log that void its run
    variable error_pattern {(?i)^\s*(error\M|fatal\M)|simulation\(s\) aborted|timestep too small|no such command|is not a valid .* line, ignored|^\s*undefined parameter|unable to open input file|too (few|many) parameters for subcircuit|could not find a valid modelname|\.meas.* failed!|^\s*\S+\s*=\s*failed}
}

proc ::hakdropsizer::ngspice::cores {} {
    if {[info exists ::env(HAKDROPSIZER_JOBS)]} {
        if {![string is integer -strict $::env(HAKDROPSIZER_JOBS)] || $::env(HAKDROPSIZER_JOBS) < 1} {
            error "HAKDROPSIZER_JOBS is '$::env(HAKDROPSIZER_JOBS)', not a number of ngspice runs at once"
        }
        return $::env(HAKDROPSIZER_JOBS)
    }
    # nproc honours OMP_NUM_THREADS, which is 1 where ngspice runs are set up
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc ::hakdropsizer::ngspice::runs_dir {} {
    set folder [file join $::hakdropsizer::root build runs]
    if {[info exists ::env(HAKDROPSIZER_RUNS)] && $::env(HAKDROPSIZER_RUNS) ne ""} {
        set folder $::env(HAKDROPSIZER_RUNS)
    }
    file mkdir $folder
    return $folder
}

# Write a run's folder: the deck and the start-up file that sets one thread
proc ::hakdropsizer::ngspice::prepare {folder deck {lines {}}} {
    variable init
    if {![llength $lines]} {
        set lines $init
    }
    if {"set num_threads=1" ni $lines} {
        error "the start-up lines of $folder do not set one thread"
    }
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $lines \n]
    close $channel
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    if {![regexp {(?i)\n\.end\s*$} $deck]} {
        puts $channel "\n.end"
    }
    close $channel
}

# {name {values}} of every 'name = value' line; a value that is no number is kept as text
proc ::hakdropsizer::ngspice::parse {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)} $line -> name value]} {
            dict lappend found [string tolower $name] $value
        }
    }
    return $found
}

# The error lines of a log, the first few
proc ::hakdropsizer::ngspice::errors {text} {
    variable error_pattern
    set found {}
    foreach line [split $text \n] {
        if {[regexp -- $error_pattern $line]} {
            lappend found [string trim $line]
        }
    }
    lrange $found 0 2
}

# The last numeric value of each wanted figure; a missing or unparsed one fails
proc ::hakdropsizer::ngspice::figures {results wanted folder} {
    set values {}
    foreach name $wanted {
        set key [string tolower $name]
        if {![dict exists $results $key]} {
            error "ngspice run $folder printed no figure $name"
        }
        set value [lindex [dict get $results $key] end]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "ngspice run $folder printed $name = $value, which is not a number"
        }
        dict set values $key $value
    }
    return $values
}

proc ::hakdropsizer::ngspice::read_log {folder} {
    set path [file join $folder run.log]
    if {![file readable $path]} {
        error "ngspice run $folder left no log"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc ::hakdropsizer::ngspice::judge {folder status wanted} {
    set text [read_log $folder]
    set found [errors $text]
    if {[llength $found]} {
        error "ngspice run $folder failed: [join $found {; }]"
    }
    if {$status != 0} {
        error "ngspice run $folder failed: exit status $status"
    }
    dict create log $text results [parse $text] figures [figures [parse $text] $wanted $folder] cpu_s [cpu $folder]
}

# CPU seconds of a run's ngspice: the children's line of the shell's times
proc ::hakdropsizer::ngspice::cpu {folder} {
    set path [file join $folder cpu.txt]
    if {![file readable $path]} {
        error "ngspice run $folder left no CPU time"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] != 2 || ![regexp {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$} [lindex $lines 1] -> user_m user_s system_m system_s]} {
        error "ngspice run $folder left a CPU time that can't be read"
    }
    expr {60 * $user_m + $user_s + 60 * $system_m + $system_s}
}

# Run one deck in build/runs/NAME; returns {log results figures}
proc ::hakdropsizer::ngspice::run {name deck {wanted {}}} {
    lindex [pool [list [list $name $deck $wanted]]] 0
}

# Run decks {name deck wanted ?options?} at most one per core at a time;
# returns their outcomes in order. Every run is waited for, and the first
# failure is raised. Options: init, the start-up lines in place of the
# usual ones, and raw 1, which returns {log status cpu_s} unjudged for a
# caller that reads the errors itself.
proc ::hakdropsizer::ngspice::pool {jobs} {
    variable running
    variable finished
    set width [cores]
    set waiting {}
    set index 0
    set raw {}
    foreach job $jobs {
        lassign $job name deck wanted options
        set options [dict merge {init {} raw 0} $options]
        set folder [file join [runs_dir] $name]
        prepare $folder $deck [dict get $options init]
        lappend waiting [list $index $folder $wanted]
        lappend raw [dict get $options raw]
        incr index
    }
    set finished {}
    set running 0
    set outcomes [lrepeat [llength $jobs] {}]
    while {[llength $waiting] || $running} {
        while {[llength $waiting] && $running < $width} {
            set waiting [lassign $waiting next]
            start {*}$next
        }
        vwait ::hakdropsizer::ngspice::running
    }
    set failures {}
    foreach {index folder wanted status} $finished {
        if {[lindex $raw $index]} {
            if {[catch {dict create log [read_log $folder] status $status cpu_s [cpu $folder]} outcome]} {
                lappend failures $outcome
            } else {
                lset outcomes $index $outcome
            }
        } elseif {[catch {judge $folder $status $wanted} outcome]} {
            lappend failures $outcome
        } else {
            lset outcomes $index $outcome
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $outcomes
}

# The shell stays until ngspice ends and then prints its exit status, so
# the pipe closes only when the run is over. ngspice's stdout is
# line-buffered, because in blocks a printed line could be cut by a note
# on stderr, such as the gmin stepping of an operating point after a
# reset, and its figure read as text.
proc ::hakdropsizer::ngspice::start {index folder wanted} {
    variable running
    variable output
    set command [list sh -c "OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=. stdbuf -oL ngspice -b deck.sp > run.log 2>&1; status=\$?; times > cpu.txt; echo status=\$status"]
    set here [pwd]
    cd $folder
    try {
        set channel [open |$command r]
    } on error message {
        cd $here
        error "ngspice can't be started in $folder: $message"
    }
    cd $here
    fconfigure $channel -blocking 0
    set output($channel) ""
    fileevent $channel readable [list ::hakdropsizer::ngspice::done $channel $index $folder $wanted]
    incr running
}

proc ::hakdropsizer::ngspice::done {channel index folder wanted} {
    variable running
    variable finished
    variable output
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    set status 1
    regexp {status=(\d+)} $output($channel) -> status
    unset output($channel)
    lappend finished $index $folder $wanted $status
    incr running -1
}

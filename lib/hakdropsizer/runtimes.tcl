# The stretches of a signoff run, read from the times of the files that it
# left, and the estimate of CI's wall time on slower machines. signoff
# writes a command bench's folder, netlist, header and command line when
# it queues the run, so such a run counts as started when the first file
# in a folder below its own is written (the runs/ that our command fills).
# A deck bench's folder holds no folder and is written as its run starts.
# Either run ends when its last file is written.
namespace eval ::hakdropsizer::runtimes {
    # the slowest reference run recorded before the record of CI runs, on
    # a loaded machine, in s
    variable slowest_reference 5.9
    # CI's landing limit and the point at which its cost is a design fault, in s
    variable landing_limit 7200
    variable fault_limit 5400
    variable hour 3600
}

# Every regular file under a folder, links left out
proc ::hakdropsizer::runtimes::files {folder} {
    set found {}
    set pending [list $folder]
    while {[llength $pending]} {
        set pending [lassign $pending current]
        foreach path [lsort [glob -nocomplain -directory $current * .*]] {
            if {[file tail $path] in {. ..} || [file type $path] eq "link"} {
                continue
            }
            if {[file isdirectory $path]} {
                lappend pending $path
            } elseif {[file isfile $path]} {
                lappend found $path
            }
        }
    }
    return $found
}

# The start and end of a run folder in seconds since 1970: the first file
# written below its own folder, or in it where it holds no folder, and the
# last file written anywhere in it
proc ::hakdropsizer::runtimes::run_span {folder} {
    set below Inf
    set own Inf
    set end -Inf
    foreach path [files $folder] {
        set time [file mtime $path]
        set end [expr {max($end, $time)}]
        if {[file dirname $path] ne $folder} {
            set below [expr {min($below, $time)}]
        } else {
            set own [expr {min($own, $time)}]
        }
    }
    if {[llength [glob -nocomplain -types d -directory $folder *]]} {
        if {$below == Inf} {
            error "the run folder $folder holds no file that its run wrote"
        }
        return [list $below $end]
    }
    if {$own == Inf} {
        error "the run folder $folder holds no file"
    }
    list $own $end
}

# The span of a folder of tools: its first command line (NAME.cmd, written
# as each tool starts) to its last file
proc ::hakdropsizer::runtimes::tool_span {folder} {
    set start Inf
    set end -Inf
    foreach path [files $folder] {
        set time [file mtime $path]
        set end [expr {max($end, $time)}]
        if {[string match *.cmd $path]} {
            set start [expr {min($start, $time)}]
        }
    }
    if {$start == Inf} {
        error "the folder $folder holds no tool's command line"
    }
    list $start $end
}

# The bench runs of a signoff run folder: a list of {bench run start end}
proc ::hakdropsizer::runtimes::bench_runs {root} {
    set spec [file join $root spec]
    if {![file isdirectory $spec]} {
        error "the signoff run $root has no spec folder"
    }
    set runs {}
    foreach bench [lsort [glob -nocomplain -types d -directory $spec *]] {
        foreach run [lsort [glob -nocomplain -types d -directory $bench *]] {
            lappend runs [list [file tail $bench] [file tail $run] {*}[run_span $run]]
        }
    }
    if {![llength $runs]} {
        error "the signoff run $root holds no bench run"
    }
    return $runs
}

# The start-up run against the other bench runs: its start and end, how
# many runs started before it, the first start and the last end
proc ::hakdropsizer::runtimes::startup_place {runs} {
    set startup [lsearch -all -inline -index 0 $runs startup]
    if {[llength $startup] != 1} {
        error "the signoff run holds [llength $startup] start-up runs, not one"
    }
    lassign [lindex $startup 0] - - start end
    set before 0
    set first Inf
    set last -Inf
    foreach run $runs {
        lassign $run - - run_start run_end
        if {$run_start < $start} {
            incr before
        }
        set first [expr {min($first, $run_start)}]
        set last [expr {max($last, $run_end)}]
    }
    dict create start $start end $end before $before first $first last $last count [llength $runs]
}

# The bench run of the longest wall time: {bench/run seconds}
proc ::hakdropsizer::runtimes::longest_run {runs} {
    set longest {}
    foreach run $runs {
        lassign $run bench name start end
        if {![llength $longest] || $end - $start > [lindex $longest 1]} {
            set longest [list $bench/$name [expr {$end - $start}]]
        }
    }
    return $longest
}

# The rows of a table file that a description names: each a list of its
# fields, with count fields, of which the first text ones are words and
# the rest numbers; blank lines and comments are skipped
proc ::hakdropsizer::runtimes::read_rows {path what count words {positive 0}} {
    if {![file readable $path]} {
        error "$what $path is missing"
    }
    set rows {}
    set number 0
    foreach line [split [::hakdropsizer::views::read_text $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set bad [expr {[llength $fields] != $count}]
        foreach field [lrange $fields $words end] {
            if {![string is double -strict $field] || ($positive && $field <= 0)} {
                set bad 1
            }
        }
        if {$bad} {
            error "line $number of $what $path is garbled: $line"
        }
        lappend rows $fields
    }
    return $rows
}

# The parts of make test from its cost file: a dict of label and {cpu wall}
proc ::hakdropsizer::runtimes::read_costs {path} {
    set parts {}
    foreach row [read_rows $path "the cost file" 3 1] {
        dict set parts [lindex $row 0] [lrange $row 1 2]
    }
    return $parts
}

# The recorded CI runs, oldest first: a list of dicts of commit, date,
# reference (s), wall (s) and cpu (s)
proc ::hakdropsizer::runtimes::read_history {path} {
    set runs {}
    foreach row [read_rows $path "the record of CI runs" 5 2 1] {
        lassign $row commit date reference wall cpu
        lappend runs [dict create commit $commit date $date reference $reference wall $wall cpu $cpu]
    }
    if {[llength $runs] < 3} {
        error "the record of CI runs $path holds [llength $runs] runs, fewer than three"
    }
    return $runs
}

# The slowest reference run of the last three recorded CI runs: {seconds commit}
proc ::hakdropsizer::runtimes::slowest_recent {history} {
    set slowest {}
    foreach run [lrange $history end-2 end] {
        if {![llength $slowest] || [dict get $run reference] > [lindex $slowest 0]} {
            set slowest [list [dict get $run reference] [dict get $run commit]]
        }
    }
    return $slowest
}

# The slowest reference run ever recorded: {seconds source}, the record's
# slowest where it is slower than the one before the record
proc ::hakdropsizer::runtimes::slowest_ever {history} {
    variable slowest_reference
    set slowest [list $slowest_reference "before the record"]
    foreach run $history {
        if {[dict get $run reference] > [lindex $slowest 0]} {
            set slowest [list [dict get $run reference] [dict get $run commit]]
        }
    }
    return $slowest
}

# A wall time measured with a reference run of measured seconds, on a
# machine whose reference run takes reference seconds
proc ::hakdropsizer::runtimes::scaled {wall measured reference} {
    if {![string is double -strict $measured] || $measured <= 0} {
        error "the reference run of this CI run is '$measured', not a time"
    }
    expr {$wall * $reference / $measured}
}

# How a wall time stands against CI's limits
proc ::hakdropsizer::runtimes::verdict {wall} {
    variable hour
    variable fault_limit
    variable landing_limit
    if {$wall > $landing_limit} {
        return "past the 120-minute landing limit"
    }
    if {$wall > $fault_limit} {
        return "past 90 minutes, a design fault"
    }
    if {$wall > $hour} {
        return "past the hour"
    }
    return "within the hour"
}

proc ::hakdropsizer::runtimes::clock_time {seconds} {
    clock format [expr {int($seconds)}] -format %H:%M:%S -gmt 1
}

# The start of make test, from the file that tests/cost --start wrote
proc ::hakdropsizer::runtimes::read_start {path} {
    if {![file readable $path]} {
        error "the start of make test was not noted in $path"
    }
    set value [string trim [::hakdropsizer::views::read_text $path]]
    if {![string is double -strict $value] || $value <= 0} {
        error "the start of make test in $path is '$value', not a time"
    }
    return $value
}

# The text of the report: the sign-off's stretches, the longest serial
# chain (the build, the sign-off up to its first bench run, the longest
# bench run and the longest fault) and the estimates at slower reference
# runs.
# costs is make test's cost file, beside which lie the noted start and the
# reference run's CPU seconds; now is the end of make test.
proc ::hakdropsizer::runtimes::report {root costs history {now {}}} {
    variable slowest_reference
    if {$now eq ""} {
        set now [clock milliseconds]
        set now [expr {$now / 1000.0}]
    }
    set parts [read_costs $costs]
    foreach part {reference build signoff} {
        if {![dict exists $parts $part]} {
            error "the cost file $costs holds no part '$part'"
        }
    }
    set wall [expr {$now - [read_start $costs.start]}]
    set reference_file [file join [file dirname $costs] reference_cpu_s]
    if {![file readable $reference_file]} {
        error "the reference run's CPU time $reference_file is missing"
    }
    set measured [string trim [::hakdropsizer::views::read_text $reference_file]]
    set history [read_history $history]
    set runs [bench_runs $root]
    set place [startup_place $runs]
    set marker [file join $root .signoff]
    if {![file exists $marker]} {
        error "the signoff run $root has no start marker (.signoff)"
    }
    set signoff_started [file mtime $marker]
    set lines {}

    # the stretches
    foreach folder {cells drc} {
        set path [file join $root $folder]
        if {![file isdirectory $path]} {
            error "the signoff run $root has no $folder folder"
        }
        lassign [tool_span $path] start end
        lappend lines [format "%-28s %s to %s, %.0f s" "sign-off $folder" [clock_time $start] [clock_time $end] [expr {$end - $start}]]
    }
    dict with place {
        lappend lines [format "%-28s %s to %s, %.0f s" "bench runs ($count)" [clock_time $first] [clock_time $last] [expr {$last - $first}]]
        lappend lines [format "%-28s %s to %s, %.0f s; %s" "start-up run" [clock_time $start] [clock_time $end] [expr {$end - $start}] \
            [expr {$before ? "$before bench runs started before it" : "no bench run started before it"}]]
        set first_run $first
    }
    set longest_fault 0.0
    set faults [file join $root faults]
    if {[file isdirectory $faults]} {
        set fault_first Inf
        set fault_last -Inf
        foreach folder [lsort [glob -nocomplain -types d -directory $faults *]] {
            lassign [tool_span $folder] start end
            set fault_first [expr {min($fault_first, $start)}]
            set fault_last [expr {max($fault_last, $end)}]
            set longest_fault [expr {max($longest_fault, $end - $start)}]
            lappend lines [format "%-28s %s to %s, %.0f s" "fault [file tail $folder]" [clock_time $start] [clock_time $end] [expr {$end - $start}]]
        }
        if {$fault_first == Inf} {
            error "the faults folder $faults holds no fault"
        }
        lappend lines [format "%-28s %s to %s, %.0f s" faults [clock_time $fault_first] [clock_time $fault_last] [expr {$fault_last - $fault_first}]]
    } else {
        lappend lines [format "%-28s %s" faults "not run"]
    }

    # the chain and the estimates
    lassign [longest_run $runs] longest_name longest_wall
    lassign [dict get $parts build] - build_wall
    set chain [expr {$build_wall + ($first_run - $signoff_started) + $longest_wall + $longest_fault}]
    lappend lines [format "longest serial chain: %.0f s (the build %.0f, the sign-off to its first bench run %.0f, the longest bench run %.0f (%s), the longest fault %.0f)" \
        $chain $build_wall [expr {$first_run - $signoff_started}] $longest_wall $longest_name $longest_fault]
    lappend lines [format "make test: %.0f s of wall time with a reference run of %s s, %s" $wall $measured [verdict $wall]]
    lassign [slowest_recent $history] recent commit
    lassign [slowest_ever $history] slowest source
    set references [list $recent "the slowest of the last three recorded CI runs, $commit" \
        $slowest_reference "the slowest recorded before the record of CI runs"]
    if {$source ne "before the record"} {
        lappend references $slowest "the slowest ever recorded, $source"
    }
    foreach {reference why} $references {
        set estimate [scaled $wall $measured $reference]
        lappend lines [format "at a reference run of %.2f s (%s): %.0f s of wall time, %s; the chain %.0f s" \
            $reference $why $estimate [verdict $estimate] [scaled $chain $measured $reference]]
    }
    join $lines \n
}

# The command: the report of build/signoff/NAME beside make test's costs
proc ::hakdropsizer::runtimes::command {args} {
    lassign [::hakdropsizer::target::load {*}$args] spec
    set top $::hakdropsizer::root
    report [file join $top build signoff [dict get $spec name]] [file join $top build costs] [file join $top tests ci_runs]
}

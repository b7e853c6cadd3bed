# The stretches of a signoff run from its file times, and the estimate of
# CI's wall time at slower reference runs
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# A file written at a time given in seconds after 17:00:00 on 2026-12-24
set base [clock scan "2026-12-24 17:00:00" -format "%Y-%m-%d %H:%M:%S" -gmt 1]
proc written {path seconds {text x}} {
    ::testing::write $path $text
    file mtime $path [expr {$::base + $seconds}]
    return $path
}

# A signoff run folder: the start marker at 0 s, extraction and DRC, a
# start-up run and two regulation runs queued at 20 s, and two faults.
# startup gives the start-up run's start and end.
proc signoff_tree {name {startup {60 1800}}} {
    set root [::testing::scratch $name]
    written [file join $root .signoff] 0
    written [file join $root cells dldo extract.log.cmd] 2
    written [file join $root cells dldo extract.log] 15
    written [file join $root drc main.log.cmd] 5
    written [file join $root drc main.log] 70
    foreach {bench run start end} [list startup tt_iload_0.001 {*}$startup regulation tt_iload_0.001 22 900 regulation ss_cold_iload_0.001 23 1500] {
        set folder [file join $root spec $bench $run]
        written [file join $folder command.log.cmd] 20
        written [file join $folder header.spice] 20
        written [file join $folder runs $bench deck.sp] $start
        written [file join $folder runs $bench run.log] $end
        written [file join $folder command.log] $end
    }
    written [file join $root faults half_unit_width build.log.cmd] 1810
    written [file join $root faults half_unit_width build.log] 2200
    written [file join $root faults set_b_tied_high build.log.cmd] 1805
    written [file join $root faults set_b_tied_high build.log] 1900
    return $root
}

# make test's cost file, its start and the reference run, in a folder of
# their own
proc cost_files {name {reference 3.40}} {
    set folder [::testing::scratch $name]
    ::testing::write [file join $folder costs] "reference 3.4 3.4\nbuild 250.0 100.0\nsignoff 20000.0 2200.0\ntests 3000.0 2000.0\n"
    ::testing::write [file join $folder costs.start] "[expr {$::base - 120}]\n"
    ::testing::write [file join $folder reference_cpu_s] "$reference\n"
    file join $folder costs
}

set history [::testing::write [file join [::testing::scratch runtimes-history] ci_runs] \
    "# commit day reference wall cpu\na 2026-12-23 6.00 3000 12000\nb 2026-12-24 3.50 3100 13000\nc 2026-12-24 3.90 3200 14000\nd 2026-12-24 3.60 3300 15000\n"]

test runtimes-run-span "a run starts with the first file below its folder and ends with its last file" -body {
    set root [signoff_tree runtimes-span]
    lmap time [::hakdropsizer::runtimes::run_span [file join $root spec regulation ss_cold_iload_0.001]] {expr {$time - $base}}
} -result {23 1500}

test runtimes-deck-span "a deck bench's run, with no folder of its own below, spans its own files" -body {
    set folder [::testing::scratch runtimes-deck]
    written [file join $folder run.sp] 30
    written [file join $folder run.log.cmd] 31
    written [file join $folder run.log] 34
    lmap time [::hakdropsizer::runtimes::run_span $folder] {expr {$time - $base}}
} -result {30 34}

test runtimes-run-empty "a run folder with nothing written below it, or an empty one, fails" -body {
    set folder [::testing::scratch runtimes-empty]
    written [file join $folder command.log.cmd] 20
    file mkdir [file join $folder runs]
    set empty [::testing::scratch runtimes-empty-deck]
    list [::testing::message {::hakdropsizer::runtimes::run_span $folder}] [::testing::message {::hakdropsizer::runtimes::run_span $empty}]
} -match glob -result {{the run folder * holds no file that its run wrote} {the run folder * holds no file}}

test runtimes-tool-span "a folder of tools spans its first command line to its last file; one without a command line fails" -body {
    set root [signoff_tree runtimes-tools]
    set folder [::testing::scratch runtimes-no-cmd]
    written [file join $folder main.log] 3
    list [lmap time [::hakdropsizer::runtimes::tool_span [file join $root drc]] {expr {$time - $base}}] \
        [::testing::message {::hakdropsizer::runtimes::tool_span $folder}]
} -match glob -result {{5 70} {the folder * holds no tool's command line}}

test runtimes-startup-first "a start-up run that starts first has no run before it, and the first start and last end are found" -body {
    set runs {{regulation a 22 900} {startup b 10 1800} {regulation c 23 2000}}
    set place [::hakdropsizer::runtimes::startup_place $runs]
    lmap key {start end before first last count} {dict get $place $key}
} -result {10 1800 0 10 2000 3}

test runtimes-startup-orders "the runs that started before the start-up run are counted, listed before or after it" -body {
    list [dict get [::hakdropsizer::runtimes::startup_place {{regulation a 22 900} {regulation c 23 2000} {startup b 60 1800}}] before] \
        [dict get [::hakdropsizer::runtimes::startup_place {{startup b 60 1800} {regulation c 23 2000} {regulation a 61 900}}] before]
} -result {2 1}

test runtimes-startup-missing "a sign-off without a start-up run, or with two, fails" -body {
    list [::testing::message {::hakdropsizer::runtimes::startup_place {{regulation a 22 900}}}] \
        [::testing::message {::hakdropsizer::runtimes::startup_place {{startup a 22 900} {startup b 22 900}}}]
} -result {{the signoff run holds 0 start-up runs, not one} {the signoff run holds 2 start-up runs, not one}}

test runtimes-longest-run "the run of the longest wall time, listed first or last" -body {
    set runs {{regulation a 22 900} {startup b 60 1800} {regulation c 23 2000}}
    list [::hakdropsizer::runtimes::longest_run $runs] [::hakdropsizer::runtimes::longest_run [lreverse $runs]] \
        [::hakdropsizer::runtimes::longest_run [lrange $runs 0 1]]
} -result {{regulation/c 1977} {regulation/c 1977} {startup/b 1740}}

test runtimes-slowest-recent "the slowest reference run of the last three recorded, wherever it stands among them; an older slower one is left out" -body {
    set runs [::hakdropsizer::runtimes::read_history $history]
    set reversed [lreverse [lrange $runs 1 end]]
    list [::hakdropsizer::runtimes::slowest_recent $runs] [::hakdropsizer::runtimes::slowest_recent [list [lindex $runs 0] {*}$reversed]]
} -result {{3.90 c} {3.90 c}}

test runtimes-slowest-ever "the slowest reference run of the record where it is slower than 5.9 s, in either order, and 5.9 s where none is" -body {
    set runs [::hakdropsizer::runtimes::read_history $history]
    list [::hakdropsizer::runtimes::slowest_ever $runs] [::hakdropsizer::runtimes::slowest_ever [lreverse $runs]] \
        [::hakdropsizer::runtimes::slowest_ever [lrange $runs 1 end]]
} -result {{6.00 a} {6.00 a} {5.9 {before the record}}}

test runtimes-history-bad "a missing record, a garbled line, a time that is not positive and fewer than three runs fail" -body {
    set folder [::testing::scratch runtimes-history-bad]
    list [::testing::message {::hakdropsizer::runtimes::read_history [file join $folder none]}] \
        [::testing::message {::hakdropsizer::runtimes::read_history [::testing::write [file join $folder garbled] "a 2026-12-24 3.5 3000\n"]}] \
        [::testing::message {::hakdropsizer::runtimes::read_history [::testing::write [file join $folder zero] "a 2026-12-24 0 3000 9000\n"]}] \
        [::testing::message {::hakdropsizer::runtimes::read_history [::testing::write [file join $folder short] "a 2026-12-24 3.5 3000 9000\nb 2026-12-24 3.5 3000 9000\n"]}]
} -match glob -result {{the record of CI runs */none is missing} {line 1 of the record of CI runs */garbled is garbled: a 2026-12-24 3.5 3000} {line 1 of the record of CI runs */zero is garbled: a 2026-12-24 0 3000 9000} {the record of CI runs */short holds 2 runs, fewer than three}}

test runtimes-costs-bad "a missing or garbled cost file fails" -body {
    set folder [::testing::scratch runtimes-costs-bad]
    list [::testing::message {::hakdropsizer::runtimes::read_costs [file join $folder none]}] \
        [::testing::message {::hakdropsizer::runtimes::read_costs [::testing::write [file join $folder garbled] "build 250 x\n"]}]
} -match glob -result {{the cost file */none is missing} {line 1 of the cost file */garbled is garbled: build 250 x}}

test runtimes-scaled "3,000 s at a reference run of 3.40 s is 5,206 s at 5.9 s by hand; a reference run that is no time fails" -body {
    list [format %.0f [::hakdropsizer::runtimes::scaled 3000 3.40 5.9]] [::testing::message {::hakdropsizer::runtimes::scaled 3000 0 5.9}]
} -result {5206 {the reference run of this CI run is '0', not a time}}

test runtimes-verdict "each limit and one second past it" -body {
    lmap wall {3600 3601 5400 5401 7200 7201} {::hakdropsizer::runtimes::verdict $wall}
} -result {{within the hour} {past the hour} {past the hour} {past 90 minutes, a design fault} {past 90 minutes, a design fault} {past the 120-minute landing limit}}

test runtimes-report "the report of a made-up sign-off against hand figures" -body {
    set root [signoff_tree runtimes-report]
    set costs [cost_files runtimes-report-costs]
    split [::hakdropsizer::runtimes::report $root $costs $history [expr {$base + 2280}]] \n
} -result {{sign-off cells               17:00:02 to 17:00:15, 13 s} {sign-off drc                 17:00:05 to 17:01:10, 65 s} {bench runs (3)               17:00:22 to 17:30:00, 1778 s} {start-up run                 17:01:00 to 17:30:00, 1740 s; 2 bench runs started before it} {fault half_unit_width        17:30:10 to 17:36:40, 390 s} {fault set_b_tied_high        17:30:05 to 17:31:40, 95 s} {faults                       17:30:05 to 17:36:40, 395 s} {longest serial chain: 2252 s (the build 100, the sign-off to its first bench run 22, the longest bench run 1740 (startup/tt_iload_0.001), the longest fault 390)} {make test: 2400 s of wall time with a reference run of 3.40 s, within the hour} {at a reference run of 3.90 s (the slowest of the last three recorded CI runs, c): 2753 s of wall time, within the hour; the chain 2583 s} {at a reference run of 5.90 s (the slowest recorded before the record of CI runs): 4165 s of wall time, past the hour; the chain 3908 s} {at a reference run of 6.00 s (the slowest ever recorded, a): 4235 s of wall time, past the hour; the chain 3974 s}}

test runtimes-report-startup-first "with the start-up run first, no run started before it" -body {
    set root [signoff_tree runtimes-report-first {21 1800}]
    set costs [cost_files runtimes-report-first-costs]
    lsearch -inline [split [::hakdropsizer::runtimes::report $root $costs $history [expr {$base + 2280}]] \n] {start-up run*}
} -result {start-up run                 17:00:21 to 17:30:00, 1779 s; no bench run started before it}

test runtimes-report-missing "a sign-off without its spec folder, its start marker or a cost part fails" -body {
    set costs [cost_files runtimes-missing-costs]
    set root [signoff_tree runtimes-no-spec]
    file delete -force [file join $root spec]
    set first [::testing::message {::hakdropsizer::runtimes::report $root $costs $history}]
    set root [signoff_tree runtimes-no-marker]
    file delete [file join $root .signoff]
    set second [::testing::message {::hakdropsizer::runtimes::report $root $costs $history}]
    ::testing::write $costs "reference 3.4 3.4\nbuild 250.0 100.0\n"
    list $first $second [::testing::message {::hakdropsizer::runtimes::report $root $costs $history}]
} -match glob -result {{the signoff run * has no spec folder} {the signoff run * has no start marker (.signoff)} {the cost file * holds no part 'signoff'}}


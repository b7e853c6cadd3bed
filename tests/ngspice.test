# The ngspice driver
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set divider "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet half = v(b)\nprint half\necho ratio = 0.75\n.endc\n.end\n"

test ngspice-figures "a run gives its figures from name = value lines" -body {
    set outcome [::hakdropsizer::ngspice::run driver-good $divider {half ratio}]
    dict get $outcome figures
} -result {half 7.5000000000e-01 ratio 0.75}

test ngspice-folder "each run has its own folder with its deck, log and one-thread start-up file" -body {
    set folder [file join $::env(HAKDROPSIZER_RUNS) driver-good]
    set channel [open [file join $folder .spiceinit]]
    set init [read $channel]
    close $channel
    list [file exists [file join $folder deck.sp]] [file exists [file join $folder run.log]] [string match *num_threads=1* $init]
} -result {1 1 1}

test ngspice-own-init "a job's own start-up lines replace the usual ones, and lines without one thread are refused" -body {
    set lines {{set num_threads=1} {set ngbehavior=hsa}}
    ::hakdropsizer::ngspice::pool [list [list driver-init $divider half [dict create init $lines]]]
    set channel [open [file join $::env(HAKDROPSIZER_RUNS) driver-init .spiceinit]]
    set init [read $channel]
    close $channel
    list [string match *ng_nomodcheck* $init] [string match *num_threads=1* $init] \
        [::testing::message {::hakdropsizer::ngspice::prepare [file join $::env(HAKDROPSIZER_RUNS) driver-init-bad] $divider {{set ngbehavior=hsa}}}]
} -match glob -result {0 1 {the start-up lines of */driver-init-bad do not set one thread}}

test ngspice-raw "a raw job returns its log and status unjudged, where a judged one fails" -body {
    set deck [string map {"r2 b 0 3k" "r2 b 0 3k\nm1 b b 0 0 nosuchmodel"} $divider]
    set outcome [lindex [::hakdropsizer::ngspice::pool [list [list driver-raw $deck half [dict create raw 1]]]] 0]
    list [lsort [dict keys $outcome]] [expr {[llength [::hakdropsizer::ngspice::errors [dict get $outcome log]]] > 0}]
} -result {{cpu_s log status} 1}

# Over 40 kB of printed figures, and a note on stderr between two prints,
# where block buffering used to cut a line
test ngspice-note-between-lines "a note on stderr between printed lines leaves every figure whole" -body {
    set lines [list "* note between prints" "v1 a 0 1" "r1 a 0 1k" .control op]
    set names {}
    for {set k 0} {$k < 2000} {incr k} {
        lappend lines "let value$k = $k.123456789"
        lappend names value$k
    }
    for {set first 0} {$first < 2000} {incr first 100} {
        if {$first == 1000} {
            lappend lines "shell echo Note: written on stderr 1>&2"
        }
        lappend lines "print [join [lrange $names $first [expr {$first + 99}]] { }]"
    }
    lappend lines .endc .end
    set figures [dict get [::hakdropsizer::ngspice::run driver-note [join $lines \n] $names] figures]
    set wrong 0
    dict for {name value} $figures {
        if {abs($value - ([string range $name 5 end] + 0.123456789)) > 1e-6} {
            incr wrong
        }
    }
    list [dict size $figures] $wrong
} -result {2000 0}

test ngspice-missing-figure "a figure that was not printed fails and names the run folder" -body {
    ::testing::message {::hakdropsizer::ngspice::run driver-missing $divider {half quarter}}
} -match glob -result "ngspice run */driver-missing printed no figure quarter"

test ngspice-unparsed "a figure that is no number fails" -body {
    set deck [string map {"echo ratio = 0.75" "echo ratio = unknown"} $divider]
    ::testing::message {::hakdropsizer::ngspice::run driver-unparsed $deck {ratio}}
} -match glob -result "ngspice run */driver-unparsed printed ratio = unknown, which is not a number"

test ngspice-error "an ngspice error fails the run and keeps its folder" -body {
    set deck [string map {"r2 b 0 3k" "r2 b 0 3k\nm1 b b 0 0 nosuchmodel"} $divider]
    set message [::testing::message {::hakdropsizer::ngspice::run driver-error $deck {half}}]
    list [string match "ngspice run */driver-error failed:*" $message] [file exists [file join $::env(HAKDROPSIZER_RUNS) driver-error run.log]]
} -result {1 1}

test ngspice-failed-measure "a measure that finds nothing fails the run" -body {
    set deck [string map {".control\nop" ".control\ntran 1n 10n\nmeas tran never when v(b)=5 rise=1\nop"} $divider]
    ::testing::message {::hakdropsizer::ngspice::run driver-measure $deck {half}}
} -match glob -result "ngspice run */driver-measure failed:*"

test ngspice-pool "a pool returns each run's figures in order" -body {
    set jobs {}
    foreach k {1 2 3 4 5} {
        lappend jobs [list driver-pool$k [string map [list "v1 a 0 1" "v1 a 0 $k"] $divider] half]
    }
    lmap outcome [::hakdropsizer::ngspice::pool $jobs] {expr {[dict get $outcome figures half] / 0.75}}
} -result {1.0 2.0 3.0 4.0 5.0}

test ngspice-pool-failure "one failed run in a pool fails the pool after every run has ended" -body {
    set jobs [list [list driver-pool-ok $divider half] [list driver-pool-bad $divider nothing]]
    list [::testing::message {::hakdropsizer::ngspice::pool $jobs}] [file exists [file join $::env(HAKDROPSIZER_RUNS) driver-pool-ok run.log]]
} -match glob -result {{ngspice run */driver-pool-bad printed no figure nothing} 1}

# The environment variables of a script, set to the values given ("" to
# unset one) while it runs and put back afterwards
proc with_environment {values script} {
    set saved {}
    foreach {name value} $values {
        dict set saved $name [expr {[info exists ::env($name)] ? [list $::env($name)] : {}}]
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set status [catch {uplevel 1 $script} result]
    dict for {name value} $saved {
        if {[llength $value]} {
            set ::env($name) [lindex $value 0]
        } else {
            unset -nocomplain ::env($name)
        }
    }
    if {$status} {
        error $result
    }
    return $result
}

test ngspice-cores "the pool is as wide as the cores that nproc sees, whatever OMP_NUM_THREADS says" -body {
    set width [with_environment {OMP_NUM_THREADS 1 HAKDROPSIZER_JOBS ""} {::hakdropsizer::ngspice::cores}]
    expr {$width == [exec env -u OMP_NUM_THREADS nproc]}
} -result 1

test ngspice-cores-set "HAKDROPSIZER_JOBS sets the pool's width; one that is no number or below one fails" -body {
    list [with_environment {HAKDROPSIZER_JOBS 3} {::hakdropsizer::ngspice::cores}] \
        [with_environment {HAKDROPSIZER_JOBS many} {::testing::message ::hakdropsizer::ngspice::cores}] \
        [with_environment {HAKDROPSIZER_JOBS 0} {::testing::message ::hakdropsizer::ngspice::cores}]
} -result {3 {HAKDROPSIZER_JOBS is 'many', not a number of ngspice runs at once} {HAKDROPSIZER_JOBS is '0', not a number of ngspice runs at once}}

# The benches' noise sources are trrandom, because trnoise takes a new draw
# at every start whatever the seed. Should trnoise ever repeat, this test
# fails and the choice is to be looked at again.
set sources "* trrandom and trnoise under one fixed seed\n.option seed=5\nvr r 0 dc 0 trrandom(2 1n 0 1m 0)\nvn n 0 dc 0 trnoise(1m 1n 0 0)\nrr r 0 1k\nrn n 0 1k\n.control\ntran 0.1n 10n\nmeas tran random1 find v(r) at=2.5n\nmeas tran random2 find v(r) at=5.5n\nmeas tran noise1 find v(n) at=2.5n\nmeas tran noise2 find v(n) at=5.5n\n.endc\n.end\n"

test ngspice-trrandom-repeats "two runs under one seed give equal trrandom and unequal trnoise samples" -body {
    set names {random1 random2 noise1 noise2}
    lassign [::hakdropsizer::ngspice::pool [list [list driver-seed1 $sources $names] [list driver-seed2 $sources $names]]] first second
    set first [dict get $first figures]
    set second [dict get $second figures]
    list [expr {[dict get $first random1] == [dict get $second random1] && [dict get $first random2] == [dict get $second random2]}] \
        [expr {[dict get $first random1] != [dict get $first random2]}] \
        [expr {[dict get $first noise1] == [dict get $second noise1] && [dict get $first noise2] == [dict get $second noise2]}]
} -result {1 1 0}

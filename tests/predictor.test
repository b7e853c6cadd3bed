# The loop predictor: its period against hand figures, its picks of the
# worst, its noise, a behavioural ngspice deck of the same loop as a second
# opinion, and the predicted table of the sized unit (design review R1)
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lassign [::hakdropsizer::target::load] spec kit
set build [file join $::testing::root build [dict get $spec name]]

# A unit that carries 10 uA at every VOUT, and a loop of 100 ns with the
# update 50 ns after the decision, no noise and no load
set flat [dict create v0 0.0 step 0.1 i [lrepeat 19 10e-6] corner flat]
set loop [dict create vref 1.5 period 100e-9 cout 100e-12 delay 50e-9 units 64 entry 0 settle 0 window 4 \
    rolloff 0.2 scale 1.0 sigma 0 seed 1 noise [lrepeat 8 0.0]]

proc step {loop map state {load 0.0}} {
    set run [::hakdropsizer::predictor::periods $loop $map $state $load 0 1]
    lassign [lindex [dict get $run states] 0] code volts
    list $code [format %.6f $volts]
}

test predictor-up "below VREF the code steps up after the update delay: 5 units for 50 ns, 6 for 50 ns" -body {
    step $loop $flat {5 1.4}
} -result {6 1.455000}

test predictor-down "above VREF the code steps down after the update delay: 5 units for 50 ns, 4 for 50 ns" -body {
    step $loop $flat {5 1.6}
} -result {4 1.645000}

test predictor-delay "the update delay sets how long the old code holds" -body {
    step [dict replace $loop delay 10e-9] $flat {5 1.4}
} -result {6 1.459000}

test predictor-ends "the register saturates at both ends" -body {
    list [step $loop $flat {64 1.0}] [step $loop $flat {0 1.6}]
} -result {{64 1.640000} {0 1.600000}}

test predictor-noise-sign "the noise sample adds to VOUT at the decision" -body {
    list [step [dict replace $loop noise [list 2e-4 {*}[lrepeat 7 0.0]]] $flat {5 1.4999}] \
        [step [dict replace $loop noise [list -2e-4 {*}[lrepeat 7 0.0]]] $flat {5 1.5001}]
} -result {{4 1.544900} {6 1.555100}}

test predictor-load "the load is drawn from VOUT, and rolls off below 0.2 V" -body {
    list [format %.6g [::hakdropsizer::predictor::slope $loop $flat 0 1e-4 1.0]] \
        [format %.6g [::hakdropsizer::predictor::slope $loop $flat 0 1e-4 0.1]] \
        [format %.6g [::hakdropsizer::predictor::slope $loop $flat 0 1e-4 -0.1]]
} -result {-1e+06 -500000 0}

test predictor-window "ripple is the span of VOUT over the window, the mean its time average" -body {
    # up, up, down, down without load: 1.4 1.425 1.455 1.485 1.52 1.555 1.585 1.615 1.64
    set run [::hakdropsizer::predictor::periods $loop $flat {5 1.4} 0.0 0 4 0]
    list [format %.6f [dict get $run low]] [format %.6f [dict get $run high]] [format %.6f [dict get $run mean]] \
        [lmap state [dict get $run states] {lindex $state 0}]
} -result {1.400000 1.640000 1.520000 {6 7 6 5}}

test predictor-window-start "periods before the window do not count" -body {
    set run [::hakdropsizer::predictor::periods $loop $flat {5 1.4} 0.0 0 4 2]
    list [format %.6f [dict get $run low]] [format %.6f [dict get $run high]] [format %.6f [dict get $run mean]]
} -result {1.520000 1.640000 1.583750}

test predictor-noise-short "a run longer than the noise samples fails" -body {
    ::testing::message {::hakdropsizer::predictor::periods $loop $flat {5 1.4} 0.0 4 5}
} -result "the loop has 8 noise samples, not the 9 that the run needs"

test predictor-maximum-load "the maximum load is every unit's current at the VOUT limit" -body {
    format %.6g [::hakdropsizer::predictor::maximum_load $loop $flat 1.47]
} -result 0.00064

test predictor-loads "the table's loads run from 0.1 to 1 mA in 5% steps of 1 mA" -body {
    set loads [::hakdropsizer::predictor::loads $spec]
    list [llength $loads] [format %.6g [lindex $loads 0]] [format %.6g [lindex $loads 1]] [format %.6g [lindex $loads end]]
} -result {19 0.0001 0.00015 0.001}

proc outcome {ripple error low entry} {
    dict create ripple_mv $ripple error_mv $error vout_min $low entry $entry start {1 1.5} noise_first 0
}

test predictor-worst "the worst ripple, the largest mean error and the lowest VOUT are each found, in either order" -body {
    set a [outcome 30.0 -8.0 1.47 reset]
    set b [outcome 20.0 12.0 1.45 light]
    lmap order [list [list $a $b] [list $b $a]] {
        set worst [::hakdropsizer::predictor::worst_of $order]
        list [dict get $worst ripple_mv] [dict get $worst entry] [dict get $worst worst_error_mv] [dict get $worst vout_min]
    }
} -result {{30.0 reset 12.0 1.45} {30.0 reset 12.0 1.45}}

test predictor-worst-negative "a negative mean error of the larger magnitude is kept with its sign, in either order" -body {
    set a [outcome 10.0 -15.0 1.48 reset]
    set b [outcome 20.0 12.0 1.45 heavy]
    list [dict get [::hakdropsizer::predictor::worst_of [list $a $b]] worst_error_mv] \
        [dict get [::hakdropsizer::predictor::worst_of [list $b $a]] worst_error_mv]
} -result {-15.0 -15.0}

test predictor-worst-none "no outcome fails" -body {
    ::testing::message {::hakdropsizer::predictor::worst_of {}}
} -result "no outcome to take the worst of"

test predictor-noise-repeats "the noise repeats under its seed and differs between seeds" -body {
    set one [::hakdropsizer::predictor::noise 7 100 1e-3]
    set two [::hakdropsizer::predictor::noise 7 100 1e-3]
    set other [::hakdropsizer::predictor::noise 8 100 1e-3]
    list [expr {$one eq $two}] [expr {$one ne $other}] [llength $one]
} -result {1 1 100}

# The sample sigma of N Gaussian draws has a relative error of about
# 1/sqrt(2N), 0.5% at 20000, and the mean one of sigma/sqrt(N), so 3% and
# 0.03 sigma are six standard errors
test predictor-noise-sigma "20000 samples have the asked sigma within 3% and a mean within 0.03 sigma" -body {
    lassign [::hakdropsizer::stats::mean_sigma [::hakdropsizer::predictor::noise 7 20000 1e-3]] mean sigma
    list [expr {abs($sigma - 1e-3) < 0.03e-3}] [expr {abs($mean) < 0.03e-3}]
} -result {1 1}

test predictor-noise-seed "a seed that is no whole number above 0 fails" -body {
    ::testing::message {::hakdropsizer::predictor::noise 0 10 1e-3}
} -result "noise seed '0' is not a whole number above 0"

test predictor-map-missing "a corner with no sweep in the unit's tables fails" -body {
    set unit [dict create tables [dict create {tt 27} [dict create v {0 1 2} i {1 2 3}]]]
    ::testing::message {::hakdropsizer::predictor::corner_map $unit {ss_hot ss 125}}
} -result "the unit's I-V tables hold no sweep at ss 125 C for corner ss_hot"

test predictor-map-uneven "a table that is not evenly spaced fails" -body {
    set unit [dict create tables [dict create {ss 125} [dict create v {0 1 3} i {1 2 3}]]]
    ::testing::message {::hakdropsizer::predictor::corner_map $unit {ss_hot ss 125}}
} -result "the unit's I-V table at ss 125 C is not evenly spaced"

test predictor-map-garbled "a table whose columns differ in length fails" -body {
    set unit [dict create tables [dict create {ss 125} [dict create v {0 1 2} i {1 2}]]]
    ::testing::message {::hakdropsizer::predictor::corner_map $unit {ss_hot ss 125}}
} -result "the unit's I-V table at ss 125 C is garbled"

# Second opinion: the same loop as a behavioural ngspice deck, started from
# the predictor's worst state of the point with the same noise samples, over
# the settle and the window. The two integrate the same equations, so they
# agree to a fraction of a percent; 5% is far inside the factor of 2 and the
# 30% that a falling-edge update moved the ripple in the review's model.
set sized [::hakdropsizer::views::sizing $spec switch]
set parameters [::hakdropsizer::predictor::loop_parameters $spec]
set opinions {}
foreach {corner load} [list [lindex $::hakdropsizer::target::corners 3] 5e-4 [lindex $::hakdropsizer::target::corners 0] 1e-4] {
    set map [::hakdropsizer::predictor::corner_map $sized $corner]
    set started [clock milliseconds]
    set states [::hakdropsizer::predictor::entry_states $parameters $map [dict get $spec loop light_load] [dict get $spec iload_max]]
    set point [::hakdropsizer::predictor::point $parameters $map $load $states]
    set elapsed [expr {[clock milliseconds] - $started}]
    set count [expr {[dict get $parameters settle] + [dict get $parameters window]}]
    set run [::hakdropsizer::predictor::periods $parameters $map [dict get $point start] $load [dict get $point noise_first] $count [dict get $parameters settle]]
    set deck [::hakdropsizer::predictor::behavioural_deck $parameters $map [dict get $point start] $load [dict get $point noise_first] $count [dict get $parameters settle]]
    set figures [dict get [::hakdropsizer::ngspice::run predictor-deck-[lindex $corner 0] $deck {ripple_mv error_mv code_end}] figures]
    puts [format "predictor at %s, %.1f mA: ripple %.3f mV (deck %.3f mV), mean error %.3f mV (deck %.3f mV), end code %d (deck %.3f); %d ms for the point" \
        [lindex $corner 0] [expr {$load * 1e3}] [dict get $point ripple_mv] [dict get $figures ripple_mv] \
        [expr {([dict get $run mean] - [dict get $spec vref]) * 1e3}] [dict get $figures error_mv] \
        [lindex [dict get $run states] end 0] [dict get $figures code_end] $elapsed]
    lappend opinions [list [lindex $corner 0] $point $run $figures]
}

test predictor-deck "the predictor's ripple, mean and end code agree with the behavioural deck at ff -40 C 0.5 mA and tt 0.1 mA" -body {
    lmap opinion $opinions {
        lassign $opinion name point run figures
        list $name [expr {[::testing::off [dict get $point ripple_mv] [dict get $figures ripple_mv]] < 0.05}] \
            [expr {abs(([dict get $run mean] - [dict get $spec vref]) * 1e3 - [dict get $figures error_mv]) < 0.5}] \
            [expr {[lindex [dict get $run states] end 0] == round([dict get $figures code_end])}]
    }
} -result {{ff_cold 1 1 1} {tt 1 1 1}}

test predictor-deck-same-run "the window rerun from the worst state repeats the point's own ripple" -body {
    lmap opinion $opinions {
        lassign $opinion name point run figures
        expr {abs([dict get $point ripple_mv] - ([dict get $run high] - [dict get $run low]) * 1e3) < 1e-9}
    }
} -result {1 1}

# Design review R1 until the transistor benches exist: the saved table of
# the sized unit, ripple at the ripple row's load and mean error over every load
set path [file join $build prediction.tcl]
set tables {}
if {[file exists $path]} {
    set tables [dict values [::hakdropsizer::target::read_dict $path prediction]]
}

test predictor-table-saved "make saves the predicted table with the sizing, one table a corner" -body {
    list [file exists $path] [lmap table $tables {dict get $table corner}]
} -result {1 {tt ss_cold ss_hot ff_cold ff_hot}}

test predictor-r1-ripple "the sized unit's predicted ripple at 0.5 mA is at most 40 mV at every corner" -body {
    lmap table $tables {
        set row [lsearch -inline -exact -index 1 [lmap row [dict get $table rows] {list $row [format %.6g [dict get $row load]]}] 0.0005]
        set ripple [dict get [lindex $row 0] nominal ripple_mv]
        puts [format "R1: %s ripple at 0.5 mA %.2f mV (at -1%% of the map %.2f, at +1%% %.2f)" [dict get $table corner] $ripple \
            [dict get [lindex $row 0] low_ripple_mv] [dict get [lindex $row 0] high_ripple_mv]]
        expr {$ripple <= 40.0}
    }
} -result {1 1 1 1 1}

test predictor-r1-error "the sized unit's predicted mean error lies within 20 mV at every load and corner" -body {
    lmap table $tables {
        set worst [tcl::mathfunc::max {*}[lmap row [dict get $table rows] {expr {abs([dict get $row nominal worst_error_mv])}}]]
        puts [format "R1: %s largest mean error over 0.1 to 1 mA %.2f mV" [dict get $table corner] $worst]
        expr {[llength [dict get $table rows]] == 19 && $worst <= 20.0}
    }
} -result {1 1 1 1 1}

# The design figure: the worst of the three maps' ripple
test predictor-design-ripple "the ripple to design for is the largest of the map's and +-1% of it, whichever holds it" -body {
    list [::hakdropsizer::predictor::design_ripple {nominal {ripple_mv 10.0} low_ripple_mv 12.0 high_ripple_mv 11.0}] \
        [::hakdropsizer::predictor::design_ripple {nominal {ripple_mv 12.0} low_ripple_mv 10.0 high_ripple_mv 11.0}] \
        [::hakdropsizer::predictor::design_ripple {nominal {ripple_mv 11.0} low_ripple_mv 10.0 high_ripple_mv 12.0}] \
        [::testing::message {::hakdropsizer::predictor::design_ripple {nominal {ripple_mv 11.0} low_ripple_mv 10.0}}]
} -result {12.0 12.0 12.0 {a table row without its ripple at the map and at +-1% of it}}

# Against the bench's ripple at tt and 0.5 mA, saved in tests/cases
test predictor-design-bounds-bench "the saved table's design figure at tt and 0.5 mA bounds the bench's ripple on the schematic and on our extraction" -body {
    set benches {}
    foreach line [split [::hakdropsizer::views::read_text [file join $::testing::root tests cases bench ripple_tt_0p5ma.txt]] \n] {
        if {[regexp {^(\w+) ([0-9.]+)$} $line -> netlist ripple]} {
            dict set benches $netlist $ripple
        }
    }
    set table [lsearch -inline -index 1 [lmap table $tables {list $table [dict get $table corner]}] tt]
    set row [lsearch -inline -index 1 [lmap row [dict get [lindex $table 0] rows] {list $row [format %.6g [dict get $row load]]}] 0.0005]
    set design [::hakdropsizer::predictor::design_ripple [lindex $row 0]]
    puts [format "  design figure at tt, 0.5 mA: %.2f mV; bench %s" $design [join [lmap {netlist ripple} $benches {string cat "$netlist $ripple mV"}] {, }]]
    list [dict size $benches] [lsort -unique [lmap {netlist ripple} $benches {expr {$design >= $ripple}}]]
} -result {2 1}

# The thesis's loop beside the map model at tt and 0.5 mA
test predictor-two-modes "the saved table carries the thesis's loop at every corner, and the report prints both modes" -body {
    set thesis [lmap table $tables {dict get $table thesis ripple_mv}]
    set report [::hakdropsizer::predictor::report $spec $tables]
    set tt [lsearch -inline -index 1 [lmap table $tables {list $table [dict get $table corner]}] tt]
    set row [lsearch -inline -index 1 [lmap row [dict get [lindex $tt 0] rows] {list $row [format %.6g [dict get $row load]]}] 0.0005]
    puts [format "  tt, 0.5 mA: map model %.2f mV, thesis's loop %.2f mV" [dict get [lindex $row 0] nominal ripple_mv] [dict get [lindex $tt 0] thesis ripple_mv]]
    list [llength $thesis] [lsort -unique [lmap ripple $thesis {expr {$ripple > 0}}]] [string match "*The thesis's loop (Section 5.2, Figure 30)*" $report] \
        [string match "*design_mv*" $report]
} -result {5 1 1 1}

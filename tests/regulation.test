# The regulation bench: its schedule, start state and figures, and one short
# run whose figures are read a second time from its waveform
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lassign [::hakdropsizer::target::load] spec kit
set build [file join $::testing::root build [dict get $spec name]]
set cases [file join $::testing::root tests cases]

# A target of another name, so that its build folder holds prediction files of the tests
set other [dict replace $spec name regulation_test]
set other_build [::hakdropsizer::target::build_dir $other]

proc prediction {path text} {
    ::testing::write $path $text
}

# A triangle from 1.0 V at 0 to 1.2 V at 1 us and back to 1.0 V at 2 us
set times {0 1e-6 2e-6}
set volts {1.0 1.2 1.0}

test span-triangle "mean, least and greatest of a triangle, against the hand figures" -body {
    set whole [::hakdropsizer::regulation::span_figures $times $volts 0 2e-6]
    set half [::hakdropsizer::regulation::span_figures $times $volts 0.5e-6 1e-6]
    list [format %.6f [dict get $whole mean]] [dict get $whole low] [dict get $whole high] \
        [format %.6f [dict get $half mean]] [format %.6f [dict get $half low]] [format %.6f [dict get $half high]]
} -result {1.100000 1.0 1.2 1.150000 1.100000 1.200000}

test span-orders "the least and greatest of a falling and of a rising ramp" -body {
    set falling [::hakdropsizer::regulation::span_figures {0 1e-6} {1.2 1.0} 0 1e-6]
    set rising [::hakdropsizer::regulation::span_figures {0 1e-6} {1.0 1.2} 0 1e-6]
    list [dict get $falling low] [dict get $falling high] [dict get $rising low] [dict get $rising high]
} -result {1.0 1.2 1.0 1.2}

test span-outside "a span beyond the waveform fails" -body {
    ::testing::message {::hakdropsizer::regulation::span_figures $times $volts 1e-6 3e-6}
} -result {the span 1e-06 to 3e-06 s lies outside the waveform}

test settling-inside "an output that stays in its final band from 1 us on settles at 1 us" -body {
    set t {0 0.5e-6 1e-6 2e-6 3e-6 4e-6}
    set v {1.5 1.0 1.49 1.51 1.49 1.51}
    ::hakdropsizer::regulation::settling $t $v 0 2e-6 4e-6 1e-7
} -result {5e-7 0}

test settling-just-past "one point just outside the band late in the run moves the settling time to it" -body {
    set t {0 0.5e-6 1e-6 1.5e-6 2e-6 3e-6 4e-6}
    set v {1.5 1.0 1.49 1.5101 1.51 1.49 1.51}
    lindex [::hakdropsizer::regulation::settling $t $v 0 2e-6 4e-6 1e-7] 0
} -result 1.5e-6

test settling-bound "an output still outside its band in the period before the band is only a lower bound" -body {
    set t {0 1e-6 1.95e-6 2e-6 3e-6 4e-6}
    set v {1.5 1.0 1.3 1.49 1.51 1.49}
    ::hakdropsizer::regulation::settling $t $v 0 2e-6 4e-6 1e-7
} -result {1.95e-6 1}

test waveform-garbled "a garbled waveform line fails" -body {
    ::testing::message {::hakdropsizer::regulation::read_waveform [file join $cases waveform_garbled.txt]}
} -match glob -result {line 2 of the waveform * is garbled: *}

test waveform-missing "a missing waveform fails" -body {
    ::testing::message {::hakdropsizer::regulation::read_waveform [file join $cases no_such_waveform.txt]}
} -match glob -result {the waveform * is missing}

test figures-by-load "each figure at the loads of its rows, from the measured values" -body {
    set measured {vout_mean 1.505 vout_high 1.52 vout_low 1.49 vccd_current -2e-5 second_mean 1.5052 step_low 1.1}
    set plain [dict create kind plain]
    set heavy [::hakdropsizer::regulation::figures $spec 1e-3 $measured $plain {} 2.667e-3]
    set line [::hakdropsizer::regulation::figures $spec 5e-4 $measured [dict create kind line_step] {} 2.667e-3]
    list [lsort [dict keys $heavy]] [format %.3f [dict get $heavy vout_error_mv]] [format %.3f [dict get $heavy iq_ua]] \
        [format %.3f [dict get $heavy offset_trough_mv]] [format %.3f [dict get $line ripple_mv]] [format %.3f [dict get $line line_regulation_mv_per_v]]
} -result {{iq_ua offset_trough_mv vout_error_mv vout_min_v} 5.000 20.000 18.001 30.000 2.000}

test figures-missing "a run without one of its measured values fails" -body {
    ::testing::message {::hakdropsizer::regulation::figures $spec 1e-3 {vout_mean 1.5 vout_high 1.52 vccd_current -2e-5} [dict create kind plain] {} 2.667e-3}
} -result {the run gave no measured vout_low}

test figures-garbled "a measured value that is no number fails" -body {
    ::testing::message {::hakdropsizer::regulation::figures $spec 5e-4 {vout_mean 1.5 vout_high 1.52 vout_low 1.49 vccd_current -2e-5 second_mean nan} [dict create kind line_step] {} 2.667e-3}
} -result {the run gave no measured second_mean}

test schedule "the window after the settle; the load step a quarter period after it, and the band from 5.075 us after the step" -body {
    set light [::hakdropsizer::regulation::schedule $spec 1e-4]
    list [format %.4g [dict get $light start]] [format %.4g [dict get $light end]] \
        [format %.4g [expr {[dict get $light band_start] - [dict get $light step]}]] [dict get [::hakdropsizer::regulation::schedule $spec 1e-3] kind]
} -result {4e-07 3.6e-06 5.075e-06 plain}

test start-state "the start state of a corner and load from the saved prediction" -body {
    ::hakdropsizer::regulation::start_state $spec tt 5e-4
} -match regexp -result {^\d+ 1\.[45]\d*$}

test start-state-missing "a missing prediction fails" -body {
    file delete [file join $other_build prediction.tcl]
    ::testing::message {::hakdropsizer::regulation::start_state $other tt 5e-4}
} -match glob -result {prediction * can't be read}

test start-state-no-row "a prediction without the load fails" -body {
    prediction [file join $other_build prediction.tcl] {dict create tt {corner tt rows {{load 1e-4 nominal {start {2 1.5}}}}}}
    ::testing::message {::hakdropsizer::regulation::start_state $other tt 5e-4}
} -match glob -result {the prediction * holds no row for 0.0005 A at corner tt}

test start-state-garbled "a start state that is no code and voltage fails" -body {
    prediction [file join $other_build prediction.tcl] {dict create tt {corner tt rows {{load 5e-4 nominal {start {x 1.5}}}}}}
    ::testing::message {::hakdropsizer::regulation::start_state $other tt 5e-4}
} -match glob -result {the prediction * gives the start state 'x 1.5' at tt and 0.0005 A, which is no code and voltage}

test start-state-no-corner "a prediction without the corner fails" -body {
    prediction [file join $other_build prediction.tcl] {dict create tt {corner tt rows {}}}
    ::testing::message {::hakdropsizer::regulation::start_state $other ff_hot 5e-4}
} -match glob -result {the prediction * holds no table for corner ff_hot: run hakdropsizer predict}

# One short run at tt and 0.7 mA (a load with no step): one period of
# settle and four of window
set header [::testing::write [file join $::env(HAKDROPSIZER_RUNS) regulation-header.spice] \
    [::hakdropsizer::benches::header $kit tt 27 [dict get $kit vdd] 1]]
set saved [list $::hakdropsizer::regulation::settle_periods $::hakdropsizer::regulation::window_periods]
set ::hakdropsizer::regulation::settle_periods 1
set ::hakdropsizer::regulation::window_periods 4
set short [::hakdropsizer::regulation::run $spec $kit tt 7e-4 $header [file join $build dldo.spice] regulation-short]
lassign $saved ::hakdropsizer::regulation::settle_periods ::hakdropsizer::regulation::window_periods
puts [format "short regulation run at tt, 0.7 mA: %.1f s of CPU" [dict get $short cpu_s]]

test second-reading "the run's mean, extremes and supply current against a second reading of its waveform" -body {
    lassign [::hakdropsizer::regulation::read_waveform [file join [dict get $short folder] waveform.txt]] t v i
    set schedule [dict get $short schedule]
    set volts [::hakdropsizer::regulation::span_figures $t $v [dict get $schedule start] [dict get $schedule end]]
    set amps [::hakdropsizer::regulation::span_figures $t $i [dict get $schedule start] [dict get $schedule end]]
    set measured [dict get $short measured]
    puts [format "  mean %.6f / %.6f V, low %.6f / %.6f V, high %.6f / %.6f V, vccd %.3f / %.3f uA (meas / waveform)" \
        [dict get $measured vout_mean] [dict get $volts mean] [dict get $measured vout_low] [dict get $volts low] \
        [dict get $measured vout_high] [dict get $volts high] [expr {[dict get $measured vccd_current] * 1e6}] [expr {[dict get $amps mean] * 1e6}]]
    list [expr {abs([dict get $measured vout_mean] - [dict get $volts mean]) < 50e-6}] \
        [expr {abs(([dict get $measured vout_high] - [dict get $measured vout_low]) - ([dict get $volts high] - [dict get $volts low])) < 0.1e-3}] \
        [expr {[::testing::off [dict get $measured vccd_current] [dict get $amps mean]] < 0.02}]
} -result {1 1 1}

test iq-hand "iq against C V f of the switched nets, within a factor of 1.5" -body {
    set estimate [::hakdropsizer::regulation::iq_estimate $spec $kit $header [file join $build dldo_comparator.spice]]
    set iq [dict get $short figures iq_ua]
    set hand [expr {[dict get $estimate ampere] * 1e6}]
    puts [format "  iq %.2f uA in the run, %.2f uA from C V f (C %.1f fF: %s)" $iq $hand [expr {[dict get $estimate farad] * 1e15}] \
        [join [lmap {term farad} [dict get $estimate terms] {format "%s %.1f" $term [expr {$farad * 1e15}]}] {, }]]
    expr {$iq / $hand < 1.5 && $hand / $iq < 1.5}
} -result 1

test clock-edges-resolved "a run with a time point within two edge times of each rising edge passes; one 1 ps later than that fails" -body {
    set period 1e-7
    set times {0 5e-8 5.01e-8 7e-8 1.5e-7 1.5019e-7 2e-7}
    set late {0 5e-8 5.01e-8 7e-8 1.5e-7 1.50201e-7 2e-7}
    list [::testing::message {::hakdropsizer::regulation::clock_edges_resolved $times $period}] \
        [::testing::message {::hakdropsizer::regulation::clock_edges_resolved $late $period}]
} -result {{no error} {the solver stepped over the clock edge at 1.5e-07 s, from its start to 1.50201e-07 s; the run is void}}

test clock-edges-first "an edge stepped over at the first or at the last rising edge fails" -body {
    set period 1e-7
    list [::testing::message {::hakdropsizer::regulation::clock_edges_resolved {0 5e-8 5.5e-8 1.5e-7 1.501e-7 2e-7} $period}] \
        [::testing::message {::hakdropsizer::regulation::clock_edges_resolved {0 5e-8 5.01e-8 1.5e-7 1.6e-7 2e-7} $period}]
} -result {{the solver stepped over the clock edge at 5e-08 s, from its start to 5.5e-08 s; the run is void} {the solver stepped over the clock edge at 1.5e-07 s, from its start to 1.6e-07 s; the run is void}}

test bench-unknown "an unknown command bench fails, naming the benches there are" -body {
    ::testing::message {::hakdropsizer::benches::command nokit_bench}
} -result {no command bench 'nokit_bench' (there are comparator_noise, regulation, dropout, startup and register_timing)}

test bench-environment "a whole-block bench outside signoff fails, and so does a load that is no current" -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set outside [lmap bench {dropout startup register_timing} {::testing::message [list ::hakdropsizer::${bench}::command]}]
    array set ::env {SIGNOFF_HEADER h SIGNOFF_NETLIST n SIGNOFF_DIR d SIGNOFF_CORNER tt SIGNOFF_VDD 1.8 SIGNOFF_ILOAD 1mA}
    set garbled [::testing::message {::hakdropsizer::startup::command}]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    list {*}$outside $garbled
} -result {{SIGNOFF_HEADER is not set: this command runs under signoff} {SIGNOFF_HEADER is not set: this command runs under signoff} {SIGNOFF_HEADER is not set: this command runs under signoff} {SIGNOFF_ILOAD is '1mA', not a load current}}

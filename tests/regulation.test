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
} -result {{error_budget_mv iq_ua offset_trough_mv vout_error_mv vout_min_v} 5.000 20.000 18.001 30.000 2.000}

test figures-line-both-senses "line regulation is the magnitude of the mean's change: a fall and a rise of 0.2 mV both read 2 mV/V" -body {
    set schedule [dict create kind line_step]
    lmap second {1.5048 1.5052} {
        set measured [list vout_mean 1.505 vout_high 1.52 vout_low 1.49 vccd_current -2e-5 second_mean $second]
        format %.3f [dict get [::hakdropsizer::regulation::figures $spec 5e-4 $measured $schedule {} 2.667e-3] line_regulation_mv_per_v]
    }
} -result {2.000 2.000}

# The error budget: the mean error's magnitude and three sigmas of the
# budgeted offset (2.667 mV), held to 20 mV by an own row
test figures-error-budget "a mean error of +-12.1 mV gives 20.101 mV, just past 20, in both senses; +-11.9 mV gives 19.901 mV" -body {
    lmap mean {1.5121 1.4879 1.5119 1.4881} {
        set measured [list vout_mean $mean vout_high 1.52 vout_low 1.49 vccd_current -2e-5]
        format %.3f [dict get [::hakdropsizer::regulation::figures $spec 5e-4 $measured [dict create kind plain] {} 2.667e-3] error_budget_mv]
    }
} -result {20.101 20.101 19.901 19.901}

# The noise row's limit is the sigma that the bench injects: the toml's
# figure against the sizing's estimate, which the bench reads
test noise-budget-limit "the comparator_noise_budget row's limit is the regulation bench's injected noise sigma, within 0.1%" -body {
    set text [::hakdropsizer::views::read_text [file join $::testing::root signoff dldo_sky130.toml]]
    if {![regexp {name = "comparator_noise_budget"\s+figure = "comparator_noise.noise_mv"\s+max = ([0-9.]+)} $text -> limit]} {
        error "signoff/dldo_sky130.toml holds no comparator_noise_budget row with its limit"
    }
    set injected [expr {[::hakdropsizer::regulation::noise_sigma $spec] * 1e3}]
    puts [format "  comparator_noise_budget at most %s mV rms; the bench injects %.4f mV" $limit $injected]
    expr {abs($limit - $injected) <= 1e-3 * $injected && $limit <= $injected}
} -result 1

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

test schedule-no-stretch "without the stretch steps every load runs the settle and the window alone" -body {
    lmap load {1e-4 5e-4 1e-3} {
        set plain [::hakdropsizer::regulation::schedule $spec $load 0]
        list [dict get $plain kind] [format %.4g [dict get $plain stop]]
    }
} -result {{plain 3.6e-06} {plain 3.6e-06} {plain 3.6e-06}}

test stretch-corners "the steps at tt alone by default, at every corner with all, at the corners of a list" -body {
    list [lmap corner {tt ss_cold ff_hot} {::hakdropsizer::regulation::stretched $corner $::hakdropsizer::regulation::stretch_corners}] \
        [lmap corner {tt ss_cold} {::hakdropsizer::regulation::stretched $corner all}] \
        [lmap corner {tt ss_cold ff_hot} {::hakdropsizer::regulation::stretched $corner {ss_cold ff_hot}}]
} -result {{1 0 0} {1 1} {0 1 1}}

test solver-options "the benches' own solver is KLU with the 1 Tohm shunts and bypass; shunt drops bypass; bypass adds bypass=1 to the plain one; an unknown one fails" -body {
    list [::hakdropsizer::regulation::options] [::hakdropsizer::regulation::options shunt] [::hakdropsizer::regulation::options bypass] \
        [::testing::message {::hakdropsizer::regulation::options nokit_solver}]
} -result {{method=gear klu abstol=1e-10 rshunt=1e12 bypass=1} {method=gear klu abstol=1e-10 rshunt=1e12} {method=gear klu abstol=1e-10 bypass=1} {no solver 'nokit_solver' (there are default, plain, bypass, shunt, sparse, shunt_bypass, shunt_reltol, shunt_trtol)}}

test bench-options "the regulation bench refuses an unknown option, an option without a value, an unknown solver and an unknown entry" -body {
    list [::testing::message {::hakdropsizer::regulation::command --steps all}] \
        [::testing::message {::hakdropsizer::regulation::command --stretch}] \
        [::testing::message {::hakdropsizer::regulation::command --solver nokit_solver}] \
        [::testing::message {::hakdropsizer::regulation::command --entry nokit_entry}]
} -result {{no option '--steps' of the regulation bench (there are --stretch, --solver, --bubble and --entry)} {the option --stretch of the regulation bench needs a value} {no solver 'nokit_solver' (there are default, plain, bypass, shunt, sparse, shunt_bypass, shunt_reltol, shunt_trtol)} {no entry 'nokit_entry' of the regulation bench (there are worst, reset, light, heavy)}}

test bench-solver-option "the other whole-block benches take --solver NAME before the target, and refuse another option, a solver without a name and an unknown solver" -body {
    list [::hakdropsizer::regulation::solver_option dropout {}] \
        [::hakdropsizer::regulation::solver_option dropout {--solver shunt specs/x.tcl}] \
        [::testing::message {::hakdropsizer::regulation::solver_option startup {--stretch all}}] \
        [::testing::message {::hakdropsizer::regulation::solver_option startup {--solver}}] \
        [::testing::message {::hakdropsizer::regulation::solver_option register_timing {--solver nokit_solver}}]
} -result {{default {}} {shunt specs/x.tcl} {no option '--stretch' of the startup bench (there is --solver)} {the option --solver of the startup bench needs a value} {no solver 'nokit_solver' (there are default, plain, bypass, shunt, sparse, shunt_bypass, shunt_reltol, shunt_trtol)}}

test code-lines "one word of 16 units per row, a unit's bit set where its gate is below half the supply" -body {
    set lines [::hakdropsizer::regulation::code_lines $spec $kit]
    list [llength $lines] [string match {let code_word0 = 1 \* (v(x1.gate0) lt 0.9) + 2 \* (v(x1.gate1) lt 0.9) + *} [lindex $lines 0]] \
        [string match {* + 32768 \* (v(x1.gate63) lt 0.9)} [lindex $lines 3]] [lindex $lines end]
} -result {6 1 1 {wrdata codes.txt code_word0 code_word1 code_word2 code_word3}}

test codes-read "the code at each period's start is the last point at or before it" -body {
    set codes [::hakdropsizer::regulation::read_codes [file join $cases codes good.txt] 1e-7 4]
    list $codes [lmap words $codes {::hakdropsizer::regulation::code_count $words}]
} -result {{{65535 3 0 0} {65535 3 0 0} {65535 7 0 0} {65535 3 0 0}} {18 18 19 18}}

test codes-bad "a missing, empty, garbled, short, fractional, backward or late code file fails" -body {
    lmap name {absent empty garbled short_line fraction backwards late} {
        regsub {(the code file) \S+} [::testing::message [list ::hakdropsizer::regulation::read_codes [file join $cases codes $name.txt] 1e-7 4]] {\1 F}
    }
} -result {{the code file F is missing} {the code file F holds no point} {line 2 of the code file F is garbled: 5.000000e-08 65535 x 0 0} {line 1 of the code file F is garbled: 0.000000e+00 65535 3 0} {line 1 of the code file F holds a word that is no whole number: 0.000000e+00 65535 3.5 0 0} {line 3 of the code file F goes back in time: 5.000000e-08 65535 3 0 0} {the code file F starts after the run's start}}

test codes-compare "the first period whose code differs, in both orders; none where all agree; the shorter run's length" -body {
    set a {{65535 3 0 0} {65535 7 0 0} {65535 3 0 0}}
    set b {{65535 3 0 0} {65535 1 0 0} {65535 3 0 0}}
    list [::hakdropsizer::regulation::compare_codes $a $b] [::hakdropsizer::regulation::compare_codes $b $a] \
        [::hakdropsizer::regulation::compare_codes $a $a] [::hakdropsizer::regulation::compare_codes $a [lrange $a 0 1]]
} -result {{3 1} {3 1} {3 {}} {2 {}}}

# The post step's map run writes a code file of its own, beside map.txt
test codes-report-map "the run's code file is the one beside its waveform, not the map run's; none beside a waveform fails" -body {
    set run [::testing::scratch codes-run]
    file mkdir [file join $run regulation] [file join $run prediction-map]
    file copy [file join $cases codes good.txt] [file join $run regulation codes.txt]
    ::testing::write [file join $run regulation waveform.txt] ""
    ::testing::write [file join $run prediction-map codes.txt] " 1.4 65535 3 0 0\n"
    ::testing::write [file join $run prediction-map map.txt] ""
    set bare [::testing::scratch codes-bare]
    file copy [file join $cases codes good.txt] [file join $bare codes.txt]
    list [file tail [file dirname [::hakdropsizer::regulation::code_file $run]]] \
        [regsub {folder \S+} [::testing::message {::hakdropsizer::regulation::code_file $bare}] {folder F}]
} -result {regulation {the folder F holds 0 code files (codes.txt), not one}}

test codes-report "two runs of different length are not the same run; a missing run folder fails" -body {
    set one [::testing::scratch codes-one]
    set two [::testing::scratch codes-two]
    file copy [file join $cases codes good.txt] [file join $one codes.txt]
    ::testing::write [file join $two codes.txt] " 0.0 65535 3 0 0\n 1.0e-07 65535 3 0 0\n"
    foreach folder [list $one $two] {
        ::testing::write [file join $folder waveform.txt] ""
    }
    list [lindex [split [lindex [::hakdropsizer::regulation::code_report $spec $one $two] 0] \n] end] \
        [lindex [::hakdropsizer::regulation::code_report $spec $one $two] 1] \
        [regsub {folder \S+} [::testing::message {::hakdropsizer::regulation::code_report $spec $one [file join $two absent]}] {folder F}]
} -result {{the two runs hold 4 and 2 period starts: they are not the same run} 0 {the folder F is missing}}

test start-bubble "a bubble starts its bit off and leaves the rest of the code; one at or above the code fails" -body {
    set plain [::hakdropsizer::regulation::initial_conditions $spec $kit {48 1.5}]
    set bubble [::hakdropsizer::regulation::initial_conditions $spec $kit {48 1.5} x1 {5}]
    set changed [lmap a [split $plain \n] b [split $bubble \n] {expr {$a eq $b ? [continue] : $b}}]
    list [lsort -unique [lmap line $changed {regexp -inline {x1\.(gate|xcontroller\.xflop)5\M} $line}]] \
        [regexp {v\(x1\.gate5\)=1\.8} $bubble] [regexp {v\(x1\.gate5\)=0\M} $plain] \
        [::testing::message {::hakdropsizer::regulation::initial_conditions $spec $kit {48 1.5} x1 {48}}]
} -result {{{x1.gate5 gate} {x1.xcontroller.xflop5 xcontroller.xflop}} 1 1 {a bubble at '48' does not lie below the start code 48}}

test start-state "the start state of a corner and load from the saved prediction" -body {
    ::hakdropsizer::regulation::start_state $spec tt 5e-4
} -match regexp -result {^\d+ 1\.[45]\d*$}

test entry-states "the predictor's entry states: reset at code 0 and 0 V, the light load's below the heavy load's; an unknown entry fails" -body {
    lassign [::hakdropsizer::regulation::entry_state $spec tt light] light_code
    lassign [::hakdropsizer::regulation::entry_state $spec tt heavy] heavy_code
    list [::hakdropsizer::regulation::entry_state $spec tt reset] [expr {0 < $light_code && $light_code < $heavy_code && $heavy_code <= 64}] \
        [::testing::message {::hakdropsizer::regulation::entry_state $spec tt nokit}]
} -result {{0 0} 1 {no entry 'nokit' of the predictor (there are worst, reset, light, heavy)}}

test schedule-settle "a run from an entry settles over the predictor's 80 periods before its window" -body {
    set schedule [::hakdropsizer::regulation::schedule $spec 5e-4 0 80]
    list [format %.3g [dict get $schedule start]] [format %.4g [dict get $schedule end]]
} -result {8e-06 1.12e-05}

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

# The code's sense and timing against the waveform: below the code every
# unit is on, and where VOUT lies more than 1 mV (about four noise sigmas)
# from VREF at a comparator clock edge, the code one period later has
# moved one unit up below VREF and one down above it
test codes-sense "the short run's codes: a thermometer from the start state, each step in the sense of VOUT at the decision" -body {
    set codes [dict get $short codes]
    lassign [::hakdropsizer::regulation::read_waveform [file join [dict get $short folder] waveform.txt]] t v
    set period [dict get $short schedule period]
    set vref [dict get $spec vref]
    set thermometer [lmap words $codes {
        set count [::hakdropsizer::regulation::code_count $words]
        set full [lmap word {0 1 2 3} {expr {min(65535, max(0, (1 << max(0, min(16, $count - 16 * $word))) - 1))}}]
        expr {$full eq $words}
    }]
    set steps {}
    for {set k 0} {$k + 1 < [llength $codes]} {incr k} {
        set edge [expr {($k + 0.5) * $period}]
        set volts [dict get [::hakdropsizer::regulation::span_figures $t $v $edge [expr {$edge + 1e-12}]] low]
        set step [expr {[::hakdropsizer::regulation::code_count [lindex $codes [expr {$k + 1}]]] - [::hakdropsizer::regulation::code_count [lindex $codes $k]]}]
        if {abs($volts - $vref) > 1e-3} {
            lappend steps [expr {$step == ($volts < $vref ? 1 : -1)}]
        }
    }
    puts "  short run: codes [lmap words $codes {::hakdropsizer::regulation::code_count $words}], [llength $steps] steps judged"
    list [::hakdropsizer::regulation::code_count [lindex $codes 0]] [lsort -unique $thermometer] [lsort -unique $steps] [expr {[llength $steps] >= 3}]
} -result [list [lindex [dict get $short state] 0] 1 1 1]

# The bench's post step on the short run: the loop predictor on the run's own
# map, update delay, noise, trip point and start state
set inputs [::hakdropsizer::runprediction::inputs $spec $kit tt 7e-4 $header [file join $build dldo.spice] $short]
set predicted [::hakdropsizer::runprediction::compare $spec 7e-4 $short $inputs]

test prediction-short "the predictor on the short run's own inputs gives the run's code at every period start and its ripple within 5%" -body {
    set figures [dict get $predicted figures]
    puts [format "  short run predicted: codes %s against the run's %s; ripple %.3f mV against %.3f; update %.2f ns, trip %+.4f mV, kickback %.3f mV, C %.2f pF, map %+.2f%% of the unit table; %.1f s of CPU" \
        [dict get $predicted codes] [dict get $predicted bench_codes] [dict get $figures predicted_ripple_mv] [dict get $predicted bench_ripple_mv] \
        [dict get $figures update_delay_ns] [dict get $figures trip_mv] [dict get $figures kick_up_mv] [dict get $figures capacitance_pf] \
        [dict get $figures map_against_table_pct] [dict get $inputs cpu_s]]
    list [dict get $figures codes_part_at] [dict exists $figures prediction_error_pct] \
        [expr {[::hakdropsizer::runprediction::error_pct [dict get $figures predicted_ripple_mv] [dict get $predicted bench_ripple_mv]] < 5}]
} -result {-1 0 1}

# The kickback against the run itself: VOUT's fall from a decision below
# VREF to just before the update, where the code's own net current moves
# VOUT by well under a microvolt, against the kickback's charge over the
# capacitance
test kick-against-run "the kickback's step of VOUT against the short run's fall over the decision, within 25%" -body {
    lassign [::hakdropsizer::regulation::read_waveform [file join [dict get $short folder] waveform.txt]] t v
    set period [dict get $short schedule period]
    set delay [expr {[dict get $predicted figures update_delay_ns] * 1e-9}]
    set falls {}
    set codes [dict get $predicted bench_codes]
    for {set k 0} {$k + 1 < [llength $codes]} {incr k} {
        if {[lindex $codes $k+1] > [lindex $codes $k]} {
            set edge [expr {($k + 0.5) * $period}]
            set before [dict get [::hakdropsizer::regulation::span_figures $t $v $edge [expr {$edge + 1e-12}]] low]
            set after [dict get [::hakdropsizer::regulation::span_figures $t $v [expr {$edge + 0.8 * $delay}] [expr {$edge + 0.8 * $delay + 1e-12}]] low]
            lappend falls [expr {($before - $after) * 1e3}]
        }
    }
    set kick [dict get $predicted figures kick_up_mv]
    puts "  kickback [format %.3f $kick] mV by the kick deck, falls over the decisions up in the run [lmap fall $falls {format %.3f $fall}] mV"
    list [expr {[llength $falls] > 0}] [lsort -unique [lmap fall $falls {expr {abs($fall - $kick) < 0.25 * $kick}}]]
} -result {1 1}

test prediction-noise-files "the post step fails on a run whose reference file is missing or whose code file is garbled" -body {
    set copy [::testing::scratch regulation-copy]
    foreach name {codes.txt waveform.txt} {
        file copy [file join [dict get $short folder] $name] $copy
    }
    set broken [dict replace $short folder $copy]
    set first [::testing::message {::hakdropsizer::runprediction::inputs $spec $kit tt 7e-4 $header [file join $build dldo.spice] $broken}]
    file copy [file join [dict get $short folder] reference.txt] $copy
    ::testing::write [file join $copy codes.txt] " 0 1 2\n"
    set second [::testing::message {::hakdropsizer::runprediction::inputs $spec $kit tt 7e-4 $header [file join $build dldo.spice] $broken}]
    list $first $second
} -match glob -result {{the reference file */reference.txt is missing} {line 1 of the code file */codes.txt is garbled: 0 1 2}}

test clocked-rows "the mean number of enabled rows: one inside a row, two at a boundary, one at each end" -body {
    set inside {65535 7 0 0}
    set boundary {65535 65535 0 0}
    list [::hakdropsizer::regulation::clocked_rows $spec [list $inside]] [::hakdropsizer::regulation::clocked_rows $spec [list $boundary]] \
        [::hakdropsizer::regulation::clocked_rows $spec [list $inside $boundary]] [::hakdropsizer::regulation::clocked_rows $spec [list $boundary $inside]] \
        [::hakdropsizer::regulation::clocked_rows $spec {{0 0 0 0} {65535 65535 65535 65535}}] \
        [::testing::message {::hakdropsizer::regulation::clocked_rows $spec {}}]
} -result {1.0 2.0 1.5 1.5 1.0 {no codes to count the clocked rows of}}

test iq-hand "iq against C V f of the switched nets with the run's clocked rows, within a factor of 1.5" -body {
    set clocked [::hakdropsizer::regulation::clocked_rows $spec [lrange [dict get $short codes] 0 end-1]]
    set estimate [::hakdropsizer::regulation::iq_estimate $spec $kit $header [file join $build dldo_comparator.spice] $clocked]
    set iq [dict get $short figures iq_ua]
    set hand [expr {[dict get $estimate ampere] * 1e6}]
    puts [format "  iq %.2f uA in the run, %.2f uA from C V f with %.2f rows clocked (C %.1f fF: %s)" $iq $hand $clocked [expr {[dict get $estimate farad] * 1e15}] \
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

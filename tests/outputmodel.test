# The output model against the thesis's worked values
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

proc model {args} {
    ::hakdropsizer::outputmodel::coefficients {*}$args
}
set thesis [model drop 50e-3 current 100e-6 esr 10 capacitance 100e-9]

test outputmodel-thesis "50 mV, 100 uA, 10 ohm and 100 nF give 500 (1 + 1e-6 s) / (1 + 51e-6 s), each coefficient within 1e-9" -body {
    lmap value [list {*}[dict get $thesis numerator] {*}[dict get $thesis denominator]] expected {500.0 5e-4 1.0 5.1e-5} {
        expr {abs($value - $expected) <= 1e-9 * abs($expected)}
    }
} -result {1 1 1 1}

test outputmodel-limits "R(0) is dV/I, and at high frequency R(s) tends to the series resistance parallel to dV/I" -body {
    lassign [dict get $thesis numerator] b0 b1
    lassign [dict get $thesis denominator] a0 a1
    list [expr {abs($b0 / $a0 - 500.0) < 1e-9}] [expr {abs($b1 / $a1 - 500.0 * 10 / 510.0) < 1e-9}]
} -result {1 1}

test outputmodel-format "the model prints in the thesis's form" -body {
    ::hakdropsizer::outputmodel::format_model $thesis
} -result "R(s) = 500 (1 + 1e-06 s) / (1 + 5.1e-05 s) ohm"

foreach {name arguments error} {
    zero-current {drop 50e-3 current 0 esr 10 capacitance 100e-9} "the output model needs a current above 0, not 0 A"
    negative-current {drop 50e-3 current -100e-6 esr 10 capacitance 100e-9} "the output model needs a current above 0, not -100e-6 A"
    missing {drop 50e-3 current 100e-6 esr 10} "the output model takes drop, current, esr, capacitance, each once"
    misnamed {drop 50e-3 current 100e-6 esr 10 cap 100e-9} "the output model has no value for capacitance"
    garbled {drop 50e-3 current 100uA esr 10 capacitance 100e-9} "the output model's current is '100uA', not a number"
    zero-capacitance {drop 50e-3 current 100e-6 esr 10 capacitance 0} "the output model needs a capacitance above 0, not 0 F"
    negative-esr {drop 50e-3 current 100e-6 esr -1 capacitance 100e-9} "the output model needs a series resistance of 0 or more, not -1 ohm"
} {
    test outputmodel-$name "a $name value fails" -body {
        ::testing::message {model {*}$arguments}
    } -result $error
}

# The thesis's loop in discrete time (Section 5.2, Figure 30)

# One held current step against the closed form of R(s): from rest, a step
# of 10 uA gives dV/I * i * (1 - (1 - tz/tp) exp(-t/tp)) at t = 0+, T, 5T
test loop-held-step "a held current step against R(s)'s closed-form step response at 0+, one and five periods" -body {
    set discrete [::hakdropsizer::outputmodel::discrete 600.0 0.5 100e-12 100e-9]
    set tp [expr {600.5 * 100e-12}]
    set tz [expr {0.5 * 100e-12}]
    set state 0.0
    set outputs {}
    for {set k 1} {$k <= 5} {incr k} {
        lassign [::hakdropsizer::outputmodel::held $discrete $state 10e-6] start state end
        if {$k == 1} {
            lappend outputs $start
        }
        if {$k in {1 5}} {
            lappend outputs $end
        }
    }
    set closed [lmap t {0.0 100e-9 500e-9} {expr {600.0 * 10e-6 * (1 - (1 - $tz / $tp) * exp(-$t / $tp))}}]
    lmap ours $outputs theirs $closed {expr {abs($ours - $theirs) <= 1e-9 * abs($theirs)}}
} -result {1 1 1}

# A load of 20.5 units' current: the code alternates about 20 and 21, each
# period's end lies on the other side of VREF
test loop-limit-cycle "the loop at a load between two codes alternates between them, and its ripple is R(s)'s swing for one unit" -body {
    set r [::hakdropsizer::outputmodel::loop fclk 10e6 unit_current 10e-6 units 64 load 205e-6 step_load 205e-6 step_period 200 \
        periods 200 window 32 dv_over_i 600 esr 0.5 capacitance 100e-12]
    list [lsort -unique [lrange [dict get $r codes] end-31 end]] [expr {[dict get $r ripple] > 0 && [dict get $r ripple] < 600 * 10e-6}]
} -result {{20 21} 1}

test loop-step "before a rising load step the code cycles about the first load's, after it about the second's, and the valley is the lowest output after the step" -body {
    set r [::hakdropsizer::outputmodel::loop fclk 10e6 unit_current 10e-6 units 64 load 100e-6 step_load 200e-6 step_period 10 \
        periods 100 window 32 dv_over_i 600 esr 0.5 capacitance 100e-12]
    set after [concat [lrange [dict get $r starts] 10 end] [lrange [dict get $r ends] 10 end]]
    list [expr {[lindex [dict get $r codes] 9] in {9 10 11}}] [lsort -unique [lrange [dict get $r codes] end-31 end]] \
        [expr {[dict get $r extreme] == [::tcl::mathfunc::min {*}$after]}] [dict get $r settled] [expr {[dict get $r settling] > 0}]
} -result {1 {19 20 21} 1 1 1}

test loop-saturates "the code stops at both ends" -body {
    set high [::hakdropsizer::outputmodel::loop fclk 10e6 unit_current 10e-6 units 8 load 1e-3 step_load 1e-3 step_period 50 \
        periods 50 window 10 dv_over_i 600 esr 0.5 capacitance 100e-12]
    set low [::hakdropsizer::outputmodel::loop fclk 10e6 unit_current 10e-6 units 8 load 0 step_load 0 step_period 50 \
        periods 50 window 10 dv_over_i 600 esr 0.5 capacitance 100e-12 start_code 8]
    list [::tcl::mathfunc::max {*}[dict get $high codes]] [lindex [dict get $high codes] end] [lindex [dict get $low codes] end]
} -result {8 8 0}

set good {fclk 10e6 unit_current 10e-6 units 64 load 1e-4 step_load 1e-3 step_period 10 periods 100 window 32 dv_over_i 600 esr 0.5 capacitance 100e-12}
foreach {name change error} {
    missing-unit {unit_current} "the thesis's loop has no value for unit_current"
    zero-capacitance {capacitance 0} "the thesis's loop needs capacitance above 0, not 0"
    negative-resistance {dv_over_i -600} "the thesis's loop needs dv_over_i above 0, not -600"
    zero-clock {fclk 0} "the thesis's loop needs fclk above 0, not 0"
    negative-load {load -1e-4} "the thesis's loop needs load of 0 or more, not -1e-4"
    garbled {unit_current 10uA} "the thesis's loop's unit_current is '10uA', not a number"
    unknown {gain 2} "the thesis's loop takes no input 'gain'"
    window {window 95} "the thesis's loop's window of 95 periods reaches back before the step at period 10"
} {
    test loop-bad-$name "a $name input fails" -body {
        set arguments $good
        if {[llength $change] == 1} {
            dict unset arguments $change
        } else {
            set arguments [dict merge $arguments $change]
        }
        ::testing::message {::hakdropsizer::outputmodel::loop {*}$arguments}
    } -result $error
}

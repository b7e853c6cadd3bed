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

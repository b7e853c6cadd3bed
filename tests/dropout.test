# The dropout bench's figures from measured values, and its ramp about the
# sizing table's maximum load
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lassign [::hakdropsizer::target::load] spec kit
set vdd [dict get $spec vin]

# Measured values of a ramp: the VIN current (negative into the source) and
# the ramp's load at the limit, and each gate's highest level
proc dropout_measured {spec load levels} {
    if {[regexp {^[-+]?[0-9.]+(e[-+]?[0-9]+)?$} $load]} {
        set measured [dict create vin_current_at_limit [expr {-$load}] load_at_limit [expr {1.02 * $load}]]
    } else {
        set measured [dict create vin_current_at_limit $load load_at_limit 0]
    }
    foreach bit [::hakdropsizer::regulation::bits $spec] {
        dict set measured gate${bit}_high [expr {[dict exists $levels $bit] ? [dict get $levels $bit] : 0.05}]
    }
    return $measured
}

test dropout-figures "the VIN current in mA, the table's figure and their difference in percent of the bench" -body {
    set figures [::hakdropsizer::dropout::figures $spec [dropout_measured $spec 1.43e-3 {}] 1.4638e-3 $vdd]
    list [format %.4f [dict get $figures iload_max_ma]] [format %.4f [dict get $figures predicted_max_load_ma]] \
        [format %.3f [dict get $figures prediction_error_pct]] [dict get $figures highest_gate_v] [format %.4f [dict get $figures ramp_load_ma]]
} -result {1.4300 1.4638 2.364 0.05 1.4586}

test dropout-error-sense "a table below the bench gives the same magnitude of error as one above it" -body {
    set low [::hakdropsizer::dropout::figures $spec [dropout_measured $spec 1.0e-3 {}] 0.95e-3 $vdd]
    set high [::hakdropsizer::dropout::figures $spec [dropout_measured $spec 1.0e-3 {}] 1.05e-3 $vdd]
    list [format %.3f [dict get $low prediction_error_pct]] [format %.3f [dict get $high prediction_error_pct]]
} -result {5.000 5.000}

test dropout-gate-below-half "a gate just below half the supply leaves the code at the top" -body {
    set figures [::hakdropsizer::dropout::figures $spec [dropout_measured $spec 1.43e-3 {17 0.899}] 1.46e-3 $vdd]
    dict get $figures highest_gate_v
} -result 0.899

test dropout-gate-at-half "a gate at half the supply means the code left the top, and the run fails" -body {
    ::testing::message {::hakdropsizer::dropout::figures $spec [dropout_measured $spec 1.43e-3 {17 0.9}] 1.46e-3 $vdd}
} -result {the code left the top in the dropout run: gate 17 reached 0.9 V}

test dropout-highest-orders "the highest gate is found whether it comes first or last" -body {
    set first [::hakdropsizer::dropout::figures $spec [dropout_measured $spec 1.43e-3 {0 0.4 63 0.2}] 1.46e-3 $vdd]
    set last [::hakdropsizer::dropout::figures $spec [dropout_measured $spec 1.43e-3 {0 0.2 63 0.4}] 1.46e-3 $vdd]
    list [dict get $first highest_gate_v] [dict get $last highest_gate_v]
} -result {0.4 0.4}

test dropout-missing-load "a ramp in which VOUT never reached its limit fails" -body {
    set measured [dropout_measured $spec 1.43e-3 {}]
    dict unset measured vin_current_at_limit
    ::testing::message {::hakdropsizer::dropout::figures $spec $measured 1.46e-3 $vdd}
} -result {the dropout run gave no measured vin_current_at_limit}

test dropout-missing-gate "a ramp without one gate's level fails" -body {
    set measured [dropout_measured $spec 1.43e-3 {}]
    dict unset measured gate63_high
    ::testing::message {::hakdropsizer::dropout::figures $spec $measured 1.46e-3 $vdd}
} -result {the dropout run gave no measured gate63_high}

test dropout-garbled "a measured value that is no number fails" -body {
    list [::testing::message {::hakdropsizer::dropout::figures $spec [dropout_measured $spec nan {}] 1.46e-3 $vdd}] \
        [::testing::message {::hakdropsizer::dropout::figures $spec [dropout_measured $spec 1.43e-3 {5 0.1V}] 1.46e-3 $vdd}]
} -result {{the dropout run gave no measured vin_current_at_limit} {the dropout run gave no measured gate5_high}}

test dropout-no-load "a limit reached with no VIN current, or with current flowing back into VIN, fails" -body {
    list [::testing::message {::hakdropsizer::dropout::figures $spec [dropout_measured $spec 0 {}] 1.46e-3 $vdd}] \
        [::testing::message {::hakdropsizer::dropout::figures $spec [dropout_measured $spec -1e-4 {}] 1.46e-3 $vdd}]
} -result {{the dropout run found VOUT at its limit at a VIN current of 0 A} {the dropout run found VOUT at its limit at a VIN current of 0.0001 A}}

test dropout-ramp "two periods at half the table's load, then a ramp to one and a half times it over ten periods" -body {
    set schedule [::hakdropsizer::dropout::schedule $spec 1.4e-3]
    lassign [::hakdropsizer::dropout::control $spec $schedule] lines wanted
    list [lmap name {iload_low iload_high tsettle tramp stop} {format %.4g [dict get $schedule $name]}] \
        [lindex $lines 2] [llength $wanted] [string range [lindex $lines 0] 0 39]
} -result {{0.0007 0.0021 2e-07 1e-06 1.2e-06} {meas tran vin_current_at_limit find i(VIN) when v(vout)=1.47 fall=1} 66 {save v(vout) i(VIN) v(level) v(x1.gate0)}}

test dropout-table-hand "the table's least maximum load over the corners lies just above the sizing's target, 1.25 times 1 mA" -body {
    set least Inf
    foreach corner $::hakdropsizer::target::corners {
        set load [::hakdropsizer::dropout::predicted $spec [lindex $corner 0]]
        if {$load < $least} {
            set least $load
            set where [lindex $corner 0]
        }
    }
    list $where [expr {$least >= 1.25e-3 && $least < 1.35e-3}]
} -result {ss_hot 1}

test dropout-corner-unknown "a corner outside the tool's list fails" -body {
    ::testing::message {::hakdropsizer::dropout::predicted $spec nokit_corner}
} -result {no corner 'nokit_corner' in the tool's corner list, and no SIGNOFF_PROCESS to place it by}

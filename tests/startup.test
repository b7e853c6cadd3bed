# The start-up bench's figures from measured values and a made-up waveform,
# its climb and its schedule
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lassign [::hakdropsizer::target::load] spec kit
set vdd [dict get $spec vin]
set period [expr {1.0 / [dict get $spec fclk]}]

# Measured values: each gate's lowest level while rst_n is low, and VOUT's lowest
proc startup_measured {spec vdd lowest levels} {
    set measured [dict create vout_lowest $lowest]
    foreach bit [::hakdropsizer::regulation::bits $spec] {
        dict set measured gate${bit}_low [expr {[dict exists $levels $bit] ? [dict get $levels $bit] : $vdd}]
    }
    return $measured
}

# A waveform {times vout code} sampled every tenth of a period: the code is
# 0 until the release at two periods, climbs one step a period to top, then
# alternates between top - 1 and top; VOUT is low until the given time and
# then stands at the given level
proc startup_waveform {period top stop rise level} {
    set times {}
    set volts {}
    set codes {}
    for {set n 0} {$n <= int(round($stop / $period * 10))} {incr n} {
        set t [expr {$n * $period / 10}]
        set k [expr {$n / 10.0}]
        if {$k <= 2} {
            set code 0
        } elseif {$k <= 2 + $top} {
            set code [expr {floor($k) - 2}]
        } else {
            set code [expr {int(floor($k)) % 2 ? $top - 1 : $top}]
        }
        lappend times $t
        lappend volts [expr {$t < $rise ? 1.0 : $level}]
        lappend codes $code
    }
    list $times $volts $codes
}

set schedule [::hakdropsizer::startup::schedule $spec 40]

test startup-schedule "two periods of reset, then 1.25 times the climb plus 4, 4 to settle and 32 of window" -body {
    list [format %.4g [dict get $schedule release]] [format %.4g [dict get $schedule stop]] [format %.4g [dict get $schedule period]]
} -result {2e-07 9.2e-06 1e-07}

test startup-figures "gates off, lowest VOUT, the climb and the window's mean error" -body {
    set waveform [startup_waveform $period 40 [dict get $schedule stop] [expr {45.55 * $period}] 1.515]
    set figures [::hakdropsizer::startup::figures $spec [startup_measured $spec $vdd -0.02 {}] $waveform $schedule $vdd]
    list [dict get $figures gates_off] [dict get $figures vout_min_v] [format %.3f [dict get $figures vout_error_mv]] \
        [dict get $figures climb_periods] [dict get $figures top_code]
} -result {64 -0.02 15.000 40 40}

# 515 mV short over 0.55 of the window's 32 periods: 15 - 8.85 mV
test startup-window-place "the window begins 4 periods after the climb: a VOUT that rises one period later reads low by hand" -body {
    set waveform [startup_waveform $period 40 [dict get $schedule stop] [expr {46.55 * $period}] 1.515]
    set figures [::hakdropsizer::startup::figures $spec [startup_measured $spec $vdd 0 {}] $waveform $schedule $vdd]
    format %.2f [dict get $figures vout_error_mv]
} -result 6.15

test startup-error-past "a mean 20.1 mV above or below VREF reads as such" -body {
    set above [startup_waveform $period 40 [dict get $schedule stop] 0 1.5201]
    set below [startup_waveform $period 40 [dict get $schedule stop] 0 1.4799]
    lmap waveform [list $above $below] {
        format %.2f [dict get [::hakdropsizer::startup::figures $spec [startup_measured $spec $vdd 0 {}] $waveform $schedule $vdd] vout_error_mv]
    }
} -result {20.10 -20.10}

test startup-gate-threshold "a gate just below 0.9 of the supply is not off; one at 0.9 is" -body {
    set waveform [startup_waveform $period 40 [dict get $schedule stop] 0 1.5]
    set just_below [::hakdropsizer::startup::figures $spec [startup_measured $spec $vdd 0 {7 1.6199}] $waveform $schedule $vdd]
    set at [::hakdropsizer::startup::figures $spec [startup_measured $spec $vdd 0 {7 1.62}] $waveform $schedule $vdd]
    list [dict get $just_below gates_off] [dict get $at gates_off]
} -result {63 64}

test startup-gates-ends "a gate that stays on is counted whether it is the first or the last" -body {
    set waveform [startup_waveform $period 40 [dict get $schedule stop] 0 1.5]
    set first [::hakdropsizer::startup::figures $spec [startup_measured $spec $vdd 0 {0 0.1}] $waveform $schedule $vdd]
    set last [::hakdropsizer::startup::figures $spec [startup_measured $spec $vdd 0 {63 0.1}] $waveform $schedule $vdd]
    list [dict get $first gates_off] [dict get $last gates_off]
} -result {63 63}

test startup-climb-orders "the climb ends at the first code not above the one before, rising or falling after the top" -body {
    set times {0 1e-7 2e-7 3e-7 4e-7 5e-7 6e-7}
    set short [dict create period 1e-7 release 1e-7 stop 6e-7]
    list [::hakdropsizer::startup::climb_end $times {0 0 1 2 2 3 4} $short] \
        [::hakdropsizer::startup::climb_end $times {0 0 1 2 1 3 4} $short]
} -result {{2 2} {2 2}}

test startup-still-climbing "a code that climbs to the end of the run fails" -body {
    set short [dict create period 1e-7 release 1e-7 stop 6e-7]
    ::testing::message {::hakdropsizer::startup::climb_end {0 1e-7 2e-7 3e-7 4e-7 5e-7 6e-7} {0 0 1 2 3 4 5} $short}
} -result {the code still climbs at the end of the run, 6e-07 s}

test startup-late-window "a climb too long for the window fails" -body {
    set waveform [startup_waveform $period 60 [dict get $schedule stop] 0 1.5]
    ::testing::message {::hakdropsizer::startup::figures $spec [startup_measured $spec $vdd 0 {}] $waveform $schedule $vdd}
} -result {the code settled after 60 periods, too late for the window in a run of 9.2e-06 s}

test startup-short-waveform "a waveform that ends before the run's stop fails" -body {
    set waveform [startup_waveform $period 40 [expr {50 * $period}] 0 1.5]
    ::testing::message {::hakdropsizer::startup::figures $spec [startup_measured $spec $vdd 0 {}] $waveform $schedule $vdd}
} -match glob -result {the span * s lies outside the waveform}

test startup-missing "a run without one gate's level fails" -body {
    set measured [startup_measured $spec $vdd 0 {}]
    dict unset measured gate40_low
    set waveform [startup_waveform $period 40 [dict get $schedule stop] 0 1.5]
    ::testing::message {::hakdropsizer::startup::figures $spec $measured $waveform $schedule $vdd}
} -result {the start-up run gave no measured gate40_low}

test startup-garbled "a measured value that is no number fails" -body {
    set waveform [startup_waveform $period 40 [dict get $schedule stop] 0 1.5]
    ::testing::message {::hakdropsizer::startup::figures $spec [startup_measured $spec $vdd -nan {}] $waveform $schedule $vdd}
} -result {the start-up run gave no measured vout_lowest}

test startup-garbled-waveform "a garbled waveform line fails" -body {
    ::testing::message {::hakdropsizer::regulation::read_waveform [file join $::testing::root tests cases waveform_garbled.txt]}
} -match glob -result {line 2 of the waveform * is garbled: *}

test startup-codes "the climb's run writes the register's code for a solver trial, and the reset's run does not" -body {
    lmap given [list $kit {}] {
        lassign [::hakdropsizer::startup::control $spec $schedule $vdd $given] lines
        regexp -inline -all {wrdata \S+} [join $lines \n]
    }
} -result {{{wrdata waveform.txt} {wrdata codes.txt}} {{wrdata waveform.txt}}}

test startup-mixed-code "the register wakes with every other unit on, from bit 0" -body {
    set code [::hakdropsizer::startup::mixed_code $spec]
    list [llength $code] [lrange $code 0 3] [tcl::mathop::+ {*}$code]
} -result {64 {1 0 1 0} 32}

# The predictor's climb from reset at tt and 1 mA, against a hand figure:
# the code that carries 1 mA at the VOUT limit, which the climb passes by a
# few units while the capacitor charges
test startup-climb-hand "the predicted climb at tt and 1 mA lies within a factor of 1.5 of 64 units times 1 mA over the table's maximum load" -body {
    set climb [::hakdropsizer::startup::predicted_climb $spec tt 1e-3]
    set hand [expr {64 * 1e-3 / [::hakdropsizer::dropout::predicted $spec tt]}]
    puts [format "  climb %d periods predicted, %.1f by hand" $climb $hand]
    expr {$climb / $hand < 1.5 && $hand / $climb < 1.5}
} -result 1

test startup-never-starts "a regulator whose code stays at 0 after the release reads VOUT's whole distance from VREF as its error" -body {
    set times {}
    set volts {}
    set codes {}
    for {set n 0} {$n <= 920} {incr n} {
        lappend times [expr {$n * $period / 10}]
        lappend volts 0.0
        lappend codes 0
    }
    set figures [::hakdropsizer::startup::figures $spec [startup_measured $spec $vdd 0 {}] [list $times $volts $codes] $schedule $vdd]
    list [dict get $figures climb_periods] [format %.1f [dict get $figures vout_error_mv]]
} -result {0 -1500.0}

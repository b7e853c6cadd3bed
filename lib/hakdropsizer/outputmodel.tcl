# Small-signal resistance seen by VOUT (West, "Techniques for Digital Low
# Dropout Regulator Modeling and Transient Response Enhancement", Section
# 5.2, Equation 12): R(s) = (dV/I)(1 + sRC) / (1 + s(R + dV/I)C), with dV
# the drop across the switches, I the output current, R the capacitor's
# series resistance and C the output capacitor
namespace eval ::hakdropsizer::outputmodel {}

# Numerator and denominator coefficients in rising powers of s:
# {numerator {b0 b1} denominator {a0 a1}}
proc ::hakdropsizer::outputmodel::coefficients {args} {
    set names {drop current esr capacitance}
    if {[llength $args] != 2 * [llength $names]} {
        error "the output model takes [join $names {, }], each once"
    }
    foreach name $names {
        if {![dict exists $args $name]} {
            error "the output model has no value for $name"
        }
        set value [dict get $args $name]
        if {![string is double -strict $value]} {
            error "the output model's $name is '$value', not a number"
        }
        set $name $value
    }
    if {$current <= 0} {
        error "the output model needs a current above 0, not $current A"
    }
    if {$drop <= 0} {
        error "the output model needs a drop above 0, not $drop V"
    }
    if {$esr < 0} {
        error "the output model needs a series resistance of 0 or more, not $esr ohm"
    }
    if {$capacitance <= 0} {
        error "the output model needs a capacitance above 0, not $capacitance F"
    }
    set resistance [expr {double($drop) / $current}]
    dict create numerator [list $resistance [expr {$resistance * $esr * $capacitance}]] \
        denominator [list 1.0 [expr {($esr + $resistance) * $capacitance}]]
}

# The model as text, in the thesis's form
proc ::hakdropsizer::outputmodel::format_model {model} {
    lassign [dict get $model numerator] b0 b1
    lassign [dict get $model denominator] a0 a1
    format "R(s) = %.6g (1 + %.4g s) / (1 + %.4g s) ohm" $b0 [expr {$b1 / $b0}] $a1
}

# R(s) of Equation 12 discretised for a current held over a period T:
# {dv_over_i a feed}, with a = exp(-T / tp) and feed = tz / tp
proc ::hakdropsizer::outputmodel::discrete {dv_over_i esr capacitance period} {
    set pole [expr {($esr + $dv_over_i) * $capacitance}]
    list $dv_over_i [expr {exp(-$period / $pole)}] [expr {$esr * $capacitance / $pole}]
}

# One period of a held net current from the pole's state: the output just
# after the period starts, the pole's state at its end and the output there
proc ::hakdropsizer::outputmodel::held {discrete state current} {
    lassign $discrete resistance a feed
    set start [expr {$resistance * ($feed * $current + (1 - $feed) * $state)}]
    set state [expr {$a * $state + (1 - $a) * $current}]
    list $start $state [expr {$resistance * ($feed * $current + (1 - $feed) * $state)}]
}

# The thesis's loop (Section 5.2, Figure 30) in discrete time: at each clock
# edge the comparator latches the sign of VREF less VOUT, the integrator
# z/(z-1) adds it to the code (0 to units), a zero-order hold keeps the code
# over the period, the gain of one unit's current makes it a current, the
# load is subtracted, and R(s) of Equation 12 turns the net current into
# VOUT less VREF. R(s) is discretised exactly for a net current held over
# each period: with the pole's time constant tp = (R + dV/I) C and the
# zero's tz = R C, the pole's state moves as x' = a x + (1 - a) i with
# a = exp(-T / tp), and the output is (dV/I) (tz/tp i + (1 - tz/tp) x).
# The comparator samples the output at the end of each period, before the
# code's update. Inputs (SI units): fclk, unit_current, units, load,
# step_load, step_period (the period from which the load is step_load),
# periods, window (the last periods over which the steady ripple is taken),
# dv_over_i, esr, capacitance, and optionally start_code (the code that
# carries the first load, rounded, by default). Returns the code and the
# output at the start and end of each period, the steady ripple, the
# extreme after the step (the valley of a rising load, the peak of a
# falling one) and the settling time: from the step to the last period
# whose output leaves the steady band.
proc ::hakdropsizer::outputmodel::loop {args} {
    set names {fclk unit_current units load step_load step_period periods window dv_over_i esr capacitance}
    if {[llength $args] % 2} {
        error "the thesis's loop takes names and values"
    }
    foreach name $names {
        if {![dict exists $args $name]} {
            error "the thesis's loop has no value for $name"
        }
    }
    foreach {name value} $args {
        if {$name ni [list {*}$names start_code]} {
            error "the thesis's loop takes no input '$name'"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "the thesis's loop's $name is '$value', not a number"
        }
        set $name $value
    }
    foreach name {fclk unit_current units periods window dv_over_i capacitance} {
        if {[set $name] <= 0} {
            error "the thesis's loop needs $name above 0, not [set $name]"
        }
    }
    foreach name {load step_load esr step_period} {
        if {[set $name] < 0} {
            error "the thesis's loop needs $name of 0 or more, not [set $name]"
        }
    }
    foreach name {units periods window step_period} {
        if {[set $name] != round([set $name])} {
            error "the thesis's loop needs a whole number of $name, not [set $name]"
        }
        set $name [expr {int(round([set $name]))}]
    }
    if {$window > $periods - $step_period && $step_period < $periods} {
        error "the thesis's loop's window of $window periods reaches back before the step at period $step_period"
    }
    if {![info exists start_code]} {
        set start_code [expr {min($units, int(round($load / $unit_current)))}]
    }
    set code [expr {int(round($start_code))}]
    if {$code < 0 || $code > $units} {
        error "the thesis's loop's start code $code lies outside 0 to $units"
    }
    set period [expr {1.0 / $fclk}]
    set discrete [discrete $dv_over_i $esr $capacitance $period]
    # the pole's state in the steady state of the first period's current
    set state [expr {$code * $unit_current - $load}]
    set starts {}
    set ends {}
    set codes {}
    for {set k 0} {$k < $periods} {incr k} {
        set current [expr {$code * $unit_current - ($k >= $step_period ? $step_load : $load)}]
        lappend codes $code
        lassign [held $discrete $state $current] start state end
        lappend starts $start
        lappend ends $end
        # the comparator's sign at the end of the period, then the integrator
        set code [expr {$end < 0 ? min($units, $code + 1) : max(0, $code - 1)}]
    }
    set first [expr {$periods - $window}]
    set band [concat [lrange $starts $first end] [lrange $ends $first end]]
    set high [::tcl::mathfunc::max {*}$band]
    set low [::tcl::mathfunc::min {*}$band]
    set result [dict create codes $codes starts $starts ends $ends ripple [expr {$high - $low}] high $high low $low]
    if {$step_period < $periods} {
        set after [concat [lrange $starts $step_period end] [lrange $ends $step_period end]]
        set extreme [expr {$step_load >= $load ? [::tcl::mathfunc::min {*}$after] : [::tcl::mathfunc::max {*}$after]}]
        set last $step_period
        for {set k $step_period} {$k < $periods} {incr k} {
            foreach value [list [lindex $starts $k] [lindex $ends $k]] {
                if {$value > $high + 1e-12 || $value < $low - 1e-12} {
                    set last [expr {$k + 1}]
                }
            }
        }
        dict set result extreme $extreme
        dict set result settling [expr {($last - $step_period) * $period}]
        dict set result settled [expr {$last <= $first}]
    }
    return $result
}

# The figures of a run of the thesis's loop as text
proc ::hakdropsizer::outputmodel::loop_report {result} {
    set lines [list [format "steady ripple %.3f mV (VOUT less VREF from %+.3f to %+.3f mV over the window)" \
        [expr {[dict get $result ripple] * 1e3}] [expr {[dict get $result low] * 1e3}] [expr {[dict get $result high] * 1e3}]]]
    if {[dict exists $result extreme]} {
        lappend lines [format "after the load step: extreme %+.3f mV, settling %.3f us%s" [expr {[dict get $result extreme] * 1e3}] \
            [expr {[dict get $result settling] * 1e6}] [expr {[dict get $result settled] ? "" : " (not settled before the window)"}]]
    }
    lappend lines "code at the start of each period: [dict get $result codes]"
    join $lines \n
}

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
